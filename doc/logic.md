# Control logic

The control logic, `tekmel_ctrl` in `rtl/tekmel_ctrl.sv`, wakes the loop up, calibrates the loop gain, searches the four bands, decides lock and loss of lock, and gates the fabric clock. It is clocked by the reference. Every analog control leaves it from a flop, so no control glitches when the sequencer changes state.

## Ports

| Port | Direction | Function |
|---|---|---|
| ref_clk | in | Reference clock, 40 to 62.5 MHz |
| rst_n | in | Asynchronous reset, released through two ref_clk flops |
| fmon | in | Ungated fabric clock, used only by the divider |
| vc_high, vc_low | in | Window comparator outputs, asynchronous, each synchronised by two flops |
| reg_addr[2:0], reg_wdata[7:0], reg_wr | in | Register writes, synchronous to ref_clk |
| reg_rdata[7:0] | out | Register read data, registered one cycle after reg_addr |
| bias_en | out | Bias enable |
| pre | out | Precharge of vc to VDD |
| run | out | PFD enable, whose rise arms the shot pulse |
| track | out | Widens the comparator thresholds after lock |
| fclk_en | out | Gate of the fabric clock |
| trim[1:0] | out | Band, 3 the fastest |
| gcal | out | Calibration sink on, pulling vc down at Icp/16 |
| gain[3:0] | out | Gain code of the pump current, Icp(g) = Icp(8)·1.1^(g - 8) |
| lock, cal_fail | out | Status |

## Sequence

After reset the sequencer raises bias_en and waits 40 cycles for the bias to settle. It then calibrates the loop gain (below) and starts a trial in band 3, or in the forced band when the force bit is set. A trial precharges vc towards VDD and then raises run, so the PFD sees the feedback edge first. The loop lengthens the delay from its minimum towards one reference period.

Every precharge, the calibration's included, holds pre for at least 4 cycles and until the synchronised vc_high shows vc above V_hi. The precharge switch needs more than 4 cycles at 62.5 MHz to lift a discharged loop capacitor past V_hi at the slow corner, and the wait keeps the calibration and the trial from starting below V_hi. A precharge that has not seen vc_high by its 32nd cycle ends in cal_fail.

Lock is declared in a trial cycle that follows 32 consecutive cycles inside the window, as the synchronised comparators show them, while the Gray advance (below) of the last finished window is 16 ± 1. The lock test comes before the vc_low test, so a vc_low that arrives in the cycle of lock is left to the loss rules. The sequencer then raises track and fclk_en together. A locked loop is lost after 4 consecutive cycles outside the tracking window, or at the end of a window whose Gray advance is not 16 ± 1.

A trial fails in these ways:

| Seen during a trial | Searched band | Forced band |
|---|---|---|
| vc_low, from the third trial cycle on | Next slower band with a new precharge, or cal_fail in band 0 | cal_fail |
| vc_high still set in trial cycle 64 | cal_fail | cal_fail |
| No lock after the time-out (128 cycles) | cal_fail | cal_fail |

The time-out catches a reference faster than every band, where the PFD pairs the feedback edge with the reference edge after next and vc settles inside the window at two periods. The Gray advance is then 8, and lock is never declared. vc_low is ignored in the first two trial cycles because the synchroniser still holds samples from the precharge.

On a loss of lock fclk_en falls first, and trim, gain, pre, gcal and bias_en stay where they are for two more cycles while the retimed gate in the output buffer closes. A precharge would otherwise drive a clock far above 500 MHz into the fabric, and a band between one and two periods of delay would reach the spine with the gate open. After the wait the gain is calibrated again, because the reference may have moved. The search then resumes at the next slower band after a loss through vc_low, and at the first band after a loss through vc_high or the count. A restart calibrates before its search too. cal_fail holds until a restart, a disable or a reset.

## Register writes while the loop runs

The sequencer acts on a write in the cycle in which it is made, so the state changes at the same clock edge as the register. While fclk_en is high, a write that changes the band, the gain code, the enable or the restart is taken as a loss of lock. fclk_en falls at that edge, the two-cycle gate wait follows, and only then do the other controls move.

| Write | Outside lock and the gate wait | While locked (fclk_en high) | During the gate wait |
|---|---|---|---|
| Control, enable 0 | bias_en falls at once and the sequencer idles | Gate wait, then bias_en falls | bias_en falls when the wait ends, in either cycle of the wait |
| Control, restart 1 | New search from its calibration, except when off or in the bias wait | Gate wait, then a new search | The wait ends in a new search, in either cycle of the wait |
| Band, force set with a band other than trim | Used from the next trial | Gate wait, then a new search in the forced band | Used when the wait ends |
| Band, force cleared or the locked band forced | Used from the next trial | Lock held | Used when the wait ends |
| Gain, a code other than the one in use | Drives gain in the next cycle, or at the end of a calibration | Gate wait, then a search at the new code | Drives gain when the wait ends |
| Gain, the code in use | No change | Lock held | No change |

