# Mismatch jitter

The jitter_mismatch row holds the mismatch bench's dj_pp_ps (`python3 -m tekmel.mismatch_bench`, README, Mismatch bench) to 60 ps in each of 20 samples at tt, the worse of 62.5 and 40 MHz. Every figure below is from the schematic line with the combiner extracted from its layout.

| Attempt | Design | Samples run | dj_pp_ps | Cause found |
|---|---|---|---|---|
| 1 | The present line: each cell's starving NMOS sized near gm/ID 25, about 1.6 % of current σ | 1 to 6 | 76.3, 93.6, 102.3, 60.9, 109.9 and 85.2 ps, each at 40 MHz in band 1 (62.5 MHz: 24.8 to 59.1 ps); 36.4 ps without mismatch | The starving devices carry four times the 0.4 % of current σ that the mismatch budget gives a cell. At 40 MHz, where a cell takes 1.56 ns, that is about 25 ps of σ a cell, which predicts a spread of 80 to 100 ps over eight periods |

Attempt 1 comes from `signoff sim` of the mismatch bench with `--samples 6` and `--samples 0`, while the bench was listed in `signoff/tekmel.toml` (commits 1b6481b to 55140ea). Samples 7 to 20 were not run, and no second design was run. Meeting the budget needs about sixteen times the starving devices' gate area, which adds to the bias lines' capacitance and moves the band weights, so the bias path and the range would have to be run again with it.

The bench has changed since attempt 1. It no longer searches vc: it probes the bands at V_lo, aims vc once from the sample's own runs and scales the timed periods for the residual, with the correction's bound printed (README, Mismatch bench). On the same design it reads 36.7 ps without mismatch and 77.4, 95.3 and 102.6 ps in samples 1 to 3 at 40 MHz (bounds 0.1 to 8.3 ps), against 36.4, 76.3, 93.6 and 102.3 ps on the old bench, and 47.1 to 54.2 ps at 62.5 MHz (`signoff sim`, bench of commit 0cc5eba).
