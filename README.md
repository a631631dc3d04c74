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

Each figure names the run that made it and the view it comes from. Every figure is from the schematic, with estimated wire loads, or from the model on the corner's own transistor runs. No block is drawn yet. The limits are the specification's, in `signoff/tekmel.limits.toml`. A row that is not met stands in `signoff/pending` with its reason.

The closed transistor loop locks at tt, slow and fast with its gain set by the calibration. The detector's gain is 1.0, the pump has a calibration sink of Icp/16, and the VIC's Icp branch takes a 4-bit code in 10 % steps. The calibration picks code 10 at tt, 12 at slow and 7 at fast at 62.5 MHz, aimed at β = 0.19 at tt with a 4.26 pF loop capacitor. The model's bandwidth then stays within 1.50 to 3.29 MHz over bands, references and corners, inside the 1 to 4 MHz of the specification.

| Row | Limit | Figure | Run | View |
|---|---|---|---|---|
| Lock at typical (`loop.locked`) | 1 | 1 | loop, tt | schematic |
| Lock at every corner (`loop.locked`) | 1 | 1 (tt), 1 (slow), 1 (fast) | loop, each corner | schematic |
| Static phase error (`loop.spe_ps`) | ≤ 15 ps | 0.59 (tt), 6.35 (slow), 1.49 (fast) | loop, each corner | schematic |
| Deterministic jitter (`loop.dj_pp_ps`) | ≤ 35 ps | 11.8 (tt), 9.04 (slow), 24.8 (fast) | loop, each corner | schematic |
| Power (`loop.power_mw`) | ≤ 12 mW | 4.08 | loop, tt | schematic |
| Reference spur (`loop.spur_dbc`) | ≤ -30 dBc at slow | -50.9 (stretch -35 met) | loop, slow | schematic |
| Model agreement (`loop.step_error_pct`) | ≤ 20 % | 5.45 (tt), 6.80 (slow), 5.10 (fast) | loop, each corner | model against schematic |
| Gain code and calibration count (`loop.gain_code`, `loop.cal_count`, `loop.cal_count_model`) | model within one count | code 10, 36 and 36 (tt); 12, 44 and 44 (slow); 7, 28 and 28 (fast) | loop, each corner | schematic and model |
| Small-signal loop gain (`loop.beta_small`) | | 0.198 (tt), 0.165 (slow), 0.237 (fast) at 62.5 MHz | loop, each corner | schematic |
| Output range low (`range.fout_low_mhz`) | ≤ 320 MHz | 241.4 (tt), 250.3 (slow), 224.1 (fast) | range, each corner | schematic |
| Output range high (`range.fout_high_mhz`) | ≥ 500 MHz | 668.1 (tt), 628.2 (slow), 687.9 (fast) | as above | schematic |
| Band overlap (`range.overlap_pct`) | ≥ 2 % | 3.93 (tt), 2.87 (slow), 5.44 (fast) | as above | schematic |
| Start minimum delay (`range.start_min_ratio`) | ≤ 1 | 0.344 (tt), 0.478 (slow), 0.262 (fast) | as above | schematic |
| Start maximum delay (`range.start_max_ratio`) | ≤ 2 | 1.777 (tt), 1.748 (slow), 1.764 (fast) | as above | schematic |
| Narrowest tap 16 pulse (`range.pulse_min_pct`) | | 28.9 (tt), 12.3 (slow), 33.2 (fast) % of the period, from a 40 % phase | as above | schematic |
| Lock time (`model.lock_time_us`) | ≤ 10 µs | 4.88 (tt), 5.38 (slow), 4.53 (fast) | model, each corner | model on the corner's block simulations |
| False locks (`model.false_locks`) | 0 | 0 of 200 starts at each corner | as above | model |
| Bandwidth low (`model.bw_min_mhz`) | ≥ 1 MHz | 1.76 (tt), 1.50 (slow), 1.88 (fast) | as above | model |
| Bandwidth high (`model.bw_max_mhz`) | ≤ 4 MHz | 2.60 (tt), 2.40 (slow), 3.29 (fast) | as above | model |
| Logic bench (`logic.failures`, `logic.cases`) | 0, ≥ 6 | 0 failures in 17 cases | logic | RTL against the model's typical parameters |
| Reset test (`logic.reset_unknowns`) | 0 | 0 | logic | RTL |
| Added jitter under supply ripple (`ripple.dj_added_ps`, stretch) | ≤ 25 ps | 224.5, missed (13.95 before the ripple, 238.5 during it) | `make ripple`, tt, commit 4dc2bbb | schematic |
| Mismatch jitter, random jitter | | not measured: the benches are not built | | |
| Slack and route of the logic | | not measured: the flow script is not built | | |

Every figure in the table comes from the clean-clone run of `.ci/run` on commit b90941d, which ran `signoff run signoff/tekmel.toml` on the circuits of this commit, except the ripple row, which comes from one run of `make ripple`. The loop at tt was also run on its own on the same circuits (commit 17e5a9a) and printed the same figures. The fitted residual of the loop was 0.45 ps rms at tt, 0.50 ps at slow and 0.86 ps at fast, and the fitted β over the large-signal part of the response was 0.27, 0.22 and 0.34 against the small-signal 0.20, 0.17 and 0.24 (`doc/design-notes.md`, Calibrated loop). The static phase error fell from 10.9 ps to 0.59 ps at tt when the detector's DN driver was re-tuned for the pump's net switch charge.

