* Seventeen-cell delay line

* Floorplan
* Two shaping cells, the seventeen cells and the dummy cells 18 and 19 stand in
* one row at an 18 um pitch, each with its dummy inverters beside it. A tap runs
* 18 um to the next cell and its dummy, so every tap and every shaping or dummy
* output wire is 20 um. The combiner taps the same wires from outside the line,
* and the load copies for the shaping and dummy outputs sit under those cells.

.subckt delay_line ref tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 vbn vbp vdd vss

* Shape the reference edge with two starved cells ahead of cell 1. One cell
* driven by a sharp edge gives a faster ramp than the line's own, which moved
* the next cell's delay by about 140 ps. Two cells keep tap 0 rising on the
* falling reference.
xpre1 ref pre1 vbn vbp vdd vss delay_cell
xpre2 pre1 pre2 vbn vbp vdd vss delay_cell

* chain
x1 pre2 tap0 vbn vbp vdd vss delay_cell
x2 tap0 tap1 vbn vbp vdd vss delay_cell
x3 tap1 tap2 vbn vbp vdd vss delay_cell
x4 tap2 tap3 vbn vbp vdd vss delay_cell
x5 tap3 tap4 vbn vbp vdd vss delay_cell
x6 tap4 tap5 vbn vbp vdd vss delay_cell
x7 tap5 tap6 vbn vbp vdd vss delay_cell
x8 tap6 tap7 vbn vbp vdd vss delay_cell
x9 tap7 tap8 vbn vbp vdd vss delay_cell
x10 tap8 tap9 vbn vbp vdd vss delay_cell
x11 tap9 tap10 vbn vbp vdd vss delay_cell
x12 tap10 tap11 vbn vbp vdd vss delay_cell
x13 tap11 tap12 vbn vbp vdd vss delay_cell
x14 tap12 tap13 vbn vbp vdd vss delay_cell
x15 tap13 tap14 vbn vbp vdd vss delay_cell
x16 tap14 tap15 vbn vbp vdd vss delay_cell
x17 tap15 tap16 vbn vbp vdd vss delay_cell

* Load tap16 with a dummy cell 18 so that it sees the same next cell as the others
x18 tap16 dummy_out vbn vbp vdd vss delay_cell

* Load the dummy and shaping outputs like a tap. An unloaded cell 18 slowed
* tap 16 by 50 ps through the Miller charge of its switching pair.
x19 dummy_out dummy_end vbn vbp vdd vss delay_cell

* Hang the PFD-input inverter on taps 1..15 because taps 0 and 16 drive the real PFD
xdn1 dd1 tap1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* same as the PFD input NMOS
xdp1 dd1 tap1 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* same as the PFD input PMOS
xdn2 dd2 tap2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* same as the PFD input NMOS
xdp2 dd2 tap2 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* same as the PFD input PMOS
xdn3 dd3 tap3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* same as the PFD input NMOS
xdp3 dd3 tap3 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* same as the PFD input PMOS
xdn4 dd4 tap4 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* same as the PFD input NMOS
xdp4 dd4 tap4 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* same as the PFD input PMOS
xdn5 dd5 tap5 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* same as the PFD input NMOS
xdp5 dd5 tap5 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* same as the PFD input PMOS
xdn6 dd6 tap6 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* same as the PFD input NMOS
xdp6 dd6 tap6 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* same as the PFD input PMOS
xdn7 dd7 tap7 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* same as the PFD input NMOS
xdp7 dd7 tap7 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* same as the PFD input PMOS
xdn8 dd8 tap8 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* same as the PFD input NMOS
xdp8 dd8 tap8 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* same as the PFD input PMOS
xdn9 dd9 tap9 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* same as the PFD input NMOS
xdp9 dd9 tap9 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* same as the PFD input PMOS
xdn10 dd10 tap10 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* same as the PFD input NMOS
xdp10 dd10 tap10 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* same as the PFD input PMOS
xdn11 dd11 tap11 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* same as the PFD input NMOS
xdp11 dd11 tap11 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* same as the PFD input PMOS
xdn12 dd12 tap12 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* same as the PFD input NMOS
xdp12 dd12 tap12 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* same as the PFD input PMOS
xdn13 dd13 tap13 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* same as the PFD input NMOS
xdp13 dd13 tap13 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* same as the PFD input PMOS
xdn14 dd14 tap14 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* same as the PFD input NMOS
xdp14 dd14 tap14 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* same as the PFD input PMOS
xdn15 dd15 tap15 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* same as the PFD input NMOS
xdp15 dd15 tap15 vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* same as the PFD input PMOS

