# The linearity deck and its reader on a stand-in cell. -D standin=PATH picks the cell.
kind = "analog"
kit = "sky130"

[vars]
standin = "tests/cases/linearity_rc_5n.spice"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[spice]
options = "reltol=1e-4"
init = ["set num_threads=1"]

[[cell]]
name = "sample_hold"
layout = ""
schematic = "$standin"
ports = "in out clk clkb vdd vss"

[[bench]]
name = "linearity"
deck = "benches/linearity.sp"
cell = "sample_hold"
post = "env PYTHONPATH=src .venv/bin/python -m fujsampleprims.linearity"
