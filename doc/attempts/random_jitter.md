# Random jitter

The random_jitter row holds the estimate of the noise bench (`python3 -m tekmel.noise_bench`, README, Noise bench) to 12 ps at tt, 10 kHz to 250 MHz. Every figure below is the bench's estimate on the schematic, with the combiner extracted from its layout.

| Attempt | Design | rj_ps at tt | Parts (ps) | Cause found |
|---|---|---|---|---|
| 1 | The present VIC and line: band legs and mirror masters of the VIC, bias-line drivers with 80 pF (vbn) and 48 pF (vbp) of decoupling, gain code 10 | 16.67 | VIC 15.68, line 5.60, reference 0.70, buffer 0.27, pump 0.23 | The VIC's noise on vbn and vbp sets the figure. Its main sources, ranked by a per-device noise check, are the band-leg PMOS copies, the mirror masters, the vbn driver and R_u. Each cell reads the bias-line noise as its edge passes, and the loop removes only the part below its 2.4 MHz bandwidth |
| 2 | The VIC's noise-setting branches at five times their current at the same poles (ML, MF, their diodes and transconductors, the sum copies and diode, R_u and R_f, the band legs, and each driver's master, R_D and error amplifier), the legs' switches at twenty units, the op-amps at twice their current, each driver on its own reference divider, gain code 10 | 8.26 | VIC 6.05, line 5.57, reference 0.70, buffer 0.29, pump 0.23 | The VIC's part fell by 2.6 times, a little more than the square root of 5, because the leg switches' channel noise, a third of the noise on vbn before, also fell. The line now sets a share close to the VIC's |

Attempt 1 comes from `signoff sim signoff/tekmel.toml noise --corner tt` on commit 32f34a4, whose circuits are those of commit 3308cff. No second design was run with it. The directions that the parts point to are a lower noise density from the VIC's copies and masters (longer and wider devices, so a lower gm for the same current and less flicker noise) and a bias-line filter whose corner lies below the loop's bandwidth, which the bias path's first-edge budget limits.

Attempt 2 comes from `signoff sim signoff/tekmel.toml noise --corner tt` on commit df75a48, with the combiner from its layout. The search picked band 2 and the runs sat at vc = 0.4862 V, with Icp 28.19 µA, 4.451 pF on vc, β 0.214 and a loop bandwidth of 2.40 MHz (28.45 µA, 0.216 and 2.43 MHz in attempt 1). The row is met at 8.26 ps against 12 ps, and the VIC's part is inside its 7 ps budget. The bench took 18.1 CPU-minutes. A diagnostic .noise run of the VIC with ngspice's per-device summary at attempt 1's point (band 2, code 10, vc 0.4896 V, 2.4 to 250 MHz) reads 70.8 µV rms on vbn and 84.9 µV on vbp against 194.3 and 213.8 µV in attempt 1. ML now sets a fifth of the noise on vbn and the sum copy xsuml a sixth of that on vbp, ahead of the band leg's copies, its switches and the drivers' masters.

On main, with the noise bench that calibrates and measures its detector at its own corner (commit 8922b48, `signoff sim signoff/tekmel.toml noise --corner tt`), the same design reads 8.32 ps: VIC 6.05, line 5.65, reference 0.70, pump 0.23 and buffer 0.23 ps, at code 10 (count 36), detector gain 1.022 and a 147.1 ps reset pulse, in 15.0 CPU-minutes.
