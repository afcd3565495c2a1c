* extracted bootstrapped sampler with net pieces on both sides and round values for hand sums
.subckt sample_hold_boot in out clk clkb vdd vss
X0 xgate_top xgate_gate in vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
C1 xgate_gate out 0.1f
C2 out__1 xgate_gate__2 0.02f
C3 xgate_top__1 out__2 0.3f
C4 out xgate_top 0.04f
C5 xgate_bottom out 0.5f
C6 xgate_control__3 out__1 0.006f
C7 xgate_gate__1 xgate_gate__2 1f
C8 xgate_top vss 2f
.ends sample_hold_boot
