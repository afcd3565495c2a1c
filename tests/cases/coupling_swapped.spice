* as coupling_good, with the clocks' capacitances exchanged
.subckt tg_switch in out clk clkb vdd vss
C1 clkb out__1 0.5f
C2 clkb__2 out 0.26f
C3 out clk 0.83f
.ends tg_switch
