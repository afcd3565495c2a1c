* sample_hold_boot output noise in track mode, equal to the sampled noise
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/sample_hold_boot.spice

.param vdd=1.2
.param vin=0.4
* least gate-to-input voltage at which the operating point is the track state
.param boosted=0.9

xdut in out clk clkb vdd vss sample_hold_boot

* supplies and input
vvdd vdd 0 {vdd}
vvss vss 0 0
vsig in 0 dc {vin} ac 1
vboosted least 0 {boosted}

* switch held on
vclk clk 0 {vdd}
vclkb clkb 0 0

.control
set num_threads=1

* With clk held high the boost capacitor holds no charge at the operating point, so the gate sits
* wherever the leaks put it and .noise sees a switch that may be off. No figure is printed unless
* the gate is boosted at every input, so that a missing figure fails the rows.
set levels = ( 0.2 0.28 0.36 0.44 0.52 0.6 0.68 0.76 0.84 0.92 1.0 0.4 )
let unboosted = 0
foreach level $levels
  alterparam vin = $level
  reset
  op
  let lift = v(xdut.xgate.gate) - v(in)
  if lift lt v(least)
    echo "no track state at the operating point at $level V: gate $&lift V above in"
    let unboosted = unboosted + 1
  end
  destroy all
end

if unboosted eq 0
  foreach level $levels
    alterparam vin = $level
    reset
    noise v(out) vsig dec 20 1k 1t

    * onoise_total is already in V rms
    let sampled = onoise_total * 1e6
    echo "sampled_noise_uV = $&sampled"
    destroy all
  end
end
.endc

.end
