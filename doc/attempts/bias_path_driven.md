# First-cut cell on driven bias lines

This record covers the first-cut delay cell with its gate resistors removed, run on the driven bias lines of the stiff-line VIC (`doc/attempts/bias_path_stiff.md`). Every figure is from the schematic with estimated wire loads, at tt unless a corner is named.

## Design

The cell keeps the first cut's geometry: a 24u/2u PMOS and a 12u/3u NMOS starving device, each of four fingers, around a 2u/0.26u switching pair. Both starving gates sit straight on vbp and vbn.

The VIC is the stiff-line one. Op-amps L, 0 and F force vc or V0 across R_u and R_f into master diodes, and switched band legs copy the masters into the two line drivers. Each driver holds a master of two cell copies at the leg current by an amplifier from the master's drain to vref, so the cell current is half the leg current. The changes against the stiff-line VIC are listed below.

| Device | Stiff-line VIC | Here | Reason |
|---|---|---|---|
| vic_drive_n master | 10u/10u, two copies | 12u/3u ng=4, two copies | copies the cell's starving NMOS |
| vic_drive_p master | 8u/2u ng=2, two copies | 24u/2u ng=4, two copies | copies the cell's starving PMOS |
| vbn driver gain, decoupling | 10, 20 pF | 20, 80 pF | four times the decoupling against the kicks, gain scaled with it (attempts 8 and 9) |
| vbp driver gain, decoupling | 8, 10 pF | 14, 48 pF | as above |
| Band legs, m_b | 0.41, 0.50, 0.61, 0.77 | 0.55, 0.66, 0.812, 1.01 | keeps the V_lo point of the lock band inside the pulse's reach (attempts 1 to 3); band 2 at 0.812 for its overlap with band 3 at slow (`doc/design-notes.md`) |
| Icp copy, k | 1 | 0.75 | β near 0.22 at 62.5 MHz |

## Attempts

| Attempt | Change | Figures | Kept or dropped |
|---|---|---|---|
| 1 | First-cut cell without gate resistors, driver masters of the cell geometry, band legs unchanged, so the cell currents at V_lo (9.3, 11.2, 13.5 and 17.1 µA, VIC bench) match the first cut's | Running line at 62.5 MHz: band 3 lost the pulse at V_lo and at the window centre (high phase 3.5 and 4.4 ns at tap 8, none at tap 16) and gave 16.47 ns at V_hi with 1.46 ns of high phase left at tap 16. Band 2 lost it at all three points (0.24, 3.2 and 4.1 ns at tap 8). Bands 1 and 0 were not run. | Dropped. No band holds 16 ns with a live pulse. |
| 2 | Same line on ideal bias sources (vbn 0.387 V, vbp 0.644 V, band 3 centre), with the combiner, output buffer and PFD loads | The pulse died at tap 15 exactly as on the driven lines. Moving vbp by ±10 mV changed nothing. Without the combiner, buffer and PFD the pulse kept 7.87 ns to tap 16. | Finding, see below |
| 3 | Band legs scaled by 1.25 | Band 3: V_lo lost the pulse (4.5 ns at tap 8), centre 15.44 ns, V_hi 13.16 ns | Dropped. V_lo still too slow. |
| 4 | Driver gains and decoupling, stand-alone step of 3 % of a 50 µA leg current with the quiet line on both lines | see the driver table | vbn gain 7, vbp gain 5 with 12 pF kept |
| 5 | Band legs scaled by 1.33, drivers of attempt 4, k = 0.75 | Band 3: 17.49 ns at V_lo (0.63 ns of high phase at tap 16), 15.88 ns at 0.426 V (1.94 ns), 14.52 ns at the centre (2.73 ns). Lock near 0.423 V, 35 ns/V there. | Kept |
| 6 | Attempt 5 on the bias-path bench, band 3 at vc = 0.423 V | first_edge_pct 69.84, second_edge_pct 99.26, pair_spread_ps 65.00, running_delay_ns 15.99, delay change -354.8 ps for the 10 mV step | Second edge met. First edge missed by 5 points and the spread by a factor of 8. |
| 7 | Attempt 5 in the closed loop (`python3 -m tekmel.loop --corner tt`) | locked 1, spe_ps 9.50, dj_pp_ps 68.6, residual_ps 0.67, fitted β 0.65, power 3.42 mW, spur -26.5 dBc; at slow locked 1, spur -26.96 dBc; at fast locked 0 | Lock met at tt. Deterministic jitter missed, and the spur at slow missed a row that the first cut met. |
| 8 | Decoupling doubled: 40 pF on vbn with gain 10, 24 pF on vbp with gain 7 | driver step below; loop and bias-path figures at three corners in the tables below | The spur at slow meets its row, and the tap-pair spread falls from 65 to 41 ps at tt. Jitter still missed at tt and fast. |
| 9 | Decoupling doubled again: 80 pF on vbn with gain 20, 48 pF on vbp with gain 14, each gain scaled with its capacitance; the driver step was not re-run stand-alone | tables below | Kept. The spread falls to 24.7 ps at tt, and with the pump fix of `doc/design-notes.md` the loop meets lock, phase error and jitter at all three corners. |