The model bench took its bandwidths at the code that its own calibration picks at each reference, from the pump's calibration sink and the sixteen code factors measured at that corner. Its calibration counts at 62.5 and 40 MHz were 35 and 22 at tt, 43 and 28 at slow and 29 and 18 at fast, for codes 9 and 4, 11 and 7, and 7 and 2. The three attempts that brought bandwidth_high within its limit are in `doc/attempts/bandwidth.md`. The model-row fault (`tests/faults/window_ladder_width.patch`) lifted bw_max_mhz to 4.62 MHz at fast in the same run, so sign-off counted it as caught, and the logic fault was caught too.

The loop bench at 40 MHz at tt (`make loop-40mhz`, commit ab7ea2a, whose circuits are those of the clean-clone run) calibrated to count 23 and code 5, and locked in band 1 with spe_ps 0.41 ps, dj_pp_ps 33.3 ps, spur_dbc -52.6 dBc, power_mw 3.15 mW and step_error_pct 6.36 %, with beta_small 0.239 and a fitted β of 0.38. Every loop row holds there, although dj_pp_ps has only 1.7 ps of margin. Before the DN driver re-tune (commit 9c8e5a8) the same run read spe_ps 10.0 ps and dj_pp_ps 43.9 ps. The run took 75.7 CPU-minutes.

The CPU-minutes of each bench in that run were as follows, with every bench and corner side by side on the 8 cores (the load average reached 16), so each figure is higher than on an otherwise idle machine.

| Bench | Share | tt | slow | fast |
|---|---|---|---|---|
| loop | 35 | 47.6 | 45.3 | 51.8 |
| model | 12 | 12.5 | 11.6 | 13.2 |
| model under the model-row fault | 12 | 11.3 to 13.0 over the three corners | | |
| range | 12 | 17.2 | 15.1 | 19.7 |

The loop bench's largest part is its 30-cycle closed-loop transient (22.9 to 24.6 CPU-minutes), then the delay points (8.2 to 10.0) and the detector run with a VIC for each pump (6.1 to 7.8). The whole run took 46 minutes (2773 s) on 8 cores with nothing else running: 39 minutes for the benches, 7 minutes for the two faults, and the set-up and unit tests before them. It passed 374 unit tests and ended SIGNOFF OPEN, with every failing item listed in `signoff/pending`.

![Tap 0 to tap 16 delay against vc in every band](doc/img/tuning.png)

The tuning curves are made by `tools/plot_tuning.py` (`make tuning`): the delay of the first edge through a quiet line at nine values of vc from 0 V to VDD, every band, at tt, slow and fast. They were drawn on commit b9ed9de, before the combiner's tap buffers made the line about 6 % faster, and were not redrawn. The loop bench and the range bench time running lines instead, because the cells' kicks on the bias lines move a running line's delay away from the first edge's.

Block figures from the block benches (`make bench-NAME CORNER=...`), schematic, at tt on the present blocks unless the row says otherwise. `doc/crossings.md` gives the block benches at the four crossings on commit 73b9107, and lists the runs that it lacks.

| Block | Figure (tt) |
|---|---|
| VIC (`benches/vic.sp`) | Icp at V_lo 18.1 µA at code 8; the sixteen code factors within 0.10 % of 1.1^(g - 8) (0.32 % at slow, 0.48 % at fast, 0.90 % at slow_cold); G_u·R_u of the unit branch 0.988 at V_lo and 0.985 at V_hi |
| Bias-line drivers (`benches/driver.sp`) | phase margin 64.6° (vbn) and 65.2° (vbp); the smallest over tt, slow, fast and the four crossings is 54.0° at fast_wcs |
| Delay line (`benches/delay_line.sp`, fixed 25 µA) | 0.957 ns a cell; spread of the eight periods 37.8 ps; tap 16 cell less tap 0 cell +11.1 ps |
| Pulse width (`benches/pulse.sp`, band 1 at V_lo') | change of a 40 % pulse -0.011 ns (high) and -0.002 ns (low) for each ns of delay, against 0.1 |
| PFD (`benches/pfd.sp`) | reset pulse 140.4/138.5 ps up/dn (197.4/195.0 ps at slow, 105.1/103.8 ps at fast); chord gains 0.995 to 1.032 from -200 to +200 ps, 1.025 within ±10 ps (0.996 to 1.032 at slow, 0.996 to 1.026 at fast) |
| Charge pump (`benches/cp.sp`) | net charge at lock -14.2 aC at 10 µA and -31.2 aC at 20 µA (missed, see `signoff/pending`), from `benches/cp_lock.sp`; mismatch ≤ 0.65 % over the window from 8 to 35 µA; leakage 0.0095 nA; calibration sink 0.994 to 0.996 of Icp/16; precharge of 3 pF in 56.0 ns |
| Combiner (`benches/combiner.sp`) | skew of the eight rising edges 0.40 ps with ideal taps; 8 edges a period |
| Output buffer (`benches/outbuf.sp`) | far-end 20-80 % rise/fall 114/101 ps; no pulse on fclk after ck stops high and pre rises, and none at power-up, at tt, slow, fast and the four crossings |
| Bias (`benches/bias.sp`, commit 2d06299) | 4.95 µA; settles to 1 % in 122 ns |
| Window (`benches/window.sp`, commit 2d06299) | trip error +0.6/+0.3 mV high/low; hysteresis 11.3/11.0 mV |

![Phase error and vc of the loop at tt](doc/img/lock_tt.png)

The plot is made by `tools/plot_lock.py` from the loop bench's own run folder at tt on commit 17e5a9a, whose circuits are those of the clean-clone run.

## Getting started

You need the machine's EDA tools on PATH (ngspice 45 with the kit's OSDI models, Icarus Verilog, Verilator, Yosys and the `signoff` command) and the IHP SG13G2 kit under `$PDK_ROOT`. Both commands below first run `tools/setup.sh`, which installs the Debian and Python packages that the project uses and stops when a tool or the kit is missing.

