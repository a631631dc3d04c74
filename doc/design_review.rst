Design review
=============

The architecture was reviewed before design work by reviewers who had no part in it. Each row
gives the failing case they showed, its severity, the fix, and the test or run that covers it.
A cover that has not run, or whose figure misses, stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Cover
   * - R1
     - At lock the divided fabric clock runs at exactly the reference rate, so a plain edge
       count sampled by the reference reads zero and lock never asserts.
     - Serious
     - A 4-bit Gray counter on fmon/8, sampled every reference cycle, must advance 16 ± 1 in
       16 cycles (8 at the second harmonic).
     - Logic bench (``tekmel/logic_bench.py``) cases ``exact_lock`` and ``second_harmonic``.
   * - R2
     - At the slow corner a 1 ns start still leaves 5 to 15 ps of error at cycle 30, which
       biases the static phase error and inflates the jitter.
     - Serious
     - Start 0.3 ns off, fit e_n = s + A(1 - β)^n, report |s|, require the cycle-30 tail
       under 1 ps and remove the tail before the jitter spread.
     - ``tests/test_measure.py`` (fit on synthetic sequences), loop bench at tt now, at slow
       and fast in sign-off.
   * - R3
     - The point-wise agreement figure passes a model whose bandwidth is 1.45 times the
       transistors'.
     - Serious
     - The agreement figure also takes 100·|β_model/β_transistor - 1|.
     - ``tests/test_measure.py`` and ``tests/test_loop.py`` (β ratio 1.3 fails, 1.1 passes),
       and step_error_pct of the loop bench, which runs the model from its own lock-point
       figures.
   * - R4
     - With 1 % cell sigma one sample in twenty exceeds 60 ps of mismatch jitter.
     - Serious
     - Cell delay sigma at most 0.5 % and combiner input sigma Vt at most 2 mV, sized from the
       kit's mismatch coefficients.
     - The mismatch bench, 20 samples at tt in sign-off. The row is missed (see M1).
   * - R5
     - Just above a band's slow edge, lock toggles for ever between band 3 and the right band.
     - Serious
     - A loss through vc_low resumes at the next slower band; only vc_high or a wrong count
       restarts at band 3.
     - Logic bench cases ``band_edge`` and ``loss_window``, and the model bench's starts at
       that period.
   * - R6
     - Comparator offset and hysteresis move the trip points outside the range figures, so an
       in-range reference can fail calibration.
     - Serious
     - Range figures at the worst trip points, a 64-cycle time-out, and cal_fail for any band
       still above V_hi at the time-out.
     - The range bench (``tekmel/range_bench.py``) at the worst trip points, and the model
       bench's starts with thresholds moved by ±10 mV.
   * - R7
     - A threshold-based VIC law drifts with temperature, so a part locked cold loses lock hot.
     - Serious
     - I_u = I_f + (vc - V0)/R_u forced by op-amps, V0 and I_f from an rppd ladder on VDD,
       track widens the thresholds after lock, fclk stays gated until lock.
     - ``benches/vic.sp`` prints G_u·R_u. At slow_bcs, fast_wcs and fast_hot
       (``doc/crossings.md``) the unit branch reads 0.975 to 0.992, but through the code 8 Icp
       copy it reads 1.051 to 1.102 at V_hi, missed. ``benches/vic_line.sp`` holds band overlap
       and start ratios at the same three crossings. Both benches failed to give a result at
       slow_cold (pending row ``crossings``).
   * - R8
     - Finite gm in a degenerated VIC moves the bandwidth by tens of percent.
     - Minor
     - Op-amp-forced VIC, G_u within 5 % of 1/R_u.
     - ``benches/vic.sp`` prints G_u·R_u at the window ends.
   * - R9
     - The combiner lacked tap 16, so latch 7 could not be reset.
     - Minor
     - Combiner ports tap[16:0], tap 16 loaded like the others.
     - ``cells/combiner.spice`` and the loop bench's eight rising edges a cycle.
   * - R10
     - Switch charge and leakage were missing from the static phase error budget.
     - Minor
     - Icp at least 10 µA at V_lo, net switch charge at most 20 aC, leakage at most 0.5 nA.
     - ``benches/cp.sp`` and spe_ps of the loop bench.
   * - R11
     - A forced slow band at 62.5 MHz pumps against VDD for ever without cal_fail.
     - Minor
     - The V_hi time-out applies to every band.
     - Logic bench case ``forced_high``.
   * - R12
     - A 32-cycle bias wait left 12 ns of margin at 62.5 MHz.
     - Minor
     - 40 cycles of bias wait.
     - ``benches/bias.sp`` prints the settling time, and every logic bench case checks the
       40-cycle wait.
   * - S1
     - After loss of lock at 400 MHz, the precharge speeds the line up towards 900 MHz while
       fclk_en is still set, so the fabric sees a clock far above 500 MHz.
     - Serious
     - On loss of lock, clear fclk_en first and wait two reference cycles before trim or pre
       changes.
     - Logic bench cases ``loss_count``, ``loss_window`` and ``disable_locked``, and a check
       in every case. The planted fault ``tests/faults/logic_gate_wait.patch`` shortens the
       wait to one cycle and the bench catches it.
   * - S2
     - At the slow corner a 110 MHz reference settles on two periods inside band 3's window, so
       neither comparator trips and the trial never ends without cal_fail.
     - Serious
     - Raise cal_fail when a trial has not locked within 128 cycles, whatever the window shows,
       and when a forced band shows vc_low.
     - Logic bench cases ``too_fast``, ``second_harmonic`` and ``forced_low``.
   * - S3
     - Mismatch jitter is worse at 40 MHz, where a cell delay is 1.5625 ns, but the mismatch
       bench runs only at 62.5 MHz.
     - Serious
     - Run the mismatch bench at 40 and 62.5 MHz in the band that the search selects and print
       the worst; set the cell and path sigma budgets from the 40 MHz case.
     - The mismatch bench at 40 and 62.5 MHz in sign-off; 40 MHz reads the worse in every
       sample run (pending rows ``jitter_mismatch`` and ``mismatch_40mhz``).

