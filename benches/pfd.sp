PFD bench: reset pulse, transfer around zero and shot pulse
.include header.spice
.include cells.spice

* Supply, bias and run
Vdd vdd 0 {vdd}
Vss vss 0 0
Ipb pbias 0 5u
Xpb pbias pbias vdd vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
Vvc vc 0 0.46
Vrun run 0 pulse(0 {vdd} 2n 100p 100p 1u 2u)

* Drive slow tap-like edges
* Each edge ramps 0 to 100 % in 1 ns (0.8 ns from 10 to 90 %) behind 200 ohm, period 16 ns.
* Offset d delays fb by d after ref, so d > 0 is ref leading and asks for UP.
.param tr=1n per=16n hw=7n t0=4n

* Offset -200 ps
Vr_m200 sr_m200 0 pulse(0 {vdd} {t0} {tr} {tr} {hw} {per})
Rr_m200 sr_m200 ref_m200 200
Vf_m200 sf_m200 0 pulse(0 {vdd} {t0+-200p} {tr} {tr} {hw} {per})
Rf_m200 sf_m200 fb_m200 200
Xpfd_m200 ref_m200 fb_m200 run up_m200 upb_m200 dn_m200 dnb_m200 vdd vss pfd
Iu_m200 vdd icp_m200 15u
Xcp_m200 up_m200 upb_m200 dn_m200 dnb_m200 vss vss icp_m200 pbias vc vdd vss cp

* Offset -50 ps
Vr_m50 sr_m50 0 pulse(0 {vdd} {t0} {tr} {tr} {hw} {per})
Rr_m50 sr_m50 ref_m50 200
Vf_m50 sf_m50 0 pulse(0 {vdd} {t0+-50p} {tr} {tr} {hw} {per})
Rf_m50 sf_m50 fb_m50 200
Xpfd_m50 ref_m50 fb_m50 run up_m50 upb_m50 dn_m50 dnb_m50 vdd vss pfd
Iu_m50 vdd icp_m50 15u
Xcp_m50 up_m50 upb_m50 dn_m50 dnb_m50 vss vss icp_m50 pbias vc vdd vss cp

* Offset -10 ps
Vr_m10 sr_m10 0 pulse(0 {vdd} {t0} {tr} {tr} {hw} {per})
Rr_m10 sr_m10 ref_m10 200
Vf_m10 sf_m10 0 pulse(0 {vdd} {t0+-10p} {tr} {tr} {hw} {per})
Rf_m10 sf_m10 fb_m10 200
Xpfd_m10 ref_m10 fb_m10 run up_m10 upb_m10 dn_m10 dnb_m10 vdd vss pfd
Iu_m10 vdd icp_m10 15u
Xcp_m10 up_m10 upb_m10 dn_m10 dnb_m10 vss vss icp_m10 pbias vc vdd vss cp

* Offset 0 ps
Vr_0 sr_0 0 pulse(0 {vdd} {t0} {tr} {tr} {hw} {per})
Rr_0 sr_0 ref_0 200
Vf_0 sf_0 0 pulse(0 {vdd} {t0+0p} {tr} {tr} {hw} {per})
Rf_0 sf_0 fb_0 200
Xpfd_0 ref_0 fb_0 run up_0 upb_0 dn_0 dnb_0 vdd vss pfd
Iu_0 vdd icp_0 15u
Xcp_0 up_0 upb_0 dn_0 dnb_0 vss vss icp_0 pbias vc vdd vss cp

* Offset 10 ps
Vr_p10 sr_p10 0 pulse(0 {vdd} {t0} {tr} {tr} {hw} {per})
Rr_p10 sr_p10 ref_p10 200
Vf_p10 sf_p10 0 pulse(0 {vdd} {t0+10p} {tr} {tr} {hw} {per})
Rf_p10 sf_p10 fb_p10 200
Xpfd_p10 ref_p10 fb_p10 run up_p10 upb_p10 dn_p10 dnb_p10 vdd vss pfd
Iu_p10 vdd icp_p10 15u
Xcp_p10 up_p10 upb_p10 dn_p10 dnb_p10 vss vss icp_p10 pbias vc vdd vss cp

* Offset 50 ps
Vr_p50 sr_p50 0 pulse(0 {vdd} {t0} {tr} {tr} {hw} {per})
Rr_p50 sr_p50 ref_p50 200
Vf_p50 sf_p50 0 pulse(0 {vdd} {t0+50p} {tr} {tr} {hw} {per})
Rf_p50 sf_p50 fb_p50 200
Xpfd_p50 ref_p50 fb_p50 run up_p50 upb_p50 dn_p50 dnb_p50 vdd vss pfd
Iu_p50 vdd icp_p50 15u
Xcp_p50 up_p50 upb_p50 dn_p50 dnb_p50 vss vss icp_p50 pbias vc vdd vss cp

