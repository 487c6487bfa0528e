* dropout bench: input minus output at 10 mA where the output has fallen 2 %
*
* One DC sweep takes VIN down from the corner's rail in 2 mV steps. The
* output at the rail is the reference, and the dropout is VIN minus VOUT at
* the first point where VOUT is 2 % below it, in mV. A sweep that never gets
* there leaves vin_drop unmeasured, and the line that uses it voids the run.

* supply, reference and bias pin
Vin vin 0 {vdd}
Vref vref 0 1.2
Ibias vin ibias 200n

* regulator, sensed at its output, full load
Xdut vin vout vout vref ibias 0 ldo
Iload vout 0 10m

* output capacitor with its ESR
Cout vout nesr 1u
Resr nesr 0 10m

.control
* Read the rail, then sweep down from it
op
let vin_rail = v(vin)
dc Vin $&vin_rail 0.6 -2m

* Find the 2 % point
let vout_rail = v(vout)[0]
let vout_target = 0.98 * vout_rail
meas dc vin_drop find v(vin) when v(vout)=$&vout_target cross=1
let dropout_mv = (vin_drop - vout_target) * 1000
echo "vout_rail = $&vout_rail"
echo "dropout = $&dropout_mv"
.endc
.end
