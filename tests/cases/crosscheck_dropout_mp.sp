* dropout cross-check: MP alone at the 2 % point of ss_cold
*
* A second simulation of the dropout figure. The dropout bench found, on the
* schematic at ss_cold, VIN = 1.8864 V, VOUT 2 % low at 1.7646 V (dropout
* 121.86 mV) and PG at 0.86821 V. MP alone at that bias must carry the 10 mA
* load plus the divider's 1 uA, or the bench read its point wrongly.
* Run it in a scratch folder that holds a copy of the kit's .spiceinit
* (libs.tech/ngspice/.spiceinit, with PDK=ihp-sg13g2), which loads the OSDI models.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.temp -40

* bias of the 2 % point
Vin vin 0 1.8864
Vpg pg 0 0.86821
Vout vout 0 1.76457

* pass device as drawn, 400 fingers of 10 um
XMP vout pg vin vin sg13_hv_pmos w=4000u l=0.45u ng=400

.control
op
let id_ma = i(Vout) * 1000
echo "mp_current_ma = $&id_ma"
.endc
.end
