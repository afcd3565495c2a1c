* extracted switch with parasitics split over net pieces, round numbers for hand calculation
.subckt tg_switch in out clk clkb vdd vss
C1 clk out__1 0.5f
C2 clk__2 out 0.26f
C3 out clkb 0.83f
C4 in vss 1.2f
.ends tg_switch
