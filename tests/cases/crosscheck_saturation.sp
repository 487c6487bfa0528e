* saturation cross-check: the error amplifier at the dropout point
*
* A second simulation of the optimiser's saturation margin at the dropout
* point, where the loop model reads the least VDS - VDSAT of the committed
* sizing: slow transistors, -40 C, best-case resistors, 10 mA, VIN at the
* output plus the dropout row's 300 mV (2.101 V). The model reads MNO's
* margin there (designs/ldo/sizing.toml, saturation_dropout). The deck
* prints VDS and VDSAT of MNO and of MT, the next device, from ngspice's
* operating point of the schematic. Run it from the project's root after
* make netlist, in a scratch folder that holds a copy of the kit's
* .spiceinit (libs.tech/ngspice/.spiceinit, with PDK=ihp-sg13g2), with the
* netlist's path given as NETLIST.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_ss
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_bcs
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_bcs
.temp -40
.include NETLIST

* supply at the dropout point, reference, bias pin and load
Vin vin 0 2.101
Vref vref 0 1.2
Ibias vin ibias 200n
Xdut vin vout vout vref ibias 0 ldo
Cout vout 0 1u
Iload vout 0 10m

.control
op
let vds_mno = v(xdut.xea.eo)
let vdsat_mno = @n.xdut.xea.xmno.nsg13_hv_nmos[vdss]
let vds_mt = v(xdut.xea.tail)
let vdsat_mt = @n.xdut.xea.xmt.nsg13_hv_nmos[vdss]
let margin_mno = vds_mno - vdsat_mno
let margin_mt = vds_mt - vdsat_mt
echo "vout = $&v(vout)"
echo "mno_vds = $&vds_mno mno_vdsat = $&vdsat_mno mno_margin = $&margin_mno"
echo "mt_vds = $&vds_mt mt_vdsat = $&vdsat_mt mt_margin = $&margin_mt"
.endc
.end