### Driver step

A 3 % step of the leg current into each driver, read as the current of one cell-geometry device on the line.

| vbn gain (20 pF unless named) | vbp gain, decoupling | vbn t63, 2 % settling, overshoot | vbp t63, 2 % settling, overshoot |
|---|---|---|---|
| 10 | 8, 10 pF | 2.0 ns, 7.9 ns, 16 % | 2.2 ns, 13.8 ns, 41 % |
| 8 | 5, 10 pF | 2.3 ns, 6.1 ns, 4.8 % | 2.7 ns, 6.6 ns, 4.0 % |
| 7 | 5, 10 pF | 2.4 ns, 4.4 ns, 0.9 % | 2.7 ns, 6.6 ns, 4.0 % |
| 7 | 6, 12 pF | 2.4 ns, 4.4 ns, 0.9 % | 2.6 ns, 6.9 ns, 10 % |
| 7 | 5, 12 pF | 2.4 ns, 4.4 ns, 0.9 % | 2.9 ns, 4.8 ns, 1.6 % |
| 10, 40 pF | 7, 24 pF | 2.9 ns t63, 0.6 % overshoot | 3.2 ns t63, 3.0 % overshoot |

The first cut's starving NMOS runs near gm/ID 25, four to five times the gm of the stiff-line master, so the vbn loop crosses over higher and the stiff-line gains ring. The vbp line's gates grow from 16 to 48 µm² a cell.

## Why the pulse dies

The pulse dies in the line even on ideal bias sources, so the bias lines are not the cause. It is the tap load. Each combiner slice's set NAND (taps 2j and 2j+1) and reset NOR (taps 2j+1 and 2j+2) switch only while the reference's leading edge passes, so that edge carries their Miller and channel charge at every tap, and the trailing edge passes a lighter load. At band 3 on the driven lines the leading edge took 1.43 ns from an odd tap to the next even tap and the trailing edge 0.57 ns, while the odd taps took 1.02 ns both ways. The high phase therefore loses about 0.37 ns for every nanosecond of line delay, and the 8 ns pulse of 62.5 MHz is gone soon after 1.1 periods of delay. With the combiner removed, every cell took 0.14 or 0.41 ns and the pulse kept its width.

A delay point at the V_lo end of the lock band must stay inside that reach, so the band legs were scaled until band 3 holds 16 ns with V_lo at 17.5 ns. The lock point then sits 39 mV above V_lo and 18 mV above the window comparator's worst low trip point (0.405 V at tt).

## Running-line delays

Each delay is timed from tap 0 to tap 16 on the ninth edge, with the reference at the frequency named, and the high phase is read at tap 16 on the same run. The 62.5 MHz points of band 3 are those of the loop bench's band search.

| Reference | Band | vc | Delay | High phase at tap 16 |
|---|---|---|---|---|
| 62.5 MHz | 3 | 0.384 V (V_lo) | 17.49 ns | 0.63 ns |
| 62.5 MHz | 3 | 0.412 V | 16.40 ns | |
| 62.5 MHz | 3 | 0.426 V | 15.88 ns | 1.94 ns |
| 62.5 MHz | 3 | 0.440 V | 15.40 ns | |
| 62.5 MHz | 3 | 0.468 V (centre) | 14.52 ns | 2.73 ns |
| 62.5 MHz | 3 | 0.552 V (V_hi) | 12.41 ns | |
| 62.5 MHz | 2 | 0.384 V | lost | none, 3.85 ns at tap 8 |
| 62.5 MHz | 2 | 0.468 V | lost | none, 4.61 ns at tap 8 |
| 62.5 MHz | 2 | 0.552 V | 15.67 ns | 2.08 ns |
| 62.5 MHz | 1 | 0.552 V | lost | none, 4.48 ns at tap 8 |
| 62.5 MHz | 0 | 0.552 V | lost | none, 3.54 ns at tap 8 |
| 40 MHz | 2 | 0.384 V | 23.04 ns | 4.74 ns |
| 40 MHz | 1 | 0.384 V | 29.67 ns | 0.35 ns |
| 40 MHz | 1 | 0.468 V | 23.66 ns | 4.55 ns |
| 40 MHz | 1 | 0.552 V | 19.55 ns | 6.02 ns |

Band 3 holds 62.5 MHz and band 1 holds 40 MHz, both near V_lo. The V_lo points keep less than 1 ns of high phase at tap 16, so a slower corner or a mismatch sample can lose them. At 62.5 MHz the slower bands lose the pulse wherever their delay exceeds about 17.5 ns, which leaves only band 2 at V_hi alive. Bands 1 and 0 were run at V_hi alone, because their slower points can only be slower. The band search never reaches them at that reference, because band 3 holds it.

## VIC and loop figures

From `benches/vic.sp` at tt, with the quiet line on the bias lines. The bench reads the icp_ref current, so its I_u figures are k·I_u.

