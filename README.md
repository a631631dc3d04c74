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

The table gives the last recorded figure of every specification row and of the rows that the project adds. Where a row runs at tt, slow and fast, Figure gives the least, the typical and the greatest figure, and Conditions names the corners of the least and the greatest. In the transistor benches of `signoff/tekmel.toml` the combiner is extracted from its layout and the other blocks are schematics with estimated wire loads. View then reads schematic, and a run on the schematic combiner says so. CI 6af6095 is the clean-clone run of `.ci/run` on commit 6af6095. The limits are the specification's (`signoff/tekmel.limits.toml`, `signoff/combiner.limits.toml`), and a row that is not met stands in `signoff/pending` with its reason. `doc/datasheet.md` is generated from one sign-off run.

| Row | Limit | Figure | View | Conditions | Run |
|---|---|---|---|---|---|
| output_range_low | ≤ 320 MHz | 230.8 / 248.8 / 257.6 MHz | schematic | band 0 at V_lo'; fast, slow | CI 6af6095 |
| output_range_high | ≥ 500 MHz | 645.8 / 687.1 / 710.0 MHz | schematic | band 3 at V_hi'; slow, fast | CI 6af6095 |
| band_overlap | ≥ 2 % | 2.97 / 4.03 / 5.53 % | schematic | slow, fast | CI 6af6095 |
| start_min_delay | ≤ 1 | 0.254 / 0.335 / 0.467 | schematic | fast, slow | CI 6af6095 |
| start_max_delay | ≤ 2 | 1.750 / 1.777 / 1.777 | schematic | slow, tt (1.761 at fast) | CI 6af6095 |
| pulse_min_pct (project) | none | 17.4 / 30.2 / 33.4 % of the period | schematic | 40 % phase at tap 0; slow, fast | CI 6af6095 |
| lock_typical | 1 | 1 | schematic | 62.5 MHz, band 2, tt | CI 6af6095 |
| lock_corners | 1 | 1 / 1 / 1 | schematic | 62.5 MHz, band 2 at tt, band 3 at slow and fast | CI 6af6095 |
| static_phase_error | ≤ 15 ps | 0.42 / 0.42 / 3.47 ps | schematic | 62.5 MHz; tt, slow (1.25 at fast) | CI 6af6095 |
| deterministic_jitter | ≤ 35 ps | 10.4 / 14.0 / 24.2 ps | schematic | 62.5 MHz; slow, fast | CI 6af6095 |
| deterministic_jitter at 40 MHz (project, loop_40mhz) | ≤ 35 ps | 22.49 / 29.59 / **35.69 ps, missed** | schematic, schematic combiner | 40 MHz, band 1; slow, fast | `make loop-40mhz`, commit 8922b48 |
| power | ≤ 12 mW | 4.18 mW | schematic | 62.5 MHz, tt | CI 6af6095 |
| reference_spur | ≤ -30 dBc | -51.1 dBc | schematic | 62.5 MHz, slow | CI 6af6095 |
| reference_spur_stretch | ≤ -35 dBc | -51.1 dBc | schematic | 62.5 MHz, slow | CI 6af6095 |
| model_agreement | ≤ 20 % | 3.30 / 3.30 / 6.48 % | model against schematic | 62.5 MHz; tt, slow (3.89 at fast) | CI 6af6095 |
| gain_code, cal_count (project) | model within one count | code 7 / 10 / 12, count 28 / 36 / 44 (model the same) | schematic and model | 62.5 MHz; fast, slow | CI 6af6095 |
| beta_small (project) | none | 0.166 / 0.208 / 0.235 | schematic | 62.5 MHz; slow, fast | CI 6af6095 |
| lock_time | ≤ 10 µs | 4.48 / 4.83 / 5.30 µs | model | 200 starts; fast, slow | CI 6af6095 |
| false_locks | 0 | 0 / 0 / 0 | model | 200 starts a corner | CI 6af6095 |
| bandwidth_low | ≥ 1 MHz | 1.70 / 1.79 / 1.97 MHz | model | 40 to 62.5 MHz, every band; slow, fast | CI 6af6095 |
| bandwidth_high | ≤ 4 MHz | 2.46 / 2.76 / 3.23 MHz | model | as above; slow, fast | CI 6af6095 |
| jitter_mismatch | ≤ 60 ps, 20 samples | **77.0, 94.5, 102.6 ps in samples 1 to 3, missed**; 36.7 ps without mismatch | schematic | worst at 40 MHz, band 1, tt; `doc/attempts/jitter_mismatch.md` | `signoff sim`, `--samples 2` (commit a5b92e1), `--samples 3` (commit 0cc5eba) |
| mismatch_40mhz (project) | 25 ps, the plan's budget | **29.3 / 36.7 / 45.6 ps, missed**, without mismatch | schematic | 40 MHz, band 1; slow, fast | `signoff sim --samples 0`, bench of commit 0cc5eba |
| random_jitter (estimate) | ≤ 12 ps | 8.32 ps: VIC 6.05, line 5.65, reference 0.70, pump 0.23, buffer 0.23 | schematic | 62.5 MHz, 10 kHz to 250 MHz, tt | `signoff sim`, commit 8922b48 |
| ripple_jitter_stretch | ≤ 25 ps | **224.5 ps, missed** (13.95 before, 238.5 during the ripple) | schematic | 62.5 MHz, 20 mV at 1 MHz, tt | `make ripple`, commit 4dc2bbb |
| pump_net_charge (project) | ≤ 20 aC | -14.2 (tt), -3.7 (slow), +9.1 aC (fast); **-31.2 aC at 20 µA, missed** | schematic | `benches/cp_lock.sp`, 10 µA | block bench, commit not recorded |
| logic_bench, logic_cases | 0 failures, ≥ 6 cases | 0 failures in 24 cases | RTL against the model | `model/nominal_tt.json` | `make logic`, commit 8922b48 |
| logic_reset | 0 | 0 | RTL | Icarus | CI 6af6095 |
| flow_setup_slack, flow_hold_slack | ≥ 0 ns | 0.68 ns, 0.12 ns | OpenROAD, extracted | slow and fast libraries, 5 % derate | CI 6af6095 |
| flow_route | 0 | 0 | OpenROAD | | CI 6af6095 |
| combiner_skew | ≤ 5 ps | 1.44 / 2.23 / 3.42 ps | extracted | 62.5 MHz; fast, slow | `signoff run` on commit de947ea and CI 6af6095, same figures |
| combiner area, wiring (project) | none | 14,255 µm², 688 fF over all nets | extracted | | as above |

