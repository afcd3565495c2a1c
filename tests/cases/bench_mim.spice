* hold capacitance from the voltage that 1 uA for 1 ns leaves on it
.include bench_mim_10p6.spice

.param vdd=1.2

xdut in out clk clkb vdd vss sample_hold

vvdd vdd 0 {vdd}
vvss vss 0 0
vsig in 0 0
vclk clk 0 0
vclkb clkb 0 {vdd}
iramp 0 out dc 1u

.control
set num_threads=1
tran 10p 1n uic
let last = length(v(out)) - 1
let hold = 1 / v(out)[last]
echo "hold_fF = $&hold"
.endc

.end
