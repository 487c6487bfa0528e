# Small gm/ID sweep grid for the table tests
#
# Two lengths a device, the minimum and 2 um, a coarse VGS step and few VDS
# and VSB nodes, so that one corner sweeps in a few seconds. The zero-VDS
# widths start at the kit's least finger of 0.3 um. The grid at pre_layout=0
# starts at VDS = 0 and shares two VDS and two VSB nodes with the main grid.

width_um = 5.0
vgs_step = 0.05
vgs_stop = 3.3
vds = [0.1, 0.5, 1.5, 3.3]
vsb = [0.0, 1.0]
zero_vds_widths_um = [0.3, 0.6, 2.0, 5.0]
layout_vds = [0.0, 0.1, 1.0, 3.3]
layout_vsb = [0.0, 0.5, 1.0]
layout_vgs_step = 0.1
junction_step = 0.1
junction_stop = 3.3

[lengths_um]
sg13_hv_nmos = [0.45, 2.0]
sg13_hv_pmos = [0.40, 2.0]
