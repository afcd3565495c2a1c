* cap_frontend conversion sequence: back-to-back conversions at the rated rate, or slower by scale
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cap_frontend.spice

.param vdd=1.2
* the design point's bias (designs/cap_frontend.toml, [bias])
.param vbias=0.35
.param ibias=60u
* the reference arm at nominal capacitance (designs/cap_frontend.toml, [bridge]), in F
.param cref=497.2f

* The front end's timing at its rated rate (doc/cap_frontend.rst, "Timing"). A period starts at
* the track edge: rst stays high for rhigh after it, the drives step gap after rst falls, and the
* hold edge comes window after the drives. out is read hold_read after the hold edge, and rst
* rises and the drives return release after it. scale stretches every phase (10 for a tenth of the
* rate).
.param scale=1
.param hold={10n*scale}
.param rhigh={18n*scale}
.param gap={0.5n*scale}
.param window={10n*scale}
.param per={hold+rhigh+gap+window}
.param edge=100p
.param hold_read=2n
.param release=2.5n
.csparam period={per}
.csparam slower={scale}
.csparam first_track={hold}
.csparam to_hold={rhigh+gap+window}
.csparam read_after={hold_read}
.csparam ramp={edge}

* the sensor change of each conversion, in tenths of the reference arm; the control script sets them
.param c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 c7=0 c8=0 c9=0 c10=0 c11=0 c12=0

xdut drive_p drive_n sense vbias rst ibias clk clkb out vdd vss cap_frontend

* supplies and bias, which live in the bench
vvdd vdd 0 {vdd}
vvss vss 0 0
vvbias vbias 0 {vbias}
iibias vdd ibias {ibias}

* times are 50 % points; the sampler starts in hold with its boost capacitor charged
vclk clk 0 pulse(0 {vdd} {hold-edge/2} {edge} {edge} {rhigh+gap+window-edge} {per})
vclkb clkb 0 pulse({vdd} 0 {hold-edge/2} {edge} {edge} {rhigh+gap+window-edge} {per})
vrst rst 0 pulse({vdd} 0 {hold+rhigh-edge/2} {edge} {edge} {gap+window+release-edge} {per})
vdrivep drive_p 0 pulse(0 {vdd} {hold+rhigh+gap-edge/2} {edge} {edge} {window+release-edge} {per})
vdriven drive_n 0 pulse({vdd} 0 {hold+rhigh+gap-edge/2} {edge} {edge} {window+release-edge} {per})

