* {{ header }}
* {{ design.name }}: transmission-gate sampler with dummies onto a cap_mim_m3_1 hold capacitor
.subckt sample_hold in out clk clkb vdd vss
{%- macro fets(prefix, fet, gate, body, ends) %}
{%- for sides in fet.fingers() %}
{%- set left = ends[loop.index0 % 2] %}{% set right = ends[(loop.index0 + 1) % 2] %}
x{{ prefix }}{{ loop.index }} {{ left }} {{ gate }} {{ right }} {{ body }} {{ fet.device.model }} w={{ fmt(fet.finger_w) }} l={{ fmt(fet.l) }} ad={{ fmt(sides[0][0]) }} pd={{ fmt(sides[0][1]) }} as={{ fmt(sides[1][0]) }} ps={{ fmt(sides[1][1]) }}
{%- endfor %}
{%- endmacro %}

* main switches
{%- if "switch_n" not in omit %}{{ fets("mn", design.switch_n, "clk", "vss", ["in", "out"]) }}{% endif %}
{%- if "switch_p" not in omit %}{{ fets("mp", design.switch_p, "clkb", "vdd", ["in", "out"]) }}{% endif %}

* dummies, source and drain on out, gates on the opposite phase
{%- if "dummy_n" not in omit %}{{ fets("dn", design.dummy_n, "clkb", "vss", ["out", "out"]) }}{% endif %}
{%- if "dummy_p" not in omit %}{{ fets("dp", design.dummy_p, "clk", "vdd", ["out", "out"]) }}{% endif %}

* hold capacitor, top plate first
xhold out vss {{ mim }} w={{ fmt(design.hold.w) }} l={{ fmt(design.hold.l) }}
.ends sample_hold
