* {{ header }}
* {{ design.name }}: capacitive half-bridge, reset to vbias, read by a native source follower into {{ design.sampler }}
* {{ design.sampler }} is the subcircuit of cells/{{ design.sampler }}.spice, rendered from its own design point
{%- from "fets.spice.j2" import fets with context %}

.subckt {{ design.name }} drive_p drive_n sense vbias rst ibias clk clkb out vdd vss

* sensor arm, {{ design.sensor.count }} units: sense on the top plates, drive_p on the bottom plates
{%- for k in range(design.sensor.count) %}
xsensor{{ k + 1 }} sense drive_p {{ mim }} w={{ fmt(design.sensor.unit.w) }} l={{ fmt(design.sensor.unit.l) }}
{%- endfor %}

* reference arm, {{ design.reference.count }} units: sense on the top plates, drive_n on the bottom plates
{%- for k in range(design.reference.count) %}
xreference{{ k + 1 }} sense drive_n {{ mim }} w={{ fmt(design.reference.unit.w) }} l={{ fmt(design.reference.unit.l) }}
{%- endfor %}

* bridge reset: sense to vbias while rst is high
{{- fets("reset", design.reset, "sense", "rst", "vbias", "vss") }}

* native source follower, drain on vdd, body on the substrate
{{- fets("follower", design.follower, "vdd", "sense", "follow", "vss") }}

* its current sink, mirrored from the diode that ibias feeds
{{- fets("sink", design.sink, "follow", "ibias", "vss", "vss") }}
{{- fets("mirror", design.mirror, "ibias", "ibias", "vss", "vss") }}

* the sampler
xsampler follow out clk clkb vdd vss {{ design.sampler }}
.ends {{ design.name }}