* The sensor change as charge: a tenth of the reference arm from a source that steps with drive_p
* by c times vdd, so that one transient can change it from one conversion to the next.
csensor change sense {0.1*cref}
vchange change 0 pwl(0 0
+ {hold+0*per+rhigh+gap-edge/2} 0 {hold+0*per+rhigh+gap+edge/2} {c1*vdd} {hold+0*per+rhigh+gap+window+release-edge/2} {c1*vdd} {hold+0*per+rhigh+gap+window+release+edge/2} 0
+ {hold+1*per+rhigh+gap-edge/2} 0 {hold+1*per+rhigh+gap+edge/2} {c2*vdd} {hold+1*per+rhigh+gap+window+release-edge/2} {c2*vdd} {hold+1*per+rhigh+gap+window+release+edge/2} 0
+ {hold+2*per+rhigh+gap-edge/2} 0 {hold+2*per+rhigh+gap+edge/2} {c3*vdd} {hold+2*per+rhigh+gap+window+release-edge/2} {c3*vdd} {hold+2*per+rhigh+gap+window+release+edge/2} 0
+ {hold+3*per+rhigh+gap-edge/2} 0 {hold+3*per+rhigh+gap+edge/2} {c4*vdd} {hold+3*per+rhigh+gap+window+release-edge/2} {c4*vdd} {hold+3*per+rhigh+gap+window+release+edge/2} 0
+ {hold+4*per+rhigh+gap-edge/2} 0 {hold+4*per+rhigh+gap+edge/2} {c5*vdd} {hold+4*per+rhigh+gap+window+release-edge/2} {c5*vdd} {hold+4*per+rhigh+gap+window+release+edge/2} 0
+ {hold+5*per+rhigh+gap-edge/2} 0 {hold+5*per+rhigh+gap+edge/2} {c6*vdd} {hold+5*per+rhigh+gap+window+release-edge/2} {c6*vdd} {hold+5*per+rhigh+gap+window+release+edge/2} 0
+ {hold+6*per+rhigh+gap-edge/2} 0 {hold+6*per+rhigh+gap+edge/2} {c7*vdd} {hold+6*per+rhigh+gap+window+release-edge/2} {c7*vdd} {hold+6*per+rhigh+gap+window+release+edge/2} 0
+ {hold+7*per+rhigh+gap-edge/2} 0 {hold+7*per+rhigh+gap+edge/2} {c8*vdd} {hold+7*per+rhigh+gap+window+release-edge/2} {c8*vdd} {hold+7*per+rhigh+gap+window+release+edge/2} 0
+ {hold+8*per+rhigh+gap-edge/2} 0 {hold+8*per+rhigh+gap+edge/2} {c9*vdd} {hold+8*per+rhigh+gap+window+release-edge/2} {c9*vdd} {hold+8*per+rhigh+gap+window+release+edge/2} 0
+ {hold+9*per+rhigh+gap-edge/2} 0 {hold+9*per+rhigh+gap+edge/2} {c10*vdd} {hold+9*per+rhigh+gap+window+release-edge/2} {c10*vdd} {hold+9*per+rhigh+gap+window+release+edge/2} 0
+ {hold+10*per+rhigh+gap-edge/2} 0 {hold+10*per+rhigh+gap+edge/2} {c11*vdd} {hold+10*per+rhigh+gap+window+release-edge/2} {c11*vdd} {hold+10*per+rhigh+gap+window+release+edge/2} 0
+ {hold+11*per+rhigh+gap-edge/2} 0 {hold+11*per+rhigh+gap+edge/2} {c12*vdd} {hold+11*per+rhigh+gap+window+release-edge/2} {c12*vdd} {hold+11*per+rhigh+gap+window+release+edge/2} 0)

* out starts at the follower's level, where a sample at rest leaves it
.param preset=0
.ic v(out)={preset}

.control
set num_threads=1

* Two warm-up conversions, then ten in which each of +10 %, -10 % and 0 follows each, itself too.
* The control run repeats one change, so its held values may differ only by the solver's error.
set sequence = ( 1 0 0 0 1 1 -1 -1 0 -1 1 0 )
set control = ( 1 1 1 1 1 1 1 1 1 1 1 1 )
set warm = 2
* fe_memory's limit in percent of the full-scale step; the control run must spread under a tenth
set limit = 0.1

* 10 ps at the rated rate: with 20 ps the control run's held values alternated by 7 uV from one
* period to the next at tt and 1.14 V. A slower rate keeps 20 ps, because 10 ps stopped there with
* "timestep too small" at a rst edge, and runs no control run of its own.
if slower gt 1
  set step = 20p
  set runs = ( 1 )
else
  set step = 10p
  set runs = ( 1 2 )
end

