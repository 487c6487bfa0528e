* Parasitics cases: schematic of the cell tiny
* A second cell stands before it, which the reader skips.

.subckt other P Q
XQ P Q cap_cmim w=1u l=1u
.ends other

.subckt tiny A B VIN VSS
* two-finger nMOS, one pMOS over two lines, two rhigh segments and a capacitor
XM1 A G VSS VSS sg13_hv_nmos w=2u l=0.5u ng=2
XM2 B G VIN VIN sg13_hv_pmos w=1u
+ l=1u ng=1
XR_1 A R_1 VSS rhigh w=0.5u l=10u b=0
XR_2 R_1 B VSS rhigh w=0.5u l=10u b=0
XC A B cap_cmim w=5u l=5u
.ends tiny
