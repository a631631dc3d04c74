"""Sampled loop model"""

import heapq
import json
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from model import calibration
from tekmel import measure

PS = 1e-12
BANDS = 4
TAPS = 16
NOMINAL = Path(__file__).resolve().parent / "nominal_tt.json"

# Longest stretch over which a pump current is taken as constant
PUMP_STEP_S = 0.5e-9

# The window comparator's four output transitions, each with its own delay
TRANSITIONS = ("high_rise", "high_fall", "low_rise", "low_fall")

# A precharge curve must start within this of 0 V
PRECHARGE_START_V = 0.010


class ParamsError(ValueError):
    pass


def monotone_slopes(x, y):
    """Knot slopes of a shape-preserving cubic (Fritsch and Carlson)"""
    h = np.diff(x)
    delta = np.diff(y) / h
    slopes = np.zeros_like(y)
    for k in range(1, y.size - 1):
        if delta[k - 1] * delta[k] > 0:
            w1 = 2 * h[k] + h[k - 1]
            w2 = h[k] + 2 * h[k - 1]
            slopes[k] = (w1 + w2) / (w1 / delta[k - 1] + w2 / delta[k])
    slopes[0] = delta[0]
    slopes[-1] = delta[-1]
    if y.size > 2:
        for end, inner, step in ((0, 0, 1), (-1, -1, -1)):
            h0, h1 = (h[0], h[1]) if step == 1 else (h[-1], h[-2])
            d0, d1 = (delta[0], delta[1]) if step == 1 else (delta[-1], delta[-2])
            slope = ((2 * h0 + h1) * d0 - h0 * d1) / (h0 + h1)
            if slope * d0 <= 0:
                slope = 0.0
            elif d0 * d1 <= 0 and abs(slope) > abs(3 * d0):
                slope = 3 * d0
            slopes[end] = slope
    return slopes


def monotone_cubic(x, y, slopes, at):
    """Value and slope of the cubic at one point, held flat beyond the ends"""
    if at <= x[0]:
        return float(y[0]), 0.0
    if at >= x[-1]:
        return float(y[-1]), 0.0
    k = int(np.searchsorted(x, at)) - 1
    h = x[k + 1] - x[k]
    t = (at - x[k]) / h
    h00, h10, h01, h11 = (2 * t ** 3 - 3 * t ** 2 + 1, t ** 3 - 2 * t ** 2 + t,
                          -2 * t ** 3 + 3 * t ** 2, t ** 3 - t ** 2)
    value = h00 * y[k] + h10 * h * slopes[k] + h01 * y[k + 1] + h11 * h * slopes[k + 1]
    d00, d10, d01, d11 = (6 * t ** 2 - 6 * t, 3 * t ** 2 - 4 * t + 1,
                          -6 * t ** 2 + 6 * t, 3 * t ** 2 - 2 * t)
    slope = (d00 * y[k] + d10 * h * slopes[k] + d01 * y[k + 1] + d11 * h * slopes[k + 1]) / h
    return float(value), float(slope)


def lag_weights(shares):
    """FIR weights on the settled delay that give each edge's delay"""
    shares = [float(x) for x in shares]
    if not shares:
        raise ValueError("no lag shares")
    weights = [shares[0]] + [shares[i] - shares[i - 1] for i in range(1, len(shares))]
    weights.append(1.0 - shares[-1])
    return np.array(weights)


def _curve(vc, values, name, vdd, falling=False):
    vc = np.asarray(vc, dtype=float)
    values = np.asarray(values, dtype=float)
    if vc.ndim != 1 or vc.size < 2 or vc.shape != values.shape:
        raise ParamsError(f"{name}: vc and values must be two or more matching points")
    if not np.all(np.isfinite(vc)) or not np.all(np.isfinite(values)):
        raise ParamsError(f"{name}: holds a value that is not finite")
    if np.any(np.diff(vc) <= 0):
        raise ParamsError(f"{name}: vc is not strictly rising")
    if vc[0] > 1e-3 or vc[-1] < vdd - 1e-3:
        raise ParamsError(f"{name}: covers {vc[0]:.3f} to {vc[-1]:.3f} V, not 0 V to VDD")
    if falling and (np.any(np.diff(values) > 0) or values[-1] >= values[0]):
        raise ParamsError(f"{name}: delay does not fall with vc")
    return vc, values


