* load_step bench: output undershoot for a 50 uA to 10 mA step in 1 us
*
* The load rests at 50 uA for 5 us, then rises to 10 mA in 1 us and stays
* there until 30 us. The undershoot is the output just before the step less
* its lowest value after it, in mV. The time of the lowest point is printed
* too, so that a minimum at the end of the window shows.

* supply, reference and bias pin
Vin vin 0 {vdd}
Vref vref 0 1.2
Ibias vin ibias 200n

* regulator, sensed at its output
Xdut vin vout vout vref ibias 0 ldo

* output capacitor with the ESR of the row
Cout vout nesr 1u
Resr nesr 0 {esr}

* load step
Iload vout 0 pwl(0 50u 5u 50u 6u 10m 30u 10m)

.control
tran 10n 30u

* Read the level before the step and the lowest point after it
meas tran vout_before find v(vout) at=5u
meas tran vout_low min v(vout) from=5u to=30u
meas tran time_low min_at v(vout) from=5u to=30u
let undershoot_mv = (vout_before - vout_low) * 1000
let low_us = time_low * 1e6
echo "undershoot = $&undershoot_mv"
echo "undershoot_time_us = $&low_us"
.endc
.end
