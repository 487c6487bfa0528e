* probe_positive: two-pole loop with positive feedback
*
* Two non-inverting VCCS stages, each with R and C to ground, give a gain of
* a0 / ((1 + s/p1)(1 + s/p2)) with poles at f1 and f2 (Hz). The loop does not
* invert, so its loop gain is the negative of that, of phase 180 deg at low
* frequency, and there is no margin to read.

.param a0 = 1000
.param f1 = 1e3
.param f2 = 1e6
.param r = 1e3
.param twopi = 6.283185307179586

* first pole, non-inverting
G1 0 n1 x 0 {a0 / r}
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
