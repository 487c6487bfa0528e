* Reduction case: three wire resistors in a chain from port A to a drain
.subckt cell A G VSS
X0 A__t0 G VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u
Rw0 A A__n1 1
Rw1 A__n1 A__n2 2
Rw2 A__n2 A__t0 3
.ends cell
