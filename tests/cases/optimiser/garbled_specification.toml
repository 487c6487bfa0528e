# Garbled sizing specification
#
# tests/test_optimiser.py hands this file to `nitsize size`, which must refuse
# it as invalid TOML and write nothing. The [sizing] header below lacks its
# closing bracket on purpose.

[sizing
design = "designs/ldo/design.toml"
config = "signoff/ldo.toml"
tables = "build/tables"
trials = 2
