# Tekmel

Tekmel is the fabric clock IP of a network-on-chip router die in IHP SG13G2 at 1.2 V. It is an edge-combining delay-locked loop that multiplies a 40 to 62.5 MHz reference by exactly 8, so a 62.5 MHz reference gives the 500 MHz fabric clock. A first-order delay loop has no oscillator to accumulate noise, which suits a fabric whose retiming margin is lost to deterministic jitter and the reference spur.

The reference runs through seventeen current-starved inverters. The loop holds the delay from tap 0 to tap 16 at one reference period, and an edge combiner of SR latches turns the sixteen taps into eight output cycles a period. Every block is a hand-written transistor netlist on the kit's sg13_lv devices, rppd resistors and a cap_cmim loop capacitor.

```
 ref ──► shaping ──► cell1 ─tap0─► cell2 ─► ... ─► cell17 ─tap16───┐
                       │ tap0..tap16 (alternating polarity)        │
                       ▼                                           │
                  tap buffers ──► combiner ─ck─► output buffer ──► fclk (spine, gated by fclk_en)
                                                   ▲     └───────► fmon (ungated, to the logic)
                                 pre, bias_en ─────┘ clear the enable flops
 tap0 ──────────────────► PFD + shot pulse ◄───────────────────────┘
                             │ up/dn
                             ▼
          precharge ──► charge pump ──► vc (4.26 pF) ──► VIC ──► vbn, vbp of all cells
  gcal ──► calibration sink ─┘   ▲                      ▲ trim[1:0]
                                 └── icp_ref ◄── VIC Icp branch ◄── gain[3:0]
                   vc ──► window comparator (track) ──► vc_high, vc_low
 beta-multiplier bias ──► op-amps and comparators;  rppd ladders ──► V0, V_f, thresholds
```


## Results

The table gives the last recorded figure of every specification row and of the rows that the project adds, with the corner of each figure in parentheses. In the transistor benches of `signoff/tekmel.toml` the combiner is extracted from its layout and the other blocks are schematics with estimated wire loads. The limits are those of `signoff/tekmel.limits.toml` and `signoff/combiner.limits.toml`, and a row that is not met stands in `signoff/pending` with its reason. `doc/datasheet.md` is generated from these records and the last sign-off run (`make datasheet`).

