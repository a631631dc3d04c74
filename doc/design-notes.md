# Design notes

Each entry is a failure met while designing, with its cause and the fix.

## Loop and benches

**Behavioural combiner stuck high.** The first behavioural combiner ORed tap 2j with the complement of tap 2j+1, which is true between edges, so ck stayed high after the first edge. The set window of latch j is the time when taps 2j and 2j+1 are both high, after tap 2j has risen and before tap 2j+1 has fallen. The behavioural view now ANDs the two taps.

**Decay fit ran to a drift.** On a settled sequence with only 0.3 ps of noise, the fit of e_n = s + A(1 - β)^n once went to β = 1e-4 and gave s = -63 ps, because a very small β cannot be told from a linear drift. The fit now has a floor of β = 0.02. At that floor the cycle-30 tail alone fails the lock rule, and the loop's β is near 0.1 at the lowest allowed bandwidth.

**Loop bench too slow.** The first loop bench swept 24 delay points on the whole core one after the other, about 70 s each, before a loop transient of about 14 minutes. The delay points now run as separate ngspice processes side by side, four at most, and only the band nearest the period is bracketed.

**First edge faster than a running line.** A quiet line is about 1.2 ns faster on its first edge than the same line once its cells' kicks have moved the starving gates, so a preset taken from the first edge started the loop more than a nanosecond off. The bench now lets the reference run eight cycles with run low and takes the preset on the ninth edge.

**Shot pulse and a long start delay.** With the delay 0.3 ns longer than the period and the line running, the shot pulse swallowed a reference edge while the feedback edge of the cycle before was still in flight, so the PFD set DN for a whole period and paired every later edge wrongly. The bench now starts 0.3 ns short of the period, the case that the shot pulse is built for.

**Loop rings with gate resistors.** With the 30 kΩ gate resistors and the slower VIC, the loop at tt rang (-306, +128, -52, +41 ps) and a 3 pF loop capacitor still overshot by 26 %. The resistors and the starving gates form a 20 ns filter in the path from vc to the delay, which is too close to a loop of β near 0.3. Not fixed. The first-cut shared lines with a 3 pF capacitor settled with a 6 ps overshoot but spread the output periods by 96 ps.

**Reference pulse dies in the line.** At low cell currents the high phase of the reference pulse shrinks along the line until it is gone. It dies on ideal vbn and vbp sources exactly as on the driven lines, and keeps 7.87 ns to tap 16 once the combiner, output buffer and PFD are taken off, so the cause is the tap load and not the bias lines. Each combiner slice's set NAND and reset NOR switch only while the leading edge passes, so that edge carries their Miller and channel charge at every even tap. In band 3 at tt the leading edge took 1.43 ns from an odd tap to the next even tap and the trailing edge 0.57 ns, so the high phase loses about 0.37 ns for every nanosecond of line delay and the 8 ns pulse of 62.5 MHz is gone at about 1.1 periods of delay. The first cut with 30 kΩ gate resistors kept its pulse in every band on the range bench, which was not traced further. Partly fixed: the band legs are 1.33 times the first cut's currents, so band 3 holds 62.5 MHz at tt with its V_lo point at 17.5 ns, where 0.63 ns of high phase is left at tap 16. A tap load that is the same on both edges is not built.

## Range bench

**A guessed period killed the pulse.** The first range bench ran each point at a fixed guess of the period first (32 ns at vc = 0 V). In band 0 at 0 V at tt, where the delay is about 45 ns, tap 16 never crossed VDD/2, because the trailing edge crosses the line faster than the leading one. The first guess now comes from one quiet-line edge, 2 to 5 % short of the running delay.

**Band 3 and band 2 overlapped by 1.3 % at slow.** Without gate resistors the running line's delays at the worst trip points moved, and at slow band 3 read 17.07 ns at V_lo' against band 2's 16.84 ns at V_hi'. Band 2's leg weight went from 0.80 to 0.812, which moved band 2 by about 1.5 % and gave 2.69 % and 3.26 % for the pairs on either side of it at slow.

**A coarse time step aborted.** In band 0 at 0 V with a 40 ns period, an 800 ps maximum step (a fiftieth of the period) stopped with "timestep too small" on a combiner latch node. The step is now the smaller of period/50 and 100 ps, which gave the same delay within 10 ps of a 20 ps step in 42 % of the run time.

**Slow trip deck at fast.** The comparator's trip deck took 437 s at the fast corner against 179 s at tt, with twice the time steps between 0.40 and 0.55 V at -40 °C. The comparator outputs switched cleanly. The node that keeps the solver busy was not found.

## Bias

**Bias settled too slowly.** The first version drove the 0.5 pF of consumer gates straight from its core diodes. With a core loop gain near 0.6 the slow mode had a time constant of about 50 ns, and the start-up kick overshot to four times the final current, so settling took 290 to 480 ns over corners. The output diodes now sit in their own mirror branches, which leaves about 10 fF on the core nodes. Settling is now 100 to 124 ns at every corner and crossing, for 10 µA more supply current.

**Settling measure found the disable edge.** The bias bench first looked for the last 1 % crossing over the whole run and reported 1400 ns, the time of bias_en falling. The error signal is now masked before the disable.

## Window comparator

**Hysteresis read high on a fast ramp.** A 30 mV/µs ramp read 16 to 21 mV of hysteresis against 9 mV static. The off side of the latch fell to 0.05 V and climbed back slowly through a high-impedance node loaded by large load gates (w=3u l=4u). The loads are now w=1.5u l=2u, the same W/L with a quarter of the capacitance, and the bench ramps at 5 mV/µs near the thresholds, close to the pump's slew of 5 to 12 mV/µs into 2 pF.

**Control-section values in ngspice.** `{vdd}` is not expanded inside `.control`, a measured value is lost once the next analysis makes a new plot, and a trigger asked for a falling crossing that did not exist. The benches read the supply from `v(vdd)` and trigger on the first falling crossing.

## Delay line and VIC

**Reference edge into cell 1.** A sharp reference edge gave cell 1 a faster input ramp than the line's own, which moved the next cell's delay by about 140 ps. Two starved shaping cells now sit ahead of cell 1, so tap 0 sees a line-shaped edge and still rises on the falling reference.

**Tap 16 load.** An unloaded dummy cell 18 slowed tap 16 by about 50 ps through the Miller charge of its switching pair. The dummy output is now loaded like a tap, by a cell 19 and PFD-sized inputs, which brought tap 0 and tap 16 within 3.4 ps at tt on the bench's stand-in loads.

**Soft VIC knee.** The output of a five-transistor OTA stops near 0.8 V, so the forcing PMOS never turned off below V0. It leaked 1.6 µA there and G_u·R_u was 0.82 at V_lo. A PMOS follower output stage now pulls the forcing gates to vdd.

**VIC op-amps at the slow corner.** The follower needed 0.6 V of VSG and the 1u/1u mirror masters were weak, so the floor op-amp saturated 37 mV short of V0 and the linear op-amp tracked vc with a slope of 0.87. The masters are now 2u/1u units, the follower is w=8u at 10 µA, and the OTA devices are longer (pair l=1u, loads l=2u).

**Band legs inside the op-amp loops.** The band legs first hung on the op-amp-driven gates, about 1 to 2 pF. They now sink from the cells' PMOS diodes, fed by a passive NMOS sum diode, outside the op-amp loops.

**Delay law steeper than 1/I.** The line's delay goes as I^-1.3, not as 1/I, which breaks the hand rules for the start and overlap margins. The band 1/2 overlap came out at 1.8 % and D_1(0) failed the start rule, both at the worst trip points.

**Bias-line kicks.** Switching kicks on vbn and vbp make each cell slower than the one before, by 1.7 to 3.5 % from cell 4 to cell 16 with bench diodes, which spreads the eight output periods. Stiffer diodes and decoupling reduce it (1.3 % with 20 pF).

**A second operating point of the VIC at vc = VDD.** The tuning sweep on `benches/vic_line.sp` read 7.63 ns for band 1 at vc = VDD at tt, slower than band 0 (6.26 ns), while the range bench's first edge in the whole core read 5.86 ns. The same deck with gmin stepping (`.option noopiter`) also reads 5.86 ns, so direct Newton found a second DC solution, and the line stayed on it for the whole 100 ns run. The sweep now uses gmin stepping. Not traced further: whether the VIC can settle on that state when the logic precharges vc to VDD was not simulated.

## Combiner and output buffer

**ck duty of 74 %.** The latch lets a set override a reset, and the set NAND's second-input PMOS was long and weak, so the set returned high about 630 ps after the odd tap and held the latch past its reset. A short, wide PMOS of the same gate area (so the tap load is unchanged) and a shorter bottom NMOS brought the duty to 57 %.

**ck duty of 57 %.** The reset path went through three gates against two on the set side. The tree now takes the latch's inverted output, so set and reset each reach the tree through three gates. The duty is 44.7 to 52.6 % over corners and crossings.

**Slow far-end edge.** With a 60u/120u last stage the far-end rise was 155 ps at the slow corner. The last stage is now 72u/144u with a 14u first driver, which gives 141 ps at slow and 2.2 mW at fast.

**Combiner skew under mismatch.** The first version spread the eight rising edges by 7.7 to 15.3 ps with the kit's mismatch models on, because the kit's length mismatch is 1.5 % of current at minimum length. The latch and tree timing devices now use L = 0.2 µm, which gave about 3.3 ps sigma an edge on three seeds at tt, for 170 ps more latency.

**Output buffer bench run time.** A 2 ps `.tran` step capped the internal step and a control loop walked 55,000 points, so the bench took 9 minutes. The bench now uses a 10 ps step and counts crossings with vector operations.

## PFD and charge pump

**PFD reset polarity.** The reset came out as armed AND NOT both set, so the detector was reset only while armed. The NAND output is now the active-high reset.

**PFD reset pulse of 670 ps.** A NAND, a long-channel delay chain and a buffer gave about 60 ps a stage at tt. The reset is now one complex gate on the flops' internal nodes, three stages in the loop, which gives 145 ps at tt.

**Pump replica loop oscillated at fast.** In the closed loop at fast the settled phase error wandered between +3.7 and +13.1 ps, about 10.5 reference cycles a turn, and missed the lock rule. A run that saved the pump's nodes showed its replica node swinging 26 mV peak to peak and its UP gate 15 mV at 57 MHz, which the 62.5 MHz reference aliases to the slow wander. The replica loop's only compensation was 0.5 pF on the replica node, so its crossover sat near the UP gate's pole. With up and down held off and vc kicked by 20 mV, the pump alone still swung 4.3 mV at fast, 0.58 mV at tt and 0.15 mV at slow 350 ns after the kick. Fixed with 2 pF on the replica node, which left under 1 µV at all three corners.

## Delay path with the real tap loads

**Stand-in tap loads.** The first cut was sized with small stand-in loads, but the real combiner and PFD put about 32 fF on every tap. With them 16 ns needed 30 µA a cell, twice the design current, and in the loop the fastest band gave 28.9 ns at the window centre at tt, so no band could lock 62.5 MHz. The band currents were sized again from delay-against-current sweeps with the real loads at each corner, and the benches now load the line with the real combiner, output buffer and PFD.

**Cell 1 faster than cell 17.** The second shaping cell carried only a PFD-sized load, which made cell 1 392 ps faster than cell 17. The shaping outputs now carry copies of the combiner's set and reset inputs and a PFD input, the even copy on the first and the odd copy on the second. The match is +3.1 ps at tt, -7.2 ps at slow and +10.7 ps at fast. The copies' partner inputs are held static, which may explain the drift with corner.

**Kicks on the shared bias lines.** Each switching cell kicks its starving gates through its drain charge. On shared lines the eight output periods spread by 82 ps. Adding 2 pF on each line only brought that to 64 ps, because the line's own gates are already about 7.5 pF, and four times stiffer diodes gave 48 ps. Each starving gate now sits behind its own 30 kΩ rppd, which gives 17.5 ps at tt. A 60 kΩ resistor gave 5.2 ps but adds a gate time constant of about 40 ns, close to the loop bandwidth, so it was not adopted.

**Hidden corner compensation.** On shared lines the kicks had slowed the whole line by about 22 %, most at the fast corner, and that was why the first cut's corners nearly coincided. With the gate resistors both 62.5 MHz at slow and 40 MHz at fast fell out of range. Doubling both starving widths cut the slow corner's delay at 20 µA by 15 % through less headroom loss, and new band weights (21/26/32/41) brought all three corners back inside the range rules.

**Delay law with the real load.** With the real load the delay goes as I^-0.55 to I^-1.0, not I^-1.3, so R_u = 40 kΩ would have given β near 0.17. R_u is 26 kΩ, which gives β = 0.247 at tt. β at 40 MHz is about 1.8 times that at 62.5 MHz, so the fast corner at 40 MHz reaches about 5.3 MHz of bandwidth.

**VIC legs and channel-length modulation.** The band legs sit at the drain voltage of the vbp diodes, so m_b read 4 to 14 % above the device count, more in the lower bands. The weights were set from the VIC bench's measured currents.

**Lost vectors in the range bench.** Vectors vanished after each transient, and a stale value was reused when a measure failed (band 0 at fast read 5.52 ns at every point). The bench keeps its results in the constants plot under separate names.

**Break-before-make steering.** In the first pump up/upb and dn/dnb crossed at mid-rail, where both switches of a pair are off, so the source and sink drains moved and about 1 fC a cycle went into vc, a static offset near -63 ps. The final drivers are now skewed (the UP pair with a strong pull-down and a weak pull-up, the DN pair the mirror image) so that the closing switch conducts before the other opens. The net charge is now +23, -33 and +68 aC at 10 µA at tt, slow and fast.

**Feedback side faster.** The fb dummy flop was held clear and loaded its clock less than the arm flop loads the reference clock, the fb clock wire was half as long, and the reset pull-up had the two flop nodes in fixed stack positions, so dn was 14 to 23 ps wider than up. The dummy is now a copy of the arm flop on runb, the wires are equal, and the pull-up is two stacks in opposite order.

**Starved replica loop.** A fixed 5 µA bias into the correction diode forced the replica amplifier to hold a large input offset, so the replica node sat 60 to 100 mV off vc and the currents differed by 5 to 6 % at 10 µA at slow. That diode is now fed from a PMOS on pctrl, so its current scales with Icp. The worst mismatch over the window is now 1 %.

**Pump leakage at 125 °C.** Drain leakage of the precharge stack and gate leakage of large op-amp inputs on vc gave 0.83 nA at slow. The middle node of the precharge stack is now held at the dump node while off, the precharge switches are 1 µm wide and the op-amp inputs are 5 µm by 0.5 µm, which gives 0.235 nA.

**Rejected steering variants.** Cross-coupled NOR and NAND overlap drivers left up at 0.43 V inside a 150 ps pulse (-1.9 fC). All-NMOS steering starved the UP switch by body effect above vc = 0.5 V at 1.14 V, and at 8 µm its gate feed-through added +930 aC. 2 µm NMOS switches with the PMOS design gave +400 aC.

**Time step in the pump bench.** A 50 ps maximum step read +58 aC of net charge against -66 aC at 2 ps, so the pump bench keeps a 2 ps step.

## Logic

**Register writes lost after reset.** Writes made right after the reset was released were lost, because the reset synchroniser holds the logic in reset for two more reference edges, and the forced-band cases at first searched from band 3 and locked. The bench now waits three cycles before its first write, and `doc/logic.md` states that writes are ignored for two cycles after reset.

**No fast-reference case at typical.** With typical parameters band 3 at VDD is 3.19 ns, faster than any reference, so the detector never pairs across two periods and the trial time-out could not be exercised. The `too_fast` case adds 7.55 ns to every band, as the slow corner does, so band 3 at VDD is 10.7 ns against a 9.76 ns period. vc then settles inside the window with a Gray advance of 8, and the time-out raises cal_fail.

**A one-flop Gray sample passes simulation.** In Icarus a Gray count sampled by one flop only shifts the count by a cycle, and every case passed on that version, so it cannot serve as the planted logic fault. The fault is a gate wait shortened to one cycle instead. The two-flop synchroniser is left to the flow's constraints.

## Bias path, stiff lines

**Starving NMOS in weak inversion.** The first cut's 12u/3u starving NMOS sat at about 0.35 V on vbn, near gm/ID 25 rather than the 10 that its comment assumed, so its current sigma was about 1.6 % instead of 0.65 %. The stiff-line cell runs both starving devices in strong inversion, the NMOS at 10u/10u (0.24 %) and the PMOS at 8u/2u (0.34 %).

**Switching pair against tap load.** A switching pair large enough for the 0.4 % budget (5u/1u and 4u/0.5u) gave 6 ns edges against the 8 ns reference pulse at 13 to 24 µA a cell, and no edge reached tap 4. The pair went back to 2u/0.26u. Not fixed. Meeting the budget needs more cell current and band weights sized again for it.

**Follower-driven mirror gates.** At 18 µA the VIC's PMOS follower left too little VSG, so op-amp F stopped 100 mV short of V0 and I_f came out at 12 µA instead of 18 µA. Each op-amp now drives an NMOS transconductor into a PMOS diode that is the master of every copy.

