* recovery bench: output peak when the input returns from below dropout
*
* VIN rests at the corner's rail for 5 us, falls to 1.6 V in 6 us, stays in
* dropout until 60 us and returns to the rail in 6 us. The window ends at
* 300 us. The figure is the output's highest value after the return, in V,
* judged against the top of the output window. In dropout the OTA output EO
* and the lag pair's node Z are driven far from their resting levels, and the
* peak shows how fast the loop regains control.

* supply dip, reference and bias pin
Vin vin 0 pwl(0 {vdd} 5u {vdd} 11u 1.6 60u 1.6 66u {vdd} 300u {vdd})
Vref vref 0 1.2
Ibias vin ibias 200n

* regulator, sensed at its output, loaded
Xdut vin vout vout vref ibias 0 ldo
Iload vout 0 {iload}

* output capacitor with its ESR
Cout vout nesr 1u
Resr nesr 0 10m

.control
tran 20n 300u

* Read the highest point after the return
meas tran vout_peak max v(vout) from=60u to=300u
meas tran time_peak max_at v(vout) from=60u to=300u
let peak_us = time_peak * 1e6
echo "vout_peak = $&vout_peak"
echo "vout_peak_time_us = $&peak_us"
.endc
.end
