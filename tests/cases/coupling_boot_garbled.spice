* bootstrapped sampler with a capacitance that is not a number
.subckt sample_hold_boot in out clk clkb vdd vss
C1 xgate_gate out 0.1f
C2 xgate_top out 0,3f
.ends sample_hold_boot