* run 1 is the sequence, run 2 the control run
foreach run $runs
  if $run eq 2
    set changes = ( $control )
  else
    set changes = ( $sequence )
  end
  set names = ( c1 c2 c3 c4 c5 c6 c7 c8 c9 c10 c11 c12 )
  let index = 0
  foreach change $changes
    let index = index + 1
    set name = $names[$&index]
    alterparam $name = $change
  end
  reset
  op
  let level = v(xdut.follow)
  alterparam preset = $&level
  reset

  let stop = first_track + 12 * period
  tran $step $&stop 0 $step

  * per conversion: the boost just before the track edge, out and its difference to the
  * follower's output just before the hold edge, and out hold_read after it
  let count = length(time)
  let boost = vector(12)
  let tracked = vector(12)
  let held = vector(12)
  let lag = vector(12)
  let change_of = vector(12)
  let k = 0
  foreach change $changes
    let at_track = first_track + k * period - ramp
    let at_end = first_track + k * period + to_hold - ramp
    let at_read = first_track + k * period + to_hold + read_after
    let before = vecmax((time le at_track) * vector(count))
    let last = vecmax((time le at_end) * vector(count))
    let reading = vecmax((time le at_read) * vector(count))
    let boost[k] = v(xdut.xsampler.xgate.top)[before] - v(xdut.xsampler.xgate.bottom)[before]
    let tracked[k] = v(out)[last]
    let held[k] = v(out)[reading]
    let lag[k] = v(out)[last] - v(xdut.follow)[last]
    let change_of[k] = $change
    let k = k + 1
  end
  let k = 0
  foreach change $changes
    let shown_boost = boost[k]
    let shown_tracked = tracked[k] * 1e3
    let shown_held = held[k] * 1e3
    echo "boost_V = $&shown_boost"
    echo "tracked_mV = $&shown_tracked"
    echo "held_mV = $&shown_held"
    let k = k + 1
  end

  * Memory counts from the first measured conversion whose boost agrees within 0.1 mV with that
  * of every later one after the same change, because the first conversions start from a fully
  * charged boost. The boost itself moves with the sample before it, by 0.3 mV on the extracted
  * cell, so it is compared only with boosts after the same change.
  let settled = $warm
  let k = $warm
  while k lt 11
    let j = k + 1
    while j lt 12
      if change_of[j - 1] eq change_of[k - 1]
        if abs(boost[j] - boost[k]) gt 0.1m
          let settled = k + 1
        end
      end
      let j = j + 1
    end
    let k = k + 1
  end

  * the widest spread of the held values of one change, and the means of +10 % and 0
  let spread = 0
  let up_sum = 0
  let up_count = 0
  let zero_sum = 0
  let zero_count = 0
  foreach target 1 0 -1
    let high = -1e9
    let low = 1e9
    let k = settled
    while k lt 12
      if change_of[k] eq $target
        if held[k] gt high
          let high = held[k]
        end
        if held[k] lt low
          let low = held[k]
        end
        if $target eq 1
          let up_sum = up_sum + held[k]
          let up_count = up_count + 1
        end
        if $target eq 0
          let zero_sum = zero_sum + held[k]
          let zero_count = zero_count + 1
        end
      end
      let k = k + 1
    end
    if high gt low
      if high - low gt spread
        let spread = high - low
      end
    end
  end

  if settled gt $warm + 2
    echo "error: run $run: the boost settled only from conversion $&settled"
    quit
  end
  if $run eq 1
    if up_count eq 0 or zero_count eq 0
      echo "error: no +10 % or no 0 conversion after the boost settled"
      quit
    end
    let fullscale = up_sum / up_count - zero_sum / zero_count
    let memory = 100 * spread / fullscale
    let worst_lag = 100 * vecmax(abs(lag[$warm, 11])) / fullscale
    let offset = mean(held[$warm, 11] - tracked[$warm, 11]) * 1e3
    * the held minus tracked of one measured conversion that lies farthest from zero, with its sign
    let offsets = held[$warm, 11] - tracked[$warm, 11]
    let worst_offset = vecmax(offsets) * 1e3
    if abs(vecmin(offsets)) gt abs(vecmax(offsets))
      let worst_offset = vecmin(offsets) * 1e3
    end
    let first = (held[0] - up_sum / up_count) * 1e3
    set figures = ( $&memory $&worst_lag $&offset $&first $&worst_offset )
    set full_scale = $&fullscale
  end
  if $run eq 2
    * the control run's spread against the sequence's full-scale step
    let noise = 100 * spread / $full_scale
    echo "control_spread_pct = $&noise"
    if noise ge $limit / 10
      echo "error: the control run spreads by $&noise % of the full-scale step, not under a tenth of the limit"
      quit
    end
  end
  destroy all
end

* figures only once the control run has passed
echo "fe_memory_pct = $figures[1]"
echo "track_error_pct = $figures[2]"
echo "held_offset_mV = $figures[3]"
echo "first_error_mV = $figures[4]"
echo "held_offset_worst_mV = $figures[5]"
.endc

.end
