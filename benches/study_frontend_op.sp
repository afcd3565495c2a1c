* cap_frontend operating point in track: the follower's and the sink's small-signal parameters
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/cap_frontend.spice

.param vdd=1.2
.param vbias=0.35
.param ibias=60u

xdut drive_p drive_n sense vbias rst ibias clk clkb out vdd vss cap_frontend

vvdd vdd 0 {vdd}
vvss vss 0 0
vvbias vbias 0 {vbias}
iibias vdd ibias {ibias}
vclk clk 0 {vdd}
vclkb clkb 0 0
vrst rst 0 {vdd}
vdrivep drive_p 0 0
vdriven drive_n 0 {vdd}

.control
set num_threads=1
op
let follow = v(xdut.follow)
let vgs = v(sense) - v(xdut.follow)
let current = @m.xdut.xfollower1.msky130_fd_pr__nfet_03v3_nvt[id] * 8 * 1e6
let gm = @m.xdut.xfollower1.msky130_fd_pr__nfet_03v3_nvt[gm] * 8 * 1e3
let gmb = @m.xdut.xfollower1.msky130_fd_pr__nfet_03v3_nvt[gmbs] * 8 * 1e3
let gds = @m.xdut.xfollower1.msky130_fd_pr__nfet_03v3_nvt[gds] * 8 * 1e3
let sink_gds = @m.xdut.xsink1.msky130_fd_pr__nfet_01v8_lvt[gds] * 3 * 1e3
let sink_gm = @m.xdut.xsink1.msky130_fd_pr__nfet_01v8_lvt[gm] * 3 * 1e3
let sink_vdsat = @m.xdut.xsink1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let sink_margin = follow - sink_vdsat
let cgg = @m.xdut.xfollower1.msky130_fd_pr__nfet_03v3_nvt[cgg] * 8 * 1e15
let cgs = @m.xdut.xfollower1.msky130_fd_pr__nfet_03v3_nvt[cgs] * 8 * 1e15
let cgd = @m.xdut.xfollower1.msky130_fd_pr__nfet_03v3_nvt[cgd] * 8 * 1e15
let cgb = @m.xdut.xfollower1.msky130_fd_pr__nfet_03v3_nvt[cgb] * 8 * 1e15
let gain = gm / (gm + gmb + gds + sink_gds)
let reset_r = 1 / @m.xdut.xreset1.msky130_fd_pr__nfet_01v8_lvt[gds] / 1e3
echo "follow_V = $&follow"
echo "follower_vgs_V = $&vgs"
echo "follower_current_uA = $&current"
echo "follower_gm_mS = $&gm"
echo "follower_gmb_mS = $&gmb"
echo "follower_gds_mS = $&gds"
echo "sink_gds_mS = $&sink_gds"
echo "sink_gm_mS = $&sink_gm"
echo "sink_vdsat_V = $&sink_vdsat"
echo "sink_headroom_V = $&sink_margin"
echo "follower_cgg_fF = $&cgg"
echo "follower_cgs_fF = $&cgs"
echo "follower_cgd_fF = $&cgd"
echo "follower_cgb_fF = $&cgb"
echo "small_signal_gain = $&gain"
echo "reset_kohm = $&reset_r"
.endc

.end