| Figure | Value |
|---|---|
| Icp at V_lo and V_hi (k = 0.75) | 17.1 µA, 24.1 µA |
| Cell current at V_lo, bands 0 to 3 | 12.2, 14.7, 17.9, 22.6 µA |
| Cell current at V_hi, bands 0 to 3 | 17.2, 20.8, 25.4, 32.0 µA |
| PMOS over NMOS read-out current at V_lo, bands 0 to 3 | 1.08, 1.11, 1.13, 1.16 |
| I_u after a 10 mV step: t63, 2 % settling, overshoot | 1.74 ns, 7.1 ns, 17 % |
| vbn read-out after the step: t63, 2 % settling, overshoot | 4.9 ns, 12.0 ns, 18 % |
| vbp read-out after the step: t63, 2 % settling, overshoot | 5.6 ns, 12.0 ns, 8.6 % |

The read-out overshoot is that of loop L, which the drivers pass on (each driver alone overshoots by 1.6 % or less). The lag of loop L and the two drivers together leaves 70 % on the first edge.

The loop bench measured Icp = 20.4 µA at the lock point (0.423 V), a loop capacitance of 3.165 pF and a slope of 35.3 ns/V, so β = Icp·|dD/dvc|/C is 0.227 (0.240 with C = 3 pF). The pump deck reads about 9 % more than the VIC bench's stand-in diode at the same vc (18.7 µA). The phase error ran -316, -266, -185, -117, -67, -30, -7, +6 and +10 ps and settled at +9.3 ps, so its decay quickens as it settles, and the fit over cycles 5 to 39 reads β = 0.65.

The eight tap-pair delays of a settled cycle on the bias-path bench were 1979, 2003, 2044, 2018, 1984, 1984, 1997 and 1984 ps, the same in three cycles, and the loop's 68.6 ps of deterministic jitter is close to that spread.

## Three corners, the design (attempt 9)

Loop figures from `python3 -m tekmel.loop --corner C`, one run a corner on commit 4fca341, which also holds 2 pF on the pump's replica node and band 2's leg at 0.812. Bias-path figures from the loop bench's own runs of the bias-path deck in the same runs, read as below.

| Corner | Band, lock point | locked | spe_ps | dj_pp_ps | spur_dbc | power_mw | step_error_pct | first, second edge | pair spread | running delay |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3, 0.4232 V | 1 | 9.51 | 31.3 | -33.0 | 4.00 | 17.9 | 69.1 %, 98.7 % | 24.7 ps | 15.98 ns |
| slow | 3, 0.4157 V | 1 | 8.17 | 24.2 | -32.8 | 3.61 | 23.9 | 45.4 %, 102.6 % | 24.7 ps | 15.99 ns |
| fast | 3, 0.4475 V | 1 | 8.66 | 33.5 | -35.7 | 4.53 | 13.7 | 77.0 %, 100.2 % | 34.2 ps | 15.98 ns |

The settled tap-pair delays at tt were 1989, 1999, 2014, 2008, 1994, 1991, 1996 and 1992 ps. The first-edge budget (75 %) is met at fast only and the spread budget (8 ps) nowhere.

## Three corners, decoupling doubled (attempt 8)

Loop figures from `python3 -m tekmel.loop --corner C`, one run a corner. Bias-path figures from the loop bench's own runs of the bias-path deck at the lock point (lag_plain and lag_step in its folder, 20 ps maximum step), read with the bias-path bench's functions: the shares of a 10 mV step of vc on the first two edges, and the largest spread of the eight tap-pair delays over three settled cycles.

| Corner | Band, lock point | locked | spe_ps | dj_pp_ps | spur_dbc | power_mw | step_error_pct | first, second edge | pair spread | running delay |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3, 0.4232 V | 1 | 9.46 | 46.3 | -29.5 | 3.55 | 17.5 | 66.8 %, 99.2 % | 41.0 ps | 15.98 ns |
| slow | 3, 0.4157 V | 1 | 8.21 | 33.3 | -30.2 | 3.18 | 25.5 | 44.0 %, 101.5 % | 35.4 ps | 16.00 ns |
| fast | 3, 0.4475 V | 0 (residual 2.66 ps) | 8.30 | 55.6 | -30.9 | 4.06 | 12.0 | 76.1 %, 99.9 % | 53.9 ps | 15.98 ns |

The settled tap-pair delays at tt were 1983, 1998, 2024, 2014, 1992, 1989, 1995 and 1988 ps, slow in the middle of the line, the kick pattern. At fast the loop does not settle: after cycle 5 its error wanders between +3.7 and +13.1 ps, about 10.5 cycles a turn, while vc moves by about 0.2 mV, so the fit's residual of 2.66 ps misses the lock rule's 2 ps.

## Not run

The bias-path bench was not run on its own at slow and fast with this design; its figures above come from the loop bench's runs of the same deck at a 20 ps step. The cell's mismatch was not simulated. The first cut's starving NMOS runs near gm/ID 25, so its current σ is about 1.6 %, over the 0.4 % cell budget.
