"""Model sequencer against the logic's rules"""

import pytest

from model import calibration
from model import sequencer as sq
from model.tekmel_model import Cycle

IN_RANGE = (False, False)
HIGH = (True, False)
LOW = (False, True)

# With the code forced: bias_en from cycle 2, precharge in cycles 42 to 45, trial from 46
BIASED = 2
TRIAL = BIASED + sq.BIAS_WAIT + sq.PRECHARGE

# The precharge's vc_high reaches the sequencer in the first two trial cycles, so the
# in-window count starts two cycles into the trial
IN_WINDOW_FROM = TRIAL + sq.SYNC_STAGES
LOCKED_AT = IN_WINDOW_FROM + sq.LOCK_COUNT + 1


def drive(seq, cycles, comparator=lambda k: IN_RANGE, edges=lambda k: 8, writes=None,
          precharge_high=True):
    """Controls of every cycle, [0] the ones before the first step

    comparator(k) and edges(k) give the comparator outputs at the end of cycle k and its
    fmon edges. With precharge_high, a precharge lifts vc above V_hi within each of its
    cycles whatever comparator gives. writes maps a cycle to the register write made in it.
    """
    writes = writes or {}
    controls = [sq.replace(seq.controls)]
    for k in range(cycles):
        if k in writes:
            seq.write(*writes[k])
        high, low = HIGH if precharge_high and controls[-1].pre else comparator(k)
        controls.append(seq.step(Cycle(vc=0.0, vc_high=high, vc_low=low, error_s=0.0,
                                       out_rise_s=[0.0] * edges(k))))
    return controls


def first(controls, condition, start=0):
    return next((k for k in range(start, len(controls)) if condition(controls[k])), None)


def rises(controls, name, start=1):
    return [k for k in range(max(start, 1), len(controls))
            if getattr(controls[k], name) and not getattr(controls[k - 1], name)]


def locked_run(cycles, comparator=lambda k: IN_RANGE, edges=lambda k: 8, writes=None,
               forced_band=None):
    seq = sq.Sequencer(forced_gain=calibration.CAL_CODE, forced_band=forced_band)
    return seq, drive(seq, cycles, comparator, edges, writes)


# Reset synchroniser and wake-up
def test_reset_synchroniser_and_bias_wait():
    seq, controls = locked_run(60)
    print(f"bias_en from cycle {first(controls, lambda c: c.bias_en)}, "
          f"precharge from {first(controls, lambda c: c.pre)}")
    assert not controls[0].bias_en and not controls[1].bias_en
    assert first(controls, lambda c: c.bias_en) == BIASED
    assert first(controls, lambda c: c.pre) == BIASED + sq.BIAS_WAIT
    assert first(controls, lambda c: c.run) == TRIAL


def test_writes_in_reset_are_lost():
    lost = drive(sq.Sequencer(forced_gain=8), 50, writes={0: (sq.ADDR_BAND, sq.FORCE | 1)})
    kept = drive(sq.Sequencer(forced_gain=8), 50, writes={1: (sq.ADDR_BAND, sq.FORCE | 1)})
    assert lost[TRIAL - 1].trim == 3
    assert kept[TRIAL - 1].trim == 1


def test_fmon_reset_synchroniser_swallows_two_edges():
    seq = sq.Sequencer()
    drive(seq, 1, edges=lambda k: 10)
    assert (seq.divider, seq.divided) == (0, 1)
    seq = sq.Sequencer(divider_phase=5)
    drive(seq, 1, edges=lambda k: 4)
    assert (seq.divider, seq.divided) == (7, 0)


# Trial rules
def test_comparators_reach_the_sequencer_after_two_cycles():
    low_at = TRIAL + 5
    _, controls = locked_run(TRIAL + 20, comparator=lambda k: LOW if k >= low_at else IN_RANGE)
    step = first(controls, lambda c: c.pre, TRIAL)
    print(f"vc_low from cycle {low_at}, next precharge from cycle {step}")
    assert step == low_at + 3
    assert controls[step].trim == 2


def test_vc_low_is_ignored_in_the_first_two_trial_cycles():
    comparator = lambda k: LOW if TRIAL - 2 <= k < TRIAL else IN_RANGE  # noqa: E731
    _, controls = locked_run(TRIAL + 50, comparator=comparator)
    assert first(controls, lambda c: c.pre, TRIAL) is None
    assert all(c.trim == 3 for c in controls)


