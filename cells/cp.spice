* Tekmel charge pump

* Floorplan, about 60 um x 40 um
*   left   reference diode, sink mirrors and replica branch in one common-centroid row (30 um)
*   middle steering switches beside the vc pin, buffer op-amp below them
*   right  replica op-amp, nrep capacitor 36 um square, precharge switch at the vc pin
*   bottom calibration finger at the end of the mirror row, its cascode at the vc pin, amplifier below
*   vc 20 um, vbuf 25 um, pctrl 30 um, icp_ref 30 um, switch drains 5 um, replica nodes 5 to 10 um
*   gcal 10 um, calibration nodes 4 to 10 um

.subckt cp_opamp inp inn out pbias vdd vss

* Input pair
Xtail tl pbias vdd vdd sg13_lv_pmos w=4u l=2u m=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ bias unit, 10 uA tail
Xin1 da inn tl vdd sg13_lv_pmos w=5u l=0.5u ad=1.7p as=1.7p pd=10.68u ps=10.68u $ PMOS pair for vc down to 0.25 V, 2.5 um2 keeps gate leakage off vc
Xin2 db inp tl vdd sg13_lv_pmos w=5u l=0.5u ad=1.7p as=1.7p pd=10.68u ps=10.68u $ PMOS pair for vc down to 0.25 V, 2.5 um2 keeps gate leakage off vc
Xld1 da da vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ mirror load, long for offset
Xld2 db da vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ mirror load, long for offset

* Output stage
Xcs out db vss vss sg13_lv_nmos w=8u l=1u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ sinks the dumped pump current
Xsrc out pbias vdd vdd sg13_lv_pmos w=4u l=2u m=8 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ bias unit, 40 uA sources 25 uA of dump current
Xcc db out cap_cmim w=9u l=9u $ Miller compensation, about 120 fF

* Wires
Cw_tl tl vss 0.8f
Cw_da da vss 1.2f
Cw_db db vss 1.6f
Cw_out out vss 2f
.ends cp_opamp

.subckt cp up upb dn dnb pre gcal icp_ref pbias vc vdd vss

* Reference diode and sinks
* Every NMOS mirror device is built of the same 1.25/1 um finger, because the calibration sink is one
* finger of sixteen. A 1.25 um device against 5 um fingers read 0.67 to 0.74 of its share at tt.
Xref icp_ref icp_ref vss vss sg13_lv_nmos w=1.25u l=1u ad=0.425p as=0.425p pd=3.18u ps=3.18u m=16 $ 20 um by 1 um as before, low Vdsat at vc = 0.3 V
Xdn nd icp_ref vss vss sg13_lv_nmos w=1.25u l=1u ad=0.425p as=0.425p pd=3.18u ps=3.18u m=16 $ DN sink, k = 1
Xrdn nrs icp_ref vss vss sg13_lv_nmos w=1.25u l=1u ad=0.425p as=0.425p pd=3.18u ps=3.18u m=16 $ replica sink
Xbase pctrl icp_ref vss vss sg13_lv_nmos w=1.25u l=1u ad=0.425p as=0.425p pd=3.18u ps=3.18u m=8 $ half of the UP current, the loop adds the rest

* UP sources
Xpd pctrl pctrl vdd vdd sg13_lv_pmos w=5u l=1u m=4 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ PMOS diode, low impedance at pctrl keeps one pole
Xup np pctrl vdd vdd sg13_lv_pmos w=5u l=1u m=4 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ UP source, Vdsat 0.2 V at vc = 0.65 V
Xrup nrp pctrl vdd vdd sg13_lv_pmos w=5u l=1u m=4 ad=1.7p as=1.7p pd=10.68u ps=10.68u $ replica source

* Steering switches
* The off path dumps into vbuf, held at vc, so the source drains never swing and no off switch
* sees a drain-source voltage that would leak into vc.
Xsup vc upb np vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ UP on, same as its dump twin so np sits alike in both states
Xsud vbuf up np vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ UP off, dumps into vbuf
Xsdn vc dn nd vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ DN on, 2 um switches here raised the charge at lock by about 400 aC
Xsdd vbuf dnb nd vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ DN off, dumps into vbuf

* Replica with closed switches
Xrsp nrep vss nrp vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ copies the UP switch drop
Xrsn nrep vdd nrs vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ copies the DN switch drop
Xcrep nrep vss cap_cmim w=36u l=36u $ 2 pF, dominant pole of the replica loop; 0.5 pF oscillated near 57 MHz at fast and rang at tt

