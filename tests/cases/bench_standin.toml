# The project's decks on stand-in cells, for their hand checks. -D standin=PATH picks the cell.
kind = "analog"
kit = "sky130"

[vars]
standin = "tests/cases/bench_rc_1k.spice"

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

[[corner]]
name = "tt_low"
process = "tt"
vdd = 1.2
temp = 27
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
name = "acquire"
deck = "benches/acquire.sp"
cell = "sample_hold"

[[bench]]
name = "sweep"
deck = "benches/sweep.sp"
cell = "sample_hold"

[[bench]]
name = "noise"
deck = "benches/noise.sp"
cell = "sample_hold"

[[bench]]
name = "droop"
deck = "benches/droop.sp"
cell = "sample_hold"

[[bench]]
name = "study_pmos_leak"
deck = "benches/study_pmos_leak.sp"
cell = "sample_hold"

[[bench]]
name = "mim"
deck = "tests/cases/bench_mim.spice"
cell = "sample_hold"

# decks that must fail
[[bench]]
name = "deck_error"
deck = "tests/cases/bench_deck_error.spice"
cell = "sample_hold"

[[bench]]
name = "deck_exit"
deck = "tests/cases/bench_deck_exit.spice"
cell = "sample_hold"

[[bench]]
name = "deck_nan"
deck = "tests/cases/bench_deck_nan.spice"
cell = "sample_hold"

[[bench]]
name = "deck_silent"
deck = "tests/cases/bench_deck_silent.spice"
cell = "sample_hold"
