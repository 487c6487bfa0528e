* Reduction case: a net N without a port, where two equal fingers reach the
* gate of X2 through 3 ohm each
.subckt cell D G VSS
X0 N__t0 G VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u
X1 N__t1 G VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u
X2 D N__t2 VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u
Rw0 N__t2 N__t0 3
Rw1 N__t2 N__t1 3
.ends cell
