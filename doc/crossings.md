# Block benches at the corner crossings

The sign-off corners move process, supply and temperature together. The slow corner is ss at 1.14 V and 125 °C with worst-case passives, and the fast corner is ff at 1.26 V and -40 °C with best-case passives. A block can also fail where these ranges cross, so each block's shortest bench is run once, outside CI, at the four crossings that `tekmel/bench.py` defines.

| Corner | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -40 °C | wcs |
| fast_hot | ff | 1.14 V | 125 °C | bcs |
| slow_bcs | ss | 1.14 V | 125 °C | bcs |
| fast_wcs | ff | 1.26 V | -40 °C | wcs |

In slow_bcs and fast_wcs the passives (rppd, cap_cmim and the HBT section) sit at the opposite end from the transistors.

## Running a bench at a crossing

Each block has one bench in `benches/`. The delay path is covered by `benches/vic.sp` for the VIC and `benches/delay_line.sp` for the line. `benches/vic_line.sp` sweeps every band and takes far longer, so it is not run at the crossings. To run one bench at one crossing, use

```
make bench-NAME CORNER=slow_cold
```

which runs in `build/bench/NAME-slow_cold`, or `python3 -m tekmel.bench benches/NAME.sp --corner slow_cold --out FOLDER` to choose the run folder. The runner writes the corner's model sections, `.option seed=1` and a `.spiceinit` with one thread into the folder, runs ngspice in batch mode and keeps its log as `ngspice.log`. It prints the figures and fails on any error line in the log. Every bench stops at its own fixed transient length or sweep end, so no run is cut by time. A run takes from about 5 s (bias) to about 21 min (charge pump) on one core.

The block runner solves each operating point with direct Newton. It does not add the gmin-stepping start (`OPTIONS` in `tekmel/bench.py`) that the loop, range, bias-path and model decks use.

## What each bench holds fixed

A figure says no more than its bench allows:

- The bias bench loads nbias and pbias with 0.5 pF each and reads the two mirror currents at 0.6 V of drain voltage.
- The VIC bench feeds nbias from 5 µA into one diode, loads icp_ref with a 4/1 µm NMOS diode in place of the pump's reference diode, and hangs a quiet delay line on vbn and vbp. It reads I_u through the Icp copy (k = 0.75) and the cell current through one starving NMOS and one starving PMOS. The small step is 10 mV of vc at 0.39·VDD in band 2.
- The delay line bench starves the line at a fixed 25 µA from bench diodes with 20 pF on vbn and 10 pF on vbp, not from the VIC's drivers and their 80 pF and 48 pF, at a 62.5 MHz reference. Its line delay is therefore not a lock point, and its period spread is not the running-line figure of the bias-path budget.
- The combiner bench drives the taps from ramps behind 2 kΩ exactly 1 ns apart, so its skew is the combiner's own.
- The PFD bench drives slow tap-like edges behind 200 Ω and loads each PFD with a pump at 15 µA and vc held at 0.46 V.
- The charge pump bench feeds its pumps from ideal current sources in place of the VIC's Icp copy and loads them with 3 pF. Mismatch is the worst over vc from 0.33 to 0.62 V at 10, 15 and 25 µA, at the corner's supply and at 1.14 V. Leakage is the worst over the same sweep at the corner's supply. The net charge comes from the PFD driving the pump at zero phase error at 10 µA.
- The window bench has no mismatch, so its offset is the systematic trip error against 0.46·VDD and 0.32·VDD.
- The output buffer bench drives ck from two inverters and loads fclk with the spine (1 pF, 50 Ω, 1 pF).

Three benches were mended for the present design. `benches/vic.sp` read the Icp copy as if it were I_u. Since the copy carries k = 0.75 of I_u, the bench now divides by 0.75 for G_u·R_u, I_u and m_b and prints the Icp copy itself as `icp_lo_ua`. `benches/cp.sp` loaded its pumps with 2 pF. It now uses the core's 3 pF loop capacitor (44.6 µm square of cap_cmim), which changes the precharge time and not the other figures' definitions. `benches/delay_line.sp` starved the line at 19 µA. The cells without gate resistors need about 22 ns for the line at that current, and the timed edge was lost between tap 10 and tap 16 in every run, so the bench now starves at 25 µA (1.33 times 19 µA, as the band legs were scaled), which puts the line near one 16 ns period.