| Command | What it does |
|---|---|
| `make main` | Runs the loop bench at the typical corner and prints its figures |
| `make test` | Runs the unit tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

CI runs `.ci/run`, which calls `make test`. The last timed run, the clean-clone run on commit b90941d, took 46 minutes on 8 cores, with the loop, range and model benches at three corners, the logic bench and both faults. The loop, range, model and bias-path benches print cpu_minutes, the CPU time of the bench's process and of the ngspice runs that it waited for.

Other targets:

| Target | What it runs |
|---|---|
| `make loop CORNER=slow` | The loop bench at another corner (tt, slow, fast and the crossings slow_cold, fast_hot, slow_bcs, fast_wcs) |
| `make loop-40mhz CORNER=tt` | The loop bench at a 40 MHz reference, the low end of the range, in `build/loop-40mhz/CORNER` |
| `make loop-behavioural` | The loop bench on the behavioural views in `behav/` |
| `make bias-path CORNER=tt` | The bias-path bench |
| `make range CORNER=tt` | The range bench |
| `make ripple` | The ripple bench at tt, in `build/ripple/tt` |
| `make model CORNER=tt` | The model bench. `make nominal` saves its typical parameters to `model/nominal_tt.json` |
| `make logic`, `make lint` | The logic bench, and Verilator's lint with Yosys's synthesis of the logic |
| `make bench-NAME CORNER=...` | One block bench of `benches/` (bias, vic, delay_line, vic_line, combiner, pfd, cp, window, outbuf) |
| `make tuning`, `make lock-plot` | The tuning curves and the lock plot in `doc/img/` |
| `make tables` | The device tables in `tables/` |
| `make unit`, `make signoff` | The unit tests alone, or sign-off alone |

The benches take these options when you run them yourself. Each works in a folder under `build/` named after the bench and the corner (`build/loop/tt`) unless you give `--out`. Under `signoff` the benches take their folder, and the transistor benches their corner and views, from the `SIGNOFF_` variables instead.

| Command | Options |
|---|---|
| `python3 -m tekmel.loop` | `--corner`, `--out`, `--f-ref HZ` (40e6 to 62.5e6, 62.5e6 by default), `--gain CODE` (runs at that code and skips the calibration run), `--behavioural BLOCKS` (leaf blocks from `behav/`, comma-separated, or `all`) |
| `python3 -m tekmel.bias_path` | `--corner`, `--out`, `--band` and `--vc` (both together skip the search for the lock point), `--gain CODE` (8 by default) |
| `python3 -m tekmel.range_bench` | `--corner`, `--out`, `--workers` (1 or 2 ngspice runs side by side, 2 by default) |
| `python3 -m tekmel.ripple_bench` | `--corner`, `--out`, `--gain CODE` (runs at that code and skips the calibration run) |
| `python3 -m tekmel.model_bench` | `--corner`, `--out`, `--workers` (1 or 2), `--params FILE` (models saved parameters without simulating), `--save FILE` (also writes the parameters there), `--uncalibrated` (models every reference at code 8 without the calibration sink) |
| `python3 -m tekmel.logic_bench` | None. It works in `build/logic` |
| `python3 -m tekmel.bench benches/DECK.sp` | `--corner`, `--out`. This runs any block deck, among them `benches/driver.sp` and `benches/pulse.sp`, which have no make target |

## Sign-off

The project is judged by `signoff`, a tool that the project needs and does not contain. It is installed on the machine, and `signoff help` describes it. `signoff run signoff/tekmel.toml` runs every bench of the configuration at the typical, slow and fast corners and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. The last recorded verdict, from the clean-clone run on commit b90941d, is SIGNOFF OPEN. SIGNOFF OPEN means that every miss is listed in `signoff/pending`, and `make test` accepts it. SIGNOFF FAIL or SIGNOFF ERROR fails `make test`.

`signoff/tekmel.toml` includes `signoff/tekmel.limits.toml`, a locked copy of the limits that must not be edited here. The leaf blocks are listed as cells, and the loop bench (`python3 -m tekmel.loop`) includes the delay line and the core above them.

## Blocks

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

