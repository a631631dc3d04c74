# Block benches at the corner crossings

The sign-off corners move process, supply and temperature together. The slow corner is ss at 1.14 V and 125 °C with worst-case passives, and the fast corner is ff at 1.26 V and -40 °C with best-case passives. A block can also fail where the ranges cross, so each block's shortest bench is run once, outside CI, at the four crossings that `tekmel/bench.py` defines.

| Corner | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -40 °C | wcs |
| fast_hot | ff | 1.14 V | 125 °C | bcs |
| slow_bcs | ss | 1.14 V | 125 °C | bcs |
| fast_wcs | ff | 1.26 V | -40 °C | wcs |

In slow_bcs and fast_wcs the passives (rppd, cap_cmim and the HBT section) sit at the opposite end from the transistors.

## Running a bench at a crossing

Each block has one bench in `benches/`. The delay path is covered by `benches/delay_line.sp` for the line and `benches/vic.sp` for the VIC, because `benches/vic_line.sp` sweeps every band and takes far longer. To run one bench at one crossing, use

```
make bench-NAME CORNER=slow_cold
```

or `python3 -m tekmel.bench benches/NAME.sp --corner slow_cold --out build/cross/NAME-slow_cold` to choose the run folder. The runner writes the corner's model sections, `.option seed=1` and a `.spiceinit` with one thread into the folder, runs ngspice in batch mode, prints the figures, and fails on any error line in the log. Every bench stops at its own fixed transient length or sweep end, so no run is cut by time.

The figures below come from one run of each bench at each crossing and one at tt, all on the schematic with estimated wire loads, three runs at a time. The VIC and delay-line rows were run on the stiff-line delay path of `doc/attempts/bias_path_stiff.md`, which was not kept, so they describe that design and not the first-cut VIC and line in `cells/`. The other six blocks are the ones in the design.

## Results

The budgets are those of the Blocks table in the Tekmel architecture, together with the rule of its Loop dynamics section that Icp stays at 10 µA or more at V_lo at every corner. Two budgets give no number and are read here as follows: a hysteresis of about 10 mV as 5 to 15 mV, and no dead zone as a PFD gain of at least 0.5 between offsets of -10 ps and +10 ps. A missed figure is in bold. Rows without a budget show that the block still works.

Note what each bench holds fixed, because it bounds what a figure says:

- The delay line bench starves the line at a fixed 19 µA from bench diodes, not from the VIC, so its line delay is not a lock point.
- The combiner bench drives the taps from ramps behind 2 kΩ exactly 1 ns apart, so its skew is the combiner's own.
- The window bench has no mismatch, so its offset is the systematic trip error against 0.46·VDD and 0.32·VDD.
- The charge pump bench feeds its pumps from ideal current sources in place of the VIC mirror. Mismatch is the worst over vc from 0.33 to 0.62 V at 10, 15 and 25 µA, at the corner's supply and at 1.14 V. Leakage is the worst over the same sweep at the corner's supply.

| Block | Figure | Budget | tt | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|
| Bias | settling to 1 % (ns) | ≤ 500 | 122 | 124 | 100 | 109 | 142 |
| Bias | nbias and pbias mirror currents (µA) |  | 4.95 / 4.97 | 3.17 / 3.12 | 8.01 / 7.94 | 7.54 / 7.31 | 3.66 / 3.85 |
| VIC | G_u·R_u at V_lo / V_hi | 0.95 to 1.05 | **1.027 / 1.079** missed | **1.026 / 1.081** missed | **1.008 / 1.063** missed | 1.000 / 1.041 | **1.0501 / 1.115** missed |
| VIC | Icp at V_lo (µA) | ≥ 10 | 22.5 | 19.2 | 23.7 | 23.1 | 21.9 |
| Delay line | tap 16 cell less tap 0 cell (ps) | within ±3 | **-116.7** missed | **-72.9** missed | **-54.7** missed | **-107.3** missed | **-102.0** missed |
| Delay line | tap 0 to tap 16 (ns) |  | 12.88 | 13.67 | 12.44 | 13.00 | 14.32 |
| Delay line | spread of the eight periods (ps) |  | 37.1 | 33.6 | 83.3 | 36.1 | 89.5 |
| Combiner | rising edges of ck a period | 8 | 8 | 8 | 8 | 8 | 8 |
| Combiner | skew of the eight rising edges (ps) | ≤ 5 | 0.28 | 0.20 | 0.34 | 0.42 | 0.08 |
| PFD | reset pulse up / dn (ps) | 100 to 200 | 143.7 / 138.1 | 199.1 / 192.7 | 128.2 / 122.8 | **202.1 / 194.7** missed | **103.7 / 99.3** missed |
| PFD | gain over ±10 ps | no dead zone | 1.40 | 1.40 | 1.46 | 1.41 | 1.43 |
| PFD | shot pulse: first edge up / dn | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 |
| Charge pump | up and down mismatch, worst (%) | ≤ 3 | 0.78 | **33.67** missed, run failed | 0.98 | 0.62 | 1.00 |
| Charge pump | net charge a cycle at 10 µA (aC) | within ±20 | **+23** missed | +13, run failed | **+52** missed | **-33** missed | **+57** missed |
| Charge pump | leakage, worst (nA) | ≤ 0.5 | 0.011 | **230.844** missed, run failed | 0.311 | 0.235 | 0.020 |
| Window | trip centre less threshold, high / low (mV) | within ±10 | +0.6 / +0.3 | +0.7 / +0.3 | +0.5 / +0.3 | +0.6 / +0.3 | +0.6 / +0.3 |
| Window | hysteresis, high / low (mV) | 5 to 15 | 11.3 / 11.0 | 11.3 / 10.8 | 6.4 / 6.2 | 11.5 / 11.0 | 9.2 / 9.2 |
| Window | track shift, high / low (mV) |  | 40.6 / 40.6 | 38.7 / 38.5 | 38.6 / 38.6 | 38.6 / 38.6 | 42.6 / 42.6 |
| Output buffer | far-end 20-80 % rise / fall (ps) | ≤ 150 | 114 / 101 | 128 / 112 | 111 / 106 | 141 / 125 | 96 / 90 |
| Output buffer | runt pulses on fclk while the enable toggles | 0 | 0 | 0 | 0 | 0 | 0 |

