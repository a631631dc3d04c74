Tekmel running line for the model bench, one band, vc in levels
* The VIC drives the line, which carries the combiner's tap buffers with their
* set, reset and latch gates and the disarmed detector on tap 0 and tap 16. The pump
* takes the VIC's icp_ref and stays idle. model_line.inc holds the band, the
* vc levels, the reference edges and the run length, and is written by
* python3 -m tekmel.model_bench.
.include header.spice
.include cells.spice
.include model_line.inc
.option noopiter

vsupply vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
xbias bias_en nbias pbias vdd 0 bias

* Hold vc through 10 ohm, as the pump's node would be held
rhold vc_hold vc 10
xvic vc trim1 trim0 gain3 gain2 gain1 gain0 nbias vbn vbp icp_ref vdd 0 vic
xcp 0 vdd 0 vdd 0 0 icp_ref pbias vc vdd 0 cp

* Reference through its source impedance
rsource src ref 100
xline ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 tap16 vbn vbp vdd 0 delay_line

* Combiner inputs, wired as in the combiner with its tap buffers and dummy slice
xtap0 tap0 b0 vdd 0 combiner_tap
xtap1 tap1 b1 vdd 0 combiner_tap
xtap2 tap2 b2 vdd 0 combiner_tap
xtap3 tap3 b3 vdd 0 combiner_tap
xtap4 tap4 b4 vdd 0 combiner_tap
xtap5 tap5 b5 vdd 0 combiner_tap
xtap6 tap6 b6 vdd 0 combiner_tap
xtap7 tap7 b7 vdd 0 combiner_tap
xtap8 tap8 b8 vdd 0 combiner_tap
xtap9 tap9 b9 vdd 0 combiner_tap
xtap10 tap10 b10 vdd 0 combiner_tap
xtap11 tap11 b11 vdd 0 combiner_tap
xtap12 tap12 b12 vdd 0 combiner_tap
xtap13 tap13 b13 vdd 0 combiner_tap
xtap14 tap14 b14 vdd 0 combiner_tap
xtap15 tap15 b15 vdd 0 combiner_tap
xtap16 tap16 b16 vdd 0 combiner_tap
xset0 b0 b1 sb0 vdd 0 combiner_set
xreset0 b1 b2 r0 vdd 0 combiner_reset
xlatch0 sb0 r0 qb0 vdd 0 combiner_latch
xset1 b2 b3 sb1 vdd 0 combiner_set
xreset1 b3 b4 r1 vdd 0 combiner_reset
xlatch1 sb1 r1 qb1 vdd 0 combiner_latch
xset2 b4 b5 sb2 vdd 0 combiner_set
xreset2 b5 b6 r2 vdd 0 combiner_reset
xlatch2 sb2 r2 qb2 vdd 0 combiner_latch
xset3 b6 b7 sb3 vdd 0 combiner_set
xreset3 b7 b8 r3 vdd 0 combiner_reset
xlatch3 sb3 r3 qb3 vdd 0 combiner_latch
xset4 b8 b9 sb4 vdd 0 combiner_set
xreset4 b9 b10 r4 vdd 0 combiner_reset
xlatch4 sb4 r4 qb4 vdd 0 combiner_latch
xset5 b10 b11 sb5 vdd 0 combiner_set
xreset5 b11 b12 r5 vdd 0 combiner_reset
xlatch5 sb5 r5 qb5 vdd 0 combiner_latch
xset6 b12 b13 sb6 vdd 0 combiner_set
xreset6 b13 b14 r6 vdd 0 combiner_reset
xlatch6 sb6 r6 qb6 vdd 0 combiner_latch
xset7 b14 b15 sb7 vdd 0 combiner_set
xreset7 b15 b16 r7 vdd 0 combiner_reset
xlatch7 sb7 r7 qb7 vdd 0 combiner_latch
xset_dummy b16 vdd sb_dummy vdd 0 combiner_set
xreset_dummy 0 b0 r_dummy vdd 0 combiner_reset
xlatch_dummy sb_dummy r_dummy qb_dummy vdd 0 combiner_latch

* Detector on tap 0 and tap 16, held in reset
xpfd tap0 tap16 0 up upb dn dnb vdd 0 pfd

* Wires of the combiner's tap stubs, slice nets and first tree level
cw_tap0 tap0 0 0.8f
cw_tap1 tap1 0 0.8f
cw_tap2 tap2 0 0.8f
cw_tap3 tap3 0 0.8f
cw_tap4 tap4 0 0.8f
cw_tap5 tap5 0 0.8f
cw_tap6 tap6 0 0.8f
cw_tap7 tap7 0 0.8f
cw_tap8 tap8 0 0.8f
cw_tap9 tap9 0 0.8f
cw_tap10 tap10 0 0.8f
cw_tap11 tap11 0 0.8f
cw_tap12 tap12 0 0.8f
cw_tap13 tap13 0 0.8f
cw_tap14 tap14 0 0.8f
cw_tap15 tap15 0 0.8f
cw_tap16 tap16 0 0.8f
cw_b0 b0 0 0.8f
cw_b1 b1 0 0.8f
cw_b2 b2 0 0.8f
cw_b3 b3 0 0.8f
cw_b4 b4 0 0.8f
cw_b5 b5 0 0.8f
cw_b6 b6 0 0.8f
cw_b7 b7 0 0.8f
cw_b8 b8 0 0.8f
cw_b9 b9 0 0.8f
cw_b10 b10 0 0.8f
cw_b11 b11 0 0.8f
cw_b12 b12 0 0.8f
cw_b13 b13 0 0.8f
cw_b14 b14 0 0.8f
cw_b15 b15 0 0.8f
cw_b16 b16 0 0.8f
cw_sb0 sb0 0 0.6f
cw_sb1 sb1 0 0.6f
cw_sb2 sb2 0 0.6f
cw_sb3 sb3 0 0.6f
cw_sb4 sb4 0 0.6f
cw_sb5 sb5 0 0.6f
cw_sb6 sb6 0 0.6f
cw_sb7 sb7 0 0.6f
cw_sb_dummy sb_dummy 0 0.6f
cw_r0 r0 0 0.6f
cw_r1 r1 0 0.6f
cw_r2 r2 0 0.6f
cw_r3 r3 0 0.6f
cw_r4 r4 0 0.6f
cw_r5 r5 0 0.6f
cw_r6 r6 0 0.6f
cw_r7 r7 0 0.6f
cw_r_dummy r_dummy 0 0.6f
cw_qb0 qb0 0 1.6f
cw_qb1 qb1 0 1.6f
cw_qb2 qb2 0 1.6f
cw_qb3 qb3 0 1.6f
cw_qb4 qb4 0 1.6f
cw_qb5 qb5 0 1.6f
cw_qb6 qb6 0 1.6f
cw_qb7 qb7 0 1.6f
cw_qb_dummy qb_dummy 0 1.6f
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f

.control
set filetype=binary
save v(tap0) v(tap16)
tran $&tstep $&tstop 0 $&tstep
rusage time tranpoints
write line.raw
.endc
.end
