* dc bench: output voltage over the load range
*
* One DC sweep of a step index from 0 to 10 sets the load: 0 at step 0, then
* ten logarithmic points from 1 uA to 10 mA. One run prints the lowest and the
* highest output, in V.

* supply, reference and bias pin
Vin vin 0 {vdd}
Vref vref 0 1.2
Ibias vin ibias 200n

* regulator, sensed at its output
Xdut vin vout vout vref ibias 0 ldo

* output capacitor with its ESR
Cout vout nesr 1u
Resr nesr 0 10m

* load: 0, then 1 uA times 10^(4 (k - 1) / 9) for k = 1 .. 10
Vstep step 0 0
Bload vout 0 I = v(step) < 0.5 ? 0 : 1e-6 * pow(10, 4 * (v(step) - 1) / 9)

.control
dc Vstep 0 10 1
let vout_min = vecmin(v(vout))
let vout_max = vecmax(v(vout))
print v(vout)
echo "vout_min = $&vout_min"
echo "vout_max = $&vout_max"
.endc
.end
