* Tekmel bias

* Floorplan, about 45 um by 25 um
*   left column   rppd resistor folded beside the K=4 NMOS
*   middle        core NMOS MN1 and MN2, core PMOS MP3 and MP4 above them
*   right         output branches MP5 with MN6 and MN7 with MP8, clamps beside them
*   far right     enable inverter, start-up sense and kick devices
*   nbias and pbias leave on the top edge towards the consumers (20 um inside the cell)
*   ncore and pcore 25 um (core to output branches), nsrc 10 um, kick 12 um
*   en_b 30 um (runs to all enable clamps)

* gm/ID and delay tables of the kit devices are in tables/, and make tables regenerates them in build/tables.
* The output diodes sit in their own branches so the 0.5 pF of consumer gates
* stays outside the core loop, which settles slowly when loaded.

.subckt bias bias_en nbias pbias vdd vss

* beta multiplier core
XMN1 ncore ncore vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* diode, consumers' unit so the output mirrors match it
XMN2 pcore ncore nsrc vss sg13_lv_nmos w=2u l=2u m=4 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* K=4 of MN1, same unit so the ratio holds over process
XMP3 pcore pcore vdd vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* diode, consumers' unit
XMP4 ncore pcore vdd vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* copies the branch current into MN1
XR1 nsrc vss vss rppd w=0.5u l=40u
* about 21 kohm, sets 5 uA at tt from the Vgs difference of MN1 and MN2

* output branches
XMP5 nbias pcore vdd vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* copies core current into the nbias diode
XMN6 nbias nbias vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* nbias diode, exact consumer geometry
XMN7 pbias ncore vss vss sg13_lv_nmos w=2u l=2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* copies core current into the pbias diode
XMP8 pbias pbias vdd vdd sg13_lv_pmos w=4u l=2u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* pbias diode, exact consumer geometry

* enable inverter
XMNI en_b bias_en vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* logic inverter, minimum length
XMPI en_b bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* twice the NMOS width for a centred threshold

* clamp while disabled
XMNC1 ncore en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* core node, small load
XMPC1 pcore bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMNC2 nbias en_b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* pulls nbias and its 0.5 pF load to 0 within a few ns
XMPC2 pbias bias_en vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* pulls pbias and its 0.5 pF load to vdd within a few ns

* start-up
XMPSU kick en_b vdd vdd sg13_lv_pmos w=0.5u l=8u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* weak pull-up, about 1 uA, well below what MNSE sinks once the core runs
XMNSE kick ncore vss vss sg13_lv_nmos w=2u l=2u m=2 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* senses core current, two units so it beats the pull-up at every corner
XMNSO kick en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* holds kick low while disabled
XMNK pcore kick vss vss sg13_lv_nmos w=0.5u l=0.5u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* kicks the core out of its zero-current state

* wire loads
Cw_nbias nbias vss 4f
Cw_pbias pbias vss 4f
Cw_ncore ncore vss 5f
Cw_pcore pcore vss 5f
Cw_nsrc nsrc vss 2f
Cw_kick kick vss 2.4f
Cw_en_b en_b vss 6f
.ends bias
