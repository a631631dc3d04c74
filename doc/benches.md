# Benches

Every bench is a Python module of `tekmel/` that copies plain ngspice decks of `benches/` into its own folder under `build/` (`build/loop/tt`, or the folder that `--out` gives), runs them and prints its figures as `name = number`. Under `signoff` the benches take their folder, corner and views from the `SIGNOFF_` variables instead. Each bench prints cpu_minutes, the CPU time of its own process and of every ngspice run that it waited for, and a measure that cannot be taken fails the bench.

| Command | Options |
|---|---|
| `python3 -m tekmel.loop` | `--corner`, `--out`, `--f-ref HZ` (40e6 to 62.5e6, 62.5e6 by default), `--gain CODE` (runs at that code and skips the calibration run), `--behavioural BLOCKS` (leaf blocks from `behav/`, comma-separated, or `all`) |
| `python3 -m tekmel.bias_path` | `--corner`, `--out`, `--band` and `--vc` (both together skip the search for the lock point), `--gain CODE` (8 by default) |
| `python3 -m tekmel.range_bench` | `--corner`, `--out`, `--workers` (1 or 2 ngspice runs side by side, 2 by default) |
| `python3 -m tekmel.ripple_bench` | `--corner`, `--out`, `--gain CODE` (runs at that code and skips the calibration run) |
| `python3 -m tekmel.model_bench` | `--corner`, `--out`, `--workers` (1 or 2), `--params FILE` (models saved parameters without simulating), `--save FILE` (also writes the parameters there), `--uncalibrated` (models every reference at code 8 without the calibration sink) |
| `python3 -m tekmel.noise_bench` | `--corner`, `--out`, `--workers` (1 or 2) |
| `python3 -m tekmel.skew_bench` | `--corner`, `--out` |
| `python3 -m tekmel.mismatch_bench` | `--corner`, `--out`. By hand it runs without mismatch, on the schematics |
| `python3 -m tekmel.logic_bench` | None. It works in `build/logic` |
| `python3 -m tekmel.wake_bench` | `--corner`, `--out`, `--f-ref HZ` (40e6 to 62.5e6, 62.5e6 by default) |
| `python3 -m tekmel.flow` | None. It works in `build/flow` and runs OpenROAD on 2 threads |
| `python3 -m tekmel.bench benches/DECK.sp` | `--corner`, `--out`. This runs any block deck, among them `benches/driver.sp` and `benches/pulse.sp`, which have no make target |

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

The bench then presets vc for a delay 0.3 ns shorter than the period, lets the reference run for four cycles with run low, and raises run half a period ahead of the next tap 0 edge, so that the shot pulse arms the PFD on it. The 40 counted cycles start at that edge. The closed loop runs with a 20 ps maximum step. At tt from one preset, that step read spe_ps and dj_pp_ps within 0.2 ps of a 10 ps step, and every cycle's error within 0.63 ps, for 58 % of the CPU time.

The reference comes from a pulse source with 150 ps edges behind 100 Ω. The logic's controls (run, pre, track, fclk_en, bias_en, trim1, trim0, gcal and gain3 to gain0) each come through 2 kΩ into 2 fF, and run rises with a 100 ps edge. The spine is a π of 1 pF, 50 Ω and 1 pF, and fmon, vc_high and vc_low carry 5 fF each. The running-line deck is the core without its window comparator and loop capacitor, with vc held through 10 Ω and every tap, bias line and icp_ref on its real load.

The warm-up and the sign of the error both matter. A running line is slower than the first edge through a quiet line, because the cells' switching kicks move their starving gates, so band and preset are taken on a running line. With the delay longer than the period, the shot pulse swallows a reference edge while the feedback edge of the cycle before is still in flight, and the PFD then pairs every feedback edge with the wrong reference edge. A delay that is short at release is the case the shot pulse is built for, and the bench fails when the first error does not have the sign and size of the start.

The phase error of cycle n is the time of tap 16's rising edge less that of tap 0's next rising edge. The bench fits e_n = s + A·(1 - β)^n over cycles 5 to 39 and prints spe_ps = |s|. locked is 1 when the fit's residual is under 2 ps rms, the fitted tail at cycle 30 is under 1 ps, every fitted cycle has eight rising edges at the spine's far end, and the loop has removed its start: the fitted decay A carries at least two thirds of the first error with its sign, and |s| is under a tenth of it. A loop that never corrects (a dead pump, or a PFD that never arms) fits a constant with A = 0, and so reads locked 0. The bench prints amplitude_ps and start_removed beside locked. dj_pp_ps is the spread of the far-end rising-edge periods over the last 10 cycles with the fitted tail removed (dj_raw_ps without). spur_dbc comes from the settled edges of the far end, taken as a periodic wave and transformed exactly. power_mw is the supply power over the last 10 cycles.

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

