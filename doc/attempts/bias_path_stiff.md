# Bias path with stiff lines

This record covers the delay path built as plain starved inverters on stiff bias lines, without gate resistors. It lists every attempt on the bias-path bench (`python3 -m tekmel.bias_path`) and the block benches that led to it, with the figures each gave and why the change was kept or dropped.

## Design

The cell is a plain starved inverter. Its starving devices are sized for matching rather than for headroom: the NMOS is a 10 µm square and the PMOS 8 µm by 2 µm, so both run near gm/ID 6 at the 40 MHz lock current instead of in weak inversion. The switching pair keeps the first cut's 2u/0.26u, because a pair large enough for the mismatch budget stopped the line (attempt 7).

The VIC forces vc across R_u and V0 across R_f with PMOS-input op-amps. Each op-amp drives an NMOS transconductor into a PMOS diode, and the diode is the master of every copy, so the master gates are low-impedance nodes at any current. The op-amps are compensated by a grounded capacitor at their first-stage output, which carries no signal current, so no doublet appears inside the loop.

The band legs are copies of the masters whose gates are switched, so only the selected leg loads the master. The vbn reference is a pair of PMOS legs on the two masters and the vbp reference an NMOS leg on the sum diode, so the two lines are driven side by side.

Each bias line is driven by its own loop. A master of the cell geometry hangs on the line, the leg current flows into its drain, and an amplifier compares that drain with vref and drives the line. A resistor R_D from the drain to vref makes the drain a proportional node, so the line, with its decoupling capacitor, is the only slow node of the loop.

## Attempts

Every attempt ran at tt. Block and scratch figures come from decks of the VIC and the line with the real combiner, output buffer and PFD loads, and the bias-path figures from `python3 -m tekmel.bias_path --corner tt`.

| Attempt | Change | Figures | Kept or dropped |
|---|---|---|---|
| 1 | First-cut cell without its gate resistors, VIC with PMOS followers, both lines driven by an amplifier around a master of the cell geometry | The lock search found no tap 16 edge in bands 0 and 1 at the window centre. The running line let the pulse die by tap 8, with cell delays near 1.5 ns and 3 ns edges. | Dropped. The PMOS followers could not give the masters their 0.52 V of VSG, so op-amp F stopped 100 mV short of V0 and I_f came out at 12 µA instead of 18 µA. The cell's NMOS also sat in weak inversion (vbn 0.35 V), near gm/ID 25, which puts its current σ near 1.6 %. |
| 2 | Cell sized for matching: NMOS 10u/10u, PMOS 7u/3u, switching pair 5u/1u and 4u/0.5u; line drivers with gain 16 and R_D of 20 kΩ | vbn oscillated near 85 MHz with a 0.15 V swing, and no edge reached tap 8 | Dropped, see attempts 3 and 5 |
| 3 | Driver loop gain measured with an AC break at the amplifier input | 32 dB at 1 MHz, but the gain stayed near 5 dB from 30 to 300 MHz and the phase passed -180° at 180 MHz | The resting starving devices put their gate capacitance behind their channel resistance, so above about 25 MHz the line looks resistive. A 20 pF decoupling capacitor on vbn and 10 pF on vbp keep the line capacitive through the crossover. Kept. |
| 4 | Driver stand-alone step of 1 µA in 36 µA with 20 pF on vbn | t63 of 4.1, 2.5 and 5.2 ns for gains of 6, 10 and 8, 23 % overshoot at gain 10; vbp with 10 pF and gain 8: t63 2.2 ns, settled to 5 % in 3.8 ns | Gain 10 on vbn and 8 on vbp kept |
| 5 | VIC masters as diode nodes driven by NMOS transconductors, op-amp 0 holding the bottom of R_u at V0 | Loops L and 0 oscillated together near 220 MHz with 0.5 pF each, and near 120 MHz with 1 pF and 1.5 pF | Dropped. Both loops set the same resistor current from its two ends. |
| 6 | R_u to ground and the knee made by two op-amps on one master diode (sl follows the larger of vc and V0), floor trimmed by R_f = 5.66 R_u | 10 mV step of vc with the quiet line: I_u settles in about 8 ns with 46 % overshoot at 0.5 pF, no overshoot and t63 near 2.5 ns at 1 pF | Kept with 1 pF |
| 7 | Attempt 6 on the running line at 62.5 MHz | Bands 1 and 3 at vc = 0.468 V: the second shaping cell swung only 0.4 to 1.1 V and no edge reached tap 4 | Dropped. The 5 µm² switching NMOS and 2 µm² PMOS loaded every tap so much that the band currents, 13 to 24 µA a cell, gave 6 ns edges against an 8 ns pulse. |
| 8 | Switching pair back to 2u/0.26u, starving PMOS 8u/2u | Band 2 at vc = 0.468 V: 14.05 ns running delay, 14.35 ns on the first edge. Band 0: the pulse died by tap 8, with rising edges twice as slow as falling ones. | Kept, with the cell's mismatch budget missed (see below) |
| 9 | Attempt 8 on the bias-path bench, band 1 at vc = 0.498 V | first_edge_pct 77.7, second_edge_pct 94.3, pair_spread_ps 68.7, running_delay_ns 16.363, delay change -298 ps for the 10 mV step | First edge met. Second edge missed by 2.7 points and the tap-pair spread by a factor of 8.6 (see below). |

