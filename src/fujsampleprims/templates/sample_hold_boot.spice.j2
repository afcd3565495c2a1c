* {{ header }}
* {{ design.name }}: bootstrapped NMOS sampler with a dummy onto a cap_mim_m3_1 hold capacitor

{{ switch }}

{{ capacitor }}

.subckt {{ design.name }} in out clk clkb vdd vss
xgate in out clk clkb vdd vss {{ design.name }}_switch
xhold out vss {{ design.name }}_cap
.ends {{ design.name }}
