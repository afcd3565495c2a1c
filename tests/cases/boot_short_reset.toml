# Test case: the drawn point (switch 2.65 um, boost 12.2 um by 10.2 um, hold 13 um square) with
# gate_reset at the kit's shortest 0.15 um, which makes the NMOS row 0.35 um shorter
kit = "sky130"
cell = "sample_hold_boot"
variant = "bootstrap"

# widths are totals in um, split evenly over nf fingers
[switch.nmos]
w = 2.65
l = 0.15
nf = 1

[dummy.nmos]
w = 1.08
l = 0.15
nf = 1
drive = "clkb"

[dummy.pmos]
w = 0.85
l = 0.35
nf = 1

[bootstrap]
ratio = 5

[bootstrap.boost]
w = 12.2
l = 10.2

[bootstrap.bottom_reset]
w = 1
l = 0.15
nf = 1

[bootstrap.bottom_pass]
w = 3
l = 0.5
nf = 1

[bootstrap.top_charge]
w = 0.84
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
w = 1
l = 0.15
nf = 1

[bootstrap.gate_reset]
w = 1.6
l = 0.15
nf = 1

# cap_mim_m3_1, square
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
w = 13
l = 13
