* sample_hold on-resistance in track mode, in to out at DC
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/sample_hold.spice

.param vdd=1.2
.param vin=0.4

xdut in out clk clkb vdd vss sample_hold

* supplies, switch held on
vvdd vdd 0 {vdd}
vvss vss 0 0
vclk clk 0 {vdd}
vclkb clkb 0 0

* in and out 1 mV apart about the input level
vsig in 0 {vin + 0.5m}
vout out 0 {vin - 0.5m}

.control
set num_threads=1

foreach level 0.2 0.28 0.36 0.44 0.52 0.6 0.68 0.76 0.84 0.92 1.0 0.4
  alterparam vin = $level
  reset
  op

  * current from in to out through the switch
  let ron = 1m / i(vout)
  echo "ron_ohm = $&ron"
  destroy all
end
.endc

.end
