* Stand-in of cap_frontend for the fe_noise test: an ideal follower of gain 0.85 through a noisy 5 kohm into follow
.subckt cap_frontend drive_p drive_n sense vbias rst ibias clk clkb out vdd vss

* bridge, as in the cell
xsensor1 sense drive_p sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xsensor2 sense drive_p sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xreference1 sense drive_n sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xreference2 sense drive_n sky130_fd_pr__cap_mim_m3_1 w=11 l=11

* reset switch of an earlier point (the cell now has 8 um in 4 fingers)
xreset1 sense rst vbias vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.31 pd=2.62 as=0.31 ps=2.62

* ideal follower and its output resistance
efollower source vss sense vss 0.85
rsource source follow 5k

* the bench drives ibias with a current, so it needs a path
ribias ibias vss 10k

xsampler follow out clk clkb vdd vss sample_hold_boot
.ends cap_frontend
