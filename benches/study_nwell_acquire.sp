* sample_hold acquisition from an empty hold capacitor, PMOS n-well at vwell
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/sample_hold.spice

.param vdd=1.2
.param vin=0.4
.param vwell=1.2
.param edge_clk=100p
.param edge_clkb=100p

xdut in out clk clkb vdd vss sample_hold

* supplies and input
vvdd vdd 0 {vdd}
vvss vss 0 0
vsig in 0 {vin}
vwell nwell 0 {vwell}

* track from 1.05 ns to the end, at the 50 % points
vclk clk 0 pwl(0 0 {1.05n-edge_clk/2} 0 {1.05n+edge_clk/2} {vdd} 200n {vdd})
vclkb clkb 0 pwl(0 {vdd} {1.05n-edge_clkb/2} {vdd} {1.05n+edge_clkb/2} 0 200n 0)

.ic v(out)=0

.control
set num_threads=1

foreach level 0.2 0.28 0.36 0.44 0.52 0.6 0.68 0.76 0.84 0.92 1.0 0.4
  alterparam vin = $level
  reset
  tran 10p 200n 0 20p

  * last sample outside 1 mV
  let error = abs(v(out) - v(in))
  let count = length(time)
  let last = vecmax((error gt 1m) * vector(count))

  * The crossing is interpolated between the last sample outside the band and
  * the next one. A last sample at the end of the run means it never settled.
  if last lt count - 1
    let before = error[last]
    let after = error[last + 1]
    let crossing = time[last] + (time[last + 1] - time[last]) * (before - 1m) / (before - after)
    let acq = (crossing - 1n) * 1e9
    echo "acq_ns = $&acq"
  else
    let residual = error[count - 1] * 1e3
    echo "acq_ns = 199"
    echo "acq_residual_mV = $&residual"
  end
  destroy all
end
.endc

.end
