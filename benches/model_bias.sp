Tekmel starving bias against vc in every band, DC
* The VIC drives a resting line and feeds the idle pump from icp_ref. The sweep
* gives vbn and vbp of each band and the pump reference current, so that the
* model bench can place its few delay levels on the bias curve. model_bias.inc
* holds the supply and the sweep, written by python3 -m tekmel.model_bench.
.include header.spice
.include cells.spice
.include model_bias.inc
.option noopiter

vsupply vdd 0 {vdd}
vbias_en bias_en 0 {vdd}
xbias bias_en nbias pbias vdd 0 bias
vvc vc 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
vgain3 gain3 0 {vdd}
vgain2 gain2 0 0
vgain1 gain1 0 0
vgain0 gain0 0 0
xvic vc trim1 trim0 gain3 gain2 gain1 gain0 nbias vbn vbp icp_ref vdd 0 vic
vsense icp_ref icp_in 0
xcp 0 vdd 0 vdd 0 0 icp_in pbias vc vdd 0 cp
xline vdd tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13
+ tap14 tap15 tap16 vbn vbp vdd 0 delay_line

.control
foreach band 0 1 2 3
  let high = floor($band/2)*vdd_v
  let low = ($band - 2*floor($band/2))*vdd_v
  alter vtrim1 dc = $&high
  alter vtrim0 dc = $&low
  dc vvc 0 $&vdd_v $&vc_step
  print v(vbn) v(vbp) i(vsense) > bias_b{$band}.txt
end
rusage time
.endc
.end
