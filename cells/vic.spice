* Voltage-to-current converter with band trim and bias-line drivers

* Floorplan
* Left: the rppd ladder, the two driver dividers and the resistors R_u and R_f,
* five strips each, meandered in a 60 x 40 um block, with the mid-ladder and
* reference capacitors below it. Middle: three op-amps side by side, 30 x 20 um,
* each with its 2 pF output capacitor. Right: the PMOS mirror array (masters,
* the sixteen gain-code Icp copies, sum copies and the vbn band legs), 40 x 50
* um, the NMOS sum diode and the vbp band legs, 30 x 20 um, with the gate
* switches and the band and gain decodes beside them. The two line drivers sit
* at the line end, one at each strap, 40 x 30 um each.
* Wires: vbn and vbp 20 um each up to the line. gate_l, gate_f and icp_ref run
* along the mirror array, 40 um each, nsum along the NMOS legs, 30 um. dn and
* dp run 60 um from the legs to the drivers. Op-amp internal nets 5 um, ladder
* and branch nodes 10 um, leg gates and decode nodes 6 um.

.subckt vic vc trim1 trim0 gain3 gain2 gain1 gain0 nbias vbn vbp icp_ref vdd vss

* ladder for V0
xrl1 vdd lad3 vss rppd w=0.5u l=48u
* four equal segments of 24.5 kohm put V0 at 0.25 VDD, 12 uA
xrl2 lad3 mid vss rppd w=0.5u l=48u
* ladder segment
xrl3 mid v0 vss rppd w=0.5u l=48u
xrl4 v0 vss vss rppd w=0.5u l=48u
xcmid mid vss cap_cmim w=26u l=26u
* 1 pF

* One reference at 0.5 VDD for each driver
* A driver whose line has railed at vc = VDD passes the master's shortfall through
* R_D into its reference. Each R_D has its own divider, so V0 does not lift
* during precharge.
xrn1 vdd vref_n vss rppd w=0.5u l=96u m=5
* Two 9.8 kohm segments, 61 uA. The 4.9 kohm source stands to R_D as the
* shared vref's 24.5 kohm did to the 10 kohm R_D. A softer reference
* takes the master's current away from R_D into the drains' output resistance
* and cost 7 to 10 dB of the driver's loop gain.
xrn2 vref_n vss vss rppd w=0.5u l=96u m=5
* divider segment
xcrn vref_n vss cap_cmim w=58u l=58u
* 5 pF holds vref_n against the driver's transient currents through R_D
xrp1 vdd vref_p vss rppd w=0.5u l=96u m=5
* as vref_n
xrp2 vref_p vss vss rppd w=0.5u l=96u m=5
* divider segment
xcrp vref_p vss cap_cmim w=58u l=58u
* 5 pF

* op-amp tail bias
xbn pb nbias vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* bias convention device, 5 uA
xbp pb pb vdd vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* pbias geometry, so each w=4u l=2u copy carries 5 uA

* branch L forces the larger of vc and V0 across R_u
xml sl gate_l vdd vdd sg13_lv_pmos w=2u l=0.26u m=10 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* ten 2u/0.26u units, VSG near 0.55 V at 140 uA. Two units set the random
* jitter, and five times their current cuts the relative noise by the root of 5.
xru sl vss vss rppd w=1u l=75.4u m=5
* R_u 3.9 kohm, five 19.4 kohm strips

* branch F adds the rest of the floor current
xmf sf gate_f vdd vdd sg13_lv_pmos w=2u l=0.26u m=10 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* ten 2u/0.26u units
xrf sf vss vss rppd w=0.5u l=213u m=5
* R_f = 5.66 R_u, so that V0/R_u + V0/R_f = I_f = 1.4 (V_hi - V0) / R_u, 90 uA at tt

* op-amps
xoal comp_l vc sl pb vdd vss vic_opamp
xoa0 comp_0 v0 sl pb vdd vss vic_opamp
xoaf comp_f v0 sf pb vdd vss vic_opamp

