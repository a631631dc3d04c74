"""Wake-up sequencer and band search"""

from collections import deque
from dataclasses import dataclass, replace

from model import calibration

BIAS_WAIT = 40
PRECHARGE = 4
LOCK_COUNT = 32
HIGH_TIMEOUT = 64
TRIAL_TIMEOUT = 128
LOSS_COUNT = 4
GATE_WAIT = 2
COUNT_CYCLES = 16
COUNT_TOLERANCE = 1
FASTEST_BAND = 3


@dataclass
class Controls:
    pre: bool = False
    run: bool = False
    track: bool = False
    trim: int = FASTEST_BAND
    gcal: bool = False
    gain: int = calibration.CAL_CODE
    fclk_en: bool = False
    lock: bool = False
    cal_fail: bool = False


class Sequencer:
    """The control logic's rules, cycle by cycle on the reference clock"""

    def __init__(self, divider_phase=0, forced_band=None, forced_gain=None):
        self.state = "bias"
        self.count = 0
        self.band = FASTEST_BAND if forced_band is None else forced_band
        self.forced = forced_band is not None
        self.forced_gain = forced_gain
        self.code = calibration.CAL_CODE
        self.cal_count = 0
        self.calibrations = 0
        self.inside = 0
        self.outside = 0
        self.cause = None
        self.trials = 0
        self.losses = 0

        # Two flops on each comparator output
        self.high_sync = deque([False, False], maxlen=2)
        self.low_sync = deque([False, False], maxlen=2)

        # fmon divided by eight, advances counted over the last sixteen cycles
        self.divider = divider_phase % 8
        self.advances = deque(maxlen=COUNT_CYCLES)
        self.controls = Controls()

    def count_ok(self):
        expected = COUNT_CYCLES
        return (len(self.advances) == COUNT_CYCLES
                and abs(sum(self.advances) - expected) <= COUNT_TOLERANCE)

    def _start_trial(self):
        self.state = "pre"
        self.count = 0
        self.trials += 1

    def _start_calibration(self):
        """Calibrate the gain before the search, unless the code is forced"""
        if self.forced_gain is not None:
            self._start_trial()
            return
        self.state = "cal_pre"
        self.count = 0
        self.calibrations += 1

    def _calibrate(self, high, low):
        """Count from the cycle in which vc_high falls to the one in which vc_low rises"""
        top = calibration.thresholds()[-1]
        if self.state == "cal_fall":
            if not high:
                self.cal_count = 0
                self.state = "cal_count"
            elif self.count > calibration.FALL_CYCLES + 1:
                self._fail()
                return
            else:
                return
        if low:
            self.code, failed = calibration.gain_code(self.cal_count)
            if failed:
                self._fail()
            else:
                self._start_trial()
            return
        self.cal_count += 1
        if self.cal_count >= top:
            self.code = calibration.CODES - 1
            self._fail()

    def _fail(self):
        self.state = "cal_fail"

    def step(self, cycle):
        """Take one loop cycle and set the controls of the next"""
        high = self.high_sync[0]
        low = self.low_sync[0]
        self.high_sync.append(bool(cycle.vc_high))
        self.low_sync.append(bool(cycle.vc_low))
        wraps = (self.divider + len(cycle.out_rise_s)) // 8
        self.divider = (self.divider + len(cycle.out_rise_s)) % 8
        self.advances.append(wraps)
        self.count += 1

        if self.state == "bias":
            if self.count >= BIAS_WAIT:
                self._start_calibration()
        elif self.state == "cal_pre":
            if self.count >= PRECHARGE:
                self.state = "cal_fall"
                self.count = 0
                self.cal_count = 0
        elif self.state in ("cal_fall", "cal_count"):
            self._calibrate(high, low)
        elif self.state == "pre":
            if self.count >= PRECHARGE:
                self.state = "trial"
                self.count = 0
                self.inside = 0
        elif self.state == "trial":
            self._trial(high, low)
        elif self.state == "locked":
            self._locked(high, low)
        elif self.state == "gate":
            if self.count >= GATE_WAIT:
                self._after_loss()
        self._set_controls()
        return replace(self.controls)

    def _trial(self, high, low):
        if low:
            if self.forced or self.band == 0:
                self._fail()
            else:
                self.band -= 1
                self._start_trial()
            return
        if high and self.count >= HIGH_TIMEOUT:
            self._fail()
            return
        self.inside = 0 if (high or low) else self.inside + 1
        if self.inside >= LOCK_COUNT and self.count_ok():
            self.state = "locked"
            self.outside = 0
            return
        if self.count >= TRIAL_TIMEOUT:
            self._fail()

    def _locked(self, high, low):
        wrong = high or low or not self.count_ok()
        self.outside = self.outside + 1 if wrong else 0
        if self.outside >= LOSS_COUNT:
            self.cause = "low" if low else "high or count"
            self.losses += 1
            self.state = "gate"
            self.count = 0

    def _after_loss(self):
        # A loss through vc_low resumes one band slower, others restart at the fastest
        if self.cause == "low":
            if self.forced or self.band == 0:
                self._fail()
                return
            self.band -= 1
        elif not self.forced:
            self.band = FASTEST_BAND
        self._start_calibration()

    def _set_controls(self):
        c = self.controls
        c.trim = self.band
        c.pre = self.state in ("pre", "cal_pre")
        c.gcal = self.state in ("cal_fall", "cal_count")
        if self.forced_gain is not None:
            c.gain = self.forced_gain
        elif self.state in ("cal_pre", "cal_fall", "cal_count"):
            c.gain = calibration.CAL_CODE
        else:
            c.gain = self.code
        c.run = self.state in ("trial", "locked", "gate")
        c.track = self.state in ("locked", "gate")
        c.fclk_en = self.state == "locked"
        c.lock = self.state == "locked"
        c.cal_fail = self.state == "cal_fail"


