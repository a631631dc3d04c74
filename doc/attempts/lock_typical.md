# Lock at typical

Each attempt is one run of the loop bench at tt (62.5 MHz, 40 cycles), on the views named.

| Attempt | Views | Result | Cause found |
|---|---|---|---|
| 1 | Every block behavioural (`behav/`) | locked = 1, spe 2.4 ps, β 0.28 | The bench and the measurement work on a loop that is first order by construction. |
| 2 | Bias and window on transistors, the rest behavioural | locked = 1, spe 3.9 ps, β 0.30 | |
| 3 | All transistors, first-cut blocks, band legs scaled by 1.9 for the real tap load | locked = 0, residual 8.8 ps, spe 41 ps, dj 96 ps | A lag of about one reference cycle between vc and the line delay made the error overshoot by 11 ps of a 412 ps start, which a single decay cannot fit. The start error grew from 82 to 412 ps while the bias lines moved from their static to their running state. The pump's net charge set the 41 ps offset. |
| 4 | As 3 with the behavioural pump | locked = 0, residual 7.0 ps, spe 22 ps | The same overshoot, so the lag is in the delay path and not in the pump. |
| 5 | Delay path with gate resistors, reworked PFD and pump, five cycles of warm-up with run low | no figures: the phase error left half a period | With the delay 0.3 ns too long and the line running, the shot pulse swallowed a reference edge whose feedback edge from the cycle before was still in flight, so the detector paired each feedback edge with the wrong reference edge and drove vc the wrong way. |
| 6 | As 5, delay 0.3 ns short and eight warm-up cycles, preset from the edge after the warm-up | locked = 0, residual 46 ps, spe 20 ps, dj 45 ps (27 ps raw), power 2.9 mW, spur -39 dBc | The pairing is right now (e_0 = -306 ps), but the loop rings: -306, +128, -52, +41, -16, +13 ps at its peaks, about 18 cycles a period. The gate resistors of the delay cells (about 20 ns with the starving gates) and the slower VIC put a lag in the loop that a β near 0.3 cannot tolerate. |
| 7 | As 6 with a 3 pF loop capacitor | locked = 0, residual 28 ps, spe 17 ps, dj 15 ps, spur -42 dBc | Lower gain, still 26 % overshoot (+80 ps after -306 ps), so the lag is long against the loop, not a matter of gain alone. The lock rule's tail at cycle 30 then also needs β near 0.2, which leaves no room. |
| 8 | As 6 and 7 with 10 kΩ gate resistors | no figures: band 0's delay point stopped with a time step too small | At low cell current the trailing edge of the 8 ns reference pulse catches the leading edge, because the leading edge's kicks speed the line up for the edge behind it. The pulse dies inside the line (tap 15 stuck), and with less gate isolation this happens at higher currents too. |
| 9 | First-cut delay cell, line and VIC (shared bias lines, no gate resistors, band legs scaled by 1.9), reworked PFD and pump, 3 pF loop capacitor, bench as in 6 | locked = 0, residual 4.2 ps, spe 12.9 ps, dj 96 ps, spur -25 dBc, β 0.35 | Much closer: -313 ps settles with a 6 ps overshoot (to +16.9 ps against a final +11.1 ps) instead of ringing. The shared lines have less lag than the gate resistors, but their kicks spread the output periods by 96 ps. |
| 10 | First-cut cell with its gate resistors removed, first-cut VIC, 3 pF loop capacitor; band chosen by stepping down from band 3 on a running line | no figures: band 3's delay point at V_lo lost its edge, and the one at the window centre stopped with a time step too small on vc's source | The first-cut cell without gate resistors lets the reference pulse die at the low end of band 3's window at 62.5 MHz (design notes, Reference pulse dies in the line). The bench now fails on such a point instead of skipping the band. |
| 11 | Stiff-line delay path (`doc/attempts/bias_path_stiff.md`, no gate resistors, 3 pF); band search as in 10, without the refinement inside the bracket | no figures: the loop transient was stopped by the bench's own 3000 s limit on a machine loaded three times over, a limit since removed | Band 3 gave 12.9 ns at V_lo, so the search went to band 2, which read 32.7 ns at V_lo, 14.0 ns at the centre and 12.2 ns at V_hi on a running line. The straight line through those points put the preset 1.8 ns short of the period instead of 0.3 ns. |
| 12 | As 11, with two more delay points inside the bracket | no figures: stopped unfinished after about 30 minutes of its loop transient, to free the machine for the sign-off run | Band 2 read 15.6 ns at 0.412 V and 14.8 ns at 0.440 V, so the line's delay jumps from 15.6 to 32.7 ns between 0.412 and 0.384 V. The lock point (0.411 V) sits at the edge of that cliff. |
| 13 | As 11 with every band leg scaled by 0.69, so that 62.5 MHz falls inside band 3's window | no figures: band 3's point at V_lo gave no edge at tap 16 | At the lower current the running line cannot carry a delay near the period. The cliff of attempt 12 moves with the band current, so it is a property of the stiff-line cell at these currents, not of the band weights. |
| 14 | First-cut cell without gate resistors on the driven bias lines of `doc/attempts/bias_path_driven.md` (stiff-line VIC and drivers, band legs 1.33 times the first cut's, k = 0.75, 3 pF) | locked = 1, spe 9.5 ps, dj 68.6 ps, residual 0.67 ps rms, power 3.42 mW, spur -26.5 dBc; band 3, lock 0.4233 V | The bias path carried 69.8 % and 99.3 % of a 10 mV step on the first two edges at the lock point, so the loop is first order again. The error ran -316, -266, -185, -117, -67, -30, -7, +6 and +10 ps and settled at +9.3 ps, and the fit over cycles 5 to 39 reads β = 0.65 against the 0.23 of the sizing rule, because its decay quickens as it settles. The jitter is close to the 65 ps spread of the eight tap-pair delays that the bias-path bench read at the same point. step_error_pct, computed afterwards from the same run, was 17.9 %. At slow it locked with spe 8.2 ps, dj 51.3 ps and a spur of -27.0 dBc, which misses the spur row that the first cut met; at fast it gave locked = 0 (residual 2.72 ps), spe 8.3 ps and dj 86.3 ps. |
| 15 | Stiff-line cell with every line node buffered by two inverters and the starving PMOS at twice the NMOS current (`doc/attempts/bias_path_stiff.md`, attempts 15 to 21), branch of its own | locked = 1, spe 3.8 ps, dj 32.8 ps, residual 1.74 ps, power 3.66 mW, spur -28.6 dBc, step_error 27.5 %; band 2, lock 0.4014 V | The buffers give the combiner's load to both edges, so the pulse keeps 6.4 ns at tap 16 at the lock point, but the bias path carried only 54 and 92 % of the step. At slow the line moved only 13 ns/V in band 3 (β near 0.08), and at fast band 2's V_lo point (19.5 ns) is slower than the period. The loop runs at slow and fast were stopped unfinished to free the machine, and the design was not taken further. |

| 16 | As 14 with the bias lines' decoupling doubled (40 pF on vbn with driver gain 10, 24 pF on vbp with gain 7), `doc/attempts/bias_path_driven.md` attempt 8 | locked = 1, spe 9.5 ps, dj 46.3 ps, residual 0.74 ps rms, power 3.55 mW, spur -29.5 dBc, step_error 17.5 %; band 3, lock 0.4232 V | The error ran -315, -269, -187, -118, -67, -30, -6, +7, +11 ps and settled at +9.3 ps. Twice the decoupling cut the tap-pair spread on the bias-path runs from 65 to 41 ps and the jitter from 68.6 to 46.3 ps, and moved the spur at slow from -27.0 to -30.2 dBc, which attempt 14 missed. |

| 17 | As 16 with the decoupling doubled again (80 pF on vbn with driver gain 20, 48 pF on vbp with gain 14), 2 pF on the pump's replica node, band 2's leg at 0.812 | locked = 1, spe 9.5 ps, dj 31.3 ps, residual 0.72 ps rms, power 4.00 mW, spur -33.0 dBc, step_error 17.9 %; band 3, lock 0.4232 V | The error ran -315, -267, -185, -117, -66, -29, -6, +7, +11 ps and settled at +9.3 ps, as in 16. The tap-pair spread fell to 24.7 ps, and the jitter with it. |

Attempt 17 is the design. Attempts 14 and 16 are its predecessors with a quarter and half of its decoupling, and none of attempts 10 to 13 or 15 is in it.

Attempt 9 shows that with little lag between vc and the cells the loop comes within a few picoseconds of the lock rule, so the kicks must be kept off the starving gates by a means that adds no pole near the loop bandwidth.
