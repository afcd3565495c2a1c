* sample_hold back-to-back samples with the input jumping across the range between them
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/sample_hold.spice

.param vdd=1.2
* hold phase between the 5 ns track phases, 50 % to 50 %
.param hold=5n
.param edge_clk=100p
.param edge_clkb=100p
.param low=0.2
.param high=1.0

xdut in out clk clkb vdd vss sample_hold

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* track for 5 ns from 1.05 ns in every period of 5 ns plus hold, at the 50 % points
vclk clk 0 pulse(0 {vdd} {1.05n-edge_clk/2} {edge_clk} {edge_clk} {5n-edge_clk} {5n+hold})
vclkb clkb 0 pulse({vdd} 0 {1.05n-edge_clkb/2} {edge_clkb} {edge_clkb} {5n-edge_clkb} {5n+hold})

* The input alternates between low and high, starting low, and moves by a 100 ps ramp in every
* hold phase. With 2.5 ns of hold or more it moves 2 ns after the hold edge, once the held value
* has been read. A shorter phase leaves no room for that, so the input moves 100 ps after the hold
* edge, and the held value is read after the step.
vsig in 0 pulse({low} {high} {6.05n+(hold>=2.5n ? 2n : 100p)} 100p 100p {5n+hold-100p} {2*(5n+hold)})

* The control script reads the period and half the slower edge from these, in ns.
vperiod period 0 {1e9*(5n+hold)}
vlead lead 0 {1e9*max(edge_clk, edge_clkb)/2}

.ic v(out)=0

* The bootstrapped cell's boost recharges only in part in a short hold phase, and settles to its
* level over the first few samples, so six samples of warm-up come before the four judged ones.
.tran 5p {1.05n+10*(5n+hold)} 0 5p

.control
set num_threads=1
run

let count = length(time)
let period = v(period)[0] * 1n
let lead = v(lead)[0] * 1n
let error = abs(v(out) - v(in))

* The input's ramp at the start of a short hold phase must end before the track edges start.
if period - 5n - lead lt 200p
  echo "backtoback: the hold phase leaves no room for the input's step before the track edges"
  quit 3
end

* The held value is read 1.95 ns after the hold edge, as in sweep.sp, or where the next track
* edges start if the hold phase ends sooner.
let reading = 1.95n
if reading gt period - 5n - lead
  let reading = period - 5n - lead
end
let shown = reading * 1e9
echo "pedestal_read_ns = $&shown"

set largest = -1e30
set smallest = 1e30
let sample = 6
while sample lt 10
  * Acquisition counts from 50 ps before the track edge's 50 % point, as acquire.sp counts from
  * 1 ns, and the window closes where the hold edges start.
  let edge = 1.05n + sample * period
  let start = edge - 50p
  let close = edge + 5n - lead
  let window = (time ge start) * (time le close)
  let last = vecmax(window * vector(count))
  let outside = vecmax(window * (error gt 1m) * vector(count))

  * A sample still outside 1 mV when the window closes prints 99 ns and its error there.
  if outside eq last
    let residual = error[last] * 1e3
    echo "acq_ns = 99"
    echo "acq_unsettled_mV = $&residual"
  else
    if outside eq 0
      let acq = 0
    else
      let before = error[outside]
      let after = error[outside + 1]
      let crossing = time[outside] + (time[outside + 1] - time[outside]) * (before - 1m) / (before - after)
      let acq = (crossing - start) * 1e9
    end
    echo "acq_ns = $&acq"
  end

  * tracked where the hold edges start, held at the read instant, both interpolated
  let before = vecmax((time lt close) * vector(count))
  let tracked = v(out)[before] + (v(out)[before + 1] - v(out)[before]) * (close - time[before]) / (time[before + 1] - time[before])
  let instant = edge + 5n + reading
  let before = vecmax((time lt instant) * vector(count))
  let held = v(out)[before] + (v(out)[before + 1] - v(out)[before]) * (instant - time[before]) / (time[before + 1] - time[before])
  let pedestal = (held - tracked) * 1e3
  echo "pedestal_mV = $&pedestal"

  * extremes kept as printed text, as in sweep.sp
  set value = "$&pedestal"
  if $value gt $largest
    set largest = $value
  end
  if $value lt $smallest
    set smallest = $value
  end
  let sample = sample + 1
end

let spread = ($largest) - ($smallest)
echo "pedestal_spread_mV = $&spread"
.endc

.end
