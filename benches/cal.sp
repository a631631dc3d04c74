Tekmel gain calibration: vc from VDD under the pump's calibration sink, window crossings against the reference
.include views.spice
.include cal_params.spice
.option method=trap noopiter

* The count's path alone: bias, VIC, pump with its calibration sink, loop
* capacitor and window comparator, each as in the core. The line and combiner
* load only vbn and vbp, which carry 80 pF and 48 pF of MIM decoupling inside the
* VIC, so leaving them out moves neither icp_ref nor the sink. The PFD is held
* reset through the calibration, so the pump's switch gates sit at its reset
* levels (UP and DN off).
vsupply vdd 0 {vdd}
vclock clock_src 0 pulse({vdd} 0 {first_edge} 150p 150p {period/2-150p} {period})
rclock clock_src ref_clk 100
cclock ref_clk 0 5f

* Logic outputs, each through 2 kohm into 2 fF: pre held, then released as gcal rises
vpre pre_drv 0 pwl(0 {vdd} {release} {vdd} {release+100p} 0)
rpre pre_drv pre 2k
cpre pre 0 2f
vgcal gcal_drv 0 pwl(0 0 {release} 0 {release+100p} {vdd})
rgcal gcal_drv gcal 2k
cgcal gcal 0 2f
vtrack track_drv 0 0
rtrack track_drv track 2k
ctrack track 0 2f
vbias_en bias_en_drv 0 {vdd}
rbias_en bias_en_drv bias_en 2k
cbias_en bias_en 0 2f
vtrim1 trim1_drv 0 {trim1}
rtrim1 trim1_drv trim1 2k
ctrim1 trim1 0 2f
vtrim0 trim0_drv 0 {trim0}
rtrim0 trim0_drv trim0 2k
ctrim0 trim0 0 2f
vgain3 gain3_drv 0 {gain3}
rgain3 gain3_drv gain3 2k
cgain3 gain3 0 2f
vgain2 gain2_drv 0 {gain2}
rgain2 gain2_drv gain2 2k
cgain2 gain2 0 2f
vgain1 gain1_drv 0 {gain1}
rgain1 gain1_drv gain1 2k
cgain1 gain1 0 2f
vgain0 gain0_drv 0 {gain0}
rgain0 gain0_drv gain0 2k
cgain0 gain0 0 2f

* Count path, as in cells/tekmel_core.spice, with the loop capacitor's size read from it
xvic vc trim1 trim0 gain3 gain2 gain1 gain0 nbias vbn vbp icp_ref vdd 0 vic
xcp 0 vdd 0 vdd pre gcal icp_ref pbias vc vdd 0 cp
xcloop_vss vc 0 cap_cmim w={loop_cap_vss_w} l={loop_cap_vss_l}
xcloop_vdd vc vdd cap_cmim w={loop_cap_vdd_w} l={loop_cap_vdd_l}
xwin vc track nbias vc_high vc_low vdd 0 window
xbias bias_en nbias pbias vdd 0 bias

* Core wiring, 0.2 fF/um
cw_vc vc 0 30f
cw_icp icp_ref 0 12f
cw_nbias nbias 0 30f
cw_pbias pbias 0 30f

* The logic's inputs
chigh vc_high 0 5f
clow vc_low 0 5f

.csparam half={vdd/2}
.tran {max_step} {stop} 0 {max_step}

* Halt at the first reference rise after vc_low rises, so the count's last edge is
* in the trace. A run in which vc_low never rises ends at stop, the ladder's limit.
* ngspice reports the first halt with the operating point's stale message "Too
* many iterations without convergence"; the run itself is sound.
.control
set filetype=binary
save v(vc) v(vc_high) v(vc_low) v(ref_clk)
stop when v(vc_low) > $&half
run
let low_end = v(vc_low)[length(v(vc_low)) - 1]
if low_end > half
  delete all
  stop when v(ref_clk) < $&half
  resume
  delete all
  stop when v(ref_clk) > $&half
  resume
end
write cal.raw
.endc
.end
