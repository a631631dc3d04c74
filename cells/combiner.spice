* Tekmel edge combiner
*
* Layout
*   Drawn by layout/combiner.py. Four rows, top to bottom: the seventeen tap
*   buffers at a 9 um pitch with their inputs entering from the top edge on equal
*   wires, the set and reset gates alternating between them, the eight latches and
*   a dummy, and the OR tree as a binary H with ck leaving at the bottom edge.
*   The tree gates are drawn as mirror images for their a and b inputs, and
*   series devices share their diffusion. The wiring capacitance comes from the
*   extracted layout, so this netlist carries none.

* Tap buffer
* A tap drives nothing but this inverter pair, whose output swings on both edges
* of the tap. The set and reset gates switch only on the leading edge of the
* reference pulse, so hung straight on a tap they slowed that edge alone and the
* pulse narrowed by about 0.45 ns for every ns of line delay.
.subckt combiner_tap a y vdd vss
XMNI m a vss vss sg13_lv_nmos w=1.6u l=1u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u ; Pelgrom 3.9/sqrt(1.6) = 3.1 mV, half weight at the trip point
XMPI m a vdd vdd sg13_lv_pmos w=4u l=0.3u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; trip point near 0.59 V at tt, where the two give 1.7 mV of sigma
XMNO y m vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives the set and reset inputs, about 45 fF, on a sharp edge
XMPO y m vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 2x NMOS for mid-rail threshold
.ends combiner_tap

* Set gate, low while a and b are high
.subckt combiner_set a b y vdd vss
XMNA y a x vss sg13_lv_nmos w=2.4u l=0.75u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u ; Pelgrom 3.9/sqrt(1.8) = 2.9 mV, under 1 ps on the buffered tap's edge
XMNB x b vss vss sg13_lv_nmos w=4.8u l=0.375u ng=1 ad=1.632p as=1.632p pd=10.28u ps=10.28u ; gate area of MNA for equal buffer load, shorter so the stack stays strong
XMPA y a vdd vdd sg13_lv_pmos w=1.6u l=0.52u ng=1 ad=0.544p as=0.544p pd=3.88u ps=3.88u ; Pelgrom 2.2/sqrt(0.83) = 2.4 mV, weaker than the stack so NMOS sets the threshold
XMPB y b vdd vdd sg13_lv_pmos w=6.4u l=0.13u ng=1 ad=2.176p as=2.176p pd=13.48u ps=13.48u ; gate area of MPA, short so sb returns high before the reset
.ends combiner_set

* Reset gate, high while a and b are low
.subckt combiner_reset a b y vdd vss
XMPA y a x vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; sets only the falling edge of ck, small for buffer load
XMPB x b vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; same as MPA for equal buffer load
XMNA y a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; holds r low, minimum practical
XMNB y b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; same as MNA
.ends combiner_reset

* Latch, set by sb low, cleared by r high
* The tree takes qb, so that set and reset each reach it through three gates.
.subckt combiner_latch sb r qb vdd vss
* invert the reset
XMNR rb r vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives 3 fF, duty path only
XMPR rb r vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 2x NMOS for mid-rail threshold
* set side, q = not(sb and qb)
XMPS q sb vdd vdd sg13_lv_pmos w=2.4u l=0.2u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u ; rising q on a set, L 0.2u halves the length-mismatch share, sigma Vt 3.2 mV
XMPQ q qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; holds q high, not timing
XMNQ q qb y vss sg13_lv_nmos w=1.5u l=0.2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; clears q after a reset, 2 in series
XMNS y sb vss vss sg13_lv_nmos w=1.5u l=0.2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; same as MNQ, releases q on a set
* output side, qb = not(rb and q)
XMPB qb rb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; raises qb on a reset, drives 12 fF
XMPF qb q vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; holds qb high, not timing
XMNF qb q z vss sg13_lv_nmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; drops qb on a set, sigma Vt 5.0 mV
XMNB z rb vss vss sg13_lv_nmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; same as MNF, on during a set
.ends combiner_latch

* Tree level 1, symmetric NAND
.subckt combiner_nand1 a b y vdd vss
* swap the stack order in the second leg so that a and b see the same gate
XMPA y a vdd vdd sg13_lv_pmos w=2.4u l=0.2u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u ; rising output starts ck rising, sigma Vt 3.2 mV, L 0.2u against length mismatch
XMPB y b vdd vdd sg13_lv_pmos w=2.4u l=0.2u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u ; same as MPA
XMN1A y a x1 vss sg13_lv_nmos w=1.5u l=0.2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; two legs of two, falling edge only
XMN1B x1 b vss vss sg13_lv_nmos w=1.5u l=0.2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; same as MN1A
XMN2B y b x2 vss sg13_lv_nmos w=1.5u l=0.2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; same as MN1A
XMN2A x2 a vss vss sg13_lv_nmos w=1.5u l=0.2u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; same as MN1A
.ends combiner_nand1