A new search after a Gain write calibrates first unless the force bit is set. Clearing the force bit while locked therefore recalibrates, and clearing it outside lock returns gain to the last calibrated code. A disable or restart in the last cycle of the gate wait is applied as in the first, because the wait picks its next state after the register writes. A write of enable 0 together with restart 1 is a disable.

| State (status code) | bias_en | pre | run | track | fclk_en | gcal | lock | cal_fail |
|---|---|---|---|---|---|---|---|---|
| Off (0) | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Bias wait (1) | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Precharge (2) | 1 | 1 | 0 | 0 | 0 | 0 | 0 | 0 |
| Trial (3) | 1 | 0 | 1 | 0 | 0 | 0 | 0 | 0 |
| Locked (4) | 1 | 0 | 1 | 1 | 1 | 0 | 1 | 0 |
| Gate wait (5) | 1 | 0 | 1 | 1 | 0 | 0 | 0 | 0 |
| Failed (6) | 1 | 0 | 0 | 0 | 0 | 0 | 0 | 1 |
| Calibration precharge (7) | 1 | 1 | 0 | 0 | 0 | 0 | 0 | 0 |
| Calibration, waiting for vc_high to fall (8) | 1 | 0 | 0 | 0 | 0 | 1 | 0 | 0 |
| Calibration count (9) | 1 | 0 | 0 | 0 | 0 | 1 | 0 | 0 |

trim holds the band in every state and changes only on entry to a precharge. gain is 8 from the calibration precharge to the end of the count, whatever the Gain register holds, because the calibration sink scales with the code. Outside the calibration gain is the forced code when the force bit is set and the calibrated code otherwise, and it holds its value through the gate wait.

## Gain calibration

The calibration measures Icp·T/C with the loop's own pump, capacitor and window comparator, and sets the gain code that scales Icp. The gain code stays at 8 throughout the calibration. The sequencer first precharges vc with run low, so the PFD stays reset, in the band that the search will start with. The precharge ends once the synchronised vc_high is set, after 4 cycles at the least, so vc is above V_hi when the count begins whatever it started from. It then releases pre and raises gcal, which turns on the pump's calibration sink, a 1/16 copy of the DN sink. vc falls through V_hi and then V_lo.

The count N is the number of cycles from the cycle in which the synchronised vc_high falls to the one in which the synchronised vc_low rises. Both comparator outputs pass through the same two flops, so N is the number of reference edges after vc_high falls up to and including the edge at which vc_low rises, as `count_cycles` in `model/calibration.py` defines it. The sequencer then drops gcal, stores N, and picks the code from the thresholds of `calibration.thresholds(N0)`:

| Count N | Result |
|---|---|
| Under the first threshold (14 for N0 = 31), or 0 when both outputs change in the same cycle | Code 0, cal_fail |
| From threshold g up to threshold g + 1 less one | Code g, then the band search |
| At the last threshold (64) without vc_low | Code 15, N stored as 64, cal_fail at once |
| vc_high not fallen by the 250th reference edge after gcal rose | Code unchanged, N stored as 0, cal_fail 252 cycles after gcal rose |
| vc_high not seen by the 32nd precharge cycle | Code unchanged, N stored as 0, cal_fail with no gcal |

Code g takes the counts from ceil(N0·1.1^(g - 8.5)) up to one less than the threshold of code g + 1, so every code covers half a step either side of its own factor, and a longer count asks for a higher code. N0 = 31 is the count at code 8 that gives the loop its target gain, β = 0.19 at typical and 62.5 MHz, and the ladder then runs from 14 to 63. The logic calibrates at wake-up once the 40-cycle bias wait is over, again after every loss of lock once the two-cycle gate wait is over, and before the search that a restart begins.

The thresholds, the calibration code, the time-out and the ladder's ends are generated into the RTL by `python3 tools/gain_table.py` from `model/calibration.py`, between the lines that say so. Run it again whenever N0 or the ladder changes. `tests/test_logic_lint.py` checks that the RTL holds the table that `model/calibration.py` gives and that every count in the ladder maps to the same code.

