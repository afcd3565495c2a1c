* deck whose control script reads a vector that does not exist
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include bench_rc_1k.spice

.param vdd=1.2
.param vin=0.4

xdut in out clk clkb vdd vss sample_hold

vvdd vdd 0 {vdd}
vvss vss 0 0
vsig in 0 {vin}
vclk clk 0 {vdd}
vclkb clkb 0 0

.control
set num_threads=1
op
let figure = v(nosuch) * 1e3
echo "pedestal_mV = $&figure"
.endc

.end
