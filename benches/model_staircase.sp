* sample_hold staircase with full-range jumps, for the cell and its Verilog-A model side by side
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/sample_hold.spice

.param vdd=1.2
.param edge=100p
* 25 MS/s, the rate the front end runs at; the hold phase is long enough for the boost to recharge
.param period=40n
* corner index of the Verilog-A model (veriloga/CELL.spice); the cell itself does not read it
.param model_corner=0

* levels on the tables' inputs, with jumps from 0.2 V to 1.0 V and back
.param level1=0.2
.param level2=1.0
.param level3=0.2
.param level4=0.44
.param level5=0.52
.param level6=0.6
.param level7=0.68
.param level8=0.92
.param level9=0.28
.param level10=0.84
.param level11=0.36
.param level12=0.76
.param level13=0.4
.param level14=1.0

xdut in out clk clkb vdd vss sample_hold

* supplies
vvdd vdd 0 {vdd}
vvss vss 0 0

* track from 1.05 ns, hold from 6.05 ns, at the 50 % points, every period; clkb is the complement
vclk clk 0 pulse(0 {vdd} {1.05n-edge/2} {edge} {edge} {5n-edge} {period})
vclkb clkb 0 pulse({vdd} 0 {1.05n-edge/2} {edge} {edge} {5n-edge} {period})

* The input steps 9 ns into each period, in hold and after that sample's held value is taken.
vsig in 0 pwl(0 {level1} {9n} {level1} {9n+edge} {level2}
+ {1*period+9n} {level2} {1*period+9n+edge} {level3}
+ {2*period+9n} {level3} {2*period+9n+edge} {level4}
+ {3*period+9n} {level4} {3*period+9n+edge} {level5}
+ {4*period+9n} {level5} {4*period+9n+edge} {level6}
+ {5*period+9n} {level6} {5*period+9n+edge} {level7}
+ {6*period+9n} {level7} {6*period+9n+edge} {level8}
+ {7*period+9n} {level8} {7*period+9n+edge} {level9}
+ {8*period+9n} {level9} {8*period+9n+edge} {level10}
+ {9*period+9n} {level10} {9*period+9n+edge} {level11}
+ {10*period+9n} {level11} {10*period+9n+edge} {level12}
+ {11*period+9n} {level12} {11*period+9n+edge} {level13}
+ {12*period+9n} {level13} {12*period+9n+edge} {level14}
+ {14*period} {level14})

* the period and the first hold edge's start, read by the control script in ns, and the model's
* corner index, printed so that a reader can match the model's run to the cell's
vperiod period 0 {1e9*period}
vstart start 0 {1e9*(6.05n-edge/2)}
vcorner corner 0 {model_corner}

* the run ends 0.5 ns after the last sample's held value is read
.csparam stop={13*period+8.5n}

.ic v(out)=0

.control
set num_threads=1
tran 1p $&stop 0 5p

let count = length(time)
let period = v(period)[0] * 1n
let first = v(start)[0] * 1n
let sample = 0

let initial = v(out)[0] * 1e3
let index = v(corner)[0]
echo "initial_mV = $&initial"
echo "model_corner = $&index"

* per sample, out where the hold edge starts and 1.95 ns after its 50 % point, as in the sweep
while sample < 14
  let start = first + sample * period
  let before = vecmax((time lt start) * vector(count))
  let tracked = v(out)[before] + (v(out)[before + 1] - v(out)[before]) * (start - time[before]) / (time[before + 1] - time[before])

  let instant = 8n + sample * period
  let before = vecmax((time lt instant) * vector(count))
  let held = v(out)[before] + (v(out)[before + 1] - v(out)[before]) * (instant - time[before]) / (time[before + 1] - time[before])
  let level = v(in)[before]

  let level = level * 1e3
  let tracked = tracked * 1e3
  let held = held * 1e3
  echo "level_mV = $&level"
  echo "tracked_mV = $&tracked"
  echo "held_mV = $&held"
  let sample = sample + 1
end
.endc

.end
