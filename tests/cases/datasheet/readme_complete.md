# Tekmel

Tekmel multiplies its reference by 8 in an edge-combining delay loop.

```
 ref ──► line ──► combiner ──► fclk
```

## Results

| Row | Limit | Figure | View | Conditions | Run |
|---|---|---|---|---|---|
| Deterministic jitter (`deterministic_jitter`) | ≤ 35 ps | 13.2 (tt), 9.9 (slow), 23.0 (fast) | schematic, extracted combiner | 62.5 MHz, band 2 at tt, band 3 at slow and fast | loop bench, commit 1111111 |
| Deterministic jitter at 40 MHz (`deterministic_jitter`) | ≤ 35 ps | 29.59 (tt), 22.49 (slow), 35.69 (fast) | schematic | 40 MHz reference, band 1 | make loop-40mhz, commit 2222222 |
| Mismatch jitter (`jitter_mismatch`) | ≤ 60 ps | **77.0, 94.5 and 102.6 ps** in samples 1 to 3 (missed) | schematic line, extracted combiner | 40 and 62.5 MHz, tt, samples 1 to 3 | signoff sim mismatch, commit 3333333 |
| Random jitter (`noise.rj_ps`) | ≤ 12 ps | 8.32 (estimate) | schematic, extracted combiner | 62.5 MHz, tt | signoff sim noise, commit 4444444 |
| Ripple (`ripple_jitter_stretch`) | ≤ 25 ps | 224.5, missed (13.95 before the ripple) | schematic | 62.5 MHz, 20 mV of 1 MHz ripple, tt | make ripple, commit 5555555 |
| Setup slack (`flow_setup_slack`) | ≥ 0 ns | 0.68 ns | stock OpenROAD flow | slow and fast libraries, tt | flow, commit 6666666 |
| Hold slack (`flow.hold_slack_ns`) | ≥ 0 ns | 0.12 ns | stock OpenROAD flow | slow and fast libraries, tt | flow, commit 6666666 |
| Routing (`tekmel.flow_route`) | 0 | 0 | stock OpenROAD flow | tt | flow, commit 6666666 |
| Logic bench (`logic.failures`, `logic.cases`) | 0, ≥ 6 | 0 failures in 24 cases | RTL | tt | make logic, commit 7777777 |
| Jitter peaking (`model.peaking_db`) | | 0.00 | model | 62.5 MHz, tt | make nominal, commit 8888888 |
| Recorded output_range_low (`output_range_low`) | | 241.396 (tt), 250.33 (slow), 224.117 (fast) | schematic | 62.5 MHz | record run, commit 9999999 |
| Recorded output_range_high (`output_range_high`) | | 668.131 (tt), 628.192 (slow), 687.857 (fast) | schematic | 62.5 MHz | record run, commit 9999999 |
| Recorded band_overlap (`band_overlap`) | | 3.93373 (tt), 2.87029 (slow), 5.43796 (fast) | schematic | 62.5 MHz | record run, commit 9999999 |
| Recorded start_min_delay (`start_min_delay`) | | 0.343515 (tt), 0.478346 (slow), 0.262132 (fast) | schematic | 62.5 MHz | record run, commit 9999999 |
| Recorded start_max_delay (`start_max_delay`) | | 1.77671 (tt), 1.74803 (slow), 1.76357 (fast) | schematic | 62.5 MHz | record run, commit 9999999 |
| Recorded lock_typical (`lock_typical`) | | 1 (tt) | schematic | 62.5 MHz | record run, commit 9999999 |
| Recorded lock_corners (`lock_corners`) | | 1 (tt), 1 (slow), 1 (fast) | schematic | 62.5 MHz | record run, commit 9999999 |
| Recorded static_phase_error (`static_phase_error`) | | 0.58923 (tt), 6.35035 (slow), 1.49049 (fast) | schematic | 62.5 MHz | record run, commit 9999999 |
| Recorded power (`power`) | | 4.0788 (tt) | schematic | 62.5 MHz | record run, commit 9999999 |
| Recorded reference_spur (`reference_spur`) | | -50.876 (slow) | schematic | 62.5 MHz | record run, commit 9999999 |
| Recorded reference_spur_stretch (`reference_spur_stretch`) | | -50.876 (slow) | schematic | 62.5 MHz | record run, commit 9999999 |
| Recorded model_agreement (`model_agreement`) | | 5.454 (tt), 6.795 (slow), 5.102 (fast) | schematic | 62.5 MHz | record run, commit 9999999 |
| Recorded lock_time (`lock_time`) | | 4.875 (tt), 5.375 (slow), 4.525 (fast) | schematic | 62.5 MHz | record run, commit 9999999 |
| Recorded false_locks (`false_locks`) | | 0 (tt), 0 (slow), 0 (fast) | schematic | 62.5 MHz | record run, commit 9999999 |
| Recorded wake_calibration (`wake_calibration`) | | 0 (tt), 0 (slow), 0 (fast) | schematic | 62.5 MHz | record run, commit 9999999 |
| Recorded loss_calibration (`loss_calibration`) | | 0 (tt), 0 (slow), 0 (fast) | schematic | 62.5 MHz | record run, commit 9999999 |
| Recorded bandwidth_low (`bandwidth_low`) | | 1.76302 (tt), 1.50154 (slow), 1.8779 (fast) | schematic | 62.5 MHz | record run, commit 9999999 |
| Recorded bandwidth_high (`bandwidth_high`) | | 2.60248 (tt), 2.39814 (slow), 3.29309 (fast) | schematic | 62.5 MHz | record run, commit 9999999 |
| Recorded logic_bench (`logic_bench`) | | 0 (tt) | schematic | 62.5 MHz | record run, commit 9999999 |
| Recorded logic_cases (`logic_cases`) | | 17 (tt) | schematic | 62.5 MHz | record run, commit 9999999 |
| Recorded logic_reset (`logic_reset`) | | 0 (tt) | schematic | 62.5 MHz | record run, commit 9999999 |
| Recorded combiner skew (`combiner_skew`) | | 2.2 (tt), 3.4 (slow), 1.4 (fast) | extracted | equal tap edges | record run, commit 9999999 |