* Offset 200 ps
Vr_p200 sr_p200 0 pulse(0 {vdd} {t0} {tr} {tr} {hw} {per})
Rr_p200 sr_p200 ref_p200 200
Vf_p200 sf_p200 0 pulse(0 {vdd} {t0+200p} {tr} {tr} {hw} {per})
Rf_p200 sf_p200 fb_p200 200
Xpfd_p200 ref_p200 fb_p200 run up_p200 upb_p200 dn_p200 dnb_p200 vdd vss pfd
Iu_p200 vdd icp_p200 15u
Xcp_p200 up_p200 upb_p200 dn_p200 dnb_p200 vss vss icp_p200 pbias vc vdd vss cp

* Start with fb 10 ns behind ref, like a precharged line
Vr_s sr_s 0 pulse(0 {vdd} {t0} {tr} {tr} {hw} {per})
Rr_s sr_s ref_s 200
Vf_s sf_s 0 pulse(0 {vdd} {t0+10n} {tr} {tr} {hw} {per})
Rf_s sf_s fb_s 200
Xpfd_s ref_s fb_s run up_s upb_s dn_s dnb_s vdd vss pfd
Iu_s vdd icp_s 15u
Xcp_s up_s upb_s dn_s dnb_s vss vss icp_s pbias vc vdd vss cp

.control
set noaskquit
option method=trap
tran 2p 23n
echo "progress: transient done"
let half = 0.5*maximum(v(vdd))

* Measure the second cycle
* The pump conducts UP while upb is low and DN while dn is high, so those two gates give the
* widths that the pump sees and the gain. The flop outputs give the reset pulse.
meas tran qu_m200 trig v(xpfd_m200.qup) val=$&half rise=1 td=19.5n targ v(xpfd_m200.qup) val=$&half fall=1 td=19.5n
meas tran qd_m200 trig v(xpfd_m200.qdn) val=$&half rise=1 td=19.5n targ v(xpfd_m200.qdn) val=$&half fall=1 td=19.5n
meas tran wu_m200 trig v(upb_m200) val=$&half fall=1 td=19.5n targ v(upb_m200) val=$&half rise=1 td=19.5n
meas tran wd_m200 trig v(dn_m200) val=$&half rise=1 td=19.5n targ v(dn_m200) val=$&half fall=1 td=19.5n
meas tran qu_m50 trig v(xpfd_m50.qup) val=$&half rise=1 td=19.5n targ v(xpfd_m50.qup) val=$&half fall=1 td=19.5n
meas tran qd_m50 trig v(xpfd_m50.qdn) val=$&half rise=1 td=19.5n targ v(xpfd_m50.qdn) val=$&half fall=1 td=19.5n
meas tran wu_m50 trig v(upb_m50) val=$&half fall=1 td=19.5n targ v(upb_m50) val=$&half rise=1 td=19.5n
meas tran wd_m50 trig v(dn_m50) val=$&half rise=1 td=19.5n targ v(dn_m50) val=$&half fall=1 td=19.5n
meas tran qu_m10 trig v(xpfd_m10.qup) val=$&half rise=1 td=19.5n targ v(xpfd_m10.qup) val=$&half fall=1 td=19.5n
meas tran qd_m10 trig v(xpfd_m10.qdn) val=$&half rise=1 td=19.5n targ v(xpfd_m10.qdn) val=$&half fall=1 td=19.5n
meas tran wu_m10 trig v(upb_m10) val=$&half fall=1 td=19.5n targ v(upb_m10) val=$&half rise=1 td=19.5n
meas tran wd_m10 trig v(dn_m10) val=$&half rise=1 td=19.5n targ v(dn_m10) val=$&half fall=1 td=19.5n
meas tran qu_0 trig v(xpfd_0.qup) val=$&half rise=1 td=19.5n targ v(xpfd_0.qup) val=$&half fall=1 td=19.5n
meas tran qd_0 trig v(xpfd_0.qdn) val=$&half rise=1 td=19.5n targ v(xpfd_0.qdn) val=$&half fall=1 td=19.5n
meas tran wu_0 trig v(upb_0) val=$&half fall=1 td=19.5n targ v(upb_0) val=$&half rise=1 td=19.5n
meas tran wd_0 trig v(dn_0) val=$&half rise=1 td=19.5n targ v(dn_0) val=$&half fall=1 td=19.5n
meas tran qu_p10 trig v(xpfd_p10.qup) val=$&half rise=1 td=19.5n targ v(xpfd_p10.qup) val=$&half fall=1 td=19.5n
meas tran qd_p10 trig v(xpfd_p10.qdn) val=$&half rise=1 td=19.5n targ v(xpfd_p10.qdn) val=$&half fall=1 td=19.5n
meas tran wu_p10 trig v(upb_p10) val=$&half fall=1 td=19.5n targ v(upb_p10) val=$&half rise=1 td=19.5n
meas tran wd_p10 trig v(dn_p10) val=$&half rise=1 td=19.5n targ v(dn_p10) val=$&half fall=1 td=19.5n
meas tran qu_p50 trig v(xpfd_p50.qup) val=$&half rise=1 td=19.5n targ v(xpfd_p50.qup) val=$&half fall=1 td=19.5n
meas tran qd_p50 trig v(xpfd_p50.qdn) val=$&half rise=1 td=19.5n targ v(xpfd_p50.qdn) val=$&half fall=1 td=19.5n
meas tran wu_p50 trig v(upb_p50) val=$&half fall=1 td=19.5n targ v(upb_p50) val=$&half rise=1 td=19.5n
meas tran wd_p50 trig v(dn_p50) val=$&half rise=1 td=19.5n targ v(dn_p50) val=$&half fall=1 td=19.5n
meas tran qu_p200 trig v(xpfd_p200.qup) val=$&half rise=1 td=19.5n targ v(xpfd_p200.qup) val=$&half fall=1 td=19.5n
meas tran qd_p200 trig v(xpfd_p200.qdn) val=$&half rise=1 td=19.5n targ v(xpfd_p200.qdn) val=$&half fall=1 td=19.5n
meas tran wu_p200 trig v(upb_p200) val=$&half fall=1 td=19.5n targ v(upb_p200) val=$&half rise=1 td=19.5n
meas tran wd_p200 trig v(dn_p200) val=$&half rise=1 td=19.5n targ v(dn_p200) val=$&half fall=1 td=19.5n

