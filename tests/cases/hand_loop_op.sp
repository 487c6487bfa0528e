* Loop hand-check operating point
*
* Prints the small-signal quantities that a hand calculation of the loop
* needs at one point: tt, 27 C, VIN 3.3 V, 1 mA load, ESR 10 mOhm. Sources
* and models are those of the stb bench at that point, with VSENSE tied to
* VOUT, which is the bench's DC state.
* Run it in a scratch folder that holds a copy of the kit's .spiceinit
* (libs.tech/ngspice/.spiceinit, with PDK=ihp-sg13g2 and PDK_ROOT set) plus
* "set num_threads=1". The netlist path is relative to this file.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.temp 27
.param vdd=3.3 iload=0.001 esr=0.01
.include ../../build/netlist/ldo.spice

* supply, reference and bias pin
Vin vin 0 {vdd}
Vref vref 0 1.2
Ibias vin ibias 200n

* regulator with its sense port on the output
Xdut vin vout vout vref ibias 0 ldo

* output capacitor, ESR and load
Cout vout nesr 1u
Resr nesr 0 {esr}
Iload vout 0 {iload}

.control
op

* node voltages
let v_vout = v(vout)
let v_vfb = v(xdut.vfb)
let v_tail = v(xdut.xea.tail)
let v_n1 = v(xdut.xea.n1)
let v_nd = v(xdut.xea.nd)
let v_eo = v(xdut.xea.eo)
let v_pg = v(xdut.pg)
let v_z = v(xdut.xea.z)
let v_sn = v(xdut.xpass.sn)
print v_vout v_vfb v_tail v_n1 v_nd v_eo v_pg v_z v_sn

* input pair and mirror diodes
let id_m1 = @n.xdut.xea.xm1.nsg13_hv_nmos[ids]
let gm_m1 = @n.xdut.xea.xm1.nsg13_hv_nmos[gm]
let gds_m1 = @n.xdut.xea.xm1.nsg13_hv_nmos[gds]
let gm_m2 = @n.xdut.xea.xm2.nsg13_hv_nmos[gm]
let gm_ml1 = @n.xdut.xea.xml1.nsg13_hv_pmos[gm]
let gm_ml2 = @n.xdut.xea.xml2.nsg13_hv_pmos[gm]
let gm_mo2 = @n.xdut.xea.xmo2.nsg13_hv_pmos[gm]
let gm_mnd = @n.xdut.xea.xmnd.nsg13_hv_nmos[gm]
print id_m1 gm_m1 gds_m1 gm_m2 gm_ml1 gm_ml2 gm_mo2 gm_mnd

* output branch at EO
let id_mo1 = @n.xdut.xea.xmo1.nsg13_hv_pmos[ids]
let gm_mo1 = @n.xdut.xea.xmo1.nsg13_hv_pmos[gm]
let gds_mo1 = @n.xdut.xea.xmo1.nsg13_hv_pmos[gds]
let cdd_mo1 = @n.xdut.xea.xmo1.nsg13_hv_pmos[cdd]
let cjd_mo1 = @n.xdut.xea.xmo1.nsg13_hv_pmos[cjd]
let cgdol_mo1 = @n.xdut.xea.xmo1.nsg13_hv_pmos[cgdol]
let gm_mno = @n.xdut.xea.xmno.nsg13_hv_nmos[gm]
let gds_mno = @n.xdut.xea.xmno.nsg13_hv_nmos[gds]
let cdd_mno = @n.xdut.xea.xmno.nsg13_hv_nmos[cdd]
let cjd_mno = @n.xdut.xea.xmno.nsg13_hv_nmos[cjd]
let cgdol_mno = @n.xdut.xea.xmno.nsg13_hv_nmos[cgdol]
print id_mo1 gm_mo1 gds_mo1 cdd_mo1 cjd_mo1 cgdol_mo1
print gm_mno gds_mno cdd_mno cjd_mno cgdol_mno

