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

None of attempts 10 to 13 is in the design. The next attempt must take the lag out of the path from vc to the cells: a faster VIC output and bias isolation that filters the 62.5 MHz kicks without a pole below about 30 MHz, or a cell whose starving gates see no kick at all.

Attempt 9 shows that with little lag between vc and the cells the loop comes within a few picoseconds of the lock rule, so the kicks must be kept off the starving gates by a means that adds no pole near the loop bandwidth.
