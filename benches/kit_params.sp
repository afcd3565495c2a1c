* kit parameters: triode sweeps against body bias, saturation slopes, gate, overlap, junction and MIM capacitance
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/sample_hold.spice

.param vdd=1.2
.param vsb=0
.param vds=0.05

* signoff runs only decks that hold a listed cell, so the cell sits here in hold
* at mid-range and nothing of it is measured
xdut cin cout 0 cvdd cvdd 0 sample_hold
vcin cin 0 0.6
vcout cout 0 0.6
vcvdd cvdd 0 {vdd}

* triode sweeps: source at 0, drain at vds, body moved by vsb away from the source
vgate gn 0 0
egate gp 0 0 gn 1
xn1 dn1 gn 0 bn sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.62 pd=4.62 as=0.62 ps=4.62
vdn1 dn1 0 {vds}
vbn1 bn 0 {-vsb}
xp1 dp1 gp 0 bp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 pd=4.58 as=0.58 ps=4.58
vdp1 dp1 0 {-vds}
vbp1 bp 0 {vsb}
xv1 dv1 gn 0 bv sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 pd=8.58 as=1.16 ps=8.58
vdv1 dv1 0 {vds}
vbv1 bv 0 {-vsb}

* gate capacitance at 1 MHz: strong inversion and cut-off with source and drain at 0,
* and overlap in cut-off with source and drain at mid-range
xn2 dn2 gn2 sn2 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.62 pd=4.62 as=0.62 ps=4.62
vgn2 gn2 0 dc {vdd} ac 1
vdn2 dn2 0 0
vsn2 sn2 0 0
xn3 dn3 gn3 sn3 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.62 pd=4.62 as=0.62 ps=4.62
vgn3 gn3 0 dc 0 ac 1
vdn3 dn3 0 0
vsn3 sn3 0 0
xn4 dn4 gn4 sn4 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.62 pd=4.62 as=0.62 ps=4.62
vgn4 gn4 0 dc 0 ac 1
vdn4 dn4 0 0.6
vsn4 sn4 0 0.6

xp2 dp2 gp2 sp2 wp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 pd=4.58 as=0.58 ps=4.58
vgp2 gp2 0 dc 0 ac 1
vdp2 dp2 0 {vdd}
vsp2 sp2 0 {vdd}
xp3 dp3 gp3 sp3 wp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 pd=4.58 as=0.58 ps=4.58
vgp3 gp3 0 dc {vdd} ac 1
vdp3 dp3 0 {vdd}
vsp3 sp3 0 {vdd}
xp4 dp4 gp4 sp4 wp sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 pd=4.58 as=0.58 ps=4.58
vgp4 gp4 0 dc {vdd} ac 1
vdp4 dp4 0 0.6
vsp4 sp4 0 0.6
vwp wp 0 {vdd}

* the native device is on at a gate of 0 V, so its cut-off is 0.8 V below source and drain
xv2 dv2 gv2 sv2 0 sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 pd=8.58 as=1.16 ps=8.58
vgv2 gv2 0 dc {vdd} ac 1
vdv2 dv2 0 0
vsv2 sv2 0 0
xv3 dv3 gv3 sv3 0 sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 pd=8.58 as=1.16 ps=8.58
vgv3 gv3 0 dc -0.8 ac 1
vdv3 dv3 0 0
vsv3 sv3 0 0
xv4 dv4 gv4 sv4 0 sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 pd=8.58 as=1.16 ps=8.58
vgv4 gv4 0 dc -0.2 ac 1
vdv4 dv4 0 0.6
vsv4 sv4 0 0.6

* drain junctions 0.6 V reverse-biased, read in the body; geometry (ad, pd) of
* (1, 4), (2, 4) and (1, 8) at w = 2, with no source junction
xn5 dn5 0 sn5 bn5 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=1 pd=4 as=0 ps=0
vdn5 dn5 0 dc 0.6 ac 1
vsn5 sn5 0 0.6
vbn5 bn5 0 0
xn6 dn6 0 sn6 bn6 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=2 pd=4 as=0 ps=0
vdn6 dn6 0 dc 0.6 ac 1
vsn6 sn6 0 0.6
vbn6 bn6 0 0
xn7 dn7 0 sn7 bn7 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=1 pd=8 as=0 ps=0
vdn7 dn7 0 dc 0.6 ac 1
vsn7 sn7 0 0.6
vbn7 bn7 0 0

