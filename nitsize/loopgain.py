"""Loop-gain reader

Combines the two AC runs of the Tian probe (benches/tian_probe.inc) into the
loop gain and prints its phase margin, its crossover and its gain at the
lowest frequency as "name = number" lines.

It runs as a sign-off post script, `python3 -m nitsize.loopgain [FILE]` from
the project's root with a plain python3, so it uses the standard library
alone. FILE defaults to $SIGNOFF_DIR/loopgain.dat. Anything that keeps it from
reading a margin exits non-zero with one line on stderr and prints no pm.
"""

import argparse
import cmath
import math
import os
import sys
from pathlib import Path

# Columns of a wrdata row: frequency, real, imaginary for four vectors
COLUMNS = 12
FREQUENCY_COLUMNS = (0, 3, 6, 9)
MIN_ROWS = 10

# Limit of the phase at the lowest frequency, in degrees
MAX_LOW_PHASE = 90.0


class LoopGainError(Exception):
    """A loop-gain file that can't be read, or a loop without a margin."""


class Sweep:
    """The probe's four vectors over the common frequency axis."""

    def __init__(self, frequencies, v_ny, v_nx, i_vy, i_vx):
        self.frequencies = frequencies
        self.v_ny = v_ny
        self.v_nx = v_nx
        self.i_vy = i_vy
        self.i_vx = i_vx


# Parse one row
def _parse_row(line, number):
    fields = line.split()
    if len(fields) != COLUMNS:
        raise LoopGainError(f"line {number} has {len(fields)} fields, not {COLUMNS}")
    values = []
    for field in fields:
        try:
            value = float(field)
        except ValueError:
            raise LoopGainError(f"line {number}: {field!r} is not a number") from None
        if not math.isfinite(value):
            raise LoopGainError(f"line {number} holds {field}")
        values.append(value)
    frequencies = {values[column] for column in FREQUENCY_COLUMNS}
    if len(frequencies) != 1:
        raise LoopGainError(f"line {number}: the four frequency columns differ")
    return values


# Read the wrdata file
def read(path):
    """Return the Sweep held in a wrdata file of the probe."""
    path = Path(path)
    if not path.is_file():
        raise LoopGainError(f"{path}: no such file")
    rows, numbers = [], []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.strip():
            rows.append(_parse_row(line, number))
            numbers.append(number)
    if not rows:
        raise LoopGainError(f"{path} is empty")
    if len(rows) < MIN_ROWS:
        raise LoopGainError(f"{path} has {len(rows)} rows, fewer than {MIN_ROWS}")

    # Check the frequency axis
    frequencies = [row[0] for row in rows]
    if frequencies[0] <= 0:
        raise LoopGainError(f"{path}: the lowest frequency {frequencies[0]:g} Hz is not above zero")
    for index in range(1, len(frequencies)):
        if frequencies[index] <= frequencies[index - 1]:
            raise LoopGainError(f"{path}: frequencies do not rise at line {numbers[index]} "
                                f"({frequencies[index - 1]:g} Hz, then {frequencies[index]:g} Hz)")

    # Split into the four complex vectors
    return Sweep(
        frequencies,
        [complex(row[1], row[2]) for row in rows],
        [complex(row[4], row[5]) for row in rows],
        [complex(row[7], row[8]) for row in rows],
        [complex(row[10], row[11]) for row in rows],
    )


# Combine by Tian's formula
def combine(sweep):
    """Return the loop gain T = (Tv Ti - 1) / (Tv + Ti + 2) at each frequency.

    Tv = -v(ny) / v(nx) and Ti = -i(vy) / i(vx). Negative feedback reads
    positive real at low frequency.
    """
    loop = []
    for frequency, v_ny, v_nx, i_vy, i_vx in zip(sweep.frequencies, sweep.v_ny, sweep.v_nx,
                                                 sweep.i_vy, sweep.i_vx):
        # Multiply through by v(nx) i(vx). An ideal side makes one of them
        # zero (Tv or Ti infinite), and this form then gives the limit.
        numerator = v_ny * i_vy - v_nx * i_vx
        denominator = 2 * v_nx * i_vx - v_ny * i_vx - i_vy * v_nx
        if denominator == 0:
            raise LoopGainError(f"Tv + Ti + 2 is zero at {frequency:g} Hz")
        loop.append(numerator / denominator)
    return loop


