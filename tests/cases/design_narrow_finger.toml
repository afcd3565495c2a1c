kit = "sky130"
cell = "sample_hold"

[switch.nmos]
w = 8.0
l = 0.15
nf = 4

[switch.pmos]
w = 16.0
l = 0.35
nf = 8

[dummy.nmos]
w = 4.0
l = 0.15
nf = 10

[dummy.pmos]
w = 7.5
l = 0.35
nf = 3

[hold]
w = 10.6
l = 10.6