The first transistor loop rang instead of locking. Its netlists were read, and the path from vc
to the delay was simulated on a running line. The plan was then changed and reviewed once more.
Rows F1 to F8 are the faults found in the first-cut circuits, rows B1 to B6 those found in the
changed plan, and the rows that follow them record changes to the plan made in the design.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Cover
   * - F1
     - After a 10 mV step of vc on a running line at tt, 62.5 MHz, band 2, the delay change
       reaches 7, 36, 57 and 71 % of its final value on the first four edges, about 47 ns of
       lag, and the loop rings.
     - Serious
     - The bias path's budgets: 4 ns in all, first edge at least 75 %, second at least 97 %.
     - ``tekmel/bias_path.py`` at tt, slow and fast (it read 5.3, 33.9, 58.3 and 74.1 % on
       the first cut at tt), the same deck inside the loop bench at each corner (the kept design
       carries 69.1 and 98.7 % on the first two edges at tt, 45.4 and 102.6 % at slow, 77.0
       and 100.2 % at fast), and lock at every corner in sign-off.
   * - F2
     - Gate resistors give each cell's kick a memory of about 21 ns, the trailing reference
       edge crosses the line 3.6 ns faster than the leading one, and at low current the pulse
       dies.
     - Serious
     - No gate resistors. The bias lines are made stiff or the cells are steered.
     - The bias-path bench's tap-pair spread, and the range bench on a running line, which
       fails when a pulse dies.
   * - F3
     - The Miller capacitor of the VIC's op-amp to the R_u node puts a doublet near 6 MHz,
       and I_u overshoots by 63 %.
     - Serious
     - Tails of tens of µA and compensation with no doublet, so a small step settles in 2 ns.
     - ``benches/vic.sp`` step response and the bias-path bench.
   * - F4
     - The sum diode drives the gates of every band leg, used or not.
     - Serious
     - The legs are switched at their gates, so the sum diode drives only the leg in use.
     - The bias-path bench in the band of the lock point, the range bench in every band.
   * - F5
     - The cell's switching NMOS has about 5.4 mV of sigma Vt, about 1 % of a cell delay, so
       the period sigma is 12 to 13 ps against 11.
     - Serious
     - Cell delay sigma at most 0.4 % at 40 MHz with the switching pair included.
     - The cell Monte Carlo deck and the mismatch bench at 40 and 62.5 MHz. The cell misses
       the budget (M1).
   * - F6
     - Range and β figures were taken on a single edge through a quiet line, 6.8 % faster than
       a running line.
     - Serious
     - Every delay is timed on an edge after a warm-up, with the pump's own current.
     - The range bench, the model bench, and the loop bench's band choice.
   * - F7
     - The kick pattern alone spreads the eight tap-pair delays by 12.6 ps with perfect
       matching.
     - Serious
     - As F2.
     - The bias-path bench's tap-pair spread (15.6 ps on the first cut at tt).
   * - F8
     - The loop bench chose its band from first edges, measured jitter with a 20 ps step and
       read a failed delay measure as a missing band.
     - Serious
     - Running-line delays, a 20 ps maximum step over the whole loop transient, and a failed
       measure fails the bench. At tt the 20 ps step read spe_ps and dj_pp_ps within 0.2 ps of
       a 10 ps step, and every cycle's error within 0.63 ps.
     - ``tests/test_loop.py`` (a failed delay measure raises) and the loop deck's step.
   * - B1
     - With 2 pF and β = 0.18 at slow, Icp at V_lo is 6.1 µA against 10 µA.
     - Serious
     - C = 3 pF and the higher floor current of B5, about 12 µA.
     - ``benches/cp.sp`` Icp at V_lo at every corner, and spe_ps.
   * - B2
     - One bias line's pole took the whole lag budget, and a vbn mirrored from vbp doubles it.
     - Serious
     - VIC 1 ns, each line 2.5 ns, the two lines driven side by side.
     - The bias-path bench's first-edge share.
   * - B3
     - Steered cells still leave saturation once a cycle, so steering reduces the kick but does
       not remove it.
     - Minor
     - Both ways are measured on the same bench.
     - ``doc/attempts/bias_path_stiff.md`` and ``doc/attempts/bias_path_steered.md``.
   * - B4
     - The blocks table kept the 0.5 % and 2 mV mismatch budget, which passes all twenty samples
       only 11 % of the time.
     - Serious
     - Cell sigma 0.4 % and rising-path sigma 4 ps.
     - The mismatch bench in sign-off. The row is missed (M1).
   * - B5
     - The first-cut floor current and the I^-1.3 law break start_max_delay at slow (2.27
       periods, band ratio 2.01).
     - Serious
     - I_f about 1.4·(V_hi - V0)/R_u.
     - The range bench at every corner.
   * - B6
     - A 4 ns lag lifts the bandwidth at β = 0.45 and 40 MHz to 4.28 MHz.
     - Minor
     - β at most 0.27 at 62.5 MHz, spread ±18 %.
     - The model bench's bw_max_mhz.
   * - D1
     - The window levels of the plan (V0, V_lo and V_hi) left the PMOS-input op-amps without
       common-mode range at 1.14 V.
     - Serious
     - V0 = 0.25·VDD, V_lo = 0.32·VDD and V_hi = 0.46·VDD, each moved out by 40 mV while track
       is high.
     - ``benches/window.sp`` and the range bench, which take the trip points as measured.
   * - D2
     - The first cut put a 30 kΩ rppd in front of every starving gate against the bias-line
       kicks, a change to the plan made in the design. It cut the spread of the eight periods
       from 82 to 17.5 ps but added the lag of F1 and F2.
     - Serious
     - The gate resistors are removed. The first-cut cell sits straight on the stiff-line
       VIC's two side-by-side drivers with 80 pF and 48 pF of decoupling
       (``doc/attempts/bias_path_driven.md``), which carry 69.1 and 98.7 % of a vc step on
       the first two edges at tt. The first-edge and spread budgets are still missed.
     - ``doc/attempts/bias_path_stiff.md``, ``doc/attempts/bias_path_steered.md``,
       ``doc/attempts/bias_path_driven.md`` and ``doc/attempts/lock_typical.md`` (attempt 17,
       locked at tt), ``doc/attempts/lock_corners.md`` (attempt 4, locked at tt, slow and fast), and the loop bench in sign-off.
   * - D3
     - Without gate resistors the reference pulse dies on a running line near the period. The
       combiner's set NAND and reset NOR switch only on the leading edge, so that edge is
       slower at every even tap and the high phase shrinks by about 0.37 ns for each ns of
       line delay.
     - Serious
     - Every tap drives only an inverter pair in the combiner, whose output swings on both
       edges, so a tap's two edges see the same load (L7). Slow band 0 with a 40 % high
       phase still narrows by 0.28 ns a ns in the cell itself.
     - The loop bench's delay points, which fail the bench when a pulse dies, the range
       bench's pulse_min_pct, and ``benches/pulse.sp``.

