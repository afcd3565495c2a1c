* RC stand-in for sample_hold whose open switch leaks through 100 Mohm onto 200 fF
.subckt sample_hold in out clk clkb vdd vss
s1 in out clk vss leaky
c1 out vss 200f
.model leaky sw vt=0.6 vh=0 ron=1k roff=100meg
.ends sample_hold
