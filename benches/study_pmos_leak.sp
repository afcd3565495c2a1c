* study: off-state leakage of pfet_01v8_lvt against length, and of nfet_01v8_lvt, at the droop bench's worst bias
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/sample_hold.spice

.param vdd=1.2
.param len=0.35

* The droop bench's worst case: the sample held at 0.2 V while the input has moved
* to 1.0 V. The main PMOS is off with its gate and n-well at vdd, its source on the
* input and its drain on out.
vsrc src 0 1.0
vdrn drn 0 0.2
vgat gat 0 {vdd}
vwel wel 0 {vdd}
xp drn gat src wel sky130_fd_pr__pfet_01v8_lvt w=1 l={len}

* The main NMOS at the same bias, for comparison: gate and body at 0 V, drain on the
* input at 1.0 V and source on out at 0.2 V.
vnsrc nsrc 0 0.2
vndrn ndrn 0 1.0
vngat ngat 0 0
xn ndrn ngat nsrc 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15

* The whole cell in hold at the same bias: in at 1.0 V, out held at 0.2 V.
vcin cin 0 1.0
vcout cout 0 0.2
vcclk cclk 0 0
vcclkb cclkb 0 {vdd}
vcvdd cvdd 0 {vdd}
xdut cin cout cclk cclkb cvdd 0 sample_hold

.control
set num_threads=1

* one figure per length, in this order
foreach length 0.35 0.5 0.7 1.0
  alterparam len = $length
  reset
  op
  * current from source to drain per um of width, positive into out
  let leak = i(vdrn) * 1e9
  echo "leak_nA_per_um = $&leak"
  if $length eq 1.0
    * current from drain to source per um of width, positive into out
    let nleak = i(vnsrc) * 1e9
    echo "nmos_leak_nA_per_um = $&nleak"
    * current from the cell into out
    let cleak = i(vcout) * 1e9
    echo "cell_leak_nA = $&cleak"
  end
  destroy all
end
.endc

.end