Review of the locked loop
-------------------------

The first locked design was read and measured at tt, slow and fast (a clean-clone sign-off
run, the loop bench's own lock-point runs, the block benches at the crossings and the
netlists). The plan was then changed, and the changed plan was reviewed once more by reading
and arithmetic. Rows L1 to L8 are the findings on the design, C1 to C5 those on the changed
plan.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Cover
   * - L1
     - The detector's gain near zero is 1.44 at tt and the VIC was sized without it. β is
       0.23, 0.33 and 0.50 at slow, tt and fast at 62.5 MHz, twice that at 40 MHz, and the
       bandwidth reaches 8.3 MHz against 4.
     - Serious
     - A detector with a gain of 1.0 ± 0.05, flat within ±10 % over ±200 ps, and a gain
       calibration at wake-up that sets a 4-bit code on the pump current from the loop's own
       pump, capacitor and window.
     - ``benches/pfd.sp`` at tt, slow and fast (slow_cold, fast_hot and fast_wcs on a
       shortened copy of its deck, slow_bcs not run), the model bench's bandwidth rows at
       three corners in sign-off, the loop bench's beta_small, gain_code, cal_count and
       cal_count_model, and the logic bench's calibration cases.
   * - L2
     - The clean-clone run took 68 minutes and 403 CPU-minutes with three benches, and the
       whole specification would need about 1,000 CPU-minutes.
     - Serious
     - A share of CPU-minutes for each bench, decks that hold only the blocks a figure needs,
       and runs that stop at the count their figure needs.
     - Every bench prints cpu_minutes, and the README's table gives them from the last
       clean-clone run with its time.
   * - L3
     - The output buffer's enable flops have no reset and are clocked only by ck, so fclk can
       stay high when ck stops high, and at power-up.
     - Serious
     - The flops start cleared and clear without ck while bias_en is low or pre is high.
     - ``benches/outbuf.sp`` cases with ck stopped high before a precharge and at power-up.
   * - L4
     - The combiner's set gate inputs have about 2.1 mV of threshold sigma against 1 mV, so
       the mismatch row passes in only about 40 % of sample sets at 40 MHz.
     - Serious
     - About four times the gate area on the tap inputs with equal tap loads.
     - The mismatch bench at 40 MHz with the line's own tap edges.
   * - L5
     - The bias-line drivers were never checked for stability with their final decoupling,
       the cell current overshoots a small vc step by 45 to 51 % at fast_wcs, and three
       crossing runs fail.
     - Serious
     - A driver bench at three corners and the four crossings with at least 45° of margin.
     - ``benches/driver.sp`` and ``doc/crossings.md``.
   * - L6
     - The core's floorplan sketch leaves out the decoupling capacitors, 0.085 mm² against
       0.019 mm², so the bias lines' wire loads are too small.
     - Moderate
     - A floorplan sketch with the decoupling and the loop capacitor to scale.
     - The floorplan comment of ``cells/tekmel_core.spice`` and the area in the README.
   * - L7
     - The line narrows the reference pulse by about 0.37 ns for each ns of delay, and at
       41 MHz in band 1 at V_lo the pulse never reaches tap 16.
     - Serious
     - The pulse width changes by at most 0.1 ns per ns of delay in either polarity.
     - The range bench's pulse_min_pct at three corners, and ``benches/pulse.sp``.
   * - L8
     - The loop rows were shown at 62.5 MHz only.
     - Serious
     - Every loop row holds over the whole reference range.
     - A recorded run of the loop bench at 40 MHz at typical (``make loop-40mhz``), in the
       README: locked, spe_ps 0.41 ps and dj_pp_ps 33.3 ps on the re-tuned detector.
   * - C1
     - Stacked worst case, the calibrated β at slow and 62.5 MHz falls to 0.175, under the
       lock rule's 0.173 with any residual.
     - Serious
     - Detector gain 1.0 ± 0.05 and 10 % code steps. β was aimed at 0.245 and is now aimed
       at 0.19, because the fast corner's bandwidth reached 4.67 MHz at 0.245. The small-signal
       β at slow is then 0.165, under 0.173, while the transistor loop locks at slow with a
       fitted β of 0.22 and spe_ps 6.35 ps, and the model's 200 starts at slow all lock.
     - The model bench's bandwidth rows and lock_corners, and the loop bench's beta_small.
   * - C2
     - The model and the transistors could pick codes a step apart, which alone moves
       step_error_pct by 10 to 20 %.
     - Serious
     - The model's comparison runs at the transistor loop's code, and both counts are
       printed.
     - The loop bench's gain_code, cal_count and cal_count_model.
   * - C3
     - At fast and 40 MHz the count falls under the ladder's lowest factor, so an in-range
       reference raised cal_fail.
     - Serious
     - A ladder sized from the worst-case count, cal_fail only half a step past an end, and
       the loop capacitor sized for 10 µA at V_lo after calibration at 40 MHz.
     - ``model/calibration.py`` with ``tests/test_calibration.py``, the logic bench's
       calibration cases and ``benches/vic.sp``.
   * - C4
     - A reference that moves from 62.5 to 40 MHz keeps a code 1.56 times too high.
     - Serious
     - Calibrate again at every restart after a loss of lock.
     - The logic bench's case that steps the reference from 62.5 to 40 MHz while locked.
   * - C5
     - One 1 MHz ripple period costs more than a loop run, and twice that with a separate
       baseline.
     - Moderate
     - One ripple period from a settled preset, with the baseline from the cycles before it.
     - The ripple bench (``make ripple``), 224.5 ps added at tt, missed (stretch).
   * - M1
     - Six mismatch samples read 60.9 to 109.9 ps at 40 MHz in band 1. The starving NMOS runs
       at gm/ID about 12, not 25, with 0.8 % of current σ, and the 2u/0.26u switching NMOS
       moves the next crossing by about 14 ps through its threshold.
     - Serious
     - Each device's share taken from a Monte Carlo of the kit's mismatch models at the
       cell's operating point; the switching pair and the starving devices re-sized (N1, N2).
     - The mismatch bench in ``signoff/tekmel.toml`` with the row's 20 samples at tt, and the cell Monte Carlo deck. The row stays open with its attempts in ``doc/attempts/jitter_mismatch.md``.
   * - M2
     - The VIC's current noise on vbn and vbp sets 15.7 of the 16.7 ps of random jitter.
     - Serious
     - The VIC's noise-setting branches scaled about five times in current at the same poles,
       with longer mirror devices, against a budget of 7 ps for the VIC.
     - The noise bench's figure for each source (``rj_vic_ps``), and attempt 2 in ``doc/attempts/random_jitter.md``.
   * - M3
     - The noise bench typed in the gain code, the detector gain and the reset pulse from other
       runs, so a changed capacitor or detector left its figure unmoved.
     - Serious
     - The noise bench calibrates and measures the detector at its own corner.
     - The noise bench's printed cal_count, gain_code, detector_gain and reset_pulse_ps, and ``tests/test_noise_bench.py``.
   * - M4
     - A loop that never corrects fits a constant with A = 0 and read locked.
     - Serious
     - locked also needs the fitted decay to carry at least two thirds of the first error with
       its sign, and |s| under a tenth of it.
     - ``tests/test_loop.py`` (a constant error reads locked 0, a decay of the wrong sign reads 0, A at 0.66 and 0.67 of the first error), and the loop bench's start_removed.
   * - M5
     - A forced gain written during a calibration scaled the sink at once and ended in
       cal_fail. A disable or restart in the gate wait's last cycle was half applied.
     - Serious
     - The code stays at the calibration code while gcal is high, and the gate wait's next
       state is chosen after the register overrides.
     - Logic bench cases ``gain_during_calibration``, ``disable_gate_wait`` and ``restart_gate_wait`` (each in both cycles of the gate wait).
   * - M6
     - The model's sequencer tested vc_low before the lock count, lost lock on a sliding
       count and failed on vc_high at any cycle from 64. Its typical parameters were the
       first estimate.
     - Serious
     - The model's sequencer copies the RTL's rules cycle for cycle, and the typical parameters
       come from the model bench at tt.
     - ``tests/test_sequencer.py``, the logic bench's case ``model_sequencer`` (RTL against the model's sequencer for 30,000 cycles), ``tests/test_calibration.py``, and ``model/nominal_tt.json`` from the model bench at tt.
   * - M7
     - 20 mV of 1 MHz ripple added 224.5 ps of jitter, about 0.9 % of delay for each % of VDD.
     - Serious
     - A share of the loop capacitor returned to vdd, so that vc follows VDD above the loop
       bandwidth (N4).
     - Not built yet: the supply bench and the share of the loop capacitor returned to vdd. The ripple row stays in ``signoff/pending``.
   * - M8
     - The fixed first-edge share of 75 % failed at slow (36.3 %) while the loop there fitted
       within 0.59 ps.
     - Moderate
     - The lag is judged in the model with the measured lag and the calibrated codes, by
       peaking_db and fit_residual_ps.
     - The model bench's peaking_db and fit_residual_ps, and ``tests/test_lag_figures.py``.
   * - M9
     - The datasheet gave jitter_mismatch and the ripple row as not measured while figures
       existed, and left out the 40 MHz jitter, the conditions and the area.
     - Moderate
     - Every row shows its last recorded figure, run and verdict, with its conditions.
     - Not mended yet. The project row ``datasheet`` in ``signoff/pending``.
   * - M10
     - The loop at 40 MHz at fast read 41.9 ps of deterministic jitter against 35.
     - Serious
     - The line's pattern without mismatch held to 25 ps at 40 MHz at every corner, and the
       40 MHz loop recorded at tt, slow and fast.
     - The loop bench at 40 MHz at tt, slow and fast, recorded in the README, and the mismatch bench's pattern without mismatch. The project row ``loop_40mhz`` in ``signoff/pending`` while any misses.
   * - N1
     - The matching fix started from gm/ID 25 for the starving NMOS, so the planned sizes left
       a period σ of about 19 ps against 11.
     - Serious
     - Each device's share from the kit's Monte Carlo, about ten times the switching pair's
       gate area and four times the starving devices' at gm/ID 6 to 8.
     - As M1.
   * - N2
     - The mismatch budget gave the whole 60 ps to the random part, although each sample also
       reads the kick pattern.
     - Serious
     - Pattern at most 25 ps and period σ at most 7.5 ps at 40 MHz.
     - The mismatch bench, which prints each sample's figure and the pattern without mismatch (sample 0).
   * - N3
     - At slow, β = 0.19 and a first-edge share of 0.36 show no peaking, yet the loop bench's
       fit of a 0.3 ns start leaves 4.4 ps rms.
     - Serious
     - fit_residual_ps of the model's 0.3 ns start at the 62.5 and 40 MHz codes, held to
       1 ps, and no bias-line filter.
     - The model bench's fit_residual_ps at the 62.5 and 40 MHz codes at every corner.
   * - N4
     - An additive supply term from the ladder shrinks the in-window current ratio to 1.04 and
       opens gaps between bands.
     - Serious
     - vc follows VDD through a share of the loop capacitor returned to vdd.
     - Not built yet: the supply bench and the range bench with the split loop capacitor.
   * - N5
     - Forcing band 2 while locked in band 3 at 62.5 MHz put about 21 ns of delay on the
       spine with fclk enabled.
     - Serious
     - Every write that changes band, code, enable or restart while fclk_en is high goes
       through the loss sequence.
     - Logic bench cases ``band_locked``, ``gain_locked``, ``restart_locked`` and ``disable_locked``, and the bench's every-cycle check that trim, gain, pre, gcal and bias_en hold while fclk_en is high and for two cycles after it falls.
   * - N6
     - Halving the VIC's 15.7 ps leaves 7.85 ps against its 7, and the op-amps' share was left
       out.
     - Minor
     - About five times the current, the op-amps' transconductors included.
     - The noise bench's VIC figure, 6.05 ps at tt against 7.
   * - N7
     - A larger starving NMOS can rail the vbn driver at vc = VDD, and the master's shortfall
       then moves V0 through R_D and the shared vref.
     - Minor
     - Each line driver takes its reference from its own VDD/2 divider, apart from the ladder that sets V0.
     - ``benches/vic.sp`` prints V0's rise and each driver's error at vc = VDD in every band. At slow in band 3 with a 6u/6u master V0 held 0.285 V, against 0.302 to 0.416 V on the shared reference.
   * - N8
     - The ripple bench was counted both inside and outside CI's time.
     - Minor
     - The ripple bench is a make target whose result is recorded.
     - The Bench cost table of the README, and ``make ripple``.
   * - N9
     - From vc = 0 V at slow, vc_high arrives after the four-cycle precharge and the count ends in cal_fail.
     - Serious
     - Precharge until the synchronised vc_high is seen, 4 to 32 cycles.
     - ``make wake``, logic and model benches.
