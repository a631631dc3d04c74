Tekmel combiner skew bench
.include views.spice
.param period=16n cycles=3 first_edge=2n ramp=750p ib=25u max_step=10p
.csparam per={period}
.csparam count={cycles}
.csparam first={first_edge}
.csparam supply={vdd}
.option method=trap noopiter

vsupply vdd 0 {vdd}

* Bias the tap drivers at the cell current of a locked line
* The bias lines are held by 1 nF so that every tap gets the same edge. With the
* 20 pF of benches/delay_line.sp the drivers' kicks spread the firing taps by 2.7 ps
* and ck by 7.2 ps at tt, which is the line's effect and not the combiner's.
ibn vdd vbn {4*ib}
xbn vbn vbn 0 0 sg13_lv_nmos w=12u l=3u ng=4 m=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u ; four copies of the cell's starving NMOS at four times ib
cbn vbn 0 1n
ibp vbp 0 {4*ib}
xbp vbp vbp vdd vdd sg13_lv_pmos w=24u l=2u ng=4 m=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u ; four copies of the cell's starving PMOS at four times ib
cbp vbp vdd 1n

* Shape the edges of a locked line at 62.5 MHz
* Tap k is driven by a line cell whose input crosses 50 % at first_edge + k*period/16,
* so the taps fire a common cell delay later. Even taps rise, odd taps fall, and each
* source reaches its cell through 2 kohm with a 750 ps ramp.
vsrc0 src0 0 pulse({vdd} 0 {first_edge+0*period/16-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
rsrc0 src0 in0 2k
vsrc1 src1 0 pulse(0 {vdd} {first_edge+1*period/16-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
rsrc1 src1 in1 2k
vsrc2 src2 0 pulse({vdd} 0 {first_edge+2*period/16-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
rsrc2 src2 in2 2k
vsrc3 src3 0 pulse(0 {vdd} {first_edge+3*period/16-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
rsrc3 src3 in3 2k
vsrc4 src4 0 pulse({vdd} 0 {first_edge+4*period/16-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
rsrc4 src4 in4 2k
vsrc5 src5 0 pulse(0 {vdd} {first_edge+5*period/16-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
rsrc5 src5 in5 2k
vsrc6 src6 0 pulse({vdd} 0 {first_edge+6*period/16-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
rsrc6 src6 in6 2k
vsrc7 src7 0 pulse(0 {vdd} {first_edge+7*period/16-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
rsrc7 src7 in7 2k
vsrc8 src8 0 pulse({vdd} 0 {first_edge+8*period/16-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
rsrc8 src8 in8 2k
vsrc9 src9 0 pulse(0 {vdd} {first_edge+9*period/16-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
rsrc9 src9 in9 2k
vsrc10 src10 0 pulse({vdd} 0 {first_edge+10*period/16-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
rsrc10 src10 in10 2k
vsrc11 src11 0 pulse(0 {vdd} {first_edge+11*period/16-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
rsrc11 src11 in11 2k
vsrc12 src12 0 pulse({vdd} 0 {first_edge+12*period/16-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
rsrc12 src12 in12 2k
vsrc13 src13 0 pulse(0 {vdd} {first_edge+13*period/16-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
rsrc13 src13 in13 2k
vsrc14 src14 0 pulse({vdd} 0 {first_edge+14*period/16-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
rsrc14 src14 in14 2k
vsrc15 src15 0 pulse(0 {vdd} {first_edge+15*period/16-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
rsrc15 src15 in15 2k
vsrc16 src16 0 pulse({vdd} 0 {first_edge+16*period/16-ramp/2} {ramp} {ramp} {period/2-ramp} {period})
rsrc16 src16 in16 2k

* Drive every tap from a line cell, loaded as in the line
* Each tap carries the next cell, a PFD-sized input and the line's 18 um of tap wire.
xdrive0 in0 tap0 vbn vbp vdd 0 delay_cell
xnext0 tap0 next0 vbn vbp vdd 0 delay_cell
xpn0 pfd0 tap0 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; same as the PFD input NMOS
xpp0 pfd0 tap0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same as the PFD input PMOS
cw_tap0 tap0 0 3.6f
cw_next0 next0 0 3.6f
cw_pfd0 pfd0 0 0.2f
xdrive1 in1 tap1 vbn vbp vdd 0 delay_cell
xnext1 tap1 next1 vbn vbp vdd 0 delay_cell
xpn1 pfd1 tap1 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; same as the PFD input NMOS
xpp1 pfd1 tap1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same as the PFD input PMOS
cw_tap1 tap1 0 3.6f
cw_next1 next1 0 3.6f
cw_pfd1 pfd1 0 0.2f
xdrive2 in2 tap2 vbn vbp vdd 0 delay_cell
xnext2 tap2 next2 vbn vbp vdd 0 delay_cell
xpn2 pfd2 tap2 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; same as the PFD input NMOS
xpp2 pfd2 tap2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same as the PFD input PMOS
cw_tap2 tap2 0 3.6f
cw_next2 next2 0 3.6f
cw_pfd2 pfd2 0 0.2f
xdrive3 in3 tap3 vbn vbp vdd 0 delay_cell
xnext3 tap3 next3 vbn vbp vdd 0 delay_cell
xpn3 pfd3 tap3 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; same as the PFD input NMOS
xpp3 pfd3 tap3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same as the PFD input PMOS
cw_tap3 tap3 0 3.6f
cw_next3 next3 0 3.6f
cw_pfd3 pfd3 0 0.2f
xdrive4 in4 tap4 vbn vbp vdd 0 delay_cell
xnext4 tap4 next4 vbn vbp vdd 0 delay_cell
xpn4 pfd4 tap4 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; same as the PFD input NMOS
xpp4 pfd4 tap4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same as the PFD input PMOS
cw_tap4 tap4 0 3.6f
cw_next4 next4 0 3.6f
cw_pfd4 pfd4 0 0.2f
xdrive5 in5 tap5 vbn vbp vdd 0 delay_cell
xnext5 tap5 next5 vbn vbp vdd 0 delay_cell
xpn5 pfd5 tap5 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; same as the PFD input NMOS
xpp5 pfd5 tap5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same as the PFD input PMOS
cw_tap5 tap5 0 3.6f
cw_next5 next5 0 3.6f
cw_pfd5 pfd5 0 0.2f
xdrive6 in6 tap6 vbn vbp vdd 0 delay_cell
xnext6 tap6 next6 vbn vbp vdd 0 delay_cell
xpn6 pfd6 tap6 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; same as the PFD input NMOS
xpp6 pfd6 tap6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same as the PFD input PMOS
cw_tap6 tap6 0 3.6f
cw_next6 next6 0 3.6f
cw_pfd6 pfd6 0 0.2f
xdrive7 in7 tap7 vbn vbp vdd 0 delay_cell
xnext7 tap7 next7 vbn vbp vdd 0 delay_cell
xpn7 pfd7 tap7 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; same as the PFD input NMOS
xpp7 pfd7 tap7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same as the PFD input PMOS
cw_tap7 tap7 0 3.6f
cw_next7 next7 0 3.6f
cw_pfd7 pfd7 0 0.2f
xdrive8 in8 tap8 vbn vbp vdd 0 delay_cell
xnext8 tap8 next8 vbn vbp vdd 0 delay_cell
xpn8 pfd8 tap8 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; same as the PFD input NMOS
xpp8 pfd8 tap8 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same as the PFD input PMOS
cw_tap8 tap8 0 3.6f
cw_next8 next8 0 3.6f
cw_pfd8 pfd8 0 0.2f
xdrive9 in9 tap9 vbn vbp vdd 0 delay_cell
xnext9 tap9 next9 vbn vbp vdd 0 delay_cell
xpn9 pfd9 tap9 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; same as the PFD input NMOS
xpp9 pfd9 tap9 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same as the PFD input PMOS
cw_tap9 tap9 0 3.6f
cw_next9 next9 0 3.6f
cw_pfd9 pfd9 0 0.2f
xdrive10 in10 tap10 vbn vbp vdd 0 delay_cell
xnext10 tap10 next10 vbn vbp vdd 0 delay_cell
xpn10 pfd10 tap10 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; same as the PFD input NMOS
xpp10 pfd10 tap10 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same as the PFD input PMOS
cw_tap10 tap10 0 3.6f
cw_next10 next10 0 3.6f
cw_pfd10 pfd10 0 0.2f
xdrive11 in11 tap11 vbn vbp vdd 0 delay_cell
xnext11 tap11 next11 vbn vbp vdd 0 delay_cell
xpn11 pfd11 tap11 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; same as the PFD input NMOS
xpp11 pfd11 tap11 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same as the PFD input PMOS
cw_tap11 tap11 0 3.6f
cw_next11 next11 0 3.6f
cw_pfd11 pfd11 0 0.2f
xdrive12 in12 tap12 vbn vbp vdd 0 delay_cell
xnext12 tap12 next12 vbn vbp vdd 0 delay_cell
xpn12 pfd12 tap12 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; same as the PFD input NMOS
xpp12 pfd12 tap12 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same as the PFD input PMOS
cw_tap12 tap12 0 3.6f
cw_next12 next12 0 3.6f
cw_pfd12 pfd12 0 0.2f
xdrive13 in13 tap13 vbn vbp vdd 0 delay_cell
xnext13 tap13 next13 vbn vbp vdd 0 delay_cell
xpn13 pfd13 tap13 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; same as the PFD input NMOS
xpp13 pfd13 tap13 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same as the PFD input PMOS
cw_tap13 tap13 0 3.6f
cw_next13 next13 0 3.6f
cw_pfd13 pfd13 0 0.2f
xdrive14 in14 tap14 vbn vbp vdd 0 delay_cell
xnext14 tap14 next14 vbn vbp vdd 0 delay_cell
xpn14 pfd14 tap14 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; same as the PFD input NMOS
xpp14 pfd14 tap14 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same as the PFD input PMOS
cw_tap14 tap14 0 3.6f
cw_next14 next14 0 3.6f
cw_pfd14 pfd14 0 0.2f
xdrive15 in15 tap15 vbn vbp vdd 0 delay_cell
xnext15 tap15 next15 vbn vbp vdd 0 delay_cell
xpn15 pfd15 tap15 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; same as the PFD input NMOS
xpp15 pfd15 tap15 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same as the PFD input PMOS
cw_tap15 tap15 0 3.6f
cw_next15 next15 0 3.6f
cw_pfd15 pfd15 0 0.2f
xdrive16 in16 tap16 vbn vbp vdd 0 delay_cell
xnext16 tap16 next16 vbn vbp vdd 0 delay_cell
xpn16 pfd16 tap16 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; same as the PFD input NMOS
xpp16 pfd16 tap16 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; same as the PFD input PMOS
cw_tap16 tap16 0 3.6f
cw_next16 next16 0 3.6f
cw_pfd16 pfd16 0 0.2f

* Place the combiner under test
xcomb tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 ck vdd 0 combiner

* Load ck with the enabled output buffer and the spine
vfclk_en fclk_en_drv 0 {vdd}
rfclk_en fclk_en_drv fclk_en 2k
cfclk_en fclk_en 0 2f
vpre pre_drv 0 0
rpre pre_drv pre 2k
cpre pre 0 2f
vbias_en bias_en_drv 0 {vdd}
rbias_en bias_en_drv bias_en 2k
cbias_en bias_en 0 2f
xbuf ck fclk_en pre bias_en fclk fmon vdd 0 outbuf
cnear fclk 0 1p
rspine fclk far 50
cfar far 0 1p
cfmon fmon 0 5f

.save v(ck) v(tap0) v(tap2) v(tap4) v(tap6) v(tap8) v(tap10) v(tap12) v(tap14) v(tap16)
.tran {max_step} {first_edge+(cycles+0.25)*period} 0 {max_step}

.control
run
let half = supply/2
set half = "$&half"

* Time the eight rising edges of ck in the last cycle
let start = first + (count - 1)*per
meas tran t_tap0 when v(tap0)=$half rise=1 from=$&start
let ok = t_tap0 > start
let previous = t_tap0
foreach j 0 1 2 3 4 5 6 7
  let t_ck = 0
  meas tran t_ck when v(ck)=$half rise=1 from=$&previous
  if t_ck > previous
    echo "ck_rise_$j = $&t_ck"
    let previous = t_ck
  else
    let ok = 0
  end
end
if ok = 0
  echo "ck edge timing failed"
end
echo "tap0_rise = $&t_tap0"

* Keep the traces for the bench script
write combiner_skew.raw
.endc
.end
