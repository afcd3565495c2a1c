# The fe_noise deck on a stand-in of the front end. -D standin=PATH picks the front end, and
# -D sampler=PATH the sampler's netlist, which the test renders from boot_drawn.toml.
kind = "analog"
kit = "sky130"

[vars]
standin = "tests/cases/frontend_standin_5k.spice"
sampler = "tests/cases/boot_rc_noise.spice"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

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
name = "cap_frontend"
layout = ""
schematic = "$standin"
ports = "drive_p drive_n sense vbias rst ibias clk clkb out vdd vss"

[[cell]]
name = "sample_hold_boot"
layout = ""
schematic = "$sampler"
ports = "in out clk clkb vdd vss"

[[bench]]
name = "fe_noise"
deck = "benches/fe_noise.sp"
cell = "cap_frontend"
