* {{ header }}
* {{ design.name }}: transmission-gate sampler with dummies onto a cap_mim_m3_1 hold capacitor

{% if well != "vdd" %}* the PMOS n-well on a node of its own, driven by the testbench
.global {{ well }}

{% endif %}{{ gate }}

{{ capacitor }}

.subckt {{ design.name }} in out clk clkb vdd vss
xgate in out clk clkb vdd vss {{ design.name }}_tgate
xhold out vss {{ design.name }}_cap
.ends {{ design.name }}
