# A configuration for tests/test_datasheet.py: the clock-window, hold-phase and long-track rows of a
# bootstrapped cell over the rows of datasheet_limits.toml
include = "tests/cases/datasheet_limits.toml"

[[cell]]
name = "sample_hold_boot"
layout = "build/gds/sample_hold_boot.gds"
schematic = "cells/sample_hold_boot.spice"
ports = "in out clk clkb vdd vss"

[[bench]]
name = "acquire"
deck = "benches/acquire.sp"
cell = "sample_hold_boot"

[[spec]]
name = "pedestal_skew"
figure = "sweep.pedestal_mV"
min = -4.0
max = 4.0
unit = "mV"
cell = "sample_hold_boot"
at = {skew = ["-1p", "5p"]}

[[spec]]
name = "pedestal_edges_clk50"
figure = "sweep.pedestal_mV"
min = -4.0
max = 4.0
unit = "mV"
cell = "sample_hold_boot"
at = {edge_clk = "50p", edge_clkb = ["50p", "100p"]}

[[spec]]
name = "pedestal_edges_clk150"
figure = "sweep.pedestal_mV"
min = -4.0
max = 4.0
unit = "mV"
cell = "sample_hold_boot"
at = {edge_clk = "150p", edge_clkb = ["100p", "150p"]}

[[spec]]
name = "acquisition_low_supply"
figure = "acquire.acq_ns"
max = 5.0
unit = "ns"
cell = "sample_hold_boot"
at = {vdd = 1.14}

[[spec]]
name = "back_to_back_acquisition"
figure = "backtoback.acq_ns"
max = 5.0
unit = "ns"
cell = "sample_hold_boot"
at = {hold = "2n"}

[[spec]]
name = "back_to_back_acquisition_short"
figure = "backtoback.acq_ns"
max = 5.0
unit = "ns"
cell = "sample_hold_boot"
at = {hold = "1n"}

[[spec]]
name = "longtrack"
figure = "longtrack.step_error_200ns_mV"
min = -1.0
max = 1.0
unit = "mV"
cell = "sample_hold_boot"

[[spec]]
name = "longtrack_low_supply"
figure = "longtrack.step_error_200ns_mV"
min = -1.0
max = 1.0
unit = "mV"
cell = "sample_hold_boot"
at = {vdd = 1.14}
