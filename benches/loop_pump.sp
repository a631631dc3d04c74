Tekmel pump currents against vc at the gain code, and the calibration sink at the calibration code
.include views.spice
.include loop_pump_params.spice

vsupply vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
xbias bias_en nbias pbias vdd 0 bias
vvc vc 0 {0.4*vdd}

* Gain code bits, at the code and at the calibration code
vg3 g3 0 {gain3}
vg2 g2 0 {gain2}
vg1 g1 0 {gain1}
vg0 g0 0 {gain0}
vc3 c3 0 {cal_gain3}
vc2 c2 0 {cal_gain2}
vc1 c1 0 {cal_gain1}
vc0 c0 0 {cal_gain0}

* UP on at the code, with the VIC's Icp branch read on its way to the pump
vsense_up vc_up vc 0
xvic_up vc 0 0 g3 g2 g1 g0 nbias vbn_up vbp_up icp_up vdd 0 vic
vbranch_code icp_up icp_up_pump 0
xcp_up vdd 0 0 vdd 0 0 icp_up_pump pbias vc_up vdd 0 cp

* DN on at the code
vsense_dn vc vc_dn 0
xvic_dn vc 0 0 g3 g2 g1 g0 nbias vbn_dn vbp_dn icp_dn vdd 0 vic
xcp_dn 0 vdd vdd 0 0 0 icp_dn pbias vc_dn vdd 0 cp

* Calibration sink alone at the calibration code, and its Icp branch
vsense_cal vc vc_cal 0
xvic_cal vc 0 0 c3 c2 c1 c0 nbias vbn_cal vbp_cal icp_cal vdd 0 vic
vbranch_cal icp_cal icp_cal_pump 0
xcp_cal 0 vdd 0 vdd 0 vdd icp_cal_pump pbias vc_cal vdd 0 cp

.dc vvc 0 {vdd} {vdd/48}

.control
set width=250
set nobreak
run
print i(vsense_up) i(vsense_dn) i(vsense_cal) i(vbranch_code) i(vbranch_cal) > pump.txt
.endc
.end