## What misses at a crossing

- VIC (stiff-line design, not kept): G_u·R_u rises steadily across the window instead of staying flat, and at V_hi it is 1.079 at tt, 1.081 at slow_cold, 1.063 at fast_hot and 1.115 at fast_wcs, and at V_lo it is 1.0501 at fast_wcs. The budget is 0.95 to 1.05. Only slow_bcs meets it (1.000 to 1.041). This is already missed at tt.
- Delay line (stiff-line design, not kept): the tap 16 cell is faster than the tap 0 cell by 117 ps at tt, 73 ps at slow_cold, 55 ps at fast_hot, 107 ps at slow_bcs and 102 ps at fast_wcs, against 3 ps. Cell 1 is the outlier. At tt it takes 1.36 ns, while cell 17 and the other rising-output cells take 1.23 to 1.27 ns. This is already missed at tt.
- PFD: the reset pulse is 202.1 ps (up) at slow_bcs, above 200 ps, and 99.3 ps (dn) at fast_wcs, below 100 ps. The slow corner itself gives 202 ps, so the slow_bcs figure is no new case.
- Charge pump: the net charge a cycle is +23 aC at tt, +52 aC at fast_hot, -33 aC at slow_bcs and +57 aC at fast_wcs, against 20 aC. Mismatch (1.0 % at most) and leakage (0.31 nA at most) are met at those three crossings.
- Charge pump at slow_cold: the bench fails. Its transient runs (net charge +12.5 aC, precharge 49.8 ns). The DC sweep at 10 µA finds another operating point at its first point, vc = 0.33 V, with -33.7 % mismatch and 231 nA of leakage, while the rest of that sweep stays within 0.33 %. The sweep at 25 µA stops with "timestep too small" at node pbias, and ngspice then reports the missing vectors as errors. A DC-only copy of the sweeps, run outside the bench, repeats both when it starts at 0.33 V. Swept down from 0.62 V it reaches 0.33 V normally, with 0.43 % and 0.003 nA at 10 µA and 0.03 % at 25 µA. The odd state is therefore met only by an operating point solved from nothing at vc = 0.33 V and -40 °C. Whether the pump can really start in it is not settled.

The bias, the combiner, the window comparator and the output buffer meet their budgets at every crossing. The slowest bias settling is 142 ns at fast_wcs, the worst combiner skew 0.42 ps, the largest window trip error 0.7 mV, the smallest hysteresis 6.2 mV at fast_hot, and the slowest far-end edge 141 ps at slow_bcs.

## First-cut VIC and line

The VIC and the delay line in the design are the first-cut ones. Their benches were run once more at tt and at the four crossings, one run each, with the same runner.

| Block | Figure | Budget | tt | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|
| VIC | G_u·R_u at V_lo / V_hi | 0.95 to 1.05 | 0.973 / 1.007 | **0.838 / 0.679** missed | **0.932** / 0.992 missed | 0.952 / **0.950** missed | 0.985 / 1.019 |
| VIC | I_u at V_lo (µA) | ≥ 10 | 12.3 | **8.7** missed | 13.6 | 12.5 | 12.1 |
| Delay line | tap 16 cell less tap 0 cell (ps) | within ±3 | **+3.1** missed | **-9.0** missed | **+3.8** missed | **-6.1** missed | **+8.9** missed |
| Delay line | tap 0 to tap 16 (ns) |  | 16.03 | 15.18 | 16.38 | 16.04 | 17.41 |
| Delay line | spread of the eight periods (ps) |  | 17.5 | 13.4 | 19.9 | 13.5 | 15.0 |

At slow and cold the VIC's op-amps lose their range, so G_u·R_u falls to 0.68 at V_hi and I_u at V_lo to 8.7 µA, under the 10 µA that the pump needs. The tap 0 and tap 16 match misses its 3 ps at every corner by 0.1 to 5.9 ps.

## Run times

Wall-clock seconds of each run on one core, with the machine shared by other jobs:

| Bench | tt | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|---|
| `benches/bias.sp` | 6 | 5 | 5 | 5 | 5 |
| `benches/vic.sp` | 251 | 285 | 242 | 244 | 249 |
| `benches/delay_line.sp` | 71 | 74 | 61 | 74 | 76 |
| `benches/combiner.sp` | 111 | 111 | 98 | 88 | 86 |
| `benches/pfd.sp` | 384 | 369 | 366 | 354 | 364 |
| `benches/cp.sp` | 1305 | 1438 (error) | 1246 | 1221 | 1206 |
| `benches/window.sp` | 40 | 43 | 40 | 39 | 44 |
| `benches/outbuf.sp` | 21 | 20 | 19 | 22 | 19 |

## What was not run

Every one of the eight benches ran at tt and at all four crossings, and only the charge pump bench at slow_cold failed. `benches/vic_line.sp`, the loop, range, model and bias-path benches and any mismatch run were not run at the crossings. The delay line bench was not run with the VIC driving its bias lines, so the line's figures at a crossing do not include the VIC's own corner shift. No circuit was changed, and the misses above stand open.
