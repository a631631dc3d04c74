# Control logic

The control logic, `tekmel_ctrl` in `rtl/tekmel_ctrl.sv`, wakes the loop up, searches the four bands, decides lock and loss of lock, and gates the fabric clock. It is clocked by the reference. Every analog control leaves it from a flop, so no control glitches when the sequencer changes state.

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
| lock, cal_fail | out | Status |

## Sequence

After reset the sequencer raises bias_en and waits 40 cycles for the bias to settle. It then starts a trial in band 3, or in the forced band when the force bit is set. A trial precharges vc to VDD for 4 cycles and then raises run, so the PFD sees the feedback edge first. The loop lengthens the delay from its minimum towards one reference period.

Lock is declared when vc has been inside the window for 32 consecutive cycles and the last Gray advance (below) is 16 ± 1. The sequencer then raises track and fclk_en together. A locked loop is lost after 4 consecutive cycles outside the tracking window, or after one window whose Gray advance is not 16 ± 1.

A trial fails in these ways:

| Seen during a trial | Searched band | Forced band |
|---|---|---|
| vc_low, from the third trial cycle on | Next slower band with a new precharge, or cal_fail in band 0 | cal_fail |
| vc_high still set in trial cycle 64 | cal_fail | cal_fail |
| No lock after the time-out (128 cycles) | cal_fail | cal_fail |

The time-out catches a reference faster than every band, where the PFD pairs the feedback edge with the reference edge after next and vc settles inside the window at two periods. The Gray advance is then 8, and lock is never declared. vc_low is ignored in the first two trial cycles because the synchroniser still holds samples from the precharge.

On a loss of lock fclk_en falls first, and pre and trim stay where they are for two more cycles while the retimed gate in the output buffer closes. A precharge would otherwise drive a clock far above 500 MHz into the fabric. After the wait, a loss through vc_low resumes at the next slower band, and a loss through vc_high or the count restarts at the first band. Clearing the enable bit or writing restart while locked takes the same two-cycle wait. cal_fail holds until a restart, a disable or a reset.

| State (status code) | bias_en | pre | run | track | fclk_en | lock | cal_fail |
|---|---|---|---|---|---|---|---|
| Off (0) | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Bias wait (1) | 1 | 0 | 0 | 0 | 0 | 0 | 0 |
| Precharge (2) | 1 | 1 | 0 | 0 | 0 | 0 | 0 |
| Trial (3) | 1 | 0 | 1 | 0 | 0 | 0 | 0 |
| Locked (4) | 1 | 0 | 1 | 1 | 1 | 1 | 0 |
| Gate wait (5) | 1 | 0 | 1 | 1 | 0 | 0 | 0 |
| Failed (6) | 1 | 0 | 0 | 0 | 0 | 0 | 1 |

trim holds the band in every state and changes only on entry to a precharge.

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
| 5 | Status | 0 lock, 1 cal_fail, [3:2] band, [6:4] state | 0x0C | R | State codes as in the table above |
| 6, 7 | | | 0x00 | R | Read as zero |

A new lock count, time-out or forced band takes effect from the next trial. Writes are ignored for two cycles after reset while the reset synchroniser releases.

## Clocks and constraints

The logic has two clocks, ref_clk and fmon, which are asynchronous to each other. Only gray[3:0] crosses from fmon to ref_clk, into gray_meta. Bound that path with a maximum delay of one fmon period at 500 MHz (2 ns), well inside the 16 ns between two changes of the count, so that the sampled bits stay one change apart. vc_high and vc_low arrive from the comparator without a clock and go only into the first synchroniser flops. The fmon side (its reset synchroniser, the divider and the count, 13 flops) must meet 500 MHz, the output clock at the highest reference.

## Verification

`python3 -m tekmel.logic_bench` runs the Icarus reset test and then the cocotb cases, and prints `failures`, `cases` and `reset_unknowns`. It works in `$SIGNOFF_DIR` when that is set and in `build/logic` otherwise, and exits non-zero when a simulator is missing, a simulation ends abnormally or a case has no result. It needs Icarus Verilog and cocotb.

The cases in `tests/logic/ctrl_cases.py` close the loop around the sampled loop model with its typical parameters (`model/nominal_tt.json`). Each reference cycle the bench reads pre, run, track and trim, advances the model by one period, drives vc_high and vc_low from the model's comparator, and builds fmon from the model's output edges. The comparator outputs are driven unknown while bias_en is low. Every case also checks that no output is unknown after reset, that the bias wait lasts 40 cycles, and that pre never rises and trim never moves within two cycles of fclk_en being high.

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

The typical line is faster at VDD than any reference in the range, so it never pairs across two periods. too_fast therefore adds a fixed delay to every band of the typical parameters, as the slow corner does, until band 3 at VDD is slower than the reference.

The reset test (`tests/logic/reset_tb.sv`) asserts rst_n between clock edges with fmon, vc_high, vc_low, reg_wdata and reg_addr unknown and reg_wr low. It checks every output bit before the first clock edge, under reset, and for 44 cycles after release (the bias wait and the precharge, during which the comparators are ignored), then repeats the reset once the unknown comparator outputs have reached the sequencer. `reset_unknowns` counts the output bits that were unknown at any check.

The fault `tests/faults/logic_gate_wait.patch` shortens the gate wait to one cycle. The cases loss_count and loss_window fail on it.