**Two loops on R_u.** Op-amp 0 holding the bottom of R_u while op-amp L forced its top made the two loops oscillate together at 120 to 220 MHz. R_u now goes to ground, and the knee comes from two op-amps on one master diode, so the top of R_u follows the larger of vc and V0.

**Line-driver oscillation.** The first line drivers oscillated near 85 MHz. A resting starving gate sits behind its own channel resistance, so above about 25 MHz the line looks resistive, and the loop gain stayed near 5 dB up to 300 MHz. 20 pF of decoupling on vbn and 10 pF on vbp keep the line capacitive through the crossover.

**A running stiff line falls off a cliff near the period.** On a running line at 62.5 MHz band 2 read 15.6 ns at vc = 0.412 V and 32.7 ns at 0.384 V, and with the band legs scaled by 0.69 band 3 lost its edge at V_lo. The taps of the 0.384 V point show the pulse shrinking from 5.93 ns at tap 0 to 1.66 ns at tap 16, and the first pulse dying before tap 16, so the delay point paired tap 0's ninth rise with the rise a period later. The shrinking is the combiner's tap load of the note above, not the bias lines. This is one reason the stiff-line cell was not kept.

**Kicks with stiff drivers.** With those drivers the settled tap pairs still run from 2007 to 2076 ps at tt (68.7 ps of spread), fast at the ends of the line and slow in the middle, which is the kick pattern. Not fixed.

## Bias path, driven lines

**Driver gains ring with the first-cut master.** The first cut's starving NMOS runs near gm/ID 25, four to five times the gm of the stiff-line master, and its PMOS gates are three times the area, so the stiff-line gains of 10 (vbn) and 8 (vbp) overshot a 3 % step of the leg current by 16 % and 41 %. Gains of 7 and 5, with 12 pF on vbp, give 0.9 % and 1.6 %.

**First-cut band currents too low without gate resistors.** Without its gate resistors the running line is slower, and at the first cut's band currents no band held 16 ns with a live pulse (band 3 at V_hi read 16.47 ns with 1.46 ns of high phase left). The band legs are now 1.33 times those currents.

**Which way was kept.** Neither the stiff-line cell nor the steered cell met all three bias-path budgets, and the stiff-line cell's pulse died near the period. The first-cut cell without gate resistors on the stiff-line VIC and drivers locks at tt and slow, so it is the design. With the decoupling of the note below it carries 66.8 % and 99.2 % of a vc step on the first two edges at tt (44.0 and 101.5 % at slow, 76.1 and 99.9 % at fast), so it misses the first-edge budget (75 %) at tt and slow, the tap-pair spread (41 ps at tt against 8 ps) and the cell's mismatch budget (its starving NMOS near gm/ID 25 gives about 1.6 % of current sigma against 0.4 %).

**Reference spur at slow with 20 pF on vbn.** With 20 pF on vbn and 12 pF on vbp the loop locked at slow with a spur of -26.96 dBc, missing the -30 dBc row that the first cut's gate resistors had met at -45.6 dBc, and the tap-pair delays spread by 65 ps at tt. The spur and the spread are the cells' kicks on the shared lines, which the decoupling divides. Fixed by doubling both capacitors, 40 pF on vbn and 24 pF on vbp, with the driver gains raised to 10 and 7 so that a 3 % step still settles in about 3 ns: the spur at slow is -30.17 dBc and the spread 41 ps at tt. The margin on the spur row is 0.17 dB.

**Tap-pair spread with 40 pF on vbn.** With 40 pF and 24 pF the settled tap pairs still spread by 41 ps at tt and 54 ps at fast, and the deterministic jitter was 46.3 ps at tt and 55.6 ps at fast against 35 ps. Fixed by doubling the decoupling again, 80 pF on vbn and 48 pF on vbp, with the driver gains doubled to 20 and 14 so that each driver's crossover stays near: the spread is 24.7 ps at tt, 24.7 ps at slow and 34.2 ps at fast, and the jitter 31.3, 24.2 and 33.5 ps, in one run a corner that also holds the pump fix below. The two capacitors take about 0.09 mm² of MIM.

**Fast corner did not settle.** At fast the loop's error wandered between +3.7 and +13.1 ps, about 10.5 reference cycles a turn, with vc moving by 0.2 mV, after a clean first approach (-316, -235, -125, -48, -3, +15 ps), and the fit's residual of 2.66 ps missed the lock rule. The cause was the pump's replica loop oscillating near 57 MHz (PFD and charge pump, below). With 2 pF on the replica node the error at fast settles at +8.7 ps by cycle 12.

## Bias path, steered cells

**Dump drop put the starving PMOS in triode.** With 2 µm dump switches and the P dump rail at 0.9 V, the starving PMOS's drain sat at 1.01 V while dumping, leaving it 0.19 V. The dump switches are now 6 µm (P) and 3 µm (N), with the rails at about 0.8 V and 0.4 V.

**Steering still spreads the periods.** With eight-copy diode drivers the kicks of a steered line spread the eight periods by 35.7 ps, 18.5 ps in the core at tt. With ideal bias lines, ripple on the dump rails (23 mV and 40 mV) still gives 11.4 ps. The first-cut starved cell without gate resistors on the same drivers gives 146 ps. Steering cuts the spread about fourfold at about four times the cell current, but diode drivers do not reach 8 ps. This is why the steered way was not kept.

**Weak delay law leaves β low.** The steered line's effective exponent of 0.46 gives β = 0.097 at tt with R_u = 26 kΩ and 3 pF. Reaching 0.22 needs R_u/k of about 11 kΩ and so about 39 µA of pump current. Not fixed, because the steered way was not kept.

**Faster VIC op-amps saturated.** With 20 µA tails and a 40 µA PMOS follower whose bulk was on vdd, the follower needed about 0.7 V of VSG and the op-amp output fell to 0.08 V. Shunt compensation without Miller splitting rang for more than 60 ns. The pole at the R_u node, near 90 MHz, bounds this forcing loop.

**Corner spread of the cell current.** Because I_u follows rppd, the cell current at a fixed vc is 1.57 times higher at fast than at slow, and the in-window range of about 2.5:1 cannot cover both 40 MHz at fast and 62.5 MHz at slow with the steered line's weak law.

## Model bench

**First-cut line creeps after start-up.** A running first-cut line kept changing for about ten edges (band 0 at 0.468 V: 25.22 ns on the first edge, 26.87 ns on the ninth, still moving 35 ps an edge), and a 10 mV step needed about 15 edges to settle. The bench checks that each level has settled and stops otherwise.

**Time step collapse at the reference input.** A step cap of a fiftieth of a long period stopped with "timestep too small" at node ref. The cap is now a hundredth of the period, with one retry at a quarter of it.

**Edge-to-edge wobble.** A steered line wobbled by ±7 ps from edge to edge, and two runs of the same step did not wobble alike, so a per-edge settling test of a 100 ps step could not pass. The final change is now the mean of six edges, and its trend is judged against its own standard error.

**Staircase pulses died at low vc.** The delay staircase ran each band at one reference period, 25 ns for band 0 down to 16 ns for band 3, but at tt the line's delay at low vc is far longer (49.4 ns in band 0 at 0 V). The combiner loads only the leading edge, so the pulse loses about 0.37 ns of its high phase for each ns of delay, and the edges died in the line from 0.444 V down in bands 0 and 1, from 0.396 V in band 2 and from 0.348 V in band 3. Band 0 first stopped on a time step too small at node ref while its pulses died, and with the retry at a quarter of the step cap its transient took 2277 s before the level check failed. Fixed by a probe of three edges 200 ns apart through the quiet line at vc = 0 V, after which the staircase runs at 1.1 times the slowest arrival at tap 16 (62.9 ns for band 0 and 28.2 ns for band 3 at tt). Each step now lands 0.4 ns after a reference edge, so every edge launched in a level ends inside it and four periods leave two settled edges. A band's probe and staircase take 940 s to 1320 s of one core at tt, and the whole bench 25 minutes on four processes. Where the old staircase kept its edges alive, the new delays agree with it within 27 ps, except band 0 at 0.492 V (64 ps), where the old period was shorter than the delay.

**Step cap at the longer periods.** With the step cap at a hundredth of the new periods, 630 ps in band 0, two settled edges of band 0 at 0.444 V differed by 78 ps, against 5.5 ps with a cap of 250 ps. The cap stays at a hundredth of the band's own period, 160 ps to 250 ps.

**Creep at the knee.** After the step to 0.3 V, the knee at tt, the delay rises and then falls for about 200 ns (band 3 from 22.39 ns to 22.11 ns, 50 to 60 ps an edge at first), so four periods did not settle. That level holds ten periods.

**Settling check below the simulator's wobble.** Two settled edges of a steady line differ by up to 15 ps in band 3 at VDD and 37 ps in band 1 at 0 V at tt, while the warm-up rule allowed 5.3 ps and the step rule 2 ps on a flat stretch. The floor of both rules is now 40 ps.

**Model settled slower than the transistor loop.** The loop bench's model, built from the corner's delay points, pump current, loop capacitance and bias-path step, decayed more slowly than the transistor loop (-131 ps against -81 ps five cycles after a -311 ps start at slow), so step_error_pct read 23.9 % at slow, 17.9 % at tt and 13.7 % at fast. The model's detector gave UP and DN a width difference of exactly the phase error, while the detector and pump gates (`benches/pfd.sp`) give 1.40 times it within ±10 ps, 1.31 within ±50 ps and 1.11 within ±200 ps at tt. The model now takes that transfer from the corner's own detector run. Recomputed on the recorded loop runs of commit 4fca341 with the transfer of a separate detector run at each corner, the figure is 11.2 % at slow, 8.6 % at tt and 8.6 % at fast. The loop bench measures it from its own run.

**Loop bandwidth above 4 MHz.** The first model bench run that completed (tt) gave bandwidths of 2.82 to 4.83 MHz with an ideal detector. The detector's measured gain at zero error is 1.45, so β reaches 0.333 at 62.5 MHz in band 3 and 0.681 at 40 MHz in band 0, where the delay law is steepest near V_hi, and the bandwidth reaches 8.27 MHz against 4 MHz. Not fixed yet. A detector whose reset does not race its own set, and a lower Icp copy ratio, would each lower β.

## Bias-path bench

**Pair spread printed in seconds.** The first bias-path bench printed the tap-pair spread in seconds, so it read 0.00. It now prints picoseconds.

**Start-up glitch shifted the pairing.** The first bench paired the k-th rises of tap 0 and tap 16. On the stiff-line cells tap 16 crossed mid-rail twice, 0.1 ns apart, while the line started, and every later edge was paired wrongly. The bench now follows each edge down the even taps, taking at each the first rise after the tap before it.

## Logic gain calibration

**Icarus refused the generated table.** A packed-array localparam holding the sixteen thresholds linted clean in Verilator and synthesised in Yosys, but Icarus stops on packed-array parameters. The generator now writes the table as an if-else chain in a function. Icarus also wanted an explicit cast for an enum chosen by the conditional operator, so those two choices are written as if-else.

**exact_lock lost its divider alignment.** The bench places fmon's edges on exact eighths of the period once the loop first settles, and takes the divider's phase at that moment. With the calibration ahead of the trial, vc passed the lock point while gcal pulled it down, the alignment was taken there, and the precharge that followed moved the divider, so only 6 wraps landed on the reference edge. The alignment is now taken only while run is high.

## Output buffer clear

**fclk stayed enabled with ck stopped high.** The enable flops had no reset and were clocked only by ck. On the bench's stopped-ck case (ck held high after its seventh rise, fclk_en falling 3 ns later and pre 32 ns after that) the first cell held fclk high through the whole wait and then passed the 900 MHz ck that the precharged line gives, with one new rising edge after pre and 1091 mV on fclk after it should have fallen (tt). On the power-up case with the flops preset enabled, one pulse reached the spine while bias_en was still low. Fixed by a clear that needs no ck: clr is high while bias_en is low or pre is high, the master's forward inverter became a NAND with clrb and the slave's output inverter a NOR with clr, so both latches hold a 0 through their own keepers whatever state ck leaves the pass gates in. The NAND's series NMOS and the NOR's series PMOS are twice the old inverter widths, so the flop's own delays stay close. The ck input inverter is unchanged, so the combiner sees the same load. At every corner and crossing the stopped-ck case now shows no rising edge after pre and fclk at most 0.07 mV after its fall, which comes 453 to 822 ps after pre crosses mid-rail, and neither power-up case shows a pulse before the retimed enable.

**Main case started enabled.** With the new cases in the same deck, the operating point put the unreset flops of the main case in the enabled state, one pulse passed before the first enable and the width measure failed. The main case now drives bias_en low for its first nanosecond, so its flops start cleared.

**Main case pulse count moved from 33 to 34.** The enable falls at 65.08 ns, right at a rise of ck, so the sampling flop may take either level there. The new flop takes the old level at tt, fast, fast_hot and fast_wcs and the new one at slow, slow_cold and slow_bcs. Every pulse stays whole, at least 1004 ps wide as before.

**A reset of the logic can cut a pulse short.** An asynchronous reset of the logic while locked lowers bias_en and fclk_en in the same cycle, so the clear acts at once and may end the pulse then on the spine early. Only the exit through the gate wait clears fclk_en two cycles ahead. In a scratch deck at tt (not kept) with both inputs falling just after a far-end rise, that pulse lasted 648 ps against 1003 ps, and a reset that lands closer to the rise would leave a runt. Not fixed.
## VIC gain code and line drivers

**Gain code copies.** The Icp branch has one copy of ML and MF for each of the sixteen gain codes, and only the selected copy's gates follow gate_l and gate_f. A thermometer of increments would need copies as narrow as 0.15 µm at the low codes, and binary weights cannot follow 1.1^(g - 8). With plain widths of 1.1^(g - 8) times the code 8 copy, in fingers of 1 to 2.2 µm, the ratios missed by up to 1.6 % at tt and 1.8 % at fast, narrow fingers carrying more current per µm and the higher codes losing a little to the pump diode's higher voltage. The widths are now corrected by the mean error of tt, slow and fast, and the worst ratio error over the window (0.32 to 0.46 VDD) is 0.10 % at tt, 0.32 % at slow and 0.48 % at fast (`benches/vic.sp`).

**Icp and the loop capacitor.** Code 8 carries 0.81 of I_u, so that code 10 gives 23.8 µA at vc = 0.42 V at tt and β = 0.243, 0.8 % under the aim of 0.245, with G = 1, 35.5 ns/V and 3.48 pF on vc (3.30 pF of MIM and the 0.18 pF that the loop bench measured on vc besides its capacitor). The calibration holds the window's mean Icp times T/C at 0.122 V, so at 40 MHz the mean Icp is 0.122 V·C/25 ns, and Icp at V_lo is about 0.83 of that mean at every corner. The fast corner's 2.97 pF of MIM (3.14 pF on vc) then gives 12.8 µA at V_lo, 12.2 µA with the code half a step low, and 10.8 µA when the window comparators' offsets also narrow the window by 20 mV. The 3.0 pF capacitor would have given about 9.8 µA in that last case, so the capacitor is now 46.85 µm square (3.30 pF at tt). The nominal codes are 10 at tt, 13 at slow and 7 at fast at 62.5 MHz, and 5, 8 and 3 at 40 MHz.

**Line drivers short of phase margin.** `benches/driver.sp` breaks each driver's loop at its master's gate with 1 GH and 1 F, with the quiet line, the 80 pF and 48 pF capacitors, all four band legs' drains and the dn and dp wires on the driver, and the leg current at 20, 45 and 130 µA. With R_D at 15 kΩ the worst margin, at 130 µA, was 43.4 degrees at fast and 42.5 at fast_wcs (46.1 and 44.2 before the unused legs' drains were counted, all with the 1 fF wires of the note below). The pole at d, R_D against about 60 fF of leg and master drains, took about 30 degrees at the 95 MHz crossover. R_D is now 10 kΩ with the gains kept at 20 and 14. The worst margin is 54.0 degrees (fast_wcs, vbn, 130 µA), and the crossover runs from 14 MHz (slow, 20 µA) to 80 MHz (fast, 130 µA). Raising the gains to 24 and 17 to win the crossover back brought the mirror poles nearer and left 47 degrees. The lower crossover lengthens the lag at slow. In the VIC bench (10 mV of vc in band 2) the cell current now reaches 63 % in 6.1 ns at tt, 10.7 ns at slow and 4.1 ns at fast, and overshoots by 8.6 % at tt, 25 % at fast and 26 % at fast_wcs, against 45 % at fast and 45 to 51 % at fast_wcs with the old drivers. Most of what is left is I_u itself, which overshoots by 33 % at fast (30 % before) and 34 % at fast_wcs, so loop L and not the drivers now sets it. The gain decode's switches add a little capacitance on gate_l, which may account for the 3 points.

**Wire and junction loads on the driver nodes.** dn and dp run 60 µm in the floorplan but carried 1 fF, and the band legs carried 0.34 pF of drain area whatever their width. They now carry 12 fF and junctions in proportion to width, which cost the drivers about 1.5 degrees of margin.

