# Random jitter

The random_jitter row holds the estimate of the noise bench (`python3 -m tekmel.noise_bench`, README, Noise bench) to 12 ps at tt, 10 kHz to 250 MHz. Every figure below is the bench's estimate on the schematic, with the combiner extracted from its layout.

| Attempt | Design | rj_ps at tt | Parts (ps) | Cause found |
|---|---|---|---|---|
| 1 | The present VIC and line: band legs and mirror masters of the VIC, bias-line drivers with 80 pF (vbn) and 48 pF (vbp) of decoupling, gain code 10 | 16.67 | VIC 15.68, line 5.60, reference 0.70, buffer 0.27, pump 0.23 | The VIC's noise on vbn and vbp sets the figure. Its main sources, ranked by a per-device noise check, are the band-leg PMOS copies, the mirror masters, the vbn driver and R_u. Each cell reads the bias-line noise as its edge passes, and the loop removes only the part below its 2.4 MHz bandwidth |

Attempt 1 comes from `signoff sim signoff/tekmel.toml noise --corner tt` on commit 32f34a4, whose circuits are those of commit 3308cff. No second design was run. The directions that the parts point to are a lower noise density from the VIC's copies and masters (longer and wider devices, so a lower gm for the same current and less flicker noise) and a bias-line filter whose corner lies below the loop's bandwidth, which the bias path's first-edge budget limits.
