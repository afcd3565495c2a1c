* sample_hold_boot pedestal from an ideal source and behind a resistive one, and the charge drawn from in at the hold edge, for the Verilog-A model's tables
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/sample_hold_boot.spice

.param vdd=1.2
.param vin=0.4
.param edge=100p
* the resistive source, with and without capacitance on in; the model's fit reads both from the log
.param rfit=700
.param cfit=100f
.param rsource=1m
.param csource=1a
* corner index of the Verilog-A model (veriloga/CELL.spice); the cell itself does not read it
.param model_corner=0

xdut in out clk clkb vdd vss sample_hold_boot

* supplies, and the input behind rsource with csource from in to ground
vvdd vdd 0 {vdd}
vvss vss 0 0
vsig source 0 {vin}
rsource source in {rsource}
csource in 0 {csource}

* track from 1.05 ns, hold from 6.05 ns, both at the 50 % points, as in the sweep
vclk clk 0 pwl(0 0 {1.05n-edge/2} 0 {1.05n+edge/2} {vdd} {6.05n-edge/2} {vdd} {6.05n+edge/2} 0 9n 0)
vclkb clkb 0 pwl(0 {vdd} {1.05n-edge/2} {vdd} {1.05n+edge/2} 0 {6.05n-edge/2} 0 {6.05n+edge/2} {vdd} 9n {vdd})

* the source, the hold edge's start and the model's corner index, read by the control script
vfit fit 0 {rfit}
vload load 0 {1e15*cfit}
vstart start 0 {1e9*(6.05n-edge/2)}
vcorner corner 0 {model_corner}

* out starts at the input, so that the track window is not an acquisition behind rsource
.ic v(out)={vin}

.control
set num_threads=1

op
let ohms = v(fit)
let femtofarads = v(load)
let farads = femtofarads * 1e-15
let index = v(corner)
echo "source_ohm = $&ohms"
echo "source_fF = $&femtofarads"
echo "model_corner = $&index"
set ohms = "$&ohms"
set farads = "$&farads"

foreach level 0.2 0.28 0.36 0.44 0.52 0.6 0.68 0.76 0.84 0.92 1.0 0.4
  alterparam vin = $level

  * 0 an ideal source, 1 rfit, 2 rfit with cfit
  foreach case 0 1 2
    if $case eq 0
      alterparam rsource = 1m
      alterparam csource = 1a
    end
    if $case eq 1
      alterparam rsource = $ohms
      alterparam csource = 1a
    end
    if $case eq 2
      alterparam rsource = $ohms
      alterparam csource = $farads
    end
    reset
    tran 1p 8.5n 0 5p

    * out where the hold edge starts and at 8 ns, interpolated between samples
    let count = length(time)
    let start = v(start)[0] * 1n
    let before = vecmax((time lt start) * vector(count))
    let tracked = v(out)[before] + (v(out)[before + 1] - v(out)[before]) * (start - time[before]) / (time[before + 1] - time[before])
    let first = before
    let before = vecmax((time lt 8n) * vector(count))
    let held = v(out)[before] + (v(out)[before + 1] - v(out)[before]) * (8n - time[before]) / (time[before + 1] - time[before])
    let pedestal = (held - tracked) * 1e3

    if $case eq 0
      * the charge that the source gives to in over the same interval, positive when the cell draws it
      let given = integ(-i(vsig))
      let drawn = (given[before] - given[first]) * 1e15
      echo "pedestal_mV = $&pedestal"
      echo "drawn_fC = $&drawn"
    end
    if $case eq 1
      echo "resistive_pedestal_mV = $&pedestal"
    end
    if $case eq 2
      echo "loaded_pedestal_mV = $&pedestal"
    end
    destroy all
  end
end
.endc

.end
