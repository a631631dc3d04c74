Tekmel running line at a held vc, with an optional small step of vc
.include views.spice
.include loop_line_params.spice
.option method=trap noopiter

* The core less its window comparator and loop capacitor: vc is held through
* 10 ohm, and an ideal source straight on the pump's node collapsed the time
* step at slow. Every tap, bias line and icp_ref keeps its real load.

* Supply and reference behind its source impedance
vsupply vdd 0 {vdd}
vsource src 0 pulse({vdd} 0 {first_edge} 150p 150p {period/2-150p} {period})
rsource src ref 100

* Held vc, stepped by step_v at step_at
vvc vc_hold 0 pwl(0 {vc} {step_at} {vc} {step_at+20p} {vc+step_v})
rhold vc_hold vc 10

* Logic outputs, each through 2 kohm into 2 fF
vrun run_drv 0 0
rrun run_drv run 2k
crun run 0 2f
vpre pre_drv 0 0
rpre pre_drv pre 2k
cpre pre 0 2f
vfclk_en fclk_en_drv 0 {vdd}
rfclk_en fclk_en_drv fclk_en 2k
cfclk_en fclk_en 0 2f
vbias_en bias_en_drv 0 {vdd}
rbias_en bias_en_drv bias_en 2k
cbias_en bias_en 0 2f
vtrim1 trim1_drv 0 {trim1}
rtrim1 trim1_drv trim1 2k
ctrim1 trim1 0 2f
vtrim0 trim0_drv 0 {trim0}
rtrim0 trim0_drv trim0 2k
ctrim0 trim0 0 2f
vgcal gcal_drv 0 0
rgcal gcal_drv gcal 2k
cgcal gcal 0 2f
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

* Delay path, as in the core
xline ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 tap16 vbn vbp vdd 0 delay_line
xvic vc trim1 trim0 gain3 gain2 gain1 gain0 nbias vbn vbp icp_ref vdd 0 vic

* Tap loads: combiner, output buffer and spine, PFD held reset
xcomb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 tap16 ck vdd 0 combiner
xbuf ck fclk_en pre bias_en fclk fmon vdd 0 outbuf
xpfd tap0 tap16 run up upb dn dnb vdd 0 pfd

* icp_ref load: the pump, idle
xcp up upb dn dnb pre gcal icp_ref pbias vc vdd 0 cp
xbias bias_en nbias pbias vdd 0 bias

* Core wiring, 0.2 fF/um
cw_vc vc 0 24f
cw_icp icp_ref 0 8f
cw_up up 0 5f
cw_upb upb 0 5f
cw_dn dn 0 5f
cw_dnb dnb 0 5f
cw_nbias nbias 0 16f
cw_pbias pbias 0 16f
cw_ck ck 0 6f

* Spine pi and the logic's input
cnear fclk 0 1p
rspine fclk far 50
cfar far 0 1p
cmon fmon 0 5f

.csparam half={vdd/2}
.csparam rises={halt_rises}
.tran {max_step} {stop} 0 {max_step}

* With rises set, halt on the step where tap 16 rises for that count's time, because
* every later step only costs time. Tap 16 starts low, the reference high. A run whose
* edges never all arrive ends at stop as before.
.control
set filetype=binary
save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16)
if rises > 0
  stop when v(tap16) > $&half
end
run
let count = 1
while count < rises
  let level = v(tap16)[length(v(tap16)) - 1]
  if level < half
    break
  end
  delete all
  stop when v(tap16) < $&half
  resume
  let level = v(tap16)[length(v(tap16)) - 1]
  if level > half
    break
  end
  delete all
  stop when v(tap16) > $&half
  resume
  let count = count + 1
end
write line.raw
.endc
.end
