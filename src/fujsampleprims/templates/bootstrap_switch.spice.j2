* {{ name }}: NMOS switch whose gate a boost capacitor lifts to in plus about vdd in track, and its dummy
.subckt {{ name }} in out clk clkb vdd vss
{%- from "fets.spice.j2" import fets with context %}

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
