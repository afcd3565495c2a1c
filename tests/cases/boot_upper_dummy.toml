# Test case: the bootstrapped cell with a PMOS dummy on clkb (switch 2.2 um, dummy 1.1 um, hold
# capacitor 15 um square, PMOS 0.42 um by 0.35 um), a copy of the upper study's starting point.
kit = "sky130"
cell = "sample_hold_boot"
variant = "bootstrap"

# widths are totals in um, split evenly over nf fingers
[switch.nmos]
w = 2.2
l = 0.15
nf = 1

# half width with its gate on clkb; drive = "bootstrap" puts the gate on a bootstrap of its own
# from a [dummy_bootstrap] table
[dummy.nmos]
w = 1.1
l = 0.15
nf = 1
drive = "clkb"

# PMOS dummy on clkb with source and drain on out and its well on vdd
[dummy.pmos]
w = 0.42
l = 0.35
nf = 1

# the boost capacitor must be at least ratio times the load on the switch gate at every corner
[bootstrap]
ratio = 5.0

[bootstrap.boost]
w = 8.5
l = 8.5

[bootstrap.bottom_reset]
w = 1.0
l = 0.15
nf = 1

# Weak on purpose. It sets how fast the bottom plate follows in, and so the gate's second step
# from about vdd to vin plus vdd, which out must follow to keep the switch within 1.8 V.
[bootstrap.bottom_pass]
w = 0.42
l = 0.5
nf = 1

[bootstrap.top_charge]
w = 0.84
l = 0.35
nf = 1

[bootstrap.gate_pass]
w = 1.0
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
w = 1.0
l = 0.15
nf = 1

# long, because at 0.15 um its leak at ff_hot drains the boosted gate over a 200 ns track
[bootstrap.gate_reset]
w = 1.0
l = 0.5
nf = 1

# cap_mim_m3_1, square; at least 200 fF at the low-capacitance corner
[bootstrap.bottom_release]
w = 1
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

[hold]
w = 15
l = 15
