Tekmel pump currents and calibration sink against vc, DC
* Each pump takes its icp_ref from its own VIC at the calibration code, as in
* the core. One pump sources with UP on, one sinks with DN on, and one has both
* off and gcal high. model_pump.inc holds the supply and the sweep, written by
* python3 -m tekmel.model_bench.
.include header.spice
.include cells.spice
.include model_pump.inc
.option noopiter

vsupply vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
xbias bias_en nbias pbias vdd 0 bias
vvc vc 0 0
vgain3 gain3 0 {vdd}
vgain2 gain2 0 0
vgain1 gain1 0 0
vgain0 gain0 0 0

* UP on
vsense_up vc_up vc 0
xvic_up vc 0 0 gain3 gain2 gain1 gain0 nbias vbn_up vbp_up icp_up vdd 0 vic
xcp_up vdd 0 0 vdd 0 0 icp_up pbias vc_up vdd 0 cp

* DN on
vsense_dn vc vc_dn 0
xvic_dn vc 0 0 gain3 gain2 gain1 gain0 nbias vbn_dn vbp_dn icp_dn vdd 0 vic
xcp_dn 0 vdd vdd 0 0 0 icp_dn pbias vc_dn vdd 0 cp

* Calibration sink alone
vsense_cal vc vc_cal 0
xvic_cal vc 0 0 gain3 gain2 gain1 gain0 nbias vbn_cal vbp_cal icp_cal vdd 0 vic
xcp_cal 0 vdd 0 vdd 0 vdd icp_cal pbias vc_cal vdd 0 cp

.control
dc vvc 0 $&vdd_v $&vc_step
print i(vsense_up) i(vsense_dn) i(vsense_cal) > pump.txt
rusage time
.endc
.end
