* sample_hold with a transient noise source in series with the input
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/sample_hold.spice

.param vdd=1.2
.param vin=0.4
.param na=0
.param nt=20p

xdut in out clk clkb vdd vss sample_hold

* supplies, input and the noise source in series with it
vvdd vdd 0 {vdd}
vvss vss 0 0
vsig quiet 0 {vin}
vnoise in quiet trnoise({na} {nt} 0 0)

* Track alone up to 101.2 ns, then 200 cycles of 2 ns, each with a hold of about 0.8 ns.
vclk clk 0 pulse({vdd} 0 101.2n 50p 50p 0.75n 2n)
vclkb clkb 0 pulse(0 {vdd} 101.2n 50p 50p 0.75n 2n)

.ic v(out)={vin}

* The seed is fixed, but this ngspice still draws the trnoise values afresh on every run.
.options seed=7

.control
set num_threads=1
tran 5p 500n 0 10p

* hold: out 0.6 ns after each hold edge's 50 % point, less the input
let count = length(time)
let quiet = v(quiet)[0]
let sample = 0
while sample < 200
  let instant = 101.825n + sample * 2n
  let before = vecmax((time lt instant) * vector(count))
  let held = v(out)[before] + (v(out)[before + 1] - v(out)[before]) * (instant - time[before]) / (time[before + 1] - time[before])
  let held = (held - quiet) * 1e6
  echo "held_uV = $&held"
  let sample = sample + 1
end

* track: the rms about the mean on a 5 ps grid from 5 ns, once the start has settled, to 100 ns
let deviation = (v(out) - quiet) * 1e6
linearize deviation
let window = deviation[1000,20000]
let spread = window - mean(window)
let track = sqrt(mean(spread * spread))
echo "track_rms_uV = $&track"
.endc

.end
