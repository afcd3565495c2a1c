* Stress stand-in for sample_hold_boot: top_charge holds 2 vdd + vin from drain to source, and no other term passes vdd + vin
.subckt sample_hold_boot_switch in out clk clkb vdd vss
vgate gate vss 0
vcontrol control vss 0
vbottom bottom vss 0
vmiddle middle vss 0
vmid reset_mid vss 0
vcopy copy vss 0
vrelease release vss 0
btop top vss v=-v(vdd,vss)-v(in,vss)

* output settled long before track
r1 in out 100
c1 out vss 200f
.ends sample_hold_boot_switch

.subckt sample_hold_boot in out clk clkb vdd vss
xgate in out clk clkb vdd vss sample_hold_boot_switch
.ends sample_hold_boot
