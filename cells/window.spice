* Tekmel window comparator

* Floorplan, about 70 um by 40 um
*   top strip     rppd ladder, five meandered segments, taps on its lower edge
*   middle        tap select gates beside the ladder, threshold lines down to the comparators
*   bottom left   high comparator, bottom right low comparator, shared tail mirror between them
*   vc enters at the bottom edge and runs 40 um to both input pairs
*   ladder taps 15 um each, thresholds 25 um, tail gate 30 um, pbtail node 10 um
*   tail 10 um, internal comparator nets 8 um, first inverter input 6 um, outputs 15 um to the edge

* gm/ID and delay tables of the kit devices are in tables/, and make tables regenerates them in build/tables.
* Pelgrom sigma Vt is 0.49 mV for each input device and 2.1 to 2.3 mV for each load,
* which counts less by the lower gm of the loads. Twelve kit mismatch samples at tt
* gave 1.8 mV (high) and 1.4 mV (low) sigma of threshold error, ladder included.

.subckt window vc track nbias vc_high vc_low vdd vss

* threshold ladder
XRL1 tap_lot vss vss rppd w=1u l=129u
* 0.2867*VDD, V_lo less 40 mV at 1.2 V
XRL2 tap_lo tap_lot vss rppd w=1u l=15u
* 0.32*VDD
XRL3 tap_hi tap_lo vss rppd w=1u l=63u
* 0.46*VDD
XRL4 tap_hit tap_hi vss rppd w=1u l=15u
* 0.4933*VDD, V_hi plus 40 mV at 1.2 V
XRL5 vdd tap_hit vss rppd w=1u l=228u
* 450 um of 1 um rppd is about 117 kohm, 10 uA at 1.2 V

* track inverter
XMNT track_b track vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* logic inverter, minimum length
XMPT track_b track vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* twice the NMOS width for a centred threshold

* select the high threshold
XMNH0 thr_hi track_b tap_hi vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* gate load only behind it, no DC current, so minimum size
XMPH0 thr_hi track tap_hi vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNH1 thr_hi track tap_hit vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPH1 thr_hi track_b tap_hit vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* select the low threshold
XMNL0 thr_lo track_b tap_lo vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* gate load only behind it, no DC current, so minimum size
XMPL0 thr_lo track tap_lo vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMNL1 thr_lo track tap_lot vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMPL1 thr_lo track_b tap_lot vdd sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* tail mirror
XMNB pbtail nbias vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* consumer unit of nbias, 5 uA
XMPB pbtail pbtail vdd vdd sg13_lv_pmos w=4u l=2u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* four units so the tails run near weak inversion with a small saturation voltage

* comparators
XCH vc thr_hi pbtail vc_high vdd vss window_comparator
XCL thr_lo vc pbtail vc_low vdd vss window_comparator

* wire loads
Cw_tap_lot tap_lot vss 3f
Cw_tap_lo tap_lo vss 3f
Cw_tap_hi tap_hi vss 3f
Cw_tap_hit tap_hit vss 3f
Cw_thr_hi thr_hi vss 5f
Cw_thr_lo thr_lo vss 5f
Cw_track_b track_b vss 4f
Cw_pbtail pbtail vss 6f
Cw_vc vc vss 8f
Cw_vc_high vc_high vss 3f
Cw_vc_low vc_low vss 3f
.ends window

* Output is high when plus is above minus, with hysteresis from the cross-coupled load
.subckt window_comparator plus minus pbtail out vdd vss

* tail
XMT tail pbtail vdd vdd sg13_lv_pmos w=4u l=2u m=4 ad=1.36p as=1.36p pd=8.68u ps=8.68u
* 5 uA, matches the diode in the parent

* input pair
XM1 da minus tail tail sg13_lv_pmos w=20u l=1u ad=6.8p as=6.8p pd=40.68u ps=40.68u
* Pelgrom: WL 20 um2, sigma Vt 0.49 mV each, moderate inversion for headroom at 0.56 V
XM2 db plus tail tail sg13_lv_pmos w=20u l=1u ad=6.8p as=6.8p pd=40.68u ps=40.68u
* bulk on the source lowers Vsg so the pair works up to 0.6 V at 1.14 V

* hysteresis load
XMD1 da da vss vss sg13_lv_nmos w=1.5u l=2u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* strong inversion, so its gm stays well under the pair's
XMD2 db db vss vss sg13_lv_nmos w=1.5u l=2u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* Pelgrom: WL 3 um2, sigma Vt 2.3 mV each
XMC1 da db vss vss sg13_lv_nmos w=1.8u l=2u ad=0.61p as=0.61p pd=4.28u ps=4.28u
* 1.2 times the diode, about 9 mV static hysteresis at tt
XMC2 db da vss vss sg13_lv_nmos w=1.8u l=2u ad=0.61p as=0.61p pd=4.28u ps=4.28u

* differential to single ended
XMO1 oa da vss vss sg13_lv_nmos w=1.5u l=2u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* copies the diode current
XMO2 ob db vss vss sg13_lv_nmos w=1.5u l=2u ad=0.51p as=0.51p pd=3.68u ps=3.68u
XMP1 oa oa vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* mirror, output swings to both rails
XMP2 ob oa vdd vdd sg13_lv_pmos w=2u l=1u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* output inverters
XMNI1 obb ob vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* squares up the slow stage output
XMPI1 obb ob vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNI2 out obb vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* drives 5 fF of flop input
XMPI2 out obb vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire loads
Cw_tail tail vss 2f
Cw_da da vss 1.6f
Cw_db db vss 1.6f
Cw_oa oa vss 1.6f
Cw_ob ob vss 1.2f
Cw_obb obb vss 1.2f
.ends window_comparator
