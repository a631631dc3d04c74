# Block benches at the corner crossings

The sign-off corners move process, supply and temperature together. The slow corner is ss at 1.14 V and 125 °C with worst-case passives, and the fast corner is ff at 1.26 V and -40 °C with best-case passives. A block can also fail where these ranges cross, so each block's own bench is run outside CI at the four crossings that `CORNERS` in `tekmel/bench.py` defines.

| Corner | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| slow_cold | ss | 1.14 V | -40 °C | wcs |
| fast_hot | ff | 1.14 V | 125 °C | bcs |
| slow_bcs | ss | 1.14 V | 125 °C | bcs |
| fast_wcs | ff | 1.26 V | -40 °C | wcs |

In slow_bcs and fast_wcs the passives (rppd, cap_cmim and the HBT section) sit at the opposite end from the transistors.

## Running a bench at a crossing

To run one bench at one crossing, use

```
python3 -m tekmel.bench benches/NAME.sp --corner slow_cold --out build/crossings/NAME/slow_cold
```

or `make bench-NAME CORNER=slow_cold`, which runs in `build/bench/NAME-slow_cold`. The make target exists for the blocks in `BLOCKS` of the Makefile. `benches/driver.sp` and `benches/pulse.sp` have none and are run with the runner. The runner writes the corner's model sections, `.option seed=1` and a `.spiceinit` with one thread into the run folder, runs ngspice in batch mode and keeps its log as `ngspice.log`. It prints the figures and fails on any error line in the log. Every bench stops at its own fixed transient length or sweep end. The runner solves each operating point with direct Newton, while `benches/pulse.sp` sets gmin stepping (`noopiter`) itself.

## What each bench holds fixed

A figure says no more than its bench allows:

- The bias bench loads nbias and pbias with 0.5 pF each and reads the two mirror currents at 0.6 V of drain voltage.
- The VIC bench feeds nbias from 5 µA into one diode, takes Icp into a copy of the pump's reference diode (5/1 µm, m = 4) and hangs a quiet delay line on vbn and vbp. It reads I_u from replicas of R_u and R_f held at the VIC's own resistor nodes, and the cell current through one starving NMOS and one starving PMOS. It sweeps the window in band 3 at all sixteen gain codes and steps vc by 10 mV at 0.39·VDD in band 2.
- The driver bench breaks each line driver's loop at its master's gate, with the quiet line, the 80 pF and 48 pF capacitors and the band legs' drains on it, at leg currents of 20, 45 and 130 µA.
- The delay line bench starves the line at a fixed 25 µA from bench diodes with 20 pF on vbn and 10 pF on vbp, not from the VIC's drivers and their 80 pF and 48 pF, at a 62.5 MHz reference. Its line delay is therefore not a lock point, and its cell delays include the kicks of the cells on those lighter lines.
- The pulse bench runs the bias, the VIC and the line with the combiner, the output buffer and the PFD on the taps, in band 1 with vc held at 0.405 V and a 25 ns reference whose short phase is 40 %.
- The VIC and line bench times one edge through a quiet line at four values of vc in every band at gain code 10. Its β took a 3.48 pF loop capacitor when these runs were made, and takes 4.44 pF (4.26 pF of MIM and 0.18 pF besides) since.
- The combiner bench drives the taps from ramps behind 2 kΩ exactly 1 ns apart, so its skew is the combiner's own.
- The window bench has no mismatch, so its offset is the systematic trip error against 0.46·VDD and 0.32·VDD.
- The output buffer bench drives ck from two inverters, loads fclk with the spine (1 pF, 50 Ω, 1 pF), and adds a stopped ck, a power-up with the flops preset enabled and a supply ramp.

## Results

