Tekmel loop capacitance: a 10 uA step into vc of the idle core
.include views.spice
.include loop_cap_params.spice
.option method=trap noopiter

vsupply vdd 0 {vdd}
vhold src 0 {vdd}
rsource src ref 100

* Logic outputs, each through 2 kohm into 2 fF
vrun run_drv 0 0
rrun run_drv run 2k
crun run 0 2f
vpre pre_drv 0 0
rpre pre_drv pre 2k
cpre pre 0 2f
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

* 10 uA for 60 ns, timed between 30 and 70 ns
ipush 0 vc pwl(0 0 20n 0 20.1n 10u 80n 10u 80.1n 0)
xcore ref fclk fmon pre run track fclk_en trim1 trim0 gcal gain3 gain2 gain1 gain0 bias_en
+ vc_high vc_low vc vdd 0 tekmel_core

* Spine pi and the logic's inputs
cnear fclk 0 1p
rspine fclk far 50
cfar far 0 1p
cmon fmon 0 5f
chigh vc_high 0 5f
clow vc_low 0 5f

.ic v(vc)={vc_start}
* Stop just past the second reading, because nothing after it is read
.tran 50p 71n 0 50p

.control
run
meas tran va find v(vc) at=30n
meas tran vb find v(vc) at=70n
let cap = 10u*40n/(vb - va)
echo "loop_cap = $&cap"
.endc
.end