* Turn the op-amp outputs into mirror-gate currents
* Two transconductors share the master diode of ML, so whichever op-amp asks
* for more current holds sl, at vc above V0 and at V0 below it. The other runs
* into its rail and turns its transconductor off. One resistor and no sink node
* make the knee, so there is no second loop on R_u to fight loop L. The master
* gates are diode nodes, fast at any current, which an OTA output or a PMOS
* follower could not be at the 0.55 V of VSG that 28 uA needs.
xtl gate_l comp_l vss vss sg13_lv_nmos w=2u l=0.5u m=10 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* VGS near the OTA load's at 14 uA a unit, so the OTA output sits at its balance point
xt0 gate_l comp_0 vss vss sg13_lv_nmos w=2u l=0.5u m=10 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* as xtl
xdl gate_l gate_l vdd vdd sg13_lv_pmos w=2u l=0.26u m=10 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* master diode, the same units as ML
xtf gate_f comp_f vss vss sg13_lv_nmos w=1u l=2u m=5 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* VGS near the OTA load's at 2.7 uA a unit
xdf gate_f gate_f vdd vdd sg13_lv_pmos w=2u l=0.26u m=10 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* master diode, the same units as MF

* Compensate at the first-stage outputs
* Each capacitor sets the dominant pole of its loop at a node that carries no
* signal current, so the loop has no doublet. Miller capacitors to the resistor
* nodes make one near 6 MHz and overshoot I_u by 63 %.
xccl comp_l vss cap_cmim w=36.8u l=36.8u
* 2 pF against the op-amp's doubled gm, loop L near 60 MHz; half of that
* capacitance overshot a small step by 46 %
xcc0 comp_0 vss cap_cmim w=36.8u l=36.8u
* 2 pF
xccf comp_f vss cap_cmim w=36.8u l=36.8u
* 2 pF, branch F is static

* Icp copies, one per gain code
* Exactly one copy conducts, so each code's ratio rests on one width and no
* sum of small copies. The copies' gates are switched, so an unused copy
* carries no current and hangs no gate on gate_l and gate_f. The widths were
* sweep-tuned at tt, slow and fast to take out the narrow-width and drain
* voltage errors (up to 1.8 %) of the plain 1.1^(g - 8) widths. Code 8 is
* k = 0.162 of I_u, so that code 10 gives beta 0.245 at tt and 62.5 MHz with
* G = 1, 35.5 ns/V and 3.48 pF on vc.
xdecg3 gain3 gain2 gsh0 gsh1 gsh2 gsh3 gbh0 gbh1 gbh2 gbh3 vdd vss vic_decode
xdecg1 gain1 gain0 gsl0 gsl1 gsl2 gsl3 gbl0 gbl1 gbl2 gbl3 vdd vss vic_decode
xg0 icp_ref gbh0 gbl0 gate_l gate_f vdd vss vic_gain_copy width=1.446u fingers=1
* 0.4665 of code 8
xg1 icp_ref gbh0 gbl1 gate_l gate_f vdd vss vic_gain_copy width=1.597u fingers=1
* 0.5132 of code 8
xg2 icp_ref gbh0 gbl2 gate_l gate_f vdd vss vic_gain_copy width=1.764u fingers=1
* 0.5645 of code 8
xg3 icp_ref gbh0 gbl3 gate_l gate_f vdd vss vic_gain_copy width=1.950u fingers=1
* 0.6209 of code 8
xg4 icp_ref gbh1 gbl0 gate_l gate_f vdd vss vic_gain_copy width=2.156u fingers=1
* 0.6830 of code 8
xg5 icp_ref gbh1 gbl1 gate_l gate_f vdd vss vic_gain_copy width=1.159u fingers=2
* 0.7513 of code 8
xg6 icp_ref gbh1 gbl2 gate_l gate_f vdd vss vic_gain_copy width=1.280u fingers=2
* 0.8264 of code 8
xg7 icp_ref gbh1 gbl3 gate_l gate_f vdd vss vic_gain_copy width=1.414u fingers=2
* 0.9091 of code 8
xg8 icp_ref gbh2 gbl0 gate_l gate_f vdd vss vic_gain_copy width=1.562u fingers=2
* 1.0000 of code 8
xg9 icp_ref gbh2 gbl1 gate_l gate_f vdd vss vic_gain_copy width=1.727u fingers=2
* 1.1000 of code 8
xg10 icp_ref gbh2 gbl2 gate_l gate_f vdd vss vic_gain_copy width=1.908u fingers=2
* 1.2100 of code 8
xg11 icp_ref gbh2 gbl3 gate_l gate_f vdd vss vic_gain_copy width=2.110u fingers=2
* 1.3310 of code 8
xg12 icp_ref gbh3 gbl0 gate_l gate_f vdd vss vic_gain_copy width=1.529u fingers=3
* 1.4641 of code 8
xg13 icp_ref gbh3 gbl1 gate_l gate_f vdd vss vic_gain_copy width=1.690u fingers=3
* 1.6105 of code 8
xg14 icp_ref gbh3 gbl2 gate_l gate_f vdd vss vic_gain_copy width=1.868u fingers=3
* 1.7716 of code 8
xg15 icp_ref gbh3 gbl3 gate_l gate_f vdd vss vic_gain_copy width=2.064u fingers=3
* 1.9487 of code 8