## Reading of attempt 9

The bench stopped in its tap-pair measure because tap 16 crossed mid-rail twice, 0.1 ns apart, on the second reference edge (40.35 and 40.45 ns), while the line was still leaving its quiet state. From then on the k-th rises of tap 0 and tap 16 belonged to different reference edges, so the bench's edge delays read 0.36 ns and its shares were taken from mispaired edges. The figures in the table come from the bench's own functions on its raw files with that one double crossing removed (rises closer than 1 ns to the one before are dropped). Later edges were clean.

The eight tap-pair delays of a settled cycle were 2019, 2043, 2042, 2049, 2062, 2076, 2064 and 2007 ps, the same in three successive cycles. The end pairs are fast and the middle slow, which is the pattern that kicks on a shared line give, so 20 pF on vbn and 10 pF on vbp behind about 2.5 ns of driver response are still not stiff enough against them. The shares after the step were 77.7, 94.3, 100.5 and 100.6 %, so the path has a tail of a few percent beyond the second edge, which matches the 2.5 ns time constants of loop L and of the vbn driver measured alone.

## Cell mismatch

The cell's delay σ is estimated from the kit's coefficients (A_Vt 3.9 mV·µm and 2.2 mV·µm, A_β 0.5 %·µm and 0.33 %·µm) and the Pelgrom areas beside the devices. A 5 mV shift of a 4u/1.2u switching NMOS moved a 1.1 ns falling delay by 8 ps, about 0.15 % of a cell delay for each mV, and this ratio is used for the pair.

| Edge | Starving device | Switching device | Cell σ |
|---|---|---|---|
| Falling (NMOS) | 100 µm², gm/ID about 6: 0.24 % | 0.52 µm², 5.4 mV: about 0.8 % | about 0.85 % |
| Rising (PMOS) | 16 µm², gm/ID about 5.8: 0.34 % | 0.52 µm², 3.0 mV: about 0.45 % | about 0.56 % |

Both miss the 0.4 % budget, because of the switching pair. A pair large enough (about 5 µm² for the NMOS) stopped the line at the band currents (attempt 7), so meeting both needs a larger cell current and the band weights sized again for it.

## Loop sizing

