* Reduction case: two equal fingers behind 2 ohm and 2.12 ohm to port D, which
* draw their current at potentials 4 % or 6 % apart
.subckt cell D G VSS
X0 D__t0 G VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u
X1 D__t1 G VSS VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=1u
Rw0 D D__t0 2
Rw1 D D__t1 2.12
.ends cell