With the force bit of the Gain register set, a search starts without the calibration, and the count and the calibrated code keep their last values. A code forced during a calibration does not stop it. gain stays at 8 until gcal falls and then takes the forced code, and the count and the calibrated code are stored as usual.

The transistor benches calibrate as the logic does. The wake bench (`make wake`, sign-off bench `wake`) runs `rtl/tekmel_ctrl.sv` itself in Icarus on the transistor count path, from vc = 0 V and from 20 mV under the tracking V_lo. The loop bench and the noise bench take a count from the calibration path in band 3 at code 8 (`benches/cal.sp`) and run at the code of that count, and the loop bench also prints the count that the model gives on its own lock-point figures. In the model bench each start calibrates through the loop model at wake-up and after every loss (`model/sequencer.py`), and the bandwidth rows take, at each reference, the code that `calibrate()` in `model/tekmel_model.py` picks.

## Edge count

A 3-bit counter on fmon divides it by 8, and a 4-bit Gray register counts the divided edges. The Gray register is clocked by fmon and enabled on the divider's wrap, so only two clocks exist and each change of the count moves one bit. Two ref_clk flops sample the count every cycle, and the logic adds the per-cycle differences over windows of 16 cycles. At lock the advance is 16 ± 1, and at the second harmonic it is 8. Sampling fmon/8 directly at the reference rate would read a constant at lock, so the count is taken on fmon's own side.

The count is restarted at every trial and is read during trials, lock and the gate wait. While vc is precharged the line runs far faster than 500 MHz, and the count taken then is discarded.

## Registers

| Address | Register | Bits | Reset | Access | Function |
|---|---|---|---|---|---|
| 0 | Control | 0 enable, 1 restart | 0x01 | R/W, restart reads 0 | enable 0 drops bias_en and idles the sequencer. Writing restart 1 starts the search again and clears cal_fail |
| 1 | Band | [1:0] forced band, 7 force | 0x00 | R/W | With force set, every trial uses the forced band |
| 2 | Lock count | [7:0] | 32 | R/W | Consecutive in-window cycles needed for lock |
| 3 | Time-out | [7:0] | 128 | R/W | Trial cycles allowed without lock |
| 4 | Advance | [7:0] | 0 | R | Gray advance of the last 16-cycle window |
| 5 | Status | 0 lock, 1 cal_fail, [3:2] band, [7:4] state | 0x0C | R | State codes as in the table above |
| 6 | Gain | [3:0] code, 7 force | 0x08 | R/W | Writes set the forced code and the force bit. Reads give the force bit and the code on gain[3:0] |
| 7 | Count | [7:0] | 0 | R | Count N of the last calibration, 0 from its precharge until it ends |

A new lock count or time-out takes effect in the next cycle, and a forced band or code as the table of register writes above sets out. Writes at the first two ref_clk edges after rst_n rises are ignored while the reset synchroniser releases.

## Clocks and constraints

The logic has two clocks, ref_clk and fmon, which are asynchronous to each other. Only gray[3:0] crosses from fmon to ref_clk, into gray_meta. Bound that path with a maximum delay of one fmon period at 500 MHz (2 ns), well inside the 16 ns between two changes of the count, so that the sampled bits stay one change apart. vc_high and vc_low arrive from the comparator without a clock and go only into the first synchroniser flops. The fmon side (its reset synchroniser, the divider and the count, 13 flops) must meet 500 MHz, the output clock at the highest reference.

`flow/constraint.sdc` holds these constraints for the stock OpenROAD flow (`make flow`). It sets the bounds with set_max_delay and cuts only the hold check from fmon to ref_clk, because OpenSTA drops a maximum delay between clocks declared asynchronous by set_clock_groups. rst_n, vc_high and vc_low are bounded to 2 ns into their first flops in the same way. No divided clock is created, because the divider only enables the Gray register and every fmon-side flop is clocked by fmon itself.

## Verification

`python3 -m tekmel.logic_bench` runs the Icarus reset test and then the cocotb cases, and prints `failures`, `cases` and `reset_unknowns`. It works in `$SIGNOFF_DIR` when that is set and in `build/logic` otherwise, and exits non-zero when a simulator is missing, a simulation ends abnormally or a case has no result. It needs Icarus Verilog and cocotb.

Every case in `tests/logic/ctrl_cases.py` but model_sequencer closes the loop around the sampled loop model with its typical parameters (`model/nominal_tt.json`). Each reference cycle the bench reads pre, run, track, trim, gcal and gain, advances the model by one period, drives vc_high and vc_low from the model's comparator, and builds fmon from the model's output edges. The comparator outputs are driven unknown while bias_en is low. These cases also check that no output is unknown after reset, that the bias wait lasts 40 cycles, that trim, gain, pre, gcal and bias_en hold while fclk_en is high and for two cycles after it falls, and that gcal is never high together with pre, run or fclk_en or at a code other than 8, forced code or not.

