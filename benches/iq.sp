* iq bench: quiescent current at no load
*
* Operating point with no load. Every current drawn from VIN counts, the
* 200 nA of the bias pin included, since its source hangs from VIN. Printed
* in uA.

* supply, reference and bias pin
Vin vin 0 {vdd}
Vref vref 0 1.2
Ibias vin ibias 200n

* regulator, sensed at its output, no load
Xdut vin vout vout vref ibias 0 ldo

* output capacitor with its ESR
Cout vout nesr 1u
Resr nesr 0 10m

.control
op
let iq_ua = -i(Vin) * 1e6
print v(vout)
echo "iq = $&iq_ua"
.endc
.end
