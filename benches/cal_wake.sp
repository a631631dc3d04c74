Tekmel wake-up calibration: the control logic co-simulated with the count path from a given vc
.include views.spice
.include cal_wake_params.spice
.option method=trap noopiter

* Shunt every node to ground through 1 Tohm. With vc held at exactly 0 V and the bias off,
* the operating point failed at slow_cold (-40 C), where some node is left with too little
* leakage to be defined. 1 Tohm draws 1 pA from vc at 1 V and moves it by about 2 uV over
* the longest run.
.option rshunt=1e12

* The count path of benches/cal.sp, driven by rtl/tekmel_ctrl.sv in Icarus instead of
* fixed sources. vc starts at vc0 and the logic leaves reset a few cycles in.
vsupply vdd 0 {vdd}
vclock clock_src 0 pulse({vdd} 0 {first_edge} 150p 150p {period/2-150p} {period})
rclock clock_src ref_clk 100
cclock ref_clk 0 5f
vreset rst_n 0 pwl(0 0 {release} 0 {release+100p} {vdd})

* Control logic
* The wrapper cal_wake_ctrl.vvp is built into the run folder from benches/cal_wake_ctrl.sv
* and rtl/tekmel_ctrl.sv. The model's delay stands for the flops' clock-to-output time.
alogic_in [ref_clk rst_n vc_high vc_low] [ref_clk_d rst_n_d vc_high_d vc_low_d] logic_in
actrl [ref_clk_d rst_n_d vc_high_d vc_low_d]
+ [bias_en_d pre_d run_d track_d fclk_en_d trim1_d trim0_d gcal_d gain3_d gain2_d gain1_d gain0_d
+ lock_d cal_fail_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d] ctrl
alogic_out [bias_en_d pre_d run_d track_d trim1_d trim0_d gcal_d gain3_d gain2_d gain1_d gain0_d]
+ [bias_en_q pre_q run_q track_q trim1_q trim0_q gcal_q gain3_q gain2_q gain1_q gain0_q] logic_out
astatus [cal_fail_d count7_d count6_d count5_d count4_d count3_d count2_d count1_d count0_d]
+ [cal_fail count7 count6 count5 count4 count3 count2 count1 count0] logic_out
.model logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model ctrl d_cosim simulation="ivlng" sim_args=["cal_wake_ctrl.vvp"] delay=100p
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* Kit buffers into the analog pins, each pin with 2 fF of wire
xbuf_bias_en bias_en bias_en_q vdd 0 sg13g2_buf_1
xbuf_pre pre pre_q vdd 0 sg13g2_buf_1
xbuf_run run run_q vdd 0 sg13g2_buf_1
xbuf_track track track_q vdd 0 sg13g2_buf_1
xbuf_trim1 trim1 trim1_q vdd 0 sg13g2_buf_1
xbuf_trim0 trim0 trim0_q vdd 0 sg13g2_buf_1
xbuf_gcal gcal gcal_q vdd 0 sg13g2_buf_1
xbuf_gain3 gain3 gain3_q vdd 0 sg13g2_buf_1
xbuf_gain2 gain2 gain2_q vdd 0 sg13g2_buf_1
xbuf_gain1 gain1 gain1_q vdd 0 sg13g2_buf_1
xbuf_gain0 gain0 gain0_q vdd 0 sg13g2_buf_1
cbias_en bias_en 0 2f
cpre pre 0 2f
crun run 0 2f
ctrack track 0 2f
ctrim1 trim1 0 2f
ctrim0 trim0 0 2f
cgcal gcal 0 2f
cgain3 gain3 0 2f
cgain2 gain2 0 2f
cgain1 gain1 0 2f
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

* The logic's inputs, a kit inverter and 5 fF of wire on each comparator output
xload_high vc_high_b vc_high vdd 0 sg13g2_inv_1
xload_low vc_low_b vc_low vdd 0 sg13g2_inv_1
chigh vc_high 0 5f
clow vc_low 0 5f

.ic v(vc)={vc0}
.csparam half={vdd/2}
.tran {max_step} {stop} 0 {max_step}

* Halt when a trial begins or cal_fail rises, then run one more reference rise and half a
* period, because the Count register is read out one cycle after the logic stores it. A
* run that reaches stop ended with neither, which the bench treats as a failure.
.control
set filetype=binary
save v(vc) v(vc_high) v(vc_low) v(ref_clk) v(rst_n) v(bias_en) v(pre) v(gcal) v(run) v(cal_fail)
+ v(trim1) v(trim0) v(gain3) v(gain2) v(gain1) v(gain0)
+ v(count7) v(count6) v(count5) v(count4) v(count3) v(count2) v(count1) v(count0)
stop when v(run) > $&half
stop when v(cal_fail) > $&half
run
let run_end = v(run)[length(v(run)) - 1]
let fail_end = v(cal_fail)[length(v(cal_fail)) - 1]
if run_end > half or fail_end > half
  delete all
  stop when v(ref_clk) < $&half
  resume
  delete all
  stop when v(ref_clk) > $&half
  resume
  delete all
  stop when v(ref_clk) < $&half
  resume
end
write cal_wake.raw
.endc
.end
