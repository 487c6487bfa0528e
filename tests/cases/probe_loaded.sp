* probe_loaded: the two-pole loop broken between equal impedances
*
* An inverting VCCS stage and a non-inverting one, each with R and C to
* ground, give T = a0 / ((1 + s/p1)(1 + s/p2)) with poles at f1 and f2 (Hz).
* The buffer drives the probe through ro, and ri loads the input side, so
* the loop gain is T = a0 ri / (ri + ro) / ((1 + s/p1)(1 + s/p2)).
* Intended margin 65.66 deg. The voltage run alone reads a0 + ro / ri in
* place of the loaded gain, and a margin near 110 deg.

.param a0 = 1000
.param f1 = 1e3
.param f2 = 1e6
.param r = 1e3
.param twopi = 6.283185307179586
.param ro = 10e3
.param ri = 10e3

* first pole, inverting
G1 n1 0 x 0 {a0 / r}
R1 n1 0 {r}
C1 n1 0 {1 / (twopi * f1 * r)}

* second pole, non-inverting
G2 0 n2 n1 0 {1 / r}
R2 n2 0 {r}
C2 n2 0 {1 / (twopi * f2 * r)}

* buffer with its output resistance, input side loaded to ground
E1 m 0 n2 0 1
Ro m y {ro}
Ri x 0 {ri}

* probe, driving side first
Xprobe y x tian_probe
.include $ROOT/benches/tian_probe.inc
.end
