* standin_headroom: ideal regulator with a fixed headroom, for the dropout bench
*
* The output is 1.8 V until VIN less the headroom falls below it, then
* follows VIN down, but never below floor_fraction of 1.8 V. With a floor
* under 0.98 the bench's 2 % point is reached and the dropout reads the
* headroom. With a floor over 0.98 it is never reached and the run must be
* void. Ideal elements belong in test cases only.

.subckt ldo vin vout vsense vref ibias vss
Bout vout vss v = min(1.8, max(floor_fraction * 1.8, v(vin) - headroom))
.ends
