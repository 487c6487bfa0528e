* standin_line: ideal regulator whose output follows VIN through a zero
*
* A VCCS drives line_gain times VIN into 1 Ohm in series with an inductor
* whose zero is at zero_hz, and the output adds that node to 1.8 V. The line
* transfer is H(s) = line_gain (1 + s / (2 pi zero_hz)), so a ramp of VIN of
* slope S moves the output by line_gain (dVIN + S / (2 pi zero_hz)) while it
* lasts. Ideal elements belong in test cases only.

.subckt ldo vin vout vsense vref ibias vss
Gline vss line vin vss {line_gain}
Rline line zero 1
Lline zero vss {1/(6.283185307179586*zero_hz)}
Vset middle vss 1.8
Eout vout middle line vss 1
.ends