Every figure below was run on commit 73b9107, on the schematic with estimated wire loads, one run at a time. The limits are the budgets of the Blocks table in the Tekmel architecture, together with the rule of its Loop dynamics section that Icp stays at 10 µA or more at V_lo at every corner. Three budgets are given in words and are read here as follows: G_u within 5 % of 1/R_u as G_u·R_u from 0.95 to 1.05, a hysteresis of about 10 mV as 5 to 15 mV, and "fclk never glitches" as no runt pulse and no pulse while the enable is low, ck has stopped or the supply is coming up. A row without a limit gives a figure that the text below uses.

| Block | Bench | Corner | Figure | Limit | Verdict |
|---|---|---|---|---|---|
| Bias | `benches/bias.sp` | slow_cold | settling to 1 % 124 ns | ≤ 500 ns | met |
| Bias | `benches/bias.sp` | fast_hot | settling to 1 % 100 ns | ≤ 500 ns | met |
| Bias | `benches/bias.sp` | slow_bcs | settling to 1 % 109 ns | ≤ 500 ns | met |
| Bias | `benches/bias.sp` | fast_wcs | settling to 1 % 142 ns | ≤ 500 ns | met |
| VIC | `benches/vic.sp` | slow_cold | the run ends in an error: the window sweep's measures at V_lo and V_hi fail (`meas dc icp_lo_a ... failed`), no figure; run on commit ab7ea2a | 0.95 to 1.05; ≥ 10 µA | failed to run |
| VIC | `benches/vic.sp` | fast_hot | G_u·R_u of the unit branch 0.975 / 0.983 at V_lo / V_hi; Icp at V_lo 19.5 µA (code 8) | 0.95 to 1.05; ≥ 10 µA | met |
| VIC | `benches/vic.sp` | fast_hot | G_u·R_u read through the code 8 Icp copy 0.993 / **1.051** | 0.95 to 1.05 | missed at V_hi |
| VIC | `benches/vic.sp` | slow_bcs | G_u·R_u of the unit branch 0.981 / 0.978 at V_lo / V_hi; Icp at V_lo 18.7 µA (code 8); run on commit 4fac497 | 0.95 to 1.05; ≥ 10 µA | met |
| VIC | `benches/vic.sp` | slow_bcs | G_u·R_u read through the code 8 Icp copy 1.012 / **1.061**; run on commit 4fac497 | 0.95 to 1.05 | missed at V_hi |
| VIC | `benches/vic.sp` | fast_wcs | G_u·R_u of the unit branch 0.990 / 0.992 at V_lo / V_hi; Icp at V_lo 17.7 µA (code 8) | 0.95 to 1.05; ≥ 10 µA | met |
| VIC | `benches/vic.sp` | fast_wcs | G_u·R_u read through the code 8 Icp copy 1.036 / **1.102** | 0.95 to 1.05 | missed at V_hi |
| Line drivers | `benches/driver.sp` | slow_cold | phase margin 61.6° (vbn) / 63.7° (vbp), crossover from 27.3 MHz | none stated | not judged |
| Line drivers | `benches/driver.sp` | fast_hot | phase margin 74.6° / 73.9°, crossover from 16.5 MHz | none stated | not judged |
| Line drivers | `benches/driver.sp` | slow_bcs | phase margin 76.9° / 77.3°, crossover from 13.9 MHz | none stated | not judged |
| Line drivers | `benches/driver.sp` | fast_wcs | phase margin 54.0° / 55.6°, crossover from 38.0 MHz | none stated | not judged |
| Delay line | `benches/delay_line.sp` | slow_cold | tap 16 cell less tap 0 cell **+20.4 ps**; line 14.67 ns | within ±3 ps | missed |
| Delay line | `benches/delay_line.sp` | fast_hot | tap 16 cell less tap 0 cell **+4.2 ps**; line 15.38 ns | within ±3 ps | missed |
| Delay line | `benches/delay_line.sp` | slow_bcs | tap 16 cell less tap 0 cell **+8.2 ps**; line 13.88 ns | within ±3 ps | missed |
| Delay line | `benches/delay_line.sp` | fast_wcs | tap 16 cell less tap 0 cell **+19.0 ps**; line 19.00 ns | within ±3 ps | missed |
| Delay line, pulse width | `benches/pulse.sp` | slow_cold | high phase: the run fails at its operating point (`Timestep too small; initial timepoint: trouble with node "vc"`), no figure | ≤ 0.1 ns a ns; within ±3 ps | failed to run |
| Delay line, pulse width | `benches/pulse.sp` | slow_cold | low phase: width change -0.001 ns a ns | ≤ 0.1 ns a ns | met |
| Delay line, pulse width | `benches/pulse.sp` | slow_cold | low phase: tap 16 cell less tap 0 cell on the VIC's lines **+11.5 ps** | within ±3 ps | missed |
| Delay line, pulse width | `benches/pulse.sp` | fast_hot | width change of a 40 % high / low phase -0.017 / -0.005 ns a ns; tap 16 cell less tap 0 cell -2.1 / -1.8 ps; run on commit 4fac497 | ≤ 0.1 ns a ns; within ±3 ps | met |
| Delay line, pulse width | `benches/pulse.sp` | slow_bcs | width change of a 40 % high / low phase -0.007 / -0.003 ns a ns | ≤ 0.1 ns a ns | met |
| Delay line, pulse width | `benches/pulse.sp` | slow_bcs | tap 16 cell less tap 0 cell on the VIC's lines **+3.5 / +4.2 ps** (high / low phase) | within ±3 ps | missed |
| Delay line, pulse width | `benches/pulse.sp` | fast_wcs | width change of a 40 % high / low phase -0.038 / -0.005 ns a ns | ≤ 0.1 ns a ns | met |
| Delay line, pulse width | `benches/pulse.sp` | fast_wcs | tap 16 cell less tap 0 cell on the VIC's lines **-40.9** / +2.3 ps (high / low phase) | within ±3 ps | missed in the high phase |
| VIC and line | `benches/vic_line.sp` | slow_bcs | overlap 2.72 %; start ratios 0.470 and 0.840; run on commit 4fac497 | overlap ≥ 2 %, start ratios ≤ 1 and ≤ 2 | met |
| VIC and line | `benches/vic_line.sp` | fast_wcs | overlap 4.93 %; start ratios 0.267 and 0.891; the run then ends in an error, because its lock-point measure for β finds no edge in its interval (`measure d trig(TARG) : out of interval`); run on commit ab7ea2a | overlap ≥ 2 %, start ratios ≤ 1 and ≤ 2 | met, β part failed to run |
| VIC and line | `benches/vic_line.sp` | fast_hot | overlap 3.47 %; start ratios 0.372 and 0.878; β at code 10 0.245 (16 ns, band 2) and 0.431 (25 ns, band 1); run on commit ab7ea2a | overlap ≥ 2 %, start ratios ≤ 1 and ≤ 2 | met |
| VIC and line | `benches/vic_line.sp` | slow_cold | stopped after 66 minutes without a result, on commit ab7ea2a | overlap ≥ 2 %, start ratios ≤ 1 and ≤ 2 | open |
| Combiner | `benches/combiner.sp` | slow_cold | 8 rising edges of ck a period; skew 0.47 ps | 8; ≤ 5 ps | met |
| Combiner | `benches/combiner.sp` | fast_hot | 8 edges; skew 0.27 ps | 8; ≤ 5 ps | met |
| Combiner | `benches/combiner.sp` | slow_bcs | 8 edges; skew 0.42 ps | 8; ≤ 5 ps | met |
| Combiner | `benches/combiner.sp` | fast_wcs | 8 edges; skew 0.30 ps | 8; ≤ 5 ps | met |
| PFD and charge pump | `benches/cp_lock.sp` | every crossing | see Detector and pump below | | |
| Window comparator | `benches/window.sp` | slow_cold | trip error +0.65 / +0.30 mV (high / low); hysteresis 11.3 / 10.8 mV | ≤ 10 mV; 5 to 15 mV | met |
| Window comparator | `benches/window.sp` | fast_hot | trip error +0.53 / +0.26 mV; hysteresis 6.4 / 6.2 mV | ≤ 10 mV; 5 to 15 mV | met |
| Window comparator | `benches/window.sp` | slow_bcs | trip error +0.55 / +0.30 mV; hysteresis 11.5 / 11.0 mV | ≤ 10 mV; 5 to 15 mV | met |
| Window comparator | `benches/window.sp` | fast_wcs | trip error +0.61 / +0.32 mV; hysteresis 9.2 / 9.2 mV | ≤ 10 mV; 5 to 15 mV | met |
| Output buffer | `benches/outbuf.sp` | slow_cold | far-end 20-80 % rise / fall 128 / 112 ps; no runt or stray pulse on fclk in any case | ≤ 150 ps; 0 | met |
| Output buffer | `benches/outbuf.sp` | fast_hot | rise / fall 111 / 106 ps; no runt or stray pulse | ≤ 150 ps; 0 | met |
| Output buffer | `benches/outbuf.sp` | slow_bcs | rise / fall 141 / 125 ps; no runt or stray pulse | ≤ 150 ps; 0 | met |
| Output buffer | `benches/outbuf.sp` | fast_wcs | rise / fall 96 / 90 ps; no runt or stray pulse | ≤ 150 ps; 0 | met |

