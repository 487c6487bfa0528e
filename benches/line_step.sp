* line_step bench: output overshoot for a 3.0 V to 3.6 V input step in 6 us
*
* VIN rests at 3.0 V for 5 us, rises to 3.6 V in 6 us and stays there until
* 60 us, at the load the row gives. The overshoot is the output's highest
* value after the step less its value just before it, in mV. The row names
* its own rail, so the corner's vdd is not used.

* supply step, reference and bias pin
Vin vin 0 pwl(0 3.0 5u 3.0 11u 3.6 60u 3.6)
Vref vref 0 1.2
Ibias vin ibias 200n

* regulator, sensed at its output, loaded
Xdut vin vout vout vref ibias 0 ldo
Iload vout 0 {iload}

* output capacitor with its ESR
Cout vout nesr 1u
Resr nesr 0 10m

.control
tran 20n 60u

* Read the level before the step and the highest point after it
meas tran vout_before find v(vout) at=5u
meas tran vout_high max v(vout) from=5u to=60u
meas tran time_high max_at v(vout) from=5u to=60u
let overshoot_mv = (vout_high - vout_before) * 1000
let high_us = time_high * 1e6
echo "overshoot = $&overshoot_mv"
echo "overshoot_time_us = $&high_us"
.endc
.end