* buffer MB, gate on EO, source and bulk on PG
* PSP's cgg, cgs, cgd and cgb are intrinsic; the overlaps cgsol and cgdol
* come on top, so the whole gate capacitance is cgg + cgsol + cgdol.
let id_mb = @n.xdut.xea.xmb.nsg13_hv_pmos[ids]
let gm_mb = @n.xdut.xea.xmb.nsg13_hv_pmos[gm]
let gmb_mb = @n.xdut.xea.xmb.nsg13_hv_pmos[gmb]
let gds_mb = @n.xdut.xea.xmb.nsg13_hv_pmos[gds]
let cgg_mb = @n.xdut.xea.xmb.nsg13_hv_pmos[cgg]
let cgs_mb = @n.xdut.xea.xmb.nsg13_hv_pmos[cgs]
let cgd_mb = @n.xdut.xea.xmb.nsg13_hv_pmos[cgd]
let cgb_mb = @n.xdut.xea.xmb.nsg13_hv_pmos[cgb]
let cgsol_mb = @n.xdut.xea.xmb.nsg13_hv_pmos[cgsol]
let cgdol_mb = @n.xdut.xea.xmb.nsg13_hv_pmos[cgdol]
print id_mb gm_mb gmb_mb gds_mb cgg_mb cgs_mb cgd_mb cgb_mb cgsol_mb cgdol_mb

* floor MF, a mirror of ML1 into PG
let id_mf = @n.xdut.xea.xmf.nsg13_hv_pmos[ids]
let gm_mf = @n.xdut.xea.xmf.nsg13_hv_pmos[gm]
let gds_mf = @n.xdut.xea.xmf.nsg13_hv_pmos[gds]
let cgdol_mf = @n.xdut.xea.xmf.nsg13_hv_pmos[cgdol]
print id_mf gm_mf gds_mf cgdol_mf

* pass device MP and sense device MS
let id_mp = @n.xdut.xpass.xmp.nsg13_hv_pmos[ids]
let gm_mp = @n.xdut.xpass.xmp.nsg13_hv_pmos[gm]
let gds_mp = @n.xdut.xpass.xmp.nsg13_hv_pmos[gds]
let cgg_mp = @n.xdut.xpass.xmp.nsg13_hv_pmos[cgg]
let cgsol_mp = @n.xdut.xpass.xmp.nsg13_hv_pmos[cgsol]
let cgdol_mp = @n.xdut.xpass.xmp.nsg13_hv_pmos[cgdol]
let id_ms = @n.xdut.xpass.xms.nsg13_hv_pmos[ids]
let gm_ms = @n.xdut.xpass.xms.nsg13_hv_pmos[gm]
let gmb_ms = @n.xdut.xpass.xms.nsg13_hv_pmos[gmb]
let gds_ms = @n.xdut.xpass.xms.nsg13_hv_pmos[gds]
let r_rs = @n.xdut.xpass.xrs.nr1[r_ac]
print id_mp gm_mp gds_mp cgg_mp cgsol_mp cgdol_mp
print id_ms gm_ms gmb_ms gds_ms r_rs

* lag pair: MZ at Vds = 0 and the RZ string
* MZ carries no DC current, so its gds is its channel conductance. Write
* the loop index as {$k}: in "$k.nr1" ngspice reads "k.nr1" as the name.
let gds_mz = @n.xdut.xea.xmz.nsg13_hv_pmos[gds]
let cgg_mz = @n.xdut.xea.xmz.nsg13_hv_pmos[cgg]
let c_cz = @c.xdut.xea.xcz.c1[capacitance]
let r_rz = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13
  let r_rz = r_rz + @n.xdut.xea.xrz_{$k}.nr1[r_ac]
end
print gds_mz cgg_mz c_cz r_rz

* divider legs, 8 and 16 segments
let r_r1 = 0
foreach k 1 2 3 4 5 6 7 8
  let r_r1 = r_r1 + @n.xdut.xdivider.xr1_{$k}.nr1[r_ac]
end
let r_r2 = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let r_r2 = r_r2 + @n.xdut.xdivider.xr2_{$k}.nr1[r_ac]
end
print r_r1 r_r2
.endc
.end
