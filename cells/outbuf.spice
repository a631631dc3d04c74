* Tekmel output buffer
*
* Floorplan
*   Input inverter, fmon branch and the two enable flops sit in a 20 um by 10 um
*   strip next to the combiner's ck driver, with the clear gates at its far end.
*   The gate and first driver follow, then the last stage as a fingered block
*   about 20 um by 15 um at the spine's start.
*   Wires: ckb 15 um to gate, flops and fmon, ckc 10 um, fmon 10 um to its pin,
*   enable nets 5 um inside the strip, pre and bias_en 4 um from their pins,
*   clr and clrb 12 um along both flops, gate output 6 um, first driver output
*   25 um across the finger block, fclk 10 um from the block to the spine.
*
* Enable flop, captures d on the rising edge of clk
* While clr is high (clrb low) both latches hold a 0 whatever clk does.
.subckt outbuf_flop d clk clkb clr clrb q vdd vss
* master, open while clk is low
XMNM d clkb m vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; pass gate, minimum practical
XMPM d clk m vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; pass gate, minimum practical
XMNM1 mb m xm vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pair at twice an inverter's 0.5u pull-down
XMNMC xm clrb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pair at twice an inverter's 0.5u pull-down
XMPM1 mb m vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; inverter's 1u pull-up, one input on at a time
XMPMC mb clrb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; forces mb high on clear, then the keeper pulls m low
XMNM2 mf mb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; weak keeper
XMPM2 mf mb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; weak keeper
XMNMK mf clk m vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; keeper pass gate, closed while master is open
XMPMK mf clkb m vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; keeper pass gate
* slave, open while clk is high
XMNS mb clk s vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; pass gate, minimum practical
XMPS mb clkb s vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; pass gate, minimum practical
XMNS1 q s vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; output, drives 5 fF
XMNSC q clr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; holds q low on clear, then the keeper pulls s high
XMPSC xs clr vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; series pair at twice an inverter's 1u pull-up, so en2 rises as fast
XMPS1 q s xs vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; series pair at twice an inverter's 1u pull-up, so en2 rises as fast
XMNS2 sf q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; weak keeper
XMPS2 sf q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; weak keeper
XMNSK sf clkb s vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; keeper pass gate, closed while slave is open
XMPSK sf clk s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u ; keeper pass gate
Cw_m m vss 0.4f
Cw_xm xm vss 0.1f
Cw_xs xs vss 0.1f
Cw_mb mb vss 0.4f
Cw_mf mf vss 0.4f
Cw_s s vss 0.4f
Cw_sf sf vss 0.4f
.ends outbuf_flop

.subckt outbuf ck fclk_en pre bias_en fclk fmon vdd vss

* Buffer ck once
XMNI ckb ck vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; drives 25 fF, sets the combiner's load at 7 fF
XMPI ckb ck vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u ; 2x NMOS for mid-rail threshold

* Monitor branch, never gated
XMNF fmon ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives 5 fF of logic input and 2 fF of wire
XMPF fmon ckb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 2x NMOS for mid-rail threshold

* Rebuild ck for the flops
XMNC ckc ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives two flop clocks, 5 fF
XMPC ckc ckb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 2x NMOS for mid-rail threshold

* Clear the flops while bias_en is low or pre is high
* The clear needs no ck, because ck can stop high when the reference pulse dies in the
* line. bias_en is low from power-up until the logic has left reset, and the logic clears
* fclk_en two reference cycles before it raises pre, so in normal sequencing the clear only
* forces the flops to the state that ck would give them. A reset of the logic drops bias_en
* together with fclk_en, and the clear can then cut the pulse on the spine short.
XMNP preb pre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum, keeps the load on the logic's pin small
XMPP preb pre vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 2x NMOS for mid-rail threshold
XMNB1 clr bias_en xc vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pair, 2x the minimum
XMNB2 xc preb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; series pair, 2x the minimum
XMPB1 clr bias_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives two flops' clear inputs, 8 fF
XMPB2 clr preb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives two flops' clear inputs, 8 fF
XMNN clrb clr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives two flops' clear inputs, 6 fF
XMPN clrb clr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 2x NMOS for mid-rail threshold

* Retime the enable
* The first flop samples on the rising edge of ck and gives the second half a cycle to settle.
* The second flop changes only just after ck falls, while the gate below holds its output low.
Xsample fclk_en ckc ckb clr clrb en1 vdd vss outbuf_flop
Xhold en1 ckb ckc clr clrb en2 vdd vss outbuf_flop
XMNE enb en2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives the gate's enable input, 8 fF
XMPE enb en2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 2x NMOS for mid-rail threshold

* Gate, g = ck and enable
XMPG1 gx enb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; series pair drives the 70 fF first driver
XMPG2 g ckb gx vdd sg13_lv_pmos w=6u l=0.13u ng=1 ad=2.04p as=2.04p pd=12.68u ps=12.68u ; clock input next to the output
XMNG1 g enb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; holds g low when disabled
XMNG2 g ckb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ad=0.51p as=0.51p pd=3.68u ps=3.68u ; falling g, same strength as the inverter stages

* Drive the spine
XMND1 gb g vss vss sg13_lv_nmos w=14u l=0.13u ng=2 ad=2.66p as=4.76p pd=14.76u ps=29.36u ; fanout 5 to the last stage
XMPD1 gb g vdd vdd sg13_lv_pmos w=28u l=0.13u ng=4 ad=5.32p as=7.42p pd=29.52u ps=44.12u ; 2x NMOS for equal edges
XMND2 fclk gb vss vss sg13_lv_nmos w=72u l=0.13u ng=12 ad=13.68p as=15.48p pd=76.56u ps=89.16u ; about 20 ohm into the 2 pF spine, sized for 20-80 % far-end edges under 150 ps at slow
XMPD2 fclk gb vdd vdd sg13_lv_pmos w=144u l=0.13u ng=24 ad=27.36p as=29.16p pd=153.1u ps=165.7u ; 2x NMOS for equal edges

* Wires
Cw_ckb ckb vss 3f
Cw_ckc ckc vss 2f
Cw_fmon fmon vss 2f
Cw_pre pre vss 0.8f
Cw_bias_en bias_en vss 0.8f
Cw_preb preb vss 0.4f
Cw_xc xc vss 0.1f
Cw_clr clr vss 2.4f
Cw_clrb clrb vss 2.4f
Cw_en1 en1 vss 1f
Cw_en2 en2 vss 1f
Cw_enb enb vss 1f
Cw_gx gx vss 0.2f
Cw_g g vss 1.2f
Cw_gb gb vss 5f
Cw_fclk fclk vss 2f
.ends outbuf
