# Chosen point of the sizing study (seed 2026, 60 trials), copied from build/size/chosen.toml for the hand-model tests
kit = "sky130"
cell = "sample_hold"

# widths are totals in um, split evenly over nf fingers
[switch.nmos]
w = 8
l = 0.15
nf = 4

[switch.pmos]
w = 16
l = 0.35
nf = 8

[dummy.nmos]
w = 4
l = 0.15
nf = 1

[dummy.pmos]
w = 7.5
l = 0.35
nf = 3

# cap_mim_m3_1, square; at least 200 fF at the low-capacitance corner
[hold]
w = 10.6
l = 10.6