* Report reset pulse and transfer
let reset_up = qu_0*1e12
let reset_dn = qd_0*1e12
echo "reset_pulse_up_ps = $&reset_up"
echo "reset_pulse_dn_ps = $&reset_dn"
let gate_up = wu_0*1e12
let gate_dn = wd_0*1e12
echo "gate_on_up_ps = $&gate_up"
echo "gate_on_dn_ps = $&gate_dn"
let updn = (qu_m200 - qd_m200)*1e12
echo "updn_m200_ps = $&updn"
let updn = (wu_m200 - wd_m200)*1e12
echo "updn_gate_m200_ps = $&updn"
let updn = (qu_m50 - qd_m50)*1e12
echo "updn_m50_ps = $&updn"
let updn = (wu_m50 - wd_m50)*1e12
echo "updn_gate_m50_ps = $&updn"
let updn = (qu_m10 - qd_m10)*1e12
echo "updn_m10_ps = $&updn"
let updn = (wu_m10 - wd_m10)*1e12
echo "updn_gate_m10_ps = $&updn"
let updn = (qu_0 - qd_0)*1e12
echo "updn_0_ps = $&updn"
let updn = (wu_0 - wd_0)*1e12
echo "updn_gate_0_ps = $&updn"
let updn = (qu_p10 - qd_p10)*1e12
echo "updn_p10_ps = $&updn"
let updn = (wu_p10 - wd_p10)*1e12
echo "updn_gate_p10_ps = $&updn"
let updn = (qu_p50 - qd_p50)*1e12
echo "updn_p50_ps = $&updn"
let updn = (wu_p50 - wd_p50)*1e12
echo "updn_gate_p50_ps = $&updn"
let updn = (qu_p200 - qd_p200)*1e12
echo "updn_p200_ps = $&updn"
let updn = (wu_p200 - wd_p200)*1e12
echo "updn_gate_p200_ps = $&updn"
* Report the gain on each chord
* The gain is taken at the pump's gates, where the pump sees it: UP less DN width over the error.
let gain = ((wu_m50 - wd_m50) - (wu_m200 - wd_m200))/150p
echo "gain_m200_m50 = $&gain"
let gain = ((wu_m10 - wd_m10) - (wu_m50 - wd_m50))/40p
echo "gain_m50_m10 = $&gain"
let gain = ((wu_0 - wd_0) - (wu_m10 - wd_m10))/10p
echo "gain_m10_0 = $&gain"
let gain = ((wu_p10 - wd_p10) - (wu_0 - wd_0))/10p
echo "gain_0_p10 = $&gain"
let gain = ((wu_p50 - wd_p50) - (wu_p10 - wd_p10))/40p
echo "gain_p10_p50 = $&gain"
let gain = ((wu_p200 - wd_p200) - (wu_p50 - wd_p50))/150p
echo "gain_p50_p200 = $&gain"
let gain = ((wu_p10 - wd_p10) - (wu_m10 - wd_m10))/20p
echo "gain_10 = $&gain"
let gain = ((wu_p50 - wd_p50) - (wu_m50 - wd_m50))/100p
echo "gain_50 = $&gain"
let gain = ((wu_p200 - wd_p200) - (wu_m200 - wd_m200))/400p
echo "gain_200 = $&gain"

* Check the shot pulse
* ref edge 1 at 4 ns is swallowed, fb edge 1 at 14 ns sets DN, ref edge 2 at 20 ns resets.
meas tran upbmin1 min v(upb_s) from=2.5n to=13.9n
meas tran dnmax1 max v(dn_s) from=14n to=19.9n
meas tran dnmax0 max v(dn_s) from=2.5n to=13.9n
let shot_first_up = upbmin1 lt half
let shot_first_dn = (dnmax1 gt half) & (dnmax0 lt half)
echo "shot_first_up = $&shot_first_up"
echo "shot_first_dn = $&shot_first_dn"
meas tran wds trig v(dn_s) val=$&half rise=1 td=13.9n targ v(dn_s) val=$&half fall=1 td=13.9n
let shot_dn_ns = wds*1e9
echo "shot_dn_width_ns = $&shot_dn_ns"
.endc
.end
