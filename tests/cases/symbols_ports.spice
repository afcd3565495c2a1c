* The port lines of the two samplers, copied from cells/sample_hold.spice and cells/sample_hold_boot.spice
.subckt sample_hold in out clk clkb vdd vss
.ends sample_hold

.subckt sample_hold_boot in out clk clkb vdd vss
.ends sample_hold_boot
