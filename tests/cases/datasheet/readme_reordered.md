# Tekmel

Tekmel multiplies its reference by 8 in an edge-combining delay loop.

```
 ref ──► line ──► combiner ──► fclk
```

## Results

| Row | Limit | Figure | View | Conditions | Run |
|---|---|---|---|---|---|
| Deterministic jitter at 40 MHz (`deterministic_jitter`) | ≤ 35 ps | 35.69 (fast), 29.59 (tt), 22.49 (slow) | schematic | 40 MHz reference, band 1 | make loop-40mhz, commit 2222222 |
| Deterministic jitter (`deterministic_jitter`) | ≤ 35 ps | 13.2 (tt), 9.9 (slow), 23.0 (fast) | schematic, extracted combiner | 62.5 MHz, band 2 at tt, band 3 at slow and fast | loop bench, commit 1111111 |
| Mismatch jitter (`jitter_mismatch`) | ≤ 60 ps | **77.0, 94.5 and 102.6 ps** in samples 1 to 3 (missed) | schematic line, extracted combiner | 40 and 62.5 MHz, tt, samples 1 to 3 | signoff sim mismatch, commit 3333333 |
| Random jitter (`noise.rj_ps`) | ≤ 12 ps | 8.32 (estimate) | schematic, extracted combiner | 62.5 MHz, tt | signoff sim noise, commit 4444444 |
| Ripple (`ripple_jitter_stretch`) | ≤ 25 ps | 224.5, missed (13.95 before the ripple) | schematic | 62.5 MHz, 20 mV of 1 MHz ripple, tt | make ripple, commit 5555555 |
| Setup slack (`flow_setup_slack`) | ≥ 0 ns | 0.68 ns | stock OpenROAD flow | slow and fast libraries, tt | flow, commit 6666666 |
| Hold slack (`flow.hold_slack_ns`) | ≥ 0 ns | 0.12 ns | stock OpenROAD flow | slow and fast libraries, tt | flow, commit 6666666 |
| Routing (`tekmel.flow_route`) | 0 | 0 | stock OpenROAD flow | tt | flow, commit 6666666 |
| Logic bench (`logic.failures`, `logic.cases`) | 0, ≥ 6 | 0 failures in 24 cases | RTL | tt | make logic, commit 7777777 |
| Jitter peaking (`model.peaking_db`) | | 0.00 | model | 62.5 MHz, tt | make nominal, commit 8888888 |