## Results

The figures below come from one run of each bench at tt and at each crossing, on the schematic with estimated wire loads, at most two runs at a time. The budgets are those of the Blocks table in the Tekmel architecture, together with the rule of its Loop dynamics section that Icp stays at 10 µA or more at V_lo at every corner. Three budgets are given in words and are read here as follows: G_u within 5 % of 1/R_u as G_u·R_u from 0.95 to 1.05, a hysteresis of about 10 mV as 5 to 15 mV, and no dead zone as a PFD gain of at least 0.5 between offsets of -10 ps and +10 ps. A missed figure is in bold. Rows without a budget show that the block still works or give a figure that the text below uses. A figure of a failed run comes from the part of the run that completed.

| Block | Figure | Budget | tt | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|
| Bias | settling to 1 % (ns) | ≤ 500 | 122 | 124 | 100 | 109 | 142 |
| Bias | nbias and pbias mirror currents (µA) |  | 4.95 / 4.97 | 3.17 / 3.12 | 8.01 / 7.94 | 7.54 / 7.31 | 3.66 / 3.85 |
| VIC | G_u·R_u at V_lo / V_hi | 0.95 to 1.05 | **1.046 / 1.101** | **1.042 / 1.100**, run failed | **1.032 / 1.089** | **1.020 / 1.065** | **1.070 / 1.137** |
| VIC | Icp at V_lo (µA) | ≥ 10 | 17.1 | 14.5, run failed | 18.2 | 17.6 | 16.7 |
| VIC | 10 mV step of vc, t63 of the NMOS / PMOS cell current (ns) |  | 5.4 / 5.7 | run failed | 7.0 / 7.0 | 8.4 / 10.4 | 4.1 / 4.4 |
| VIC | 10 mV step of vc, overshoot of the NMOS / PMOS cell current (%) |  | 23 / 23 | run failed | 7 / 9 | 6 / 3 | 45 / 51 |
| Delay line | tap 16 cell less tap 0 cell (ps) | within ±3 | **+15.2** | **-6.9** | +0.9 | **-11.8** | run failed |
| Delay line | tap 0 to tap 16 (ns) |  | 16.44 | 15.56 | 16.10 | 14.76 | run failed |
| Delay line | spread of the eight periods (ps) |  | 58.8 | 37.2 | 81.9 | 43.2 | run failed |
| Combiner | rising edges of ck a period | 8 | 8 | 8 | 8 | 8 | 8 |
| Combiner | skew of the eight rising edges (ps) | ≤ 5 | 0.28 | 0.20 | 0.34 | 0.42 | 0.08 |
| PFD | reset pulse up / dn (ps) | 100 to 200 | 143.7 / 138.1 | 199.1 / 192.7 | 128.2 / 122.8 | **202.1 / 194.7** | **103.7 / 99.3** |
| PFD | gain over ±10 ps | ≥ 0.5 | 1.40 | 1.40 | 1.46 | 1.41 | 1.43 |
| PFD | shot pulse: first edge up / dn | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 | 0 / 1 |
| Charge pump | up and down mismatch, worst (%) | ≤ 3 | 0.78 | 1.16, run failed | 0.98 | 0.62 | 1.00 |
| Charge pump | net charge a cycle at 10 µA (aC) | within ±20 | +17 | +12, run failed | **+49** | **-34** | **+72** |
| Charge pump | leakage, worst (nA) | ≤ 0.5 | 0.011 | **35.752**, run failed | 0.311 | 0.235 | 0.020 |
| Charge pump | precharge of 3 pF from 0.3 V to 20 mV below VDD (ns) |  | 55.8 | 73.9, run failed | 43.9 | 68.0 | 43.2 |
| Window | trip centre less threshold, high / low (mV) | within ±10 | +0.6 / +0.3 | +0.7 / +0.3 | +0.5 / +0.3 | +0.6 / +0.3 | +0.6 / +0.3 |
| Window | hysteresis, high / low (mV) | 5 to 15 | 11.3 / 11.0 | 11.3 / 10.8 | 6.4 / 6.2 | 11.5 / 11.0 | 9.2 / 9.2 |
| Window | track shift, high / low (mV) |  | 40.6 / 40.6 | 38.7 / 38.5 | 38.6 / 38.6 | 38.6 / 38.6 | 42.6 / 42.6 |
| Output buffer | far-end 20-80 % rise / fall (ps) | ≤ 150 | 114 / 101 | 128 / 112 | 111 / 106 | 141 / 125 | 96 / 90 |
| Output buffer | runt pulses on fclk while the enable toggles | 0 | 0 | 0 | 0 | 0 | 0 |