def test_lock_counts_the_cycles_before_this_one():
    _, controls = locked_run(TRIAL + 60)
    locked = first(controls, lambda c: c.lock)
    print(f"trial from cycle {TRIAL}, lock from cycle {locked}")
    assert locked == LOCKED_AT
    assert controls[locked].fclk_en and controls[locked].track


def test_lock_waits_for_the_first_window():
    _, controls = locked_run(TRIAL + 60, writes={10: (sq.ADDR_LOCK_COUNT, 4)})
    assert first(controls, lambda c: c.lock) == TRIAL + sq.COUNT_CYCLES + 1


def test_lock_count_is_tested_before_vc_low():
    # vc_low reaches the sequencer in the cycle in which the count reaches 32
    seen = IN_WINDOW_FROM + sq.LOCK_COUNT
    _, controls = locked_run(TRIAL + 40, comparator=lambda k: LOW if k >= seen - 2 else IN_RANGE)
    assert first(controls, lambda c: c.lock) == seen + 1
    assert not any(c.pre for c in controls[TRIAL:seen + 2])

    # One cycle sooner it takes the trial to the next band
    _, controls = locked_run(TRIAL + 40, comparator=lambda k: LOW if k >= seen - 3 else IN_RANGE)
    assert first(controls, lambda c: c.lock) is None
    assert first(controls, lambda c: c.pre, TRIAL) == seen
    assert controls[seen].trim == 2


def test_vc_high_fails_the_trial_in_cycle_64():
    _, controls = locked_run(TRIAL + 80, comparator=lambda k: HIGH)
    failed = first(controls, lambda c: c.cal_fail)
    print(f"trial from cycle {TRIAL}, cal_fail from cycle {failed}")
    assert failed == TRIAL + sq.HIGH_CYCLE


def test_vc_high_after_cycle_64_waits_for_the_time_out():
    # Half the fmon edges, so the Gray advance of 8 never locks
    comparator = lambda k: HIGH if k >= TRIAL + 63 else IN_RANGE  # noqa: E731
    _, controls = locked_run(TRIAL + 140, comparator=comparator, edges=lambda k: 4)
    failed = first(controls, lambda c: c.cal_fail)
    print(f"vc_high from trial cycle 63, cal_fail from cycle {failed}")
    assert first(controls, lambda c: c.lock) is None
    assert failed == TRIAL + sq.TRIAL_TIMEOUT


def test_vc_high_that_falls_before_cycle_64_locks():
    comparator = lambda k: HIGH if k < TRIAL + 60 else IN_RANGE  # noqa: E731
    _, controls = locked_run(TRIAL + 120, comparator=comparator)
    assert first(controls, lambda c: c.cal_fail) is None
    assert first(controls, lambda c: c.lock) == TRIAL + 62 + sq.LOCK_COUNT + 1


# Loss of lock
def test_edge_count_windows_are_fixed():
    # Windows end in trial cycles 15, 31, 47 and 63; a cycle without fmon edges is seen two
    # cycles later as a Gray step of 0
    straddling = {TRIAL + 45, TRIAL + 46}
    _, controls = locked_run(TRIAL + 120, edges=lambda k: 0 if k in straddling else 8)
    assert rises(controls, "lock") == [LOCKED_AT]
    assert all(c.lock for c in controls[TRIAL + 40:])

    inside = {TRIAL + 50, TRIAL + 52}
    _, controls = locked_run(TRIAL + 120, edges=lambda k: 0 if k in inside else 8)
    lost = first(controls, lambda c: not c.fclk_en, TRIAL + 40)
    print(f"two missing Gray steps in the window of trial cycles 48 to 63: loss in cycle {lost}")
    assert lost == TRIAL + 64
    assert controls[lost + sq.GATE_WAIT].pre and controls[lost + sq.GATE_WAIT].trim == 3


def test_loss_after_four_cycles_outside_resumes_one_band_slower():
    seq = sq.Sequencer()
    seq.state, seq.band, seq.count, seq.code = "locked", 2, 0, 12
    seq._set_controls()
    controls = drive(seq, 20, comparator=lambda k: LOW if k >= 5 else IN_RANGE)
    lost = first(controls, lambda c: not c.fclk_en)
    moved = first(controls, lambda c: c.pre)
    print(f"vc_low from cycle 5, fclk_en low from {lost}, precharge from {moved}")
    assert lost == 5 + 2 + sq.LOSS_CYCLES
    assert moved == lost + sq.GATE_WAIT
    assert controls[moved].trim == 1 and controls[moved].gain == calibration.CAL_CODE
    assert all(c.gain == 12 and c.trim == 2 for c in controls[:moved])
    assert controls[moved + sq.PRECHARGE].gcal


