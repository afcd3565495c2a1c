* Stress stand-in for sample_hold_boot: control_down held off under a gate at vin + 1.5 clk, so its gate-to-bulk term leads
.subckt sample_hold_boot_switch in out clk clkb vdd vss
bgate gate vss v=v(in,vss)+1.5*v(clk,vss)
vtop top gate 0
vmiddle middle vdd 0

* Bottom and control sit 0.2 V under the gate, inside the deck's 0.3 V off margin, so control_down
* counts as off for the whole run. The term leads bottom_reset's drain, on reset_mid, by that same 0.2 V.
vbottom gate bottom 0.2
vcontrol gate control 0.2

* The release stays under the term: reset_mid on bottom, copy on vdd and release on vss.
vmid bottom reset_mid 0
vcopy copy vdd 0
vrelease release vss 0

* output settled long before track
r1 in out 100
c1 out vss 200f
.ends sample_hold_boot_switch

.subckt sample_hold_boot in out clk clkb vdd vss
xgate in out clk clkb vdd vss sample_hold_boot_switch
.ends sample_hold_boot
