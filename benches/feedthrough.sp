* sample_hold clock feedthrough with the switch channels held off
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/sample_hold.spice

.param vdd=1.2
.param top=0

xdut in out clk clkb vdd vss sample_hold

* supplies and input
vvdd vdd 0 {vdd}
vvss vss 0 0
vsig in 0 {top*vdd}

* one hold edge at 1.05 ns, 100 ps, at the 50 % points
vclk clk 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vclkb clkb 0 pwl(0 0 1n 0 1.1n {vdd})

.ic v(out)={top*vdd}

* With in and out at vdd the NMOS stays off through the edge, and at 0 V the PMOS
* does, so each level shows the overlap of one device on a cell holding only it.
.control
set num_threads=1

set levels = ( 1 0 )
let position = 0
foreach label top bottom
  let position = position + 1
  alterparam top = $levels[$&position]
  reset
  tran 1p 2n 0 5p

  let count = length(time)
  let before = vecmax((time lt 0.9n) * vector(count))
  let after = vecmax((time lt 1.9n) * vector(count))
  let step = (v(out)[after] - v(out)[before]) * 1e3
  echo "feedthrough_{$label}_mV = $&step"
  destroy all
end
.endc

.end