* Load the shaping and dummy outputs like a tap
* Cell 1 must see the same input edge as cell 17, and cell 18 the same load as
* a tap, so pre1, pre2 and the dummy output each carry a copy of the combiner's
* tap buffer and a PFD input.
xlpre1 pre1 vdd vss delay_line_tap
xlpre2 pre2 vdd vss delay_line_tap
xldummy dummy_out vdd vss delay_line_tap

* wire loads
Cw_tap0 tap0 vss 4f
Cw_tap1 tap1 vss 4f
Cw_tap2 tap2 vss 4f
Cw_tap3 tap3 vss 4f
Cw_tap4 tap4 vss 4f
Cw_tap5 tap5 vss 4f
Cw_tap6 tap6 vss 4f
Cw_tap7 tap7 vss 4f
Cw_tap8 tap8 vss 4f
Cw_tap9 tap9 vss 4f
Cw_tap10 tap10 vss 4f
Cw_tap11 tap11 vss 4f
Cw_tap12 tap12 vss 4f
Cw_tap13 tap13 vss 4f
Cw_tap14 tap14 vss 4f
Cw_tap15 tap15 vss 4f
Cw_tap16 tap16 vss 4f
Cw_pre1 pre1 vss 4f
Cw_pre2 pre2 vss 4f
Cw_dummy_out dummy_out vss 4f
Cw_dummy_end dummy_end vss 0.4f
Cw_dd1 dd1 vss 0.2f
Cw_dd2 dd2 vss 0.2f
Cw_dd3 dd3 vss 0.2f
Cw_dd4 dd4 vss 0.2f
Cw_dd5 dd5 vss 0.2f
Cw_dd6 dd6 vss 0.2f
Cw_dd7 dd7 vss 0.2f
Cw_dd8 dd8 vss 0.2f
Cw_dd9 dd9 vss 0.2f
Cw_dd10 dd10 vss 0.2f
Cw_dd11 dd11 vss 0.2f
Cw_dd12 dd12 vss 0.2f
Cw_dd13 dd13 vss 0.2f
Cw_dd14 dd14 vss 0.2f
Cw_dd15 dd15 vss 0.2f

.ends delay_line

* Combiner tap buffer with its own load, plus a PFD input
.subckt delay_line_tap a vdd vss
xbn m a vss vss sg13_lv_nmos w=1.6u l=1u ad=0.544p as=0.544p pd=3.88u ps=3.88u
* combiner tap buffer input
xbp m a vdd vdd sg13_lv_pmos w=4u l=0.3u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* combiner tap buffer input
xon y m vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* combiner tap buffer output
xop y m vdd vdd sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* combiner tap buffer output
xsn sb y x vss sg13_lv_nmos w=2.4u l=0.75u ad=0.816p as=0.816p pd=5.48u ps=5.48u
* combiner set input device
xsnb x vdd vss vss sg13_lv_nmos w=4.8u l=0.375u ad=1.632p as=1.632p pd=10.28u ps=10.28u
* combiner set partner, held on
xsp sb y vdd vdd sg13_lv_pmos w=1.6u l=0.52u ad=0.544p as=0.544p pd=3.88u ps=3.88u
* combiner set input device
xrpa r vss z vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* combiner reset partner, held on
xrp z y vdd vdd sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
* combiner reset input device
xrn r y vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* combiner reset input device
xpn pb a vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* same as the PFD input NMOS
xpp pb a vdd vdd sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* same as the PFD input PMOS
* wire loads of one tap in the extracted combiner, its coupling taken as ground
Cw_a a vss 2.9f
Cw_m m vss 4.3f
Cw_y y vss 12.4f
Cw_sb sb vss 10.5f
Cw_r r vss 12.5f
Cw_pb pb vss 0.2f
Cw_x x vss 3.0f
.ends delay_line_tap
