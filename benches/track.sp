* sample_hold one sample: track from an empty hold node, hold, pedestal at fixed instants
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/sample_hold.spice

.param vdd=1.2
.param vin=0.4
.param edge_clk=100p
.param edge_clkb=100p

xdut in out clk clkb vdd vss sample_hold

* supplies and input
vvdd vdd 0 {vdd}
vvss vss 0 0
vsig in 0 {vin}

* track from 1.05 ns, hold from 6.05 ns, both at the 50 % points
vclk clk 0 pwl(0 0 {1.05n-edge_clk/2} 0 {1.05n+edge_clk/2} {vdd} {6.05n-edge_clk/2} {vdd} {6.05n+edge_clk/2} 0 9n 0)
vclkb clkb 0 pwl(0 {vdd} {1.05n-edge_clkb/2} {vdd} {1.05n+edge_clkb/2} 0 {6.05n-edge_clkb/2} 0 {6.05n+edge_clkb/2} {vdd} 9n {vdd})

.ic v(out)=0

.control
set num_threads=1
tran 1p 8.5n 0 5p

* out at 6 ns and 8 ns, interpolated between samples
let count = length(time)
let before = vecmax((time lt 6n) * vector(count))
let tracked = v(out)[before] + (v(out)[before + 1] - v(out)[before]) * (6n - time[before]) / (time[before + 1] - time[before])
let before = vecmax((time lt 8n) * vector(count))
let held = v(out)[before] + (v(out)[before + 1] - v(out)[before]) * (8n - time[before]) / (time[before + 1] - time[before])
let level = v(in)[0]

let pedestal = (held - tracked) * 1e3
let held = held * 1e3
let error = (tracked - level) * 1e3
echo "pedestal_mV = $&pedestal"
echo "held_mV = $&held"
echo "track_error_mV = $&error"
.endc

.end
