* Reduction case: two equal fingers, each behind 2 ohm to port D
.subckt cell D G VSS
X0 D__t0 G VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u
X1 D__t1 G VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u
Rw0 D D__t0 2
Rw1 D D__t1 2
Cw0 D__t0 VSS 1f
Cw1 D__t1 VSS 2f
.ends cell