@dataclass
class Start:
    outcome: str
    lock_time_s: float
    band: int
    trials: int
    losses: int
    periods: int
    code: int = calibration.CAL_CODE
    calibrations: int = 0


def wake_up(params, f_ref, vc0, phase0_s, seed=0, divider_phase=0, max_cycles=1200,
            hold_cycles=200):
    """Wake the loop up under the sequencer and hold it after lock"""
    from model import tekmel_model

    period = 1.0 / f_ref
    loop = tekmel_model.Loop(params, f_ref, vc0, phase0_s, seed=seed)
    sequencer = Sequencer(divider_phase=divider_phase)
    controls = sequencer.controls
    sequencer._set_controls()
    lock_cycle = None
    held = 0
    cycle = None
    for n in range(max_cycles + hold_cycles):
        cycle = loop.cycle(pre=controls.pre, run=controls.run, track=controls.track,
                           trim=controls.trim, gcal=controls.gcal, gain=controls.gain)
        controls = sequencer.step(cycle)
        if controls.cal_fail:
            break
        if controls.lock:
            if lock_cycle is None:
                lock_cycle = n + 1
            held += 1
            if held >= hold_cycles:
                break
        else:
            lock_cycle = None
            held = 0
            if n >= max_cycles:
                break

    periods = tekmel_model.periods_spanned(cycle, period)
    if controls.cal_fail:
        outcome = "cal_fail"
    elif lock_cycle is None or held < hold_cycles:
        outcome = "no_lock"
    elif periods != 1 or len(cycle.out_rise_s) != 8:
        outcome = "harmonic"
    else:
        outcome = "locked"
    lock_time = lock_cycle * period if outcome == "locked" else max_cycles * period
    return Start(outcome, lock_time, sequencer.band, sequencer.trials, sequencer.losses, periods,
                 controls.gain, sequencer.calibrations)
