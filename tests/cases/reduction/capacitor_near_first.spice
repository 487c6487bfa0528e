* Reduction case: a capacitor on the inner node of a chain, moved across the smaller resistor
.subckt cell A G VSS
X0 A G VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u
X1 A__t1 G VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u
Rw0 A A__n1 1
Rw1 A__n1 A__t1 5
Cw0 A__n1 VSS 3f
.ends cell
