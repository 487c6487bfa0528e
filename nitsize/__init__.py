"""nitsize: smallest-area sizing of op-amps on SG13G2's 3.3 V devices."""

__version__ = "0.1.0"
