# The earlier candidate of frontend_good.toml, without the bridge
# Capacitive half-bridge front end: a native source follower into sample_hold_boot
kit = "sky130"
cell = "cap_frontend"
sampler = "sample_hold_boot"

# widths are totals in um, split evenly over nf fingers
# native nfet_03v3_nvt; the kit models it for l from 0.5 um to 0.908 um only
[follower.nmos]
w = 20
l = 0.5
nf = 4

[sink.nmos]
w = 8
l = 0.5
nf = 4

[mirror.nmos]
w = 2
l = 0.5
nf = 1

[reset.nmos]
w = 1
l = 0.15
nf = 1

# the bias that the benches apply: vbias in V, ibias in A
[bias]
vbias = 0.45
ibias = 10e-6
