* sample_hold_boot device stress: acquisition from an empty hold node, track and hold
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/sample_hold_boot.spice

.param vdd=1.2
.param vin=0.4
.param edge_clk=100p
.param edge_clkb=100p
* A device counts as off while its gate is less than this past both ends of its channel. It is
* below every corner's threshold, so the gate-to-bulk voltage is counted wherever it could matter.
.param off_margin=0.3

xdut in out clk clkb vdd vss sample_hold_boot

* supplies and input
vvdd vdd 0 {vdd}
vvss vss 0 0
vsig in 0 {vin}
voff margin 0 {off_margin}

* track from 1.05 ns, hold from 6.05 ns, both at the 50 % points
vclk clk 0 pwl(0 0 {1.05n-edge_clk/2} 0 {1.05n+edge_clk/2} {vdd} {6.05n-edge_clk/2} {vdd} {6.05n+edge_clk/2} 0 10n 0)
vclkb clkb 0 pwl(0 {vdd} {1.05n-edge_clkb/2} {vdd} {1.05n+edge_clkb/2} 0 {6.05n-edge_clkb/2} 0 {6.05n+edge_clkb/2} {vdd} 10n {vdd})

.ic v(out)=0

.control
set num_threads=1

* every transistor of the cell: drain, gate, source, bulk and polarity
set names = ( mn dn dp bottom_reset bottom_pass top_charge gate_pass control_up control_down control_start gate_cascode gate_reset bottom_release gate_copy release_up release_down )
set drains = ( in out out xdut.xgate.reset_mid xdut.xgate.bottom xdut.xgate.top xdut.xgate.gate xdut.xgate.control xdut.xgate.control xdut.xgate.control xdut.xgate.gate xdut.xgate.middle xdut.xgate.bottom xdut.xgate.gate xdut.xgate.release xdut.xgate.release )
set gates = ( xdut.xgate.gate clkb clkb clkb xdut.xgate.gate xdut.xgate.gate xdut.xgate.control clk xdut.xgate.gate clk vdd clkb xdut.xgate.release vdd clk xdut.xgate.copy )
set sources = ( out out out vss in vdd xdut.xgate.top vdd xdut.xgate.bottom xdut.xgate.bottom xdut.xgate.middle vss xdut.xgate.reset_mid xdut.xgate.copy vdd vss )
set bulks = ( vss vss vdd vss vss xdut.xgate.top xdut.xgate.top vdd vss vss vss vss vss vss vdd vss )
set polarities = ( 1 1 -1 1 1 -1 -1 -1 1 1 1 1 1 1 -1 1 )

foreach level 0.2 0.28 0.36 0.44 0.52 0.6 0.68 0.76 0.84 0.92 1.0 0.4
  alterparam vin = $level
  reset
  tran 1p 10n 0 5p

  let stress = 0
  let position = 0
  foreach name $names
    let position = position + 1
    let vd = v($drains[$&position])
    let vg = v($gates[$&position])
    let vs = v($sources[$&position])
    let vb = v($bulks[$&position])
    let sign = $polarities[$&position]

    * gate to bulk only while the channel is off at both ends
    let off = ((sign * (vg - vs)) lt v(margin)) * ((sign * (vg - vd)) lt v(margin))
    let across = vecmax(abs(vg - vd))
    if vecmax(abs(vg - vs)) gt across
      let across = vecmax(abs(vg - vs))
    end
    if vecmax(abs(vd - vs)) gt across
      let across = vecmax(abs(vd - vs))
    end
    if vecmax(abs(vg - vb) * off) gt across
      let across = vecmax(abs(vg - vb) * off)
    end
    if across gt stress
      let stress = across
      set worst = $name
    end
  end
  echo "largest on $worst"
  echo "stress_V = $&stress"

  * the boosted gate, its peak and its level above the input at the end of track
  let count = length(time)
  let before = vecmax((time lt 6n) * vector(count))
  let boost = v(xdut.xgate.gate)[before] - v(in)[before]
  let peak = vecmax(v(xdut.xgate.gate))
  echo "gate_V = $&peak"
  echo "boost_V = $&boost"
  destroy all
end
.endc

.end
