* Tekmel phase-frequency detector

* Floorplan, about 26 um x 14 um
*   row 1  input inverters, then ref side (UP flop, arm flop) and fb side (DN flop, arm copy)
*   row 2  reset gate and its two line drivers, centred between the two sides
*   row 3  output drivers, up pair left, dn pair right, pins on the bottom edge
*   clocks 12 um each, reset net 18 um to all four flops, outputs 8 um to pins

.subckt pfd_half clk rst rstb q qr y vdd vss

* Precharge stage
Xp1 a rst vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ series pair precharges x while clk is low
Xp2 x clk a vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ series pair precharges x while clk is low
Xn1 x rst vss vss sg13_lv_nmos w=1.3u l=0.13u ad=0.442p as=0.442p pd=3.28u ps=3.28u $ discharges x before the reset is released

* Evaluate stage
* The active-low reset pulls y up and opens the pull-down stack, so y is high before x is
* discharged and before the reset is released.
Xp3 y x vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ holds y high once x is discharged
Xpr y rstb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ restores y behind the pulse
Xn4 y rstb b vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ opens the pull-down at reset, on top so the stack nodes below do not load y
Xn2 b clk c vss sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u $ three-high pull-down, wide so y settles well inside the pulse
Xn3 c x vss vss sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u $ three-high pull-down, wide so y settles well inside the pulse

* Keep x and y static
* Both nodes float for up to one reference period and an off device leaks about 0.2 to 0.4 nA at 125 C, so weak
* keepers hold them. The pull-ups and pull-downs above overpower them.
Xixn xb x vss vss sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u $ keeper sense inverter
Xixp xb x vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ keeper sense inverter
Xkxp x xb vdd vdd sg13_lv_pmos w=0.15u l=0.8u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, long channel
Xkxn x xb vss vss sg13_lv_nmos w=0.15u l=0.8u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, long channel
Xkyp y q vdd vdd sg13_lv_pmos w=0.15u l=0.8u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, long channel
Xkyn y q vss vss sg13_lv_nmos w=0.15u l=0.8u ad=0.051p as=0.051p pd=0.98u ps=0.98u $ weak keeper, long channel

* Outputs
* The reset pulls q low in one stage, overpowering the set inverter for the stage that y takes to
* rise, so the pulse ends while y, x and the pull-down stack are restored behind it. The reset
* gate has its own inverter off y, so its switching does not kick the output that times the pump.
Xqp q y vdd vdd sg13_lv_pmos w=2.4u l=0.13u ad=0.816p as=0.816p pd=5.48u ps=5.48u $ sets q, gives way to Xqr at reset
Xqn q y vss vss sg13_lv_nmos w=1.2u l=0.13u ad=0.408p as=0.408p pd=3.08u ps=3.08u $ holds q low between pulses
Xqr q rst vss vss sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ ends the pulse against Xqp until y is restored, sized for the reset pulse
Xirn qr y vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the reset gate only
Xirp qr y vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the reset gate only

* Wires
Cw_a a vss 0.4f
Cw_x x vss 0.8f
Cw_b b vss 0.4f
Cw_c c vss 0.4f
Cw_xb xb vss 0.6f
Cw_q q vss 1.6f
Cw_qr qr vss 0.8f
.ends pfd_half

.subckt pfd_drive_up q out outb vdd vss

* Split q into true and complement
* The true copy passes an always-on transmission gate sized so that its rise plus fall delay
* equals the inverter's, so the set and the reset edge reach each steering pair alike.
Xian qb q vss vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u $ complement, one stage
Xiap qb q vdd vdd sg13_lv_pmos w=1.4u l=0.13u ad=0.476p as=0.476p pd=3.48u ps=3.48u $ complement, one stage
Xtgn qt vdd q vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ always on, matched to the inverter in a width sweep
Xtgp qt vss q vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ always on, matched to the inverter in a width sweep

* Drive the PMOS steering gates
* Each gate falls fast and rises slowly, so at every change the switch that closes conducts
* before the one that opens lets go. With mid-rail crossings both switches were off for a moment,
* np swung and about 1 fC a cycle went into vc. The strong to weak ratio was set from the net charge at lock over corners.
Xion out qb vss vss sg13_lv_nmos w=1.05u l=0.13u ad=0.357p as=0.357p pd=2.78u ps=2.78u $ strong pull-down closes a switch in about 40 ps
Xiop out qb vdd vdd sg13_lv_pmos w=0.53u l=0.13u ad=0.1802p as=0.1802p pd=1.74u ps=1.74u $ weak pull-up opens it after the other side closed
Xiobn outb qt vss vss sg13_lv_nmos w=1.05u l=0.13u ad=0.357p as=0.357p pd=2.78u ps=2.78u $ strong pull-down closes a switch in about 40 ps
Xiobp outb qt vdd vdd sg13_lv_pmos w=0.53u l=0.13u ad=0.1802p as=0.1802p pd=1.74u ps=1.74u $ weak pull-up opens it after the other side closed

* Wires
Cw_qb qb vss 0.6f
Cw_qt qt vss 0.6f
.ends pfd_drive_up

.subckt pfd_drive_dn q out outb vdd vss

* Split q into true and complement
* The true copy passes an always-on transmission gate sized so that its rise plus fall delay
* equals the inverter's, so the set and the reset edge reach each steering pair alike.
Xian qb q vss vss sg13_lv_nmos w=0.7u l=0.13u ad=0.238p as=0.238p pd=2.08u ps=2.08u $ complement, one stage
Xiap qb q vdd vdd sg13_lv_pmos w=1.4u l=0.13u ad=0.476p as=0.476p pd=3.48u ps=3.48u $ complement, one stage
Xtgn qt vdd q vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ always on, matched to the inverter in a width sweep
Xtgp qt vss q vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ always on, matched to the inverter in a width sweep

