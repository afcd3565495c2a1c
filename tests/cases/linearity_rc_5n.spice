* RC stand-in for sample_hold in the linearity deck: 5 kohm onto 1 pF (tau 5 ns), with no switch
.subckt sample_hold in out clk clkb vdd vss
r1 in out 5k
c1 out vss 1p
.ends sample_hold