The logic's trim and gain buses are split into scalar ports in the netlists because SPICE has no buses. Band b = 2·trim1 + trim0, and band 3 is the fastest. The gain code g = 8·gain3 + 4·gain2 + 2·gain1 + gain0 selects one of sixteen gate-switched copies in the VIC's Icp branch, so that Icp(g) = Icp(8)·1.1^(g - 8), and code 8 is the calibration code. While gcal is high, the pump's calibration sink, one finger of the sixteen in its reference diode, pulls vc down at Icp/16.

The loop capacitor is a cap_cmim 53.25 µm square in the core, 4.26 pF with typical passives and 3.84 pF at bcs. Every tap drives only an inverter pair in the combiner (`combiner_tap`), so that both edges of a tap see the same load, and the line's shaping and dummy outputs carry a copy of that pair. The output buffer clears its two enable flops while bias_en is low or pre is high, so fclk stays low at power-up and when ck stops high.

The bias lines follow one convention. nbias is the gate voltage at which an sg13_lv_nmos of w=2u l=2u carries about 5 µA, and pbias is the gate voltage at which an sg13_lv_pmos of w=4u l=2u carries about 5 µA, so every consumer mirrors one of those two devices. The control voltage levels are fractions of VDD from rppd ladders: the VIC knee V0 = 0.25·VDD, and the window thresholds V_lo = 0.32·VDD and V_hi = 0.46·VDD, each moved out by 40 mV while track is high. These levels sit lower than in the first plan so that the PMOS-input op-amps keep their common-mode range at 1.14 V.

## Gain calibration

The control logic measures Icp·T/C with the loop's pump, capacitor and window comparator, and sets the gain code that scales Icp to the reference and the corner. At wake-up, once the 40-cycle bias wait is over, it sets the code to 8 and precharges vc to VDD for 4 cycles with run low, in the band that the search will start with. It then releases pre and raises gcal, and the calibration sink pulls vc down through V_hi and V_lo. The logic counts the cycles between the two crossings, drops gcal, picks the code and starts the band search. It calibrates again after every loss of lock, once the two-cycle gate wait is over, and before the search that a restart begins. With the force bit of the Gain register set, the calibration is skipped and the forced code drives gain[3:0].

The count N is the number of reference edges after vc_high falls, up to and including the edge at which vc_low rises (`count_cycles` in `model/calibration.py`). Both comparator outputs pass through the same two synchroniser flops, so their delay cancels. N grows as Icp·T/C falls, so a longer count asks for a higher code. Code g takes the counts from ceil(N0·1.1^(g - 8.5)) up to one less than the threshold of code g + 1, so every code covers half a step either side of its own factor. N0 = 31 is the count at code 8 that gives the loop its target gain, β = 0.19 at typical and 62.5 MHz. The ladder then runs from 14 to 63. A count under 14, a count that reaches 64, or a vc_high that has not fallen by the 250th reference edge after gcal rose ends in cal_fail, as `doc/logic.md` sets out.

The thresholds, the calibration code, the time-out and the ladder's ends are generated into `rtl/tekmel_ctrl.sv` by `python3 tools/gain_table.py` from `model/calibration.py`, between the lines that say so. Run it again whenever N0 or the ladder changes. `python3 tools/gain_table.py --check` only compares, and `tests/test_logic_lint.py` fails when the RTL does not hold the table.

The loop bench takes a count from the transistor calibration path in band 3 at code 8 (`benches/cal.sp`) and runs the loop at the code of that count. It also prints the count that the model gives on the bench's lock-point figures. In the model bench each start calibrates through the loop model at wake-up and after every loss (`model/sequencer.py`), and the bandwidth rows take, at each reference, the code that `calibrate()` in `model/tekmel_model.py` picks.

## Loop bench

`python3 -m tekmel.loop --corner tt` (`make loop`, or `make main` after the setup) runs the whole transistor core at a 62.5 MHz reference, or at any reference from 40 to 62.5 MHz with `--f-ref` (`make loop-40mhz`). Every run is a plain deck in `benches/`. A deck reads its views from `views.spice` and its parameters from an include named after it (`loop_closed_params.spice` for `loop_closed.sp`), and the bench copies it with both into a separate folder, so that you can rerun any step by hand. At most two ngspice processes run at once, the bias-path runs included.

| Deck | Run |
|---|---|
| `benches/cal.sp` | Gain calibration, the core's bias, VIC, pump, loop capacitor and window comparator from vc = VDD under the calibration sink |
| `benches/loop_line.sp` | Running line at a held vc, with an optional 10 mV step of vc, for the delay points and the bias-path step |
| `benches/loop_closed.sp` | Closed loop from the preset, with the PFD armed by run |
| `benches/loop_cap.sp` | Capacitance on vc, a 10 µA step into vc of the idle core |
| `benches/loop_pump.sp` | Pump currents against vc at the gain code, and the calibration sink and the VIC's Icp branch at code 8 |
| `benches/loop_pfd.sp` | Detector transfer, the UP less DN gate width at seven phase errors from -200 to +200 ps, each pump fed by its own VIC at the band and code |

