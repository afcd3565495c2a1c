# Copy of the design point designs/cap_frontend.toml as chosen on 2026-12-25, for the hand comparisons
kit = "sky130"
cell = "cap_frontend"
sampler = "sample_hold_boot"

# widths are totals in um, split evenly over nf fingers
# native nfet_03v3_nvt; the kit models it for l from 0.5 um to 0.908 um only
[follower.nmos]
w = 40
l = 0.5
nf = 8

# the mirror is 1:1, because a sink of k times the diode passes k squared times the diode's
# channel noise onto the follower's output (136 uV at tt with k = 4, the largest part of the noise)
[sink.nmos]
w = 6
l = 1
nf = 3

[mirror.nmos]
w = 6
l = 1
nf = 3

# at vbias 0.35 V its overdrive at ss_cold is under 0.1 V, so it is wide enough to take a 60 mV
# kick off sense to 0.1 % in 15 ns at every corner (benches/study_frontend_reset.sp)
[reset.nmos]
w = 8
l = 0.15
nf = 4

# cap_mim_m3_1 units, sense on their top plates; each arm at least 400 fF at the low-capacitance corner
[bridge]
sensor = 2
reference = 2

[bridge.unit]
w = 11
l = 11

# the bias that the benches apply: vbias in V, ibias in A
[bias]
vbias = 0.35
ibias = 60e-6
