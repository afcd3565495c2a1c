* {{ name }}: NMOS on clk and PMOS on clkb, dummies with source and drain on out on the opposite phase
.subckt {{ name }} in out clk clkb vdd vss
{%- macro fets(prefix, fet, gate, body, ends) %}
{%- for sides in fet.fingers() %}
{%- set left = ends[loop.index0 % 2] %}{% set right = ends[(loop.index0 + 1) % 2] %}
x{{ prefix }}{{ loop.index }} {{ left }} {{ gate }} {{ right }} {{ body }} {{ fet.device.model }} w={{ fmt(fet.finger_w) }} l={{ fmt(fet.l) }} ad={{ fmt(sides[0][0]) }} pd={{ fmt(sides[0][1]) }} as={{ fmt(sides[1][0]) }} ps={{ fmt(sides[1][1]) }}
{%- endfor %}
{%- endmacro %}

* main switches
{%- if "switch_n" not in omit %}{{ fets("mn", switch_n, "clk", "vss", ["in", "out"]) }}{% endif %}
{%- if "switch_p" not in omit %}{{ fets("mp", switch_p, "clkb", well, ["in", "out"]) }}{% endif %}

* dummies
{%- if "dummy_n" not in omit %}{{ fets("dn", dummy_n, "clkb", "vss", ["out", "out"]) }}{% endif %}
{%- if "dummy_p" not in omit %}{{ fets("dp", dummy_p, "clk", well, ["out", "out"]) }}{% endif %}
.ends {{ name }}