xp5 dp5 pg sp5 bp5 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=1 pd=4 as=0 ps=0
vdp5 dp5 0 dc 0.6 ac 1
vsp5 sp5 0 0.6
vbp5 bp5 0 {vdd}
xp6 dp6 pg sp6 bp6 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=2 pd=4 as=0 ps=0
vdp6 dp6 0 dc 0.6 ac 1
vsp6 sp6 0 0.6
vbp6 bp6 0 {vdd}
xp7 dp7 pg sp7 bp7 sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=1 pd=8 as=0 ps=0
vdp7 dp7 0 dc 0.6 ac 1
vsp7 sp7 0 0.6
vbp7 bp7 0 {vdd}
vpg pg 0 {vdd}

* The native device's drain also reaches its body through the drain dependence of its
* threshold, even when cut off (-0.17 fF of 0.78 fF at ff_hot, with a sign that follows
* the leakage across its drain resistance). Its junctions are therefore read from the
* model's capbd at the same bias, not from the body's ac current.
xv5 vj ng vj 0 sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=1 pd=4 as=0 ps=0
xv6 vj ng vj 0 sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=2 pd=4 as=0 ps=0
xv7 vj ng vj 0 sky130_fd_pr__nfet_03v3_nvt w=2 l=0.5 ad=1 pd=8 as=0 ps=0
vvj vj 0 0.6
vng ng 0 -0.2

* MIM capacitors of equal area and unequal perimeter
xc1 c1 c1b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
vc1 c1 0 dc 0 ac 1
vc1b c1b 0 0
xc2 c2 c2b sky130_fd_pr__cap_mim_m3_1 w=4 l=25
vc2 c2 0 dc 0 ac 1
vc2b c2b 0 0

* output conductance in saturation at l = 0.5: source and body at 0, drains at vlow
* and vhigh, one gate for both devices of a pair
.param vlow=0.4
.param vhigh=0.7
xv8 dv8 gv8 0 0 sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 pd=8.58 as=1.16 ps=8.58
vdv8 dv8 0 {vlow}
xv9 dv9 gv8 0 0 sky130_fd_pr__nfet_03v3_nvt w=4 l=0.5 ad=1.16 pd=8.58 as=1.16 ps=8.58
vdv9 dv9 0 {vhigh}
vgv8 gv8 0 0
xn8 dn8 gn8 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.62 pd=4.62 as=0.62 ps=4.62
vdn8 dn8 0 {vlow}
xn9 dn9 gn8 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.62 pd=4.62 as=0.62 ps=4.62
vdn9 dn9 0 {vhigh}
vgn8 gn8 0 0

.control
set num_threads=1

