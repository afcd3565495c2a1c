# A transmission-gate design point whose dummy is a string, not a table (must fail)
kit = "sky130"
cell = "sample_hold"
dummy = "nmos and pmos"

[switch.nmos]
w = 8.0
l = 0.15
nf = 4

[switch.pmos]
w = 16.0
l = 0.35
nf = 8

[hold]
w = 10.6
l = 10.6
