{%- import "macros.j2" as m with context -%}
* Feedback divider: R1 from VSENSE to VFB, R2 from VFB to VSS
* Three equal units of {{ d.R1.segments }} segments; R1 is one unit, R2 two.
.subckt ldo_divider VSENSE VFB VSS
{{ m.resistor("R1", "VSENSE", "VFB", "VSS", d.R1) -}}
{{ m.resistor("R2", "VFB", "VSS", "VSS", d.R2) -}}
.ends ldo_divider
