* settle case: ideal regulator loop with 45 degrees of phase margin
*
* An ideal loop shaped like a regulator, for the settle reader's tests; ideal
* elements belong in test cases only. The output node vout holds Cout, Rout
* and the load, a VCCS that draws v(load) in A. The pass transconductor Gpass
* feeds vout from the inner node pg, which sits behind Rgate and Cgate, the
* second pole. An ideal error amplifier of gain 88 compares vout with the
* reference; its output pole, Ramplifier and Camplifier, is the third, and a
* unity buffer keeps it apart from the gate pole.
*
* Hand calculation at fc = 10 kHz
*   p1 = 1 / (2 pi Rout Cout)             = 1 / (2 pi 16k 1u)    = 9.947 Hz
*   p2 = 1 / (2 pi Rgate Cgate)           = 1 / (2 pi 10k 1.56n) = 10.20 kHz
*   p3 = 1 / (2 pi Ramplifier Camplifier) = 1 / (2 pi 1k 159p)   = 1.001 MHz
*   phase lag   atan(fc / p1) + atan(fc / p2) + atan(fc / p3)
*             = 89.94 + 44.43 + 0.57 = 134.94 deg
*   T0 = gain gm Rout = 88 * 1m * 16k = 1408
*   |T(fc)| = 1408 / (1005.3 * 1.4003 * 1.0000) = 1.000, so fc = 10.0 kHz
*   phase margin = 180 - 134.94 = 45.1 deg
* The closed loop has a pair at 12.0 kHz with damping 0.42, and a pole at 1 MHz.
*
* Window in crossover periods of 100 us: settled start of 1 period, the load
* steps from 1 mA to 1.1 mA in 1 us, holds 6 periods, steps back, and the run
* ends 10 periods after the step up. The 100 uA step moves VOUT by
* 100u / (gain gm) = 1.1 mV static and about 1.7 mV at its peak.

.param gain = 88
.param camplifier = 159p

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
