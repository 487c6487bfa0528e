* Reduction case: a line that is no device, resistor or capacitor
.subckt cell A G VSS
X0 A G VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u
Q1 A G VSS npn
.ends cell