* sum of the two branches for the vbp legs
xsuml nsum gate_l vdd vdd sg13_lv_pmos w=2u l=0.26u m=10 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* k = 1 copy of ML
xsumf nsum gate_f vdd vdd sg13_lv_pmos w=2u l=0.26u m=10 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* k = 1 copy of MF
xsum nsum nsum vss vss sg13_lv_nmos w=1u l=1u m=10 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* ten 1u/1u units carry I_u in moderate inversion, where DIBL cannot skew the legs

* band decode
xdec trim1 trim0 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 vdd vss vic_decode

* vbn band legs, PMOS copies of ML and MF into the vbn driver
* Each leg's gates are switched, so the op-amp outputs drive only the leg in
* use. m_b is the cell current over I_u/5, and each driver's master is ten
* cell copies, so a leg carries 2 m_b I_u. Each leg is five copies of its
* width. The PMOS copies are 8 um times m_b against the 20 um of ML, 14 %
* wider because they read low at their smaller VSD, and the NMOS copies 4 um
* times m_b against the 10 um of the sum diode.
* Without gate
* resistors the combiner's load on the leading edge shrinks the reference
* pulse by about 0.37 ns for every ns of line delay, so band 3 must hold
* 62.5 MHz with its V_lo point no slower than about 17.5 ns.
xln0 dn sel0 selb0 gate_l gate_f vdd vss vic_leg_p width=5u
* m_b 0.55, band 0
xln1 dn sel1 selb1 gate_l gate_f vdd vss vic_leg_p width=6.06u
* m_b 0.66
xln2 dn sel2 selb2 gate_l gate_f vdd vss vic_leg_p width=7.53u
* m_b 0.812, 1.5 % above 0.80, which left band 3 and band 2 only 1.3 % of overlap at slow
xln3 dn sel3 selb3 gate_l gate_f vdd vss vic_leg_p width=9.4u
* m_b 1.01, band 3

* vbp band legs, NMOS copies of the sum diode out of the vbp driver
xlp0 dp sel0 selb0 nsum vss vic_leg_n width=2.18u
* m_b 0.55, band 0
xlp1 dp sel1 selb1 nsum vss vic_leg_n width=2.66u
* m_b 0.66
xlp2 dp sel2 selb2 nsum vss vic_leg_n width=3.30u
* m_b 0.812
xlp3 dp sel3 selb3 nsum vss vic_leg_n width=4.12u
* m_b 1.01, band 3

