# Stand-in configuration for the sizing loop's tests: the locked rows on a cheap switch model.
# -D schematic=PATH picks the stand-in cell that a trial renders.
include = "signoff/sample_hold.limits.toml"

[vars]
schematic = "tests/cases/sizing_standin_cell.spice"

[spice]
options = "reltol=1e-4"
init = ["set num_threads=1"]

[[cell]]
name = "sample_hold"
layout = ""
schematic = "$schematic"
ports = "in out clk clkb vdd vss"

[[bench]]
name = "acquire"
deck = "benches/acquire.sp"
cell = "sample_hold"

# The stand-in's spread can be a few uV, which signoff would otherwise take for a missing prefix.
[[bench]]
name = "sweep"
deck = "benches/sweep.sp"
cell = "sample_hold"
as_printed = ["pedestal_mv", "pedestal_spread_mv"]

# one row at the ends of a window and one row held to some corners, as in signoff/sample_hold.toml
[[spec]]
name = "pedestal_spread_skew"
figure = "sweep.pedestal_spread_mV"
max = 2.0
unit = "mV"
about = "pedestal spread with clkb's hold edge 1 ps early and 5 ps late"
reason = "the loop must judge a row only at the corners that it names"
cell = "sample_hold"
corners = ["ff_hot"]
at = {skew = ["-1p", "5p"]}

[[spec]]
name = "acquisition_held_corners"
figure = "acquire.acq_ns"
max = 5.0
unit = "ns"
about = "acquisition at every input at the corners where the locked row is met"
reason = "ss_cold is the loop's objective, not a constraint"
cell = "sample_hold"
corners = ["tt", "ss_hot", "ff_cold", "ff_hot"]
