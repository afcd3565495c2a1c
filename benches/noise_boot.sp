* sample_hold_boot sampled noise: the track state from a transient, then .noise with that gate held
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/sample_hold_boot.spice

.param vdd=1.2
.param vin=0.4
.param edge_clk=100p
.param edge_clkb=100p

xdut in out clk clkb vdd vss sample_hold_boot

* supplies and input
vvdd vdd 0 {vdd}
vvss vss 0 0
vsig in 0 dc {vin} ac 1

* The transient tracks from 1.05 ns (50 % points) from an empty hold node, as the acquire deck
* does. Its operating point takes each source's value at time 0, so clk starts low; .op, .noise
* and .ac take the dc values, which hold clk high and clkb low.
vclk clk 0 dc {vdd} pwl(0 0 {1.05n-edge_clk/2} 0 {1.05n+edge_clk/2} {vdd} 100n {vdd})
vclkb clkb 0 dc 0 pwl(0 {vdd} {1.05n-edge_clkb/2} {vdd} {1.05n+edge_clkb/2} 0 100n 0)

* The boosted gate's charge, which no DC solution has: a noiseless source behind a noiseless
* resistor on the labelled gate net, 1 Tohm in the transient and 1 mohm after it.
vforce force 0 dc 0
rforce force xdut.xgate.gate 1e12 noisy=0

* out held 1 mV below in for ron_ohm, the same way: 1 Tohm until then
vpin pin 0 dc 0
rpin pin out 1e12 noisy=0

* a current into out for its capacitance, at ac 0 until then
iprobe 0 out dc 0 ac 0

.ic v(out)=0

.control
set num_threads=1

* time from the clk edge at which the gate is read, four times the 5 ns acquisition limit
let settle = 20n
let tstop = 1.05n + settle
* frequency of the capacitance run, far below the RC corner and above every leak
let fcap = 10meg

foreach level 0.2 0.28 0.36 0.44 0.52 0.6 0.68 0.76 0.84 0.92 1.0 0.4
  alterparam vin = $level
  reset

  * 1: from an empty hold node into track, read once it has settled
  tran 10p $&tstop 0 20p
  let last = length(time) - 1
  let gate_level = v(xdut.xgate.gate)[last]
  let lift = gate_level - v(in)[last]
  let error = (v(out)[last] - v(in)[last]) * 1e3
  echo "gate_lift_V = $&lift"
  echo "track_error_mV = $&error"
  set held = "$&gate_level"
  destroy all

  * 2: the gate held at that level with clk high
  alter rforce = 1m
  alter vforce dc = $held
  op
  let forced = v(xdut.xgate.gate)
  echo "forced_gate_V = $&forced"
  destroy all

  noise v(out) vsig dec 20 1k 1t
  * onoise_total is already in V rms
  let sampled = onoise_total * 1e6
  echo "sampled_noise_uV = $&sampled"
  destroy all

  * capacitance on out: a unit current in, the input at ac 0, C = Im(I / V) / omega
  alter vsig acmag = 0
  alter iprobe acmag = 1
  ac lin 1 $&fcap $&fcap
  let admittance = 1 / v(out)
  let cap = imag(admittance) / (2 * pi * real(frequency)) * 1e15
  echo "out_cap_fF = $&cap"
  destroy all

  * the switch's resistance at this operating point: in and out 1 mV apart about the input
  alter vsig dc = $level + 0.5m
  alter vpin dc = $level - 0.5m
  alter rpin = 1m
  op
  let ron = 1m / i(vpin)
  echo "ron_ohm = $&ron"
  destroy all
end
.endc

.end