## What misses at a crossing

- Delay line, tap 16 cell less tap 0 cell on `benches/delay_line.sp`: +20.4 ps at slow_cold, +4.2 ps at fast_hot, +8.2 ps at slow_bcs and +19.0 ps at fast_wcs, against 3 ps. The README gives +11.1 ps at tt, so the miss is not new at the crossings. The cells whose output rises (cells 3, 5 and so on up to 17) slow down from cell 3 to cell 17 by 9.1 to 13.7 ps at every crossing, with a ripple of up to 9 ps from cell to cell. This is the kicks of the cells that have already switched, on lines held by the bench's diodes and 20 pF and 10 pF rather than by the VIC's drivers and 80 pF and 48 pF. Cell 1, driven from the second shaping cell, differs from cell 3 by -10.6 ps (slow_cold), +9.5 ps (fast_hot), +0.9 ps (slow_bcs) and -7.1 ps (fast_wcs). The sign of that part changes with the corner, so it is not a fixed load difference. Its cause was not traced.
- Delay line, the same figure on the VIC's own lines in `benches/pulse.sp`: +3.5 and +4.2 ps (high and low phase) at slow_bcs, where the line takes 19.2 ns against the 25 ns reference. The drift above, scaled down by the four times larger capacitors, would give about 2 to 3.5 ps, so the kicks are the likely cause here too. The bench caps its time step at 50 ps, so a difference of 1 ps is near what it resolves.
- Delay line, the same figure at fast_wcs in `benches/pulse.sp`: -40.9 ps in the high phase and +2.3 ps in the low phase. The same two cells, with the same loads and the same output direction, are timed in both runs, so the loads are not the cause. At fast_wcs band 1 at 0.405 V takes 36.2 to 37.6 ns, 1.5 reference periods, so the edges of the following reference phase are in the line while the timed edge passes cell 1 and cell 17. Their kicks on vbn and vbp fall at other moments in the two runs and are the likely cause, which no further run checked. The bench's point is chosen for the pulse width rule and is not a lock point, where tap 0 and tap 16 switch one period apart. The 3 ps rule belongs to the locked line, whose figure this bench does not give.
- Pulse bench at slow_cold, high phase: the run stops before its first time point. The transient's operating point, solved with gmin stepping, ends in `Timestep too small; initial timepoint: trouble with node "vc"`, so the high phase has no data and the bench reports the pulse as lost after tap -1. This is a failure to solve, not a lost pulse. The low-phase run of the same deck solves and gives its figures. The VIC bench met a failure of the same kind at slow_cold on node nbias (`doc/design-notes.md`). Its cause was not traced.
- Delay line, the same figure in the low phase at slow_cold in `benches/pulse.sp`: +11.5 ps. The line takes 24.1 ns there, just under the 25 ns period, so the following reference edge enters the line as the timed edge reaches cell 17. As at fast_wcs, the kicks of edges in flight are the likely cause, and no further run checked it.
- VIC, G_u·R_u read through the code 8 Icp copy: 1.051 at V_hi at fast_hot and 1.102 at fast_wcs, against 1.05. The unit branch itself reads 0.975 and 0.983 at fast_hot and 0.990 and 0.992 at fast_wcs, so the forced law holds, and the excess is in the copy. The copy's share of I_u rises across the window, from 0.823 at V_lo to 0.833 at V_hi at fast_hot and from 0.807 to 0.827 at fast_wcs. The drain of ML sits on sl, which follows vc, while the drain of the copy sits at the pump diode's voltage on icp_ref. As vc rises ML loses source-drain voltage and gate_l moves to hold I_u, and the 0.26 µm copy, whose drain does not follow vc, gains the difference through channel-length modulation. Icp, and β with it, then rises 1.3 % (fast_hot) and 2.5 % (fast_wcs) more across the window than I_u does. The earlier design read 1.101 at V_hi at tt in the same way.

