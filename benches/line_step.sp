* line_step bench: output overshoot for a 3.0 V to 3.6 V input step in 6 us
*
* VIN rests at 3.0 V for 5 us, rises to 3.6 V in 6 us and stays there until
* the window ends, at the load the row gives. The overshoot is the output's
* highest value after the step less its value just before it, in mV. The row
* names its own rail, so the corner's vdd is not used.
*
* The window follows the load. At 10 mA the loop crosses over near 500 kHz
* and 60 us hold its whole response. Below 1 mA the crossover falls to about
* 1 kHz, the output is still rising at 60 us, and its highest point comes
* between 0.4 ms and 1.2 ms over the corners, so the window is 4 ms there.

* supply step, reference and bias pin
Vin vin 0 pwl(0 3.0 5u 3.0 11u 3.6)
Vref vref 0 1.2
Ibias vin ibias 200n

* regulator, sensed at its output, loaded
Xdut vin vout vout vref ibias 0 ldo
Iload vout 0 {iload}

* output capacitor with its ESR
Cout vout nesr 1u
Resr nesr 0 10m

* window and time step of this load, as nodes for the control block
Vwindow window 0 {iload < 1m ? 4m : 60u}
Vstep timestep 0 {iload < 1m ? 1u : 20n}

.control
op
let window_s = v(window)
let step_s = v(timestep)
tran $&step_s $&window_s 0 $&step_s

* Read the level before the step and the highest point after it
meas tran vout_before find v(vout) at=5u
meas tran vout_high max v(vout) from=5u
meas tran time_high max_at v(vout) from=5u
let overshoot_mv = (vout_high - vout_before) * 1000
let high_us = time_high * 1e6
echo "overshoot = $&overshoot_mv"
echo "overshoot_time_us = $&high_us"
.endc
.end