* Drive the NMOS steering gates
* The mirror image of the UP side, each gate rises fast and falls slowly, so nd never floats.
* The DN gate's own pull-down is the exception. A slow fall of dn spread the net charge at lock
* from -171 aC at slow to -40 aC at fast, so that fall is now nearly as fast as the rise.
Xion out qb vss vss sg13_lv_nmos w=1.25u l=0.13u ad=0.425p as=0.425p pd=3.18u ps=3.18u $ opens the DN switch, 1.25 um balances the net charge at lock over tt, slow and fast
Xiop out qb vdd vdd sg13_lv_pmos w=2.1u l=0.13u ad=0.714p as=0.714p pd=4.88u ps=4.88u $ strong pull-up closes a switch in about 40 ps
Xiobn outb qt vss vss sg13_lv_nmos w=0.38u l=0.13u ad=0.1292p as=0.1292p pd=1.44u ps=1.44u $ weak pull-down opens a switch after the other side closed
Xiobp outb qt vdd vdd sg13_lv_pmos w=2.1u l=0.13u ad=0.714p as=0.714p pd=4.88u ps=4.88u $ strong pull-up closes a switch in about 40 ps

* Wires
Cw_qb qb vss 0.6f
Cw_qt qt vss 0.6f
.ends pfd_drive_dn

.subckt pfd ref fb run up upb dn dnb vdd vss

* Input inverters
* Each tap sees exactly this one inverter, the same one the delay line hangs on every tap.
Xirefn refb ref vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ tap load fixed by the delay line
Xirefp refb ref vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ tap load fixed by the delay line
Xifbn fbb fb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ tap load fixed by the delay line
Xifbp fbb fb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ tap load fixed by the delay line

* Sharpen the clocks
* Both clock nets run the same length past the same gates, so ref and fb reach their flops alike.
Xircn refc refb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives two flop clocks, 40 ps edge
Xircp refc refb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives two flop clocks, 40 ps edge
Xifcn fbc fbb vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives two flop clocks, same as the ref side
Xifcp fbc fbb vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives two flop clocks, same as the ref side
* Load fbc with a copy of the arm flop
* The copy shares runb, so after the first fb edge it sits in the same state as the arm flop and
* its clock gates present the same bias dependent capacitance to fbc as the arm flop to refc.
Xdummy fbc runb run qdummy qrdummy ydummy vdd vss pfd_half

* Arm on the first ref edge after run
Xirunn runb run vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ clears the arm flop as soon as run falls
Xirunp runb run vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ clears the arm flop as soon as run falls
Xarm refc runb run armed qrarm yarm vdd vss pfd_half

* Form the reset
* The reset is taken from the flops' own reset inverters, not from y, so the later flop has
* finished its set before the reset reaches it.
Xrn1 rsw qrup rn vss sg13_lv_nmos w=1.65u l=0.13u ad=0.561p as=0.561p pd=3.98u ps=3.98u $ series pair, 1.65 um centres the reset pulse within 100 to 200 ps over corners
Xrn2 rn qrdn vss vss sg13_lv_nmos w=1.65u l=0.13u ad=0.561p as=0.561p pd=3.98u ps=3.98u $ series pair, 1.65 um centres the reset pulse within 100 to 200 ps over corners
Xrn3 rsw yarm vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds the reset while disarmed
Xrp1 rsw qrup rp vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ either flop clear ends the reset
Xrp2 rsw qrdn rp vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ either flop clear ends the reset
Xrp3 rp yarm vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ releases the reset once armed

* Drive the reset lines
* rst ends both pulses and discharges x. rstb follows a stage later, which is early enough to
* restore y before the release, and it is held by an inverter so the falling y nodes cannot
* kick it.
Xrin rst rsw vss vss sg13_lv_nmos w=2.5u l=0.13u ad=0.85p as=0.85p pd=5.68u ps=5.68u $ drives both q pull-downs and x discharges
Xrip rst rsw vdd vdd sg13_lv_pmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u $ drives both q pull-downs and x discharges
Xrbn rstb rst vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ drives the y pull-ups and stack tops
Xrbp rstb rst vdd vdd sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ drives the y pull-ups and stack tops

* Flops
Xup refc rst rstb qup qrup yup vdd vss pfd_half
Xdn fbc rst rstb qdn qrdn ydn vdd vss pfd_half

* Outputs
Xdup qup up upb vdd vss pfd_drive_up
Xddn qdn dn dnb vdd vss pfd_drive_dn

* Wires
Cw_refb refb vss 0.6f
Cw_fbb fbb vss 0.6f
Cw_refc refc vss 2.4f
Cw_fbc fbc vss 2.4f
Cw_qdummy qdummy vss 1.6f
Cw_qrdummy qrdummy vss 0.4f
Cw_qrarm qrarm vss 0.4f
Cw_qrup qrup vss 1.2f
Cw_qrdn qrdn vss 1.2f
Cw_ydummy ydummy vss 0.4f
Cw_runb runb vss 1.2f
Cw_armed armed vss 1.6f
Cw_yup yup vss 1.2f
Cw_ydn ydn vss 1.2f
Cw_yarm yarm vss 0.4f
Cw_rsw rsw vss 0.4f
Cw_rstb rstb vss 3.6f
Cw_rn rn vss 0.2f
Cw_rp rp vss 0.4f
Cw_rst rst vss 3.6f
Cw_up up vss 1.6f
Cw_upb upb vss 1.6f
Cw_dn dn vss 1.6f
Cw_dnb dnb vss 1.6f
.ends pfd
