* RC stand-in for sample_hold with 2 fF from clkb to out
.subckt sample_hold in out clk clkb vdd vss
s1 in out clk vss closed
c1 out vss 200f
c2 clkb out 2f
.model closed sw vt=0.6 vh=0 ron=1k roff=1e12
.ends sample_hold
