* sample_hold_boot switch gate edge at track start from an empty hold node
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/sample_hold_boot.spice

.param vdd=1.2
.param vin=1.0
.param edge_clk=100p
.param edge_clkb=100p

xdut in out clk clkb vdd vss sample_hold_boot

* supplies and input
vvdd vdd 0 {vdd}
vvss vss 0 0
vsig in 0 {vin}

* track from 1.05 ns, at the 50 % points
vclk clk 0 pwl(0 0 {1.05n-edge_clk/2} 0 {1.05n+edge_clk/2} {vdd} 6n {vdd})
vclkb clkb 0 pwl(0 {vdd} {1.05n-edge_clkb/2} {vdd} {1.05n+edge_clkb/2} 0 6n 0)

.ic v(out)=0

.control
set num_threads=1
tran 1p 6n 0 2p

* 10 %, 50 % and 90 % of the gate's level at the end of the run
let gate = v(xdut.xgate.gate)
let count = length(time)
let final = gate[count - 1]
let low = vecmin((gate gt 0.1 * final) * vector(count) + (gate le 0.1 * final) * count)
let high = vecmin((gate gt 0.9 * final) * vector(count) + (gate le 0.9 * final) * count)
let rise = (time[high] - time[low]) * 1e12
echo "gate_rise_ps = $&rise"
echo "gate_final_V = $&final"

* the switch's gate to out at its peak, and out at that instant
let across = gate - v(out)
let peak = vecmax(across)
let at = vecmax((across eq peak) * vector(count))
let when = time[at] * 1e9
let level = v(out)[at]
echo "switch_peak_V = $&peak"
echo "switch_peak_ns = $&when"
echo "out_at_peak_V = $&level"
.endc

.end
