* cap_frontend settling after a full-scale sensor change, rising and falling
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cap_frontend.spice

.param vdd=1.2
* the design point's bias (designs/cap_frontend.toml, [bias])
.param vbias=0.35
.param ibias=60u
* the reference arm at nominal capacitance (designs/cap_frontend.toml, [bridge]), in F
.param cref=497.2f
* the sensor change, a fraction of cref; the control script sets it
.param change=0.1
.param edge_clk=100p
.param edge_clkb=100p

xdut drive_p drive_n sense vbias rst ibias clk clkb out vdd vss cap_frontend

* supplies and bias, which live in the bench
vvdd vdd 0 {vdd}
vvss vss 0 0
vvbias vbias 0 {vbias}
iibias vdd ibias {ibias}

* The sampler starts in hold, so that its boost capacitor charges, and tracks from 1.05 ns (50 %
* points); rst releases the bridge at 1.5 ns and the drives step at 2.0 ns, 100 ps ramps each.
vclk clk 0 pwl(0 0 {1.05n-edge_clk/2} 0 {1.05n+edge_clk/2} {vdd} 40n {vdd})
vclkb clkb 0 pwl(0 {vdd} {1.05n-edge_clkb/2} {vdd} {1.05n+edge_clkb/2} 0 40n 0)
vrst rst 0 pwl(0 {vdd} 1.45n {vdd} 1.55n 0 40n 0)
vdrivep drive_p 0 pwl(0 0 2n 0 2.1n {vdd} 40n {vdd})
vdriven drive_n 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 40n 0)

* the sensor change: an ideal capacitor from drive_p to sense
csensor drive_p sense {change*cref}

* The hold node starts where a previous sample at the same bias leaves it, at the follower's
* output; in hold it floats, and the operating point would leave it wherever leakage puts it
* (54 mV at ss_hot), so that the acquisition would still run at 2.0 ns.
.param preset=0
.ic v(out)={preset}

.control
set num_threads=1

foreach fraction 0.1 -0.1
  alterparam change = $fraction
  reset
  * the follower's output in hold, from the operating point
  op
  let level = v(xdut.follow)
  alterparam preset = $&level
  reset
  tran 10p 40n 0 20p
  * waveforms for the design report's plot, in the run's own folder
  if $fraction gt 0
    wrdata rising v(out) v(xdut.follow) v(sense)
  else
    wrdata falling v(out) v(xdut.follow) v(sense)
  end

  * the step is out at 40 ns minus out at 2.0 ns
  let count = length(time)
  let final = v(out)[count - 1]
  let before_step = vecmax((time le 2n) * vector(count))
  let start = v(out)[before_step]
  let band = 1m * abs(final - start)
  let step = (final - start) * 1e3
  let follow_start = v(xdut.follow)[before_step]
  let follow_final = v(xdut.follow)[count - 1]
  echo "step_mV = $&step"
  echo "follow_V = $&follow_start"
  echo "follow_V = $&follow_final"

  * the last sample from 2.05 ns on outside 0.1 % of the step about the final value, and the
  * crossing interpolated after it; a last sample at the end means that out never settled
  let error = abs(v(out) - final)
  let last = vecmax((time ge 2.05n) * (error gt band) * vector(count))
  if last lt count - 1
    let outside = error[last]
    let inside = error[last + 1]
    let crossing = time[last] + (time[last + 1] - time[last]) * (outside - band) / (outside - inside)
    let settle = (crossing - 2.05n) * 1e9
    echo "settle_ns = $&settle"
  else
    echo "settle_ns = 99"
  end
  destroy all
end
.endc

.end
