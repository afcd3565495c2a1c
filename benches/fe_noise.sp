* cap_frontend noise at out in track: the sampler's gate held at its boosted level, and the frozen reset kT/C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cap_frontend.spice

.param vdd=1.2
* the design point's bias (designs/cap_frontend.toml, [bias])
.param vbias=0.35
.param ibias=60u
.param edge_clk=100p
.param edge_clkb=100p

xdut drive_p drive_n sense vbias rst ibias clk clkb out vdd vss cap_frontend

* supplies and bias, which live in the bench; vbias is the noise analysis' input
vvdd vdd 0 {vdd}
vvss vss 0 0
vvbias vbias 0 dc {vbias} ac 1
iibias vdd ibias {ibias}

* The transient starts in hold, tracks from 1.05 ns, releases rst at 1.5 ns and steps the drives
* at 2.0 ns. Its operating point takes each source's value at time 0; .op and .noise take the dc
* values, which hold clk high, rst low and the drives stepped.
vclk clk 0 dc {vdd} pwl(0 0 {1.05n-edge_clk/2} 0 {1.05n+edge_clk/2} {vdd} 100n {vdd})
vclkb clkb 0 dc 0 pwl(0 {vdd} {1.05n-edge_clkb/2} {vdd} {1.05n+edge_clkb/2} 0 100n 0)
vrst rst 0 dc 0 pwl(0 {vdd} 1.45n {vdd} 1.55n 0 100n 0)
vdrivep drive_p 0 dc {vdd} pwl(0 0 2n 0 2.1n {vdd} 100n {vdd})
vdriven drive_n 0 dc 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 100n 0)

* sense floats once rst is low: a noiseless 1 Tohm to vbias gives it a dc level
rsense sense vbias 1e12 noisy=0

* The boosted gate's charge, which no dc solution has: a noiseless source behind a noiseless
* resistor on the sampler's gate net, 1 Tohm in the transient and 1 mohm after it.
vforce force 0 dc 0
rforce force xdut.xsampler.xgate.gate 1e12 noisy=0

* the hold node starts at the follower's output, as in the settle deck
.param preset=0
.ic v(out)={preset}

.control
set num_threads=1

* 1: from hold into track, the gate read once it has settled
op
let level = v(xdut.follow)
set supply = "$&v(vdd)"
set bias = "$&v(vbias)"
alterparam preset = $&level
destroy all
reset
tran 10p 21.05n 0 20p
let last = length(time) - 1
let gate_level = v(xdut.xsampler.xgate.gate)[last]
let lift = gate_level - v(xdut.follow)[last]
echo "gate_lift_V = $&lift"
set held = "$&gate_level"
destroy all

* 2: the gate held there with clk high and rst low; noise at out
alter rforce = 1m
alter vforce dc = $held
op
let forced = v(xdut.xsampler.xgate.gate)
echo "forced_gate_V = $&forced"
destroy all
noise v(out) vvbias dec 20 1k 1t
* onoise_total is already in V rms
let track = onoise_total * 1e6
echo "track_noise_uV = $&track"
set track_uV = "$&track"
destroy all

* 3: rst high, so that the reset switch's noise settles on sense; its kT/C freezes there at the
* reset's release, below the band, and reaches out through the follower's gain
alter vrst dc = $supply
noise v(sense) vvbias dec 20 1k 1t
let frozen = onoise_total * 1e6
echo "sense_noise_uV = $&frozen"
set sense_uV = "$&frozen"
destroy all

* the follower's gain from sense to out, from two operating points 1 mV apart
alter vvbias dc = $bias + 0.5m
op
let high_sense = v(sense)
let high_out = v(out)
set high = "$&high_out"
set high_at = "$&high_sense"
destroy all
alter vvbias dc = $bias - 0.5m
op
let gain = ($high - v(out)) / ($high_at - v(sense))
echo "follower_gain = $&gain"
let reset_part = gain * $sense_uV
echo "reset_noise_uV = $&reset_part"
let total = sqrt($track_uV * $track_uV + reset_part * reset_part)
echo "sampled_noise_uV = $&total"
destroy all
.endc

.end