## What misses at a crossing

- VIC, G_u·R_u at V_hi: 1.101 at tt, 1.100 at slow_cold, 1.089 at fast_hot, 1.065 at slow_bcs and 1.137 at fast_wcs, and at V_lo 1.070 at fast_wcs, against 1.05. This is already missed at tt. The bench reads the law through the Icp copy. A DC deck at tt that also reads the currents in R_u and R_f at their own node voltages gives 0.987 at V_lo and 0.985 at V_hi for the unit branch itself, while the ratio of Icp to I_u rises from 0.756 at V_lo to 0.772 at V_hi. With the pump's own reference diode (5/1 µm, m = 4) in place of the bench's 4/1 µm diode, the ratio rises from 0.769 to 0.787 and the copy reads 1.068 and 1.126. The miss is therefore in the Icp copy, not in the forced law. The likely cause is that the drain of ML follows vc while the drain of the 0.26 µm copy sits at the pump's diode voltage. Icp at V_hi is then 3 % (bench diode) to 5 % (pump diode) above k·I_u, and β with it.
- VIC at slow_cold: the run fails. Bands 0 to 2 sweep normally and give the law and Icp figures in the table. The band 3 sweep follows the band 2 sweep, which ends at vc = VDD, and cannot solve its first points (`Timestep too small; vc = 0.005: trouble with node "nbias"`), so it has no data. The large-step transient in band 3 then starts from a wrong state, with the ladder's vref at 0.19 V instead of about 0.56 V, and the cell current stays near 30.9 µA whatever vc does. The small-step transient stops at its first point (`Timestep too small; initial timepoint: trouble with node "nbias"`), so the step rows have no figure. A DC deck in band 3 at slow_cold solves its operating point at vc = 0 with a normal ladder (vref 0.561 V) and sweeps up to VDD without trouble, with 19.7 µA of cell current at V_lo. Started at vc = VDD and swept down, it fails at its first point in the same way. The same downward sweep at tt runs. Whether this is more than a convergence problem of a point solved at vc = VDD and -40 °C was not settled.
- Delay line, tap 16 cell less tap 0 cell: +15.2 ps at tt, -6.9 ps at slow_cold and -11.8 ps at slow_bcs, against 3 ps. At tt cell 1 takes 1228 ps and cell 17 takes 1244 ps. fast_hot meets it with +0.9 ps.
- Delay line at fast_wcs: the run fails. At 25 µA the cells take about 1.3 ns each here, so the line is about 20 ns long, more than the 16 ns reference period. The timed edge reaches tap 14 at 54.0 ns and no falling crossing of tap 15 follows before the transient ends at 60 ns (`measure t_tap when(WHEN) : out of interval`).
- PFD, reset pulse: 202.1 ps (up) at slow_bcs, above 200 ps, and 99.3 ps (dn) at fast_wcs, below 100 ps. The PFD is the same netlist at slow_bcs as at slow, whose reset pulse the README gives as 202 ps, so the slow_bcs figure is no new case.
- Charge pump, net charge a cycle: +49 aC at fast_hot, -34 aC at slow_bcs and +72 aC at fast_wcs, against 20 aC. tt meets it with +17 aC. Mismatch (1.0 % at most) and leakage (0.31 nA at most) are met at those three crossings.
- Charge pump at slow_cold: the bench fails as the first cut's did, in a weaker form. The transient runs (net charge +12 aC). The first point of the 10 µA sweep, vc = 0.33 V solved from nothing, reads 1.16 % of mismatch against 0.33 % at the next point, and the sweep's worst leakage is 35.8 nA against 0.003 nA over the 15 µA sweep. The bench does not print at which point the leakage peaks. The repeat at 1.14 V, which is this crossing's own supply, reads 0.43 % at the same point. The 25 µA sweep stops at its first point with `Timestep too small; vvc = 0.33: trouble with node "pbias"`, and ngspice then reports the missing vectors as errors. The odd state is met only in sweeps that start from nothing at vc = 0.33 V and -40 °C. Whether the pump can really start in it is not settled.

