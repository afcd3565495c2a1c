* sample_hold capacitance on out in track, for the Verilog-A model's hold capacitance
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/sample_hold.spice

.param vdd=1.2
.param vin=0.4

xdut in out clk clkb vdd vss sample_hold

* supplies, switch held on, the input at ac ground
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 {vdd}
vclkb clkb 0 0
vsig in 0 dc {vin} ac 0

* a unit current into out; the input's source carries its dc level
iprobe 0 out dc 0 ac 1

.control
set num_threads=1

* far below the RC corner and above every leak, as in the bootstrapped cell's noise deck
let fcap = 10meg

foreach level 0.2 0.28 0.36 0.44 0.52 0.6 0.68 0.76 0.84 0.92 1.0 0.4
  alterparam vin = $level
  reset

  * C = Im(I / V) / omega
  ac lin 1 $&fcap $&fcap
  let admittance = 1 / v(out)
  let cap = imag(admittance) / (2 * pi * real(frequency)) * 1e15
  echo "out_cap_fF = $&cap"
  destroy all
end
.endc

.end
