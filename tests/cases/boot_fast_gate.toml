# Bootstrapped NMOS sample-and-hold, schematic only
kit = "sky130"
cell = "sample_hold_boot"
variant = "bootstrap"

# widths are totals in um, split evenly over nf fingers
# kept small, so that the plain dummy meets the pedestal spread (see doc/bootstrap.rst)
[switch.nmos]
w = 1.1
l = 0.15
nf = 1

# half width with its gate on clkb; drive = "bootstrap" puts the gate on a bootstrap of its own
# from a [dummy_bootstrap] table
[dummy.nmos]
w = 0.55
l = 0.15
nf = 1
drive = "clkb"

# the boost capacitor must be at least ratio times the load on the switch gate at every corner
[bootstrap]
ratio = 5.0

# 9.5 um square, so that the case still passes 1.8 V at tt with the release charging copy
[bootstrap.boost]
w = 9.5
l = 9.5

[bootstrap.bottom_reset]
w = 1.0
l = 0.15
nf = 1

# Weak on purpose. It sets how fast the bottom plate follows in, and so the gate's second step
# from about vdd to vin plus vdd, which out must follow to keep the switch within 1.8 V.
[bootstrap.bottom_pass]
w = 4.0
l = 0.15
nf = 2

[bootstrap.top_charge]
w = 0.84
l = 0.35
nf = 1

[bootstrap.gate_pass]
w = 8.0
l = 0.35
nf = 4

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

[hold]
w = 10.6
l = 10.6
