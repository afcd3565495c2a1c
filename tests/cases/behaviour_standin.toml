# The staircase deck on an RC stand-in cell, for the behavioural loop's hand check
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.2
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.2
temp = 125
res = "low"
cap = "low"

[spice]
options = "reltol=1e-4"
init = ["set num_threads=1"]

[[cell]]
name = "sample_hold"
layout = ""
schematic = "tests/cases/behaviour_rc_8k.spice"
ports = "in out clk clkb vdd vss"

[[bench]]
name = "staircase"
deck = "benches/staircase.sp"
cell = "sample_hold"
