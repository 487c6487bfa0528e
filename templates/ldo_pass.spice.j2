{%- import "macros.j2" as m with context -%}
* Pass array: MP, its sense device MS and the degeneration RS
* MS is one finger of MP's array with a source diffusion of its own; the
* ratio {{ d.MP.fingers }}:{{ d.MS.fingers }} comes from the finger counts.
.subckt ldo_pass VIN VOUT PG VSS
{{ m.mos("MP", "VOUT", "PG", "VIN", "VIN", d.MP) }}
{{ m.mos("MS", "PG", "PG", "SN", "VIN", d.MS) }}
{{ m.resistor("RS", "VIN", "SN", "VSS", d.RS) -}}
.ends ldo_pass