| Row | Limit | Figure | View | Conditions | Run |
|---|---|---|---|---|---|
| Output range low (`output_range_low`) | ≤ 320 MHz | 248.8 (tt), 257.6 (slow), 230.8 (fast) | schematic, extracted combiner | every band, 40 to 62.5 MHz | clean-clone CI (.ci/run), commit 6af6095 |
| Output range high (`output_range_high`) | ≥ 500 MHz | 687.1 (tt), 645.8 (slow), 710.0 (fast) | schematic, extracted combiner | every band, 40 to 62.5 MHz | clean-clone CI (.ci/run), commit 6af6095 |
| Band overlap (`band_overlap`) | ≥ 2 % | 4.03 (tt), 2.97 (slow), 5.53 (fast) | schematic, extracted combiner | every band | clean-clone CI (.ci/run), commit 6af6095 |
| Start minimum delay (`start_min_delay`) | ≤ 1 | 0.335 (tt), 0.467 (slow), 0.254 (fast) | schematic, extracted combiner | every band, 62.5 MHz | clean-clone CI (.ci/run), commit 6af6095 |
| Start maximum delay (`start_max_delay`) | ≤ 2 | 1.777 (tt), 1.750 (slow), 1.761 (fast) | schematic, extracted combiner | every band, 62.5 MHz | clean-clone CI (.ci/run), commit 6af6095 |
| Lock at typical (`lock_typical`) | 1 | 1 (tt) | schematic, extracted combiner | 62.5 MHz, band 2 | clean-clone CI (.ci/run), commit 6af6095 |
| Lock at every corner (`lock_corners`) | 1 | 1 (tt), 1 (slow), 1 (fast) | schematic, extracted combiner | 62.5 MHz, band 2 at tt, band 3 at slow and fast | clean-clone CI (.ci/run), commit 6af6095 |
| Static phase error (`static_phase_error`) | ≤ 15 ps | 0.42 (tt), 3.47 (slow), 1.25 (fast) | schematic, extracted combiner | 62.5 MHz, band 2 at tt, band 3 at slow and fast | clean-clone CI (.ci/run), commit 6af6095 |
| Deterministic jitter (`deterministic_jitter`) | ≤ 35 ps | 14.0 (tt), 10.4 (slow), 24.2 (fast) | schematic, extracted combiner | 62.5 MHz, band 2 at tt, band 3 at slow and fast | clean-clone CI (.ci/run), commit 6af6095 |
| Deterministic jitter at 40 MHz (`deterministic_jitter`) | ≤ 35 ps | 29.59 (tt), 22.49 (slow), 35.69 (fast) | schematic | 40 MHz reference, band 1, codes 5, 7 and 3 | make loop-40mhz, commit 8922b48 |
| Power (`power`) | ≤ 12 mW | 5.87 (tt) | schematic, extracted combiner | 62.5 MHz, 500 MHz out | loop bench at tt, commit b43b764 |
| Reference spur (`reference_spur`, `reference_spur_stretch`) | ≤ -30 dBc, stretch -35 dBc | -51.1 (slow) | schematic, extracted combiner | 62.5 MHz, band 3 | clean-clone CI (.ci/run), commit 6af6095 |
| Model agreement (`model_agreement`) | ≤ 20 % | 3.30 (tt), 6.48 (slow), 3.89 (fast) | model against schematic, extracted combiner | 62.5 MHz | clean-clone CI (.ci/run), commit 6af6095 |
| Lock time (`lock_time`) | ≤ 10 µs | 5.10 (tt), 5.60 (slow), 4.70 (fast) | model | 40 to 62.5 MHz, 200 starts from vc on 0 V to VDD | make model, commit e7af60f (slow) and dfcd47e (tt, fast) |
| False locks (`false_locks`) | 0 | 0 (tt), 0 (slow), 0 (fast) | model | 200 starts from vc on 0 V to VDD | make model, commit e7af60f (slow) and dfcd47e (tt, fast) |
| Wake-up calibration (`wake_calibration`) | 0 | 0 (tt), 0 (slow), 0 (fast) | schematic count path, RTL in Icarus | 62.5 MHz from vc = 0 V, counts 36, 44 and 29 | make wake, commit e1669bc |
| Calibration after a loss (`loss_calibration`) | 0 | 0 (tt), 0 (slow), 0 (fast) | schematic count path, RTL in Icarus | 62.5 MHz from 20 mV under the tracking V_lo, counts 36, 44 and 28 | make wake, commit e1669bc |
| Bandwidth low (`bandwidth_low`) | ≥ 1 MHz | 1.79 (tt), 1.70 (slow), 1.97 (fast) | model | 40 to 62.5 MHz, every band | clean-clone CI (.ci/run), commit 6af6095 |
| Bandwidth high (`bandwidth_high`) | ≤ 4 MHz | 2.76 (tt), 2.46 (slow), 3.23 (fast) | model | 40 to 62.5 MHz, every band | clean-clone CI (.ci/run), commit 6af6095 |
| Jitter peaking (`model.peaking_db`) |  | 0 (tt) | model | 62.5 and 40 MHz codes | make nominal, commit 8922b48 |
| Mismatch jitter (`jitter_mismatch`) | ≤ 60 ps, each of 20 samples | 77.0, 94.5 and 102.6 ps in samples 1 to 3 (missed) | schematic line, extracted combiner | 40 and 62.5 MHz, worst at 40 MHz in band 1, tt | signoff sim mismatch --samples 2 (commit a5b92e1) and --samples 3 (commit 0cc5eba) |
| Random jitter (`random_jitter`) | ≤ 12 ps | 8.32 (tt) | schematic, extracted combiner | 62.5 MHz, 10 kHz to 250 MHz, estimate | signoff sim noise, tt, commit 8922b48 |
| Ripple (`ripple_jitter_stretch`) | ≤ 25 ps | 47.7 (tt) (missed) | schematic | 62.5 MHz, band 2, 20 mV of 1 MHz supply ripple | make ripple, tt, commit 06831ae |
| Supply sensitivity (`supply.delay_per_vdd`, project) | 0.1 % a % | 0.39 (tt), -0.24 (slow), 0.55 (fast) | schematic | lock band, loop capacitor's charge held, ±20 mV | make supply, commit 06831ae |
| Logic bench failures (`logic_bench`) | 0 | 0 | RTL | tt | make logic, commit e7af60f |
| Logic bench cases (`logic_cases`) | ≥ 6 | 25 | RTL | tt | make logic, commit e7af60f |
| Reset test (`logic_reset`) | 0 | 0 | RTL | tt | make logic, commit e7af60f |
| Setup slack (`flow_setup_slack`) | ≥ 0 ns | 0.66 | stock OpenROAD flow | slow and fast libraries | make flow, commit 42598e6 |
| Hold slack (`flow_hold_slack`) | ≥ 0 ns | 0.12 | stock OpenROAD flow | slow and fast libraries | make flow, commit 42598e6 |
| Routing (`flow_route`) | 0 | 0 | stock OpenROAD flow | routed logic | make flow, commit 42598e6 |
| Combiner skew (`combiner_skew`) | ≤ 5 ps | 2.23 (tt), 3.42 (slow), 1.44 (fast) | extracted combiner | seventeen taps driven with equal edges | signoff run signoff/combiner.toml, commit 6af6095 |
| Pulse at tap 0 (`range.pulse_min_pct`, project) | none | 30.2 (tt), 17.4 (slow), 33.4 (fast) | schematic, extracted combiner | 40 % phase at tap 0, % of the period | clean-clone CI (.ci/run), commit 6af6095 |
| Small-signal loop gain (`loop.beta_small`, project) | none | 0.208 (tt), 0.166 (slow), 0.235 (fast) | schematic, extracted combiner | 62.5 MHz | clean-clone CI (.ci/run), commit 6af6095 |
| Line pattern without mismatch (`mismatch_40mhz`, project) | 25 ps, the plan's budget | 36.7 (tt), 29.3 (slow), 45.6 (fast) (missed) | schematic line, extracted combiner | 40 MHz, band 1 | signoff sim mismatch --samples 0, bench of commit 0cc5eba |
| Pump net switch charge (`pump_net_charge`, project) | ≤ 20 aC | -14.2 (tt), -3.7 (slow), 9.1 (fast) at 10 µA; -31.2 at 20 µA at tt (missed) | schematic | benches/cp_lock.sp | block bench, commit not recorded |
| Combiner area (`combiner.area`, project) | none | 14255 µm², 688 fF of wiring over all nets | extracted | | signoff run signoff/combiner.toml, commit 6af6095 |