# Take the voltage run alone
def voltage_gain(sweep):
    """Return Tv = -v(ny) / v(nx), the loop gain that ignores loading."""
    if any(v_nx == 0 for v_nx in sweep.v_nx):
        raise LoopGainError("v(nx) is zero in the voltage run")
    return [-v_ny / v_nx for v_ny, v_nx in zip(sweep.v_ny, sweep.v_nx)]


# Convert to gain in dB
def _gain_db(value):
    magnitude = abs(value)
    return 20 * math.log10(magnitude) if magnitude > 0 else -math.inf


# Unwrap the phase from the lowest frequency
def unwrapped_phase(loop):
    """Return the phase of each point in degrees, the first in (-180, 180]."""
    first = math.degrees(cmath.phase(loop[0]))
    phases = [180.0 if first == -180.0 else first]
    for previous, value in zip(loop, loop[1:]):
        step = math.degrees(cmath.phase(value / previous)) if previous != 0 and value != 0 else 0.0
        phases.append(phases[-1] + step)
    return phases


# Find the least margin
def margin(frequencies, loop):
    """Return (pm, crossover_hz, loop_gain_db) of a loop gain.

    pm is 180 plus the unwrapped phase where |T| crosses 1, each crossing
    interpolated linearly in log frequency. Of several crossings, the least
    margin wins.
    """
    gains = [_gain_db(value) for value in loop]
    phases = unwrapped_phase(loop)

    # Check the ends of the sweep
    if not gains[0] > 0:
        raise LoopGainError(f"loop gain is {gains[0]:.3f} dB at the lowest frequency, not above 0 dB: "
                            "it never crosses")
    if abs(phases[0]) > MAX_LOW_PHASE:
        raise LoopGainError(f"loop phase is {phases[0]:.3f} deg at the lowest frequency, outside "
                            f"-{MAX_LOW_PHASE:g} to {MAX_LOW_PHASE:g}: positive feedback")
    if gains[-1] > 0:
        raise LoopGainError(f"loop gain is still {gains[-1]:.3f} dB at the highest frequency "
                            f"({frequencies[-1]:g} Hz): it never falls through 0 dB in the sweep")

    # Interpolate each crossing
    crossings = []
    for index in range(len(loop) - 1):
        if (gains[index] > 0) == (gains[index + 1] > 0):
            continue
        fraction = gains[index] / (gains[index] - gains[index + 1])
        low, high = math.log10(frequencies[index]), math.log10(frequencies[index + 1])
        crossover = 10 ** (low + fraction * (high - low))
        phase = phases[index] + fraction * (phases[index + 1] - phases[index])
        crossings.append((180.0 + phase, crossover))

    # Keep the least margin, the first of equals
    pm, crossover = min(crossings, key=lambda crossing: crossing[0])
    return pm, crossover, gains[0]


# Parse the command line
def _arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m nitsize.loopgain",
                                     description="Print the phase margin of a Tian probe's loopgain.dat.")
    parser.add_argument("path", nargs="?", help="the wrdata file (default $SIGNOFF_DIR/loopgain.dat)")
    return parser.parse_args(argv)


# Print the margin of one file
def main(argv=None):
    arguments = _arguments(argv)
    try:
        # Find the file
        if arguments.path:
            path = Path(arguments.path)
        elif os.environ.get("SIGNOFF_DIR"):
            path = Path(os.environ["SIGNOFF_DIR"]) / "loopgain.dat"
        else:
            raise LoopGainError("give a file or set SIGNOFF_DIR")

        # Read, combine and judge
        sweep = read(path)
        pm, crossover, low_gain = margin(sweep.frequencies, combine(sweep))
    except LoopGainError as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1

    print(f"pm = {pm:.3f}")
    print(f"crossover_hz = {crossover:.6g}")
    print(f"loop_gain_db = {low_gain:.3f}")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
