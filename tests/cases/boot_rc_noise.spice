* RC stand-in for sample_hold_boot: 1 kohm onto 200 fF, with a gate net that follows in plus clk
* through 1 kohm, so that the noise deck's forced source can hold it
.subckt sample_hold_boot_switch in out clk clkb vdd vss
bgate drive vss v=v(in)+v(clk)
rgate drive gate 1k
r1 in out 1k
c1 out vss 200f
.ends sample_hold_boot_switch

.subckt sample_hold_boot in out clk clkb vdd vss
xgate in out clk clkb vdd vss sample_hold_boot_switch
.ends sample_hold_boot