* Hold UP equal to DN
* The amplifier steers a correction current into the pctrl diode, which keeps pctrl a low
* impedance node and leaves nrep as the only slow pole. The correction diode is fed from pctrl,
* so its idle current scales with Icp and the amplifier needs no input offset to supply it.
* With a fixed bias the mismatch at 10 uA reached 4 to 6 % at the slow corner.
Xatl atl pbias vdd vdd sg13_lv_pmos w=4u l=2u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u $ four bias units, 20 uA tail for loop gain
Xain1 ada vc atl vdd sg13_lv_pmos w=5u l=0.5u ad=1.7p as=1.7p pd=10.68u ps=10.68u $ PMOS pair for low vc, small gate area for leakage
Xain2 adb nrep atl vdd sg13_lv_pmos w=5u l=0.5u ad=1.7p as=1.7p pd=10.68u ps=10.68u $ PMOS pair for low vc, small gate area for leakage
Xald1 ada ada vss vss sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ mirror load, wide so ada sits near adb
Xald2 adb ada vss vss sg13_lv_nmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ mirror load, wide so ada sits near adb
Xabx adb pctrl vdd vdd sg13_lv_pmos w=3.75u l=1u ad=1.275p as=1.275p pd=8.18u ps=8.18u $ 3/16 of the UP current, sweep-tuned so the amplifier idles near balance at any Icp
Xax adb adb vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ correction diode
Xac pctrl adb vss vss sg13_lv_nmos w=2u l=2u m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u $ twice the diode current into pctrl, about Iu/2

* Calibration sink
* One finger copies the reference diode at its own drain voltage, held there by a regulated
* cascode, so the sink stays at Icp/16 down to V_lo. The finger's drain-source voltage sets its
* current by about 0.1 % a millivolt. While gcal is low the finger and cascode gates are grounded
* and the finger's drain is tied to vbuf, so the off cascode sees no drain-source voltage and
* adds no subthreshold leakage to vc.
Xgin gcalb gcal vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ gate inverter
Xgip gcalb gcal vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ gate inverter
Xgon gcalt gcalb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ local copy of gcal
Xgop gcalt gcalb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ local copy of gcal
Xcgs cg gcalt icp_ref vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ passes the diode voltage to the finger, no DC current
Xcgo cg gcalb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ grounds the finger gate while off
Xcal cs cg vss vss sg13_lv_nmos w=1.25u l=1u ad=0.425p as=0.425p pd=3.18u ps=3.18u $ one finger of the sixteen in the diode, Icp/16
Xcas vc cc cs vss sg13_lv_nmos w=10u l=0.3u ad=3.4p as=3.4p pd=20.68u ps=20.68u $ wide so it carries 2.2 uA with 65 to 75 mV across it at V_lo
Xchold cs gcalb vbuf vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ ties the finger drain to vbuf while off
Xccoff cc gcalb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ grounds the cascode gate while off

* Hold the finger drain at the diode voltage
Xoen oen gcalb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ powers the amplifier only while gcal is high
Xotl otl pbias oen vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ bias unit, 5 uA tail
Xoa cc cs otl vdd sg13_lv_pmos w=5u l=0.5u ad=1.7p as=1.7p pd=10.68u ps=10.68u $ PMOS pair, inputs near 0.3 V
Xob ob icp_ref otl vdd sg13_lv_pmos w=5u l=0.5u ad=1.7p as=1.7p pd=10.68u ps=10.68u $ PMOS pair, inputs near 0.3 V
Xola cc ob vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ mirror load, output side
Xolb ob ob vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ mirror load, diode side
Xocc cc vss cap_cmim w=5u l=5u $ about 40 fF, dominant pole of the cascode loop

* Buffer vc for the dump node
Xbuf vc vbuf vbuf pbias vdd vss cp_opamp

* Precharge
* While pre is low the middle node is held at vbuf, so the switch next to vc sees no
* drain-source voltage and its subthreshold leakage into vc vanishes. The switches are only
* 1 um wide because 4 um ones added 0.3 nA of drain leakage at the slow corner.
Xpi_n preb pre vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ gate inverter
Xpi_p preb pre vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ gate inverter
Xpc1 pcm preb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 3 pF from 0.3 V to 20 mV below vdd in 56 ns at tt, small junction on vc
Xpc2 vc preb pcm vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 3 pF from 0.3 V to 20 mV below vdd in 56 ns at tt, small junction on vc
Xpk pcm preb vbuf vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds pcm at vbuf, sinks the leakage of the upper switch

* Wires
Cw_nd nd vss 1f
Cw_np np vss 1f
Cw_nrs nrs vss 1f
Cw_nrp nrp vss 1f
Cw_nrep nrep vss 2f
Cw_pctrl pctrl vss 6f
Cw_icp_ref icp_ref vss 6f
Cw_vbuf vbuf vss 5f
Cw_vc vc vss 4f
Cw_atl atl vss 0.8f
Cw_ada ada vss 1.2f
Cw_adb adb vss 2f
Cw_preb preb vss 1f
Cw_pcm pcm vss 0.4f
Cw_gcal gcal vss 2f
Cw_gcalb gcalb vss 1f
Cw_gcalt gcalt vss 1f
Cw_cg cg vss 1f
Cw_cs cs vss 1f
Cw_cc cc vss 2f
Cw_oen oen vss 0.4f
Cw_otl otl vss 0.8f
Cw_ob ob vss 0.8f
.ends cp