**Edge-to-edge wobble of a steady line.** The 37 to 40 ps that two settled edges of band 1 at vc = 0 V differ by at tt is the transient's time step, not the circuit. The core at a 54 ns reference with vc held at 0 V was run twice, with the model bench's step cap for band 1 (215 ps) and with 20 ps. At 215 ps the tap 0 to tap 16 delay moved by +18.7, -11.3, -10.7, +0.9 and +17.4 ps from edge to edge after the warm-up, and tap 0 itself, two cells behind the periodic reference, moved by 20 ps. At 20 ps the delay settled to 37.7738 ns within 0.1 ps from the fifth edge on. In both runs vbn and vbp went through the same 0.6 mV and 1.3 mV of ripple in every period, so the lines hold no slower motion. A cell at vc = 0 V in band 1 takes about 2.3 ns with tap edges of about 3 ns (20 to 80 %), and 215 ps steps misplace the interpolated mid-rail crossings by tens of ps. The runs used the drivers of the note above. The model bench keeps its 40 ps floor on the settling check, because a 20 ps cap would cost it about eight times the run time.

**VIC bench at slow_cold still stops.** A `reset` before each band sweep did not help: bands 0, 2 and 3 then sweep at slow_cold, but band 1 cannot solve its first point (vc = 0, `Timestep too small ... trouble with node "nbias"`), so ngspice apparently keeps the previous sweep's last point (vc = VDD) as its starting guess. A short deck that sweeps band 0 up, comes back to vc = 0 in 50 mV steps and then sweeps band 1 solves band 1's first point (12.1 µA of Icp), so a coarse return sweep after each band is the likely mend. It is not in the bench yet, because the whole bench at slow_cold takes about 30 minutes and was not rerun with it. The rest of the failed run completes: the worst gain-code ratio error is 0.90 %, the code 15 copy keeps 0.63 V across it at V_hi and loses 2.1 % of its 42.7 µA for 100 mV more on its drain, G_u·R_u of the unit branch is 0.988 and 0.981, and the 10 mV step overshoots by 22 % (NMOS) and 20 % (PMOS) with a t63 near 30 ns against 2.5 ns for I_u. That slow rise was not investigated.
## Pulse width through the line

**Combiner loaded the leading edge alone.** The set NAND and reset NOR of every slice switch only while the leading edge of the reference pulse passes (even taps rising), and hung straight on the taps they loaded that edge alone. On an even tap the set NAND's top NMOS (2.4u/0.75u) forms its channel and sees its output fall only when the odd tap beside it is high, which holds on the leading edge and never on the trailing one, where its source sits near VDD - Vt. In `benches/pulse.sp` at tt, band 1, vc = 0.405 V and 25 ns, the rising edges took 1.75 ns a cell and the falling edges 1.20 ns. A 40 % high reference phase widened by 0.31 ns a ns of delay, and a 40 % low phase was lost after tap 12. Bands 0, 2 and 3 at tt behaved alike (+0.32 to +0.37 ns a ns, and the low phase lost after tap 8 to 13). The same deck without the combiner and output buffer changed the width by +0.013 and -0.005 ns a ns, so the bias lines and the PFD were not the cause. Every tap now drives only an inverter pair in the combiner (`combiner_tap`), whose output swings on both edges, and the set and reset gates hang on the buffered taps. The shaping and dummy outputs carry a copy of that buffer (`delay_line_tap`). At each band's slowest point, in both polarities, the change is now -0.001 to -0.068 ns a ns at tt and fast and -0.008 to -0.049 ns a ns at slow in bands 1 to 3. The delay per current fell by about 7 % (16.44 to 15.31 ns for the line at 25 µA on `benches/delay_line.sp` at tt).

**Short phase collapses at slow in band 0.** At slow, band 0, vc = 0.386 V and 40 MHz, where the line takes 32.5 ns, a 40 % high reference phase is 9 ns wide at tap 0 and shrinks to 2.2 ns at tap 15, then is lost. The 40 % low phase keeps its width (-0.028 ns a ns). It collapses in the same way with vbn and vbp held by ideal sources and with the combiner replaced by static copies of its tap loads, so neither the cells' kicks nor the combiner cause it. The taps there need about 7.5 ns for a full swing against a cell delay of 2 ns, so a phase of 9 ns turns each tap back before it reaches the rail, the trailing edge then crosses sooner, and the phase shrinks faster the narrower it gets. The shaping cells also take about 1 ns from a high reference phase at tap 0. Not fixed. A faster swing for the same delay needs a cell whose switching pair hands over nearer mid-rail, which moves the delay per current and the band weights.
## PFD gain and calibration sink

**Detector gain of 1.40 near zero.** The reset came from the y nodes through one complex gate, so it rose while the later flop's y was still falling and discharged that flop's x, which cut its pull-down off mid-set. The earlier flop started its reset from a settled y and took longer to clear, so the UP less DN width grew by about 1.4 times the error within ±10 ps and by about 22 ps in all. Fixed by taking the reset from a separate inverter on each y (qr) through an AOI gate, and by ending each pulse with an NMOS on q that the reset drives directly. y, x and the pull-down stack are restored behind the pulse, and the UP less DN width at the pump's gates now moves by 1.02 to 1.03 times the error near zero.

**Reset line kicked by the falling y nodes.** With the reset gate's own output on the flops' y pull-ups and stack tops, both y nodes falling together pulled that line down through the gate capacitance of the stack tops, and the set of each flop then depended on how close the other one was. Both reset lines are now driven by inverters.

**Pulse end waiting for settled outputs.** While the reset still acted through y and the q inverter, about 110 ps passed between the reset edge and the fall of q, and the outputs had not settled when the reset arrived. The early flop's q stood near VDD, the late one's 100 mV lower, which gave a gain of 1.10 with a 173 ps pulse and 1.02 only with a 234 ps pulse. The direct pull-down on q ends the pulse one stage after the reset, which leaves about 95 ps for the set to settle inside a 140 ps pulse at tt.

**Reset pulse between its limits at every corner.** The pulse scales by 1.40 from tt to slow and by 0.75 from tt to fast_wcs, so a pulse within 100 to 200 ps at both ends must lie between about 134 and 142 ps at tt. The AOI gate's series pair (1.75 um) sets it at 137/136 ps (UP/DN) on the PFD bench at tt.

**Calibration sink ratio.** A 1.25 um wide copy of the 5 um fingers of the reference diode carried 0.67 to 0.74 of its share at tt, and four 5 um fingers in series carried 0.70, because the narrow and the long device leave the diode's threshold and drain-induced lowering. Every NMOS mirror device of the pump is now built of the same 1.25/1 um finger, and the sink is one of the sixteen in the diode. The finger's current still changes by about 0.1 % a millivolt of drain voltage, so a PMOS-input amplifier holds its drain at the diode voltage through a wide cascode.

**Net switch charge after the new detector.** With the new detector the pump bench's net charge at zero error and 10 µA went from +17 aC to -89 aC at tt. The UP driver's weak pull-up was sized against the old, slower fall of q, and the UP gate now stays on 8.4 ps longer than the DN gate instead of 19.4 ps, which is about 110 aC less UP charge a cycle. Not fixed yet. The strong to weak ratio of the UP driver has to be set again from the net charge over corners.

**Bench figure names.** The runner's figure pattern takes no minus sign, so a loop over 8e-6 to 35e-6 gave names such as mismatch_max_pct_8e-6 that the runner dropped, although ngspice printed them. The pump bench loops over 8u, 20u and 35u and divides the sink current by the reference current read through a 0 V source in series with it.
## PFD output drivers

**Net switch charge spread over corners.** With the faster detector the pump's net charge at zero error and 10 µA read -171 aC at slow, -104 aC at tt and -40 aC at fast on a short deck (one detector and pump on the 3 pF capacitor, cycles 2 to 4, time step up to 10 ps, which reads about 15 aC lower than `benches/cp.sp` at tt). A common shift could not bring all three inside ±20 aC. Weakening the UP gate's pull-up (0.53 to 0.4 µm) or strengthening the UP dump gate's pull-up (0.53 to 0.8 µm) moved every corner by 44 to 80 aC but narrowed the 131 aC spread by only 20 to 30 aC. The slow fall of dn set most of the spread, because a weak NMOS at slow holds the DN switch on far longer than at fast. The DN gate's pull-down is now 1 µm instead of 0.38 µm, which gave -26 aC at slow and +2 aC at fast on the short deck. The DN dump gate keeps its weak pull-down, so the dump switch still closes before the DN switch opens at turn-on. On `benches/cp.sp` the net charge is now -26.1 aC at 10 µA and -43.3 aC at 20 µA at slow, and +8.5 aC and -28.8 aC at fast. The tt bench was not rerun. Slow at 10 µA and both corners at 20 µA still miss ±20 aC, and the charge falls by about 17 to 37 aC when the current doubles, so a current-proportional part is left. On `benches/pfd.sp` at tt the chords read 0.995 to 1.033 and the reset pulse 137.5/135.6 ps, as before, while the DN gate is 22.9 ps shorter. The other corners of that bench were not rerun. The reset pulse, whose corner ratio of about 1.88 leaves about 3 ps of margin at each end of 100 to 200 ps, was not changed.

**Calibration sink turn-on.** In the pump bench's sink step gcal rises through 2 kΩ with the loop capacitor at 1.0 V. At tt the sink current stays near zero for about 20 ns while the amplifier's tail charges the cascode gate, peaks at 1.29 times its final value 23.5 ns after the gcal edge, and falls back without undershoot to within 1 % of it 36 ns after the edge (samples at 30, 40 and 60 ns read 1.28, 0.991 and 0.983 of Icp/16). This tt run was on a deck of the sink alone. The bench gives an overshoot of 25 % and 1 % settling in 34.5 ns at slow, where the samples read 1.21 at 30 ns, 0.970 at 40 ns and 0.986 at 60 ns against a final 0.985, so the slow corner undershoots by 1.6 % once before it settles. The calibration counts from the fall of vc_high about 1.6 µs later, so this start does not enter the count.

**Sink figures of the pump bench.** cal_overshoot_pct and cal_settle_ns do not yet measure the cascode loop. The peak is taken from 6 ns, so at fast it caught the spike of the gcal edge itself (1.55 at 6.1 ns), and the last exit from the 1 % band fell at 163.9 ns, after the averaging window, where the detector pumps' reference edge at 163 ns disturbs the shared pbias. The peak must be taken from about 20 ns and the band checked only up to 142 ns. The samples printed by the bench at fast read 1.31 at 30 ns, 0.990 at 40 ns and 0.980 at 60 ns against a final 0.979, which is one overshoot and no ringing.

## Calibrated loop

**The fitted loop gain runs above the small-signal figure.** At tt with code 10 the loop bench's own runs give β = G·Icp·|dD/dvc|/C = 1.00 × 22.86 µA × 38.4 ns/V / 3.49 pF = 0.252 at the lock point, while the fit of the transistor loop's response reads 0.39. The fit is taken over the cycles where the error exceeds 20 ps, from a start 0.3 ns short, where vc sits above the lock point and the running line's delay bends sharply near the period. The model, built from the same delay points, detector transfer, pump current and lag, follows the transistor loop within 6.3 %, so the difference is the large-signal shape of the delay curve and not a missing gain. The bandwidth rows use the small-signal β at the lock point.

**The rail leakage of the calibration sink stopped the model comparison.** The pump's DC sweep reads about a nanoampere the wrong way at vc = 0 and at VDD, where the sink and the UP source have no voltage left, and the model refuses a negative sink current. The loop bench and the model bench now clip that leakage to zero and still refuse a reversal larger than 1 % of the largest current.

**Pump net charge after the detector change (not applied).** The faster pulse ends of the new detector moved the pump's net charge at lock from +17 aC to -89 aC at 10 µA at tt. On a short deck of one detector and pump, the charge read -171, -104 and -40 aC at slow, tt and fast. Changing the UP driver's weak pull-ups moved every corner alike and narrowed the spread by only 20 to 30 aC, because the slow fall of the DN gate set most of it. A 1 µm pull-down on the DN gate (now 0.38 µm) cut the spread to 28 aC, -26 aC at slow and +8.5 aC at fast on benches/cp.sp, with -43 and -29 aC at 20 µA. The change is not in the design, because the closed loop was not rerun with it, and the charge still misses 20 aC at slow and at 20 µA. The static phase error at tt with the present drivers is 10.9 ps against 15.

**Bandwidth above 4 MHz at fast after calibration.** With N0 = 24 and 3.30 pF the model bench read 2.63 to 3.75 MHz at tt, 2.21 to 3.63 MHz at slow and 2.68 to 4.67 MHz at fast. The calibration holds Icp·T/C, but β = G·Icp·|dD/dvc|/C also carries the delay slope over the period, which is steepest at fast and at 40 MHz, and that is not calibrated. The aim is now β = 0.19 at tt and 62.5 MHz (N0 = 31), and the loop capacitor grew by the same 31/24 to 4.26 pF (53.25 µm square), so that the calibrated Icp, and with it the 10 µA floor at V_lo at 40 MHz, is unchanged while β falls by 24/31. The codes at each corner stay where they were, because the count grows with C as N0 does. By the earlier figures the bandwidths should then fall to about 2.0 to 2.9 MHz at tt, 1.7 to 2.8 MHz at slow and 2.1 to 3.6 MHz at fast.
## Model bench cost

**Gain sweep spent its time on operating points.** The gain deck's nested DC sweep of gain1 and gain0 jumps a bit from 0 to VDD at every point, so ngspice solves each of the 16 codes from scratch. On the two VICs and pumps at the window centre both dynamic and true gmin stepping fail after about 30 s, and only then does source stepping solve the point in about 3 s. The deck took 588 s of analysis at tt (7.8 CPU-minutes). The DC decks (gain, pump, bias and node) now set `gminsteps=0`, so they go straight to source stepping, and a deck that fails that way is run once more with gmin stepping. The gain deck then took 42 to 79 s over the three corners, and its 16 currents at tt agreed with the old run's within 1e-6 of their value.

**Line deck held gates it does not load.** The line deck carried the combiner's set, reset and latch gates behind the tap buffers, and every one of them is solved at every time step. Two inverters stand between them and the taps, so they are left out (about a sixth of the devices), and the tap buffers stay as the line's load. Band 3's levels at tt on the new deck with KLU moved by -0.02 to -0.12 % against the old deck, and its lag shares by 2.6 points on the first edge, within the edge-to-edge noise of the running line. The line and detector transients now use KLU, which took 16 % less time on the line deck.

**VDD run cut to two bands.** The VDD run now takes band 3 and then band 1 (9 edges instead of 19). Bands 0 and 2 take those two points above their own levels, placed on their own bias sweeps by vbn - vbp, so they shape only the curve between 0.5·VDD and VDD, where a trial starts. After the switch from band 3, band 1's last two edges still differed by 0.6 % at slow and tt, inside the 2 % that the VDD check allows.

**A delay curve pooled over the bands missed bands 1 and 2.** The first cut ran only band 3 (with the bias-path step), band 0 at 0.39 and 0.28·VDD and the VDD run, and placed all seven levels on one curve of delay against vbn - vbp, from which each band read its own curve through its bias sweep. It took 10.0, 8.4 and 9.0 CPU-minutes at fast, slow and tt. A check at tt that ran band 1 and band 2 at their own three levels on the old deck found the pooled curves off by -1.6 to +4.4 % in delay and -10 to +5 % in the slope between levels. Against the design's band gains the same levels do not lie on one power law either, so the running line's delay depends on the band beyond its DC bias. That cause was not traced further. Every band again runs its own three levels.

**Cost before and after.** In the clean-clone run on commit 0ab694e, with the 8 cores loaded to a load average of about 15, the bench took 32.8, 22.8 and 41.3 CPU-minutes at tt, slow and fast. At tt the four band runs took about 4 to 5 CPU-minutes each, line_top 4, model_gain 8.5 and model_pfd 1.7, and each other deck under 1. After the cut, run standalone on commit abb13f0 with a load average of about 7 from other work, it took the following, the parts given as each run's analysis time in seconds.

| Part | fast | slow | tt |
|---|---|---|---|
| line_b3 (with the bias-path step) | 163 | 136 | 139 |
| line_b0 | 107 | 89 | 94 |
| line_b1 | 106 | 95 | 91 |
| line_b2 | 99 | 89 | 94 |
| line_top (bands 3 and 1) | 78 | 63 | 66 |
| model_pfd | 78 | 61 | 81 |
| model_gain | 77 | 31 | 55 |
| model_bias, model_window, model_node, model_pump | 56 | 37 | 46 |
| Bench in all, CPU-minutes | 13.1 | 11.4 | 12.3 |

The bench is still over its share of 12 CPU-minutes at fast and tt. The gain deck could solve one operating point and step the codes in a transient instead of 16 operating points, which would save most of its minute, but that was not built or run.

**Model-row fault at fast.** With `tests/faults/window_ladder_width.patch` applied to a copy of commit abb13f0, the bench at fast read bw_max_mhz = 4.06 (bw_min_mhz 2.32, codes 9 and 4) against the design's 3.25, so bandwidth_high fails on the fault at fast, by 0.06 MHz. The pooled first cut had read 3.91 on the same fault. The fault was not run at tt or slow.
## Loop bench cost

**Loop bench at twice its CPU share.** At tt on commit 73b9107 the loop bench took 69.97 CPU-minutes stand-alone, with the machine's load average near 8 on its 8 cores: loop transient 33.01, bias path 14.85, delay points 12.58, calibration 5.94, detector 1.58, capacitance 1.16 and pump 0.84. The parts were cut as follows, each checked against that run's own data at tt.

