{#- Device line macros shared by the cell templates -#}
{%- macro mos(name, d, g, s, b, dev) -%}
X{{ name }} {{ d }} {{ g }} {{ s }} {{ b }} {{ dev.kind }} w={{ um(dev.width_um) }}u l={{ um(dev.length_um) }}u ng={{ dev.fingers }}
{%- endmacro -%}
{%- macro resistor(name, a, b, bulk, dev) -%}
{%- for index in range(dev.segments) -%}
X{{ name }}{% if dev.segments > 1 %}_{{ index + 1 }}{% endif %} {{ a if index == 0 else name ~ "_" ~ index }} {{ b if index == dev.segments - 1 else name ~ "_" ~ (index + 1) }} {{ bulk }} {{ dev.kind }} w={{ um(dev.width_um) }}u l={{ um(dev.length_um) }}u b=0
{% endfor -%}
{%- endmacro -%}
{%- macro capacitor(name, top, bottom, dev) -%}
X{{ name }} {{ top }} {{ bottom }} {{ dev.kind }} w={{ um(dev.width_um) }}u l={{ um(dev.length_um) }}u
{%- endmacro -%}
