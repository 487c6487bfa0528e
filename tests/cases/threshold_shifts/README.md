# Threshold shift study of the committed sizing

`shifts.json` is the output of the threshold shift study, run outside CI on
the tree of commit b49e63a with the sizing file kept here as `sizing.toml`
(the committed sizing of that tree):

    make netlist
    .venv/bin/python -m nitsize.shifts --jobs 4

Each of the error amplifier's transistors and MP and MS has its gate shifted
by three sigmas of its threshold, both ways, alone, and the stb bench runs on
the block's schematic at ff_cold and 100 uA, ss_cold and 10 mA, ff_cold and
10 uA, and ff_hot and 10 mA, at 10 mOhm. tests/test_shifts.py holds the loop
model to these margins.
