Tekmel precharge of vc from 0 V and the window comparator's delays
* The precharge path alone, as in benches/cal.sp: bias, VIC, pump with its
* precharge switch and calibration sink, both loop capacitors, window comparator
* and the core's wiring on their nets. The PFD is held reset, so the pump's switch
* gates sit at its reset levels (UP and DN off). vc starts at 0 V, pre rises
* through the logic's drive and holds vc to VDD, then pre falls and gcal rises,
* and vc falls under the calibration sink until vc_low rises. model_precharge.inc
* holds the supply, the logic drives, the loop capacitor's size read from
* cells/tekmel_core.spice and the run length, written by python3 -m tekmel.model_bench.
.include header.spice
.include cells.spice
.include model_precharge.inc
.option noopiter

vsupply vdd 0 {vdd}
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

* vc held at 0 V for the operating point only
.ic v(vc)=0
.tran {tstep} {tstop} 0 {tmax}

* vc_low is high from the start, so the run first halts once vc_high has risen on
* the precharge and then halts at vc_low's rise on the descent, and is only as long
* as the crossings need. A run in which either never comes ends at tstop, and the
* bench finds the crossing missing. As in cal.sp, ngspice may report the first halt
* with the operating point's stale message "Too many iterations without
* convergence"; the run itself is sound.
.control
set filetype=binary
save v(vc) v(vc_high) v(vc_low) v(pre)
stop when v(vc_high) > $&half
run
delete all
stop when v(vc_low) > $&half
resume
rusage time tranpoints
write precharge.raw
.endc
.end
