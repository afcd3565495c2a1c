* sample_hold coherent full-scale sine sampled at 25 MS/s: the held samples for the linearity reader
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/sample_hold.spice

.param vdd=1.2
.param edge_clk=100p
.param edge_clkb=100p
.param period=40n

* 31 cycles in 64 samples (12.109375 MHz). The cycle count is odd and prime to the sample count, so
* every sample lands on a phase of its own.
.param cycles=31
.param samples=64
.param warmup=4
.param freq={cycles/(samples*period)}

xdut in out clk clkb vdd vss sample_hold

* supplies and the input, 0.2 V to 1.0 V
vvdd vdd 0 {vdd}
vvss vss 0 0
vsig in 0 sin(0.6 0.4 {freq})

* track from 1.05 ns, hold from 6.05 ns, at the 50 % points, every period
vclk clk 0 pulse(0 {vdd} {1.05n-edge_clk/2} {edge_clk} {edge_clk} {5n-edge_clk} {period})
vclkb clkb 0 pulse({vdd} 0 {1.05n-edge_clkb/2} {edge_clkb} {edge_clkb} {5n-edge_clkb} {period})

* The corners of this pulse add nothing to the circuit, but put a breakpoint on every hold edge's
* 50 % point and on every read 1.95 ns later, so that a time step lands on each.
vmark mark 0 pulse(0 1 6.05n 1.95n 1n 1n {period})

* the record's shape and the run's end, for the control script
.csparam period={period}
.csparam cycles={cycles}
.csparam samples={samples}
.csparam warmup={warmup}
.csparam stop={(warmup+samples)*period+10n}

.ic v(out)=0

.control
set num_threads=1
tran 10p $&stop 0 50p

let count = length(time)
let first = 6.05n + warmup * period
let spacing = period * 1e9
echo "cycle_count = $&cycles"
echo "sample_count = $&samples"
echo "sample_period_ns = $&spacing"

* in at each hold edge's 50 % point, and out 1.95 ns later, where the sweep reads its pedestal
let sample = 0
while sample < samples
  let instant = first + sample * period
  let before = vecmax((time lt instant) * vector(count))
  let level = v(in)[before] + (v(in)[before + 1] - v(in)[before]) * (instant - time[before]) / (time[before + 1] - time[before])

  let instant = instant + 1.95n
  let before = vecmax((time lt instant) * vector(count))
  let held = v(out)[before] + (v(out)[before + 1] - v(out)[before]) * (instant - time[before]) / (time[before + 1] - time[before])

  let level = level * 1e3
  let held = held * 1e3
  echo "input_mV = $&level"
  echo "held_mV = $&held"
  let sample = sample + 1
end
.endc

.end