* capacitances in fF from the imaginary part of the sensed currents
ac lin 1 1meg 1meg
let scale = 1e15 / (2 * pi * 1e6)
let farads = imag(i(vdn2) + i(vsn2)) * scale
echo "cap_nlvt_on_fF = $&farads"
let farads = imag(i(vdn3) + i(vsn3)) * scale
echo "cap_nlvt_off_fF = $&farads"
let farads = imag(i(vdn4)) * scale
echo "cap_nlvt_ov_fF = $&farads"
let farads = imag(i(vdp2) + i(vsp2)) * scale
echo "cap_plvt_on_fF = $&farads"
let farads = imag(i(vdp3) + i(vsp3)) * scale
echo "cap_plvt_off_fF = $&farads"
let farads = imag(i(vdp4)) * scale
echo "cap_plvt_ov_fF = $&farads"
let farads = imag(i(vdv2) + i(vsv2)) * scale
echo "cap_nnvt_on_fF = $&farads"
let farads = imag(i(vdv3) + i(vsv3)) * scale
echo "cap_nnvt_off_fF = $&farads"
let farads = imag(i(vdv4)) * scale
echo "cap_nnvt_ov_fF = $&farads"
let farads = imag(i(vbn5)) * scale
echo "cap_nlvt_j1_fF = $&farads"
let farads = imag(i(vbn6)) * scale
echo "cap_nlvt_j2_fF = $&farads"
let farads = imag(i(vbn7)) * scale
echo "cap_nlvt_j3_fF = $&farads"
let farads = imag(i(vbp5)) * scale
echo "cap_plvt_j1_fF = $&farads"
let farads = imag(i(vbp6)) * scale
echo "cap_plvt_j2_fF = $&farads"
let farads = imag(i(vbp7)) * scale
echo "cap_plvt_j3_fF = $&farads"
let farads = @m.xv5.msky130_fd_pr__nfet_03v3_nvt[capbd] * 1e15
echo "cap_nnvt_j1_fF = $&farads"
let farads = @m.xv6.msky130_fd_pr__nfet_03v3_nvt[capbd] * 1e15
echo "cap_nnvt_j2_fF = $&farads"
let farads = @m.xv7.msky130_fd_pr__nfet_03v3_nvt[capbd] * 1e15
echo "cap_nnvt_j3_fF = $&farads"
let farads = imag(i(vc1b)) * scale
echo "cap_mim_a_fF = $&farads"
let farads = imag(i(vc2b)) * scale
echo "cap_mim_b_fF = $&farads"
destroy all

* gates found for 8 uA in the native (2 uA/um) and 10 uA in the lvt (5 uA/um) at vlow,
* then both drains of each pair with the saturation voltage that the model reports
dc vgv8 -0.5 1.2 0.005
meas dc lambda_nnvt_vgs when i(vdv8)=-8e-6
alter vgv8 dc = $&lambda_nnvt_vgs
dc vgn8 0 1.2 0.005
meas dc lambda_nlvt_vgs when i(vdn8)=-10e-6
alter vgn8 dc = $&lambda_nlvt_vgs
op
let current = -i(vdv8) * 1e6
echo "lambda_nnvt_id1_uA = $&current"
let current = -i(vdv9) * 1e6
echo "lambda_nnvt_id2_uA = $&current"
let saturation = @m.xv8.msky130_fd_pr__nfet_03v3_nvt[vdsat]
echo "lambda_nnvt_vdsat1 = $&saturation"
let saturation = @m.xv9.msky130_fd_pr__nfet_03v3_nvt[vdsat]
echo "lambda_nnvt_vdsat2 = $&saturation"
let current = -i(vdn8) * 1e6
echo "lambda_nlvt_id1_uA = $&current"
let current = -i(vdn9) * 1e6
echo "lambda_nlvt_id2_uA = $&current"
let saturation = @m.xn8.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "lambda_nlvt_vdsat1 = $&saturation"
let saturation = @m.xn9.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "lambda_nlvt_vdsat2 = $&saturation"
destroy all

* drain current against gate overdrive, one sweep per body bias
set levels = ( 0 0.2 0.4 0.6 0.8 1.0 )
let position = 0
foreach label 0p0 0p2 0p4 0p6 0p8 1p0
  let position = position + 1
  alterparam vsb = $levels[$&position]
  reset
  dc vgate -0.4 1.8 0.01
  let grid = v(gn)
  let nlvt = -i(vdn1)
  let plvt = i(vdp1)
  let nnvt = -i(vdv1)
  let k = 0
  while k < length(grid)
    let point = grid[k]
    let current = nlvt[k]
    if position eq 1
      echo "iv_vgs = $&point"
    end
    echo "iv_nlvt_{$label} = $&current"
    let current = plvt[k]
    echo "iv_plvt_{$label} = $&current"
    let current = nnvt[k]
    echo "iv_nnvt_{$label} = $&current"
    let k = k + 1
  end
  destroy all
end
.endc

.end
