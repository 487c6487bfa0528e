{%- import "macros.j2" as m with context -%}
* Error amplifier: symmetrical OTA, buffer MB, floor MF and the lag pair
* n1 and n2 are the diode nodes, EO the OTA output, ND the nMOS mirror diode.
.subckt ldo_ea VIN VFB VREF IBIAS PG VSS
* bias diode and tail
{{ m.mos("MBD", "IBIAS", "IBIAS", "VSS", "VSS", d.MBD) }}
{{ m.mos("MT", "TAIL", "IBIAS", "VSS", "VSS", d.MT) }}
* input pair
{{ m.mos("M1", "N1", "VFB", "TAIL", "VSS", d.M1) }}
{{ m.mos("M2", "N2", "VREF", "TAIL", "VSS", d.M2) }}
* diode loads and ratio-4 mirrors
{{ m.mos("ML1", "N1", "N1", "VIN", "VIN", d.ML1) }}
{{ m.mos("ML2", "N2", "N2", "VIN", "VIN", d.ML2) }}
{{ m.mos("MO1", "EO", "N1", "VIN", "VIN", d.MO1) }}
{{ m.mos("MO2", "ND", "N2", "VIN", "VIN", d.MO2) }}
{{ m.mos("MND", "ND", "ND", "VSS", "VSS", d.MND) }}
{{ m.mos("MNO", "EO", "ND", "VSS", "VSS", d.MNO) }}
* buffer in its own n-well, and the floor current
{{ m.mos("MB", "VSS", "EO", "PG", "PG", d.MB) }}
{{ m.mos("MF", "PG", "N1", "VIN", "VIN", d.MF) }}
* lag pair at EO, returned to VIN through the load-following MZ and RZ
{{ m.capacitor("CZ", "EO", "Z", d.CZ) }}
{{ m.mos("MZ", "Z", "PG", "ZR", "VIN", d.MZ) }}
{{ m.resistor("RZ", "ZR", "VIN", "VSS", d.RZ) -}}
.ends ldo_ea
