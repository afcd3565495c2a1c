* sample_hold pedestal over the input range
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/sample_hold.spice

.param vdd=1.2
.param vin=0.4
* positive skew delays clkb's hold edge against clk's, at the 50 % points
.param skew=0
.param edge_clk=100p
.param edge_clkb=100p

xdut in out clk clkb vdd vss sample_hold

* supplies and input
vvdd vdd 0 {vdd}
vvss vss 0 0
vsig in 0 {vin}

* track from 1.05 ns, hold from 6.05 ns, both at the 50 % points
vclk clk 0 pwl(0 0 {1.05n-edge_clk/2} 0 {1.05n+edge_clk/2} {vdd} {6.05n-edge_clk/2} {vdd} {6.05n+edge_clk/2} 0 9n 0)
vclkb clkb 0 pwl(0 {vdd} {1.05n-edge_clkb/2} {vdd} {1.05n+edge_clkb/2} 0 {6.05n+skew-edge_clkb/2} 0 {6.05n+skew+edge_clkb/2} {vdd} 9n {vdd})

* The tracked value is taken where the first hold edge starts, which the control
* script reads from this source in ns.
vstart start 0 {1e9*min(6.05n-edge_clk/2, 6.05n+skew-edge_clkb/2)}

.ic v(out)=0

.control
set num_threads=1
set levels = ( 0.2 0.28 0.36 0.44 0.52 0.6 0.68 0.76 0.84 0.92 1.0 0.4 )
set largest = -1e30
set smallest = 1e30
let position = 0

foreach label 0p20 0p28 0p36 0p44 0p52 0p60 0p68 0p76 0p84 0p92 1p00 0p40
  let position = position + 1
  alterparam vin = $levels[$&position]
  reset
  tran 1p 8.5n 0 5p

  * out where the hold edges start and at 8 ns, interpolated between samples
  let count = length(time)
  let start = v(start)[0] * 1n
  let before = vecmax((time lt start) * vector(count))
  let tracked = v(out)[before] + (v(out)[before + 1] - v(out)[before]) * (start - time[before]) / (time[before + 1] - time[before])
  let before = vecmax((time lt 8n) * vector(count))
  let held = v(out)[before] + (v(out)[before + 1] - v(out)[before]) * (8n - time[before]) / (time[before + 1] - time[before])

  let pedestal = (held - tracked) * 1e3
  echo "pedestal_mV = $&pedestal"
  echo "pedestal_{$label}_mV = $&pedestal"

  * The extremes are kept as the printed text of each pedestal, which makes
  * the spread equal to the difference of the printed figures.
  set value = "$&pedestal"
  if $value gt $largest
    set largest = $value
  end
  if $value lt $smallest
    set smallest = $value
  end
  destroy all
end

let spread = ($largest) - ($smallest)
echo "pedestal_spread_mV = $&spread"
.endc

.end
