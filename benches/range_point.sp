Tekmel range point, VIC and line with the combiner's load at one band and vc

* Corner, views and the point's parameters
* range_point.spice holds the model and cell includes, the supply, the band's trim
* levels, vc, the times of the reference's edges, the time step and the stop time.
.include range_point.spice
.option method=trap noopiter

* Find the operating point by gmin stepping, then by source stepping. In bands 0
* and 1 at low vc at fast both gmin steppings failed first, which took 34 s of CPU
* before source stepping found the point in 8 s. With the 8 um starving NMOS
* source stepping alone failed at band 2 and 0 V at tt, where gmin stepping found
* the point in 9 s.

* Solve with KLU, which took 9 % less CPU on a timed run at VDD and moved the
* delay by 2 fs.
.option klu

* Supply and held controls
vsupply vdd 0 {vdd}
vbias bias_en 0 {vdd}
vtrim1 trim1 0 {trim1}
vtrim0 trim0 0 {trim0}
vgain3 gain3 0 {gain3}
vgain2 gain2 0 {gain2}
vgain1 gain1 0 {gain1}
vgain0 gain0 0 {gain0}

* Reference, high at first, then three low phases from each fall to the next rise
vsource src 0 pwl(0 {vdd} {fall1} {vdd} {fall1 + edge} 0 {rise1} 0 {rise1 + edge} {vdd}
+ {fall2} {vdd} {fall2 + edge} 0 {rise2} 0 {rise2 + edge} {vdd}
+ {fall3} {vdd} {fall3 + edge} 0 {rise3} 0 {rise3 + edge} {vdd})
rsource src ref 100

* Hold vc through 10 ohm, as the loop bench's delay points do
vvc vc_hold 0 {vc}
rhold vc_hold vc 10

* Bias, VIC and line
xbias bias_en nbias pbias vdd 0 bias
xvic vc trim1 trim0 gain3 gain2 gain1 gain0 nbias vbn vbp icp_ref vdd 0 vic
xline ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 tap16 vbn vbp vdd 0 delay_line

* Load icp_ref with the pump's reference diode
* The VIC's Icp copy sees the same drain voltage as in the core, so its share of
* the mirror gates' load matches.
xicp icp_ref icp_ref 0 0 sg13_lv_nmos w=5u l=1u m=4 ad=1.7p as=1.7p pd=10.68u ps=10.68u
cw_icp icp_ref 0 8f

* Combiner, with the output buffer's input inverter as the load on ck
* The inverter is the buffer's own, and ckb carries the 25 fF of gates and wire
* that the buffer hangs on it.
xcomb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12
+ tap13 tap14 tap15 tap16 ck vdd 0 combiner
cw_ck ck 0 6f
xckn ckb ck 0 0 sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xckp ckb ck vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
cckb ckb 0 25f

* Load tap 0 and tap 16 with the PFD's input inverters and their next stage
* The inverters are the PFD's own sizes, the tap load that the line's other
* taps copy. Each drives the PFD's clock inverter, as in the PFD.
xrefn refb tap0 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrefp refb tap0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xfbn fbb tap16 0 0 sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xfbp fbb tap16 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrefcn refc refb 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrefcp refc refb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xfbcn fbc fbb 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xfbcp fbc fbb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
cw_refb refb 0 0.6f
cw_fbb fbb 0 0.6f
cw_refc refc 0 2.4f
cw_fbc fbc 0 2.4f

* Run to the stop time that the count of timed edges needs
* A single edge stops as soon as it reaches tap 16, so that a quiet run never
* idles to a stop time set for the slowest band.
.csparam tstep={tstep}
.csparam tstop={tstop}
.csparam single={single}
.csparam half={vdd/2}
.control
set filetype=binary
save v(tap0) v(tap16)
if single > 0
  stop when v(tap16) > $&half
end
tran $&tstep $&tstop 0 $&tstep
write range_point.raw
.endc
.end