## Figures without a block limit

Some figures have no limit of their own in the Blocks table but bear on other rules:

- The line drivers keep at least 54.0° of phase margin (fast_wcs, vbn, 130 µA), the worst case that the README gives over every corner.
- After a 10 mV step of vc the VIC's cell current reaches 63 % of the change in 8.1 ns (NMOS and PMOS) at fast_hot, without overshoot, and in 4.6 ns (NMOS) and 4.8 ns (PMOS) at fast_wcs, with 25.7 % and 25.1 % of overshoot. I_u itself overshoots by 33.6 % at fast_wcs. The bias-path rule (at most 4 ns of lag on a running line) is measured by the bias-path bench, which was not run here.
- The sixteen gain-code factors stay within 1.83 % of 1.1^(g - 8) at fast_hot (code 0) and within 0.47 % at fast_wcs. The copies' widths were tuned at tt, slow and fast only. Code 0 gives 9.26 µA (fast_hot) and 8.25 µA (fast_wcs) at V_lo, below 10 µA, but the 10 µA rule applies to the code that the calibration picks, which a block bench does not choose.
- The combiner's ck duty runs from 42.4 % (fast_hot) to 52.2 % (slow_cold).
- On the delay line bench the eight output periods spread by 16.6 to 46.3 ps. The 8 ps budget for line kicks applies to a running line on the VIC's drivers, which this bench does not have.

