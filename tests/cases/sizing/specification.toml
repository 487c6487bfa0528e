# Sizing specification of the reader's tests
#
# A frozen copy of designs/ldo/specification.toml with its own trial counts
# and ranges, which tests/test_sizing.py garbles one change at a time, so
# that the tests do not follow the design's tuning.
#
# What `python -m nitsize size` varies and what it asks of the loop model.
# The rows' limits come from the sign-off configuration; the guard bands
# below are asked on top of them, in the rows' units, because the model is
# not the simulator. The search writes the sizing file and the settle
# bench's crossover table named here.

[sizing]
design = "designs/ldo/design.toml"
config = "signoff/ldo.toml"
tables = "build/tables"
output = "designs/ldo/sizing.toml"
settle_crossovers = "benches/settle_crossovers.inc"
parasitics = "designs/ldo/parasitics_search.toml"
drawn = "designs/ldo/parasitics_drawn.toml"
rounds = 4
seed = 1
trials = 300
startup_trials = 40

# Guard bands above each row's limit. The phase margin's covers the model's
# largest error against the stb bench on the study's candidates, 1.8 deg,
# and the 2.6 deg that 40 mismatch samples fell below the nominal margin at
# the hand sizing's worst crossing. The model reads psrr_100hz up to 0.8 dB
# high. The model's settle figure read 0.93 to 1.6 times the bench's on the
# hand sizing, and its undershoot estimate 1.9 to 3.3 times.
[guard]
pm_deg = 4.5
psrr_100hz_db = 1.0
settle_pct = 1.0
undershoot_mv = 0.0
vout_mv = 2.0
iq_ua = 0.2

# Threshold shifts of the margin. Each device listed moved the stb bench's
# margin by more than a degree when its gate alone was shifted by three
# sigmas of its threshold (python -m nitsize.shifts, doc/models.rst). The
# model shifts each both ways and takes the root of the sum of the squares
# of the larger changes off the nominal margin. The shifts are taken at the
# margin points within reach_deg of the bound, or within the largest
# spread found, whichever is greater.
[mismatch]
devices = ["MZ", "MBD", "MT", "ML1"]
sigmas = 3.0
reach_deg = 15.0

# Limits of the sizing's own: the least VDS - VDSAT of every device of the
# error amplifier at the dropout point and at 3.6 V, and the sigmas of input
# offset that the output window must hold beside the systematic error
[limit]
saturation_v = 0.05
offset_sigmas = 3.0

# Matched groups. The unit carries unit_current_a at balance; its width is
# that current over the density, drawn as an even number of unit fingers,
# at least two, within finger_width_um. Copies repeat the unit's fingers in
# their ratio; a ratio given as a range is chosen by the search.

[group.pair]
unit = "M1"
copies = {M2 = 1}
unit_current_a = 100e-9
density_a_per_um = [2e-9, 1e-7]
lengths_um = [0.5, 0.6, 0.8, 1.0, 1.2, 1.5, 2.0, 2.5, 3.0, 4.0]
finger_width_um = [1.0, 10.0]

[group.loads]
unit = "ML1"
copies = {ML2 = 1, MO1 = 4, MO2 = 4}
ratio = {MF = [2, 6]}
unit_current_a = 100e-9
density_a_per_um = [1e-8, 1e-7]
lengths_um = [0.5, 0.6, 0.8, 1.0, 1.2, 1.5, 2.0]
finger_width_um = [1.0, 5.0]

[group.sink]
unit = "MND"
copies = {MNO = 1}
unit_current_a = 400e-9
density_a_per_um = [4e-8, 4e-7]
lengths_um = [2.0, 3.0, 4.0, 5.0, 6.0, 8.0]
finger_width_um = [1.0, 5.0]

[group.tail]
unit = "MBD"
copies = {MT = 1}
unit_current_a = 200e-9
density_a_per_um = [2e-8, 2e-7]
lengths_um = [0.5, 0.6, 0.8, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0, 8.0]
finger_width_um = [1.0, 5.0]

# Devices sized alone. MB keeps its finger and length and the search picks
# its fingers. MZ is one finger. RZ is a string of equal rhigh segments and
# CZ a square plate.

[device.MB]
kind = "sg13_hv_pmos"
fingers = [2, 6]
finger_width_um = 10.0
length_um = 0.45

[device.MZ]
kind = "sg13_hv_pmos"
finger_widths_um = [0.3, 0.45, 0.6, 0.8, 1.0]
lengths_um = [1.0, 1.5, 2.0, 2.5, 3.0, 4.0]

[device.RZ]
kind = "rhigh"
width_um = 0.5
length_um = 55.0
segments = [6, 24]

[device.CZ]
kind = "cap_cmim"
side_um = [10.0, 60.0]

# The first trial: the hand sizing of designs/ldo/hand_sizing.toml in the
# search's variables, before its rounding to even unit fingers
[start]
"pair.density" = 1e-8
"pair.length" = 2.0
"loads.density" = 5e-8
"loads.length" = 1.0
"loads.MF" = 4
"sink.density" = 2e-7
"sink.length" = 8.0
"tail.density" = 1e-7
"tail.length" = 4.0
"MB.fingers" = 2
"MZ.finger_width" = 0.6
"MZ.length" = 1.5
"RZ.segments" = 13
"CZ.side" = 40.8