| Case | Reference | Expected |
|---|---|---|
| exact_lock | 62.5 MHz, output edges on exact eighths of the period, the divider's wrap on the ref_clk edge | Lock, held for the last 1,000 cycles |
| lock_40mhz | 40 MHz | Lock in the slowest band that holds it inside the window, bands searched downwards only, within 10 µs |
| registers | 62.5 MHz, lock count 48 written during the bias wait | Reset values, read-back of every writable register, lock no earlier than 48 cycles into the trial, status of a locked loop, advance 16 ± 1 |
| disable_locked | 62.5 MHz, enable cleared after lock and set again | fclk_en falls two cycles before bias_en, pre and trim hold, then a full wake-up from band 3 and lock |
| second_harmonic | 62.5 MHz, every second output edge dropped | No lock, cal_fail by time-out, advance 8 |
| band_edge | 8 ps above band 2's delay at V_lo | Lock rises at most twice and is held for the last 1,500 cycles |
| band_below_edge | band 2's delay 10 mV below its falling low trip point | Lock in band 1 |
| forced_high | 62.5 MHz in the slowest band that holds it only above V_hi (band 0 at typical) | cal_fail in trial cycle 64 with vc above V_hi |
| forced_low | 40 MHz in the fastest band that holds it only below V_lo (band 3 at typical) | cal_fail through vc_low before trial cycle 64 |
| above_band3 | faster than band 3 holds inside its window | cal_fail in trial cycle 64 with vc above V_hi |
| too_fast | twice the period inside band 3's window, band 3 slower than one period at VDD | vc settles inside the window, advance 8, cal_fail by time-out |
| too_slow | slower than band 0 holds | Trials in bands 3, 2, 1 and 0, then cal_fail; a restart clears it and fails again |
| loss_count | 62.5 MHz, fmon stopped for 40 cycles after lock | Loss, pre two cycles after fclk_en falls, new search from band 3, lock again |
| loss_window | 62.5 MHz, then a period beyond the locked band's tracking window | Loss through vc_low, pre two cycles after fclk_en falls, lock in the next slower band |
| calibration_corners | 62.5 and 40 MHz with tt, slow and fast parameters | A precharge of at least four cycles at code 8 before gcal, the Count register within one of the model's `calibrate()`, the code of that count, the model's code when the counts agree, lock at that code, codes ordered slow > tt > fast and lower at 40 MHz |
| calibration_beyond | 62.5 MHz with the sink at 0.4, 4 and 0 times its typical value | cal_fail before any trial: the count stops at 64, stays under 14, or vc_high times out 252 cycles after gcal rose with the Count register at 0 |
| wake_discharged | 62.5 MHz from vc = 0 V with the slow parameters of calibration_corners and the precharge stretched in time until vc_high rises 60.4 ns (slow) and 66.9 ns (ss, 1.14 V, −40 °C) after pre, as on transistors, then a period beyond the locked band's tracking window | A precharge longer than four cycles that ends above V_hi, the Count register within one of the model's, lock within 10 µs, then a loss through vc_low, one calibration from above V_hi, no cal_fail, and lock in the next slower band |
| reference_step | 62.5 MHz, then 40 MHz while locked | Loss, pre two cycles after fclk_en falls, a new calibration after that precharge, a lower code within one of the model's, lock again |
| gain_during_calibration | 40 MHz, Gain forced to 15 ten cycles after gcal rises | gain at 8 while gcal is high, the Count register within one of the model's, code 15 from the cycle in which gcal falls, no cal_fail, a trial at code 15 |
| band_locked | 62.5 MHz, the locked band forced, then another band forced | Lock held for the first write. For the second, fclk_en falls in the cycle after the write and trim moves two cycles later with pre, a calibration, trials in the forced band only, lock there or cal_fail where it cannot hold the reference |
| gain_locked | 62.5 MHz, the code in use forced, then the code less 2, then the force cleared | Lock held for the first write. For the others, gain moves two cycles after fclk_en falls, no calibration at the forced code, a calibration after the clear, lock again at each code |
| restart_locked | 62.5 MHz, restart written while locked | Calibration precharge in band 3 two cycles after fclk_en falls, lock again |
| disable_gate_wait | 62.5 MHz, fmon stopped until lock is lost, enable cleared in gate wait cycle 0, and in a second run in cycle 1 | bias_en falls two cycles after fclk_en with no precharge, a full wake-up and lock after enable is set again |
| restart_gate_wait | 62.5 MHz, then a period beyond the locked band's tracking window, restart written in gate wait cycle 0, and in a second run in cycle 1 | Loss through vc_low, a calibration in band 3 two cycles after fclk_en falls instead of a trial one band slower, no cal_fail, lock in the next slower band |
| model_sequencer | Scripted comparator outputs and fmon edge counts that follow the controls, vc_high late in a fifth of the precharges and never in a few, with random register writes, 30,000 cycles | Every control of `model/sequencer.py` equal to the logic's in every cycle, with at least 20 locks, 15 losses, 10 cal_fail, 20 calibrations, 100 writes, 10 writes in the gate wait, 4 gate wait cycles after a loss through vc_low in a forced band or band 0, 10 precharges longer than 4 cycles and 1 precharge that ends in cal_fail |