## What was not run

The bias, driver, delay line, combiner, window and output buffer benches ran at all four crossings. The VIC bench ran at fast_hot and fast_wcs, and the pulse bench at slow_cold, slow_bcs and fast_wcs. Every run that was started completed without an error line except the pulse bench at slow_cold, whose high-phase run failed as described above. The following were not run in this rerun, because they did not fit the time set for this rerun with one run at a time:

- `benches/vic_line.sp` at slow_cold, which was stopped after 66 minutes without a result.

The VIC bench at slow_cold was run on commit ab7ea2a and ended in an error, as `doc/design-notes.md` records for an earlier run (band 1 cannot solve its first point), so it has no figure. The VIC and line bench at fast_wcs gave its range figures and then failed in its β part, whose lock-point search at the fast_wcs delays measures outside its time window. Neither cause was mended.

The VIC at slow_bcs, the pulse bench at fast_hot and the VIC and line bench at slow_bcs were run afterwards on commit 4fac497, which carries the re-tuned detector and the 4.26 pF loop capacitor. The VIC's copy at slow_bcs rises across the window as at the fast crossings (0.806 of I_u at code 8 at V_lo).
- `benches/pfd.sp` and the whole `benches/cp.sp`. The detector and pump were run at the crossings on the short charge deck only, as the next section gives.

