# Loop bandwidth

The bandwidth rows are the exact 3 dB points of the sampled first-order loop, taken by the model bench over every band whose lock point lies in the tracking window and over references from 40 to 62.5 MHz, with the bias path's lag. bandwidth_low needs at least 1 MHz and bandwidth_high at most 4 MHz at every corner. Every figure below is from the model on the corner's own transistor runs.

| Attempt | Design | tt | slow | fast | Cause found |
|---|---|---|---|---|---|
| 1 | First locked loop: detector gain 1.45 near zero, fixed Icp = 0.75 I_u, 3 pF | 4.47 to 8.27 MHz (β 0.333 at 62.5 MHz, 0.681 at 40 MHz in band 0) | not run | not run | The detector's gain above one and the corners' spread of rppd and cap_cmim, with a β twice as high at 40 MHz as at 62.5 MHz |
| 2 | Detector gain 1.00 to 1.03, gain calibration at wake-up (code 10 aims β at 0.245 at tt and 62.5 MHz), 3.3 pF | 2.63 to 3.75 MHz | 2.21 to 3.63 MHz | 2.68 to 4.67 MHz | The calibration holds Icp·T/C at every corner, but β also holds the delay slope over the period, which is steepest at fast and at 40 MHz, so the fast corner's top reaches 4.67 MHz |
| 3 | N0 = 31 with a 4.26 pF loop capacitor, so that the calibrated Icp keeps its value and β falls by 24/31 (aimed at 0.19 at tt and 62.5 MHz) | 1.74 to 2.57 MHz | 1.48 to 2.36 MHz | 1.86 to 3.25 MHz | bandwidth_high is met at every corner, with 0.75 MHz to spare at fast, and bandwidth_low keeps 0.48 MHz at slow. Every figure is 0.65 to 0.70 of attempt 2's, below the 24/31 of β, and that difference was not traced |

Attempt 2 comes from the clean-clone sign-off run of commit 0ab694e. Its lowest figure, 2.21 MHz at slow, leaves room below. Aiming the calibration about 20 % lower (N0 raised by two code steps) would put the top near 3.9 MHz at fast and the bottom near 1.8 MHz at slow by the same figures, but that has not been run.

Attempt 3 comes from the model bench run standalone at fast, slow and tt on commit abb13f0 (`python3 -m tekmel.model_bench --corner fast`, and so on), not from a sign-off run. Every start of the 200 locked on the fundamental at each corner. The other figures of those runs were as follows.

| Corner | Count and code at 62.5 MHz | Count and code at 40 MHz | lock_time_us | false_locks |
|---|---|---|---|---|
| tt | 35, 9 | 22, 4 | 4.88 | 0 |
| slow | 43, 11 | 28, 7 | 5.38 | 0 |
| fast | 29, 7 | 18, 2 | 4.53 | 0 |
