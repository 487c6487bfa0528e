* probe_two_pole: two-pole loop through an ideal buffer
*
* An inverting VCCS stage and a non-inverting one, each with R and C to
* ground, give T = a0 / ((1 + s/p1)(1 + s/p2)) with poles at f1 and f2 (Hz).
* An ideal buffer drives the probe and nothing loads the input side, so
* the probe sees the loop alone. Intended margin 51.90 deg, crossover
* 786 kHz.

.param a0 = 1000
.param f1 = 1e3
.param f2 = 1e6
.param r = 1e3
.param twopi = 6.283185307179586

* first pole, inverting
G1 n1 0 x 0 {a0 / r}
R1 n1 0 {r}
C1 n1 0 {1 / (twopi * f1 * r)}

* second pole, non-inverting
G2 0 n2 n1 0 {1 / r}
R2 n2 0 {r}
C2 n2 0 {1 / (twopi * f2 * r)}

* ideal buffer into the probe, input side unloaded
E1 y 0 n2 0 1

* probe, driving side first
Xprobe y x tian_probe
.include $ROOT/benches/tian_probe.inc
.end
