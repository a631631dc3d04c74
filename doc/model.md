# Loop model

The loop model (`model/tekmel_model.py`) is a sampled loop with one step a reference period. It keeps the phase-frequency detector's edge pairing, so a start with the delay between one and two periods drives the line to two periods and locks on the harmonic, as the transistor loop would. Tap 0 stands for the reference edge. Cell 1's delay only shifts every time by the same amount, and the detector's reference input is tap 0 itself.

## How a cycle is computed

Each reference period launches one edge into the line. Its tap 0 to tap 16 delay is the band's delay curve D_b(vc), taken when the detector's pulse pair that starts at that tap 0 edge has finished (or half a period later at most), and filtered through the bias-path lag. The lag is given as the shares of a vc step's final delay change that the first, second and later edges after the step carry, so each edge's delay is a weighted sum of the settled delays of the last few launches.

The detector is event driven. A tap 0 edge sets UP and a tap 16 edge sets DN, and when both are set they stay on together for the reset pulse and then clear. An edge that arrives while the reset is running is lost. The rise of run arms the shot pulse, which swallows the next tap 0 edge, so the first edge that the detector sees is a feedback edge. While run is low the detector is held in reset. The event walk makes UP and DN differ by exactly the phase error, while the transistor detector and pump gates give 1.1 to 1.4 times the error (more near zero, where the later flip-flop's reset races its own set). The model therefore takes the measured UP less DN gate width against the error, about its own value at zero error, and when the second edge arrives it adds the surplus over the error as charge from the leading side's pump. Beyond the measured errors the surplus stays constant. The pump integrates Icp_up(vc) and Icp_dn(vc) on the loop capacitor in steps of 0.5 ns at most, together with the signed leakage, and vc is clamped to the rails. Both currents are taken at the cycle's gain code, scaled by that code's ratio to the calibration code (8). While gcal is high the calibration sink pulls vc down as well, scaled by the same ratio. While pre is high vc follows the measured precharge curve from its present value, in the same steps, and the pump, the sink and the leakage are left out (Precharge and comparator delays, below).

The window comparator is read at the end of each period, with each output behind its measured delay. Each output has a state that follows vc through its trip points as vc moves inside the period: vc_high's state is set above V_hi and cleared below V_hi less the hysteresis, and vc_low's is set below V_lo less the hysteresis and cleared above V_lo. While track is high both trip points move out by track_v, from the start of the period whose track is high. vc is followed as straight stretches (the pump's steps, the precharge curve's steps and the detector's surplus charge, which is a jump at the reset), so each crossing keeps its time inside the period. An output takes a new state only once that state has held for longer than the transition's delay, so a crossing that is undone sooner never reaches the output.

The output rises at every even tap and falls at the next odd tap. Pulses that overlap are merged, because the merge tree cannot make two rising edges out of them. At lock this gives eight rising edges a period, and on the second harmonic four, which is what the logic's edge count sees.

## Gain calibration

`calibrate(params, f_ref)` runs the logic's gain calibration on one parameter set and returns the count, the code and whether it failed. vc starts at VDD when pre falls and gcal rises, and falls under C·dvc/dt = leak_a - I_cal(vc), where I_cal is the calibration sink at code 8 (`cal_sink_a`). The integration uses the loop's own steps of 0.5 ns at most within each reference period. vc_high falls the comparator's high_fall delay after vc crosses V_hi less the hysteresis, and vc_low rises the low_rise delay after vc crosses V_lo less the hysteresis (no delay for parameters without measured delays). The count is `calibration.count_cycles` of those two times on the reference edges, and the code is `calibration.gain_code` of the count. The time-outs are the logic's own. If vc_high has not fallen by the 250th edge (`calibration.FALL_CYCLES`) the result is (None, None, True), and a count that reaches the ladder's end (64 for N0 = 31) before vc_low rises gives (64, 15, True).

For a constant sink I_cal = Icp/16 and no leakage the count is 16·C·(V_hi - V_lo)/(Icp·T) within one, and `tests/test_model.py` checks that, that twice the sink halves the count, and that the code follows. The sequencer (`model/sequencer.py`) runs the same calibration through the loop model at wake-up and after every loss of lock. From vc = VDD the precharge holds vc there, and its count equals that of `calibrate()`. From a lower vc the precharge ends below VDD, once vc_high has been seen, so the crossings fall at other times against the reference edges and the count may differ by one (at tt, 35 or 36 at 62.5 MHz against `calibrate()`'s 35).

The calibration fields of `Params` are optional, so a parameter file without them still loads.

| Field | Unit | Meaning | Default |
|---|---|---|---|
| `cal_sink_a` | A, on the `icp_vc` grid | Calibration sink at code 8 with gcal high, positive when it pulls vc down | `icp_dn`/16 |
| `gain_ratio` | | 16 ratios of Icp at code g to Icp at code 8, measured at the window centre; 1 at code 8 and rising | `calibration.factor(g)`, 1.1^(g - 8) |

`icp_up` and `icp_dn` stay the pump currents at code 8. `model/nominal_tt.json` carries estimated values of both fields (the sink as 1/16 of the DN current and the design ratios), as its header says. With them and N0 = 31 the count at typical is 34 at 62.5 MHz (code 9) and 22 at 40 MHz (code 4).

## Precharge and comparator delays

The fields below come together: a `Params` holds all three or none. Without them `Loop.cycle` refuses a cycle with pre high (ParamsError), because an instant precharge to VDD would hide how long the logic's precharge must wait for vc_high, and the comparator switches without delay. The loop bench's lock-point parameters (`near_lock`, `tekmel/loop.py` `model_params`) and `model/estimate_nominal.py` carry none and never precharge. `check()` refuses a curve whose times do not start at 0 s and rise strictly, whose vc does not rise strictly, starts more than 10 mV from 0 V or ends outside V_hi to VDD, mismatched or non-finite points, and delays that are not exactly the four named, finite, and from 0 to 1 µs.

| Field | Unit | Meaning |
|---|---|---|
| `precharge_t_s` | s | Times of the precharge curve from pre's rise, from 0 and rising |
| `precharge_vc` | V | vc at those times on a precharge from 0 V, rising, ending within 1 mV of VDD |
| `comparator_delay_s` | s | `{"high_rise", "high_fall", "low_rise", "low_fall"}`: each output's crossing of VDD/2 less the time vc crossed the model's own trip point for that transition (V_hi, V_hi less the hysteresis, V_lo less the hysteresis, V_lo) |

While pre is high, `Params.precharged(vc, seconds)` gives vc after a precharge of that length from vc: the curve's time at vc (linear interpolation of time against vc) is advanced by the duration and the curve read there (linear interpolation of vc against time). A vc below the curve's first point starts at time 0. Beyond the last point vc approaches VDD as VDD - g·exp(-r·(t - t_n)), where g is the last point's gap to VDD and r the last segment's slope over g, so value and slope join, vc never passes VDD, and a long precharge reaches VDD as the switch's RC charge does. Holding the last value would leave vc short of VDD however long pre stays high. The loop takes the precharge in its steps of 0.5 ns, each from the vc that the last step left, which gives the same vc as one step of the whole duration.

Each comparator output is an inertial delay on its state: when the state changes at time t_c, the output takes it at t_c + d for that transition's delay d, unless the state changes back first. The output that the logic reads at a period's end is therefore the new state only when vc has been past the trip point for longer than d before that end (strictly longer), and a delay that takes the output change across a period boundary moves it by exactly one period. The outputs power up settled at the starting vc.

To build parameters for another corner from the typical ones, as a logic bench may, multiply `precharge_t_s` by a factor and the four delays by theirs: the curve is then vc_typ(t/k), the tail follows it (its rate comes from the last segment), and the check still holds. From the model bench at tt and slow, k = 1.56 matches the time at which vc reaches V_hi from 0 V (26.5 ns at tt, 41.3 ns at slow), and the delays scale by 1.25 (high_rise, high_fall, low_fall) and 1.22 (low_rise). The stretched tt curve then reads 0.220, 0.438, 0.642 and 0.821 V after 1 to 4 periods of 16 ns against slow's own 0.207, 0.416, 0.611 and 0.784 V, because slow's VDD is 1.14 V and its V_hi 0.531 V against 1.2 and 0.559 V.

| Corner | vc after 1, 2, 3, 4 periods of 16 ns from 0 V | vc_high rises after pre | vc_low falls after pre | high_rise | high_fall | low_rise | low_fall | Curve |
|---|---|---|---|---|---|---|---|---|
| tt | 0.343, 0.664, 0.921, 1.075 V | 42.1 ns | 31.7 ns | 15.66 ns | 43.10 ns | 47.99 ns | 13.44 ns | 150 points to 149 ns, 1.1990 V |
| slow | 0.207, 0.416, 0.611, 0.784 V | 60.8 ns | 45.3 ns | 19.53 ns | 53.69 ns | 58.33 ns | 16.79 ns | 225 points to 224 ns, 1.1390 V |

These come from the model bench on commit 1b16e45. The rise of vc_high and the fall of vc_low are taken on the precharge, where vc rises at about 10 mV/ns through the window, and the other two on the descent under the calibration sink, at about 0.3 mV/ns, which is why they are three times longer. In a trial vc moves at neither rate, so the delays there are an estimate.


## Interface

| Name | Use |
|---|---|
| `Params` | One corner's parameters, with `load`, `save` and a check on every field |
| `Params.icp(vc, code=8)` | UP and DN pump currents at a gain code |
| `Params.cal_sink(vc, code=8)` | Calibration sink current at a gain code |
| `Params.precharged(vc, seconds)`, `Params.precharge_time(vc)` | vc after a precharge of that length from vc, as above, and the curve's time at vc; ParamsError without a curve |
| `Params.comparator_delay(name)`, `Params.has_precharge()` | One transition's delay (0 without measured delays), and whether the precharge fields are there |
| `nominal()` | The typical-corner parameters in `model/nominal_tt.json`, for benches without a corner |
| `Loop(params, f_ref, vc0, phase0_s, seed)` | The loop. `phase0_s` shifts the edges already in the line at the start, and `seed` sets the comparator's power-up state inside its hysteresis |
| `Loop.cycle(pre, run, track, trim, gcal=0, gain=8)` | One reference period at a gain code, with the calibration sink on while gcal is high and the precharge curve while pre is high. Returns `vc`, `vc_high`, `vc_low`, `error_s` (t(tap 16) - t(next tap 0)), `out_rise_s` (relative to this period's tap 0 edge) and `delay_s` |
| `bandwidth_hz(beta, f_ref, lag)` | Exact 3 dB point of beta·L(z)/(z - 1 + beta·L(z)), with L = 1 when no lag is given |
| `peaking_db(beta, lag)` | Largest gain of the same transfer in dB, 0 without peaking and infinite for an unstable loop |
| `start_fit(params, band, f_ref, code=8, e0_s=-0.3e-9, cycles=40)` | The loop bench's start run in the model, fitted with `measure.fit_decay` over cycles 5 to 39. Returns the fit and the errors |
| `calibrate(params, f_ref)` | Count, code and failure of the gain calibration, as above |
| `loop_beta(params, band, f_ref, pump="mean", code=8)` | β = G·Icp·\|dD/dvc\|/C at the band's lock point, with Icp at the code |
| `step_response(params, band, f_ref, e0_s, cycles, code=8)` | Phase errors of a start e0 from lock at a gain code, armed as the loop bench arms the transistor loop |
| `step_error_pct(e_model, e_transistor, s_transistor)` | Agreement of the two step responses |
| `compare_with_transistor(params, band, f_ref, e, s, code=8)` | The model started from the transistor loop's first error at the transistor loop's code, then `step_error_pct` |
| `near_lock(..., cal_sink_a=None, gain_ratio=None)` | Parameters from the loop bench's own lock-point figures (band, delays near lock, Icp at code 8, C, lag), with an optional constant calibration sink and gain ratios |

`step_error_pct` compares each response about its own static error, because the static phase error has its own row. It is the larger of 100·|β_model/β_transistor - 1|, each β fitted over the cycles where |e - s| exceeds 20 ps, and the largest difference between the two over all cycles as a share of the transistor loop's first error.

## Model bench

`python3 -m tekmel.model_bench` measures one corner's blocks and then runs the model. Under `signoff` it reads `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and works in `$SIGNOFF_DIR`. Standalone it takes `--corner` and `--out`, and `--save` also writes the parameters to a file of your choice. `model/nominal_tt.json` is made that way at the typical corner.

| Deck | What it gives |
|---|---|
| `benches/model_line.sp`, one run a band | D_b(vc) on a running line driven by the VIC, with a copy of the combiner's tap loads and the disarmed detector on tap 0 and tap 16. vc takes three levels (0.50, 0.39 and 0.28·VDD), three edges a level, on a reference that is low for 60 % of its period. In band 3 the same run steps vc by 10 mV at 62.5 MHz for the bias path's shares, taken against the edges just before the step |
| `benches/model_line.sp`, run `line_top` | The delay at VDD in band 3 and then band 1, four and five edges |
| `benches/model_bias.sp` | vbn and vbp against vc in every band (DC). Each band's levels are joined by interpolating the log of the delay against vbn - vbp, which keeps the slope through the knee and near VDD. Bands 0 and 2 have no VDD level of their own and take the VDD levels of bands 3 and 1 above their own levels, placed on their own sweep by vbn - vbp |
| `benches/model_pump.sp` | Icp_up, Icp_dn and the calibration sink (gcal high, code 8) against vc, each pump fed by its own VIC (DC) |
| `benches/model_gain.sp` | Icp at the window centre at each of the 16 codes over Icp at code 8 (DC) |
| `benches/model_node.sp` | Leakage of vc in the idle core (DC) and the capacitance on vc (a 1 MHz small-signal run) |
| `benches/model_pfd.sp` | One detector and pump, edge pairs -200 to +200 ps apart in turn: the UP less DN gate width at each error and the widths at zero error, taken as the reset pulse |
| `benches/model_window.sp` | Trip points, hysteresis and the track widening, with slow ramps |
| `benches/model_precharge.sp` | The precharge curve and the comparator's delays. The path of `benches/cal.sp` (bias, VIC, pump with its precharge switch and calibration sink, both loop capacitors read from `cells/tekmel_core.spice` as `loop.loop_capacitor()` reads them, window comparator, the same wiring loads) in band 3 at code 8 with the PFD held reset. vc starts at 0 V (held only for the operating point), pre rises at 2 ns through the logic's drive for 300 ns, then pre falls, gcal rises and vc falls until vc_low rises, about 2.5 µs at slow. The curve is read on a 1 ns grid from pre's crossing of VDD/2 until vc is within 1 mV of VDD. Each delay is the output's crossing of VDD/2 less vc's crossing of the model's trip point (from `model_window.sp`), so they are computed once both runs are done. A missing crossing, a negative delay, a vc that is not near 0 V when pre rises, or a precharge that ends more than 20 mV short of VDD stops the bench. 13 s of CPU at a 1 ns step cap |

Each deck reads a small `.inc` file that the script writes into the deck's run folder, so you can rerun it there with `ngspice -b`. The line deck's tap loads are copied into that file from the combiner among the leaves (the drawn one under sign-off). Each tap gets its buffer's two stages, every capacitor on their nets with its far end taken as ground, and the gates that the buffer's output drives, with their other terminals on their bulk rail. The latches and the merge tree are left out, so the copy follows the combiner's sizes and costs a small part of its simulation time. The DC decks find their operating points by source stepping alone, because both kinds of gmin stepping fail on the VIC and pump at the window centre after about 30 s, and a gain bit's jump in the gain sweep needs a new operating point each time. A DC deck that fails that way is run once more with gmin stepping, and a transient that stops on a time step too small is run once more with gear integration. The line and detector transients use the KLU solver. Every run is a transistor simulation of the corner, with nothing kept from an earlier run. A failed measure, an edge lost in the line, a zero calibration sink or a delay that rises with vc stops the bench with a non-zero exit. At most two simulator processes run side by side, and the bench prints `cpu_minutes` as it ends.

With the other measured parameters the bench prints precharge_1x16ns_v to precharge_4x16ns_v (the curve's vc after 1 to 4 periods of 16 ns from 0 V), high_rise_after_pre_ns (the model's vc_high rise after pre from 0 V, the curve's time at V_hi plus high_rise) and high_rise_ns, high_fall_ns, low_rise_ns and low_fall_ns. The precharge run also prints its own vc at those four times and the times after pre at which vc_high rose and vc_low fell.

The model part then prints the rows below.

| Figure | Meaning |
|---|---|
| `lock_time_us` | Worst lock time from wake-up over 200 fixed-seed starts, band search included. A start that never locks counts as 1,200 reference periods |
| `false_locks` | Starts that do not end locked on the fundamental: harmonic locks, calibration failures and starts that never lock (each also printed alone) |
| `bw_min_mhz`, `bw_max_mhz` | Exact 3 dB points over references from 40 to 62.5 MHz and every band whose lock point lies inside the tracking window, with the bias-path lag. β = G·Icp·\|dD/dvc\|/C, with G the detector's small-signal gain (the width slope across the errors either side of zero). The smaller pump side gives the minimum and the larger the maximum |
| `peaking_db` | Largest gain of the closed-loop transfer with the measured lag over the same references, bands and both pump sides. The plan holds it to 0.5 dB |
| `fit_residual_ps` | rms residual of the loop bench's fit (e_n = s + A·(1 - β)^n over cycles 5 to 39) of a -0.3 ns start run in the model with the measured lag, at 62.5 and 40 MHz in every band that holds the reference inside the window, the worse of all. The plan holds it to 1 ps |

The two lag figures replace a fixed share for the first edge. A sampled loop whose correction reaches a share s on the first edge and 1 - (1 - s)^k by edge k has no peaking at s ≥ 0.5 up to β = 0.34, and 0.07, 0.34, 0.61 and 1.1 dB at s = 0.36 for β = 0.25, 0.30, 0.34 and 0.41. Peaking alone misses what a slow bias path does to the lock rule. At β = 0.19 and s = 0.36 there is no peaking, yet the start leaves 4.4 ps rms around the fit and a false static error of 3.1 ps. `tests/test_lag_figures.py` checks these answers.

The bandwidth rows take β at the code that `calibrate()` picks for each reference, so they show the spread that remains after calibration. The bench also prints the calibration's count and code at 62.5 MHz (`cal_count_high`, `cal_code_high`) and at 40 MHz (`cal_count_low`, `cal_code_low`). `--uncalibrated` models every reference at code 8 instead, for comparison.

The starts run the control logic's rules in Python (`model/sequencer.py`): a 40-cycle bias wait, the gain calibration, trials from band 3 down with a 4-cycle precharge, the vc_low, vc_high and time-out rules, lock after 32 cycles inside the window with an edge count of 16 ± 1 in 16 cycles, and the loss rules with the two-cycle gate wait followed by a new calibration. Each start locks at the code that its calibration picked. They include exactly 40 and 62.5 MHz with both thresholds moved by -10, 0 and +10 mV in every combination, a period 5 ps above each band's slow edge (D_b(V_lo)) with V_lo moved the same three ways, and random references for the rest. Each start draws its vc, its line phase and the divider's state from a fixed seed, and a locked start is held for 200 periods.

You can rerun the model part alone on saved parameters with `--params FILE`.
