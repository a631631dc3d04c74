# Lock at every corner

Each attempt is one run of the loop bench (62.5 MHz, 40 cycles) at slow and fast, on a delay path without gate resistors. The tt figures of the same designs are in `doc/attempts/lock_typical.md`. Every figure is from the schematic.

| Attempt | Design | slow | fast | Cause found |
|---|---|---|---|---|
| 1 | First-cut cell on the driven bias lines, 20 pF on vbn and 12 pF on vbp (`doc/attempts/bias_path_driven.md`, attempt 7) | locked 1, spe 8.18 ps, dj 51.3 ps, spur -26.96 dBc, power 3.05 mW | locked 0, residual 2.72 ps rms, spe 8.26 ps, dj 86.3 ps, spur -28.4 dBc, step_error 13.2 % | Slow locks but misses the spur row. At fast the settled error alternates between about 5 and 12 ps. |
| 2 | Stiff-line cell with buffered line nodes (`doc/attempts/lock_typical.md`, attempt 15) | no figures: stopped unfinished; band 3 moved only 13 ns/V, β near 0.08 | no figures: stopped unfinished; band 2's V_lo point was 19.5 ns, slower than the period | Not taken further. |
| 3 | As 1 with the decoupling doubled, 40 pF on vbn with driver gain 10 and 24 pF on vbp with gain 7 (attempt 8 there) | locked 1, spe 8.21 ps, dj 33.3 ps, spur -30.17 dBc, power 3.18 mW, step_error 25.5 % | locked 0, residual 2.66 ps rms, spe 8.30 ps, dj 55.6 ps, spur -30.9 dBc, step_error 12.0 % | Slow meets every loop row except step_error. At fast the error after cycle 5 wanders between +3.7 and +13.1 ps, about 10.5 cycles a turn, while vc moves by 0.2 mV, and it never changes sign. |

| 4 | As 3 with the decoupling doubled again (80 pF on vbn with gain 20, 48 pF on vbp with gain 14), 2 pF on the pump's replica node and band 2's leg at 0.812 | locked 1, spe 8.17 ps, dj 24.2 ps, spur -32.8 dBc, power 3.61 mW, step_error 23.9 % | locked 1, residual 0.63 ps rms, spe 8.66 ps, dj 33.5 ps, spur -35.7 dBc, power 4.53 mW, step_error 13.7 % | A run at fast of attempt 3 that saved the pump's nodes showed its replica loop oscillating near 57 MHz, aliased by the reference to the slow wander (`doc/design-notes.md`). With 2 pF on the replica node the error at fast settles at +8.7 ps by cycle 12. |

Attempt 4 is the design, and it meets lock_corners, static_phase_error and deterministic_jitter at tt, slow and fast. A run of attempt 4's decoupling without the pump fix was stopped before its loop transients ended to free the machine; its bias-path runs read a tap-pair spread of 24.6 ps at tt, 24.7 ps at slow and 34.2 ps at fast.
