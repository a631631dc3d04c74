Tekmel running line for the model bench, one band, vc in levels
* The VIC drives the line, which carries the combiner's tap buffers and the
* disarmed detector on tap 0 and tap 16. The pump takes the VIC's icp_ref and
* stays idle. model_line.inc holds the band, the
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

* Combiner tap buffers, the line's next stage. The set, reset and latch gates
* behind them are left out, because two inverters stand between them and the
* taps, and they cost a sixth of the deck's devices at every time step.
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

* Detector on tap 0 and tap 16, held in reset
xpfd tap0 tap16 0 up upb dn dnb vdd 0 pfd

* Wires of the combiner's tap stubs and buffer outputs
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
