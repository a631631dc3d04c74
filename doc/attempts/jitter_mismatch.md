# Mismatch jitter

The jitter_mismatch row holds the mismatch bench's dj_pp_ps (`python3 -m tekmel.mismatch_bench`, README, Mismatch bench) to 60 ps in each of 20 samples at tt, the worse of 62.5 and 40 MHz. Every figure below is from the schematic line with the combiner extracted from its layout.

| Attempt | Design | Samples run | dj_pp_ps | Cause found |
|---|---|---|---|---|
| 1 | The present line: each cell's starving NMOS sized near gm/ID 25, about 1.6 % of current σ | 1 to 6 | 76.3, 93.6, 102.3, 60.9, 109.9 and 85.2 ps, each at 40 MHz in band 1 (62.5 MHz: 24.8 to 59.1 ps); 36.4 ps without mismatch | The starving devices carry four times the 0.4 % of current σ that the mismatch budget gives a cell. At 40 MHz, where a cell takes 1.56 ns, that is about 25 ps of σ a cell, which predicts a spread of 80 to 100 ps over eight periods |
| 2 | Switching pair 8u/0.6u on both sides (nine times the first gate area), starving devices 48u/2.5u and 28u/5u, drivers' masters half copies of them, band legs 1.275 times wider | None of the line bench. 32 samples a device of the cell Monte Carlo (`make cell-mismatch`) at tt | Not run. Cell delay σ at 40 MHz 0.53 % falling and 0.77 % rising (8 and 12 ps), against 0.3 % | The switching NMOS (0.64 %) and the starving NMOS (0.55 %) carry most of it. A longer starving NMOS cut its share to 0.06 % but its channel charge in triode then set the edges, and a longer switching NMOS (4u/1.2u, 0.35 %) added fixed delay that narrowed the bands |

Attempt 1 comes from `signoff sim` of the mismatch bench with `--samples 6` and `--samples 0`, while the bench was listed in `signoff/tekmel.toml` (commits 1b6481b to 55140ea). Samples 7 to 20 were not run, and no second design was run. Meeting the budget needs about sixteen times the starving devices' gate area, which adds to the bias lines' capacitance and moves the band weights, so the bias path and the range would have to be run again with it.

Attempt 2 comes from `benches/cell_mismatch.sp` at commit e4046f5, the cell's devices split one at a time with the kit's mm_ok switch, and from the range bench at tt on the same design. The line bench (`signoff sim sweeps/mismatch.toml mismatch --samples 3`) was not run on it, because the cell already misses its share of the budget by a factor of 1.8 to 2.6, which predicts a period σ near 15 ps at 40 MHz (one falling and one rising cell) against the 7.5 ps that the row needs.
