* Small extracted sample_hold_boot for the what-if tests: switch, both dummies, bottom_pass, control_down, the two MIMs, net pieces
.subckt sample_hold_boot in out clk clkb vdd vss
X0 out__label6xt2 clkb__label2xt3 out__label6xt1 vdd__label3xt0 sky130_fd_pr__pfet_01v8_lvt ad=0.1247 pd=1.44 as=0 ps=0 w=0.43 l=0.35
X1 xgate_top__label4xt4 xgate_bottom__a_522_887t3 sky130_fd_pr__cap_mim_m3_1 l=9.4 w=12
X2 in__label0xt1 xgate_gate__label8xt3 xgate_bottom__a_522_887t1 vss__label7xt7 sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.5
X3 out__label6xt5 vss__label7xt9 sky130_fd_pr__cap_mim_m3_1 l=13 w=13
X4 xgate_bottom__a_522_887t2 xgate_gate__label8xt4 xgate_control__label9xt0 vss__label7xt6 sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X5 out__label6xt4 clkb__label2xt0 out__label6xt3 vss__label7xt5 sky130_fd_pr__nfet_01v8_lvt ad=0.3132 pd=2.74 as=0 ps=0 w=1.08 l=0.15
X6 out__label6xt0 xgate_gate__label8xt2 in__label0xt0 vss__label7xt8 sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.58 as=0.725 ps=5.58 w=2.5 l=0.15
Rw0 xgate_gate xgate_gate__label8xt2 633.441
Rw1 xgate_gate xgate_gate__label8xt3 294.849
Rw2 out out__label6xt0 46.2849
Cw0 clk__label1xn0 xgate_gate__label8xt2 1.1705e-17
Cw1 xgate_gate__label8xt2 xgate_top__label4xt4 2.13688e-16
.ends sample_hold_boot
