* a capacitance that is not a number
.subckt tg_switch in out clk clkb vdd vss
C1 clk out 0.5fx
C3 out clkb O.83f
.ends tg_switch