`doc/design-notes.md` (Bias-path designs compared) gives the figures of the present design and of the designs that were not kept. The present design meets the second-edge budget at every corner and misses the first-edge budget of 75 % at every corner, most at slow, where its 10 kΩ drivers cross over at about 14 MHz.

## Range bench

`python3 -m tekmel.range_bench --corner tt` (`make range`) runs two plain decks of `benches/`, each copied into a separate folder beside an include named after it (`range_trips.spice`, `range_point.spice`) that holds the corner, the views and the run's parameters. `benches/range_trips.sp` ramps vc slowly through each of the window comparator's thresholds, up and back down at 4 mV/µs, to find its trip points and hysteresis. `benches/range_point.sp` holds the bias, the VIC at code 8 and the line with vc held through 10 Ω, the pump's reference diode on icp_ref, the combiner with the output buffer's input inverter on ck, and the PFD's input inverters on tap 0 and tap 16. Two runs go side by side.

The bench times the running tap 0 to tap 16 delay of every band at four points: VDD, the worst trip points V_hi' = V_hi - 10 mV - hysteresis and V_lo' = V_lo + 10 mV + hysteresis, and 0 V. At VDD, at 0 V and in band 3 at V_hi' and V_lo', one edge through a quiet line gives the first period, and that run stops as the edge reaches tap 16. The points of bands 0 to 2 at V_hi' and V_lo' skip the quiet edge and start at a period guessed from their own quiet edges at VDD and 0 V, shaped like the running delays of the next faster band, so that band 2 waits for band 3, band 1 for band 2 and band 0 for band 1. Each timed run sends three reference edges at its period and times the second, and it stops once tap 16 has passed that edge. A point is run again at its running delay while the period and the delay differ by more than 5 %, three timed runs at most. A period 8 % short moved the delay by less than 0.1 % at fast, but at slow, where the line is still slowing between the first and second edge, the delay moves by about 0.09 % for each % of period. The time step is a fiftieth of the period, 100 ps at most. Every run finds its operating point by source stepping and solves with KLU. A lost or added edge fails the bench. At its end the bench prints the simulator's CPU time for each kind of run and cpu_minutes for the whole bench.

The pulse widths run as a bench of their own, `range_pulse` (`python3 -m tekmel.range_bench --pulses`, `make range-pulse`), because they feed no row of the specification, so the range bench and the fault aimed at band_overlap run no pulse. That bench times each band at V_lo' from its own quiet edge, and then one more run measures the pulse width through the line. The reference stays low for 60 % of its first two periods and 40 % of its third, so that a 40 % high phase and then a 40 % low phase enter the line, each after the line has carried an edge of each sign. The period is the band's V_lo' delay, at most 25 ns, and 25 ns (40 MHz) in band 0. The bench follows one pulse of each kind from tap 0 to tap 16 and prints its width there as a share of the period (pulse_bB_high_pct and pulse_bB_low_pct, named by the short reference phase). A pulse lost in the line counts as 0 % and is named on a separate line.