* Tree level 2, symmetric NOR
.subckt combiner_nor2 a b y vdd vss
* swap the stack order in the second leg so that a and b see the same gate
XMP1A x1 a vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; two legs of two, rising edge only
XMP1B y b x1 vdd sg13_lv_pmos w=4u l=0.2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; same as MP1A
XMP2B x2 b vdd vdd sg13_lv_pmos w=4u l=0.2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; same as MP1A
XMP2A y a x2 vdd sg13_lv_pmos w=4u l=0.2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; same as MP1A
XMNA y a vss vss sg13_lv_nmos w=2.4u l=0.2u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u ; falling output carries ck rising, sigma Vt 5.6 mV, L 0.2u against length mismatch
XMNB y b vss vss sg13_lv_nmos w=2.4u l=0.2u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u ; same as MNA
.ends combiner_nor2

* Tree level 3, symmetric NAND, drives ck
.subckt combiner_nand3 a b y vdd vss
* swap the stack order in the second leg so that a and b see the same gate
XMPA y a vdd vdd sg13_lv_pmos w=6u l=0.2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; rising ck into 14 fF, sigma Vt 2.0 mV, L 0.2u against length mismatch
XMPB y b vdd vdd sg13_lv_pmos w=6u l=0.2u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; same as MPA
XMN1A y a x1 vss sg13_lv_nmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; two legs of two, falling ck
XMN1B x1 b vss vss sg13_lv_nmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; same as MN1A
XMN2B y b x2 vss sg13_lv_nmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; same as MN1A
XMN2A x2 a vss vss sg13_lv_nmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; same as MN1A
.ends combiner_nand3

.subckt combiner tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 ck vdd vss

* buffer the taps
Xtap0 tap0 b0 vdd vss combiner_tap
Xtap1 tap1 b1 vdd vss combiner_tap
Xtap2 tap2 b2 vdd vss combiner_tap
Xtap3 tap3 b3 vdd vss combiner_tap
Xtap4 tap4 b4 vdd vss combiner_tap
Xtap5 tap5 b5 vdd vss combiner_tap
Xtap6 tap6 b6 vdd vss combiner_tap
Xtap7 tap7 b7 vdd vss combiner_tap
Xtap8 tap8 b8 vdd vss combiner_tap
Xtap9 tap9 b9 vdd vss combiner_tap
Xtap10 tap10 b10 vdd vss combiner_tap
Xtap11 tap11 b11 vdd vss combiner_tap
Xtap12 tap12 b12 vdd vss combiner_tap
Xtap13 tap13 b13 vdd vss combiner_tap
Xtap14 tap14 b14 vdd vss combiner_tap
Xtap15 tap15 b15 vdd vss combiner_tap
Xtap16 tap16 b16 vdd vss combiner_tap

* slice 0
Xset0 b0 b1 sb0 vdd vss combiner_set
Xreset0 b1 b2 r0 vdd vss combiner_reset
Xlatch0 sb0 r0 qb0 vdd vss combiner_latch

* slice 1
Xset1 b2 b3 sb1 vdd vss combiner_set
Xreset1 b3 b4 r1 vdd vss combiner_reset
Xlatch1 sb1 r1 qb1 vdd vss combiner_latch

* slice 2
Xset2 b4 b5 sb2 vdd vss combiner_set
Xreset2 b5 b6 r2 vdd vss combiner_reset
Xlatch2 sb2 r2 qb2 vdd vss combiner_latch

* slice 3
Xset3 b6 b7 sb3 vdd vss combiner_set
Xreset3 b7 b8 r3 vdd vss combiner_reset
Xlatch3 sb3 r3 qb3 vdd vss combiner_latch

* slice 4
Xset4 b8 b9 sb4 vdd vss combiner_set
Xreset4 b9 b10 r4 vdd vss combiner_reset
Xlatch4 sb4 r4 qb4 vdd vss combiner_latch

* slice 5
Xset5 b10 b11 sb5 vdd vss combiner_set
Xreset5 b11 b12 r5 vdd vss combiner_reset
Xlatch5 sb5 r5 qb5 vdd vss combiner_latch

* slice 6
Xset6 b12 b13 sb6 vdd vss combiner_set
Xreset6 b13 b14 r6 vdd vss combiner_reset
Xlatch6 sb6 r6 qb6 vdd vss combiner_latch

* slice 7
Xset7 b14 b15 sb7 vdd vss combiner_set
Xreset7 b15 b16 r7 vdd vss combiner_reset
Xlatch7 sb7 r7 qb7 vdd vss combiner_latch

* Load the buffers of tap 16 and tap 0 like the others
* The dummy slice gives b16 its NAND input and b0 its NOR input, in the same stack places.
Xset_dummy b16 vdd sb_dummy vdd vss combiner_set
Xreset_dummy vss b0 r_dummy vdd vss combiner_reset
Xlatch_dummy sb_dummy r_dummy qb_dummy vdd vss combiner_latch
Xtree_dummy qb_dummy vdd n_dummy vdd vss combiner_nand1

* Merge the latches
Xlevel1_0 qb0 qb1 n1_0 vdd vss combiner_nand1
Xlevel1_1 qb2 qb3 n1_1 vdd vss combiner_nand1
Xlevel1_2 qb4 qb5 n1_2 vdd vss combiner_nand1
Xlevel1_3 qb6 qb7 n1_3 vdd vss combiner_nand1
Xlevel2_0 n1_0 n1_1 n2_0 vdd vss combiner_nor2
Xlevel2_1 n1_2 n1_3 n2_1 vdd vss combiner_nor2
Xlevel3 n2_0 n2_1 ck vdd vss combiner_nand3

.ends combiner