Runs of single benches on later commits are listed in `doc/design-notes.md`.

The CPU-minutes of each bench and fault in CI 6af6095 follow. Every bench and corner ran side by side on the 8 cores, so each figure is higher than on an idle machine, and the whole run took 70 minutes (4190 s).

| Bench | Share | tt | slow | fast |
|---|---|---|---|---|
| loop | 35 | 48.4 | 41.5 | 47.1 |
| model | 12 | 19.7 | 15.6 | 32.0 |
| range | 12 | 12.2 | 10.6 | 14.5 |
| noise | 15 | 15.0 | | |
| skew (`signoff/combiner.toml`) | 3 | not printed, 88 s for the three corners side by side | | |
| model under `window_ladder_width.patch` | 12 | 22.2 | 18.2 | 36.4 |
| range under `vic_band_leg_width.patch` | 5 | 15.3 | 13.1 | 17.3 |
| mismatch, range_pulse | | not in that run | | |

## Getting started

You need the tools listed under Packages on PATH and the IHP SG13G2 kit under `$PDK_ROOT`. Both commands below first run `tools/setup.sh`, which installs the Python and Debian packages and stops when a tool or the kit is missing.

| Command | What it does | Time |
|---|---|---|
| `make main` | Runs the transistor loop at tt into `build/loop/tt` | 45.6 CPU-minutes (commit 8922b48), two ngspice runs at most at once |
| `make test` | Runs the unit tests, builds the combiner GDS, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` | 70 minutes on 8 cores (CI 6af6095) |

CI runs `.ci/run`, which calls `make test`.

| Target | What it runs |
|---|---|
| `make loop CORNER=slow` | The loop bench at any corner, crossings (slow_cold, fast_hot, slow_bcs, fast_wcs) included |
| `make loop-40mhz`, `make loop-behavioural` | The loop bench at a 40 MHz reference, or on the behavioural views in `behav/` |
| `make range`, `make range-pulse`, `make bias-path` | The range bench, the pulse widths through the line, and the bias-path bench |
| `make model`, `make nominal` | The model bench at `CORNER`, or at tt with its parameters saved to `model/nominal_tt.json` |
| `make noise`, `make noise-plot` | The random jitter estimate at `CORNER`, and its phase-noise plot |
| `make mismatch`, `make cell-mismatch` | The mismatch bench once without mismatch, and one delay cell's σ by device |
| `make ripple`, `make supply` | The loop under supply ripple at tt (55 CPU-minutes, too long for sign-off), and delay_per_vdd at `CORNER` |
| `make skew`, `make layout`, `make layout-plot` | The combiner skew bench, `build/gds/combiner.gds`, and its picture |
| `make logic`, `make lint`, `make flow` | The logic bench, lint and synthesis, and the OpenROAD flow |
| `make wake` | The wake-up calibration on transistors under the co-simulated logic, at `CORNER` and `F_REF` |
| `make bench-NAME` | One block bench of `benches/` (bias, vic, delay_line, vic_line, combiner, pfd, cp, window, outbuf) |
| `make tables` | The gm/ID and delay tables, written to `build/tables` (the committed copies are in `tables/`) |
| `make tuning`, `make lock-plot` | The tuning curves and the lock plot in `doc/img/` |
| `make unit`, `make signoff`, `make datasheet RUN=...` | The unit tests, sign-off, or `doc/datasheet.md` from the named sign-off run |

Each bench writes to `build/BENCH/CORNER` unless you give `--out`, and `doc/benches.md` describes its method, options and figures.

## Sign-off

The project is judged by `signoff`, a tool that the project needs and does not contain. It is installed on the machine, and `signoff help` describes it. `signoff run signoff/tekmel.toml` runs every bench of the configuration at tt, slow and fast and holds each figure to its limit. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is listed in `signoff/pending`, and `make test` accepts it and prints that file, so CI shows what stays open. SIGNOFF FAIL or SIGNOFF ERROR fails `make test`. The last recorded verdicts, from CI 6af6095, are SIGNOFF PASS for `signoff/combiner.toml` and SIGNOFF OPEN for `signoff/tekmel.toml`.

`signoff/tekmel.toml` includes the locked limits of `signoff/tekmel.limits.toml`, which must not be edited. `signoff/combiner.toml` signs the drawn combiner off with DRC, LVS, extraction and the skew row. `signoff sim signoff/tekmel.toml BENCH --corner tt` runs one bench at one corner (`--samples N` for mismatch).

## Ports

| Block | File | Ports |
|---|---|---|
| Bias | `cells/bias.spice` | bias_en, nbias, pbias, vdd, vss |
| VIC | `cells/vic.spice` | vc, trim1, trim0, gain3, gain2, gain1, gain0, nbias, vbn, vbp, icp_ref, vdd, vss |
| Delay cell | `cells/delay_cell.spice` | in, out, vbn, vbp, vdd, vss |
| Delay line | `cells/delay_line.spice` | ref, tap0 to tap16, vbn, vbp, vdd, vss |
| Combiner | `cells/combiner.spice` | tap0 to tap16, ck, vdd, vss |
| PFD | `cells/pfd.spice` | ref, fb, run, up, upb, dn, dnb, vdd, vss |
| Charge pump | `cells/cp.spice` | up, upb, dn, dnb, pre, gcal, icp_ref, pbias, vc, vdd, vss |
| Window comparator | `cells/window.spice` | vc, track, nbias, vc_high, vc_low, vdd, vss |
| Output buffer | `cells/outbuf.spice` | ck, fclk_en, pre, bias_en, fclk, fmon, vdd, vss |
| Core | `cells/tekmel_core.spice` | ref, fclk, fmon, pre, run, track, fclk_en, trim1, trim0, gcal, gain3, gain2, gain1, gain0, bias_en, vc_high, vc_low, vc, vdd, vss |
| Control logic | `rtl/tekmel_ctrl.sv` | ref_clk, rst_n, fmon, vc_high, vc_low, reg_addr[2:0], reg_wdata[7:0], reg_wr, reg_rdata[7:0], bias_en, pre, run, track, fclk_en, trim[1:0], gcal, gain[3:0], lock, cal_fail |

The netlists split the buses into scalar ports. Band b = 2·trim1 + trim0, and band 3 is the fastest. The gain code g = 8·gain3 + 4·gain2 + 2·gain1 + gain0 selects one of sixteen copies in the VIC's Icp branch, so that Icp(g) = Icp(8)·1.1^(g - 8). While gcal is high the pump's calibration sink pulls vc down at Icp/16. `doc/logic.md` describes the registers and the gain calibration.

## Folders

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a block |
| `behav/` | Behavioural views of the leaf blocks |
| `benches/` | Plain ngspice decks of the block and loop benches |
| `tekmel/` | The bench scripts and their measurements |
| `model/` | The sampled loop model and its typical parameters |
| `rtl/`, `flow/` | The control logic and its OpenROAD flow settings |
| `layout/` | The gdstk script that draws the combiner |
| `tables/` | gm/ID and delay tables, with their generator |
| `signoff/` | The sign-off configurations, the locked limits and `pending` |
| `tests/` | Unit tests, test inputs (`cases/`), logic cases and fault patches |
| `tools/` | Set-up, plots, and the datasheet and gain-table generators |
| `doc/` | Datasheet, benches, model, logic, review, design notes, crossings, attempts |

## Adding a block and its bench

Write the block as one subcircuit in `cells/NAME.spice` (sg13_lv devices, rppd, cap_cmim, junction areas, a sizing reason under each device) and its bench as `benches/NAME.sp`, which prints each figure as `name = number` and fails on a failed measure. Add it to `BLOCKS` in the Makefile, to `cells/tekmel_core.spice` with a view in `behav/`, and as a `[[cell]]` of `signoff/tekmel.toml`. Test each new measurement in `tests/`, describe the bench in `doc/benches.md`, and record its crossings in `doc/crossings.md`.

## Packages

Python 3.11 with numpy, pytest, matplotlib, cocotb and gdstk from PyPI (`requirements.txt`), and make and patch from Debian. ngspice 45 with the kit's OSDI models, Icarus Verilog, Verilator, Yosys, Magic, netgen, KLayout, the `signoff` command and the kit come with the machine. `make layout-plot` needs KLayout's Python module, and `PYTHON_EXE` selects the interpreter that has it (python3 by default).
