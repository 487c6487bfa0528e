* line_overshoot cross-check: line transfer VOUT/VIN in AC, tt, 0 and 10 mA
*
* A second simulation of the line_overshoot figure. VIN sits at 3.3 V, the
* middle of the bench's 3.0 V to 3.6 V step, with ac 1 on it, so v(vout) is
* the line transfer H(f). The deck writes H(f) at each load to
* line_ac_0ma.txt and line_ac_10ma.txt, and crosscheck_line_ac.py turns it
* into the response to the 0.6 V, 6 us ramp, to compare with line_step at tt.
* Run it in a scratch folder that holds a copy of the kit's .spiceinit
* (libs.tech/ngspice/.spiceinit, with PDK=ihp-sg13g2) and a copy of the
* netlist that make writes to build/netlist/ldo.spice.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ldo.spice
.temp 27

* supply with its AC drive, reference and bias pin
Vin vin 0 dc 3.3 ac 1
Vref vref 0 1.2
Ibias vin ibias 200n

* regulator, sensed at its output, loaded
Xdut vin vout vout vref ibias 0 ldo
Iload vout 0 0

* output capacitor with its ESR
Cout vout nesr 1u
Resr nesr 0 10m

.control
set wr_singlescale
set wr_vecnames

* Sweep 0.1 Hz to 1 GHz, no load
ac dec 200 0.1 1g
wrdata line_ac_0ma.txt v(vout)

* Sweep again at 10 mA
alter Iload dc = 10m
ac dec 200 0.1 1g
wrdata line_ac_10ma.txt v(vout)
.endc
.end
