* {{ name }}: NMOS switch whose gate a boost capacitor lifts to in plus about vdd in track, and its dummy
.subckt {{ name }} in out clk clkb vdd vss
{%- macro fets(prefix, fet, drain, gate, source, body) %}
{%- set ends = [drain, source] %}
{%- for sides in fet.fingers() %}
x{{ prefix }}{{ loop.index }} {{ ends[loop.index0 % 2] }} {{ gate }} {{ ends[(loop.index0 + 1) % 2] }} {{ body }} {{ fet.device.model }} w={{ fmt(fet.finger_w) }} l={{ fmt(fet.l) }} ad={{ fmt(sides[0][0]) }} pd={{ fmt(sides[0][1]) }} as={{ fmt(sides[1][0]) }} ps={{ fmt(sides[1][1]) }}
{%- endfor %}
{%- endmacro %}

* main switch
{{- fets("mn", switch, "in", "gate", "out", "vss") }}

* dummy, source and drain on out
{{- fets("dn", dummy, "out", dummy_gate, "out", "vss") }}
{%- if upper_dummy %}

* PMOS dummy on clkb, source and drain on out, well on vdd: its holes reach out at the upper inputs
{{- fets("dp", upper_dummy, "out", "clkb", "out", "vdd") }}
{%- endif %}
{% for circuit in circuits %}
* {{ circuit.title }}
{%- for device in circuit.devices %}{{ fets(device.prefix, device.fet, device.drain, device.gate, device.source, device.bulk) }}{% endfor %}
x{{ circuit.capacitor }} {{ circuit.top }} {{ circuit.bottom }} {{ mim }} w={{ fmt(circuit.boost.w) }} l={{ fmt(circuit.boost.l) }}
{% endfor -%}
.ends {{ name }}
