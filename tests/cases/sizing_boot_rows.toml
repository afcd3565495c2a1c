# Rows for the bootstrapped variant's sizing tests: the locked rows, both stress rows and one
# spread row at the ends of a window held to ff_hot, as in signoff/sample_hold_boot.toml.
include = "signoff/sample_hold_boot.limits.toml"

[[spec]]
name = "device_stress"
figure = "stress.stress_V"
max = 1.8
unit = "V"
about = "largest |V_GS|, |V_GD| and |V_DS| of any device, and gate to bulk while off, at every input"
cell = "sample_hold_boot"

[[spec]]
name = "device_stress_high_supply"
figure = "stress.stress_V"
max = 1.8
unit = "V"
about = "device stress at every input with vdd at 1.26 V"
cell = "sample_hold_boot"
at = {vdd = 1.26}

[[spec]]
name = "pedestal_spread_edges_clk100_ff_hot"
figure = "sweep.pedestal_spread_mV"
max = 2.0
unit = "mV"
about = "pedestal spread at ff_hot with clk's edges at 100 ps and clkb's at 50 ps and 150 ps"
reason = "the loop must judge a row only at the corners that it names"
cell = "sample_hold_boot"
corners = ["ff_hot"]
at = {edge_clk = "100p", edge_clkb = ["50p", "150p"]}

[[spec]]
name = "acquisition_held_corners"
figure = "acquire.acq_ns"
max = 5.0
unit = "ns"
about = "acquisition at every input at the four corners where the locked row is met"
reason = "ss_cold is judged by the locked row alone"
cell = "sample_hold_boot"
corners = ["tt", "ss_hot", "ff_cold", "ff_hot"]
