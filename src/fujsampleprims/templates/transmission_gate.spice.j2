* {{ name }}: NMOS on clk and PMOS on clkb, dummies with source and drain on out on the opposite phase
.subckt {{ name }} in out clk clkb vdd vss
{%- from "fets.spice.j2" import fets with context %}

* main switches
{%- if "switch_n" not in omit %}{{ fets("mn", switch_n, "in", "clk", "out", "vss") }}{% endif %}
{%- if "switch_p" not in omit %}{{ fets("mp", switch_p, "in", "clkb", "out", well) }}{% endif %}

* dummies
{%- if "dummy_n" not in omit %}{{ fets("dn", dummy_n, "out", "clkb", "out", "vss") }}{% endif %}
{%- if "dummy_p" not in omit %}{{ fets("dp", dummy_p, "out", "clk", "out", well) }}{% endif %}
.ends {{ name }}
