# Test case: a copy of the drawn design point of the bootstrapped cell (designs/sample_hold_boot.toml as
# drawn with its release, 2026-12-27), so that tests do not read the live design point.
kit = "sky130"
cell = "sample_hold_boot"
variant = "bootstrap"

# widths are totals in um, split evenly over nf fingers
[switch.nmos]
w = 3.02
l = 0.15
nf = 1

# plain dummy with its gate on clkb (see doc/bootstrap.rst); drive = "bootstrap" puts the gate
# on a bootstrap of its own from a [dummy_bootstrap] table
[dummy.nmos]
w = 1.8
l = 0.15
nf = 1
drive = "clkb"

# PMOS dummy on clkb with source and drain on out and its well on vdd: its holes reach out at
# the hold edge only at the upper inputs, where the NMOS dummy has turned off
[dummy.pmos]
w = 0.95
l = 0.35
nf = 1

# the boost capacitor must be at least ratio times the load on the switch gate at every corner
[bootstrap]
ratio = 5

[bootstrap.boost]
w = 12.2
l = 10.2

[bootstrap.bottom_reset]
w = 1
l = 0.15
nf = 1

# It sets how fast the bottom plate follows in, and so the gate's second step from about vdd to
# vin plus vdd, which out must follow to keep the switch within 1.8 V. The drawn cell's parasitics
# on the bottom plate needed it wider than the schematic study's 0.76 um.
[bootstrap.bottom_pass]
w = 3
l = 0.5
nf = 1

[bootstrap.top_charge]
w = 1.1
l = 0.35
nf = 1

[bootstrap.gate_pass]
w = 3
l = 0.35
nf = 1

[bootstrap.control_up]
w = 0.42
l = 0.35
nf = 1

[bootstrap.control_down]
w = 0.42
l = 0.15
nf = 1

[bootstrap.control_start]
w = 0.42
l = 0.15
nf = 1

[bootstrap.gate_cascode]
w = 1.5
l = 0.15
nf = 1

# long, because at 0.15 um its leak at ff_hot drains the boosted gate over a 200 ns track
[bootstrap.gate_reset]
w = 1.6
l = 0.5
nf = 1

# the release (design.RELEASE): bottom_reset's reset of the bottom plate waits, through
# bottom_release, until the native gate_copy has seen the switch gate fall
[bootstrap.bottom_release]
w = 2
l = 0.15
nf = 1

[bootstrap.gate_copy]
w = 0.42
l = 0.5
nf = 1

[bootstrap.release_up]
w = 0.42
l = 0.35
nf = 1

[bootstrap.release_down]
w = 0.42
l = 0.15
nf = 1

# cap_mim_m3_1, square; at least 200 fF at the low-capacitance corner
[hold]
w = 13
l = 13