def test_three_cycles_outside_keep_lock():
    outside = set(range(TRIAL + 60, TRIAL + 63))
    _, controls = locked_run(TRIAL + 90, comparator=lambda k: LOW if k in outside else IN_RANGE)
    assert rises(controls, "lock") == [LOCKED_AT]
    assert controls[-1].lock


# Calibration
def calibration_run(high_cycles, count, cycles=200, writes=None, high_from=0):
    """A calibration in which vc_high rises at the end of precharge cycle high_from, falls
    after high_cycles of gcal, and vc_low rises count cycles later"""
    seq = sq.Sequencer()
    script = {}

    def comparator(k):
        now = controls_seen[k]
        if now.pre:
            start = script.setdefault("pre", k)
            return HIGH if k - start >= high_from else IN_RANGE
        if not now.gcal:
            return HIGH if k < TRIAL else IN_RANGE
        start = script.setdefault("start", k)
        if k - start < high_cycles:
            return HIGH
        return IN_RANGE if k - start < high_cycles + count else LOW

    controls_seen = [sq.replace(seq.controls)]
    writes = writes or {}
    for k in range(cycles):
        if k in writes:
            seq.write(*writes[k])
        high, low = comparator(k)
        controls_seen.append(seq.step(Cycle(vc=0.0, vc_high=high, vc_low=low, error_s=0.0,
                                            out_rise_s=[0.0] * 8)))
    return seq, controls_seen


@pytest.mark.parametrize("count", [calibration.thresholds()[0], 22, calibration.N0, 50])
def test_calibration_count_is_the_cycles_between_the_crossings(count):
    seq, controls = calibration_run(6, count)
    gcal = rises(controls, "gcal")
    print(f"count {count}: measured {seq.measured}, code {seq.code}, gcal from {gcal}")
    assert gcal == [BIASED + sq.BIAS_WAIT + sq.PRECHARGE]
    assert seq.measured == count
    assert seq.code == calibration.gain_code(count)[0]
    ended = first(controls, lambda c: not c.gcal, gcal[0])
    assert ended == gcal[0] + 6 + count + 3
    assert controls[ended].pre and controls[ended].gain == seq.code
    assert not any(c.cal_fail for c in controls)


def test_calibration_beyond_the_ladder_fails():
    top = calibration.thresholds()[-1]
    seq, controls = calibration_run(6, top + 10)
    assert seq.measured == top and seq.code == calibration.CODES - 1
    assert any(c.cal_fail for c in controls)

    seq, controls = calibration_run(6, calibration.thresholds()[0] - 1)
    assert seq.code == 0 and any(c.cal_fail for c in controls)

    seq, controls = calibration_run(400, 10, cycles=400)
    gcal = rises(controls, "gcal")[0]
    failed = first(controls, lambda c: c.cal_fail)
    assert failed - gcal == calibration.FALL_CYCLES + 2 and seq.measured == 0


def test_forced_code_written_during_the_calibration_lands_when_it_ends():
    gcal = BIASED + sq.BIAS_WAIT + sq.PRECHARGE
    seq, controls = calibration_run(6, 22, writes={gcal + 10: (sq.ADDR_GAIN, sq.FORCE | 15)})
    ended = first(controls, lambda c: not c.gcal, gcal)
    assert all(c.gain == calibration.CAL_CODE for c in controls[gcal:ended])
    assert seq.measured == 22
    assert controls[ended].gain == 15 and controls[ended].pre
    assert not any(c.cal_fail for c in controls)


# Precharge length
@pytest.mark.parametrize("high_from, length", [(0, 4), (1, 4), (2, 5), (3, 6), (9, 12)])
def test_precharge_lasts_until_vc_high_is_seen(high_from, length):
    seq, controls = calibration_run(6, 22, high_from=high_from)
    start = first(controls, lambda c: c.pre)
    gcal = rises(controls, "gcal")
    print(f"vc_high from precharge cycle {high_from}: pre from {start}, gcal from {gcal}, "
          f"count {seq.measured}")
    assert start == BIASED + sq.BIAS_WAIT
    assert gcal == [start + length]
    assert all(c.pre and not c.gcal for c in controls[start:gcal[0]])
    assert seq.measured == 22 and seq.code == calibration.gain_code(22)[0]
    assert not any(c.cal_fail for c in controls)


