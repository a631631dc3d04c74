Design review
=============

The architecture was reviewed before design work by reviewers who had no part in it. Each row
gives the failing case they showed, its severity, the fix, and the test or run that covers it.
A cover marked *planned* does not exist yet, and its part stands in ``signoff/pending``.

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
     - Planned: logic bench cases at exact lock and at the second harmonic.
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
     - ``tests/test_measure.py`` (β ratio 1.3 fails, 1.1 passes). The model comparison in the
       loop bench is planned.
   * - R4
     - With 1 % cell sigma one sample in twenty exceeds 60 ps of mismatch jitter.
     - Serious
     - Cell delay sigma at most 0.5 % and combiner input sigma Vt at most 2 mV, sized from the
       kit's mismatch coefficients.
     - Pelgrom figures beside the devices. Planned: the mismatch bench.
   * - R5
     - Just above a band's slow edge, lock toggles for ever between band 3 and the right band.
     - Serious
     - A loss through vc_low resumes at the next slower band; only vc_high or a wrong count
       restarts at band 3.
     - Planned: a logic bench case and model starts at that period.
   * - R6
     - Comparator offset and hysteresis move the trip points outside the range figures, so an
       in-range reference can fail calibration.
     - Serious
     - Range figures at the worst trip points, a 64-cycle time-out, and cal_fail for any band
       still above V_hi at the time-out.
     - Planned: the range bench and model starts with thresholds moved by ±10 mV.
   * - R7
     - A threshold-based VIC law drifts with temperature, so a part locked cold loses lock hot.
     - Serious
     - I_u = I_f + (vc - V0)/R_u forced by op-amps, V0 and I_f from an rppd ladder on VDD,
       track widens the thresholds after lock, fclk stays gated until lock.
     - ``benches/vic.sp`` prints G_u·R_u. Planned: the range bench at the corner crossings.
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
     - Planned: a logic bench case.
   * - R12
     - A 32-cycle bias wait left 12 ns of margin at 62.5 MHz.
     - Minor
     - 40 cycles of bias wait.
     - ``benches/bias.sp`` prints the settling time. The logic's wait is planned.
   * - S1
     - After loss of lock at 400 MHz, the precharge speeds the line up towards 900 MHz while
       fclk_en is still set, so the fabric sees a clock far above 500 MHz.
     - Serious
     - On loss of lock, clear fclk_en first and wait two reference cycles before trim or pre
       changes.
     - Planned: a logic bench case that checks this order (pending row
       ``logic_fclk_gate_order``).
   * - S2
     - At the slow corner a 110 MHz reference settles on two periods inside band 3's window, so
       neither comparator trips and the trial never ends without cal_fail.
     - Serious
     - Raise cal_fail when a trial has not locked within 128 cycles, whatever the window shows,
       and when a forced band shows vc_low.
     - Planned: logic bench cases at the harmonic and with a fast reference (pending row
       ``logic_trial_timeout``).
   * - S3
     - Mismatch jitter is worse at 40 MHz, where a cell delay is 1.5625 ns, but the mismatch
       bench runs only at 62.5 MHz.
     - Serious
     - Run the mismatch bench at 40 and 62.5 MHz in the band that the search selects and print
       the worst; set the cell and path sigma budgets from the 40 MHz case.
     - Planned: the mismatch bench (pending row ``mismatch_40mhz``).
