* {{ header }}
* {{ design.name }}: transmission-gate sampler with dummies onto a cap_mim_m3_1 hold capacitor

{{ gate }}

{{ capacitor }}

.subckt {{ design.name }} in out clk clkb vdd vss
xgate in out clk clkb vdd vss {{ design.name }}_tgate
xhold out vss {{ design.name }}_cap
.ends {{ design.name }}
