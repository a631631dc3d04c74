Tekmel running line for the model bench, one band, vc in levels
* The VIC drives the line, which carries a copy of the combiner's tap loads and
* the disarmed detector on tap 0 and tap 16. The pump takes the VIC's icp_ref and
* stays idle. model_line.inc holds the band, the tap loads, the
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

* The combiner's tap loads come in model_line.inc, copied from the combiner
* that the bench is given (the drawn one under sign-off): each tap's buffer,
* its wires and the gates that it drives, without the latches and the tree.

* Detector on tap 0 and tap 16, held in reset
xpfd tap0 tap16 0 up upb dn dnb vdd 0 pfd

* Detector output wires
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
