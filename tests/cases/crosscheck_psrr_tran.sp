* psrr cross-check: 1 kHz ripple on VIN in a transient, tt, 1 mA
*
* A second simulation of the psrr figure. A 10 mV, 1 kHz sine on VIN rides on
* 3.3 V. After four periods the output's peak-to-peak swing over the fifth
* gives the rejection, to compare with psrr_1khz of the AC bench at tt.
* Run it in a scratch folder that holds a copy of the kit's .spiceinit
* (libs.tech/ngspice/.spiceinit, with PDK=ihp-sg13g2) and a copy of the
* netlist that make writes to build/netlist/ldo.spice.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ldo.spice
.temp 27
.options reltol=1e-6 vntol=1e-10 abstol=1e-14

* supply with its ripple, reference and bias pin
Vin vin 0 sin(3.3 10m 1k)
Vref vref 0 1.2
Ibias vin ibias 200n

* regulator, sensed at its output, 1 mA
Xdut vin vout vout vref ibias 0 ldo
Iload vout 0 1m
Cout vout nesr 1u
Resr nesr 0 10m

.control
tran 1u 5m 0 2u
meas tran high max v(vout) from=4m to=5m
meas tran low min v(vout) from=4m to=5m
let psrr_db = -20 * log10((high - low) / 20m)
echo "psrr_1khz_tran = $&psrr_db"
.endc
.end