- The calibration deck holds only the count path (bias, VIC, pump with its calibration sink, loop capacitor and window comparator) and halts at the first reference rise after vc_low rises, instead of the whole core run to five ladder-top windows. The line and the combiner load only vbn and vbp, which carry 80 pF and 48 pF of decoupling inside the VIC. At tt vc_high falls within 3 ps of a reference edge, so the count is a tie there. At 1 ns steps the new deck read the fall 1.5 ps after that edge (count 35), at 0.25 ns steps 2.5 ps before it (count 36, as the whole core at 1 ns), so the deck runs at 0.25 ns. At fast both decks counted 28 (code 7).
- The delay points are timed on the third edge instead of the fifth. At tt in band 3 the third edge read within 1.2 ps of the fifth at all four points.
- The bias-path shares come from one stepped run, against the mean of the three settled edges before the step, with the final change taken over edges 4 to 6 after it. On the two runs of the old bench the six shares read within 0.5 points of the two-run figures, the first two within 0.3.
- The loop counts 30 cycles instead of 40. The first 30 cycles of the old run gave spe_ps 11.02 against 10.97, dj_pp_ps 23.31 against 23.25, spur_dbc -42.10 against -41.93 dBc and the same power. 25 cycles moved the spur by 1 dB.
- The detector deck fed each pump an ideal 15 µA for icp_ref. Each pump now takes it from its own VIC at the run's band and code. The widths moved by about 0.2 ps and the gain within ±10 ps from 1.0019 to 1.0023, but the seven VICs make the run 3.8 times as long.

The whole bench then took 49.48 CPU-minutes at tt on the same kind of load (load average 5 to 8): loop transient 25.59, delay points 8.95, detector 5.95, bias path 5.23, calibration 1.78, capacitance 1.16 and pump 0.80. It still misses its share of 35, and the 30-cycle transient alone takes 26. Code, band and preset were unchanged (code 10, band 3, 0.4001 V), and the figures read locked 1, spe_ps 11.02 (10.97 before), dj_pp_ps 23.31 (23.25), power_mw 4.078 (4.078), spur_dbc -42.10 (-41.93), beta_small 0.1981 (0.1979), cal_count 36 and cal_count_model 36 (both as before). step_error_pct fell from 6.86 to 6.18. The model takes the four delay points directly, and the third-edge points differ from the fifth-edge ones by up to 1.1 ps. With the old points and everything else from the new run it read 6.78, and the same points rounded to 1 ps moved it by 0.6, so that figure is only good to about ±0.7 points. A `.option klu` run of the running line saved 8 % of its CPU time and is not used.
## Range bench cost

**Where the range bench's CPU went.** At fast on commit 73b9107 the bench took 31.1 CPU-minutes in 35 runs, with the machine loaded by other work (load average about 7.5 on 8 cores). Shared out by the runs' wall time, the trip points took 0.1, the quiet edges 4.6, the timed runs 20.2 and the pulse runs 6.2. Every run spent about 5 s reading the kit's corner libraries and 6 s finding its operating point. In bands 0 and 1 at V_lo' and 0 V, and in their pulse runs, both gmin steppings failed before source stepping found the point, so eight runs spent about 37 s of CPU on the operating point alone. The periods guessed for bands 0 and 1 at V_hi' and V_lo' came 3.6 to 8 % short of the running delay, so those four points ran twice, about 5 CPU-minutes.

**What was cut.** Every point now finds its operating point by source stepping alone, 8 s where the failed gmin steppings had cost 37 s, and solves with KLU, which took 9 % less CPU on a timed run for a 2 fs change in delay. The window points of bands 0 to 2 take their first period from their own quiet edges at VDD and 0 V, shaped like the next faster band's running delays. This came within 4.2 % at fast and 1.0 % at slow. A guess shaped like band 3 alone fell 8 % short at fast, and one scaled from 0 V like band 3 came 14 % long at slow. A run is accepted when its period is within 5 % of its running delay instead of 3 %. No point ran twice at any corner, and every guess came within 2.1 % at tt. The decks and the pulse run are unchanged. The pulse run keeps its three periods, because its short high phase must end on a long low one to stay readable.

**Effect on the figures.** The CPU figures below were all taken with the machine loaded in the same way. The "before" figures for slow and tt are from the clean-clone run with every bench side by side, since this bench's old code was rerun only at fast.

| Corner | Before (CPU-minutes) | After (CPU-minutes) | After: trip points, quiet edges, timed runs, pulse runs |
|---|---|---|---|
| fast | 31.1 (29.5 in the clean-clone run) | 19.4 | 0.10, 3.21, 11.40, 4.70 |
| slow | 17.8 | 14.7 | 0.09, 2.69, 8.55, 3.37 |
| tt | 21.4 | 16.9 | 0.09, 3.05, 9.88, 3.89 |

At fast every figure stayed within 0.33 % of its old value (overlap_pct 5.438 against 5.456). At tt every figure agrees with the clean-clone run to the digits it gave (fout_low_mhz 241.40, fout_high_mhz 668.13, overlap_pct 3.934, start_min_ratio 0.3435, start_max_ratio 1.777, pulse_min_pct 28.89). At slow two figures moved. overlap_pct read 2.87 against 2.79, because band 2's V_hi' point was accepted at a period 0.8 % short of its delay. At slow the line is still slowing between the first and second edge, and that delay moves 0.09 % for each % of period. The new deck at the old run's period reads 15.4685 ns there, which gives 2.80 %. pulse_min_pct (band 0, short high phase) read 12.28 against 12.56 %. The old deck gives 12.56 % on the same include, and the new deck without KLU gives 12.28 %, so the 0.07 ns comes from the operating point that source stepping finds. That pulse shrinks from 9.0 ns at tap 0 to 3.1 ns at tap 16, so it amplifies small differences in the starting bias. pulse_min_pct is printed but has no sign-off row.

**What is still over the share.** The bench is still above its 12 CPU-minutes at fast and, loaded, at slow and tt. It was not run on an idle machine. About a third of every run is fixed cost: reading the kit's libraries, which comes with sign-off's header, and source stepping. A deck without the combiner's OR tree, several points in one simulator process, and an operating point carried from the quiet run to the timed runs were not tried. A period tolerance that follows the measured slope, or a delay interpolated to the period that equals it, was not built either. Such a change would hold overlap_pct at slow closer than the 5 % tolerance now does.
## Pump net charge at lock, second tuning

**Net charge at 20 µA.** With the DN gate's pull-down at 1 µm the net charge at lock read -26 and -43 aC at slow and +8.5 and -29 aC at fast (10 and 20 µA, `benches/cp.sp`), and -31 and -62 aC at tt on a short deck with a 10 ps step. Split into a part that grows with Icp and a fixed part, the charge was -15, -31 and -28 aC for each 10 µA plus -11, 0 and +30 aC at slow, tt and fast. Steps of 0.1 to 0.4 µm on each driver device that sets a slow edge (the two weak pull-ups of the UP pair, the DN gate's pull-down and the DN dump gate's weak pull-down) and on the UP switch pair moved both parts the same way at every corner, and slow moved about twice as far as fast, so a least-squares fit over slow and fast asked for 8 to 12 times the trial steps. The buffer that holds vbuf is not the source of the fixed part, because its offset is -0.09 to +0.27 mV at the three corners, a few aC on the switch nodes. The DN gate's pull-down is now 1.25 µm, which meets 20 aC at 10 µA at tt, slow and fast and leaves -31 aC at 20 µA at tt.

**Reset pulse near its lower limit at fast.** The pulse read 101 to 102 ps at fast against 100 ps and about 192 ps at slow against 200 ps. The reset gate's series pair is now 1.65 µm instead of 1.75 µm, which lengthens the pulse by 2 to 3 %. The pulse now runs from 103.8 ps (DN, fast) to 197.4 ps (UP, slow), 3.8 ps and 2.6 ps inside the limits. Before, the short deck with a 10 ps step read 101.2 ps at fast and 192.1 ps at slow, 1.2 ps and 7.9 ps inside. The two margins cannot both grow, because the pulse spreads by 1.90 times between fast and slow. A longer pulse also moves the net charge by about -1 aC a picosecond at 20 µA.

The figures below come from `benches/cp_lock.sp`, the pump bench's detector and pump at 10 and 20 µA over two measured cycles with the same 2 ps step, and from `benches/pfd.sp`. The whole pump bench was not rerun, because it takes about 30 CPU-minutes a corner. The pump's cells did not change, so its mismatch, leakage and calibration sink figures stand.

| Corner | Net charge at 10 µA (aC) | Net charge at 20 µA (aC) | Reset pulse up/dn, pfd bench (ps) | Chord gains, pfd bench | Gain within ±10 ps |
|---|---|---|---|---|---|
| tt | -14.2 | **-31.2** | 140.4 / 138.5 | 0.995 to 1.032 | 1.025 |
| slow | -3.7 | +1.1 | 197.4 / 195.0 | 0.996 to 1.032 | 1.021 |
| fast | +9.1 | -15.8 | 105.1 / 103.8 | 0.996 to 1.026 | 1.023 |

At the four crossings only `benches/cp_lock.sp` was run. The detector holds no kit resistor or capacitor, so slow_bcs and fast_wcs read exactly the reset pulse of slow and fast on that deck. The pfd bench and the whole pump bench were not run at any crossing. fast_hot misses 20 aC at both currents, and slow_cold misses it at 20 µA.

| Crossing | Net charge at 10 µA (aC) | Net charge at 20 µA (aC) | Reset pulse up/dn, short deck (ps) |
|---|---|---|---|
| slow_cold | -11.3 | **-28.8** | 187.9 / 185.7 |
| fast_hot | **+24.7** | **+21.2** | 135.4 / 133.7 |
| slow_bcs | -3.6 | +1.2 | 195.9 / 193.4 |
| fast_wcs | +8.8 | -16.2 | 104.1 / 102.7 |


**Model-row fault too close to the limit.** With the re-aimed calibration the window ladder's V_hi segment drawn 0.8 µm wide lifted bw_max_mhz only to 4.06 MHz at fast and left tt and slow below 4 MHz, so a change of 2 % anywhere in the model bench would have let the fault through. The planted slip is now 0.7 µm, which widens the window by about 35 %. On the model bench at fast (commit 9c8e5a8 with the patch on a copy) it reads 4.55 MHz against 3.25 MHz without it, with the counts at 38 and 24 still inside the ladder.

**Static phase error after the DN driver re-tune.** The loop bench at tt on commit 17e5a9a, with the re-aimed calibration and the re-tuned DN driver, read spe_ps 0.59 ps, dj_pp_ps 11.8 ps and spur_dbc -53.1 dBc, against 11.0 ps, 23.3 ps and -42.1 dBc on the same bench before the re-tune. The pump's net switch charge had carried almost all of the static error, and the largest output period was the one that held it. The loop at slow on commit 9c8e5a8 (re-aimed calibration, old DN driver) read a beta_small of 0.163, under the 0.173 of the lock rule's stacked worst case, but it locked with spe_ps 12.4 ps, and the model bench's 200 starts at slow locked in every case. The fitted β there is 0.225.

**Deterministic jitter at 40 MHz.** The loop bench at 40 MHz at tt on commit 9c8e5a8 (before the DN driver re-tune) locked in band 1 at code 5 with spe_ps 10.0 ps but dj_pp_ps 43.9 ps, against 35 ps. In band 1 near V_lo the cells run at about two thirds of band 3's current and each kicks the bias lines for longer, so the spread of the eight periods grows, and the static error adds to the period that holds it. On the re-tuned detector (commit ab7ea2a) the same run read spe_ps 0.41 ps and dj_pp_ps 33.3 ps, so the static error had carried about 10 ps of the spread, and the rest, about 33 ps against 12 ps at 62.5 MHz in band 3, is the kicks of the slower cells. The row is met with 1.7 ps of margin.

## Combiner skew bench

**Tap drivers on a shared bias.** The skew bench (`benches/combiner_skew.sp`) drives each tap from a line cell on one pair of bias lines. With 20 pF on those lines, as in `benches/delay_line.sp`, the seventeen drivers' kicks spread the firing taps by 2.7 ps and the ck edges by 7.2 ps at tt, above the 5 ps limit, although the combiner was not the cause. The bias lines now carry 1 nF each, so that every tap gets the same edge. The firing taps then spread by 0.06 ps and ck by 0.36 ps at tt. The kicks of a running line are counted in the loop bench's deterministic jitter, not in this row.

## Combiner layout

**pSD around the PMOS gates.** The first drawing ended the pSD strip 0.2 µm beyond the PMOS diffusion and failed rule pSD.i (0.3 µm of pSD around a PFET gate) at all 172 PMOS gates. The strip now reaches 0.35 µm below the tallest PMOS and 0.3 µm above the row. The n-type well tap under the VDD rail moved up by 0.1 µm to keep its spacing to the pSD.

**Metal2 area at the tie-offs.** The three stacks that tie the dummy gates' spare inputs to a rail had a Metal2 landing of 0.29 µm square, under the 0.144 µm² of rule M2.d. The landing is now 0.6 µm long.

**Skew from the tree's wiring.** With the tree gates drawn like every other cell (devices in schematic order, one track a net), the extracted combiner read 6.3 ps of skew at tt on `benches/combiner.sp`, against 0.4 ps for the schematic. The input that fired first in each gate took a different path to its devices from its partner, and the two stack nodes (x1, x2) had 4.2 and 2.9 fF of wire, set by where their devices stood. Each tree gate is now drawn as a mirror image about its centre, a for b and one leg for the other.

**Stack nodes on tracks.** Even in the mirror drawing, a stack node on its own track coupled to one input more than to the other. With both inputs on one shared track and the two stack nodes on two tracks, the skew bench read 9.8, 12.1 and 6.6 ps at tt, slow and fast, because the node of the leg that the input a charges sat between the a/b track and its partner. Series devices are now drawn on one diffusion with no contact between the gates, as a stack, so the nodes carry no wire at all. The skew bench on the extracted combiner then read 2.23, 3.42 and 1.44 ps at tt, slow and fast. The remaining spread is about 1 ps between the first-level inputs, because a's track lies below y's and b's above it.

**Coupling between levels of the tree.** The level-2 wires run in their own channel below the tree, 3.5 µm under the level-1 wires. The level-1 wire into b of the first NOR lies over that NOR's own output wire, and the wire into a of the second NOR lies over its own. In the drawing before the stacks the two NORs showed a/b offsets of 1.1 and 3.4 ps at slow. With the stacks the level-2 offsets read 0.3 and 1.0 ps at tt, and the channel was left as it is.

## Logic flow

**Clock groups hide the Gray bound.** With ref_clk and fmon declared asynchronous by set_clock_groups, OpenSTA found no path at all into gray_meta on the synthesised netlist, so the set_max_delay on the Gray bits bounded nothing. Clock groups take precedence over a maximum delay between their clocks. `flow/constraint.sdc` now declares no groups. It keeps the 2 ns bound on the fmon to ref_clk crossing and cuts only that crossing's hold check, and no ref_clk register reaches an fmon register. With the groups gone, check_setup also reported rst_n, vc_high and vc_low as inputs without a delay and the first synchroniser flops as unconstrained. Those inputs now get an input delay of zero against ref_clk, a 2 ns bound and no hold check.

**Detailed routing.** The stock flow ran to the end on the first attempt. Detailed routing started with 358 violations on Metal2 (spacing and shorts) and needed four iterations to reach none, about 6 of the flow's 7.5 minutes on 2 threads.
## Noise bench

**Noise runs without an input.** ngspice aborts a `.noise` run whose input source has no AC value (ac input not found), and each later `setplot` then named a plot that did not exist, so every file held the spectrum of the run before it. Every run now takes vc's source, which carries `ac 1`, as its input, and the bench fails on the log's error lines.

**Spectrum short of 250 MHz.** A sweep of 10 points a decade from 10 kHz to 250 MHz ended at 200 MHz, because ngspice stops at the last decade point under the stop frequency, and the bench refused to carry it onto its grid. The sweep now runs to 300 MHz at 5 points a decade, which also cut the deck's CPU time from 153 s to about 64 s.

**Buffer edges later than a cell delay.** The output edge reaches gb about 1.05 ns and the spine's far end about 1.2 ns after its tap crosses VDD/2, because the tap's slow edge reaches the combiner's threshold late. The first kick plan looked for the buffer's crossing within one cell delay of the tap and failed on gb. It now looks within one output period.

**VIC noise referred at each frequency.** The gain from vc to vbn is 0.24 up to 10 MHz and 0.011 at 200 MHz, past the line drivers' crossover, so the noise referred to vc frequency by frequency grows there while the lines carry less. The bench refers the lines' noise to vc by the gain at 10 kHz.

**Bias-line noise folded onto the reference rate.** The first combination took the VIC's noise only up to half the reference rate. The cells read the bias lines at their own edges, one cell delay apart, so noise from 31 to 250 MHz folds onto the sampled band too. Each band is now weighted by the sum of the cells' phases at its frequency, for the cells ahead of tap 0 and those up to the tap, and then passed through the loop.