The bias, the combiner, the window comparator and the output buffer meet their budgets at every crossing, and Icp stays at 14.5 µA or more at V_lo. The slowest bias settling is 142 ns at fast_wcs, the worst combiner skew 0.42 ps, the largest window trip error 0.7 mV, the smallest hysteresis 6.2 mV at fast_hot, and the slowest far-end edge 141 ps at slow_bcs.

## Figures outside the Blocks table

Three rows have no budget in the Blocks table but bear on other rules of the architecture:

- The VIC's small step overshoots by 23 % at tt and by 45 to 51 % at fast_wcs, and its cell current reaches 63 % of the change after 4.1 to 10.4 ns. The bias-path rule (at most 4 ns of lag, and at least 75 % of the change on the first edge) is stated on a running line and is measured by the bias-path bench, which was not run here.
- The delay line spreads its eight periods by 37 to 82 ps on the bench diodes. The 8 ps budget for line kicks applies to a running line on the VIC's drivers, which this bench does not have.
- The pump precharges 3 pF from 0.3 V to 20 mV below VDD in 43 to 74 ns. A trial precharges for 4 reference cycles, 64 ns at 62.5 MHz, and at slow_cold (73.9 ns) and slow_bcs (68.0 ns) vc is still more than 20 mV below VDD after that time if it starts from 0.3 V.

## Run times

Wall-clock seconds of each run on one core, with the machine shared by other jobs:

| Bench | tt | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|---|
| `benches/bias.sp` | 5 | 5 | 5 | 5 | 5 |
| `benches/vic.sp` | 252 | 212 (failed) | 273 | 241 | 245 |
| `benches/delay_line.sp` | 67 | 68 | 63 | 67 | 67 (failed) |
| `benches/combiner.sp` | 100 | 104 | 75 | 84 | 84 |
| `benches/pfd.sp` | 416 | 392 | 358 | 356 | 384 |
| `benches/cp.sp` | 1193 | 1282 (failed) | 1249 | 1228 | 1214 |
| `benches/window.sp` | 41 | 45 | 38 | 40 | 33 |
| `benches/outbuf.sp` | 20 | 17 | 16 | 14 | 17 |

## What was not run

Every one of the eight benches ran at tt and at all four crossings. The VIC bench at slow_cold, the charge pump bench at slow_cold and the delay line bench at fast_wcs failed. Besides the benches, three short DC decks that are not kept in the repository were run to place the VIC findings: the law split into the unit branch and the Icp copy at tt with both diode loads, and the band 3 sweep up and down at tt and slow_cold. `benches/vic_line.sp`, the loop, range, model and bias-path benches and any mismatch run were not run at the crossings. The delay line bench was not run with the VIC driving its bias lines, so the line's figures do not include the VIC's own corner shift. No run was repeated with the gmin-stepping start. No cell was changed, and the misses above stand open.
