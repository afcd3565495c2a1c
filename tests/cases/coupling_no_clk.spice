* no capacitance from clk to out
.subckt tg_switch in out clk clkb vdd vss
C3 out clkb 0.83f
C4 in vss 1.2f
.ends tg_switch