**Random jitter over its limit (open).** With the drawn combiner the search picks band 2 at tt, and `signoff sim` reads rj_ps 16.7 ps against 12 ps, of which the VIC carries 15.7 ps and the line 5.6 ps. In a diagnostic .noise run with ngspice's per-device summary (band 3, vc 0.384 V), the noise on vbn from 1 to 30 MHz was 0.12 mV rms and fell only slowly with frequency, and the band leg's PMOS copies (xln3.xtlp and xln3.xcl), the masters xml and xmf, the vbn driver's xmr and the rppd R_u ranked first. The loop corrects only the part below its 2.4 MHz bandwidth, and the edge at tap m keeps m/16 of the rest. The design was not changed. A heavier filter on the bias lines would lengthen the bias path's lag, which already misses its first-edge budget (bias_path_budgets in signoff/pending).
## Mismatch bench

**Band 3 no longer holds 62.5 MHz at tt.** On `benches/mismatch_line.sp` with the extracted combiner, band 3's running delay at V_lo (0.384 V) is 15.881 ns at tt without mismatch, 119 ps short of the period. The same deck with the schematic combiner read 16.014 ns. The search therefore takes band 2 at 62.5 MHz at tt, where the line locks at 0.4825 V inside the window. Under mismatch band 3 held the period at V_lo in samples 2, 4 and 5 and missed it in samples 1, 3 and 6, so the bench runs band 3 at V_lo in every sample as the logic's search would. Not changed: the band overlap still covers 62.5 MHz, but the loop bench's band 3 at tt came from the schematic combiner.

**Whole-line shift under mismatch.** In sample 1 the line ran 4.6 to 5.9 % faster at the same vc than without mismatch, in both bands and at both references. The cells' own mismatch averages over sixteen cells to about 0.4 %, so the shift most likely comes from the shared bias path (the VIC's op-amps and mirrors). The per-tap delays were not compared to confirm it. The loop absorbs it by moving vc, but at 40 MHz band 1 then locked 0.6 mV above V_lo, so a larger shift can push 40 MHz into band 0. The range rows are taken without mismatch and do not show this. Not fixed.

**Period spread under mismatch.** Without mismatch the bench reads 36.4 ps at 40 MHz (band 1) and 13.8 ps at 62.5 MHz (band 2). With mismatch the 40 MHz spread is 60.9 to 109.9 ps over samples 1 to 6, every one over 60 ps, while 62.5 MHz reads 24.8 to 59.1 ps. The starving NMOS of each cell is sized near gm/ID 25 for about 1.6 % of current σ, four times the 0.4 % of the cell budget (see Which way was kept). At 40 MHz, where a cell takes 1.56 ns, that alone is about 25 ps of σ a cell, so a spread near 80 to 100 ps over eight periods is what the sizing predicts. The bench does not separate the cells' share from the combiner's. Not fixed. The starving devices need about sixteen times their gate area for 0.4 %, which adds to the bias lines' capacitance and moves the band weights.

**Output cycle far from lock.** The first version timed the output cycle on every search run and failed on 40 MHz band 1 at V_lo, where the line is 1.56 ns longer than the period. The last latch was still set when the next cycle started, so the first output edge of the cycle came late and the pairing failed. The bench now times the output only on runs within 10 ps of lock.

**Stop time in a slower band.** The first version started every band at V_lo, and band 2 at 62.5 MHz took over 20 ns there, so tap 16 had not risen on the timed edge when the run stopped. A slower band now starts at its expected lock point, and each run's stop time is stretched by the typical model's delay.
## Ripple bench and circuit fault

**Ripple bench result.** `make ripple` (`tekmel/ripple_bench.py`) ran once at tt on the schematic views, on commit 4dc2bbb. The calibration set code 10 (count 36), and the loop started in band 3 at the lock point, vc = 0.3844 V. Over the 8 cycles before the ripple the output periods spread by 13.95 ps. Over the 63 cycles of one ripple period they spread by 238.5 ps, so dj_added_ps read 224.5 ps against the 25 ps of the stretch row. The phase error followed the ripple from -138 to +133 ps while vc moved by about ±8 mV, which is ±0.3 ns of line delay at the lock point's 38 ns/V. The line's delay therefore moves by at least 2 % for 20 mV on the supply, and a loop of about 2.5 MHz bandwidth takes out only part of a 1 MHz disturbance. The run took 57.5 CPU-minutes (47.5 for the 80-cycle transient, 8.9 for the delay points and 1.2 for the calibration) with the machine's load average between 5 and 9. That is over the bench's share of 50 CPU-minutes, so the bench stays a make target, and the row and the bench stay in `signoff/pending`. No change was made to the design for this row.

**Second circuit fault.** `tests/faults/vic_band_leg_width.patch` gives band 2's vbn leg (xln2) band 1's width of 6.06 µm in place of 7.53 µm, as a line copied from the one above would, and leaves its vbp leg at 3.30 µm. Band 2's cells then pull down with about 0.66 of I_u and pull up with 0.812, so band 2 stays between band 1 and band 3 and the range bench still reads every band, but the gap below band 3 opens. The fault is aimed at the band_overlap row of the range bench. With the patch applied to a copy of commit 3308cff, whose circuits are those of this commit, `signoff sim signoff/tekmel.toml range` read overlap_pct -16.98 % at tt, -17.03 % at slow and -14.86 % at fast, each under the 2 % limit, and start_max_ratio also rose to 1.955, 1.959 and 2.023, which misses start_max_delay at fast. The same runs on an unpatched copy read overlap_pct 4.03, 2.97 and 5.53 % and start_max_ratio 1.777, 1.750 and 1.761, and met every range row. These runs used `--workers 1` in the copy's bench command, to keep to two ngspice runs at once beside the ripple bench. A swap of two whole bands' legs was not used, because it would reverse the bands' order, and the range bench's check that each band is faster than the one below it would then stop the bench with an error instead of a figure.

**Model bench after the drawing.** The first clean-clone run with the drawn combiner stopped the model bench at every corner: `benches/model_line.sp` hung the schematic's `combiner_tap` subcircuit on each tap, and the extracted combiner is one flat subcircuit with no such part. The deck now carries the whole combiner as sign-off gives it, with ck unloaded, and loses its estimated tap wires. One band's run at tt took 213 s of CPU on the new deck.
## Noise bench inputs from its own runs

**Inputs typed in from other benches.** The noise bench ran at gain code 10 with a detector gain of 1.025 and a reset pulse of 140 ps, all read from tt runs of the loop bench and of `benches/pfd.sp`. A smaller loop capacitor would have the calibration pick a lower code while the bench kept code 10, and a changed detector left the figure where it was. The bench now calibrates through the loop bench's `transistor_calibration` on `benches/cal.sp` and measures the detector on its own short deck, `benches/noise_pfd.sp`, at its corner, band, code and vc. At tt on commit 0245761 it counted 36 (code 10, as before) and read G = 1.0218, and rj_ps came to 16.665 ps against the typed-in bench's 16.67 ps.

**Reset pulse, flop against gate.** The 140 ps was the flop output's pulse in `benches/pfd.sp` (140.4 and 138.5 ps). The pump conducts while its switch gates are on, and the UP gate is the wider one, because the steering gates fall fast and rise slowly. At zero error on the noise bench's deck the UP gate read 169.1 ps and the DN gate 133.2 ps. The bench takes the gate of the input that sets last, the UP gate at -10 ps (164.5 ps) and the DN gate at +10 ps (129.8 ps), whose mean of 147.1 ps is 4.1 ps under the mean of the two gates at zero error. The pump's part follows the square root of the pulse, so this moves rj_pump_ps by about 1.5 % (0.242 to 0.238 ps).

**CPU time over the share.** With the calibration and a three-offset detector deck added, the bench took 20.09 CPU-minutes at tt on commit 0245761, with the machine's load average near 8.4: kick runs 6.19, delay points 6.10, detector 2.65, .noise 1.54, calibration 1.50, capacitance 1.26 and pump 0.84. Three cuts followed. The detector deck keeps only the -10 and +10 ps pairs, which are all the gain needs, and stops at 22 ns, about 1 ns after the timed gates close. The .noise deck drops the three buffer copies whose probes (ckb rising, g falling, gb rising) no figure read, which took it from 92 s to 39 s. The kicks start one cycle after the first reference edge instead of two, which shortens both kick runs by 16 ns of 98. On commit 58c45af the bench then read rj_ps 16.668 ps (line 5.612 against 5.603 ps, buffer 0.306 against 0.265 ps, the rest unchanged) in 17.85 CPU-minutes, still over the share of 17. The load average stayed between 7.4 and 8.4, and the three delay points alone varied from 116 to 147 s in that run. Not done: one VIC feeding both pumps of the detector deck, which would save about 0.6 CPU-minutes of the detector's 1.96.

**Test margins that hid three wrong expectations.** The noise tests compared picosecond and s²/Hz figures with pytest's default margin, which includes an absolute 1e-12 and so passes any two values that small. With a relative margin alone three expectations failed, and the bench's code was not at fault in any. The flicker case left out the flicker that remains in the white floor at 250 MHz (4e-5 of the figure). The slow VIC case held its noise flat up to 250 MHz, so the bands above the reference folded onto 10 kHz and read 31 % over the unfolded sum. The reference case expected every edge to pass the reference unshaped at β = 0.2, 9 % under the transfer 1 - (m/16)·H(z)·(1 - z). The cases now hold the VIC noise under 1 MHz, subtract the floor's flicker, check the reference at β = 0 exactly, and check it against that transfer at 5 MHz and β = 0.2.


## Register writes and the model's sequencer

**Writes that moved controls with the gate open.** The logic applied a forced code at once, also while gcal was high, so the calibration ran with the sink scaled by the forced code. On the previous RTL the new case gain_during_calibration (40 MHz, Gain 0x8F ten cycles after gcal rose) saw gain leave code 8 while gcal was high. A forced band or code written while locked either moved gain with fclk_en high or was held back silently until the next search, and band_locked and gain_locked failed there. The gate wait chose its next state before the disable and restart overrides, so a disable in its last cycle gave one cycle of precharge with bias_en still high (disable_gate_wait), and a restart after a loss through vc_low was lost and the search went on one band slower (restart_gate_wait). Five of the six new cases failed on that RTL. The sequencer now reads the registers after the cycle's write, takes a write that changes the band, the code, the enable or the restart while locked as a loss, holds gain through the gate wait and at code 8 while calibrating, and lets the gate wait pick its exit after the overrides. A disable now also takes effect in the cycle of its write instead of one cycle later.

**Model sequencer rules.** The model's sequencer tested vc_low before the lock count, counted the current cycle as in the window, summed the edge count over a sliding 16 cycles, failed on vc_high in any trial cycle from 64, saw the comparators one cycle sooner than the logic and had no reset synchroniser. `model/sequencer.py` is now a copy of the RTL's sequencer and registers. The logic bench's model_sequencer case compares both over 30,000 cycles of scripted comparator outputs, fmon edge counts and random writes. The first version of the case never brought vc_low and the lock count into the same cycle, and seldom wrote restart in the gate wait after a loss through vc_low in a forced band, so copies of the model with the vc_low test first, or with the slower resume read before the overrides, passed it. Trials whose vc_low arrives within one cycle of the lock cycle, and restarts in half of those gate wait cycles, now cover both. The case then failed on every copy tried: the vc_low test first, the current cycle counted, vc_high tested from cycle 64 on, a shifted window, one reset cycle more, the gate exit chosen before the overrides (off or slower resume), and a restart lost in the gate wait's last cycle.

**Calibration at the ends of the ladder.** `tests/test_calibration.py` scales the typical calibration sink by the model bench's spread of the count (18 at fast against 22 at tt at 40 MHz, 43 at slow against 35 at tt at 62.5 MHz), moves each comparator's trip point by 10 mV either way and the sink by 2 % either way, and calibrates at six references near each end of the range. The counts run from 15 to 22 at the fast end and from 33 to 47 at the slow end, inside the ladder's 14 to 63, so no reference fails. The low end keeps one count of margin only. The spread is taken from the model bench's recorded counts, not from corner parameter files, which the repository does not hold.


## Mismatch bench without a search

**One timed run a reference.** The bench used to search vc for each reference from typed-in lock points, with the gain codes of the loop bench's tt calibration, and took three full runs a reference (9.1 to 11.1 CPU-minutes a sample). It now probes the bands at V_lo as the logic does, aims vc once, and scales the timed run's periods for the residual e (README, Mismatch bench). The aim takes the log of the delay as straight in the cells' vbn between the two runs of the sample nearest to the period, and the deck's DC sweep of vc turns that vbn into vc. In samples 0 to 3 at tt the aimed runs landed +99.1, +42.1, -21.0 and +59.8 ps from lock at 62.5 MHz and +94.7, +1.6, +130.7 and +49.8 ps at 40 MHz, all within 0.62 % of the period, from brackets that spanned 20 to 40 % of the delay. The widest misses came from brackets across two bands, whose running lines need not share one delay for one vbn exactly.

**Check of the correction.** Sample 1 was run twice with different residuals. A first version kept the 40 MHz band 1 run at V_lo, 44.1 ps from lock, and read 77.23 ps (bound 2.33 ps), and the aimed run 1.6 ps from lock read 77.39 ps. At 62.5 MHz the two runs, 46.7 and 42.1 ps from lock, read 47.48 and 47.15 ps. Both differences lie inside the printed bounds. On the aimed runs of samples 1 and 2 the even shift of e/8 a pair that the bench used before gives spreads 0.05 to 0.39 ps away from the proportional scaling.

**Cost still over the share.** A timed run takes 2.0 to 2.8 CPU-minutes at either reference with the other benches running beside it, so two timed runs alone take more than the 4 CPU-minutes of a sample's share. Each probe adds 1.0 to 1.6 CPU-minutes, and a sample needed three or four of them. Samples 0 to 3 took 7.9 to 9.9 CPU-minutes. Not fixed. A sample could lose most of its probes if all four bands were swept at DC in the first run, so that a band whose vbn at V_lo lies beyond a run already known to be short or long needs no probe of its own.

**Pattern at the corners.** Without mismatch the 40 MHz pattern reads 29.3 ps at slow, 36.7 ps at tt and 45.6 ps at fast, against its budget of 25 ps at every corner, so the line misses it before any mismatch. Not fixed. The fast run's aim landed 214.8 ps from lock, from a bracket of band 2 at V_lo (21.57 ns) and band 1 at V_lo (28.63 ns), and its bound reads 6.5 ps.

## VIC noise scaling

