Tekmel mismatch line, combiner and output buffer at a held vc
.include views.spice
.include mismatch_line_params.spice
.option method=trap noopiter

* The line, its bias and the combiner with the output buffer and spine, and no
* loop: vc is held through 10 ohm and set from outside. The PFD and the pump
* stand in as their input stages on tap 0, tap 16 and icp_ref.

* Supply and reference behind its source impedance
vsupply vdd 0 {vdd}
vsource src 0 pulse({vdd} 0 {first_edge} 150p 150p {period/2-150p} {period})
rsource src ref 100

* Held vc
vvc vc_hold 0 {vc}
rhold vc_hold vc 10

* Logic outputs, each through 2 kohm into 2 fF
vbias_en bias_en_drv 0 {vdd}
rbias_en bias_en_drv bias_en 2k
cbias_en bias_en 0 2f
* fclk_en is low in a probe, as while the logic searches
vfclk_en fclk_en_drv 0 {fclk_en}
rfclk_en fclk_en_drv fclk_en 2k
cfclk_en fclk_en 0 2f
vpre pre_drv 0 0
rpre pre_drv pre 2k
cpre pre 0 2f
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

* Bias, VIC and line
xbias bias_en nbias pbias vdd 0 bias
xvic vc trim1 trim0 gain3 gain2 gain1 gain0 nbias vbn vbp icp_ref vdd 0 vic
xline ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 tap16 vbn vbp vdd 0 delay_line

* Combiner, output buffer and spine
xcomb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 tap16 ck vdd 0 combiner
xbuf ck fclk_en pre bias_en fclk fmon vdd 0 outbuf
cnear fclk 0 1p
rspine fclk far 50
cfar far 0 1p
cmon fmon 0 5f

* Load icp_ref with the pump's reference diode
xicp icp_ref icp_ref 0 0 sg13_lv_nmos w=5u l=1u m=4 ad=1.7p as=1.7p pd=10.68u ps=10.68u ; the pump's own reference diode

* Load tap 0 and tap 16 with the PFD's input inverters and their clock inverters
xrefn refb tap0 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; the PFD's reference input NMOS
xrefp refb tap0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; the PFD's reference input PMOS
xfbn fbb tap16 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; the PFD's feedback input NMOS
xfbp fbb tap16 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; the PFD's feedback input PMOS
xrefcn refc refb 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; the PFD's clock inverter NMOS
xrefcp refc refb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; the PFD's clock inverter PMOS
xfbcn fbc fbb 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; the PFD's clock inverter NMOS
xfbcp fbc fbb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; the PFD's clock inverter PMOS

* Core wiring, 0.2 fF/um
cw_vc vc 0 24f
cw_icp icp_ref 0 8f
cw_nbias nbias 0 16f
cw_pbias pbias 0 16f
cw_ck ck 0 6f
cw_refb refb 0 0.6f
cw_fbb fbb 0 0.6f
cw_refc refc 0 2.4f
cw_fbc fbc 0 2.4f

* Run the line, the bias sweep or both, as the bench asks
.csparam line_step = {line_step}
.csparam line_stop = {line_stop}
.csparam sweep_low = {sweep_low}
.csparam sweep_high = {sweep_high}
.csparam sweep_step = {sweep_step}

.control
set filetype=binary
if line_stop > 0
  save v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8) v(tap9) v(tap10) v(tap11) v(tap12) v(tap13) v(tap14) v(tap15) v(tap16) v(ck) v(far) v(vbn) v(vbp)
  tran $&line_step $&line_stop 0 $&line_step
  write mismatch_line.raw
end
if sweep_step > 0
  save v(vbn) v(vbp)
  dc vvc $&sweep_low $&sweep_high $&sweep_step
  write mismatch_bias.raw v(vbn) v(vbp)
end
.endc
.end
