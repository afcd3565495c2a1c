# The back-to-back deck on RC stand-ins for sample_hold. -D standin=PATH picks the cell.
kind = "analog"
kit = "sky130"

[vars]
standin = "tests/cases/backtoback_rc_2k5.spice"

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
schematic = "$standin"
ports = "in out clk clkb vdd vss"

[[bench]]
name = "backtoback"
deck = "benches/backtoback.sp"
cell = "sample_hold"
