* RC stand-in for sample_hold: a 3.75 kohm switch closed by clk onto 200 fF (tau 0.75 ns)
.subckt sample_hold in out clk clkb vdd vss
s1 in out clk vss closed
c1 out vss 200f
.model closed sw vt=0.6 vh=0 ron=3.75k roff=1e12
.ends sample_hold
