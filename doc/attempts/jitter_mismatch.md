# Mismatch jitter

The jitter_mismatch row holds the mismatch bench's dj_pp_ps (`python3 -m tekmel.mismatch_bench`, README, Mismatch bench) to 60 ps in each of 20 samples at tt, the worse of 62.5 and 40 MHz. Every figure below is from the schematic line with the combiner extracted from its layout.

| Attempt | Design | Samples run | dj_pp_ps | Cause found |
|---|---|---|---|---|
| 1 | The present line: each cell's starving NMOS sized near gm/ID 25, about 1.6 % of current σ | 1 to 6 | 76.3, 93.6, 102.3, 60.9, 109.9 and 85.2 ps, each at 40 MHz in band 1 (62.5 MHz: 24.8 to 59.1 ps); 36.4 ps without mismatch | The starving devices carry four times the 0.4 % of current σ that the mismatch budget gives a cell. At 40 MHz, where a cell takes 1.56 ns, that is about 25 ps of σ a cell, which predicts a spread of 80 to 100 ps over eight periods |
| 2 | Switching pair 8u/0.6u on both sides (nine times the first gate area), starving devices 48u/2.5u and 28u/5u, drivers' masters half copies of them, band legs 1.275 times wider | None of the line bench. 32 samples a device of the cell Monte Carlo (`make cell-mismatch`) at tt | Not run. Cell delay σ at 40 MHz 0.53 % falling and 0.77 % rising (8 and 12 ps), against 0.3 % | The switching NMOS (0.64 %) and the starving NMOS (0.55 %) carry most of it. A longer starving NMOS cut its share to 0.06 % but its channel charge in triode then set the edges, and a longer switching NMOS (4u/1.2u, 0.35 %) added fixed delay that narrowed the bands |
| 3 | Switching NMOS 12u/0.8u, starving NMOS 40u/7u, starving PMOS 48u/2.5u and switching PMOS 8u/0.6u as in attempt 2; drivers and band legs not resized | None of the line bench. 32 samples a device of the cell Monte Carlo at tt, at the 48.03 µA that the tool found for 1.5625 ns a cell | Not run. Cell delay σ at 40 MHz 0.68 % falling and 0.64 % rising, against 0.3 % (present cell on the same tool: 1.05 and 1.67 %) | The switching NMOS now carries most of it (0.80 %), more than attempt 2's 8u/0.6u (0.64 %) with twice its area. The starving NMOS fell to 0.43 %. The delay still follows the current (1.70 and 2.03 times faster at 1.5 and 2 times ib), but a 40 % high pulse shrinks to 32 % in the two cells ahead of tap 0 and is lost before tap 16. The large drain capacitance on sn splits each edge into a fast step by charge sharing and a slow tail, and the next cell trips in the tail |

Attempt 1 comes from `signoff sim` of the mismatch bench with `--samples 6` and `--samples 0`, while the bench was listed in `signoff/tekmel.toml` (commits 1b6481b to 55140ea). Samples 7 to 20 were not run, and no second design was run. Meeting the budget needs about sixteen times the starving devices' gate area, which adds to the bias lines' capacitance and moves the band weights, so the bias path and the range would have to be run again with it.

The bench has changed since attempt 1. It no longer searches vc: it probes the bands at V_lo, aims vc once from the sample's own runs and scales the timed periods for the residual, with the correction's bound printed (README, Mismatch bench). On the same design it reads 36.7 ps without mismatch and 77.4, 95.3 and 102.6 ps in samples 1 to 3 at 40 MHz (bounds 0.1 to 8.3 ps), against 36.4, 76.3, 93.6 and 102.3 ps on the old bench, and 47.1 to 54.2 ps at 62.5 MHz (`signoff sim`, bench of commit 0cc5eba).

Attempt 2 comes from `benches/cell_mismatch.sp` at commit e4046f5, the cell's devices split one at a time with the kit's mm_ok switch, and from the range bench at tt on the same design. The line bench (`signoff sim sweeps/mismatch.toml mismatch --samples 3`) was not run on it, because the cell already misses its share of the budget by a factor of 1.8 to 2.6, which predicts a period σ near 15 ps at 40 MHz (one falling and one rising cell) against the 7.5 ps that the row needs.

Attempt 3 comes from `tools/cell_mismatch.py` (`make cell-mismatch`, tool of commit b6ece08), which now finds the cell current on its own deck without mismatch. On the present cell it read ib 16.91 µA and, by device (falling and rising), starving PMOS 0.28 and 0.00 %, switching PMOS 0.32 and 0.64 %, switching NMOS 1.34 and 0.25 % and starving NMOS 0.03 and 1.16 %. The attempt 3 cell is that of commit e7e16da. The tool found its current and delay law and then stopped on the lost pulse, so its Monte Carlo was run on the deck the tool had prepared, with the same ib. The delay ratios and the pulse come from the tool's own runs. The line bench, the range and the loop were not run, because the cell misses 0.35 %.

The three attempts give the following scaling. The starving NMOS follows its gate area as Pelgrom predicts: 1.16 % at 36 µm², 0.55 % at 140 µm² and 0.43 % at 280 µm², about area to the power -0.49 (attempt 2's figures come from the earlier deck with ib typed in as 41 µA, where the tool now finds 41.73 µA for that cell). The switching NMOS does not follow area alone. It read 1.34 % at 0.52 µm² (2u/0.26u), 0.64 % and 0.35 % at 4.8 µm² (8u/0.6u and 4u/1.2u) and 0.80 % at 9.6 µm² (12u/0.8u), so the narrow, long device did best and every wider one trips further down the incoming ramp. Taking σ as area to the power -0.5 for every device, a 0.3 % cell needs about five times attempt 3's gate area on every device, for example a switching NMOS near 25 µm² at the shape of 4u/1.2u (about 9u/2.7u, whose length adds fixed delay) and a starving NMOS near 1400 µm². The cell current grows with the node's capacitance, which the switching gates set once they pass the tap load (from 16.9 µA at 1.04 µm² of switching gate to 48 µA at 14.4 µm²), so ib would rise to roughly 240 µA, about fourteen times the present cell. Each line node would then carry about 0.6 pF against 44 fF today, and charging the line's 20 nodes once a period takes about 1.1 mW at 62.5 MHz. With the drivers' masters at ten cell copies, the two drivers' legs draw 20 ib, 0.34 mA today and about 4.8 mA (5.8 mW) at the 40 MHz current of such a cell, more at 62.5 MHz. Beside the loop's present 4.18 mW that reaches the 12 mW power row, so the masters would have to become fractional copies, whose own mismatch then adds to the cell's. The combiner's tap load (about 2.8 µm² of gate) would shrink from about three times a node's switching gate today to a few per cent, so the taps and the untapped cells load alike. The starving gates on vbn would grow from 36 to about 1400 µm² a cell, forty times the cells' present gate area on that line, so the drivers' compensation and the bias path would have to be redone. The band windows hold only while the delay keeps following the current: attempt 3 keeps 1.70 and 2.03 at 1.5 and 2 times ib (present cell 1.60 and 2.11), while the longer switches and narrower starving NMOS tried in attempt 3 fell to 1.13 to 1.44 at 1.5 times ib, which would narrow every band's window in proportion.