* line drivers, side by side
xdrn dn vref_n vbn vbn nbias vdd vss vic_drive_n
xdrp dp vref_p vbp vbp nbias vdd vss vic_drive_p

* wire loads
Cw_vbn vbn vss 20f
Cw_vbp vbp vss 20f
Cw_dn dn vss 12f
Cw_dp dp vss 12f
Cw_gate_l gate_l vss 8f
Cw_gate_f gate_f vss 8f
Cw_comp_0 comp_0 vss 1f
Cw_comp_l comp_l vss 1f
Cw_comp_f comp_f vss 1f
Cw_sl sl vss 2f
Cw_sf sf vss 2f
Cw_v0 v0 vss 4f
Cw_mid mid vss 2f
Cw_vref_n vref_n vss 4f
Cw_vref_p vref_p vss 4f
Cw_lad3 lad3 vss 2f
Cw_pb pb vss 6f
Cw_icp_ref icp_ref vss 8f
Cw_nsum nsum vss 6f
Cw_gbh0 gbh0 vss 1.2f
Cw_gbh1 gbh1 vss 1.2f
Cw_gbh2 gbh2 vss 1.2f
Cw_gbh3 gbh3 vss 1.2f
Cw_gbl0 gbl0 vss 1.2f
Cw_gbl1 gbl1 vss 1.2f
Cw_gbl2 gbl2 vss 1.2f
Cw_gbl3 gbl3 vss 1.2f

.ends vic

* PMOS-input op-amp, output follows inp
.subckt vic_opamp out inp inn pb vdd vss
xtail tail pb vdd vdd sg13_lv_pmos w=4u l=2u m=8 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* eight pbias units, 40 uA
xinp dio inp tail vdd sg13_lv_pmos w=6u l=0.26u m=2 ad=2.04p as=2.04p pd=12.68u ps=12.68u
* Weak inversion for a low VSG. Two units at 20 uA halve the input noise power
* of one unit at 10 uA, which sets a fifth of the noise on vbn.
* Pelgrom 3.1 um2, sigma Vt 1.2 mV.
xinn out inn tail vdd sg13_lv_pmos w=6u l=0.26u m=2 ad=2.04p as=2.04p pd=12.68u ps=12.68u
* as xinp
xld dio dio vss vss sg13_lv_nmos w=2u l=1u m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* mirror load, 20 uA, short enough for a fast mirror pole
xlo out dio vss vss sg13_lv_nmos w=2u l=1u m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* mirror load
Cw_tail tail vss 1f
Cw_dio dio vss 1f
Cw_out out vss 1f
.ends vic_opamp

* Icp copy of one gain code: copies of ML and MF whose gates follow the masters only while the code is set
.subckt vic_gain_copy icp selb_hi selb_lo gate_l gate_f vdd vss width=2u fingers=1
xsel selb_hi selb_lo sel vdd vss vic_nor
xselb sel selb vdd vss vic_inv
xcl icp gl vdd vdd sg13_lv_pmos w={width} l=0.26u m={fingers} ad={0.34e-6*width} as={0.34e-6*width} pd={2*width+0.68e-6} ps={2*width+0.68e-6}
* copy of ML, fingers near the 2 um of ML's own so the ratio holds at every corner
xcf icp gf vdd vdd sg13_lv_pmos w={width} l=0.26u m={fingers} ad={0.34e-6*width} as={0.34e-6*width} pd={2*width+0.68e-6} ps={2*width+0.68e-6}
* copy of MF
xtln gate_l sel gl vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* transmission gate, carries no DC current
xtlp gate_l selb gl vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* transmission gate
xtfn gate_f sel gf vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtfp gate_f selb gf vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoffl gl sel vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* holds an unused copy off
xofff gf sel vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Cw_gl gl vss 1.2f
Cw_gf gf vss 1.2f
Cw_sel sel vss 1f
Cw_selb selb vss 1f
.ends vic_gain_copy

