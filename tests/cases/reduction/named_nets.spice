* Reduction case: a wire resistor between pieces of the nets A and B
.subckt cell A B VSS
X0 A__t0 B__t0 VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u
Rw0 A A__t0 1
Rw1 A__t0 B__t0 0.01
Rw2 B B__t0 1
.ends cell
