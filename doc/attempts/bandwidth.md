# Loop bandwidth

The bandwidth rows are the exact 3 dB points of the sampled first-order loop, taken by the model bench over every band whose lock point lies in the tracking window and over references from 40 to 62.5 MHz, with the bias path's lag. bandwidth_low needs at least 1 MHz and bandwidth_high at most 4 MHz at every corner. Every figure below is from the model on the corner's own transistor runs.

| Attempt | Design | tt | slow | fast | Cause found |
|---|---|---|---|---|---|
| 1 | First locked loop: detector gain 1.45 near zero, fixed Icp = 0.75 I_u, 3 pF | 4.47 to 8.27 MHz (β 0.333 at 62.5 MHz, 0.681 at 40 MHz in band 0) | not run | not run | The detector's gain above one and the corners' spread of rppd and cap_cmim, with a β twice as high at 40 MHz as at 62.5 MHz |
| 2 | Detector gain 1.00 to 1.03, gain calibration at wake-up (code 10 aims β at 0.245 at tt and 62.5 MHz), 3.3 pF | 2.63 to 3.75 MHz | 2.21 to 3.63 MHz | 2.68 to 4.67 MHz | The calibration holds Icp·T/C at every corner, but β also holds the delay slope over the period, which is steepest at fast and at 40 MHz, so the fast corner's top reaches 4.67 MHz |

Attempt 2 comes from the clean-clone sign-off run of commit 0ab694e. Its lowest figure, 2.21 MHz at slow, leaves room below. Aiming the calibration about 20 % lower (N0 raised by two code steps) would put the top near 3.9 MHz at fast and the bottom near 1.8 MHz at slow by the same figures, but that has not been run.
