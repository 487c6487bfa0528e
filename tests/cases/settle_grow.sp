* settle case: ideal regulator loop made to grow, -10 degrees of phase margin
*
* The loop of settle_pm45.sp with the error amplifier's output pole moved
* down to 6.86 kHz and its gain raised to hold the crossover at 10 kHz:
* an ideal output node vout with Cout, Rout and the load VCCS driven by
* v(load), the pass transconductor Gpass from the gate node pg behind Rgate
* and Cgate, and the ideal error amplifier against the reference.
*
* Hand calculation at fc = 10 kHz
*   p1 = 1 / (2 pi Rout Cout)             = 1 / (2 pi 16k 1u)    = 9.947 Hz
*   p2 = 1 / (2 pi Rgate Cgate)           = 1 / (2 pi 10k 1.56n) = 10.20 kHz
*   p3 = 1 / (2 pi Ramplifier Camplifier) = 1 / (2 pi 1k 23.2n)  = 6.860 kHz
*   phase lag   atan(fc / p1) + atan(fc / p2) + atan(fc / p3)
*             = 89.94 + 44.43 + 55.55 = 189.92 deg
*   T0 = gain gm Rout = 156 * 1m * 16k = 2496
*   |T(fc)| = 2496 / (1005.3 * 1.4003 * 1.7677) = 1.003, so fc = 10.0 kHz
*   phase margin = 180 - 189.92 = -9.9 deg
* The closed loop has a pair at 9.7 kHz in the right half plane, damping
* -0.068, which grows 1.5 times each 100 us, and a pole at 18 kHz.
*
* Window as in settle_pm45.sp: settled start of 1 period of 100 us, the load
* steps from 1 mA to 1.1 mA in 1 us, holds 6 periods, steps back, and the run
* ends 10 periods after the step up. The loop is linear, so the growth has no
* bound inside the window.

.param gain = 156
.param camplifier = 23.2n

* reference and ideal error amplifier with its output pole
Vref vref 0 1.2
Eamplifier amplifier 0 vref vout {gain}
Ramplifier amplifier amplifier_pole 1k
Camplifier amplifier_pole 0 {camplifier}
Ebuffer buffer 0 amplifier_pole 0 1

* gate node, the second pole
Rgate buffer pg 10k
Cgate pg 0 1.56n

* pass transconductor into the output node, the first pole
Gpass 0 vout pg 0 1m
Rout vout 0 16k
Cout vout 0 1u

* load current in A, equal to v(load)
Vload load 0 PWL(0 1m 100u 1m 101u 1.1m 700u 1.1m 701u 1m)
Gload vout 0 load 0 1

.options reltol=1e-6 vntol=1e-9 abstol=1e-15

.control
tran 0.1u 1.1m 0 0.2u
wrdata settle.dat v(vout) v(pg) v(load)
.endc
.end
