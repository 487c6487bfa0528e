# A design input cut off mid-table, written for the reader test
[design]
name = "ldo"
vref_v = 1.2
[device.MP
kind = "sg13_hv_pmos"