The slow and fast parameters of calibration_corners are scaled from the typical ones, not simulated. The pump currents and the calibration sink are scaled by the corner's Icp and the loop capacitance by its C from the loop figures at 62.5 MHz in band 3 (17.8, 20.4 and 24.8 µA, 3.48, 3.17 and 2.86 pF), and the line stays at typical. With the estimated typical parameters the counts are 34 and 22 at tt, 42 and 27 at slow, and 25 and 16 at fast (62.5 and 40 MHz), which give codes 9 and 4, 11 and 7, and 6 and 1 (N0 = 31).

above_band3, too_fast and too_slow use references outside the range, where the count falls off the ladder (past 64 at 204 MHz and 102 MHz) or under its low end (about 12 at 21.8 MHz). These cases force the code to 8 through the Gain register so that the trial rules are still reached.

The typical line is faster at VDD than any reference in the range, so it never pairs across two periods. too_fast therefore adds a fixed delay to every band of the typical parameters, as the slow corner does, until band 3 at VDD is slower than the reference.

The reset test (`tests/logic/reset_tb.sv`) covers all 22 output bits. It asserts rst_n between clock edges with fmon, vc_high, vc_low, reg_wdata and reg_addr unknown and reg_wr low. It checks every output bit before the first clock edge, under reset, and for 44 cycles after release (the bias wait and the first cycles of the calibration precharge, during which the comparators are ignored), then repeats the reset once the unknown comparator outputs have reached the sequencer. `reset_unknowns` counts the output bits that were unknown at any check.

## Model of the sequencer

`model/sequencer.py` copies the sequencer cycle for cycle, so that the model's lock times are the logic's. Its cycle 0 starts at the first ref_clk edge after rst_n rises, and `step()` takes the loop's cycle and returns the controls that the logic registers at the edge that ends it. It keeps the logic's rules in these points:

| Rule | Logic |
|---|---|
| Reset | The synchronised reset rises after the second edge, so cycle 0 is spent in reset and bias_en rises in cycle 2. fmon's own synchroniser takes its first two edges |
| Synchronisers | vc_high, vc_low and the Gray count reach the sequencer two cycles after the cycle in which they change |
| In-window count | Counts the in-range cycles before the current one, and restarts at trial entry and at every cycle outside the window |
| Lock against vc_low | The lock count and the last window's advance are tested before vc_low in each trial cycle |
| Edge count | Fixed windows of 16 cycles from trial entry, the advance of the last finished window used for lock, and a loss at the end of a window whose advance is not 16 ± 1 |
| vc_high | Fails a trial only when it is still set in trial cycle 64 |
| Precharge | Ends in the first cycle from the fourth on in which the synchronised vc_high is set, and in cal_fail in cycle 32 without it |
| Writes | Taken in the cycle of the write, as the table of register writes sets out |

`tests/test_sequencer.py` holds one test for each rule, and the logic bench's model_sequencer case compares the two over 30,000 cycles.

## Fault

The fault `tests/faults/logic_gate_wait.patch` shortens the gate wait to one cycle. The cases disable_locked, loss_count, loss_window, reference_step, band_locked, gain_locked, restart_locked, disable_gate_wait, restart_gate_wait and model_sequencer fail on it.

## Results

The last run of `python3 -m tekmel.logic_bench` gave these figures.

| Figure | Value |
|---|---|
| failures | 0 |
| cases | 25 |
| reset_unknowns | 0 |

`make lint` is clean: Verilator `--lint-only -Wall` prints no warning, and Yosys `read_slang` and `synth` report no problem (153 flops on ref_clk and fmon together, 974 cells).
