Tekmel pump current at every gain code, DC
* Each pump takes its icp_ref from its own VIC, as in the core, one with UP on
* and one with DN on, and vc sits at the window centre. model_gain.inc holds the
* supply and the centre, written by python3 -m tekmel.model_bench.
.include header.spice
.include cells.spice
.include model_gain.inc
.option noopiter

vsupply vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
xbias bias_en nbias pbias vdd 0 bias
vvc vc 0 {vc_centre}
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

.control
* Step the two high bits between sweeps of the two low ones, so that each code
* starts from its neighbour's operating point
foreach high 0 1 2 3
  let b3 = floor($high/2)*vdd_v
  let b2 = ($high - 2*floor($high/2))*vdd_v
  alter vgain3 dc = $&b3
  alter vgain2 dc = $&b2
  dc vgain1 0 $&vdd_v $&vdd_v vgain0 0 $&vdd_v $&vdd_v
  print i(vsense_up) i(vsense_dn) > gain_h{$high}.txt
end
rusage time
.endc
.end