After CI 6af6095 the VIC was scaled for noise (commit 8922b48). The loop at tt and slow, the range and the model at fast were run on that commit, one bench at a time, and every figure held its row, with power at tt up from 4.18 to 5.87 mW. `doc/design-notes.md` (Runs on the scaled VIC) gives them.

The CPU-minutes of each bench and fault in CI 6af6095 follow. Every bench and corner ran side by side on the 8 cores, so each figure is higher than on an idle machine, and the whole run took 70 minutes (4190 s).

| Bench | Share | tt | slow | fast |
|---|---|---|---|---|
| loop | 35 | 48.4 | 41.5 | 47.1 |
| model | 12 | 19.7 | 15.6 | 32.0 |
| range | 12 | 12.2 | 10.6 | 14.5 |
| noise | 15 | 15.0 | | |
| logic | | not printed | | |
| flow | | not printed | | |
| skew (`signoff/combiner.toml`) | 3 | not printed, 88 s for the three corners side by side | | |
| model under `window_ladder_width.patch` | 12 | 22.2 | 18.2 | 36.4 |
| range under `vic_band_leg_width.patch` | 5 | 15.3 | 13.1 | 17.3 |
| logic under `logic_gate_wait.patch` | | not printed | | |
| layout under `latch_set_reset_crossed.patch` | | not printed | | |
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
| `make ripple` | The loop under supply ripple at tt, 57.5 CPU-minutes, too long for sign-off |
| `make skew`, `make layout`, `make layout-plot` | The combiner skew bench, `build/gds/combiner.gds`, and its picture |
| `make logic`, `make lint`, `make flow` | The logic bench, lint and synthesis, and the OpenROAD flow |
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

nbias and pbias set about 5 µA in an sg13_lv_nmos of w=2u l=2u and an sg13_lv_pmos of w=4u l=2u. The VIC knee is V0 = 0.25·VDD and the window thresholds are V_lo = 0.32·VDD and V_hi = 0.46·VDD, each moved out by 40 mV while track is high. The output buffer holds fclk low while bias_en is low or pre is high.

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

1. Write the block as one subcircuit in `cells/NAME.spice` on sg13_lv devices, rppd resistors and cap_cmim capacitors, with junction areas and wire capacitors. Give the reason for each size in a comment line under the device.
2. Write its bench, `benches/NAME.sp`, which drives the block through a real source impedance with real edges and loads it with its next stage. It prints each figure as `name = number`, and a failed measure must fail it. Add `NAME` to `BLOCKS` in the Makefile to get `make bench-NAME`.
3. Place the block in `cells/tekmel_core.spice`, with a behavioural view in `behav/`.
4. List the block as a `[[cell]]` in `signoff/tekmel.toml` and in the `cell` list of every bench that simulates it. A new sign-off bench gets a `[[bench]]` entry.
5. Test every new measurement in `tests/` (a known answer, unequal values in both orders, a garbled input), and describe the bench in `doc/benches.md`.
6. Run the block bench at tt, slow, fast and the four crossings, and record it in `doc/crossings.md`.

## Packages

Python 3.11 with numpy, pytest, matplotlib, cocotb and gdstk from PyPI (`requirements.txt`), and make and patch from Debian. ngspice 45 with the kit's OSDI models, Icarus Verilog, Verilator, Yosys, Magic, netgen, KLayout, the `signoff` command and the kit come with the machine. `make layout-plot` needs KLayout's Python module, and `PYTHON_EXE` selects the interpreter that has it (python3 by default).
