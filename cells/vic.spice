* Voltage-to-current converter with band trim

* Floorplan
* Left: the rppd ladder and the resistors R_u and R_f, meandered in a 40 x 30 um
* block. Middle: three op-amps side by side, 30 x 20 um, with their Miller
* capacitors below. Right: the PMOS mirror array (masters, Icp and sum copies),
* 30 x 20 um, then the NMOS legs, band switches and the four vbp and four vbn
* diodes, 40 x 30 um. The trim inverters sit beside the switches.
* Wires: vbn and vbp 20 um each up to the line. gate_l and gate_f run along the
* mirror array, 50 um each, nsum along the NMOS legs, 50 um. Op-amp internal
* nets 5 um, ladder and branch nodes 10 um, leg and switch nodes 8 um.

.subckt vic vc trim1 trim0 nbias vbn vbp icp_ref vdd vss

* ladder for V0
xrl1 vdd lad3 vss rppd w=0.5u l=48u
* four equal segments of 24.5 kohm put V0 at 0.25 VDD, 12 uA
xrl2 lad3 lad2 vss rppd w=0.5u l=48u
* ladder segment
xrl3 lad2 v0 vss rppd w=0.5u l=48u
* ladder segment
xrl4 v0 vss vss rppd w=0.5u l=48u
* ladder segment

* op-amp tail bias
xbn pb nbias vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* bias convention device, 5 uA
xbp pb pb vdd vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* pbias geometry, so each w=4u l=2u copy carries 5 uA

* branch L forces vc across R_u above V0
xml sl gate_l vdd vdd sg13_lv_pmos w=2u l=1u m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* mirror unit 2u/1u, eight units, 1.5 to 2.3 uA each in the window, VSG under 0.55 V at slow
xru sl s0 vss rppd w=1u l=101u
* R_u 26 kohm sets G_u, loop beta 0.25 at 62.5 MHz at tt with C = 2 pF
xm0 s0 gate_0 vss vss sg13_lv_nmos w=10u l=0.5u ad=3.4p as=3.4p pd=20.68u ps=20.68u
* sinks up to 45 uA with vdsat under 0.2 V at S0 = V0
xkeep s0 pb vdd vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* Keep 5 uA flowing in the sink so that S0 stays at V0 when vc is below V0.
* The keeper feeds S0 from above, so it adds nothing to the current of ML.

* branch F forces V0 across R_f
xmf sf gate_f vdd vdd sg13_lv_pmos w=2u l=1u m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* mirror unit 2u/1u, eight units, about 1.2 uA each
xrf sf vss vss rppd w=1u l=126.2u
* R_f = 1.25 R_u gives I_f = 0.2 VDD / R_u, 9.1 uA at tt, keeps Icp above 10 uA at V_lo when slow

* op-amps
xoal gate_l comp_l sl vc pb vdd vss vic_opamp_follow
xoa0 gate_0 s0 v0 pb vdd vss vic_opamp
xoaf gate_f comp_f sf v0 pb vdd vss vic_opamp_follow

* Miller compensation
xccl sl comp_l cap_cmim w=26u l=26u
* 1 pF Miller capacitor for op-amp L
xcc0 s0 gate_0 cap_cmim w=26u l=26u
* 1 pF Miller capacitor for op-amp 0
xccf sf comp_f cap_cmim w=26u l=26u
* 1 pF Miller capacitor for op-amp F

* untrimmed copy out of icp_ref
xicl icp_ref gate_l vdd vdd sg13_lv_pmos w=2u l=1u m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* k = 1 copy of ML
xicf icp_ref gate_f vdd vdd sg13_lv_pmos w=2u l=1u m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* k = 1 copy of MF

* trim decode
xt1n trim1b trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* minimum logic inverter
xt1p trim1b trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* minimum logic inverter
xt0n trim0b trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* minimum logic inverter
xt0p trim0b trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* minimum logic inverter

* sum of the two branches
xsuml nsum gate_l vdd vdd sg13_lv_pmos w=2u l=1u m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* k = 1 copy of ML
xsumf nsum gate_f vdd vdd sg13_lv_pmos w=2u l=1u m=8 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* k = 1 copy of MF
xsum nsum nsum vss vss sg13_lv_nmos w=1u l=1u m=8 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* NMOS mirror unit 1u/1u, eight units carry I_u