* Band decode, one select and its complement a band
.subckt vic_decode trim1 trim0 sel0 sel1 sel2 sel3 selb0 selb1 selb2 selb3 vdd vss
xi1 trim1 t1b vdd vss vic_inv
xi0 trim0 t0b vdd vss vic_inv
xn0 trim1 trim0 sel0 vdd vss vic_nor
xn1 trim1 t0b sel1 vdd vss vic_nor
xn2 t1b trim0 sel2 vdd vss vic_nor
xn3 t1b t0b sel3 vdd vss vic_nor
xb0 sel0 selb0 vdd vss vic_inv
xb1 sel1 selb1 vdd vss vic_inv
xb2 sel2 selb2 vdd vss vic_inv
xb3 sel3 selb3 vdd vss vic_inv
Cw_t1b t1b vss 1.2f
Cw_t0b t0b vss 1.2f
Cw_sel0 sel0 vss 1.2f
Cw_sel1 sel1 vss 1.2f
Cw_sel2 sel2 vss 1.2f
Cw_sel3 sel3 vss 1.2f
Cw_selb0 selb0 vss 1.2f
Cw_selb1 selb1 vss 1.2f
Cw_selb2 selb2 vss 1.2f
Cw_selb3 selb3 vss 1.2f
.ends vic_decode

.subckt vic_inv a y vdd vss
xn y a vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* minimum logic
xp y a vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
.ends vic_inv

.subckt vic_nor a b y vdd vss
xna y a vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* minimum logic
xnb y b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xpa x a vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* stacked pair, twice the inverter width
xpb y b x vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* stacked pair
Cw_x x vss 0.1f
.ends vic_nor

* PMOS band leg: copies of ML and MF whose gates follow the masters only while selected
.subckt vic_leg_p out sel selb gate_l gate_f vdd vss width=4u
xcl out gl vdd vdd sg13_lv_pmos w={width} l=0.26u m=5 ad={0.34e-6*width} as={0.34e-6*width} pd={2*width+0.68e-6} ps={2*width+0.68e-6}
* five copies, each width/8u of a fifth of ML's current
xcf out gf vdd vdd sg13_lv_pmos w={width} l=0.26u m=5 ad={0.34e-6*width} as={0.34e-6*width} pd={2*width+0.68e-6} ps={2*width+0.68e-6}
* five copies of a fifth of MF
xtln gate_l sel gl vss sg13_lv_nmos w=0.5u l=0.13u m=20 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* Twenty units, because the gates' channel noise sits on the copies' gates below
* their pole. At one unit they gave a third of the noise on vbn.
xtlp gate_l selb gl vdd sg13_lv_pmos w=1u l=0.13u m=20 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* transmission gate
xtfn gate_f sel gf vss sg13_lv_nmos w=0.5u l=0.13u m=20 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtfp gate_f selb gf vdd sg13_lv_pmos w=1u l=0.13u m=20 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xoffl gl sel vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* holds an unused leg off
xofff gf sel vdd vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
Cw_gl gl vss 1.2f
Cw_gf gf vss 1.2f
.ends vic_leg_p

* NMOS band leg: a copy of the sum diode whose gate follows it only while selected
.subckt vic_leg_n out sel selb nsum vss width=4u
xc out gn vss vss sg13_lv_nmos w={width} l=1u m=5 ad={0.34e-6*width} as={0.34e-6*width} pd={2*width+0.68e-6} ps={2*width+0.68e-6}
* five copies of the sum diode, each width/2u of a fifth of I_u
xtn nsum sel gn vss sg13_lv_nmos w=0.5u l=0.13u m=20 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* pass switch, nsum sits near 0.45 V, twenty units against its channel noise
xoff gn selb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* holds an unused leg off
Cw_gn gn vss 1.2f
.ends vic_leg_n