| Figure | Meaning |
|---|---|
| fout_low_mhz | 8/D_0(V_lo') |
| fout_high_mhz | 8/D_3(V_hi') |
| overlap_pct | The smallest of 100·(D_b+1(V_lo') - D_b(V_hi'))/D_b+1(V_lo') |
| start_min_ratio, start_max_ratio | The largest of D_b(VDD) and of D_b(0 V) over T_start(b), with T_start(3) = 16 ns and T_start(b) = max(16 ns, D_b+1(V_lo')) |
| pulse_min_pct | The narrowest of the eight pulses at tap 16, as a share of its period (bench range_pulse) |
| cpu_minutes | CPU time of the bench and of every ngspice run |

The bench also prints the trip points, the hysteresis, the worst trip points, every delay with the period it ran at, and the largest change between the last two timed edges of a point (last_edge_change_ps).

The range bench's circuit fault, `tests/faults/vic_band_leg_width.patch`, gives band 2's vbn leg in the VIC band 1's width, and sign-off expects the band_overlap row to fail on it.

## Noise bench

`python3 -m tekmel.noise_bench --corner tt` (`make noise`, sign-off bench `noise`) estimates the random jitter of the rising output edges at a 62.5 MHz reference, from 10 kHz to 250 MHz. The figure is an estimate built from the small-signal noise of the blocks and the delay cells' and buffer's impulse sensitivity. It is not the jitter of a transient run, because the transient decks carry no device noise (ngspice cannot seed trnoise). Sign-off runs it at typical only. The bench takes no figure from another bench's run: it calibrates the gain and measures the detector at its own corner, so a changed loop capacitor, pump or detector moves its estimate.

The bench first calibrates the gain as the loop bench does, with the loop bench's own functions on `benches/cal.sp` at code 8 in band 3, and runs at the code of that count. It then finds the band as the logic's search does. It times each band at V_lo on `benches/loop_line.sp`, from band 3 down, until one is slower than the period there, times that band at V_hi, and aims vc at the period between the two. A band whose delay does not fall from V_lo to V_hi, or a slope dD/dvc that is not negative at the aimed vc, fails the bench. At that vc it runs four more decks of `benches/`, each in its own folder beside `views.spice` and an include of its parameters, two at a time (`--workers 1` runs one at a time).

| Deck | Run |
|---|---|
| `benches/noise_kick.sp` | The running-line deck with 20 ps current pulses into taps and buffer nodes, run once without pulses (baseline) and once with 36 of them |
| `benches/noise_op.sp` | .noise from 10 kHz to 300 MHz at the bias points of one cycle, on Sparse 1.3 |
| `benches/noise_pfd.sp` | Detector and pump at -10 and +10 ps of phase error, each pump fed by its own VIC at the band and code, with vc held at the runs' vc (the loop bench's detector deck cut to two offsets and 22 ns) |
| `benches/loop_cap.sp`, `benches/loop_pump.sp` | The capacitance on vc and Icp at the lock point, as in the loop bench |

The kicked run starts one cycle after the first reference edge and kicks three cycles. Each shift is read against the same edge of the baseline. On both edge families, taps 2, 6, 10 and 14 take 0.2 fC each, at twelve offsets from -1.4 to +1.0 times the tap's 20 to 80 % transition time around its crossing, and each kick is read as the shift from the tap before to the tap after it. On the rising output edges of taps 0, 4, 8 and 12 the buffer nodes ckb, g and gb take 2, 2 and 20 fC at four offsets from -1.2 to +0.6 transition times, read at the spine's far end less the shift of the tap. A shift over the kick's charge is the impulse sensitivity Γ(τ), and the bench integrates Γ and Γ² over the offsets.

The .noise deck holds each probed node at VDD/2 through a zero-volt source whose current a unit current-controlled source turns into the output voltage, so that every run reads the node's short-circuit noise current. A delay cell's output is held with its input at VDD (falling edge) and at 0 V (rising edge), on copies of vbn and vbp behind 1 MΩ and 100 nF so that the VIC's noise is not counted twice. The buffer's ckb, g and gb are held in their own copies of the buffer, with ck at the level that turns on the stage's conducting device. The pump is held at vc with UP and DN both on, as in the detector's reset pulse. The VIC's runs read the noise on vbn and vbp with vc held by an AC source, and refer it to vc by the gain at 10 kHz. The deck asks for Sparse 1.3, because KLU gives wrong .noise results in this ngspice, and the bench fails when the log names another solver.

Each source reaches the rising output edge of tap m as follows, with H(z) = β/(z - 1 + β) the loop's transfer at the reference rate and β = G·Icp·|dD/dvc|/C from the bench's own runs.

| Source | Per edge | To the output edge at tap m |
|---|---|---|
| Delay cells | Noise above the white floor moves the edge by i_n·∫Γ; the floor adds (S_w/2)·∫Γ² once an edge | The three cells ahead of tap 0 pass like the reference. The m cells after tap 0 add up within the cycle, and the loop takes back m/16 of the whole line's error. Nothing is carried past one period, because every reference edge starts the line afresh |
| Output buffer | As the cells, for ckb, g and gb | Directly, once an output edge |
| Pump | Charge of its noise current over the reset pulse | Referred to the detector input as charge over G·Icp, through H(z), m/16 of it |
| VIC | Noise on the bias lines referred to vc, times dD/dvc | Each cell reads it as its edge passes, and every band folds onto the reference rate. The loop removes the slow part of the whole line's error and gives m/16 of its correction back to the tap |
| Reference | A flat phase-noise floor of -150 dBc/Hz at the reference | Through 1 - (m/16)·H(z)·(1 - z), up to half the reference rate |

The bench measures three inputs of the estimate at its own corner and prints them with the figures.

| Input | Run | Printed as |
|---|---|---|
| Gain code | Calibration count on `benches/cal.sp`, turned into a code by the logic's table | cal_count, gain_code |
| Detector gain G | UP less DN gate width between -10 and +10 ps of error on `benches/noise_pfd.sp` | detector_gain |
| Reset pulse | Mean of the UP gate at -10 ps and the DN gate at +10 ps on `benches/noise_pfd.sp`. Each is the gate of the input that sets last, which only the reset ends, so both of the pump's switches conduct for that long | reset_pulse_ps |

Two inputs are stated rather than simulated. Both are printed with the figures.

| Input | Value | Effect on the estimate |
|---|---|---|
| Reference phase-noise floor | -150 dBc/Hz from 10 kHz, a crystal reference's floor (reference_floor_dbc) | About 0.7 ps. A floor 10 dB higher gives about 2.2 ps, which moves a 12 ps total by about 0.2 ps |
| vbn and vbp noise | Fully correlated | The conservative case. Uncorrelated lines would give 1/√2 of rj_vic_ps |

The bias path's lag is left out of H(z). The combiner's own stages and the spine's last driver are not kicked, so their noise is not counted. At the 40 ps step of the running-line deck the buffer nodes' shifts carry a few picoseconds of numerical noise against shifts of about 1 to 7 ps, so the buffer's part is an order of magnitude rather than a measurement, and it is far below the other parts.

| Figure | Meaning |
|---|---|
| cal_count, gain_code | Count of the bench's own calibration and the code that every run takes |
| detector_gain, reset_pulse_ps | G and the reset pulse from the bench's detector run |
| reference_floor_dbc | The stated reference floor |
| rj_ps | Random jitter estimate of the rising output edges, 10 kHz to 250 MHz, the rms over the eight edges of a cycle |
| rj_line_ps, rj_buffer_ps, rj_pump_ps, rj_vic_ps, rj_reference_ps | The same for each source alone; they add in quadrature |
| band, vc_v, delay_slope_ns_per_v | Band, vc of the runs, and dD/dvc from a parabola through the three delay points |
| icp_ua, loop_cap_pf, beta, bw_mhz | Icp at the lock point, capacitance on vc, β and the exact 3 dB point without lag |
| cpu_minutes | CPU time of the bench and of every ngspice run |

The bench also prints every kick's offset and shift, and writes the density of each source, averaged over the eight edges, to `noise_spectra.csv` in its folder. `python3 tools/plot_noise.py FOLDER/noise_spectra.csv` (`make noise-plot` after `make noise`) draws it as phase noise at 500 MHz in `doc/img/noise_tt.png`. The sources that the reference cycle samples are drawn up to 31.25 MHz, where their whole power lies, and the buffer's up to 250 MHz.

## Mismatch bench

`python3 -m tekmel.mismatch_bench` (`make mismatch`) measures the spread of the eight output periods of a running line with the kit's mismatch models, at 62.5 and 40 MHz in the bands that the logic's search picks, and prints the worse of the two as dj_pp_ps. `signoff/tekmel.toml` lists it with the cells bias, vic, delay_cell, combiner and outbuf, and the row jitter_mismatch runs it once for each of its 20 samples at tt, each with its own `SIGNOFF_SEED`. The row holds only if every sample holds. Run by hand (`make mismatch CORNER=slow`) the bench uses the schematics without mismatch at the corner given, and its 40 MHz figure is then the line's own pattern.

`benches/mismatch_line.sp` holds the bias, the VIC, the line with vc held through 10 Ω, the combiner, and the output buffer driving the spine's π of 1 pF, 50 Ω and 1 pF. Tap 0 and tap 16 carry the PFD's input and clock inverters, icp_ref the pump's reference diode, and the logic's outputs reach their pins through 2 kΩ. The loop, the pump and the window comparator are left out, because vc is set from outside. The reference, with 150 ps edges behind 100 Ω, starts 2 ns in. The deck runs either the line or a DC sweep of vc over the window (0.32 to 0.46·VDD) in 4 mV steps, which saves the cells' vbn. A line run reads its own vbn at its operating point, and the sweep runs once for each band that vc is aimed in. The runs of a sample go one at a time.

Each reference is located from the sample's own runs. The bands are probed at V_lo from band 3 down, as the logic tries them, and the first band whose tap 0 to tap 16 delay is at least the period there is taken. A probe times the second edge at a 100 ps step and stops once a line of 1.5 periods would have passed it. It holds fclk_en low, as the logic does while it searches, so the output gate stays closed and the spine is quiet. At 40 MHz a band is skipped without a probe when its 62.5 MHz probe missed 25 ns by more than 10 %. vc is then aimed once. The two runs of the sample nearest to the period on either side, usually the taken band and the next faster band at V_lo, give the log of the delay against vbn, which is taken as straight between them, because the line's delay follows the cells' bias whichever band sets it. The taken band's own DC sweep turns the vbn for the period into vc. When no run of the sample is faster than the period, the taken band is probed at V_hi first. The gain code is held at 8, the calibration's starting code, because the code only selects which Icp copy feeds the pump's reference diode and leaves the line's bias unchanged. The copies' gate load on the VIC's masters was not run against the figure.

The timed run at the aimed vc takes 100 steps an output period (20 ps at 62.5 MHz, 31 ps at 40 MHz), with fclk_en high. The run stops once the output edge after the fourth tap 0 rise is out, and the timed cycle starts at the third tap 0 rise. Output edge j is the first rise at the spine's far end after tap 2j, and the cycle closes on the first rise after the next tap 0 rise. The residual e = t(tap 16) - t(next tap 0) is taken out as the loop would take it out by moving vc. To first order every cell's delay then scales by (D - e)/D, with D the tap 0 to tap 16 delay, so output edge j moves by (t(tap 2j) - t(tap 0))·e/D, and the period that closes on the next tap 0 takes up the rest. The bound printed beside each figure adds the two terms that this leaves out: |e| times the spread of the eight pair delays over D, for cells that do not share the change in proportion to their delays, and the corrected spread times |e| over one cell delay, for the exiting edge's kicks moving by e against the entering edge. A timed run more than a quarter of a cell delay from lock (T/64) fails the bench.

| Figure | Meaning |
|---|---|
| dj_pp_ps, dj_pp_bound_ps | The larger of dj_62p5mhz_ps and dj_40mhz_ps, and the bound of that figure |
| dj_62p5mhz_ps, dj_40mhz_ps | Peak-to-peak spread of the eight corrected periods at that reference |
| dj_bound_62p5mhz_ps, dj_bound_40mhz_ps | Bound of the correction's error in that spread |
| dj_raw_62p5mhz_ps, dj_raw_40mhz_ps | The same spread before the correction |
| band_62p5mhz, band_40mhz, vc_62p5mhz_v, vc_40mhz_v | Band and vc of the timed run |
| lock_error_62p5mhz_ps, lock_error_40mhz_ps | e of the timed run |
| runs_62p5mhz, runs_40mhz | Probes and the timed run at that reference |
| cpu_minutes | CPU time of the bench and of every ngspice run |

### Cell mismatch

`tools/cell_mismatch.py` (`make cell-mismatch`) splits one delay cell's delay σ by device. It copies the cell of `cells/delay_cell.spice` with each MOS device's mismatch on its own switch (the kit's mm_ok) and runs `benches/cell_mismatch.sp` on the kit's mismatch sections. The deck holds eight chains of six cells, every output loaded with a copy of the line's tap load, all biased from one master copy of each starving device fed with the cell current ib. Only the middle cell of each chain (xdut) draws mismatch, first on one device at a time and then on all four, 32 samples each. The σ is that of the time from n1 to n3, which holds xdut's own edge and the ramp it hands on, as a share of one cell delay.

The deck runs at a reference period of 40 ns unless `--period` gives another, so that a cell sees its edges 20 ns apart. The tool first finds ib on the same deck without mismatch: it runs 20 and 60 µA and then steps on a power law of delay against current until the mean of the falling and rising cell delays is within 0.2 % of 1.5625 ns (40 MHz over 16 cells). It then times the cell at 1.5 and 2 times ib and passes a 40 % high and a 40 % low pulse through 17 cells at ib (`benches/cell_pulse.sp`). `--no-monte-carlo` stops there, and `--cell` takes another cell file.

| Figure | Meaning |
|---|---|
| ib_ua | Cell current that gives 1.5625 ns a cell without mismatch |
| delay_ratio_1_5x, delay_ratio_2x | Cell delay at ib over the delay at 1.5 and 2 times ib |
| pulse_high_tap0_pct, pulse_high_tap16_pct | High phase of a 40 % pulse at tap 0 and tap 16, in % of 25 ns |
| pulse_low_tap0_pct, pulse_low_tap16_pct | The same for a 40 % low phase |
| cell_fall_ps, cell_rise_ps | Cell delays of the Monte Carlo deck without mismatch |
| sigma_fall_pct_DEVICE, sigma_rise_pct_DEVICE | σ after a falling and a rising n1, with mismatch on stp, swp, swn, stn or all four |

## Ripple bench

`python3 -m tekmel.ripple_bench` (`make ripple`) runs the transistor loop at tt with 20 mV of 1 MHz sine ripple on vdd, for the stretch row ripple_jitter_stretch. The amplitude is 20 mV, so the supply swings by 40 mV peak to peak. The bench takes the gain code from the transistor calibration and the band and lock point from the running-line delays, with the loop bench's own functions in `tekmel/loop.py`. It then runs the loop bench's deck, `benches/loop_closed.sp`, with its supply line replaced by the sine source, and vc starts at the lock point instead of 0.3 ns off it. The reference source, the logic inputs and the loads keep the steady supply.

The counted cycles start at the first tap 0 edge after run rises, as in the loop bench. Cycles 0 to 3 let the start settle, cycles 4 to 11 are the baseline, and the ripple starts at the reference edge of cycle 12 and runs for 63 cycles, one ripple period at 62.5 MHz. Every counted cycle must hold exactly eight rising edges at the spine's far end. The run is 80 reference cycles at the loop bench's 20 ps maximum step. It does not fit the bench's share of CI's time, so it is not a sign-off bench, and its result is recorded here and in `doc/design-notes.md`.

| Figure | Meaning |
|---|---|
| dj_base_ps | Spread of the rising-edge periods at the spine's far end over the 8 baseline cycles |
| dj_ripple_ps | The same spread over the 63 cycles of the ripple |
| dj_added_ps | dj_ripple_ps less dj_base_ps |
| cpu_minutes | CPU time of the bench and of every ngspice run |


## Model bench

`python3 -m tekmel.model_bench --corner tt` (`make model`, sign-off bench `model`) measures one corner's blocks on eight plain decks of `benches/` and then runs the model. Each deck reads `header.spice`, `cells.spice` and an include named after it (`model_line.inc` for `model_line.sp`), which the bench writes beside it in a separate folder. The pump runs first and alone, so that a missing calibration sink stops the bench before the long runs start, and the other runs follow, two side by side at most. A transient that stops on a collapsed time step is run once more with gear integration. The DC decks go straight to source stepping for their operating points, and one that fails is run once more with gmin stepping.

| Deck | What it gives |
|---|---|
| `benches/model_line.sp` | D_b(vc) on a running line, one run a band at 0.50, 0.39 and 0.28·VDD and one run at VDD in band 3 and then band 1. The line carries the whole combiner as sign-off gives it (extracted from its layout) and the disarmed detector on tap 0 and tap 16. Band 3's run also takes the bias-path step, 10 mV at 0.39·VDD and 62.5 MHz |
| `benches/model_bias.sp` | vbn and vbp against vc in every band (DC), on which each band's levels are joined into a curve. Bands 0 and 2 take the VDD levels of bands 3 and 1 above their own levels |
| `benches/model_pump.sp` | Icp_up and Icp_dn against vc at code 8, and the calibration sink with gcal high (DC) |
| `benches/model_gain.sp` | UP and DN current at every gain code at the window centre (DC), for the gain ratios |
| `benches/model_node.sp` | Leakage of vc in the idle core (DC) and the capacitance on vc (AC at 1 MHz) |
| `benches/model_pfd.sp` | UP less DN gate width of one detector and pump for pairs of edges -200 to +200 ps apart, and the reset pulse |
| `benches/model_window.sp` | Trip points, hysteresis and the track widening on slow ramps |
| `benches/model_precharge.sp` | vc against time from 0 V with pre raised through the logic's drive, on the path of `benches/cal.sp` (both loop capacitors read from `cells/tekmel_core.spice`, PFD held reset, band 3, code 8), then a descent under the calibration sink until vc_low rises. Gives the precharge curve and the comparator's four output delays against the trip points of `model_window.sp`: vc_high's rise and vc_low's fall on the precharge, vc_high's fall and vc_low's rise on the descent. A missing crossing stops the bench (`doc/model.md`, Precharge and comparator delays) |

The bench prints the measured parameters (icp_up_vlo_ua, icp_dn_vlo_ua, loop_cap_pf, leak_na, reset_ps, v_lo_v, v_hi_v, hyst_mv, track_mv, lag_first_pct, lag_second_pct, precharge_1x16ns_v to precharge_4x16ns_v, high_rise_after_pre_ns, high_rise_ns, high_fall_ns, low_rise_ns, low_fall_ns) and saves them as `params.json` in its folder. The model part then prints these figures.

| Figure | Meaning |
|---|---|
| lock_time_us | Worst lock time from wake-up over 200 fixed-seed starts, calibration and band search included |
| false_locks | Starts that do not end locked on the fundamental, also printed alone as harmonic_locks, cal_fails and no_locks, out of starts |
| bw_min_mhz, bw_max_mhz | Exact 3 dB points over references from 40 to 62.5 MHz and every band whose lock point lies inside the tracking window, each reference at the code that `calibrate()` picks for it |
| beta_min, beta_max | β at those two points |
| cal_count_high, cal_code_high, cal_count_low, cal_code_low | The calibration's count and code at 62.5 and 40 MHz |
| cpu_minutes | CPU time of the bench and of every ngspice run |

Sign-off runs the model bench at every corner and holds its figures to the lock time, false lock and bandwidth rows. Its circuit fault, `tests/faults/window_ladder_width.patch`, draws one segment of the window's ladder 0.7 µm wide instead of 1 µm, so that the window is about 35 % wider and the calibration sets Icp about a third too high, and sign-off expects the bandwidth_high row to fail on it.

## Logic bench

`python3 -m tekmel.logic_bench` (`make logic`, sign-off bench `logic`) runs the Icarus reset test and then 17 cocotb cases (`tests/logic/ctrl_cases.py`), which close the loop around the sampled model with its typical parameters (`model/nominal_tt.json`). The cases are exact_lock, lock_40mhz, registers, disable_locked, second_harmonic, band_edge, band_below_edge, forced_high, forced_low, above_band3, too_fast, too_slow, loss_count, loss_window, calibration_corners, calibration_beyond and reference_step, and `doc/logic.md` gives what each expects. The bench prints failures, cases and reset_unknowns. Its fault, `tests/faults/logic_gate_wait.patch`, shortens the gate wait to one cycle, and sign-off expects the logic bench to fail on it.

## Wake-up bench

`python3 -m tekmel.wake_bench --corner slow` (`make wake CORNER=slow`, and `F_REF=40e6` for another reference) runs the gain calibration on transistors under the shipped control logic, from the moment the logic leaves reset. The deck, `benches/cal_wake.sp`, holds the count path of `benches/cal.sp` as the core connects it: the bias, the VIC, the pump with its precharge switch and calibration sink, both loop capacitors sized from `cells/tekmel_core.spice`, the window comparator and the core's wiring loads. The PFD is held reset, so the pump's switch gates sit at its reset levels.

`rtl/tekmel_ctrl.sv` runs unchanged in Icarus inside ngspice, through the d_cosim code model with `simulation="ivlng"`. The bench compiles it with a wrapper, `benches/cal_wake_ctrl.sv`, into the run folder. The wrapper sets the time unit, ties fmon low, holds reg_addr at 7 so that reg_rdata reads the Count register, and splits the buses into scalar ports. The reference comes from a pulse source with 150 ps edges behind 100 Ω and reaches the logic through an adc_bridge, as rst_n does, which is released three cycles into the run. Every logic output that drives an analog pin (bias_en, pre, run, track, gcal, trim1, trim0 and gain3 to gain0) passes through a dac_bridge and a kit sg13g2_buf_1 into 2 fF of wire. vc_high and vc_low each drive a kit sg13g2_inv_1 and 5 fF, and reach the logic through an adc_bridge. The logic's outputs change 0.1 ns after the reference rise, which stands for the flops' clock-to-output time. The kit's standard cells are included from `$PDK_ROOT` at run time.

The bench runs two starts side by side, each in its own folder. The zero start holds vc at 0 V (.ic), a wake-up from a discharged capacitor. The loss start holds vc 20 mV under the comparator's tracking low trip point, where vc_low rises as vc falls with track high. This is where the calibration after a loss of lock through vc_low begins. The bench takes that trip point from `benches/window.sp`, which it runs at the same corner beside the zero start. A run ends when run rises (a trial begins) or cal_fail rises, and then one reference rise and half a period more, because the Count register is read out one cycle after it is stored. The limit is 380 cycles, which covers the reset, the bias wait, the precharge, the logic's 250-cycle wait for vc_high to fall and the top count of 64 with 16 cycles to spare. A run that reaches it fails the bench, as does a missing edge, a final logic level more than a tenth of the supply from either rail, or a trace that stops before the readout. The maximum step is 0.25 ns, as in the calibration run of the loop bench.

| Figure | Meaning |
|---|---|
| low_trip_track_v, loss_vc0_v | Tracking low trip point (v_lo_fall_track of the window bench) and the loss start 20 mV under it |
| START_cal_fail, START_trial | 1 when cal_fail or run rose (START is zero or loss) |
| START_gain_code | Code on gain3 to gain0 at the end |
| START_count | Count register at the end |
| START_precharge_cycles | Reference rises while pre was high in the calibration precharge |
| START_vc_pre_v, START_vc_release_v | vc when pre rose and when it fell |
| START_high_after_pre_ns | Time from the rise of pre to the rise of vc_high |
| cpu_minutes | CPU time of the bench and of every ngspice run |

Times are taken where the buffered pins cross half the supply. In `signoff/tekmel.toml` it is the command bench `wake` with the cells bias, vic, cp and window, and its rows `wake_calibration` and `loss_calibration` hold zero_cal_fail and loss_cal_fail at 0 at every corner. `doc/design-notes.md` (Wake-up calibration bench) gives its figures and cost.

## Combiner skew bench

The edge combiner is the one drawn block, because its skew sets the reference spur. `layout/combiner.py` draws it with gdstk, and `make layout` writes `build/gds/combiner.gds`, which CI builds before sign-off. The seventeen tap buffers stand at a 9 µm pitch with their inputs entering from the top edge on equal Metal3 wires. The set and reset gates alternate between them, so that every buffered tap drives the b input of the gate on its left and the a input of the gate on its right. The eight latches and a dummy sit below, and the OR tree below them is a binary H with ck leaving at the bottom edge. Each tree gate is drawn as a mirror image for its two inputs, and series devices share their diffusion.

![The combiner as drawn](img/combiner_layout.png)

`signoff/combiner.toml` signs the block off as kind analog: the kit's KLayout DRC deck, LVS by Magic and netgen against `cells/combiner.spice`, extraction of the wiring capacitance, and one row, combiner_skew. Its bench (`benches/combiner_skew.sp`, `python3 -m tekmel.skew_bench`) drives the seventeen taps through line cells with equal edges at 62.5 MHz, loads ck with the output buffer and the spine, and prints the spread of the eight rising edges of ck over the last of three cycles. The configuration's fault, `tests/faults/latch_set_reset_crossed.patch`, crosses the set and reset inputs of latch 3 in the drawing, and LVS finds it. The picture is made by `make layout-plot` with KLayout's Python.

Every bench of `signoff/tekmel.toml` simulates the extracted combiner, because its cell there has the layout key. `cells/combiner.spice` carries no wire capacitors, so the block benches of `benches/` (among them `benches/combiner.sp`) still run it without wiring. The line's load copies in `cells/delay_line.spice` carry the extracted tap loads (2.9 fF of tap wire and 12.4 fF on the buffered tap).

## Block benches

Each block has a bench of its own, `benches/NAME.sp`, which `make bench-NAME CORNER=...` or `python3 -m tekmel.bench benches/NAME.sp` runs. The block benches simulate the schematics, the combiner included, without its extracted wiring. The table gives their figures at tt on the present blocks, except where a row names an older commit. `doc/crossings.md` gives the same benches at the four crossings.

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

## Plots

![Tap 0 to tap 16 delay against vc in every band](img/tuning.png)

`make tuning` draws the tuning curves with `tools/plot_tuning.py`, from the delay of the first edge through a quiet line at nine values of vc from 0 V to VDD, in every band, at tt, slow and fast. Note that the loop and range benches time running lines instead, because the cells' kicks on the bias lines move a running line's delay away from the first edge's. The picture was drawn on commit b9ed9de, before the combiner's tap buffers made the line about 6 % faster, and has not been redrawn.

![Phase error and vc of the loop at tt](img/lock_tt.png)

`make lock-plot` draws the lock transient with `tools/plot_lock.py` from the loop bench's folder at tt. The picture comes from the run on commit 17e5a9a, whose circuits are those of the clean-clone run on commit 6af6095.

![Phase noise estimate at 500 MHz by source, tt](img/noise_tt.png)

`make noise-plot` draws the noise bench's `noise_spectra.csv`. The picture comes from the run on commit 58c45af.
