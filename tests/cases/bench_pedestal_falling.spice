* RC stand-in for sample_hold whose pedestal grows more negative with the input
.subckt sample_hold in out clk clkb vdd vss
s1 in out clk vss closed
c1 out vss 200f
b1 kick vss v = v(clk) * v(in)
c2 kick out 2f
.model closed sw vt=0.6 vh=0 ron=1k roff=1e12
.ends sample_hold
