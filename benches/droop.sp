* sample_hold droop while the input moves during hold
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/sample_hold.spice

.param vdd=1.2
.param vin=0.4
.param far=1.0

xdut in out clk clkb vdd vss sample_hold

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* The input moves to the far end of the range after the pedestal instant, as it
* does in use, so that the off switch leaks towards it.
vsig in 0 pwl(0 {vin} 8.1n {vin} 8.2n {far} 110n {far})

* track from 1 ns, hold from 6 ns
vclk clk 0 pwl(0 0 1n 0 1.1n {vdd} 6n {vdd} 6.1n 0 110n 0)
vclkb clkb 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 6n 0 6.1n {vdd} 110n {vdd})

.ic v(out)=0

.control
set num_threads=1

foreach level 0.2 0.28 0.36 0.44 0.52 0.6 0.68 0.76 0.84 0.92 1.0 0.4
  alterparam vin = $level
  if $level lt 0.6
    alterparam far = 1.0
  else
    alterparam far = 0.2
  end
  reset
  tran 5p 110n 0 50p

  * out at 8 ns and 108 ns, interpolated between samples
  let count = length(time)
  let before = vecmax((time lt 8n) * vector(count))
  let start = v(out)[before] + (v(out)[before + 1] - v(out)[before]) * (8n - time[before]) / (time[before + 1] - time[before])
  let before = vecmax((time lt 108n) * vector(count))
  let finish = v(out)[before] + (v(out)[before + 1] - v(out)[before]) * (108n - time[before]) / (time[before + 1] - time[before])

  let droop = (finish - start) * 1e3
  echo "droop_mV = $&droop"
  destroy all
end
.endc

.end
