Tekmel running line in the core with vc on its loop capacitor, supply stepped
.include views.spice
.include supply_core_params.spice
.option method=trap noopiter

* The whole core with its PFD held reset, so the pump is off and vc floats on the
* loop capacitor with the charge it starts with. The reference keeps its swing
* while the supply steps.

* Supply stepped by step_v at step_at, and reference behind its source impedance
vsupply vdd 0 pwl(0 {vdd} {step_at} {vdd} {step_at+step_rise} {vdd+step_v})
vsource src 0 pulse({vdd} 0 {first_edge} 150p 150p {period/2-150p} {period})
rsource src ref 100

* Logic outputs, each through 2 kohm into 2 fF
vrun run_drv 0 0
rrun run_drv run 2k
crun run 0 2f
vpre pre_drv 0 0
rpre pre_drv pre 2k
cpre pre 0 2f
vtrack track_drv 0 {vdd}
rtrack track_drv track 2k
ctrack track 0 2f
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

xcore ref fclk fmon pre run track fclk_en trim1 trim0 gcal gain3 gain2 gain1 gain0 bias_en
+ vc_high vc_low vc vdd 0 tekmel_core

* Spine pi and the logic's inputs
cnear fclk 0 1p
rspine fclk far 50
cfar far 0 1p
cmon fmon 0 5f
chigh vc_high 0 5f
clow vc_low 0 5f

.ic v(vc)={vc}
.tran {max_step} {stop} 0 {max_step}

.control
set filetype=binary
save v(xcore.tap0) v(xcore.tap2) v(xcore.tap4) v(xcore.tap6) v(xcore.tap8) v(xcore.tap10) v(xcore.tap12) v(xcore.tap14) v(xcore.tap16) v(vc) v(vdd)
run
write supply.raw
.endc
.end
