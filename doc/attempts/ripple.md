# Supply ripple

The stretch row allows 25 ps of added deterministic jitter for 20 mV of 1 MHz ripple on vdd. Both benches below run on the schematics at tt unless named, with an ideal supply source carrying the ripple or the step.

| Attempt | Design | delay_per_vdd (% a %) | dj_added_ps | Run |
|---|---|---|---|---|
| Start | Loop capacitor 4.26 pF to vss | 1.37 (tt, +20 mV step), 1.25 (-20 mV) | 224.5 | make supply on 95dc957, make ripple on 4dc2bbb |
| 1 | 2.56 pF to vss and 1.70 pF to vdd (x = 0.4) | 0.39 (tt), -0.24 (slow), 0.55 (fast) | 47.7 (13.65 before, 61.37 during) | make supply and make ripple on 06831ae |

Attempt 1 cuts the added jitter by 4.7 times but leaves it 1.9 times over the row. The share x = 0.4 matches vc/VDD at the tt lock point (0.485 V), but the delay still moves 0.39 % a % there, so the cell's delay follows VDD more steeply than its current alone predicts. At slow, where the lock point sits at 0.371 V in band 3, the same share over-corrects. A single share cannot hold every corner to 0.1 % a %, because vc/VDD at lock runs from about 0.31 to 0.40 over the corners.

Two more attempts are needed before the row can be called out of reach: a share set from the measured slope rather than vc/VDD (larger where the measured slope is positive), and a check of the cell's swing term that makes the delay outgrow the current.
