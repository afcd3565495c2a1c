# The first cut's design point, kept as a fixed input for the layout tests
kit = "sky130"
cell = "sample_hold"

# widths are totals in um, split evenly over nf fingers
[switch.nmos]
w = 8.0
l = 0.15
nf = 4

[switch.pmos]
w = 16.0
l = 0.35
nf = 8

# one finger, contacted at the bottom only, because the gate strap of a two-finger dummy ran
# along its out strips and coupled clkb into the hold node
[dummy.nmos]
w = 4.0
l = 0.15
nf = 1

# 0.47 Wp rather than half, because a half-width PMOS dummy over-compensates at the fast corners
[dummy.pmos]
w = 7.5
l = 0.35
nf = 3

# cap_mim_m3_1, square; at least 200 fF at the low-capacitance corner
[hold]
w = 10.6
l = 10.6
