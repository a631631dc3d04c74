Tekmel gain calibration: vc from VDD under the pump's calibration sink, window crossings against the reference
.include views.spice
.include cal_params.spice
.option method=trap noopiter

* The whole core with its reference held high, so that the line stands still and
* the run can take long steps. The count's clock is a copy of the reference that
* drives only the logic's input.
vsupply vdd 0 {vdd}
vhold src 0 {vdd}
rsource src ref 100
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
vrun run_drv 0 0
rrun run_drv run 2k
crun run 0 2f
vtrack track_drv 0 0
rtrack track_drv track 2k
ctrack track 0 2f
vfclk_en fclk_en_drv 0 0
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

.tran {max_step} {stop} 0 {max_step}

.control
set filetype=binary
save v(vc) v(vc_high) v(vc_low) v(ref_clk)
run
write cal.raw
.endc
.end