**Five times the current in the noise-setting branches.** Every branch whose relative current noise reaches the cells runs at five times its former current at the same VSG and poles: ML and MF with their diodes xdl and xdf (ten 2u/0.26u units each), the transconductors xtl, xt0 (m=10) and xtf (m=5), the sum copies and the sum diode, R_u and R_f (five strips each, R_u 3.89 kΩ at tt), the band legs (five copies of each leg's `width=`, so that the value keeps its meaning a copy), and in each driver the master (m=10), R_D (five strips, 2.06 kΩ) and the error amplifier's tail, pair and diodes. The drivers' output devices keep their count, so their mirror ratio falls from gain to gain/5 and the loop gain, gm_pair·ratio·gm_master·R_D, stays where it was. The Icp copies keep their widths against masters five times wider, so k at code 8 fell from 0.81 to 0.162 and Icp is unchanged at every code. The op-amps run at twice their current (40 µA tails, two units in each pair and load) with 2 pF output capacitors, which keeps loop L's crossover and halves their input noise power.

**Leg switches as a noise source.** A .noise run of the VIC with ngspice's per-device summary (band 2, code 10, vc 0.4896 V, tt, 2.4 to 250 MHz) ranked the band leg's transmission gates first: xln2.xtlp and xtln gave 34 % of the noise power on vbn and xlp2.xtn 19 % of that on vbp. Their channel noise sits on the copies' gates below the gate node's pole, so it does not fall when the copies grow. Twenty units of each switch took them to about 7 % and 4 %. The summary's labels are shifted by one inside each device in this ngspice, so only each device's sum of terms was used; those sums add up to the total.

**Driver loop gain lost to a soft reference.** With R_D at a fifth, the shared 24.5 kΩ vref took most of the master's signal current into the output resistance of the master and legs instead of through R_D, and the driver bench read 7 to 10 dB less loop gain (crossover 17.8 to 45 MHz against 25 to 54 MHz). Each driver now has its own divider at VDD/2, two 9.8 kΩ strips and 5 pF, which stands to R_D as the old reference did, and the crossover came back to 25 to 57 MHz at tt.

**V0 during precharge.** A line driver whose line rails at vc = VDD passes the master's shortfall through R_D into its reference. With one reference shared with V0, a larger starving NMOS at slow in band 3 would have lifted V0 during every precharge. The drivers' references are now separate from the V0 ladder. At slow with today's starving devices neither driver rails at vc = VDD (vbn 0.76 V, dn 19.9 mV above vref_n in band 3), and `benches/vic.sp` reads V0 unmoved there (v0_rise_vdd_mv_b3 under 1 µV). To see a railed case, copies of the netlist before and after this change were run with the vbn driver's master units at 6u/6u, as the larger starving NMOS would have them, under the head of `benches/vic.sp` at slow in band 3 with vc swept to VDD. Both drivers' lines rail from vc near 0.99 V (vbn 1.04 to 1.05 V at VDD). With the shared reference V0 rose from 0.302 to 0.416 V. With the separate references V0 held 0.285 V from vc = 0 to VDD while vref_n rose from 0.584 to 0.850 V, and vref_n settles back with 4.9 kΩ and 5 pF, about 25 ns, once vc falls. In that copy the shared reference also held V0 17 mV high at vc = 0, from the drivers' offset currents through R_D. With today's masters that offset lifted V0 by 4.7 mV at tt and 1.3 mV at slow at V_lo in band 3, and the cell current at V_lo in band 3 now reads 22.77 µA against 22.62 µA at tt and 19.85 against 19.76 µA at slow on the NMOS read-out device of `benches/vic.sp`, and 26.38 against 26.35 µA at tt on the PMOS one.

**Mirror lengths kept at 0.26 µm.** The masters, legs and sum copies keep the minimum length. In the diagnostic run the density on vbn was nearly flat from 2.4 to 30 MHz, and its rise towards 2.4 MHz, taken as flicker noise, carries about a tenth of the power. The sixteen Icp copies are tuned to ML's 2u/0.26u unit at tt, slow and fast, so a longer ML would have needed them retuned at three corners for that small gain.

**Step response after the scaling.** The VIC bench's 10 mV step in band 2 reads, before and after the scaling, at tt: I_u (through the code 8 copy) t63 2.09 and 2.13 ns, 2 % settling 7.3 and 7.1 ns, overshoot 18.8 and 10.1 %; the NMOS cell current t63 6.1 and 5.8 ns and overshoot 8.6 and 0.3 %, but its 2 % settling grew from 15.6 to 23.8 ns (PMOS 14.3 to 21.7 ns) on a small slow tail. At slow, I_u t63 reads 3.43 and 3.52 ns and the NMOS cell current t63 10.7 and 10.6 ns, and its settling grew from 19.9 to 33.9 ns (PMOS 19.7 to 29.8 ns). At fast after the scaling, I_u t63 is 1.43 ns with 19.7 % overshoot, and the cell current's t63 3.7 ns with 0.3 % overshoot. The tail came with the drivers' separate references: the same scaling on the shared 24.5 kΩ vref settled in 9.8 ns at tt, and 1 pF in place of 5 pF on the separate references gave 36.2 ns at slow. Its cause was not found. The "before" figures come from the same step deck on the netlist before the scaling.

**Icp and the gain codes after the scaling.** `benches/vic.sp` reads Icp at V_lo at code 8 as 18.10 µA at tt, 15.40 µA at slow and 21.41 µA at fast, k at code 8 as 0.162 to 0.163, and the worst of the sixteen code factors 0.10, 0.32 and 0.48 % from 1.1^(g - 8) at tt, slow and fast, as before the scaling. G_u·R_u reads 0.987 and 0.985 at V_lo and V_hi at tt, 0.980 and 0.977 at slow and 0.990 and 0.991 at fast. At tt the supply current of the VIC, the bias and the idle line in band 2 at code 10 rose from 1.19 to 2.61 mA, about 1.7 mW at 1.2 V. The loop bench, which gives the power row, was not run.


## Lag figures and the model bench's line load

**Lag judged by its effect on the loop.** The bias path's first-edge budget of 75 % was set for an uncalibrated β up to 0.5 and is replaced by two figures that the model bench prints at every corner. `peaking_db` is the largest gain of β·L(z)/(z - 1 + β·L(z)) over every reference from 40 to 62.5 MHz, every band whose lock point lies inside the window and both pump sides, with L(z) built from the shares that the line run measures after its 10 mV step and β at the code that the model's calibration picks. An unstable loop reads infinite peaking. `fit_residual_ps` runs the loop bench's -0.3 ns start through the model with the same lag at the 62.5 and 40 MHz codes, in every band that holds the reference inside the window, fits it with `measure.fit_decay` over cycles 5 to 39 as the loop bench does, and prints the largest rms residual. With a lag that reaches 1 - (1 - s)^k by edge k the model gives 0.07, 0.34, 0.61 and 1.12 dB at s = 0.36 for β = 0.25, 0.30, 0.34 and 0.41, under 0.002 dB at s = 0.5 up to β = 0.34, and 4.37 ps of residual with a false static error of 3.07 ps at β = 0.19 and s = 0.36. `tests/test_lag_figures.py` holds these cases.

At tt (`signoff sim signoff/tekmel.toml model --corner tt`, drawn combiner, `--workers 1`) the line run measured 263.9 ps of delay change for 10 mV, with 73.7 % of it on the first edge and 97.3 % on the second. Peaking is 0 dB everywhere, and the worst residual is 0.110 ps (62.5 MHz, band 3, code 9), against 0.5 dB and 1 ps. The same figures on the parameters of the run before the deck change below read 0 dB and 0.107 ps, with 75.8 % and 99.8 %. At fast the line run measured 282.0 ps for 10 mV with 87.8 % on the first edge and 99.5 % on the second, and the bench read 0 dB and 0.033 ps (62.5 MHz, band 3, code 7). Slow was not run on these circuits, and it is the corner where the first calibrated design's lag was slowest (36.3 % on the first edge).

**Line deck without the combiner.** `benches/model_line.sp` carried the whole extracted combiner on the taps, and at tt its five line runs took 1117 of the bench's 1285 s of simulator time. The deck now carries a copy of each tap's load, which the bench takes from the combiner netlist that it is given: the tap buffer's two stages, every capacitor on their nets with the far end grounded, and the set and reset gates that the buffer drives, with their other terminals on their bulk rail. The latches and the merge tree no longer run. At tt the line runs fell to 664 of 858 s and the bench from 22.5 to 15.8 CPU-minutes, still over its share of 12. The line runs now take fewer time points (2926 against 4004 in band 0), but each point still costs about 44 ms, most of it in the VIC (413 devices) and the detector held in reset (112), which the deck keeps because they set the bias and load tap 0 and tap 16. The model part in Python takes about 1.5 CPU-minutes.

The copy lengthens the delays slightly, because switching neighbours' coupling counts as ground.

| Band | vc (V) | Whole combiner (ns) | Tap load copy (ns) | Change |
|---|---|---|---|---|
| 3 | 0.600 | 10.4910 | 10.5068 | +0.15 % |
| 3 | 0.468 | 13.1239 | 13.1497 | +0.20 % |
| 3 | 0.336 | 18.1359 | 18.1487 | +0.07 % |
| 2 | 0.468 | 16.5989 | 16.6246 | +0.15 % |
| 1 | 0.600 | 16.1331 | 16.1728 | +0.25 % |
| 1 | 0.336 | 30.9079 | 30.8898 | -0.06 % |
| 0 | 0.336 | 39.5946 | 39.5971 | +0.01 % |
| 3 | 1.200 | 5.1282 | 5.1273 | -0.02 % |

The model's figures at tt moved as follows: bw_min_mhz from 1.787 to 1.798, bw_max_mhz from 2.757 to 2.759, lock_time_us 4.825 and false_locks 0 both times, calibration codes 9 and 4 both times. The model-row fault (`tests/faults/window_ladder_width.patch`) was checked by running the window deck at tt with the patched ladder and modelling both parameter sets with its thresholds (`--params`): bw_max_mhz reads 4.045 with the whole combiner and 4.097 with the copy, both over the 4 MHz limit, so the fault is still caught. At fast the same check reads 4.571 MHz with the copy (3.274 MHz without the fault). A full bench run under the fault was not made.

| Figure | tt, whole combiner | tt, tap load copy | fast, tap load copy |
|---|---|---|---|
| cpu_minutes | 22.48 | 15.80 | 18.50 |
| lock_time_us | 4.825 | 4.825 | 4.585 |
| false_locks | 0 | 0 | 0 |
| bw_min_mhz | 1.787 | 1.798 | 1.978 |
| bw_max_mhz | 2.757 | 2.759 | 3.274 |
| peaking_db | 0 | 0 | 0 |
| fit_residual_ps | 0.107 | 0.110 | 0.033 |

At fast the whole-combiner deck was run for bands 3, 0 and 1 and then stopped, so it gives no bench figures. Its line runs took 417, 290 and 410 s of simulator time against 265, 155 and 129 s with the copy, and the delays agree within 0.18 %.

| Band | vc (V) | Whole combiner, fast (ns) | Tap load copy, fast (ns) | Change |
|---|---|---|---|---|
| 3 | 0.630 | 10.0226 | 10.0405 | +0.18 % |
| 3 | 0.491 | 12.9866 | 12.9889 | +0.02 % |
| 3 | 0.353 | 18.7772 | 18.7834 | +0.03 % |
| 0 | 0.491 | 29.1473 | 29.1540 | +0.02 % |
| 0 | 0.353 | 41.9301 | 41.9177 | -0.03 % |
| 1 | 0.353 | 33.2269 | 33.1866 | -0.12 % |

Every run was `signoff sim signoff/tekmel.toml model` with the bench at `--workers 1`, on a machine shared with other simulations (load average about 6 to 7 on 8 cores). The whole-combiner figures for peaking_db and fit_residual_ps come from the model part run on that run's saved parameters with `--params`.

## Lock rule and the cost of the loop and range benches

**A loop that never corrects read locked.** A constant phase error fits the loop bench's decay exactly with A = 0, so a dead pump, a detector that never arms or a stuck vc gave locked 1 with spe_ps near 300 ps, and only the static phase error row caught it. locked now also needs the loop to have removed its start: the fitted A must carry at least two thirds of the first error with its sign (A/e_0 ≥ 2/3), and |s| must be under a tenth of |e_0|. The bench prints amplitude_ps and start_removed beside locked. The unit tests in `tests/test_loop.py` run the bench's own figure code on made-up traces: a constant error reads locked 0 although its residual and tail pass, a decay from -300 ps reads 1, a decay of the wrong sign reads 0, and decays that extrapolate to 0.66 and 0.67 of the first error read 0 and 1.

**Pulse widths apart from the range rows.** The range bench's pulse runs fed only pulse_min_pct, which has no row, yet they ran again under the range fault, which judges band_overlap alone. They now run in their own bench, `range_pulse` (`python3 -m tekmel.range_bench --pulses`, `make range-pulse`). It times every band at V_lo' from its own quiet edge, with the same period tolerance as the range bench, and then runs the same pulse deck as before. The range bench and its fault run no pulse. Both were run once at tt with `signoff sim` on the extracted combiner, with `--workers 1` added to the bench commands for the run alone and the machine's load average between 6 and 8.

| Bench at tt | CPU-minutes | Runs | Parts (CPU-minutes) |
|---|---|---|---|
| range | 12.23 | 27 | trip points 0.10, quiet edges 2.90, timed runs 9.22 |
| range_pulse | 8.66 | 13 | trip points 0.12, quiet edges 1.62, timed runs 2.39, pulse runs 4.52 |

The range figures equal those of the last clean-clone run: fout_low_mhz 248.785, fout_high_mhz 687.134, overlap_pct 4.031, start_min_ratio 0.3346 and start_max_ratio 1.777. pulse_min_pct read 30.16 % (30.2 % before), from band 0's short high phase. The V_lo' delays of the pulse bench came within 0.01 % of the range bench's (band 2 19.226 against 19.228 ns), because the quiet edge at V_lo' lands within the 5 % tolerance and one timed run settles it. Under the same load the old range bench would have taken its points' 12.2 CPU-minutes plus the 4.5 of the pulse runs, about 16.7. So at each corner the range bench and its fault are each about 4.5 CPU-minutes shorter, and the three runs (range, range_pulse and the fault) cost about what the old bench and its fault did. The range bench is at about its share of 12 at tt, and its fault, at about 12, is still far over the fault's share of 5. The fault itself was not rerun, since the runs that give band_overlap are unchanged.

**Loop bench runs cut to what the figures read.** Every change below stops a run at an edge or cycle that a figure already needs, so no figure moves:

- A delay point halts on the step where tap 16 rises for the third time, the timed edge, instead of running to 2.5 periods after it (`benches/loop_line.sp`, halt_rises). On the schematic at tt a band 3 point at V_lo' read the same 16.014 ns in 93 s of CPU against 134 s for the full run.
- The search times V_hi only in a band whose V_lo delay reaches the period. At tt on the extracted combiner band 3 reads 15.886 ns at V_lo, so its V_hi run is gone.
- The bias-path step halts on its eleventh rise of tap 16, the last counted edge.
- The loop transient stops half a period after the reference edge of its last counted tap 0 edge instead of 1.5 periods, 34.5 instead of 35.5 periods in all. The spine's first rise of that cycle is the last edge that the figures read.
- The capacitance run stops at 71 ns, just past its second reading at 70 ns, instead of 100 ns. The detector run stops at 22 ns instead of 24 ns, 2 ns after its timed pair's reference edge starts to rise.

The bench was run once at tt with `signoff sim` on the extracted combiner, with `--workers 1` and the load average at 6 to 8. It read locked 1, spe_ps 0.424, dj_pp_ps 13.97, spur_dbc -48.76 dBc, power_mw 4.179, step_error_pct 3.30 and cal_count 36 (code 10, band 2), the clean-clone run's figures to the digits that the README gives, with amplitude_ps -497 against a first error of -305 ps (start_removed 1). It took 48.40 CPU-minutes: loop transient 23.79, delay points 8.82 (five halted runs of 100 to 113 s), detector 7.30, bias path 4.86, calibration 1.91, pump 0.88 and capacitance 0.83. The clean-clone run, with every bench side by side, also read 48.4. The old code was not rerun under the same load, so the saving is estimated from the runs. The halted delay points save about 30 % of their runs and the skipped V_hi one run, together about 4 CPU-minutes, and the shorter loop, capacitance, detector and bias-path runs about 1.5 more. The bench stays well over its share of 35. The loop transient alone takes 24, and the detector with its seven VICs 7. Starting the calibration below VDD, which spends 0.9 of its 1.5 µs coming down to V_hi, and a shorter warm-up would change what the figures see, so they were not tried.

## Mismatch bench cost per sample

**Bias sweep once a band.** Every line run also swept vc over the window at DC, about 10 CPU-seconds a run and five runs a sample. `benches/mismatch_line.sp` now runs the line or the sweep, as `.csparam` values in its control section select. A line run reads its vbn at its operating point (band 3 at V_lo at tt read 0.3960 V, as the sweep did), and the sweep runs once for each band that vc is aimed in.

**Probes with the output gate closed.** A probe holds fclk_en low, as the logic does while it searches, so the spine stays quiet and the run takes fewer steps. At tt band 3 at V_lo read 15.8892 ns on its second edge in 36 CPU-seconds, against 15.8824 ns in 55 s with the gate open. A 200 ps step read 15.8879 ns and saved no CPU, so the probe keeps 100 ps.

**Warm-up kept at two cycles.** Timing the second cycle instead of the third would cut 16 ns of 56 ns from the 62.5 MHz timed run and 25 ns of 85 ns from the 40 MHz one. Without mismatch it holds: runs at tt timed on their second, third and fourth cycles read the corrected spreads below, within 0.21 ps of each other against bounds of 1.4 to 2.4 ps, although tap 0 was still 7 to 12 ps off the period on the second edge.

| Run (tt, no mismatch) | Cycle 2 | Cycle 3 | Cycle 4 |
|---|---|---|---|
| 62.5 MHz, band 3, vc 0.384 V (e -119 ps) | 12.53 ps | 12.32 ps | not run |
| 62.5 MHz, band 2, vc 0.47956 V (e +99 ps) | 14.68 ps | 14.79 ps | 14.77 ps |
| 40 MHz, band 1, vc 0.40389 V (e +95 ps) | 36.84 ps | 36.70 ps | 36.80 ps |

With mismatch it does not. The bench timed on the second cycle (`signoff sim`, bench of commit 2c7d789) read 44.22 ps at 62.5 MHz and 76.28 ps at 40 MHz in sample 1 (bounds 1.53 and 0.98 ps), against 47.15 and 77.39 ps on the third cycle, and 51.52 ps at 62.5 MHz in sample 2 against 53.17 ps. Those differences exceed the printed bounds, so the timed cycle stays on the third edge. That bench took 4.93, 5.08 and 6.75 CPU-minutes for samples 0, 1 and 2.

**Time step kept.** At 40 MHz in band 1 a 62.5 ps step (50 an output cycle) read 25.27 and 33.06 ps on cycles 2 and 3 against 36.84 and 36.70 ps at 31 ps, for about 20 % less CPU a ns, so the timed run keeps 100 steps an output cycle. A finer step than 100 an output cycle was not run, so the figure's convergence in the step is not known.

**Probes still needed.** Every band decision comes from a probe of that band at V_lo. A band's vbn at V_lo from a DC sweep of all four bands would not replace them, because the line's delay follows vbn across bands only to about 1.4 % (band 3 at 0.3960 V read 15.88 ns where band 2 at 0.3953 V read 16.10 ns), and the decisions came within 0.75 % of the period in sample 0 (band 3 at 62.5 MHz) and 0.2 % in sample 1 (band 1 at 40 MHz). A sample therefore still takes three or four probes.

**Result.** On the bench of commit a5b92e1 (`signoff sim` at tt, load average near 8) sample 0 read dj_pp_ps 36.69 ps (bound 2.29 ps) against 36.70 ps before, and sample 1 read 77.02 ps (bound 0.31 ps) against 77.39 ps (bound 0.09 ps), with 62.5 MHz at 14.48 and 47.21 ps against 14.79 and 47.15 ps. Sample 2 read 94.50 ps (bound 7.86 ps) against 95.33 ps. The three samples took 6.78, 7.14 and 8.74 CPU-minutes against 8.91, 7.92 and 9.86 before. The probes took 2.2, 2.7 and 3.8 CPU-minutes (3.8, 3.5 and 5.5 before, each with its own bias sweep), the sweeps about 0.35 and the two timed runs 4.2 to 4.6. The share of 4 CPU-minutes a sample is still not met. Not fixed.

## Delay cell matching, third sizing

**Cell current typed into the Monte Carlo deck.** `benches/cell_mismatch.sp` carried ib = 41 µA, the current that gave 1.5625 ns a cell for one cell size, so any other cell ran at a wrong delay and its σ, taken as a share of that delay, was not at 40 MHz. `tools/cell_mismatch.py` now runs the deck without mismatch at 20 and 60 µA, steps on a power law of delay against current until the mean cell delay is within 0.2 % of 1.5625 ns, and prints ib_ua. It then times the cell at 1.5 and 2 times ib and passes a 40 % pulse of either sign through 17 cells (`benches/cell_pulse.sp`). A cell whose delay rises with current, does not move, or never reaches the target stops the tool, and so does a lost pulse. The deck's period went from 20 to 40 ns so that a cell of up to about 4 ns still gives both edges in the search. On the present cell (`make cell-mismatch CORNER=tt`, commit b6ece08) the tool read:

| Figure | Present cell | Attempt 3 cell |
|---|---|---|
| ib_ua | 16.91 | 48.03 |
| delay_ratio_1_5x, delay_ratio_2x | 1.599, 2.113 | 1.703, 2.033 |
| 40 % high pulse at tap 0, tap 16 | 36.71 %, 35.62 % | 32.03 %, lost |
| 40 % low pulse at tap 0, tap 16 | 43.16 %, 42.80 % | not run |
| cell_fall_ps, cell_rise_ps | 1563.3, 1561.7 | 1530.6, 1588.7 |
| σ falling, rising: starving PMOS | 0.28, 0.00 % | 0.14, 0.00 % |
| switching PMOS | 0.32, 0.64 % | 0.19, 0.24 % |
| switching NMOS | 1.34, 0.25 % | 0.80, 0.18 % |
| starving NMOS | 0.03, 1.16 % | 0.00, 0.43 % |
| all four | 1.05, 1.67 % | 0.68, 0.64 % |

**Third sizing.** The kit draws each device's threshold with 3.9 mV·µm (NMOS) and 2.2 mV·µm (PMOS) over the root of its gate area, and its length and width with 2 nm and 4 nm of σ that do not shrink with area. Six sizings were timed first without mismatch on a one-chain copy of the deck, not kept, with the starving PMOS at 48u/2.5u throughout:

| Switching PMOS | Switching NMOS | Starving NMOS | ib (µA) | Delay ratio at 1.5 and 2 times ib |
|---|---|---|---|---|
| 8u/0.8u | 8u/1.2u | 10u/8u | 131.7 | 1.13, 1.21 |
| 8u/0.8u | 8u/1.2u | 12u/5u | 112.4 | 1.18, 1.28 |
| 8u/0.6u | 12u/0.6u | 10u/7u | 62.5 | 1.31, 1.51 |
| 8u/0.6u | 8u/0.6u | 12u/5u | 50.9 | 1.43, 1.73 |
| 8u/0.6u | 12u/0.8u | 28u/5u | 68.9 | 1.44, 1.76 |
| 8u/0.6u | 12u/0.8u | 40u/7u | 50.7 | 1.75, 2.07 |

A narrower starving NMOS at 5 to 8 µm has less channel charge, but at its higher overdrive it stays in triode through much of the edge, and the delay then hardly follows the current. The two rows with a 1.2 µm switching NMOS and a 0.8 µm switching PMOS need two to three times the current of the last row, and their delay hardly follows it. The last row keeps the 1/I law and is the cell of commit e7e16da. Its Monte Carlo ran on the deck that the tool had prepared at ib 48.03 µA, after the tool stopped on the lost pulse.

**Switching NMOS worse with more area.** The 12u/0.8u switching NMOS read 0.80 %, above the 0.64 % of attempt 2's 8u/0.6u, although its threshold σ is 1.26 mV against 1.78 mV. After a falling input the output starts to rise only once this device stops carrying the pull-up current, so its threshold sets the edge. A wider device turns off lower on the falling input, where the incoming ramp is slower because the previous cell's starving NMOS has left saturation, so each mV costs more time. This cause was not measured. The narrow 4u/1.2u of attempt 2 read 0.35 % at 4.8 µm².

**Pulse lost.** With the attempt 3 cell a 40 % high pulse shrinks to 32.03 % of 25 ns in the two cells ahead of tap 0 and is gone before tap 16, so the pulse row of the line is missed. It is lost with the bias lines' capacitors 100 times larger too (31.80 % at tap 0), so the cell itself holds the memory. In that run the pulse's leading edge took 1.74 ns a cell from tap 0 to tap 8, while the trailing edge took 1.30, 1.16, 0.92 and 0.54 ns a cell for each pair of cells as it closed on the leading one. The edges are split in two. Driven by the reference's 150 ps edge, the first cell's output fell from 1.2 V to 0.59 V within 0.3 ns, as its charge spread onto sn, and then crept down at about 0.13 V/ns (0.38 V at 4 ns, 0.17 V at 5.5 ns), so the next cell switched 3.4 ns later. sn carries the drains of the 40u/7u starving NMOS and the 12u switching NMOS, and how much charge it takes depends on how far it has settled since the last edge. The same slow tail is the likely reason for the switching NMOS's larger share above. Not fixed. These three runs used copies of `benches/cell_pulse.sp`, with the capacitors enlarged or more probes, not kept. The tool on attempt 2's cell (taken from its commit e4046f5, `--cell`, `--no-monte-carlo`) read ib 41.73 µA, delay ratios 1.607 and 2.087, and a high pulse of 33.86 % at tap 0 and 17.11 % at tap 16 (low pulse 45.22 and 39.95 %), so that cell shrinks the pulse in the same way, more slowly. Its Monte Carlo on the same deck at that ib (run by hand after the tool stopped) read, falling and rising, starving PMOS 0.15 and 0.00 %, switching PMOS 0.14 and 0.24 %, switching NMOS 0.62 and 0.14 %, starving NMOS 0.00 and 0.53 %, and all four 0.52 and 0.75 %, within the ±13 % of 32 samples of the earlier deck's 0.53 and 0.77 %.

**Not run.** The line bench, the range, the pulse bench and the loop were not run on the attempt 3 cell, because its σ misses 0.35 %. The drivers, the band legs and the line's wires were not resized for it, so on this branch every bench with the whole line runs the new cell at the present leg currents.

## Clean-clone run on commit 6af6095

The run of `.ci/run` in a clean clone on commit 6af6095 took 70 minutes (4190 s) on 8 cores with nothing else running: 39 minutes for the tekmel benches, 29 minutes for its three faults, and the set-up, unit tests and the combiner's sign-off before them. It passed 512 unit tests and ended SIGNOFF PASS for `signoff/combiner.toml` and SIGNOFF OPEN for `signoff/tekmel.toml`, with every failing item listed in `signoff/pending`. The README's results table takes its figures from this run, except the rows that name another run.

The fitted residual of the loop was 0.45 ps rms at tt, 0.59 ps at slow and 0.68 ps at fast. The fitted β over the large-signal part of the response was 0.30, 0.23 and 0.32, against the small-signal 0.21, 0.17 and 0.24 (Calibrated loop, above). The loop at slow was also run alone on the extracted combiner (`signoff sim`, snapshot of commit de947ea, the same circuits) and printed the same figures.

The model bench took its bandwidths at the code that its own calibration picks at each reference, from the pump's calibration sink and the sixteen code factors measured at that corner. Its calibration counts at 62.5 and 40 MHz were 35 and 22 at tt, 43 and 28 at slow, and 29 and 18 at fast, for codes 9 and 4, 11 and 7, and 7 and 2. The three attempts that brought bandwidth_high within its limit are in `doc/attempts/bandwidth.md`.

Every fault was caught. The model-row fault (`tests/faults/window_ladder_width.patch`) lifted bw_max_mhz to 4.54 MHz at fast, 4.05 MHz at tt and 3.67 MHz at slow. The range fault (`tests/faults/vic_band_leg_width.patch`) took band_overlap to -16.98, -17.03 and -14.86 % at tt, slow and fast, against 4.03, 2.97 and 5.53 % unpatched. The logic fault failed the logic bench.

The model bench took 15.6 to 32.0 CPU-minutes a corner, against 11.6 to 13.2 in the run before, because its line deck now carries the whole extracted combiner (Combiner layout, above).

## Runs on the scaled VIC

After the clean-clone run the VIC was scaled for noise (VIC noise scaling, above). The benches below were run on commit 8922b48 with `signoff sim`, one bench at one corner, on the extracted combiner, unless a row says otherwise. They are not a sign-off run, and the loop at fast and the model at tt and slow with the extracted combiner were not run.

| Bench, corner | Figures | CPU-minutes |
|---|---|---|
| loop, tt | locked in band 2 at code 10 (count 36, model 35); spe_ps 0.15 ps, dj_pp_ps 14.85 ps, power_mw 5.87 mW, spur_dbc -49.2 dBc, step_error_pct 3.01 % | 45.6 |
| loop, slow | locked in band 3 at code 12 (count 44, model 43); spe_ps 3.49 ps, dj_pp_ps 9.91 ps, spur_dbc -51.1 dBc, step_error_pct 5.99 % | 45.7 |
| range, slow | fout_low 260.2 MHz, fout_high 647.5 MHz, overlap 2.96 %, start_min 0.467, start_max 1.744 | 10.0 |
| range, tt | 251.7 and 690.8 MHz, overlap 4.05 %, start 0.336 and 1.811 | 12.2 |
| range, fast | 233.4 and 716.2 MHz, overlap 5.59 %, start 0.262 and 1.831 | |
| model, fast | lock_time 4.53 µs, 0 false locks, bandwidth 1.97 to 3.38 MHz | 18.5 |
| model, tt (`make nominal`, schematic combiner) | lock_time 4.90 µs, 0 false locks, bandwidth 1.95 to 2.85 MHz, peaking_db 0, fit_residual_ps 0.11 | |
| noise, tt | rj_ps 8.32 ps (VIC 6.05, line 5.65, reference 0.70, pump 0.23, buffer 0.23) | 15.0 |

The loop bench at 40 MHz (`make loop-40mhz`, schematic combiner) locked in band 1 at every corner, in 65 to 68 CPU-minutes a corner.

| Corner | Code | spe_ps | dj_pp_ps | spur_dbc | power_mw | step_error_pct |
|---|---|---|---|---|---|---|
| tt | 5 | 2.11 | 29.59 | -49.4 | 4.63 | 7.95 |
| slow | 7 | 3.84 | 22.49 | -49.0 | 4.18 | 7.29 |
| fast | 3 | 0.56 | **35.69** | -51.7 | 5.26 | 4.12 |

dj_pp_ps at fast misses the 35 ps limit, and the miss stands in `signoff/pending` as loop_40mhz. The line's own kick pattern at 40 MHz is over its 25 ps budget at every corner (Mismatch bench runs, below), so the margin there is small.

An earlier run of the loop bench at 40 MHz at tt (commit ab7ea2a, schematic combiner) calibrated to count 23 and code 5 and locked in band 1 with spe_ps 0.41 ps, dj_pp_ps 33.3 ps, spur_dbc -52.6 dBc, power_mw 3.15 mW and step_error_pct 6.36 %, with beta_small 0.239 and a fitted β of 0.38, in 75.7 CPU-minutes. Before the DN driver re-tune (commit 9c8e5a8) the same run read spe_ps 10.0 ps and dj_pp_ps 43.9 ps.

## Bias-path designs compared

The bias-path bench gives the shares of a 10 mV vc step's final delay change that the first two edges after the step carry, and the spread of the eight tap-pair delays. The budgets are at least 75 % on the first edge, at least 97 % on the second and at most 8 ps of spread. No design meets all three. The present design (driven lines, 10 kΩ drivers, combiner tap buffers) meets the second-edge budget at every corner and misses the first-edge budget at every corner, most at slow, where its 10 kΩ drivers cross over at about 14 MHz.

| Design | Corner | first_edge_pct | second_edge_pct | pair_spread_ps | running_delay_ns | Budget |
|---|---|---|---|---|---|---|
| Driven lines with 10 kΩ drivers, combiner tap buffers and code 10 (the design), band 3, lock point 0.392 V | tt | 61.5 | 99.9 | not printed | | at least 75, at least 97, at most 8 |
| As above, code 12, lock point 0.383 V | slow | 36.3 | 103.5 | not printed | | |
| As above, code 7, lock point 0.419 V | fast | 73.6 | 99.6 | not printed | | |
| Driven lines, 80 pF and 48 pF, 15 kΩ drivers (earlier design), band 3, lock point 0.4232 V | tt | 69.1 | 98.7 | 24.7 | 15.98 | |
| Driven lines, as above, band 3, lock point 0.4157 V | slow | 45.4 | 102.6 | 24.7 | 15.99 | |
| Driven lines, as above, band 3, lock point 0.4475 V | fast | 77.0 | 100.2 | 34.2 | 15.98 | |
| Driven lines, 40 pF and 24 pF (not kept), band 3, lock point 0.4232 V | tt | 66.8 | 99.2 | 41.0 | 15.98 | |
| Driven lines, 40 pF and 24 pF (not kept), lock point 0.4157 V | slow | 44.0 | 101.5 | 35.4 | 16.00 | |
| Driven lines, 40 pF and 24 pF (not kept), lock point 0.4475 V | fast | 76.1 | 99.9 | 53.9 | 15.98 | |
| Driven lines, 20 pF and 12 pF (not kept), band 3, vc 0.423 V | tt | 69.8 | 99.3 | 65.0 | 15.99 | |
| First cut with gate resistors (not kept), band 2, vc 0.468 V | tt | 5.3 | 33.9 | 15.6 | 18.14 | |
| First cut with gate resistors, band 3, lock point 0.421 V | tt | 3.0 | 32.7 | | | |
| First cut, band 3, lock point 0.492 V | slow | 1.3 | 21.8 | | | |
| First cut, band 2, lock point 0.484 V | fast | 6.2 | 41.3 | | | |
| Stiff lines (not kept), band 1, vc 0.498 V | tt | 77.7 | 94.3 | 68.7 | 16.36 | |
| Steered cells (not kept), band 2, vc 0.405 V | tt | 77.8 | 109.8 | 18.5 | 16.33 | |
| Steered cells (not kept), band 3, vc 0.515 V | slow | 57.4 | 99.1 | 15.9 | 17.01 | |
| Steered cells (not kept), band 0, vc 0.535 V | fast | 79.2 | 107.1 | 34.1 | 15.36 | |

All rows are schematic. The rows of the present design come from the loop bench's own step run at the lock point (40 ps maximum step, one run against the three settled edges before the step) in the clean-clone run on commit b90941d, which prints no spread or running delay. The bias-path bench was not run on its own with this design. The rows of the earlier design come from the loop bench's runs of this deck at the lock point (20 ps maximum step), one run a corner on commit 4fca341, and the 40 pF rows from commit c557881. The 20 pF row is attempt 6 of `doc/attempts/bias_path_driven.md`. The first first-cut row is one run of this bench at a vc near the lock point, with the line still slowing by about 10 ps an edge, and the other first-cut rows come from the step run inside the loop bench (20 ps step) in the clean-clone run on commit 2d1132b. The stiff-line and steered rows are the runs of `doc/attempts/bias_path_stiff.md` and `doc/attempts/bias_path_steered.md`, whose spreads were taken from the run folders after a fault in the bench's print, mended since. The stiff lines were run only at tt.

## Noise bench runs

The noise bench was run with `signoff sim signoff/tekmel.toml noise --corner tt` on commit 58c45af, one ngspice run at a time (`--workers 1` for that run only), with the extracted combiner. Its own calibration counted 36 and set code 10, the code that had been typed in before. The search picked band 2, because band 3 read 15.89 ns at V_lo, and the runs sat at vc = 0.4896 V, where the line read 15.77 ns against the 16 ns period (lock at 0.4840 V). That design missed the limit, and the VIC's noise on the bias lines above the loop's bandwidth set the estimate, and the VIC was then scaled for noise (VIC noise scaling, above). The second column is the earlier bench with typed-in inputs.

| Figure | tt, own inputs (58c45af) | tt, typed-in inputs (32f34a4) |
|---|---|---|
| rj_ps | 16.67 ps (limit 12 ps) | 16.67 ps |
| rj_vic_ps | 15.68 ps | 15.68 ps |
| rj_line_ps | 5.61 ps | 5.60 ps |
| rj_reference_ps | 0.70 ps | 0.70 ps |
| rj_buffer_ps | 0.31 ps | 0.27 ps |
| rj_pump_ps | 0.24 ps | 0.23 ps |
| cal_count, gain_code | 36, 10 | not run, 10 |
| detector_gain, reset_pulse_ps | 1.0218, 147.1 ps | 1.025, 140 ps (flop pulse of `benches/pfd.sp`) |
| delay_slope_ns_per_v, icp_ua, loop_cap_pf | -32.88 ns/V, 28.45 µA, 4.445 pF | -32.88 ns/V, 28.45 µA, 4.445 pF |
| beta, bw_mhz | 0.2151, 2.42 MHz | 0.216, 2.43 MHz |
| cpu_minutes | 17.85 (delay points 6.41, kick runs 5.11, detector 1.96, calibration 1.57, capacitance 1.25, pump 0.90, .noise 0.64) | 11.76 (delay points 5.19, kick runs 4.20, .noise 0.94, capacitance 0.81, pump 0.60) |

The run of commit 58c45af took 17.85 CPU-minutes against the bench's share of 17, with the machine's load average between 7.4 and 8.4. The runs that both columns share read 14.31 CPU-minutes against 11.76, although the .noise deck and the kick runs had been cut in between. The buffer's part moved from 0.27 to 0.31 ps with the kicks one cycle earlier, which is within the numerical noise of its shifts.

## Mismatch bench runs

The figures below come from `signoff sim signoff/tekmel.toml mismatch --corner tt` with `--samples 0` (no mismatch) and `--samples 2 -j 1` (samples 1 and 2, seeds 1 and 2), on the bench of commit a5b92e1 with the extracted combiner, one ngspice run at a time beside other benches, with the machine's load average near 8. dj_pp_ps came from 40 MHz in band 1 in every sample.

| Sample | 62.5 MHz: band, e, spread (bound) | 40 MHz: band, e, spread (bound) | dj_pp_ps | Runs (probes + timed + sweeps) | cpu_minutes |
|---|---|---|---|---|---|
| 0 (no mismatch) | 2, +92.9 ps, 14.48 ps (1.42) | 1, +92.4 ps, 36.69 ps (2.29) | 36.69 | 3 + 2 + 2 | 6.78 |
| 1 | 2, +41.0 ps, 47.21 ps (2.08) | 1, -5.8 ps, 77.02 ps (0.31) | 77.02 | 3 + 2 + 2 | 7.14 |
| 2 | 3, -24.4 ps, 53.02 ps (1.36) | 1, +124.3 ps, 94.50 ps (7.86) | 94.50 | 4 + 2 + 2 | 8.74 |

The bench of commit 0cc5eba, which swept the bias in every run and probed with the output gate open, read the figures below. In sample 0 the two benches' dj_pp_ps differ by 0.01 ps. In sample 1 they differ by 0.37 ps, more than the present bench's bound of 0.31 ps but within the sum of the two benches' bounds (0.31 and 0.09 ps). Their aimed runs at 40 MHz landed 5.8 ps short of lock and 1.6 ps past it. In sample 2 they differ by 0.83 ps, within either bound.

| Sample | 62.5 MHz: band, e, spread (bound) | 40 MHz: band, e, spread (bound) | dj_pp_ps | Runs (probes + timed) | cpu_minutes |
|---|---|---|---|---|---|
| 0 (no mismatch) | 2, +99.1 ps, 14.79 ps (1.55) | 1, +94.7 ps, 36.70 ps (2.35) | 36.70 | 5 | 8.91 |
| 1 | 2, +42.1 ps, 47.15 ps (2.14) | 1, +1.6 ps, 77.39 ps (0.09) | 77.39 | 5 | 7.92 |
| 2 | 3, -21.0 ps, 53.17 ps (1.18) | 1, +130.7 ps, 95.33 ps (8.33) | 95.33 | 6 | 9.86 |
| 3 | 2, +59.8 ps, 54.15 ps (3.43) | 1, +49.8 ps, 102.59 ps (3.46) | 102.59 | 5 | 9.26 |

A sample took 6.78, 7.14 and 8.74 CPU-minutes in samples 0 to 2, against 8.91, 7.92 and 9.86 on the bench of commit 0cc5eba and a share of 4, with the machine's load average near 8 in every run. The probes took 2.2, 2.7 and 3.8 CPU-minutes of that (3.8, 3.5 and 5.5 before, each with its own bias sweep), with four probes in sample 2, and the two bias sweeps 0.34 to 0.37. The two timed runs, 4.2 to 4.6 CPU-minutes, now take most of a sample, because their two cycles of warm-up and their 100 steps an output cycle are what the figure needs (Mismatch bench cost per sample, above). The bench before these, which searched vc, read 36.4 ps without mismatch and 76.3, 93.6 and 102.3 ps in samples 1 to 3.

Without mismatch at slow and fast (`signoff sim signoff/tekmel.toml mismatch --corner slow --samples 0`, and the same at fast), the line's pattern at 40 MHz reads 29.34 ps (bound 0.31 ps) at slow and 45.57 ps (bound 6.53 ps, e = +214.8 ps) at fast, against 36.70 ps at tt and the 25 ps that the plan gives it. At 62.5 MHz it reads 12.85 ps at slow and 24.14 ps at fast. Both corners locked 62.5 MHz in band 3 and 40 MHz in band 1, and took 8.99 and 10.44 CPU-minutes.

The bench before these, which searched vc, read 36.4 ps without mismatch and 76.3, 93.6 and 102.3 ps in samples 1 to 3.

## Line kicks at 40 MHz

**Pattern at half the reference period.** With the line running at 40 MHz in band 1 near lock, the eight output periods are short at the start and end of each half reference cycle and long in its middle (3116, 3135, 3138, 3115, 3119, 3133, 3140 and 3108 ps at fast, 32.3 ps of spread). The shaping and dummy cells of each edge switch while the other edge is at tap 0 or tap 8, so the bias lines see twice the switching rate there. vbp swings 1.30 mV peak to peak at fast against 0.64 mV on vbn, because it has the smaller capacitor and the weaker driver. Adding the 17 pF that the floorplan still has room for on vbp took the spread from 32.3 to 28.1 ps at fast and from 32.0 to 30.5 ps at tt, short of the 25 ps budget, and it was not kept (doc/attempts/loop_40mhz.md). Not fixed.

## Loop capacitor split between the rails

**The line's delay follows VDD.** The supply bench (`make supply`) on the design with the whole loop capacitor to vss (commit 95dc957, schematic views, tt) found band 2 with the lock point at 0.4848 V and a running delay of 15.956 ns. With vc held on its capacitor the delay rose by 363 ps for +20 mV and fell by 331 ps for -20 mV, so delay_per_vdd read 1.37 (up) and 1.25 (down) % of delay for each % of VDD, against 0.1. The bench took 18.2 CPU-minutes (5.9 for the band search, 12.3 for the three stepped runs), over the 3 CPU-minutes that the plan gives it.

**Split and what was run on it.** The loop capacitor is now 2.56 pF to vss and 1.70 pF to vdd (0.4 of the total, near vc/VDD at the tt lock point), with the same 4.26 pF in all, and the calibration deck carries both halves. The loop bench at tt on the split (`signoff sim ... loop --corner tt`, commit b43b764, extracted combiner) locked in band 2 at code 10 (count 36) with spe_ps 0.149, dj_pp_ps 14.84, power_mw 5.87, spur_dbc -49.2 and step_error_pct 3.01, the figures of the design before the split, in 38.2 CPU-minutes. Not run on the split: the supply bench at any corner, the ripple bench, and the lock plot, so the share x = 0.4 has not been checked against the 0.1 %/% aim.

## Precharge against the synchronised vc_high

**Instant precharge in the model.** At slow (ss, 1.14 V, 125 °C, wcs) and 62.5 MHz a wake-up from vc = 0 V ends in cal_fail. The pump's 1 µm precharge switch lifts the 4.26 pF only to 0.784 V in the logic's four precharge cycles, and vc_high rises 60.8 ns after pre. The first calibration cycle reads vc_high as the synchroniser took it at the third precharge edge, 48 ns after pre rose, sees it low, takes it as fallen and counts from the top of the precharge to 64, code 15 and cal_fail. The loop model hid this, because `Loop.cycle()` set vc to VDD at once while pre was high and its window comparator, read at each period's end, had no delay. The model bench now measures the precharge curve and the comparator's four delays on `benches/model_precharge.sp`, and the model follows them (`doc/model.md`, Precharge and comparator delays). A parameter set without the curve refuses a cycle with pre high.

**The fault at slow.** `python3 -m tekmel.model_bench --corner slow --out build/model/slow` on commit 1b16e45, with the sequencer of that commit (`model/sequencer.py`, the copy of `rtl/tekmel_ctrl.sv`), read false_locks 8, cal_fails 8, harmonic_locks 0, no_locks 0 and lock_time_us 22.21, which is the 1,200 periods that a failed start counts. The bench of commit 38f1258, just before, read false_locks 0 and lock_time_us 5.375 on the same block figures. The other figures did not move: bw_min_mhz 1.70, bw_max_mhz 2.46, peaking_db 0, fit_residual_ps 0.139, counts 44 and 28 (codes 12 and 7) at 62.5 and 40 MHz. The failed starts, each in band 3 at code 15 with no trial, were:

| Start | Reference | vc0 | Thresholds |
|---|---|---|---|
| 11 | 62.500 MHz | 0.122 V | -10/+10 mV |
| 44 | 62.067 MHz | 0.073 V | random |
| 53 | 54.029 MHz | 0.050 V | random |
| 56 | 60.639 MHz | 0.120 V | random |
| 62 | 59.184 MHz | 0.099 V | random |
| 103 | 57.292 MHz | 0.067 V | random |
| 176 | 56.506 MHz | 0.054 V | random |
| 188 | 61.171 MHz | 0.046 V | random |

`sequencer.wake_up` on the saved slow parameters from vc0 = 0 V locked at 40 MHz (band 1, code 7, 5.45 µs) and ended in cal_fail at 50, 55 and 62.5 MHz (code 15, no trial). A start fails when vc_high, the curve's time to V_hi plus its 19.5 ns delay, comes after three periods: below 9 mV of vc0 at 50 MHz, 93 mV at 56 MHz and 165 mV at 62.5 MHz, and at no vc0 below 49.8 MHz. About 4 % of starts uniform over 40 to 62.5 MHz and 0 V to VDD fall there, which is the 8 of 200 above.

**At tt.** `make nominal` on commit 1b16e45 read false_locks 0, lock_time_us 5.10 (4.90 on the bench of commit 38f1258) and the same bandwidths, counts and codes. Its parameters equal that earlier bench's in every field but the three new ones. Against the `model/nominal_tt.json` that was checked in, leak_a (21.65 to 21.19 pA), cap_f (4.4539 to 4.4546 pF) and the low end of the leakage range moved, and the earlier bench reads the new values too, so they moved before commit 38f1258. The logic bench on the new nominal parameters (`make logic`, commit 1b16e45) read failures 0, cases 24 and reset_unknowns 0. At tt vc_high rises 42.1 ns after pre from 0 V, inside the 48 ns.

**Cost.** The model bench took 6.17 CPU-minutes at tt and 5.79 at slow on commit 1b16e45, against 6.64 and 5.69 on commit 38f1258, with up to two other benches running beside it on the 8 cores. The precharge deck took 11 to 13 s of analysis. A step cap of 0.25 ns took 43 to 52 s and moved the four delays by 0.3 ns at most, so the deck runs at 1 ns. The model part alone (`--params`) went from 0.28 to 0.31 CPU-minutes at slow.

## Wake-up calibration bench

**Operating point from 0 V at slow_cold.** The first run of `benches/cal_wake.sp` from vc = 0 V at slow_cold (commit 40eb343) stopped in its operating point, after gmin and source stepping had failed, while the run from 0.30 V converged and a held vc of 1 mV converged too. gmin 1e-14, more gmin steps and reltol 1e-4 did not help. The deck now shunts every node to ground through 1 TΩ (`.option rshunt=1e12`), which converged. At slow the figures moved by 0.4 mV (vc_release_v) and 1.6 ps (high_after_pre_ns) at most, and every count and code stayed the same.

**Calibration from a discharged capacitor.** `python3 -m tekmel.wake_bench` ran on commit 1aa3f9d with schematic views, at slow, slow_cold, tt and fast at 62.5 MHz and at slow at 40 MHz, one corner at a time with two ngspice runs at once. Each run co-simulates the RTL of that commit in Icarus. The zero start holds vc at 0 V and the loss start 20 mV under the tracking low trip point (low_trip_track_v 0.3212 V at slow and slow_cold, 0.3383 V at tt and 0.3562 V at fast). The table gives every figure that the bench printed.

| Corner | MHz | Start, vc0 | cal_fail | gain_code | count | precharge_cycles | vc_pre_v | vc_release_v | high_after_pre_ns | trial |
|---|---|---|---|---|---|---|---|---|---|---|
| slow | 62.5 | zero, 0 V | 1 | 15 | 64 | 4 | 0.0239 | 0.8018 | 59.07 | 0 |
| slow | 62.5 | loss, 0.3012 V | 0 | 12 | 44 | 4 | 0.3148 | 0.9711 | 36.76 | 1 |
| slow_cold | 62.5 | zero, 0 V | 1 | 15 | 64 | 4 | 0.0133 | 0.8349 | 65.94 | 0 |
| slow_cold | 62.5 | loss, 0.3012 V | 0 | 12 | 44 | 4 | 0.3133 | 1.0014 | 43.85 | 1 |
| tt | 62.5 | zero, 0 V | 0 | 9 | 35 | 4 | 0.0189 | 1.0814 | 41.16 | 1 |
| tt | 62.5 | loss, 0.3183 V | 0 | 10 | 36 | 4 | 0.3325 | 1.1464 | 26.47 | 1 |
| fast | 62.5 | zero, 0 V | 0 | 7 | 29 | 4 | 0.0179 | 1.2456 | 27.94 | 1 |
| fast | 62.5 | loss, 0.3362 V | 0 | 7 | 28 | 4 | 0.3509 | 1.2537 | 18.69 | 1 |
| slow | 40 | zero, 0 V | 0 | 7 | 28 | 4 | 0.0248 | 1.0365 | 59.00 | 1 |
| slow | 40 | loss, 0.3012 V | 0 | 7 | 28 | 4 | 0.3148 | 1.0943 | 36.74 | 1 |

At slow and slow_cold the zero start ends in cal_fail with count 64 and code 15. The pump's 1 µm precharge switch lifts vc only to 0.80 and 0.83 V in the four precharge cycles, and vc_high rises 59.1 and 65.9 ns after pre. The logic's first calibration cycle reads vc_high as it was sampled at the third precharge rise, 47.7 ns after pre rose, sees it low and counts from the top of the precharge. The count therefore includes the descent from 0.80 V to V_hi and reaches 64 before vc_low rises. At tt, fast and at 40 MHz vc_high rises before that sample (41.2 and 27.9 ns against 47.8 ns, and 59.0 ns against 74.7 ns at 40 MHz), and the count runs from the fall of vc_high as intended. In every run that ended in a trial, the count on the comparator crossings of the trace (`count_cycles` in `model/calibration.py`) equals the Count register. The loss start at slow_cold clears the sample by 4 ns only (43.8 ns against 47.8 ns). Not fixed in the RTL of commit 1aa3f9d.

Note that vc is not held at its start through the 40-cycle bias wait. It rises by 13 to 25 mV from 0 V and by about 14 mV from the loss start before pre rises. The cause was not traced. At tt the zero start counted 35 (code 9) against 36 (code 10) from the loss start and from `benches/cal.sp`. Both counts are those of the trace's own crossings, so the difference is where the crossings fall between reference rises, and it was not run further.

The bench took 3.38 (slow), 3.46 (slow_cold), 3.72 (tt) and 4.19 (fast) CPU-minutes at 62.5 MHz, and 4.28 at slow at 40 MHz, with other benches running on the machine. The zero and loss runs took 72 to 125 s each and the window run 14 to 18 s. Under `signoff sim` with the cells bias, vic, cp and window, the bench of commit 1aa3f9d ran at slow and printed the figures of its standalone run to every digit in 2.99 CPU-minutes.

## Precharge that waits for vc_high

**The fix.** The precharge lasted exactly 4 cycles, shorter than the switch needs from a discharged capacitor at slow. Every precharge now lasts at least 4 cycles and until the synchronised vc_high is set, and ends in cal_fail after 32 cycles without it (`rtl/tekmel_ctrl.sv`, copied in `model/sequencer.py`). The model bench at slow on commit e7af60f with the fix read false_locks 0, cal_fails 0 and lock_time_us 5.60, with the same bandwidths, counts and codes, in 5.42 CPU-minutes. The same bench with `model/sequencer.py` of commit 38f1258 put back read false_locks 8 again (5.30 CPU-minutes), so the 8 starts come from the sequencer's rule alone. The logic bench's wake_discharged case reads count 64 against the model's 45 on the old RTL and 45 on the new one, where the precharge lasts 6 cycles (slow) and 7 (ss, 1.14 V, −40 °C). `make wake` on the fixed RTL (commit e1669bc at slow, tt and fast, commit 5b6fd69 with the 1 TΩ shunt at slow_cold) read zero_cal_fail 0 and loss_cal_fail 0 everywhere. From 0 V the precharge took 6 cycles at slow (vc 1.02 V as pre fell, count 44, code 12), 7 at slow_cold (1.10 V, count 44, code 12), 5 at tt (1.15 V, count 36, code 10) and 4 at fast (1.25 V, count 29, code 7). From the loss start it took 5, 5, 4 and 4 cycles with the same codes. Each run ended in a trial.