@dataclass
class Params:
    delay: list
    icp_vc: np.ndarray
    icp_up: np.ndarray
    icp_dn: np.ndarray
    leak_a: float
    cap_f: float
    reset_s: float
    v_lo: float
    v_hi: float
    hyst_v: float
    track_v: float
    v0: float
    vdd: float
    lag: list
    detector_error_s: list = None
    detector_width_s: list = None
    cal_sink_a: np.ndarray = None
    gain_ratio: list = None
    precharge_t_s: list = None
    precharge_vc: list = None
    comparator_delay_s: dict = None
    header: str = ""
    extra: dict = field(default_factory=dict)

    def __post_init__(self):
        self.check()

    def check(self):
        """Refuse a parameter set that the loop cannot run on"""
        for name in ("leak_a", "cap_f", "reset_s", "v_lo", "v_hi", "hyst_v", "track_v",
                     "v0", "vdd"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ParamsError(f"{name} is not a finite number: {value!r}")
        if not 0.5 < self.vdd < 2.0:
            raise ParamsError(f"vdd of {self.vdd} V is not a supply of this process")
        if not self.cap_f > 0 or not self.reset_s >= 0:
            raise ParamsError("cap_f must be positive and reset_s not negative")
        if not 0 <= self.v0 < self.v_lo < self.v_hi < self.vdd:
            raise ParamsError(f"levels out of order: v0 {self.v0}, v_lo {self.v_lo}, "
                              f"v_hi {self.v_hi}, vdd {self.vdd}")
        if self.hyst_v < 0 or self.track_v < 0:
            raise ParamsError("hyst_v and track_v must not be negative")
        if len(self.delay) != BANDS:
            raise ParamsError(f"delay holds {len(self.delay)} bands, not {BANDS}")
        self.delay = [_curve(vc, d, f"band {b} delay", self.vdd, falling=True)
                      for b, (vc, d) in enumerate(self.delay)]
        for b, (_, d) in enumerate(self.delay):
            if np.any(d <= 0) or np.any(d > 1e-6):
                raise ParamsError(f"band {b} delay outside 0 to 1 us")
        self._slopes = [monotone_slopes(vc, d) for vc, d in self.delay]
        self.icp_vc, self.icp_up = _curve(self.icp_vc, self.icp_up, "icp_up", self.vdd)
        _, self.icp_dn = _curve(self.icp_vc, self.icp_dn, "icp_dn", self.vdd)
        if np.any(self.icp_up < 0) or np.any(self.icp_dn < 0):
            raise ParamsError("pump currents must not be negative")
        lag = [float(x) for x in self.lag]
        if not lag or any(not 0 <= x <= 1.2 for x in lag):
            raise ParamsError(f"lag shares must lie in 0 to 1.2: {self.lag}")
        self.lag = lag
        self._check_detector()
        self._check_calibration()
        self._check_precharge()

    def _check_calibration(self):
        """Calibration sink on the pump's vc grid, and the gain code's Icp ratios

        Without measured values the sink is taken as 1/16 of the DN current and the
        ratios as the code's design factors.
        """
        if self.cal_sink_a is None:
            self.cal_sink_a = self.icp_dn / 16
        sink = np.asarray(self.cal_sink_a, dtype=float)
        if sink.shape != self.icp_vc.shape or not np.all(np.isfinite(sink)):
            raise ParamsError("cal_sink_a must be finite and match the icp_vc grid")
        if np.any(sink < 0):
            raise ParamsError("cal_sink_a must not be negative")
        self.cal_sink_a = sink
        if self.gain_ratio is None:
            self.gain_ratio = [calibration.factor(g) for g in range(calibration.CODES)]
        ratio = [float(x) for x in self.gain_ratio]
        if len(ratio) != calibration.CODES or not all(math.isfinite(x) and x > 0 for x in ratio):
            raise ParamsError(f"gain_ratio must hold {calibration.CODES} positive ratios")
        if abs(ratio[calibration.CAL_CODE] - 1) > 1e-6:
            raise ParamsError("gain_ratio at the calibration code must be 1")
        if np.any(np.diff(ratio) <= 0):
            raise ParamsError("gain_ratio must rise with the code")
        self.gain_ratio = ratio

    def _check_precharge(self):
        """Precharge curve from 0 V and the comparator's output delays, both or neither

        Without them the loop refuses a cycle with pre high, and the comparator
        switches without delay.
        """
        given = [self.precharge_t_s is not None, self.precharge_vc is not None,
                 self.comparator_delay_s is not None]
        if not any(given):
            return
        if not all(given):
            raise ParamsError("precharge_t_s, precharge_vc and comparator_delay_s come together")
        t = np.asarray(self.precharge_t_s, dtype=float)
        vc = np.asarray(self.precharge_vc, dtype=float)
        if t.ndim != 1 or t.size < 2 or t.shape != vc.shape:
            raise ParamsError("precharge: times and vc must be two or more matching points")
        if not np.all(np.isfinite(t)) or not np.all(np.isfinite(vc)):
            raise ParamsError("precharge: holds a value that is not finite")
        if t[0] != 0 or np.any(np.diff(t) <= 0):
            raise ParamsError("precharge: times must start at 0 s and rise strictly")
        if abs(vc[0]) > PRECHARGE_START_V:
            raise ParamsError(f"precharge: starts at {vc[0]:.4f} V, not from 0 V")
        if np.any(np.diff(vc) <= 0):
            raise ParamsError("precharge: vc must rise strictly")
        if not self.v_hi < vc[-1] <= self.vdd:
            raise ParamsError(f"precharge: ends at {vc[-1]:.4f} V, not between V_hi and VDD")
        delays = self.comparator_delay_s
        if not isinstance(delays, dict) or set(delays) != set(TRANSITIONS):
            raise ParamsError(f"comparator_delay_s must give exactly {', '.join(TRANSITIONS)}")
        delays = {name: float(delays[name]) for name in TRANSITIONS}
        if not all(math.isfinite(d) and 0 <= d < 1e-6 for d in delays.values()):
            raise ParamsError(f"comparator delays must lie in 0 to 1 us: {delays}")
        self.precharge_t_s, self.precharge_vc, self.comparator_delay_s = t, vc, delays

    def has_precharge(self):
        return self.precharge_t_s is not None

    def comparator_delay(self, transition):
        """Delay of one comparator transition, 0 without measured delays"""
        if self.comparator_delay_s is None:
            return 0.0
        return self.comparator_delay_s[transition]

    def precharged(self, vc, seconds):
        """vc after a precharge of this many seconds from vc, along the measured curve

        The curve's time at vc is advanced by the duration and the curve read
        there. Beyond its last point vc approaches VDD exponentially at the last
        segment's slope, as the switch's RC charge does; holding the last value
        would leave vc a few millivolts short of VDD however long pre stays high.
        """
        if not self.has_precharge():
            raise ParamsError("the parameters carry no precharge curve, so the loop cannot "
                              "precharge; an instant precharge to VDD would hide the "
                              "calibration's race with vc_high")
        return self._precharge_level(self.precharge_time(vc) + seconds)

    def _precharge_tail(self):
        """Last point of the curve, its gap to VDD and the tail's rate"""
        t, vc = self.precharge_t_s, self.precharge_vc
        gap = self.vdd - vc[-1]
        slope = (vc[-1] - vc[-2]) / (t[-1] - t[-2])
        return t[-1], gap, slope / gap if gap > 0 else math.inf

    def precharge_time(self, vc):
        """Time along the precharge curve at which it reaches vc"""
        if not self.has_precharge():
            raise ParamsError("the parameters carry no precharge curve")
        t, curve = self.precharge_t_s, self.precharge_vc
        if vc <= curve[-1]:
            return float(np.interp(vc, curve, t))
        t_end, gap, rate = self._precharge_tail()
        if vc >= self.vdd:
            return math.inf
        return t_end + math.log(gap / (self.vdd - vc)) / rate

    def _precharge_level(self, time):
        """vc on the precharge curve at a time from its start"""
        t, curve = self.precharge_t_s, self.precharge_vc
        if time <= t[-1]:
            return float(np.interp(time, t, curve))
        t_end, gap, rate = self._precharge_tail()
        if math.isinf(time) or gap <= 0:
            return self.vdd
        return self.vdd - gap * math.exp(-rate * (time - t_end))

    def _check_detector(self):
        """Pump-gate width difference (UP less DN) against phase error, or None for an ideal PFD"""
        if self.detector_error_s is None and self.detector_width_s is None:
            return
        if self.detector_error_s is None or self.detector_width_s is None:
            raise ParamsError("the detector needs both its errors and its widths")
        error = np.asarray(self.detector_error_s, dtype=float)
        width = np.asarray(self.detector_width_s, dtype=float)
        if error.ndim != 1 or error.size < 3 or error.shape != width.shape:
            raise ParamsError("detector: errors and widths must be three or more matching points")
        if not np.all(np.isfinite(error)) or not np.all(np.isfinite(width)):
            raise ParamsError("detector: holds a value that is not finite")
        if np.any(np.diff(error) <= 0) or not error[0] < 0 < error[-1]:
            raise ParamsError("detector: errors must rise strictly through zero")
        if np.any(np.diff(width) <= 0):
            raise ParamsError("detector: the UP less DN width must rise with the error")

        # Take out the width at zero error, which only moves the lock point
        self.detector_error_s = error
        self.detector_width_s = width - float(np.interp(0.0, error, width))

    def detector_width(self, error):
        """UP less DN gate time for a phase error; beyond the table the reset passes it at gain one"""
        if self.detector_error_s is None:
            return float(error)
        errors, widths = self.detector_error_s, self.detector_width_s
        if error < errors[0]:
            return float(widths[0] + error - errors[0])
        if error > errors[-1]:
            return float(widths[-1] + error - errors[-1])
        return float(np.interp(error, errors, widths))

    def detector_gain(self):
        """Small-signal gain of the detector: the width slope across the errors either side of zero"""
        if self.detector_error_s is None:
            return 1.0
        errors, widths = self.detector_error_s, self.detector_width_s
        below = int(np.flatnonzero(errors < 0)[-1])
        above = int(np.flatnonzero(errors > 0)[0])
        return float((widths[above] - widths[below]) / (errors[above] - errors[below]))

    def band_delay(self, band, vc):
        vc_points, d = self.delay[band]
        return monotone_cubic(vc_points, d, self._slopes[band], vc)[0]

    def delay_slope(self, band, vc):
        """dD/dvc from the delay curve, s/V"""
        vc_points, d = self.delay[band]
        return monotone_cubic(vc_points, d, self._slopes[band], vc)[1]

    def icp(self, vc, code=calibration.CAL_CODE):
        """UP and DN pump currents at a gain code"""
        ratio = self.gain_ratio[self._code(code)]
        return (ratio * float(np.interp(vc, self.icp_vc, self.icp_up)),
                ratio * float(np.interp(vc, self.icp_vc, self.icp_dn)))

    def cal_sink(self, vc, code=calibration.CAL_CODE):
        """Calibration sink current while gcal is high, positive pulling vc down"""
        return self.gain_ratio[self._code(code)] * float(np.interp(vc, self.icp_vc, self.cal_sink_a))

    @staticmethod
    def _code(code):
        if int(code) != code or not 0 <= code < calibration.CODES:
            raise ValueError(f"gain code {code!r} is outside 0 to {calibration.CODES - 1}")
        return int(code)

    def lock_vc(self, band, period):
        """vc at which the band's delay equals the period, or None outside 0 V to VDD"""
        vc_points, d = self.delay[band]
        if not d[-1] <= period <= d[0]:
            return None
        low, high = float(vc_points[0]), float(vc_points[-1])
        for _ in range(60):
            mid = 0.5 * (low + high)
            if self.band_delay(band, mid) > period:
                low = mid
            else:
                high = mid
        return 0.5 * (low + high)

    def lag_weights(self):
        return lag_weights(self.lag)

    def to_json(self):
        return {
            "header": self.header,
            "delay": [{"vc": vc.tolist(), "delay_s": d.tolist()} for vc, d in self.delay],
            "icp_vc": self.icp_vc.tolist(),
            "icp_up": self.icp_up.tolist(),
            "icp_dn": self.icp_dn.tolist(),
            "leak_a": self.leak_a,
            "cap_f": self.cap_f,
            "reset_s": self.reset_s,
            "v_lo": self.v_lo,
            "v_hi": self.v_hi,
            "hyst_v": self.hyst_v,
            "track_v": self.track_v,
            "v0": self.v0,
            "vdd": self.vdd,
            "lag": self.lag,
            "detector_error_s": None if self.detector_error_s is None else self.detector_error_s.tolist(),
            "detector_width_s": None if self.detector_width_s is None else self.detector_width_s.tolist(),
            "cal_sink_a": self.cal_sink_a.tolist(),
            "gain_ratio": self.gain_ratio,
            "precharge_t_s": None if self.precharge_t_s is None else self.precharge_t_s.tolist(),
            "precharge_vc": None if self.precharge_vc is None else self.precharge_vc.tolist(),
            "comparator_delay_s": self.comparator_delay_s,
            "extra": self.extra,
        }

    def save(self, path):
        Path(path).write_text(json.dumps(self.to_json(), indent=1) + "\n")

    @classmethod
    def from_json(cls, data):
        if not isinstance(data, dict):
            raise ParamsError("parameters must be a JSON object")
        known = {"header", "delay", "icp_vc", "icp_up", "icp_dn", "leak_a", "cap_f", "reset_s",
                 "v_lo", "v_hi", "hyst_v", "track_v", "v0", "vdd", "lag", "extra"}
        optional = {"header", "extra", "detector_error_s", "detector_width_s", "cal_sink_a",
                    "gain_ratio", "precharge_t_s", "precharge_vc", "comparator_delay_s"}
        known |= optional
        unknown = set(data) - known
        missing = known - set(data) - optional
        if unknown or missing:
            raise ParamsError(f"unknown fields {sorted(unknown)}, missing fields {sorted(missing)}")
        try:
            delay = [(band["vc"], band["delay_s"]) for band in data["delay"]]
        except (TypeError, KeyError) as error:
            raise ParamsError(f"bad delay table: {error}") from None
        fields = {key: data[key] for key in known - {"delay"} if key in data}
        return cls(delay=delay, **fields)

    @classmethod
    def load(cls, path):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except FileNotFoundError:
            raise ParamsError(f"{path}: no such parameter file") from None
        except json.JSONDecodeError as error:
            raise ParamsError(f"{path}: not JSON ({error})") from None
        return cls.from_json(data)


def nominal():
    """Parameters of the typical corner, as last generated by the model bench"""
    return Params.load(NOMINAL)


@dataclass
class Cycle:
    vc: float
    vc_high: bool
    vc_low: bool
    error_s: float
    out_rise_s: list
    delay_s: float = 0.0


def crossing(t0, v0, t1, v1, level):
    """Time at which a straight stretch from (t0, v0) to (t1, v1) passes level"""
    if v1 == v0:
        return t0
    return min(max(t0 + (t1 - t0) * (level - v0) / (v1 - v0), t0), t1)


class DelayedOutput:
    """One comparator output behind its delays

    state follows vc through the trip points at once; the output takes a new
    state only once that state has held for longer than the transition's delay
    (rise_s to high, fall_s to low), so a shorter excursion leaves it unchanged.
    """

    def __init__(self, state, rise_s, fall_s):
        self.state = self.out = bool(state)
        self.since = -math.inf
        self.rise_s = rise_s
        self.fall_s = fall_s

    def settle(self, t):
        """The output at time t"""
        delay = self.rise_s if self.state else self.fall_s
        if self.out != self.state and t - self.since > delay:
            self.out = self.state
        return self.out

    def set(self, state, t):
        """A new state from time t"""
        if state != self.state:
            self.settle(t)
            self.state, self.since = state, t


class Loop:
    """Sampled loop, one step a reference period, with tap 0 taken as the reference edge"""

    def __init__(self, params, f_ref, vc0, phase0_s, seed=0):
        self.p = params
        self.period = 1.0 / f_ref
        self.vc = min(max(float(vc0), 0.0), params.vdd)
        self.phase0 = float(phase0_s)
        self.rng = np.random.default_rng(seed)
        self.weights = params.lag_weights()
        self.time = 0.0
        self.n = 0
        self.gcal = False
        self.pre = False
        self.code = calibration.CAL_CODE

        # PFD state
        self.armed = False
        self.shot = False
        self.up = False
        self.dn = False
        self.reset_end = None
        self.t_up = None
        self.t_dn = None

        # Line state: settled delays of past launches, edges still in flight
        self.settled = []
        self.edges = []
        self.arrivals = []

        # Comparator latches power up either way inside the hysteresis, settled
        p = params
        self.track = False
        self.comparator_high = DelayedOutput(bool(self.rng.integers(2)),
                                             p.comparator_delay("high_rise"),
                                             p.comparator_delay("high_fall"))
        self.comparator_low = DelayedOutput(bool(self.rng.integers(2)),
                                            p.comparator_delay("low_rise"),
                                            p.comparator_delay("low_fall"))
        self._compare(self.time)
        for output in (self.comparator_high, self.comparator_low):
            output.out = output.state

    # Window comparator
    # Each output's state follows vc through its trip points with the hysteresis,
    # and the output takes a new state once it has held for longer than that
    # transition's delay (DelayedOutput). vc is followed as straight stretches in
    # time: the pump's steps, the precharge curve's steps and the detector's
    # charge jumps, so every crossing keeps its time inside the period.
    @property
    def high(self):
        return self.comparator_high.out

    @property
    def low(self):
        return self.comparator_low.out

    def thresholds(self, track):
        widen = self.p.track_v if track else 0.0
        return self.p.v_lo - widen, self.p.v_hi + widen

    def _compare(self, t):
        """The states at vc as it stands, at time t (a period's start, when track may move)"""
        self._follow(t, self.vc, t, self.vc)

    def _follow(self, t0, v0, t1, v1):
        """The states along a straight stretch of vc from (t0, v0) to (t1, v1)"""
        low, high = self.thresholds(self.track)
        hyst = self.p.hyst_v

        # vc_high is set above V_hi and cleared below V_hi less the hysteresis
        out = self.comparator_high
        if not out.state and v1 > high:
            out.set(True, crossing(t0, v0, t1, v1, high))
        elif out.state and v1 < high - hyst:
            out.set(False, crossing(t0, v0, t1, v1, high - hyst))

        # vc_low is set below V_lo less the hysteresis and cleared above V_lo
        out = self.comparator_low
        if not out.state and v1 < low - hyst:
            out.set(True, crossing(t0, v0, t1, v1, low - hyst))
        elif out.state and v1 > low:
            out.set(False, crossing(t0, v0, t1, v1, low))

    def _move_vc(self, t0, t1, vc):
        """Take vc to a new value over t0 to t1, following the comparator along the way"""
        v0 = self.vc
        self.vc = min(max(vc, 0.0), self.p.vdd)
        self._follow(t0, v0, t1, self.vc)

    # Charge pump and leakage, or the precharge while pre is high
    def _pump(self, t_from, t_to):
        p = self.p
        t = t_from
        while t < t_to:
            step = min(PUMP_STEP_S, t_to - t)
            if self.pre:
                # The precharge switch alone moves vc, along the measured curve
                after = p.precharged(self.vc, step)
            else:
                i_up, i_dn = p.icp(self.vc, self.code)
                current = p.leak_a + (i_up if self.up else 0.0) - (i_dn if self.dn else 0.0)
                if self.gcal:
                    current -= p.cal_sink(self.vc, self.code)
                after = self.vc + current * step / p.cap_f
            self._move_vc(t, t + step, after)
            t += step

    # Phase detector
    def _ref_edge(self, t):
        if not self.armed:
            return
        if self.shot:
            self.shot = False
            return
        if self.reset_end is not None:
            return
        if not self.up:
            self.up, self.t_up = True, t
        if self.dn:
            self._reset(t)

    def _fb_edge(self, t):
        if not self.armed or self.shot or self.reset_end is not None:
            return
        if not self.dn:
            self.dn, self.t_dn = True, t
        if self.up:
            self._reset(t)

    def _reset(self, t):
        """Schedule the reset, and charge the detector's width beyond the phase error itself

        The event walk gives UP and DN a difference of exactly the error; the measured
        detector gives more near zero, so the surplus comes from the leading pump.
        """
        self.reset_end = t + self.p.reset_s
        if self.pre:
            return
        error = self.t_dn - self.t_up
        surplus = self.p.detector_width(error) - error
        i_up, i_dn = self.p.icp(self.vc, self.code)
        charge = i_up * surplus if surplus > 0 else i_dn * surplus
        self._move_vc(t, t, self.vc + charge / self.p.cap_f)

    def _launch(self, band, t_edge):
        """Delay of the edge that entered the line at t_edge, through the bias-path lag"""
        self.settled.append(self.p.band_delay(band, self.vc))
        if len(self.settled) == 1:
            self.settled *= len(self.weights)
        del self.settled[:-len(self.weights)]
        history = np.array(self.settled[::-1])
        delay = float(np.dot(self.weights, history))
        self.edges.append((t_edge, delay))
        heapq.heappush(self.arrivals, t_edge + delay)
        return delay

    def _fill_line(self, band):
        """Edges launched before the first cycle at the starting vc, shifted by phase0"""
        delay = self.p.band_delay(band, self.vc)
        for k in range(1, int(delay / self.period) + 3):
            t_edge = -k * self.period + self.phase0
            self.edges.append((t_edge, delay))
            if t_edge + delay >= 0:
                heapq.heappush(self.arrivals, t_edge + delay)

    def cycle(self, pre, run, track, trim, gcal=0, gain=calibration.CAL_CODE):
        """One reference period under the logic's controls

        While pre is high vc follows the measured precharge curve from its present
        value (Params.precharged) and the pump, sink and leakage are left out. The
        comparator's outputs are those at the period's end, each behind its delay.
        """
        band = int(trim)
        if not 0 <= band < BANDS:
            raise ValueError(f"trim {trim!r} is not a band")
        self.code = self.p._code(gain)
        self.gcal = bool(gcal)
        self.pre = bool(pre)
        if self.pre and not self.p.has_precharge():
            raise ParamsError("pre is high, but the parameters carry no precharge curve")
        self.track = bool(track)
        if self.n == 0:
            self._fill_line(band)
        start = self.time
        end = start + self.period
        deadline = start + 0.5 * self.period

        # Arm on the rise of run, so the shot pulse swallows this cycle's tap 0 edge
        if run and not self.armed:
            self.armed = True
            self.shot = True
        if not run:
            self.armed = False
            self.shot = False
            self.up = self.dn = False
            self.reset_end = None

        # The thresholds take this period's track from its start
        self._compare(start)

        # Walk the events of the period in time order
        t = start
        self._ref_edge(t)
        delay = None
        while True:
            if delay is None and (not (self.up or self.dn) or t >= deadline):
                delay = self._launch(band, start)
            candidates = [end]
            if self.arrivals:
                candidates.append(self.arrivals[0])
            if self.reset_end is not None:
                candidates.append(self.reset_end)
            if delay is None:
                candidates.append(deadline)
            t_next = max(min(candidates), t)
            if t_next >= end:
                break
            self._pump(t, t_next)
            t = t_next
            if self.reset_end is not None and t >= self.reset_end:
                self.up = self.dn = False
                self.reset_end = None
            while self.arrivals and self.arrivals[0] <= t:
                heapq.heappop(self.arrivals)
                self._fb_edge(t)
        self._pump(t, end)

        # Output edges, and the comparator's outputs as they stand at the period's end
        rises = self._output_rises(start, end)
        self.comparator_high.settle(end)
        self.comparator_low.settle(end)
        self.time = end
        self.n += 1
        return Cycle(vc=self.vc, vc_high=self.high, vc_low=self.low,
                     error_s=delay - self.period, out_rise_s=rises, delay_s=delay)

    def _output_rises(self, start, end):
        """Rising edges of the combiner: high from each even tap to the next odd tap"""
        pulses = []
        for t_edge, delay in self.edges:
            cell = delay / TAPS
            for j in range(TAPS // 2):
                rise = t_edge + 2 * j * cell
                pulses.append((rise, rise + cell))
        self.edges = [(t_edge, delay) for t_edge, delay in self.edges if t_edge + delay > end]
        pulses.sort()

        # Merge pulses that overlap, since the merge tree cannot make two rises of them
        rises = []
        high_until = -math.inf
        for rise, fall in pulses:
            if rise > high_until and start <= rise < end:
                rises.append(rise - start)
            high_until = max(high_until, fall)
        return rises


# Gain calibration
def calibrate(params, f_ref, max_cycles=None):
    """Calibration count, gain code and failure at one reference, as the logic runs it

    vc starts at VDD when pre falls and gcal rises, and falls at the calibration sink
    (and the leakage) over C, integrated in the Loop's own steps. vc_high falls and
    vc_low rises a comparator delay after vc crosses their falling trip points,
    and the count is taken from those times with calibration.count_cycles. A
    vc_high that has not fallen by calibration.FALL_CYCLES gives (None, None, True),
    and a count that reaches the ladder's end before vc_low rises gives that end
    and the top code, failed.
    """
    if not f_ref > 0:
        raise ValueError(f"f_ref {f_ref!r} must be positive")
    period = 1.0 / f_ref
    high_trip = params.v_hi - params.hyst_v
    low_trip = params.v_lo - params.hyst_v
    high_delay = params.comparator_delay("high_fall")
    low_delay = params.comparator_delay("low_rise")
    top = calibration.thresholds()[-1]
    if max_cycles is None:
        max_cycles = calibration.FALL_CYCLES + top + 2

    vc = params.vdd
    t_high = t_low = None
    for n in range(max_cycles):
        start = n * period
        t = 0.0
        while t < period:
            step = min(PUMP_STEP_S, period - t)
            current = params.leak_a - params.cal_sink(vc)
            after = min(max(vc + current * step / params.cap_f, 0.0), params.vdd)
            for trip in (high_trip, low_trip):
                if vc >= trip > after:
                    crossed = start + t + step * (vc - trip) / (vc - after)
                    if trip == high_trip and t_high is None:
                        t_high = crossed + high_delay
                    elif trip == low_trip and t_low is None:
                        t_low = crossed + low_delay
            vc = after
            t += step

        # Stop as the logic does, on its time-outs
        edge = n + 1
        if t_low is not None:
            break
        if edge >= calibration.FALL_CYCLES and (t_high is None or t_high >= edge * period):
            return None, None, True
        if t_high is not None and edge - math.ceil(t_high / period) >= top - 1:
            return top, calibration.CODES - 1, True
    else:
        return None, None, True

    # vc_low may rise a delay after the loop has stopped, so the edges run on past it
    edges = period * np.arange(1, math.ceil(t_low / period) + 2)
    count = calibration.count_cycles(t_high, t_low, edges)
    if count >= top:
        return top, calibration.CODES - 1, True
    code, fail = calibration.gain_code(count)
    return count, code, fail


def periods_spanned(cycle, period):
    """Reference periods that the line's delay spans: 1 at lock, 2 or more on a harmonic"""
    return int(round(cycle.delay_s / period))


# Closed-loop transfer
def _transfer(w, beta, weights):
    z = np.exp(1j * np.asarray(w, dtype=float))
    lag = sum(weight * z ** -i for i, weight in enumerate(weights))
    return np.abs(beta * lag / (z - 1 + beta * lag))


def bandwidth_hz(beta, f_ref, lag=None):
    """Exact 3 dB point of beta L(z) / (z - 1 + beta L(z)), L = 1 without lag"""
    if not beta > 0 or not f_ref > 0:
        raise ValueError(f"beta {beta!r} and f_ref {f_ref!r} must be positive")
    level = 1 / math.sqrt(2)
    if lag is None:
        a = 1 - beta
        cos_w = (1 + a * a - 2 * beta * beta) / (2 * a) if a != 0 else -2.0
        if cos_w < -1:
            return math.inf
        return math.acos(min(cos_w, 1.0)) * f_ref / (2 * math.pi)

    # Find the first fall below 3 dB, then bisect
    weights = lag_weights(lag)
    grid = np.linspace(1e-6, math.pi, 20000)
    below = np.flatnonzero(_transfer(grid, beta, weights) < level)
    if below.size == 0:
        return math.inf
    k = int(below[0])
    low, high = grid[max(k - 1, 0)], grid[k]
    for _ in range(60):
        mid = 0.5 * (low + high)
        if _transfer(mid, beta, weights) < level:
            high = mid
        else:
            low = mid
    return 0.5 * (low + high) * f_ref / (2 * math.pi)


def _stable(beta, weights):
    """True when every closed-loop pole lies inside the unit circle"""
    # z^K (z - 1) + beta sum w_i z^(K - i), highest power first
    poly = np.zeros(len(weights) + 1)
    poly[0] = 1.0
    poly[1] = -1.0
    poly[1:] += beta * np.asarray(weights, dtype=float)
    return bool(np.max(np.abs(np.roots(poly))) < 1.0)


def peaking_db(beta, lag=None, points=20000):
    """Largest gain of beta L(z) / (z - 1 + beta L(z)) in dB, infinite for an unstable loop

    The gain is 0 dB at zero frequency, so a loop without peaking reads 0.
    """
    if not beta > 0 or not math.isfinite(beta):
        raise ValueError(f"beta {beta!r} must be positive and finite")
    weights = np.array([1.0]) if lag is None else lag_weights(lag)
    if not np.all(np.isfinite(weights)):
        raise ValueError(f"lag shares {lag!r} are not finite")
    if not _stable(beta, weights):
        return math.inf

    # Search a coarse grid, then a fine one around its largest point
    grid = np.linspace(0.0, math.pi, points)
    gain = _transfer(grid, beta, weights)
    k = int(np.argmax(gain))
    step = grid[1] - grid[0]
    fine = np.linspace(max(grid[k] - step, 0.0), min(grid[k] + step, math.pi), 401)
    largest = max(float(gain[k]), float(np.max(_transfer(fine, beta, weights))))
    return max(20 * math.log10(largest), 0.0)


def loop_beta(params, band, f_ref, pump="mean", code=calibration.CAL_CODE):
    """beta = G Icp |dD/dvc| / C at the band's lock point, or None if the band cannot reach it

    G is the detector's small-signal gain, 1 for an ideal detector, and Icp is taken at
    the gain code.
    """
    vc = params.lock_vc(band, 1.0 / f_ref)
    if vc is None:
        return None, None
    i_up, i_dn = params.icp(vc, code)
    icp = {"mean": 0.5 * (i_up + i_dn), "up": i_up, "dn": i_dn,
           "min": min(i_up, i_dn), "max": max(i_up, i_dn)}[pump]
    gain = params.detector_gain()
    return gain * icp * abs(params.delay_slope(band, vc)) / params.cap_f, vc


# Phase-step response
def step_response(params, band, f_ref, e0_s, cycles, code=calibration.CAL_CODE):
    """Phase error e_n of a start e0 from lock, the PFD armed on the first counted edge"""
    period = 1.0 / f_ref
    vc = params.lock_vc(band, period + e0_s)
    if vc is None:
        raise ValueError(f"band {band} cannot start {e0_s / PS:.0f} ps off a {period * 1e9:.3f} ns period")
    loop = Loop(params, f_ref, vc, 0.0)
    return np.array([loop.cycle(pre=False, run=True, track=True, trim=band, gain=code).error_s
                     for _ in range(cycles)])


# The loop bench's start: a delay error of -0.3 ns, fitted over cycles 5 to 39
START_ERROR_S = -0.3e-9
START_CYCLES = 40
FIT_FIRST = 5


def start_fit(params, band, f_ref, code=calibration.CAL_CODE, e0_s=START_ERROR_S,
              cycles=START_CYCLES):
    """The loop bench's single-exponential fit of a start run in the model, and its errors

    The model carries the parameters' own bias-path lag, so the fit's residual shows
    what the lag leaves that one exponential cannot follow.
    """
    if not params.lag:
        raise ParamsError("the parameters carry no bias-path lag")
    e = step_response(params, band, f_ref, e0_s, cycles, code)
    if not np.all(np.isfinite(e)):
        raise ValueError("the start gave an error that is not finite")
    return measure.fit_decay(e, first=FIT_FIRST, last=cycles - 1), e


def step_error_pct(e_model, e_transistor, s_transistor, threshold=20 * PS):
    """Larger of the beta mismatch and the worst point-wise difference over the first error, in %"""
    e_model = np.asarray(e_model, dtype=float)
    e_transistor = np.asarray(e_transistor, dtype=float)
    if e_model.ndim != 1 or e_model.shape != e_transistor.shape or e_model.size < 10:
        raise ValueError("model and transistor responses must be ten or more matching cycles")
    if not np.all(np.isfinite(e_model)) or not np.all(np.isfinite(e_transistor)):
        raise ValueError("a response holds a value that is not finite")
    if not math.isfinite(s_transistor):
        raise ValueError("static error of the transistor loop is not finite")

    # Compare the decays about each loop's own static error
    s_model = measure.fit_decay(e_model, first=5, last=e_model.size - 1).s
    deviations = []
    betas = []
    for e, s in ((e_model, s_model), (e_transistor, s_transistor)):
        deviation = e - s
        n = np.flatnonzero(np.abs(deviation) > threshold)
        if n.size < 2:
            raise ValueError("fewer than two cycles outside the threshold")
        betas.append(measure._fit(n, e[n], s=s)[2])
        deviations.append(deviation)
    first = abs(deviations[1][0])
    beta_part = 100 * abs(betas[0] / betas[1] - 1)
    point_part = 100 * float(np.max(np.abs(deviations[0] - deviations[1]))) / first
    return max(beta_part, point_part)


def compare_with_transistor(params, band, f_ref, e_transistor, s_transistor,
                            code=calibration.CAL_CODE):
    """step_error_pct of the model started from the transistor loop's first error, at its code"""
    e_transistor = np.asarray(e_transistor, dtype=float)
    e_model = step_response(params, band, f_ref, float(e_transistor[0]), e_transistor.size,
                            code=code)
    return step_error_pct(e_model, e_transistor, s_transistor), e_model


def near_lock(band, vc_points, delay_points, icp_a, cap_f, lag, vdd, reset_s=150 * PS,
              leak_a=0.0, detector=(None, None), header="near the lock point", cal_sink_a=None,
              gain_ratio=None):
    """Parameters from the loop bench's subset, the band's delay curve extended over 0 V to VDD

    Only the band's own curve is known, so every band gets it, and the window takes the
    ladder's design fractions. The result serves step_response, not a start.
    """
    vc_points = np.asarray(vc_points, dtype=float)
    delay_points = np.asarray(delay_points, dtype=float)
    order = np.argsort(vc_points)
    vc_points, delay_points = vc_points[order], delay_points[order]
    if vc_points.size < 2 or np.any(np.diff(delay_points) >= 0) or np.any(delay_points <= 0):
        raise ParamsError("the delay points must be positive and fall with vc")

    # Extend each end with the end segment's exponential law
    # A straight line through the points went negative long before VDD; the
    # exponential keeps the delay positive and falling, and the model near lock
    # never reaches those ends.
    log_delay = np.log(delay_points)
    low_rate = (log_delay[1] - log_delay[0]) / (vc_points[1] - vc_points[0])
    high_rate = (log_delay[-1] - log_delay[-2]) / (vc_points[-1] - vc_points[-2])
    outside = np.linspace(0, vdd, 25)
    below = outside[outside < vc_points[0]]
    above = outside[outside > vc_points[-1]]
    grid = np.concatenate([below, vc_points, above])
    line = np.concatenate([delay_points[0] * np.exp(low_rate * (below - vc_points[0])),
                           delay_points,
                           delay_points[-1] * np.exp(high_rate * (above - vc_points[-1]))])
    delay = [(grid, line.copy()) for _ in range(BANDS)]
    icp = np.full_like(grid, float(icp_a))
    if cal_sink_a is not None:
        cal_sink_a = np.full_like(grid, float(cal_sink_a))
    return Params(delay=delay, icp_vc=grid, icp_up=icp, icp_dn=icp.copy(), leak_a=leak_a,
                  cap_f=cap_f, reset_s=reset_s, v_lo=0.32 * vdd, v_hi=0.46 * vdd,
                  hyst_v=0.01, track_v=0.04, v0=0.25 * vdd, vdd=vdd, lag=list(lag),
                  detector_error_s=detector[0], detector_width_s=detector[1],
                  cal_sink_a=cal_sink_a, gain_ratio=gain_ratio, header=header)
