# Test case: the drawn point (tests/cases/boot_drawn.toml) with the main switch at twice its width,
# 5.3 um, which once put channel A's out track 115 nm below out's via2 pad (met2.2)
kit = "sky130"
cell = "sample_hold_boot"
variant = "bootstrap"

[switch.nmos]
w = 5.3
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
l = 0.5
nf = 1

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
