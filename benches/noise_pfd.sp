Tekmel detector gain near lock and reset pulse at the noise bench's lock point
.include views.spice
.include noise_pfd_params.spice
.option method=trap noopiter

* The loop bench's detector deck cut to the offsets -10 and +10 ps, with vc
* held at the noise runs' vc. Each feedback edge lags its reference edge by the
* offset, so a positive offset asks for UP. The shot pulse swallows the first
* reference edge at 4 ns, so the pair at 20 ns is timed from timed_after on.
vsupply vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
xbias bias_en nbias pbias vdd 0 bias
cw_nbias nbias 0 30f
cw_pbias pbias 0 30f

* Logic levels of the band and gain code
vtrim1 trim1 0 {trim1}
vtrim0 trim0 0 {trim0}
vgain3 gain3 0 {gain3}
vgain2 gain2 0 {gain2}
vgain1 gain1 0 {gain1}
vgain0 gain0 0 {gain0}

* Run through the logic's 2 kohm, and vc held
vrun run_drv 0 pwl(0 0 2n 0 2.1n {vdd})
rrun run_drv run 2k
crun run 0 2f
vvc vc 0 {vc}

* Offset -10 ps
vr_m10 sr_m10 0 pulse(0 {vdd} 4n 1n 1n 7n 16n)
rr_m10 sr_m10 ref_m10 200
vf_m10 sf_m10 0 pulse(0 {vdd} 3990p 1n 1n 7n 16n)
rf_m10 sf_m10 fb_m10 200
xpfd_m10 ref_m10 fb_m10 run up_m10 upb_m10 dn_m10 dnb_m10 vdd 0 pfd
xvic_m10 vc trim1 trim0 gain3 gain2 gain1 gain0 nbias vbn_m10 vbp_m10 icp_m10 vdd 0 vic
cw_icp_m10 icp_m10 0 12f
xcp_m10 up_m10 upb_m10 dn_m10 dnb_m10 0 0 icp_m10 pbias vc vdd 0 cp

* Offset 10 ps
vr_p10 sr_p10 0 pulse(0 {vdd} 4n 1n 1n 7n 16n)
rr_p10 sr_p10 ref_p10 200
vf_p10 sf_p10 0 pulse(0 {vdd} 4010p 1n 1n 7n 16n)
rf_p10 sf_p10 fb_p10 200
xpfd_p10 ref_p10 fb_p10 run up_p10 upb_p10 dn_p10 dnb_p10 vdd 0 pfd
xvic_p10 vc trim1 trim0 gain3 gain2 gain1 gain0 nbias vbn_p10 vbp_p10 icp_p10 vdd 0 vic
cw_icp_p10 icp_p10 0 12f
xcp_p10 up_p10 upb_p10 dn_p10 dnb_p10 0 0 icp_p10 pbias vc vdd 0 cp

.csparam half={vdd/2}
.csparam timed={timed_after}
.tran {max_step} {stop} 0 {max_step}

.control
run
meas tran wu_m10 trig v(upb_m10) val=$&half fall=1 td=$&timed targ v(upb_m10) val=$&half rise=1 td=$&timed
meas tran wd_m10 trig v(dn_m10) val=$&half rise=1 td=$&timed targ v(dn_m10) val=$&half fall=1 td=$&timed
let width = (wu_m10 - wd_m10)*1e12
echo "width_m10_ps = $&width"
meas tran wu_p10 trig v(upb_p10) val=$&half fall=1 td=$&timed targ v(upb_p10) val=$&half rise=1 td=$&timed
meas tran wd_p10 trig v(dn_p10) val=$&half rise=1 td=$&timed targ v(dn_p10) val=$&half fall=1 td=$&timed
let width = (wu_p10 - wd_p10)*1e12
echo "width_p10_ps = $&width"

* Gate of the input that sets last, which only the reset ends
let up_ps = wu_m10*1e12
let dn_ps = wd_p10*1e12
echo "reset_up_ps = $&up_ps"
echo "reset_dn_ps = $&dn_ps"
.endc
.end