The bench first calibrates the gain as the logic does. `benches/cal.sp` holds only the blocks that the count needs, as the core connects them: the bias, the VIC, whose icp_ref feeds the pump, the pump with its calibration sink, the loop capacitor and the window comparator. The line and the combiner are left out, because they load only vbn and vbp, which carry 80 pF and 48 pF of decoupling inside the VIC. The PFD is held reset through the calibration, so the pump's switch gates sit at its reset levels. A reference clock drives only the logic's input and clocks the count. vc is precharged to VDD in band 3 at code 8 for four reference cycles, and then pre falls and gcal rises. The run takes 0.25 ns steps and halts at the first reference rise after vc_low rises. The bench prints the count as cal_count and its code as gain_code, and a count beyond the ladder fails the bench. `--gain` skips the run and sets the code.

At that code the bench chooses the band as the logic's search does. Starting at band 3, it times the tap 0 to tap 16 delay at V_lo and V_hi on the third edge of a running line, after two warm-up edges, and steps to the next slower band while even V_lo is faster than the period. In the band that holds the period it times two more points, aimed at the period and at a delay 0.3 ns shorter, because a running line's delay bends sharply as it nears the period. The delay points run side by side at a 40 ps step, which read within 2 ps of a 20 ps step at tt in band 3. Each delay point follows its edge from tap 0 down the even taps, taking at every even tap the first rise after the one before. A missing rise, or a hop of more than half a period, fails the bench, so a pulse that dies in the line shows instead of reading a period too long.

The bench then presets vc for a delay 0.3 ns shorter than the period, lets the reference run for four cycles with run low, and raises run half a period ahead of the next tap 0 edge, so that the shot pulse arms the PFD on it. The 30 counted cycles start at that edge. The closed loop runs with a 20 ps maximum step. At tt from one preset, that step read spe_ps and dj_pp_ps within 0.2 ps of a 10 ps step, and every cycle's error within 0.63 ps, for 58 % of the CPU time.

The reference comes from a pulse source with 150 ps edges behind 100 Ω. The logic's controls (run, pre, track, fclk_en, bias_en, trim1, trim0, gcal and gain3 to gain0) each come through 2 kΩ into 2 fF, and run rises with a 100 ps edge. The spine is a π of 1 pF, 50 Ω and 1 pF, and fmon, vc_high and vc_low carry 5 fF each. The running-line deck is the core without its window comparator and loop capacitor, with vc held through 10 Ω and every tap, bias line and icp_ref on its real load.

The warm-up and the sign of the error both matter. A running line is slower than the first edge through a quiet line, because the cells' switching kicks move their starving gates, so band and preset are taken on a running line. With the delay longer than the period, the shot pulse swallows a reference edge while the feedback edge of the cycle before is still in flight, and the PFD then pairs every feedback edge with the wrong reference edge. A delay that is short at release is the case the shot pulse is built for, and the bench fails when the first error does not have the sign and size of the start.

The phase error of cycle n is the time of tap 16's rising edge less that of tap 0's next rising edge. The bench fits e_n = s + A·(1 - β)^n over cycles 5 to 29 and prints spe_ps = |s|. locked is 1 when the fit's residual is under 2 ps rms, the fitted tail at cycle 30 is under 1 ps, and every fitted cycle has eight rising edges at the spine's far end. dj_pp_ps is the spread of the far-end rising-edge periods over the last 10 cycles with the fitted tail removed (dj_raw_ps without). spur_dbc comes from the settled edges of the far end, taken as a periodic wave and transformed exactly. power_mw is the supply power over the last 10 cycles.

Beside the loop transient the bench runs, at the gain code and the lock point, the pump sweep, the capacitance step, the bias-path step (`tekmel/bias_path.py` on `benches/loop_line.sp` at a 40 ps step, one run whose baseline is the three settled edges before the step) and the detector run at a 10 ps step, timed on its first pair of edges after arming. Besides the loop figures it prints these.

| Figure | Meaning |
|---|---|
| cal_count, gain_code | Count of the transistor calibration and the code that the loop runs at |
| band, vc_preset_v, delay_slope_ns_per_v | Band chosen, preset, and dD/dvc at the lock point from a parabola through the three nearest delay points |
| beta, residual_ps, tail30_ps | Fitted β, rms residual of the fit and its tail at cycle 30 |
| detector_gain | G, the slope of the UP less DN width between -10 and +10 ps of error |
| icp_lock_ua, loop_cap_pf | Mean of the UP and DN currents at the lock point at the code, and the capacitance on vc |
| beta_small | G·Icp·\|dD/dvc\|/C from the bench's runs |
| cal_count_model | Count that `calibrate()` gives on the model built from the bench's figures |
| step_error_pct | Agreement of the model with the transistor loop, below |
| cpu_minutes | CPU time of the bench and of every ngspice run, with a line for each part of the bench before it |

The model (`model/tekmel_model.py`) is built from the band's four delay points, the pump current scaled back to code 8 by the measured ratio of the Icp branch, the capacitance, the bias-path shares, the detector transfer and the calibration sink of the pump sweep. It runs at the transistor loop's code through `Loop.cycle`, started from the transistor loop's first error, and is compared with it. step_error_pct is the larger of 100·|β_model/β_transistor - 1|, each β fitted over the cycles where |e - s| exceeds 20 ps, and the largest difference of the two responses as a share of the first error. When the model cannot be built, the bench prints the reason in place of step_error_pct and cal_count_model. The code is in `tekmel/loop.py` and `tekmel/measure.py`, with their tests in `tests/`.

