* sample_hold output noise in track mode, equal to the sampled noise
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/sample_hold.spice

.param vdd=1.2
.param vin=0.4

xdut in out clk clkb vdd vss sample_hold

* supplies and input
vvdd vdd 0 {vdd}
vvss vss 0 0
vsig in 0 dc {vin} ac 1

* switch held on
vclk clk 0 {vdd}
vclkb clkb 0 0

.control
set num_threads=1

foreach level 0.2 0.28 0.36 0.44 0.52 0.6 0.68 0.76 0.84 0.92 1.0 0.4
  alterparam vin = $level
  reset
  noise v(out) vsig dec 20 1k 1t

  * onoise_total is already in V rms
  let sampled = onoise_total * 1e6
  echo "sampled_noise_uV = $&sampled"

  * output density at the lowest frequency, below the RC corner
  setplot previous
  let density = onoise_spectrum[0] * 1e9
  echo "noise_density_nV = $&density"
  destroy all
end
.endc

.end
