Tekmel detector transfer, one detector and pump, pairs of edges in turn
* Reference and feedback edges arrive in pairs 3 ns apart, the feedback edge
* later by each offset in turn, so a positive offset asks for UP. The shot pulse
* swallows the first reference edge and the second pair still carries the first
* one's DN pulse, so the bench times the pairs after them. model_pfd.inc holds
* the two edge sources and the run length, written by python3 -m tekmel.model_bench.
.include header.spice
.include cells.spice
.include model_pfd.inc
.option noopiter

vsupply vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
xbias bias_en nbias pbias vdd 0 bias
vvc vc 0 {vc_hold}
rr sr ref 200
rf sf fb 200
vrun run 0 pwl(0 0 2n 0 2.1n {vdd})
xpfd ref fb run up upb dn dnb vdd 0 pfd

* The pump's reference comes from a VIC at the calibration code, as in the core
vlow low 0 0
vgain3 gain3 0 {vdd}
xvic vc low low gain3 low low low nbias vbn vbp icp_ref vdd 0 vic
xcp up upb dn dnb 0 0 icp_ref pbias vc vdd 0 cp
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f

.control
set filetype=binary
save v(upb) v(dn)
tran $&tstep $&tstop 0 $&tstep
rusage time tranpoints
write pfd.raw
.endc
.end
