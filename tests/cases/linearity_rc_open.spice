* stand-in for sample_hold whose out never sees in: the linearity reader must refuse its record
.subckt sample_hold in out clk clkb vdd vss
r1 in vss 5k
r2 out vss 5k
c1 out vss 1p
.ends sample_hold
