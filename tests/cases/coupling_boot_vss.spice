* control couples into out through one small capacitor, gate only to vss
.subckt sample_hold_boot in out clk clkb vdd vss
C1 xgate_control out 0.0001f
C2 xgate_gate vss 0.5f
.ends sample_hold_boot