def test_precharge_without_vc_high_fails():
    seq, controls = calibration_run(6, 22, high_from=1000)
    start = first(controls, lambda c: c.pre)
    failed = first(controls, lambda c: c.cal_fail)
    print(f"pre from {start}, cal_fail from {failed}")
    assert failed == start + sq.PRECHARGE_LIMIT
    assert not any(c.gcal or c.run for c in controls)
    assert seq.measured == 0


def test_trial_precharge_waits_for_vc_high():
    # Forced code: the trial's precharge sees vc_high at the end of its sixth cycle
    def comparator(k):
        return HIGH if k >= BIASED + sq.BIAS_WAIT + 5 else IN_RANGE

    seq = sq.Sequencer(forced_gain=calibration.CAL_CODE)
    controls = drive(seq, TRIAL + 20, comparator=comparator, precharge_high=False)
    start = first(controls, lambda c: c.pre)
    trial = first(controls, lambda c: c.run)
    assert start == BIASED + sq.BIAS_WAIT
    assert trial == start + 5 + sq.SYNC_STAGES + 1
    assert all(c.pre for c in controls[start:trial])


# Register writes while locked and in the gate wait
WRITTEN = LOCKED_AT + 20


@pytest.mark.parametrize("write, moved_control", [
    ((sq.ADDR_BAND, sq.FORCE | 2), "trim"),
    ((sq.ADDR_GAIN, sq.FORCE | 5), "gain"),
    ((sq.ADDR_CONTROL, 0x00), "bias_en"),
    ((sq.ADDR_CONTROL, 0x03), "pre"),
])
def test_writes_while_locked_go_through_the_gate_wait(write, moved_control):
    _, controls = locked_run(WRITTEN + 10, writes={WRITTEN: write})
    assert controls[WRITTEN].fclk_en
    assert not controls[WRITTEN + 1].fclk_en
    moved = [name for name in ("trim", "gain", "pre", "gcal", "bias_en")
             if getattr(controls[WRITTEN + 3], name) != getattr(controls[WRITTEN], name)]
    print(f"write {write}: moved {moved} two cycles after fclk_en fell")
    assert all(getattr(controls[k], name) == getattr(controls[WRITTEN], name)
               for k in (WRITTEN + 1, WRITTEN + 2) for name in ("trim", "gain", "pre", "bias_en"))
    assert moved_control in moved


@pytest.mark.parametrize("write", [(sq.ADDR_BAND, sq.FORCE | 3), (sq.ADDR_GAIN, sq.FORCE | 8),
                                   (sq.ADDR_BAND, 0x00), (sq.ADDR_CONTROL, 0x01)])
def test_writes_that_change_nothing_keep_lock(write):
    _, controls = locked_run(WRITTEN + 30, writes={WRITTEN: write})
    assert all(c.lock for c in controls[LOCKED_AT:])


@pytest.mark.parametrize("slot", [0, 1])
def test_disable_in_either_gate_cycle_turns_the_loop_off(slot):
    _, controls = locked_run(WRITTEN + 10, writes={WRITTEN: (sq.ADDR_CONTROL, 0x03),
                                                   WRITTEN + 1 + slot: (sq.ADDR_CONTROL, 0x00)})
    assert not controls[WRITTEN + 1].fclk_en
    assert controls[WRITTEN + 2].bias_en
    assert not controls[WRITTEN + 3].bias_en
    assert not any(c.pre for c in controls[WRITTEN:])


@pytest.mark.parametrize("slot", [0, 1])
def test_restart_in_either_gate_cycle_after_a_forced_band_loss(slot):
    # A loss through vc_low in a forced band fails unless a restart follows
    low_at = WRITTEN
    lost = low_at + 2 + sq.LOSS_CYCLES
    comparator = lambda k: LOW if k >= low_at else IN_RANGE  # noqa: E731
    _, failed = locked_run(lost + 10, comparator=comparator, forced_band=3)
    assert failed[lost - 1].fclk_en and not failed[lost].fclk_en
    assert failed[lost + sq.GATE_WAIT].cal_fail

    _, controls = locked_run(lost + 10, comparator=comparator, forced_band=3,
                             writes={lost + slot: (sq.ADDR_CONTROL, 0x03)})
    moved = controls[lost + sq.GATE_WAIT]
    assert not moved.cal_fail
    assert moved.pre and moved.trim == 3
