* sample_hold pedestal, droop and n-well current, PMOS n-well at vwell
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/sample_hold.spice

.param vdd=1.2
.param vin=0.4
.param far=1.0
.param vwell=1.2

xdut in out clk clkb vdd vss sample_hold

* supplies and the well
vvdd vdd 0 {vdd}
vvss vss 0 0
vwell nwell 0 {vwell}

* the input moves to the far end of the range after the pedestal instant, as in the droop deck
vsig in 0 pwl(0 {vin} 8.1n {vin} 8.2n {far} 110n {far})

* track from 1.05 ns, hold from 6.05 ns, at the 50 % points of 100 ps edges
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

  * out at 6, 8 and 108 ns, interpolated between samples
  let count = length(time)
  let before = vecmax((time lt 6n) * vector(count))
  let tracked = v(out)[before] + (v(out)[before + 1] - v(out)[before]) * (6n - time[before]) / (time[before + 1] - time[before])
  let before = vecmax((time lt 8n) * vector(count))
  let start = v(out)[before] + (v(out)[before + 1] - v(out)[before]) * (8n - time[before]) / (time[before + 1] - time[before])
  let before = vecmax((time lt 108n) * vector(count))
  let finish = v(out)[before] + (v(out)[before + 1] - v(out)[before]) * (108n - time[before]) / (time[before + 1] - time[before])
  let pedestal = (start - tracked) * 1e3
  let droop = (finish - start) * 1e3

  * current out of the well source into the cell at 108 ns, in nA
  let well = -i(vwell)[before] * 1e9
  echo "pedestal_mV = $&pedestal"
  echo "droop_mV = $&droop"
  echo "well_nA = $&well"
  destroy all
end
.endc

.end
