* cap_frontend reset: sense back to vbias after a drive step, and its drift once rst is released
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cap_frontend.spice

.param vdd=1.2
.param vbias=0.35
.param ibias=60u
* the step on sense that a reset must remove, about the full-scale sensor change
.param kick=0.06

xdut drive_p drive_n sense vbias rst ibias clk clkb out vdd vss cap_frontend

vvdd vdd 0 {vdd}
vvss vss 0 0
vvbias vbias 0 {vbias}
iibias vdd ibias {ibias}
vclk clk 0 0
vclkb clkb 0 {vdd}
vdrivep drive_p 0 0
vdriven drive_n 0 {vdd}
* rst closes at 1 ns with sense still kicked, and opens again at 41 ns
vrst rst 0 pwl(0 0 0.95n 0 1.05n {vdd} 40.95n {vdd} 41.05n 0 200n 0)

.ic v(sense)={vbias+kick}

.control
set num_threads=1
tran 20p 80n
let count = length(time)
let error = abs(v(sense) - v(vbias))
let closed = (time lt 40n) * vector(count)
let last = vecmax((error gt 1m * 0.06) * closed)
* a sample outside the band at the end of the reset means that sense never came back
if last lt vecmax(closed)
  let reset = (time[last] - 1n) * 1e9
  echo "reset_ns = $&reset"
else
  echo "reset_ns = 99"
end
let at_release = v(sense)[vecmax((time le 41.1n) * vector(count))]
let drift = (v(sense)[count - 1] - at_release) * 1e6
echo "hold_drift_uV = $&drift"
.endc

.end
