"""Wake-up sequencer and band search"""

from collections import deque
from dataclasses import dataclass, replace

from model import calibration

SYNC_STAGES = 2
BIAS_WAIT = 40
PRECHARGE = 4
PRECHARGE_LIMIT = 32
GATE_WAIT = 2
HIGH_CYCLE = 64
LOSS_CYCLES = 4
LOCK_COUNT = 32
TRIAL_TIMEOUT = 128
COUNT_CYCLES = 16
ADVANCE_MIN = 15
ADVANCE_MAX = 17
FASTEST_BAND = 3
DIVIDE = 8
GRAY_STATES = 16

ADDR_CONTROL = 0
ADDR_BAND = 1
ADDR_LOCK_COUNT = 2
ADDR_TIMEOUT = 3
ADDR_GAIN = 6
FORCE = 0x80

CALIBRATING = ("cal_pre", "cal_fall", "cal_count")
MEASURING = ("trial", "locked", "gate")


@dataclass
class Controls:
    bias_en: bool = False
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
    """The sequencer of rtl/tekmel_ctrl.sv, one reference cycle a step

    Cycle 0 starts at the first ref_clk edge after rst_n rises. step() takes the loop's
    cycle and returns the controls that the logic registers at the edge that ends it.
    """

    def __init__(self, divider_phase=0, forced_band=None, forced_gain=None):
        # Registers, a forced band or code as if written during the bias wait
        self.enable = True
        self.force_band = forced_band is not None
        self.forced_band = 0 if forced_band is None else forced_band
        self.lock_count = LOCK_COUNT
        self.timeout = TRIAL_TIMEOUT
        self.force_gain = forced_gain is not None
        self.forced_gain = calibration.CAL_CODE if forced_gain is None else forced_gain
        self.writes = []

        # The synchronised reset rises after the second ref_clk edge, so the logic spends
        # cycle 0 in reset
        self.state = "reset"
        self.resets_left = SYNC_STAGES - 1
        self.resume = "first"
        self.band = FASTEST_BAND
        self.count = 0
        self.in_window = 0
        self.outside = 0

        # Calibration count and code
        self.code = calibration.CAL_CODE
        self.cal_count = 0
        self.measured = 0

        # Two flops on each comparator output and on the Gray count
        self.high_sync = [False, False]
        self.low_sync = [False, False]
        self.count_sync = [0, 0]
        self.count_last = 0

        # fmon side: its own reset synchroniser takes two edges, then the divider counts
        self.fmon_resets_left = SYNC_STAGES
        self.divider = divider_phase % DIVIDE
        self.divided = 0

        # Gray steps of the unfinished 16-cycle window, and the last finished window
        self.advances = deque(maxlen=COUNT_CYCLES - 1)
        self.advance = 0
        self.advance_valid = False

        self.trials = 0
        self.calibrations = 0
        self.losses = 0
        self.controls = Controls()
        self._set_controls()

    # Registers
    def write(self, addr, data):
        """Register write in the cycle of the next step"""
        self.writes.append((addr, data))

    def _registers_next(self):
        """Register values after this cycle's writes, and whether restart was written"""
        values = {"enable": self.enable, "force_band": self.force_band,
                  "forced_band": self.forced_band, "lock_count": self.lock_count,
                  "timeout": self.timeout, "force_gain": self.force_gain,
                  "forced_gain": self.forced_gain}
        restart = False
        for addr, data in self.writes:
            if addr == ADDR_CONTROL:
                values["enable"] = bool(data & 1)
                restart = bool(data & 2)
            elif addr == ADDR_BAND:
                values["force_band"] = bool(data & FORCE)
                values["forced_band"] = data & 3
            elif addr == ADDR_LOCK_COUNT:
                values["lock_count"] = data & 0xFF
            elif addr == ADDR_TIMEOUT:
                values["timeout"] = data & 0xFF
            elif addr == ADDR_GAIN:
                values["force_gain"] = bool(data & FORCE)
                values["forced_gain"] = data & 15
        self.writes = []
        return values, restart

    # One cycle
    def step(self, cycle):
        """Take one loop cycle and return the controls of the next"""
        registers, restart = self._registers_next()
        edges = len(cycle.out_rise_s)

        # Hold the reset: writes are lost and the synchronisers stay cleared
        if self.state == "reset":
            self._count_fmon(edges)
            self.resets_left -= 1
            if self.resets_left <= 0:
                self.state = "off"
            self._set_controls()
            return replace(self.controls)

        self._sequence(registers, restart)

        # Shift the synchronisers
        self.count_last = self.count_sync[1]
        self._count_fmon(edges)
        self.high_sync = [bool(cycle.vc_high), self.high_sync[0]]
        self.low_sync = [bool(cycle.vc_low), self.low_sync[0]]
        self.count_sync = [self.divided, self.count_sync[0]]
        return replace(self.controls)

    def _count_fmon(self, edges):
        for _ in range(edges):
            if self.fmon_resets_left:
                self.fmon_resets_left -= 1
                continue
            self.divider = (self.divider + 1) % DIVIDE
            if self.divider == 0:
                self.divided = (self.divided + 1) % GRAY_STATES

    def _sequence(self, registers, restart):
        state = self.state
        high, low = self.high_sync[1], self.low_sync[1]
        enable = registers["enable"]
        force_band = registers["force_band"]
        first_band = registers["forced_band"] if force_band else FASTEST_BAND
        search_start = "pre" if registers["force_gain"] else "cal_pre"

        # Edge count of the window that this cycle may finish
        step = (self.count_sync[1] - self.count_last) % GRAY_STATES
        measuring = state in MEASURING
        window_done = measuring and len(self.advances) == COUNT_CYCLES - 1
        window_advance = sum(self.advances) + step

        # Lock and loss conditions, from the in-window count before this cycle
        in_range = not high and not low
        advance_good = self.advance_valid and ADVANCE_MIN <= self.advance <= ADVANCE_MAX
        window_good = ADVANCE_MIN <= window_advance <= ADVANCE_MAX
        lock_seen = self.in_window >= self.lock_count and advance_good
        low_seen = low and self.count >= SYNC_STAGES
        high_expired = high and self.count == HIGH_CYCLE - 1
        charged = self.count >= PRECHARGE - 1 and high
        charge_expired = self.count == PRECHARGE_LIMIT - 1 and not high
        trial_expired = self.count + 1 >= self.timeout
        loss_window = not in_range and self.outside == LOSS_CYCLES - 1
        loss_count = window_done and not window_good

        # Calibration count
        edges = calibration.thresholds()
        cal_value = self.cal_count if state == "cal_count" else 0
        cal_done = (state == "cal_fall" and not high and low) or (state == "cal_count" and low)
        cal_over = state == "cal_count" and not low and self.cal_count + 1 == edges[-1]
        cal_below = cal_value < edges[0]
        cal_expired = state == "cal_fall" and high and self.count == calibration.FALL_CYCLES + 1
        code = self.code
        if cal_done:
            code = 0 if cal_below else calibration.gain_code(cal_value)[0]
        elif cal_over:
            code = calibration.CODES - 1
        gain_set = registers["forced_gain"] if registers["force_gain"] else code
        band_changed = force_band and registers["forced_band"] != self.band
        gain_changed = gain_set != self.controls.gain

        # Choose the next state
        state_next, band, resume = state, self.band, self.resume
        count = min(self.count + 1, 255)
        if state == "off":
            if enable:
                state_next, count = "bias", 0
        elif state == "bias":
            if self.count == BIAS_WAIT - 1:
                state_next, band, count = search_start, first_band, 0
        elif state == "cal_pre":
            if charged:
                state_next, count = "cal_fall", 0
            elif charge_expired:
                state_next = "cal_fail"
        elif state in ("cal_fall", "cal_count"):
            if cal_done:
                state_next, count = ("cal_fail" if cal_below else "pre"), 0
            elif cal_over or cal_expired:
                state_next = "cal_fail"
            elif state == "cal_fall" and not high:
                state_next = "cal_count"
        elif state == "pre":
            if charged:
                state_next, count = "trial", 0
            elif charge_expired:
                state_next = "cal_fail"
        elif state == "trial":
            # The lock count is tested before vc_low, as the logic does
            if lock_seen:
                state_next = "locked"
            elif low_seen:
                if force_band or self.band == 0:
                    state_next = "cal_fail"
                else:
                    state_next, band, count = "pre", self.band - 1, 0
            elif high_expired or trial_expired:
                state_next = "cal_fail"
        elif state == "locked":
            if (not enable or restart or band_changed or gain_changed or loss_window
                    or loss_count):
                state_next, count = "gate", 0
                if not enable:
                    resume = "off"
                elif restart or band_changed or gain_changed:
                    resume = "first"
                elif loss_window and low:
                    resume = "slower"
                else:
                    resume = "first"
        elif state == "gate":
            if not enable:
                resume = "off"
            elif restart:
                resume = "first"
            if self.count == GATE_WAIT - 1:
                count = 0
                if resume == "off":
                    state_next = "off"
                elif resume == "slower" and (force_band or self.band == 0):
                    state_next = "cal_fail"
                else:
                    state_next = search_start
                    band = self.band - 1 if resume == "slower" else first_band

        # Disable and restart outside lock and the gate wait
        if state not in ("locked", "gate"):
            if not enable:
                state_next = "off"
            elif restart and state not in ("off", "bias"):
                state_next, band, count = search_start, first_band, 0

        # Calibration registers
        if state == "cal_pre":
            self.cal_count = 0
            self.measured = 0
        elif state == "cal_fall" and not high:
            self.cal_count = 1
        elif state == "cal_count":
            self.cal_count = min(self.cal_count + 1, 255)
        if cal_done:
            self.measured = cal_value
        elif cal_over:
            self.measured = edges[-1]
        self.code = code

        # Window and in-window counts
        trial_entry = state_next == "trial" and state != "trial"
        if trial_entry:
            self.advances.clear()
            self.advance_valid = False
        elif measuring:
            if window_done:
                self.advances.clear()
                self.advance = window_advance
                self.advance_valid = True
            else:
                self.advances.append(step)
        if not measuring or trial_entry or not in_range:
            self.in_window = 0
        else:
            self.in_window = min(self.in_window + 1, 255)
        if state != "locked" or in_range:
            self.outside = 0
        else:
            self.outside = min(self.outside + 1, 7)

        # Registers and state
        self.enable = enable
        self.force_band = force_band
        self.forced_band = registers["forced_band"]
        self.lock_count = registers["lock_count"]
        self.timeout = registers["timeout"]
        self.force_gain = registers["force_gain"]
        self.forced_gain = registers["forced_gain"]
        if state_next == "gate" and state == "locked":
            self.losses += 1
        if state_next == "pre" and state != "pre":
            self.trials += 1
        if state_next == "cal_pre" and state != "cal_pre":
            self.calibrations += 1
        self.state, self.band, self.resume, self.count = state_next, band, resume, count
        self._set_controls()

    def _set_controls(self):
        """Controls registered from the state; gain holds its code through the gate wait"""
        c = self.controls
        state = self.state
        c.bias_en = state not in ("reset", "off")
        c.pre = state in ("pre", "cal_pre")
        c.run = state in MEASURING
        c.track = state in ("locked", "gate")
        c.fclk_en = state == "locked"
        c.lock = state == "locked"
        c.cal_fail = state == "cal_fail"
        c.trim = self.band
        c.gcal = state in ("cal_fall", "cal_count")
        if state in CALIBRATING:
            c.gain = calibration.CAL_CODE
        elif state != "gate":
            c.gain = self.forced_gain if self.force_gain else self.code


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
