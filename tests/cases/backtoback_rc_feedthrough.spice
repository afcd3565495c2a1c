* RC stand-in for sample_hold: a 2.5 kohm switch closed by clk onto 200 fF, with 2 fF from in to out
.subckt sample_hold in out clk clkb vdd vss
s1 in out clk vss closed
c1 out vss 200f
c2 in out 2f
.model closed sw vt=0.6 vh=0 ron=2.5k roff=1e12
.ends sample_hold