## Bias-path bench

`python3 -m tekmel.bias_path --corner tt` (or `make bias-path CORNER=tt`) runs the loop bench's running-line deck (`benches/loop_line.sp`), the core without its window comparator and loop capacitor, at 62.5 MHz at the loop bench's lock point, with vc held through 10 Ω. It runs twice at a 20 ps maximum step, once plain and once with a 10 mV step of vc where tap 0 crosses on the sixth edge, and follows each edge down the even taps. It prints first_edge_pct and second_edge_pct, the shares of the final delay change (the mean of edges 6 to 10 after the step) that the first two edges after the step carry, pair_spread_ps, the largest spread of the eight tap-pair delays (tap 2j to tap 2j + 2) over the three settled cycles before the step, and running_delay_ns, the delay of the edge before the step. `--band` and `--vc` skip the search for the lock point, and `--gain` sets the gain code (8 unless given). The loop bench runs the stepped run alone at its lock point and code, at a 40 ps step, and takes the change against the mean of the three edges before the step, for the model's bias-path shares.

| Design | Corner | first_edge_pct | second_edge_pct | pair_spread_ps | running_delay_ns | Budget |
|---|---|---|---|---|---|---|
| Driven lines with 10 kΩ drivers, combiner tap buffers and code 10 (the design), band 3, lock point 0.392 V | tt | 61.5 | 99.9 | not printed | | at least 75, at least 97, at most 8 |
| As above, code 12, lock point 0.383 V | slow | 36.3 | 103.5 | not printed | | |
| As above, code 7, lock point 0.419 V | fast | 73.6 | 99.6 | not printed | | |
| Driven lines, 80 pF and 48 pF, 15 kΩ drivers (earlier design), band 3, lock point 0.4232 V | tt | 69.1 | 98.7 | 24.7 | 15.98 | |
| Driven lines, as above, band 3, lock point 0.4157 V | slow | 45.4 | 102.6 | 24.7 | 15.99 | |
| Driven lines, as above, band 3, lock point 0.4475 V | fast | 77.0 | 100.2 | 34.2 | 15.98 | |
| Driven lines, 40 pF and 24 pF (not kept), band 3, lock point 0.4232 V | tt | 66.8 | 99.2 | 41.0 | 15.98 | |
| Driven lines, 40 pF and 24 pF (not kept), lock point 0.4157 V | slow | 44.0 | 101.5 | 35.4 | 16.00 | |
| Driven lines, 40 pF and 24 pF (not kept), lock point 0.4475 V | fast | 76.1 | 99.9 | 53.9 | 15.98 | |
| Driven lines, 20 pF and 12 pF (not kept), band 3, vc 0.423 V | tt | 69.8 | 99.3 | 65.0 | 15.99 | |
| First cut with gate resistors (not kept), band 2, vc 0.468 V | tt | 5.3 | 33.9 | 15.6 | 18.14 | |
| First cut with gate resistors, band 3, lock point 0.421 V | tt | 3.0 | 32.7 | | | |
| First cut, band 3, lock point 0.492 V | slow | 1.3 | 21.8 | | | |
| First cut, band 2, lock point 0.484 V | fast | 6.2 | 41.3 | | | |
| Stiff lines (not kept), band 1, vc 0.498 V | tt | 77.7 | 94.3 | 68.7 | 16.36 | |
| Steered cells (not kept), band 2, vc 0.405 V | tt | 77.8 | 109.8 | 18.5 | 16.33 | |
| Steered cells (not kept), band 3, vc 0.515 V | slow | 57.4 | 99.1 | 15.9 | 17.01 | |
| Steered cells (not kept), band 0, vc 0.535 V | fast | 79.2 | 107.1 | 34.1 | 15.36 | |

All rows are schematic. The three rows of the design come from the loop bench's own step run at the lock point (40 ps maximum step, one run against the three settled edges before the step) in the clean-clone run on commit b90941d, which prints no spread or running delay, and the bias-path bench was not run on its own with this design. The three rows of the earlier design come from the loop bench's runs of this deck at the lock point (20 ps maximum step), one run a corner on commit 4fca341 (40 pF rows: commit c557881), read with the bench's functions. The 20 pF row is attempt 6 of `doc/attempts/bias_path_driven.md`. The first first-cut row is one run of this bench at a vc near the lock point, with the line still slowing by about 10 ps an edge. The three other first-cut rows come from the same step run inside the loop bench (20 ps step) in the clean-clone sign-off run on commit 2d1132b, which prints no spread or running delay. The stiff-line and steered rows are the runs recorded in `doc/attempts/bias_path_stiff.md` and `doc/attempts/bias_path_steered.md`, whose spreads were taken from the run folders after a fault in the bench's print, mended since; the stiff lines were run only at tt. No design meets all three budgets. The present design meets the second-edge budget at every corner and misses the first-edge budget at every corner, most at slow, where its 10 kΩ drivers cross over at about 14 MHz.

