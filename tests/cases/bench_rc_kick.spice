* RC stand-in for sample_hold that is kicked 11.9 mV off the input at 20 ns
.subckt sample_hold in out clk clkb vdd vss
s1 in out clk vss closed
c1 out vss 200f
c2 kick out 2f
vkick kick vss pwl(0 0 20n 0 20.001n 1.2)
.model closed sw vt=0.6 vh=0 ron=1k roff=1e12
.ends sample_hold
