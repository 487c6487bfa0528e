* tiny, extracted by hand in the form that Magic writes
*
* Sums, in fF:
*   A B    1 (C0) + 0.5 (C1, written B A) + 2 x 2 / (2 + 2) (C3 and C4,
*          in series through the floating body) = 2.5
*   G VSS  3 (C5, to node 0)
*   G VIN  1.5 (C6)
*   B VIN  0.00051 (C7), just above 0.0005, written as 0.001
*   A VIN  0.00049 (C8), just below 0.0005, dropped
*   same net     0.2 (C2, between two pieces of A), one capacitor
*   floating     4 (C3 and C4 on body)
*   total        1 + 0.5 + 0.2 + 2 + 2 + 3 + 1.5 + 0.00051 + 0.00049 = 10.201
* Junctions of M1, in um2 and um: X0 has its drain on A, X1 its source, so
*   drain area 1 + 0.5 = 1.5, drain perimeter 4 + 3 = 7,
*   source area 2 + 3 = 5, source perimeter 6 + 8 = 14.
* X3 has every terminal on VSS and is a dummy.
.subckt tiny A B VIN VSS
X0 a__p1 g__p1 VSS__p1 VSS__p2 sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.5u pre_layout=0
X1 VSS__p3 g__p2 a__p2 VSS__p2 sg13_hv_nmos ad=3p pd=8u as=0.5p ps=3u w=1u l=0.5u pre_layout=0
X2 b g__p2 VIN VIN sg13_hv_pmos ad=0.25p pd=2.5u as=0.25p ps=2.5u w=1u
+ l=1u pre_layout=0
X3 VSS__p1 VSS__p1 VSS__p3 VSS__p2 sg13_hv_nmos ad=1p pd=4u as=0 ps=0 w=1u l=0.5u pre_layout=0
X4 a__p1 r_1 VSS rhigh l=10u w=0.5u b=0 postsim=1
X5 B r_1__x VSS rhigh l=10u w=0.5u b=0 postsim=1
X6 a b cap_cmim l=5u w=5u
Rw0 A a__p1 5
Rw1 a__p1 a__p2 10
Rw2 a A 1
Rw3 g__p1 g__p2 3
Rw4 r_1 r_1__x 2
Rw5 VSS VSS__p1 1
Rw6 VSS__p1 VSS__p2 1
Rw7 VSS__p2 VSS__p3 1
Rw8 b B 1
Rfloat0 body 0 1e15
C0 a__p1 b 1f
C1 B a__p2 0.5f
C2 a__p1 a__p2 0.2f
C3 body A 2f
C4 body B 2f
C5 g__p1 0 3f
C6 VIN g__p2 1.5e-15
C7 VIN b 0.00051f
C8 VIN a 0.00049f
.ends tiny
