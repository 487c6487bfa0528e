* psrr bench: supply rejection at 100 Hz and 1 kHz
*
* One AC sweep with a unit signal on VIN, at the load the row gives. The
* rejection is the loss from VIN to VOUT in dB, positive where the output
* moves less than the input.

* supply with its AC signal, reference and bias pin
Vin vin 0 dc {vdd} ac 1
Vref vref 0 1.2
Ibias vin ibias 200n

* regulator, sensed at its output, loaded
Xdut vin vout vout vref ibias 0 ldo
Iload vout 0 {iload}

* output capacitor with its ESR
Cout vout nesr 1u
Resr nesr 0 10m

.control
* Sweep 20 points a decade
ac dec 20 10 100k

* Read the rejection at both frequencies
meas ac gain_100hz find vdb(vout) at=100
meas ac gain_1khz find vdb(vout) at=1k
let psrr_100 = -gain_100hz
let psrr_1k = -gain_1khz
echo "psrr_100hz = $&psrr_100"
echo "psrr_1khz = $&psrr_1k"
.endc
.end
