* Stand-in for sample_hold in the sizing tests: 1 kohm switch onto 200 fF with clock coupling
.subckt sample_hold in out clk clkb vdd vss
s1 in mid clk vss closed
r1 mid out 1k tc1=-4m
c1 out vss 200f
cclk clk out 1f
cclkb clkb out 1f
.model closed sw vt=0.6 vh=0 ron=1 roff=1e12
.ends sample_hold