## Range bench

`python3 -m tekmel.range_bench --corner tt` (`make range`) runs two plain decks of `benches/`, each copied into a separate folder beside an include named after it (`range_trips.spice`, `range_point.spice`) that holds the corner, the views and the run's parameters. `benches/range_trips.sp` ramps vc slowly through each of the window comparator's thresholds, up and back down at 4 mV/µs, to find its trip points and hysteresis. `benches/range_point.sp` holds the bias, the VIC at code 8 and the line with vc held through 10 Ω, the pump's reference diode on icp_ref, the combiner with the output buffer's input inverter on ck, and the PFD's input inverters on tap 0 and tap 16. Two runs go side by side.

The bench times the running tap 0 to tap 16 delay of every band at four points: VDD, the worst trip points V_hi' = V_hi - 10 mV - hysteresis and V_lo' = V_lo + 10 mV + hysteresis, and 0 V. At VDD, at 0 V and in band 3 at V_hi' and V_lo', one edge through a quiet line gives the first period, and that run stops as the edge reaches tap 16. The points of bands 0 to 2 at V_hi' and V_lo' skip the quiet edge and start at a period guessed from their own quiet edges at VDD and 0 V, shaped like the running delays of the next faster band, so that band 2 waits for band 3, band 1 for band 2 and band 0 for band 1. Each timed run sends three reference edges at its period and times the second, and it stops once tap 16 has passed that edge. A point is run again at its running delay while the period and the delay differ by more than 5 %, three timed runs at most. A period 8 % short moved the delay by less than 0.1 % at fast, but at slow, where the line is still slowing between the first and second edge, the delay moves by about 0.09 % for each % of period. The time step is a fiftieth of the period, 100 ps at most. Every run finds its operating point by source stepping and solves with KLU. A lost or added edge fails the bench. At its end the bench prints the simulator's CPU time for each kind of run and cpu_minutes for the whole bench.

Once a band's V_lo' point is done, one more run measures the pulse width through the line. The reference stays low for 60 % of its first two periods and 40 % of its third, so that a 40 % high phase and then a 40 % low phase enter the line, each after the line has carried an edge of each sign. The period is the band's V_lo' delay, at most 25 ns, and 25 ns (40 MHz) in band 0. The bench follows one pulse of each kind from tap 0 to tap 16 and prints its width there as a share of the period (pulse_bB_high_pct and pulse_bB_low_pct, named by the short reference phase). A pulse lost in the line counts as 0 % and is named on a separate line.