* Error amplifier of a line driver
* The pair compares the master's drain with vref. Its diode loads are mirrored
* gain/5 times into the line, so the line is the only slow node of the loop.
.subckt vic_drive_amp inp inn out nbias vdd vss gain=10
xtail tail nbias vss vss sg13_lv_nmos w=2u l=2u m=50 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* fifty nbias units, 250 uA
xina pa inp tail vss sg13_lv_nmos w=4u l=0.26u m=5 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* Five units against the fifth of R_D keep the pair's noise a small share of
* the leg current, and its gate stays small against the legs' drains on the
* master's drain.
xinb pb inn tail vss sg13_lv_nmos w=4u l=0.26u m=5 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* matches xina
xda pa pa vdd vdd sg13_lv_pmos w=4u l=0.26u m=5 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* diode load, 125 uA
xdb pb pb vdd vdd sg13_lv_pmos w=4u l=0.26u m=5 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* diode load
xoa out pa vdd vdd sg13_lv_pmos w=4u l=0.26u m={gain} ad=1.36p as=1.36p pd=8.68u ps=8.68u
* gain units source into the line, gain/5 of the diode's current
xcb nb pb vdd vdd sg13_lv_pmos w=4u l=0.26u m=5 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* one copy into the NMOS diode
xdn nb nb vss vss sg13_lv_nmos w=2u l=0.26u m=5 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* NMOS diode, 125 uA
xob out nb vss vss sg13_lv_nmos w=2u l=0.26u m={gain} ad=0.68p as=0.68p pd=4.68u ps=4.68u
* gain units sink from the line
Cw_tail tail vss 1f
Cw_pa pa vss 2f
Cw_pb pb vss 2f
Cw_nb nb vss 2f
.ends vic_drive_amp

* vbn driver: the line is the gate of a master that must carry the leg current
* sense is the master's gate, tied to line in the VIC, so that the driver bench
* can break the loop there.
.subckt vic_drive_n d vref line sense nbias vdd vss
xmr d sense vss vss sg13_lv_nmos w=12u l=3u ng=4 m=10 ad=2.28p as=3.18p pd=13.52u ps=20.12u
* ten copies of the cells' starving NMOS, so each cell carries a tenth of the leg current
xrd d vref vss rppd w=0.5u l=20u m=5
* R_D about 2 kohm, five 10 kohm strips. The four legs' drains put about 300 fF
* on d. With a fifth of everything on d, 15 kohm once left 43 degrees of margin
* at fast with 130 uA of leg current.
xamp d vref line nbias vdd vss vic_drive_amp gain=20
* 500 uA each way, 86 MHz of crossover and 67 degrees at fast with 650 uA of leg
* current (benches/driver.sp); with one-unit diodes a gain of 24 left 47 degrees
xdec line vss cap_cmim w=230u l=230u
* 80 pF of decoupling, four times the first 20 pF: the kicks spread the tap pairs by 65 ps at 20 pF and 25 ps here (tt)
* The resting starving devices hang their gate capacitance on the line through
* their channel resistance, so above about 25 MHz the gates look resistive and
* the loop gain flattened out at 30 to 300 MHz and oscillated. A plain capacitor
* keeps the line falling at 20 dB a decade through the crossover.
.ends vic_drive_n

* vbp driver
.subckt vic_drive_p d vref line sense nbias vdd vss
xmr d sense vdd vdd sg13_lv_pmos w=24u l=2u ng=4 m=10 ad=4.56p as=6.36p pd=25.52u ps=38.12u
* ten copies of the cells' starving PMOS
xrd d vref vss rppd w=0.5u l=20u m=5
* R_D about 2 kohm, as on vbn
xamp d vref line nbias vdd vss vic_drive_amp gain=14
* 350 uA each way, 79 MHz of crossover and 67 degrees at fast; 17 with one-unit diodes left 49 degrees
xdec line vdd cap_cmim w=180u l=180u
* 48 pF of decoupling to vdd, where the starving PMOS sources sit, four times the first 12 pF
.ends vic_drive_p