* band legs
* Each leg sinks m_b*I_u from each of the four vbp diodes, so its weight is
* 4*8*m_b units. Only the decoded leg conducts. Weights 21, 26, 32 and 41 give
* m_b = 0.66, 0.81, 1.00 and 1.28 by count, steps of 1.24, 1.23 and 1.28. The
* legs sit at the drain voltage of vbp, well above that of the sum diode, so
* the lower bands gain more and m_b reads 0.75, 0.92, 1.12 and 1.40 at V_lo at
* tt. The legs hang on a passive diode so that their gate load stays out of the
* op-amp loops.
xb0 leg0 nsum vss vss sg13_lv_nmos w=1u l=1u m=21 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* band 0 weight
xs0a vbp trim1b mid0 vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
* wide for a small drop at the 110 uA of band 3 at V_hi
xs0b mid0 trim0b leg0 vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
* wide for a small drop at the 110 uA of band 3 at V_hi
xb1 leg1 nsum vss vss sg13_lv_nmos w=1u l=1u m=26 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* band 1 weight
xs1a vbp trim1b mid1 vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
* wide for a small drop at the 110 uA of band 3 at V_hi
xs1b mid1 trim0 leg1 vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
* wide for a small drop at the 110 uA of band 3 at V_hi
xb2 leg2 nsum vss vss sg13_lv_nmos w=1u l=1u m=32 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* band 2 weight
xs2a vbp trim1 mid2 vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
* wide for a small drop at the 110 uA of band 3 at V_hi
xs2b mid2 trim0b leg2 vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
* wide for a small drop at the 110 uA of band 3 at V_hi
xb3 leg3 nsum vss vss sg13_lv_nmos w=1u l=1u m=41 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* band 3 weight
xs3a vbp trim1 mid3 vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
* wide for a small drop at the 110 uA of band 3 at V_hi
xs3b mid3 trim0 leg3 vss sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u
* wide for a small drop at the 110 uA of band 3 at V_hi

* starving bias diodes
xdp vbp vbp vdd vdd sg13_lv_pmos w=24u l=2u ng=4 m=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
* four copies of the cells' starving PMOS, four times the gm against the line's kicks
xcp vbn vbp vdd vdd sg13_lv_pmos w=24u l=2u ng=4 m=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
* starving PMOS geometry, carries the vbp current into the NMOS diodes
xdn vbn vbn vss vss sg13_lv_nmos w=12u l=3u ng=4 m=4 ad=2.28p as=3.18p pd=13.52u ps=20.12u
* four copies of the cells' starving NMOS

* wire loads
Cw_vbn vbn vss 4f
Cw_vbp vbp vss 4f
Cw_gate_l gate_l vss 10f
Cw_gate_f gate_f vss 10f
Cw_gate_0 gate_0 vss 2f
Cw_comp_l comp_l vss 2f
Cw_comp_f comp_f vss 2f
Cw_sl sl vss 2f
Cw_s0 s0 vss 2f
Cw_sf sf vss 2f
Cw_v0 v0 vss 4f
Cw_lad2 lad2 vss 2f
Cw_lad3 lad3 vss 2f
Cw_pb pb vss 6f
Cw_icp_ref icp_ref vss 2f
Cw_nsum nsum vss 10f
Cw_trim1b trim1b vss 3f
Cw_trim0b trim0b vss 3f
Cw_leg0 leg0 vss 1.6f
Cw_leg1 leg1 vss 1.6f
Cw_leg2 leg2 vss 1.6f
Cw_leg3 leg3 vss 1.6f
Cw_mid0 mid0 vss 0.4f
Cw_mid1 mid1 vss 0.4f
Cw_mid2 mid2 vss 0.4f
Cw_mid3 mid3 vss 0.4f

.ends vic

* PMOS-input op-amp, output follows inp
.subckt vic_opamp out inp inn pb vdd vss
xtail tail pb vdd vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* pbias unit, 5 uA
xinp dio inp tail vdd sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* weak inversion for a low VSG, common mode up to 0.65 V at 1.14 V; sigma Vt 0.8 mV
xinn out inn tail vdd sg13_lv_pmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* weak inversion for a low VSG, common mode up to 0.65 V at 1.14 V; sigma Vt 0.8 mV
xld dio dio vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* mirror load, 2.5 uA near gm/ID 10, long for gain
xlo out dio vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* mirror load, 2.5 uA near gm/ID 10, long for gain
Cw_tail tail vss 1f
Cw_dio dio vss 1f
Cw_out out vss 1f
.ends vic_opamp

* PMOS-input op-amp with a PMOS follower that lifts its output to vdd
.subckt vic_opamp_follow out comp inp inn pb vdd vss
xamp comp inp inn pb vdd vss vic_opamp
xfol vss comp out vdd sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u
* weak inversion, low VSG
* Shift the output up by one VSG so that a PMOS master can be turned fully off.
* Without it the first stage stops near 0.8 V and ML leaked 1.6 uA below V0.
xpull out pb vdd vdd sg13_lv_pmos w=4u l=2u m=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* two pbias units, 10 uA for a stiff drive of the mirror gates
Cw_out out vss 1f
.ends vic_opamp_follow