| Figure | Meaning |
|---|---|
| fout_low_mhz | 8/D_0(V_lo') |
| fout_high_mhz | 8/D_3(V_hi') |
| overlap_pct | The smallest of 100·(D_b+1(V_lo') - D_b(V_hi'))/D_b+1(V_lo') |
| start_min_ratio, start_max_ratio | The largest of D_b(VDD) and of D_b(0 V) over T_start(b), with T_start(3) = 16 ns and T_start(b) = max(16 ns, D_b+1(V_lo')) |
| pulse_min_pct | The narrowest of the eight pulses at tap 16, as a share of its period |
| cpu_minutes | CPU time of the bench and of every ngspice run |

The bench also prints the trip points, the hysteresis, the worst trip points, every delay with the period it ran at, and the largest change between the last two timed edges of a point (last_edge_change_ps).

The range bench's circuit fault, `tests/faults/vic_band_leg_width.patch`, gives band 2's vbn leg in the VIC band 1's width, and sign-off expects the band_overlap row to fail on it. The patched copy read overlap_pct -16.98, -17.03 and -14.86 % at tt, slow and fast, against 4.03, 2.97 and 5.53 % unpatched (`doc/design-notes.md`, Ripple bench and circuit fault).

## Ripple bench

`python3 -m tekmel.ripple_bench` (`make ripple`) runs the transistor loop at tt with 20 mV of 1 MHz sine ripple on vdd, for the stretch row ripple_jitter_stretch. The amplitude is 20 mV, so the supply swings by 40 mV peak to peak. The bench takes the gain code from the transistor calibration and the band and lock point from the running-line delays, with the loop bench's own functions in `tekmel/loop.py`. It then runs the loop bench's deck, `benches/loop_closed.sp`, with its supply line replaced by the sine source, and vc starts at the lock point instead of 0.3 ns off it. The reference source, the logic inputs and the loads keep the steady supply.

The counted cycles start at the first tap 0 edge after run rises, as in the loop bench. Cycles 0 to 3 let the start settle, cycles 4 to 11 are the baseline, and the ripple starts at the reference edge of cycle 12 and runs for 63 cycles, one ripple period at 62.5 MHz. Every counted cycle must hold exactly eight rising edges at the spine's far end. The run is 80 reference cycles at the loop bench's 20 ps maximum step. It does not fit the bench's share of CI's time, so it is not a sign-off bench, and its result is recorded here and in `doc/design-notes.md`.

| Figure | Meaning |
|---|---|
| dj_base_ps | Spread of the rising-edge periods at the spine's far end over the 8 baseline cycles |
| dj_ripple_ps | The same spread over the 63 cycles of the ripple |
| dj_added_ps | dj_ripple_ps less dj_base_ps |
| cpu_minutes | CPU time of the bench and of every ngspice run |

Both spreads are raw, with no fitted decay taken out. The run on commit 4dc2bbb read dj_base_ps 13.95 ps, dj_ripple_ps 238.5 ps and dj_added_ps 224.5 ps, against the stretch limit of 25 ps, and took 57.5 CPU-minutes.

## Model and logic

The model (`model/tekmel_model.py`) and the control logic (`rtl/tekmel_ctrl.sv`) are described in `doc/model.md` and `doc/logic.md`, with the logic's registers.

`python3 -m tekmel.model_bench --corner tt` (`make model`, sign-off bench `model`) measures one corner's blocks on seven plain decks of `benches/` and then runs the model. Each deck reads `header.spice`, `cells.spice` and an include named after it (`model_line.inc` for `model_line.sp`), which the bench writes beside it in a separate folder. The pump runs first and alone, so that a missing calibration sink stops the bench before the long runs start, and the other runs follow, two side by side at most. A transient that stops on a collapsed time step is run once more with gear integration. The DC decks go straight to source stepping for their operating points, and one that fails is run once more with gmin stepping.

| Deck | What it gives |
|---|---|
| `benches/model_line.sp` | D_b(vc) on a running line, one run a band at 0.50, 0.39 and 0.28·VDD and one run at VDD in band 3 and then band 1. The line carries the combiner's tap buffers and the disarmed detector on tap 0 and tap 16. Band 3's run also takes the bias-path step, 10 mV at 0.39·VDD and 62.5 MHz |
| `benches/model_bias.sp` | vbn and vbp against vc in every band (DC), on which each band's levels are joined into a curve. Bands 0 and 2 take the VDD levels of bands 3 and 1 above their own levels |
| `benches/model_pump.sp` | Icp_up and Icp_dn against vc at code 8, and the calibration sink with gcal high (DC) |
| `benches/model_gain.sp` | UP and DN current at every gain code at the window centre (DC), for the gain ratios |
| `benches/model_node.sp` | Leakage of vc in the idle core (DC) and the capacitance on vc (AC at 1 MHz) |
| `benches/model_pfd.sp` | UP less DN gate width of one detector and pump for pairs of edges -200 to +200 ps apart, and the reset pulse |
| `benches/model_window.sp` | Trip points, hysteresis and the track widening on slow ramps |

The bench prints the measured parameters (icp_up_vlo_ua, icp_dn_vlo_ua, loop_cap_pf, leak_na, reset_ps, v_lo_v, v_hi_v, hyst_mv, track_mv, lag_first_pct, lag_second_pct) and saves them as `params.json` in its folder. The model part then prints these figures.

| Figure | Meaning |
|---|---|
| lock_time_us | Worst lock time from wake-up over 200 fixed-seed starts, calibration and band search included |
| false_locks | Starts that do not end locked on the fundamental, also printed alone as harmonic_locks, cal_fails and no_locks, out of starts |
| bw_min_mhz, bw_max_mhz | Exact 3 dB points over references from 40 to 62.5 MHz and every band whose lock point lies inside the tracking window, each reference at the code that `calibrate()` picks for it |
| beta_min, beta_max | β at those two points |
| cal_count_high, cal_code_high, cal_count_low, cal_code_low | The calibration's count and code at 62.5 and 40 MHz |
| cpu_minutes | CPU time of the bench and of every ngspice run |

Sign-off runs the model bench at every corner and holds its figures to the lock time, false lock and bandwidth rows. Its circuit fault, `tests/faults/window_ladder_width.patch`, draws one segment of the window's ladder 0.8 µm wide instead of 1 µm, so that the window is about 21 % wider and the calibration sets Icp about as much too high, and sign-off expects the bandwidth_high row to fail on it.

`python3 -m tekmel.logic_bench` (`make logic`, sign-off bench `logic`) runs the Icarus reset test and then 17 cocotb cases (`tests/logic/ctrl_cases.py`), which close the loop around the sampled model with its typical parameters (`model/nominal_tt.json`). The cases are exact_lock, lock_40mhz, registers, disable_locked, second_harmonic, band_edge, band_below_edge, forced_high, forced_low, above_band3, too_fast, too_slow, loss_count, loss_window, calibration_corners, calibration_beyond and reference_step, and `doc/logic.md` gives what each expects. The bench prints failures, cases and reset_unknowns. Its fault, `tests/faults/logic_gate_wait.patch`, shortens the gate wait to one cycle, and sign-off expects the logic bench to fail on it.

## Documents

- `doc/design-notes.md`: each design failure met, with its cause and fix.
- `doc/design_review.rst`: the findings of the design review and what covers each.
- `doc/attempts/`: recorded attempts at rows that are out of reach, and the two bias-path designs.
- `doc/model.md`: the loop model and its bench.
- `doc/logic.md`: the control logic, its registers and its bench.

## Packages

Python 3.11 with numpy, pytest, matplotlib and cocotb from PyPI, make and patch from Debian. ngspice, Icarus Verilog, Verilator, Yosys, the `signoff` command and the kit come with the machine, and `tools/setup.sh` stops when one of them is missing.