tt was not rerun, and its figures are those of the README's block table. No run used mismatch, and no run but the pulse bench used the gmin-stepping start. No cell was changed, and every miss above stands open.

## Detector and pump

The detector's DN driver and reset gate were re-tuned after the runs above (commit 3843cfd), and the detector and pump were then run at the crossings on `benches/cp_lock.sp`. This deck holds the pump bench's detector and pump at 10 and 20 µA with the same sources and a 2 ps step, times two cycles instead of eight, and prints the net switch charge at zero error and the reset pulse. The budget is 20 aC at 10 µA, which is 2 ps of static phase error, and the reset pulse must stay within 100 to 200 ps.

| Corner | Net charge at 10 µA | Net charge at 20 µA | Reset pulse UP / DN |
|---|---|---|---|
| slow_cold | -11.3 aC | **-28.8 aC** | 187.9 / 185.7 ps |
| fast_hot | **+24.7 aC** | **+21.2 aC** | 135.4 / 133.7 ps |
| slow_bcs | -3.6 aC | +1.2 aC | 195.9 / 193.4 ps |
| fast_wcs | +8.8 aC | -16.2 aC | 104.1 / 102.7 ps |

The charge misses 20 aC at fast_hot at both currents and at slow_cold at 20 µA. In time, 28.8 aC over 20 µA is 1.4 ps and 24.7 aC over 10 µA is 2.5 ps. The detector has no kit resistor or capacitor, so slow_bcs and fast_wcs give the same pulse as slow and fast. The detector's gain was not run at the crossings on the re-tuned circuit.

## Run times

Wall-clock seconds of each run on one core, with the machine shared by other jobs:

| Bench | slow_cold | fast_hot | slow_bcs | fast_wcs |
|---|---|---|---|---|
| `benches/bias.sp` | 7 | 6 | 6 | 6 |
| `benches/vic.sp` | not run | 650 | not run | 623 |
| `benches/driver.sp` | 38 | 8 | 10 | 36 |
| `benches/delay_line.sp` | 113 | 105 | 105 | 101 |
| `benches/pulse.sp` | 424 (failed) | not run | 784 | 787 |
| `benches/combiner.sp` | 141 | 158 | 188 | 157 |
| `benches/window.sp` | 49 | 47 | 48 | 52 |
| `benches/outbuf.sp` | 168 | 150 | 196 | 161 |

## Detector gain and the whole pump bench on commit 95dc957

`benches/pfd.sp` was run at slow_cold and fast_hot. The detector holds no kit resistor or capacitor, so slow_bcs and fast_wcs give the figures of slow and fast in the Detector and pump section above, and were not run.

| Corner | Chord gains | Gain within ±10 ps | Reset pulse UP / DN |
|---|---|---|---|
| slow_cold | 0.996 to 1.029 | 1.005 | 192.0 / 189.9 ps |
| fast_hot | 0.996 to 1.031 | 1.029 | 135.5 / 133.8 ps |

The whole `benches/cp.sp` was run at tt and slow. It reads a net switch charge at lock of -8.5 aC at 10 µA and **-25.6 aC** at 20 µA at tt, and -3.0 aC and +1.8 aC at slow, so the 20 µA case still misses 20 aC at tt. The up and down currents match within 0.65 % (tt) and 0.61 % (slow) over the window, leakage stays at or below 0.010 nA (tt) and 0.223 nA (slow), and the calibration sink holds 0.994 to 0.998 of Icp/16 in its sweep. The bench was not run at fast or at any crossing, and no cell was changed.
