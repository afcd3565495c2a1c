* sample_hold_boot behind the front end's follower, one sample at each of three levels, for the cell and its Verilog-A model
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/sample_hold_boot.spice
.include ../cells/fe_follower.spice

.param vdd=1.2
* the front end's bias (designs/cap_frontend.toml, [bias]); with rst low, vbias only reaches the
* open reset switch
.param vbias=0.35
.param ibias=60u
.param edge=100p
* the follower's gate, which the control script sets for each level, and out's start
.param gate=0.35
.param preset=0.5
* corner index of the Verilog-A model (veriloga/CELL.spice); the cell itself does not read it
.param model_corner=0

xfollower sense in vbias rst ibias vdd vss fe_follower
xdut in out clk clkb vdd vss sample_hold_boot

* supplies and bias
vvdd vdd 0 {vdd}
vvss vss 0 0
vvbias vbias 0 {vbias}
iibias vdd ibias {ibias}
vrst rst 0 0
vsense sense 0 {gate}

* track from 1.05 ns, hold from 6.05 ns, at the 50 % points, as in model_staircase.sp
vclk clk 0 pulse(0 {vdd} {1.05n-edge/2} {edge} {edge} {5n-edge} 40n)
vclkb clkb 0 pulse({vdd} 0 {1.05n-edge/2} {edge} {edge} {5n-edge} 40n)

* the first hold edge's start in ns, and the model's corner index, for the control script
vstart start 0 {1e9*(6.05n-edge/2)}
vcorner corner 0 {model_corner}

* out starts at the follower's output, so that the track window is not an acquisition
.ic v(out)={preset}

.control
set num_threads=1

op
let index = v(corner)
echo "model_corner = $&index"

foreach level 0.36 0.52 0.68
  * The gate is found by Newton steps on the operating point, a fixed count of them, with the
  * follower's gain taken from the first two points. The native device's V_GS moves by about
  * 0.25 V over the corners, so each corner finds its own gate. Each analysis opens a plot of
  * its own, so the steps are carried in variables.
  let first = $level - 0.2
  set low = "$&first"
  alterparam gate = $low
  reset
  op
  let found = v(in)
  set low_out = "$&found"
  let second = $low + 0.1
  set high = "$&second"
  alterparam gate = $high
  reset
  op
  let found = v(in)
  let gain = (found - $low_out) / 0.1
  set gain = "$&gain"
  let next = $high + ($level - found) / $gain
  set high = "$&next"
  set steps = ( 1 2 3 )
  foreach step $steps
    alterparam gate = $high
    reset
    op
    let found = v(in)
    let next = $high + ($level - found) / $gain
    set high = "$&next"
  end
  alterparam gate = $high
  reset
  op
  let follow = v(in)
  set follow_V = "$&follow"
  alterparam preset = $follow_V
  reset

  tran 1p 8.5n 0 5p

  * out where the hold edge starts and 1.95 ns after its 50 % point, as in model_staircase.sp
  let count = length(time)
  let start = v(start)[0] * 1n
  let before = vecmax((time lt start) * vector(count))
  let tracked = v(out)[before] + (v(out)[before + 1] - v(out)[before]) * (start - time[before]) / (time[before + 1] - time[before])
  let before = vecmax((time lt 8n) * vector(count))
  let held = v(out)[before] + (v(out)[before + 1] - v(out)[before]) * (8n - time[before]) / (time[before + 1] - time[before])

  let level_mV = $follow_V * 1e3
  let gate_mV = $high * 1e3
  let tracked_mV = tracked * 1e3
  let held_mV = held * 1e3
  let pedestal_mV = (held - tracked) * 1e3
  echo "level_mV = $&level_mV"
  echo "gate_mV = $&gate_mV"
  echo "tracked_mV = $&tracked_mV"
  echo "held_mV = $&held_mV"
  echo "pedestal_mV = $&pedestal_mV"
  destroy all
end
.endc

.end
