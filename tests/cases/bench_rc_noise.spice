* RC stand-in for sample_hold in track mode: 1 kohm and 200 fF, no switch
.subckt sample_hold in out clk clkb vdd vss
r1 in out 1k
c1 out vss 200f
.ends sample_hold