The loop capacitor is 3 pF of cap_cmim in `cells/tekmel_core.spice`. R_u is 19.4 kΩ and R_f = 5.66 R_u, which give I_f = 18.3 µA against 1.4 (V_hi - V0)/R_u = 18.2 µA at tt. The 10 mV step of attempt 9 moved the running delay by 298 ps, so |dD/dvc| is 29.8 ns/V in band 1 at vc = 0.498 V, where I_u is 28.7 µA by the VIC bench's law. That gives β = 28.7 µA × 29.8 ns/V / 3 pF = 0.285 at tt, above the 0.22 design point and the 0.27 ceiling. R_u would have to grow by about 1.3 times, with R_f and every band leg scaled with it. β at slow and fast was not measured.

## VIC figures

From `benches/vic.sp`, with the quiet line on the bias lines. The small step is 10 mV of vc at 0.39 VDD in band 2, and the read-out devices copy the cells' starving geometry.

| Figure | tt | slow | fast |
|---|---|---|---|
| I_u at V_lo (Icp, k = 1) | 22.5 µA | 19.1 µA | 26.6 µA |
| I_u at V_hi | 31.6 µA | 26.6 µA | 37.5 µA |
| I_f (vc = 0) | 18.3 µA | 15.4 µA | 21.8 µA |
| G_u·R_u at V_lo and V_hi | 1.03, 1.08 | 1.01, 1.05 | 1.04, 1.10 |
| m_b, bands 0 to 3, at V_lo | 0.43, 0.51, 0.62, 0.78 | 0.44, 0.52, 0.62, 0.76 | 0.41, 0.50, 0.60, 0.76 |
| I_u after the small step: t63, 2 % settling, overshoot | 1.7 ns, 7.3 ns, 15 % | 2.9 ns, 11.7 ns, 4.7 % | 1.2 ns, 8.8 ns, 28 % |
| vbp read-out current: t63, 2 %, overshoot | 4.8 ns, 11.7 ns, 19 % | 8.3 ns, 20.9 ns, 4.3 % | 3.3 ns, 23.6 ns, 40 % |
| vbn read-out current: t63, 2 %, overshoot | 6.7 ns, 26.9 ns, 39 % | 11.5 ns, 33.4 ns, 0.2 % | 4.7 ns, 30.3 ns, 89 % |

The vbn driver rings at fast (89 % overshoot) and is overdamped at slow, because its loop gain follows the master's gm over corners. None of these meets the 2 ns settling of the VIC loops or the 1 ns and 2.5 ns of the lag budget. G_u·R_u reads 8 % high at V_hi at tt and 10 % at fast, over the 5 % rule, because the 0.26 µm mirror units copy with different drain voltages.

## Band delays

From `benches/vic_line.sp` at tt: one edge through a quiet line, tap 0 to tap 16, at vc = VDD, V_hi - 20 mV, V_lo + 20 mV and 0 V. A running line is slower by several percent. The bench then stopped with an ngspice error after this table, in its range-rule and lock-point part, which was not looked into.

| Band | VDD | V_hi - 20 mV | V_lo + 20 mV | 0 V |
|---|---|---|---|---|
| 0 | 7.29 ns | 19.67 ns | 25.81 ns | 39.08 ns |
| 1 | 6.91 ns | 15.85 ns | 20.41 ns | 27.34 ns |
| 2 | 6.60 ns | 12.92 ns | 16.34 ns | 21.01 ns |
| 3 | 6.32 ns | 10.37 ns | 12.70 ns | 15.95 ns |

Band 3 does not reach 16 ns at V_lo + 20 mV, so it serves no reference in range. The overlaps at these points are 3.8 % (bands 0 and 1) and 3.1 % (1 and 2), and bands 2 and 3 leave a 1.7 % gap. D_0 at 0 V is 1.91 times D_1 at V_lo + 20 mV, under the limit of 2, and every delay at VDD is under 16 ns.

## Not run

The slow and fast corners of the bias-path bench were not run, and neither was the closed loop, because the tt figures miss two of the three budgets and each bias-path run takes about 18 minutes. The loop bench's band search would also stop at band 0, whose reference pulse dies in the line at 62.5 MHz at the window centre.
