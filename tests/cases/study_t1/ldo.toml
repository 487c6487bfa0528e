# Configuration of the study at the crossing of review finding T1: the stb
# and psrr benches at one corner outside the specification's five
include = "signoff/ldo.limits.toml"

[[corner]]
name = "ss_hot_bcs_3v6"
process = "ss"
res = "bcs"
cap = "bcs"
vdd = 3.6
temp = 125

[[bench]]
name = "stb"
deck = "benches/stb.sp"
post = "python3 -m nitsize.loopgain"

[[bench]]
name = "psrr"
deck = "benches/psrr.sp"
