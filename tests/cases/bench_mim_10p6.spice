* stand-in for sample_hold: the 10.6 um square hold capacitor alone
.subckt sample_hold in out clk clkb vdd vss
xhold out vss sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6
.ends sample_hold
