"""Control logic against the loop model"""

import dataclasses
import heapq

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer
from cocotb.types import Logic

from model import calibration, tekmel_model

PARAMS = tekmel_model.nominal()

RESET_CYCLES = 3
SYNC_CYCLES = 3
BIAS_CYCLES = 40
LOCK_TIME_S = 10e-6
ADDR_CONTROL, ADDR_BAND, ADDR_LOCK_COUNT, ADDR_TIMEOUT, ADDR_ADVANCE, ADDR_STATUS, ADDR_GAIN, \
    ADDR_COUNT = range(8)
STATE_LOCKED = 4
FORCE = 0x80
PRECHARGE_CYCLES = 4
OUTPUTS = ("bias_en", "pre", "run", "track", "fclk_en", "trim", "gcal", "gain", "lock", "cal_fail",
           "reg_rdata")
GATED = ("trim", "gain", "pre", "gcal", "bias_en")

# Loop dynamics figures at 62.5 MHz in band 3: Icp and loop capacitance at each corner
CORNER_ICP_A = {"tt": 20.4e-6, "slow": 17.8e-6, "fast": 24.8e-6}
CORNER_CAP_F = {"tt": 3.17e-12, "slow": 3.48e-12, "fast": 2.86e-12}


@dataclasses.dataclass
class Sample:
    n: int
    time_ps: int
    bias_en: int
    pre: int
    run: int
    track: int
    fclk_en: int
    trim: int
    gcal: int
    gain: int
    lock: int
    cal_fail: int
    reg_rdata: int
    vc: float = 0.0
    vc_high: bool = False
    vc_low: bool = False


def level(handle):
    """Integer value of a signal, None while any bit is unknown"""
    value = handle.value
    if not value.is_resolvable:
        return None
    return int(value) if isinstance(value, Logic) else value.to_unsigned()


def period_ps(seconds):
    """Reference period on the 8 ps grid, so that snapped output edges fall on whole picoseconds"""
    return int(round(seconds * 1e12 / 8)) * 8


class Harness:
    """Closes the loop between tekmel_ctrl and the sampled loop model, one reference cycle a step"""

    def __init__(self, dut, period, params=PARAMS, fmon="plain", vc0=0.3, forced_gain=None):
        self.dut = dut
        self.params = params
        self.forced_gain = forced_gain
        self.period = period
        self.loop = tekmel_model.Loop(params, 1e12 / period, vc0, 0.0, seed=0)
        self.fmon_mode = fmon
        self.fmon_muted = False
        self.samples = []
        self.violations = []
        self.writes = []
        self.triggers = []
        self.read_addr = ADDR_STATUS
        self.events = []
        self.order = 0
        self.last_rise = None
        self.rise_count = 0
        self.shift = None
        self.wraps_on_edge = 0
        self.release_cycle = None
        now = int(get_sim_time("ps"))
        self.edge = now + 1000 - now % 1000

    # Stimulus
    def write(self, addr, data):
        self.writes.append((addr, data))

    def idle(self, cycles=1):
        """Cycles without a write between queued writes"""
        self.writes.extend([None] * cycles)

    def write_when(self, condition, writes):
        """Queue writes, None for an idle cycle, from the cycle of the first sample that meets
        condition on"""
        self.triggers.append((condition, list(writes)))

    async def read(self, addr):
        """Register value, one cycle after its address"""
        while self.writes:
            await self.run(1)
        self.read_addr = addr
        await self.run(2)
        return self.samples[-1].reg_rdata

    def set_period(self, period):
        """Move the reference to a new period from the next cycle on"""
        self.period = period
        self.loop.period = period * 1e-12

    async def start(self):
        dut = self.dut
        dut.rst_n.value = 0
        dut.ref_clk.value = 0
        dut.fmon.value = 0
        dut.vc_high.value = Logic("X")
        dut.vc_low.value = Logic("X")
        dut.reg_addr.value = self.read_addr
        dut.reg_wdata.value = 0
        dut.reg_wr.value = 0
        await Timer(self.edge - int(get_sim_time("ps")), unit="ps")
        await self.run(RESET_CYCLES)
        self.release_cycle = len(self.samples)
        dut.rst_n.value = 1

        # Wait out the reset synchroniser, so that register writes land
        await self.run(SYNC_CYCLES)
        if self.forced_gain is not None:
            self.write(ADDR_GAIN, FORCE | self.forced_gain)

    async def run(self, cycles):
        for _ in range(cycles):
            await self._cycle()

    # One reference cycle
    async def _cycle(self):
        dut = self.dut
        edge = self.edge
        period = self.period

        # Raise ref_clk together with any fmon edge due at the same instant
        dut.ref_clk.value = 1
        self._apply_due(edge)
        await Timer(1, unit="ps")

        sample = self._read(edge)
        self._check(sample)
        self._fire(sample)
        self._drive_registers()

        # Advance the model by one cycle with the controls just registered
        controls = [0 if sample.pre is None else sample.pre,
                    0 if sample.run is None else sample.run,
                    0 if sample.track is None else sample.track,
                    3 if sample.trim is None else sample.trim]
        gcal = 0 if sample.gcal is None else sample.gcal
        gain = calibration.CAL_CODE if sample.gain is None else sample.gain
        result = self.loop.cycle(*controls, gcal=gcal, gain=gain)
        sample.vc = result.vc
        sample.vc_high = bool(result.vc_high)
        sample.vc_low = bool(result.vc_low)

        # The comparator has no bias until bias_en rises
        if sample.bias_en == 1:
            dut.vc_high.value = int(bool(result.vc_high))
            dut.vc_low.value = int(bool(result.vc_low))
        else:
            dut.vc_high.value = Logic("X")
            dut.vc_low.value = Logic("X")

        # Present this cycle's fmon edges one period late, so that an edge at the reference
        # edge itself can be driven in the same time step as ref_clk
        self._schedule(result, edge + period)

        # Walk the fmon edges and the falling ref_clk edge up to the next reference edge
        now = edge + 1
        fall = edge + period // 2
        next_edge = edge + period
        while True:
            due = [next_edge]
            if self.events:
                due.append(self.events[0][0])
            if fall is not None:
                due.append(fall)
            t = min(due)
            if t >= next_edge:
                break
            if t > now:
                await Timer(t - now, unit="ps")
                now = t
            if fall is not None and t >= fall:
                dut.ref_clk.value = 0
                fall = None
            self._apply_due(t)
        if next_edge > now:
            await Timer(next_edge - now, unit="ps")
        self.edge = next_edge

    def _read(self, edge):
        values = {name: level(getattr(self.dut, name)) for name in OUTPUTS}
        sample = Sample(n=len(self.samples), time_ps=edge, **values)
        self.samples.append(sample)
        return sample

    def _check(self, sample):
        """Outputs known, and fclk_en low for two cycles before trim, gain, pre, gcal or
        bias_en moves"""
        unknown = [name for name in OUTPUTS if getattr(sample, name) is None]
        if unknown:
            self.violations.append(f"cycle {sample.n}: unknown {', '.join(unknown)}")
            return
        if sample.pre and sample.fclk_en:
            self.violations.append(f"cycle {sample.n}: pre and fclk_en both high")
        if sample.gcal and (sample.pre or sample.run or sample.fclk_en):
            self.violations.append(f"cycle {sample.n}: gcal high with pre, run or fclk_en")
        if sample.gcal and sample.gain != calibration.CAL_CODE:
            self.violations.append(f"cycle {sample.n}: gcal high at gain {sample.gain}")
        if len(self.samples) < 3:
            return
        before, earlier = self.samples[-2], self.samples[-3]
        moved = [name for name in GATED if getattr(sample, name) != getattr(before, name)]
        if moved and (before.fclk_en or earlier.fclk_en):
            self.violations.append(f"cycle {sample.n}: {', '.join(moved)} moved within two "
                                   f"cycles of fclk_en")

    def _fire(self, sample):
        for trigger in list(self.triggers):
            condition, writes = trigger
            if condition(sample):
                self.writes[:0] = writes
                self.triggers.remove(trigger)

    def _drive_registers(self):
        dut = self.dut
        entry = self.writes.pop(0) if self.writes else None
        if entry is not None:
            addr, data = entry
            dut.reg_addr.value = addr
            dut.reg_wdata.value = data
            dut.reg_wr.value = 1
        else:
            dut.reg_addr.value = self.read_addr
            dut.reg_wr.value = 0

    # fmon edges
    def _schedule(self, result, origin):
        rises = sorted(int(round(t * 1e12)) for t in result.out_rise_s)
        if self.fmon_mode == "snap":
            rises = self._snap(result, rises)
        times = []
        for offset in rises:
            self.rise_count += 1
            if self.fmon_muted:
                continue
            if self.fmon_mode == "half" and self.rise_count % 2:
                continue
            t = origin + offset
            if self.last_rise is not None and t <= self.last_rise + 1:
                continue
            times.append(t)

        # Close the pulse of the last rise before the first new one
        half = self.period // 16
        if self.last_rise is not None:
            gap = (times[0] - self.last_rise) // 2 if times else half
            self._push(self.last_rise + max(1, min(half, gap)), 0)
            self.last_rise = None
        for k, t in enumerate(times):
            self._push(t, 1)
            if k + 1 < len(times):
                self._push(t + max(1, min(half, (times[k + 1] - t) // 2)), 0)
        if times:
            self.last_rise = times[-1]

    def _snap(self, result, rises):
        """Put the edges on exact eighths of the period, the divider's wrap on the reference edge"""
        grid = self.period // 8
        if self.shift is None:
            # Settle only in a trial; vc also crosses the lock point while gcal pulls it down
            settled = (len(rises) == 8 and abs(result.error_s) < 20e-12
                       and self.samples[-1].run == 1)
            if not settled:
                return rises
            pending = sum(1 for _, _, value in self.events if value == 1)
            divider = level(self.dut.divider)
            slots = [int(round(offset / grid)) for offset in rises]
            wrap = (7 - divider - pending) % 8
            self.shift = (-slots[wrap]) % 8
        return [(int(round(offset / grid)) + self.shift) * grid for offset in rises]

    def _push(self, t, value):
        heapq.heappush(self.events, (t, self.order, value))
        self.order += 1

    def _apply_due(self, t):
        while self.events and self.events[0][0] <= t:
            time, _, value = heapq.heappop(self.events)
            if value == 1 and time == self.edge and level(self.dut.divider) == 7:
                self.wraps_on_edge += 1
            self.dut.fmon.value = value

    # Figures of a run
    def first(self, condition, start=0):
        for sample in self.samples[start:]:
            if condition(sample):
                return sample
        return None

    def lock_rises(self):
        return sum(1 for a, b in zip(self.samples, self.samples[1:]) if b.lock and not a.lock)

    def since_release(self, sample):
        return (sample.time_ps - self.samples[self.release_cycle].time_ps) * 1e-12


def band_delay(band, vc, params=PARAMS):
    return params.band_delay(band, vc)


def precharges(harness):
    """Every rise of pre, and whether gcal follows it"""
    found = []
    samples = harness.samples
    for n in range(1, len(samples)):
        if samples[n].pre and not samples[n - 1].pre:
            after = next((s for s in samples[n:] if not s.pre), None)
            found.append((samples[n], after is not None and after.gcal == 1))
    return found


def trials(harness):
    """Band of every trial's precharge, in order"""
    return [sample.trim for sample, calibrating in precharges(harness) if not calibrating]


def calibrations(harness):
    """First sample with gcal high, for each calibration"""
    return [s for before, s in zip(harness.samples, harness.samples[1:])
            if s.gcal and not before.gcal]


def report(dut, harness, name):
    release = harness.release_cycle
    dut._log.info("%s: %d cycles, trials in bands %s, lock rose %d times, %d violations", name,
                  len(harness.samples), trials(harness), harness.lock_rises(),
                  len(harness.violations))
    for label, condition in (("lock", lambda s: s.lock == 1), ("cal_fail", lambda s: s.cal_fail == 1)):
        sample = harness.first(condition, release)
        if sample is not None:
            dut._log.info("%s: %s at cycle %d (%.2f us), band %d, vc %.3f V", name, label,
                          sample.n - release, harness.since_release(sample) * 1e6,
                          sample.trim, sample.vc)
    for line in harness.violations[:10]:
        dut._log.error(line)


def assert_clean(harness):
    assert not harness.violations, f"{len(harness.violations)} violations, first: {harness.violations[0]}"
    biased = harness.first(lambda s: s.bias_en == 1, harness.release_cycle)
    charged = harness.first(lambda s: s.pre == 1, harness.release_cycle)
    assert biased is not None and charged is not None, "no bias wait and precharge"
    assert charged.n - biased.n == BIAS_CYCLES, f"bias wait of {charged.n - biased.n} cycles"


def assert_locks(harness, band=None):
    release = harness.release_cycle
    locked = harness.first(lambda s: s.lock == 1, release)
    assert locked is not None, "never locked"
    lock_time = harness.since_release(locked)
    assert lock_time <= LOCK_TIME_S, f"locked after {lock_time * 1e6:.2f} us"
    assert locked.fclk_en == 1 and locked.track == 1, "lock without fclk_en and track"
    if band is not None:
        assert locked.trim == band, f"locked in band {locked.trim}, expected {band}"
    return locked


def assert_fails(harness, band=None):
    release = harness.release_cycle
    failed = harness.first(lambda s: s.cal_fail == 1, release)
    assert failed is not None, "cal_fail never rose"
    assert harness.first(lambda s: s.lock == 1, release) is None, "locked before cal_fail"
    assert harness.first(lambda s: s.fclk_en == 1, release) is None, "fclk_en rose"
    tail = harness.samples[failed.n:]
    assert all(s.cal_fail == 1 and s.pre == 0 and s.run == 0 and s.gcal == 0 for s in tail), \
        "left cal_fail"
    if band is not None:
        assert failed.trim == band, f"cal_fail in band {failed.trim}, expected {band}"
    return failed


def assert_held(harness, cycles):
    tail = harness.samples[-cycles:]
    assert all(s.lock == 1 and s.fclk_en == 1 for s in tail), f"lock not held over the last {cycles} cycles"


def first_move(harness, start):
    """First sample from start on in which trim, gain, pre, gcal or bias_en differs from the
    cycle before"""
    samples = harness.samples
    for n in range(max(start, 1), len(samples)):
        if any(getattr(samples[n], name) != getattr(samples[n - 1], name) for name in GATED):
            return samples[n]
    return None


def assert_gate_wait(harness, start):
    """fclk_en falls after start and the other controls hold for two more cycles; the samples
    where fclk_en fell and where the controls moved"""
    closed = harness.first(lambda s: s.fclk_en == 0, start)
    assert closed is not None, "fclk_en never fell"
    moved = first_move(harness, closed.n)
    assert moved is not None, "no control moved after fclk_en fell"
    assert moved.n - closed.n == 2, \
        f"{', '.join(name for name in GATED if getattr(moved, name) != getattr(harness.samples[moved.n - 1], name))} " \
        f"moved {moved.n - closed.n} cycles after fclk_en fell"
    return closed, moved


@cocotb.test()
async def exact_lock(dut):
    """62.5 MHz, every output edge on an exact eighth, the divided edge on the ref_clk edge"""
    harness = Harness(dut, 16000, fmon="snap")
    await harness.start()
    await harness.run(1600)
    report(dut, harness, "exact_lock")
    dut._log.info("divider wraps on the reference edge: %d", harness.wraps_on_edge)

    assert_locks(harness)
    assert harness.shift is not None, "the output never settled onto the grid"
    assert harness.wraps_on_edge >= 500, f"only {harness.wraps_on_edge} wraps on the reference edge"
    assert_held(harness, 1000)
    assert harness.lock_rises() == 1
    assert_clean(harness)


@cocotb.test()
async def lock_40mhz(dut):
    """40 MHz from wake-up, band search from band 3"""
    period = 25000
    expected = max(b for b in range(4) if PARAMS.lock_vc(b, period * 1e-12) is not None
                   and PARAMS.v_lo < PARAMS.lock_vc(b, period * 1e-12) < PARAMS.v_hi)
    harness = Harness(dut, period)
    await harness.start()
    await harness.run(800)
    report(dut, harness, "lock_40mhz")

    assert_locks(harness, band=expected)
    bands = [s.trim for s in harness.samples[harness.release_cycle:] if s.pre]
    assert bands == sorted(bands, reverse=True), f"search stepped to a faster band: {bands}"
    assert_held(harness, 300)
    assert_clean(harness)


@cocotb.test()
async def registers(dut):
    """Reset values, read-back, a longer lock count, and the status of a locked loop"""
    harness = Harness(dut, 16000)
    await harness.start()
    resets = [await harness.read(addr) for addr in range(8)]
    assert resets == [0x01, 0x00, 32, 128, 0, 0x1C, 0x08, 0], f"reset values {resets}"

    written = {ADDR_BAND: FORCE | 2, ADDR_LOCK_COUNT: 48, ADDR_TIMEOUT: 200, ADDR_GAIN: FORCE | 5}
    for addr, data in written.items():
        harness.write(addr, data)
    for addr, data in written.items():
        value = await harness.read(addr)
        assert value == data, f"register {addr} reads {value:#04x}, written {data:#04x}"
    assert harness.samples[-1].gain == 5, f"forced gain {harness.samples[-1].gain}, expected 5"
    harness.write(ADDR_BAND, 0)
    harness.write(ADDR_GAIN, 0x0F)

    await harness.run(600)
    report(dut, harness, "registers")
    locked = assert_locks(harness)
    trial = harness.first(lambda s: s.run == 1, harness.release_cycle)
    assert locked.n - trial.n >= 48, f"locked {locked.n - trial.n} cycles into the trial"
    status = await harness.read(ADDR_STATUS)
    expected = STATE_LOCKED << 4 | locked.trim << 2 | 0x01
    assert status == expected, f"status {status:#04x}, expected {expected:#04x}"
    advance = await harness.read(ADDR_ADVANCE)
    assert 15 <= advance <= 17, f"advance {advance} at lock"

    # The calibration's count and code, the forced code's value ignored without force
    count, code, _ = tekmel_model.calibrate(PARAMS, 62.5e6)
    measured = await harness.read(ADDR_COUNT)
    gain = await harness.read(ADDR_GAIN)
    assert abs(measured - count) <= 1, f"count {measured}, model {count}"
    assert gain == calibration.gain_code(measured)[0], f"gain register {gain:#04x}"
    assert_clean(harness)


@cocotb.test()
async def disable_locked(dut):
    """Enable cleared while locked: fclk_en closes, bias_en falls two cycles later; enable set
    again wakes the loop up as after reset"""
    harness = Harness(dut, 16000)
    await harness.start()
    await harness.run(300)
    locked = assert_locks(harness)

    harness.write(ADDR_CONTROL, 0x00)
    disabled = len(harness.samples)
    await harness.run(20)
    closed = harness.first(lambda s: s.fclk_en == 0, disabled)
    off = harness.first(lambda s: s.bias_en == 0, disabled)
    assert closed is not None and off is not None, "still running after disable"
    assert off.n - closed.n == 2, f"bias_en fell {off.n - closed.n} cycles after fclk_en"
    assert all(s.trim == locked.trim and not s.pre for s in harness.samples[disabled:]), \
        "pre or trim moved while disabled"

    harness.write(ADDR_CONTROL, 0x01)
    enabled = len(harness.samples)
    await harness.run(400)
    report(dut, harness, "disable_locked")
    biased = harness.first(lambda s: s.bias_en == 1, enabled)
    charged = harness.first(lambda s: s.pre == 1, enabled)
    assert biased is not None and charged is not None, "no wake-up after enable"
    assert charged.n - biased.n == BIAS_CYCLES, f"bias wait of {charged.n - biased.n} cycles"
    assert charged.trim == 3, f"search started in band {charged.trim}"
    assert harness.first(lambda s: s.lock == 1, charged.n) is not None, "did not lock again"
    assert_clean(harness)


@cocotb.test()
async def second_harmonic(dut):
    """fmon at half the rate, as on a lock at two periods: must never lock"""
    harness = Harness(dut, 16000, fmon="half")
    harness.read_addr = ADDR_ADVANCE
    await harness.start()
    await harness.run(1200)
    report(dut, harness, "second_harmonic")

    assert_fails(harness)
    advances = {s.reg_rdata for s in harness.samples[-20:]}
    assert advances <= {7, 8, 9}, f"last Gray advance {sorted(advances)}, expected 8"
    assert_clean(harness)


@cocotb.test()
async def band_edge(dut):
    """Reference a few ps above band 2's delay at V_lo: must settle, not toggle lock"""
    period = period_ps(band_delay(2, PARAMS.v_lo)) + 8
    harness = Harness(dut, period)
    await harness.start()
    await harness.run(3000)
    report(dut, harness, "band_edge")

    assert_locks(harness)
    rises = harness.lock_rises()
    assert rises <= 2, f"lock rose {rises} times"
    assert_held(harness, 1500)
    assert_clean(harness)


@cocotb.test()
async def band_below_edge(dut):
    """Reference beyond band 2's delay at V_lo less hysteresis: band 1 must take it"""
    period = period_ps(band_delay(2, PARAMS.v_lo - PARAMS.hyst_v - 0.01))
    assert PARAMS.lock_vc(1, period * 1e-12) > PARAMS.v_lo, "band 1 does not cover the case"
    harness = Harness(dut, period)
    await harness.start()
    await harness.run(3000)
    report(dut, harness, "band_below_edge")

    assert_locks(harness, band=1)
    assert harness.lock_rises() <= 2
    assert_held(harness, 1500)
    assert_clean(harness)


@cocotb.test()
async def forced_high(dut):
    """62.5 MHz forced into a slow band that holds it only above V_hi: cal_fail after 64 cycles"""
    period = 16000
    above = [b for b in range(4) if (PARAMS.lock_vc(b, period * 1e-12) or 0) > PARAMS.v_hi + 0.02]
    assert above, "no band holds 62.5 MHz above V_hi"
    band = min(above)
    harness = Harness(dut, period)
    await harness.start()
    harness.write(ADDR_BAND, FORCE | band)
    await harness.run(400)
    report(dut, harness, "forced_high")

    failed = assert_fails(harness, band=band)
    trial = harness.first(lambda s: s.run == 1, harness.release_cycle)
    assert trial is not None, "the trial never started"
    assert 64 <= failed.n - trial.n <= 70, f"cal_fail {failed.n - trial.n} cycles into the trial"
    assert failed.vc > PARAMS.v_hi, f"vc {failed.vc:.3f} V at cal_fail"
    assert trials(harness) == [band], f"trials in bands {trials(harness)}"
    assert_clean(harness)


@cocotb.test()
async def forced_low(dut):
    """40 MHz forced into a fast band that holds it only below V_lo: cal_fail through vc_low"""
    period = 25000
    below = [b for b in range(4) if (PARAMS.lock_vc(b, period * 1e-12) or 0)
             < PARAMS.v_lo - PARAMS.hyst_v - 0.02]
    assert below, "no band holds 40 MHz below V_lo"
    band = max(below)
    harness = Harness(dut, period)
    await harness.start()
    harness.write(ADDR_BAND, FORCE | band)
    await harness.run(400)
    report(dut, harness, "forced_low")

    failed = assert_fails(harness, band=band)
    trial = harness.first(lambda s: s.run == 1, harness.release_cycle)
    assert failed.n - trial.n < 64, f"cal_fail {failed.n - trial.n} cycles into the trial"
    assert failed.vc < PARAMS.v_lo, f"vc {failed.vc:.3f} V at cal_fail"
    assert trials(harness) == [band], f"trials in bands {trials(harness)}"
    assert_clean(harness)


@cocotb.test()
async def above_band3(dut):
    """Reference faster than band 3 holds in its window: vc stays above V_hi, cal_fail after
    64 cycles of the first trial

    The reference lies far above the range, where the calibration count runs off the ladder,
    so the code is forced to reach the trial.
    """
    period = period_ps(band_delay(3, 0.5 * (PARAMS.v_hi + PARAMS.vdd)))
    harness = Harness(dut, period, forced_gain=calibration.CAL_CODE)
    await harness.start()
    await harness.run(400)
    report(dut, harness, "above_band3")

    failed = assert_fails(harness, band=3)
    trial = harness.first(lambda s: s.run == 1, harness.release_cycle)
    assert trial is not None, "the trial never started"
    assert 64 <= failed.n - trial.n <= 70, f"cal_fail {failed.n - trial.n} cycles into the trial"
    assert failed.vc > PARAMS.v_hi, f"vc {failed.vc:.3f} V at cal_fail"
    assert trials(harness) == [3], f"trials in bands {trials(harness)}"
    assert not calibrations(harness), "calibrated with the code forced"
    assert all(s.gain == calibration.CAL_CODE for s in harness.samples[trial.n:]), "code moved"
    assert_clean(harness)


def slow_line(params):
    """The nominal line with a fixed delay added to every band, so that band 3 at VDD is
    slower than a reference that it holds at two periods, as the slow corner is"""
    v_mid = 0.5 * (params.v_lo + params.v_hi)
    fastest = params.band_delay(3, params.vdd)
    middle = params.band_delay(3, v_mid)
    period = (middle - fastest) / 0.9
    added = max(0.0, 1.1 * period - fastest)
    data = params.to_json()
    for band in data["delay"]:
        band["delay_s"] = [d + added for d in band["delay_s"]]
    return tekmel_model.Params.from_json(data), period_ps((middle + added) / 2), added


@cocotb.test()
async def too_fast(dut):
    """Reference faster than every band: the loop settles in the window at two periods, the trial
    must time out into cal_fail"""
    params, period, added = slow_line(PARAMS)
    dut._log.info("line delay raised by %.2f ns, period %.3f ns", added * 1e9, period * 1e-3)

    # Force the code, since the count at this reference runs off the ladder
    harness = Harness(dut, period, params=params, forced_gain=calibration.CAL_CODE)
    harness.read_addr = ADDR_ADVANCE
    await harness.start()
    await harness.run(600)
    report(dut, harness, "too_fast")

    failed = assert_fails(harness, band=3)
    trial = harness.first(lambda s: s.run == 1, harness.release_cycle)
    settled = harness.samples[trial.n + 64:failed.n - 2]
    assert settled and all(not s.vc_high and not s.vc_low for s in settled), \
        "the loop did not settle inside the window"
    assert 120 <= failed.n - trial.n <= 140, f"cal_fail {failed.n - trial.n} cycles into the trial"
    advances = {s.reg_rdata for s in harness.samples[failed.n - 10:failed.n]}
    assert advances <= {7, 8, 9}, f"Gray advance {sorted(advances)}, expected 8"
    assert_clean(harness)


@cocotb.test()
async def too_slow(dut):
    """Reference slower than every band: each band fails through vc_low, then cal_fail; a restart
    runs the search again"""
    period = period_ps(1.15 * band_delay(0, PARAMS.v_lo - PARAMS.hyst_v))

    # Force the code, since the count at this reference sits at the ladder's low end
    harness = Harness(dut, period, forced_gain=calibration.CAL_CODE)
    await harness.start()
    await harness.run(600)
    report(dut, harness, "too_slow")

    failed = assert_fails(harness, band=0)
    bands = []
    for s in harness.samples[harness.release_cycle:failed.n]:
        if s.pre and (not bands or bands[-1] != s.trim):
            bands.append(s.trim)
    assert bands == [3, 2, 1, 0], f"searched bands {bands}"

    harness.write(ADDR_CONTROL, 0x03)
    restart = len(harness.samples)
    await harness.run(600)
    again = harness.first(lambda s: s.cal_fail == 0, restart)
    assert again is not None, "restart did not clear cal_fail"
    assert harness.first(lambda s: s.cal_fail == 1, again.n) is not None, "no cal_fail after restart"
    assert_clean(harness)


@cocotb.test()
async def loss_count(dut):
    """Locked at 62.5 MHz, fmon stops: lost through the count, fclk_en closes first, band 3 next"""
    harness = Harness(dut, 16000)
    await harness.start()
    await harness.run(1000)
    locked = assert_locks(harness)

    harness.fmon_muted = True
    mute = len(harness.samples)
    await harness.run(40)
    harness.fmon_muted = False
    await harness.run(1200)
    report(dut, harness, "loss_count")

    closed = harness.first(lambda s: s.fclk_en == 0, mute)
    assert closed is not None and closed.n - mute <= 40, "lock held with fmon stopped"
    moved = harness.first(lambda s: s.pre == 1 or s.trim != locked.trim, closed.n)
    assert moved is not None, "no new trial after the loss"
    assert moved.n - closed.n == 2, f"pre or trim moved {moved.n - closed.n} cycles after fclk_en"
    assert moved.trim == 3, f"restarted in band {moved.trim}, expected 3"
    assert harness.first(lambda s: s.lock == 1, moved.n) is not None, "did not lock again"
    assert_held(harness, 300)
    assert_clean(harness)


@cocotb.test()
async def loss_window(dut):
    """Locked at 62.5 MHz, the reference slows below the tracking window: lost through vc_low,
    fclk_en closes first, the search resumes at the next slower band"""
    harness = Harness(dut, 16000)
    await harness.start()
    await harness.run(1000)
    locked = assert_locks(harness)
    assert locked.trim > 0, "locked in band 0, nothing slower to resume at"

    band = locked.trim
    lost = band_delay(band, PARAMS.v_lo - PARAMS.track_v - PARAMS.hyst_v)
    held = band_delay(band - 1, PARAMS.v_lo)
    assert lost < held, f"no reference leaves band {band} and stays inside band {band - 1}"
    period = period_ps(0.5 * (lost + held))
    harness.set_period(period)
    step = len(harness.samples)
    await harness.run(1500)
    report(dut, harness, "loss_window")

    closed = harness.first(lambda s: s.fclk_en == 0, step)
    assert closed is not None, "lock held after the reference step"
    assert harness.samples[closed.n - 1].vc_low or harness.samples[closed.n - 2].vc_low, \
        "lost without vc_low"
    moved = harness.first(lambda s: s.pre == 1 or s.trim != locked.trim, closed.n)
    assert moved is not None, "no new trial after the loss"
    assert moved.n - closed.n == 2, f"pre or trim moved {moved.n - closed.n} cycles after fclk_en"
    assert moved.trim == locked.trim - 1, f"resumed in band {moved.trim}, expected {locked.trim - 1}"
    relock = harness.first(lambda s: s.lock == 1, moved.n)
    assert relock is not None and relock.trim == locked.trim - 1, "did not lock in the slower band"
    assert_held(harness, 300)
    assert_clean(harness)


def corner_params(corner, sink_scale=1.0):
    """The nominal parameters with the pump, calibration sink and loop capacitance scaled to
    the corner's Icp and C from the loop figures at 62.5 MHz; the line stays at typical"""
    icp = CORNER_ICP_A[corner] / CORNER_ICP_A["tt"]
    cap = CORNER_CAP_F[corner] / CORNER_CAP_F["tt"]
    data = PARAMS.to_json()
    for key in ("icp_up", "icp_dn"):
        data[key] = [icp * x for x in data[key]]
    data["cal_sink_a"] = [icp * sink_scale * x for x in data["cal_sink_a"]]
    data["cap_f"] *= cap
    data["header"] = (f"{corner} scaled from the nominal parameters (Icp x{icp:.3f}, "
                      f"C x{cap:.3f}, sink x{sink_scale:g}), not simulated")
    return tekmel_model.Params.from_json(data)


async def calibrate_once(harness):
    """Run from reset to the end of the first calibration; the sample where gcal falls"""
    await harness.start()
    while True:
        await harness.run(1)
        gcal = harness.first(lambda s: s.gcal == 1, harness.release_cycle)
        last = harness.samples[-1]
        if gcal is not None and not last.gcal:
            return gcal, last
        assert len(harness.samples) < 600, "the calibration never ended"


def check_calibration(harness, gcal, after, count):
    """Precharge of four cycles with run low, then gcal; the count register against the model"""
    charged = harness.samples[gcal.n - PRECHARGE_CYCLES:gcal.n]
    assert all(s.pre and not s.run and s.gain == calibration.CAL_CODE for s in charged), \
        "no four-cycle precharge at the calibration code before gcal"
    assert not gcal.pre and not gcal.run, "gcal rose with pre or run"
    if count is None:
        return
    span = after.n - gcal.n
    assert span >= count, f"gcal high for {span} cycles, count {count}"


@cocotb.test()
async def calibration_corners(dut):
    """Gain codes from the calibration count with the tt, slow and fast parameters (scaled from
    the nominal ones, not simulated) at 62.5 and 40 MHz, each followed by lock"""
    codes = {}
    for corner in ("tt", "slow", "fast"):
        for period in (16000, 25000):
            params = corner_params(corner)
            harness = Harness(dut, period, params=params)
            gcal, after = await calibrate_once(harness)
            harness.read_addr = ADDR_COUNT
            await harness.run(2)
            measured = harness.samples[-1].reg_rdata
            gain = await harness.read(ADDR_GAIN)
            count, code, fail = tekmel_model.calibrate(params, 1e12 / period)
            dut._log.info("%s at %.1f MHz: count %d (model %s), code %d (model %s); %s", corner,
                          1e6 / period, measured, count, gain, code, params.header)
            await harness.run(700)
            report(dut, harness, f"calibration_corners {corner} {1e6 / period:.1f} MHz")

            assert not fail, f"the model fails the calibration at {corner}"
            check_calibration(harness, gcal, after, count)
            assert abs(measured - count) <= 1, f"count {measured}, model {count}"
            assert gain == calibration.gain_code(measured)[0], f"code {gain} for count {measured}"
            if measured == count:
                assert gain == code, f"code {gain}, model {code}"
            locked = assert_locks(harness)
            assert locked.gain == gain, f"locked at code {locked.gain}, calibrated {gain}"
            assert_held(harness, 200)
            assert_clean(harness)
            codes[corner, period] = gain

    dut._log.info("codes %s", codes)
    for period in (16000, 25000):
        assert codes["slow", period] > codes["tt", period] > codes["fast", period], \
            f"codes do not follow the corners: {codes}"
    for corner in ("tt", "slow", "fast"):
        assert codes[corner, 25000] < codes[corner, 16000], f"40 MHz code not lower at {corner}"


@cocotb.test()
async def calibration_beyond(dut):
    """Counts outside the code's range and a vc_high that never falls raise cal_fail before
    any trial: a weak sink runs the count past the ladder, a strong one stays under it"""
    top = calibration.thresholds()[-1]
    for scale in (0.4, 4.0, 0.0):
        params = corner_params("tt", sink_scale=scale)
        count, code, fail = tekmel_model.calibrate(params, 62.5e6)
        harness = Harness(dut, 16000, params=params)
        harness.read_addr = ADDR_COUNT
        await harness.start()
        await harness.run(500)
        report(dut, harness, f"calibration_beyond sink x{scale:g}")
        dut._log.info("sink x%g: model count %s, code %s, fail %s", scale, count, code, fail)

        assert fail, f"the model does not fail with the sink x{scale:g}"
        failed = assert_fails(harness, band=3)
        gcal = calibrations(harness)
        assert len(gcal) == 1, f"{len(gcal)} calibrations"
        assert harness.first(lambda s: s.run == 1, harness.release_cycle) is None, "a trial ran"
        assert trials(harness) == [], f"trials in bands {trials(harness)}"
        check_calibration(harness, gcal[0], failed, None)
        measured = harness.samples[-1].reg_rdata
        if count is None:
            cycles = failed.n - gcal[0].n
            assert cycles == calibration.FALL_CYCLES + 2, f"time-out after {cycles} cycles"
            assert measured == 0, f"count {measured} after the time-out"
        elif count >= top:
            assert measured == top, f"count {measured}, expected the ladder's end {top}"
            assert failed.n - gcal[0].n < calibration.FALL_CYCLES + top + 3
        else:
            assert abs(measured - count) <= 1 and measured < calibration.thresholds()[0], \
                f"count {measured}, model {count}"
        assert_clean(harness)


# vc_high's rise after pre rises from vc = 0 V on transistors at 62.5 MHz, in ns
DISCHARGED_HIGH_NS = {"slow": 60.4, "slow_cold": 66.9}


def discharged_params(corner):
    """The slow parameters of calibration_corners with the precharge curve stretched in time,
    so that vc_high rises as late after pre from 0 V as on transistors at the corner"""
    params = corner_params("slow")
    rise = params.comparator_delay("high_rise")
    stretch = (DISCHARGED_HIGH_NS[corner] * 1e-9 - rise) / params.precharge_time(params.v_hi)
    data = params.to_json()
    data["precharge_t_s"] = [stretch * t for t in data["precharge_t_s"]]
    data["header"] += f", precharge x{stretch:.3f} in time for {corner}"
    return tekmel_model.Params.from_json(data)


@cocotb.test()
async def wake_discharged(dut):
    """Wake-up from vc = 0 V at 62.5 MHz with the precharge as slow as at the slow corners:
    the precharge outlasts four cycles, the count is the model's, the loop locks, and after a
    loss through vc_low the next calibration and lock follow"""
    for corner in ("slow", "slow_cold"):
        params = discharged_params(corner)
        harness = Harness(dut, 16000, params=params, vc0=0.0)
        gcal, after = await calibrate_once(harness)
        charged = harness.first(lambda s: s.pre == 1, harness.release_cycle)
        harness.read_addr = ADDR_COUNT
        await harness.run(2)
        measured = harness.samples[-1].reg_rdata
        count, code, fail = tekmel_model.calibrate(params, 62.5e6)
        dut._log.info("%s: precharge of %d cycles, vc %.3f V as gcal rose, count %d (model %s, "
                      "code %s); %s", corner, gcal.n - charged.n,
                      harness.samples[gcal.n - 1].vc, measured, count, code, params.header)
        await harness.run(1000)
        report(dut, harness, f"wake_discharged {corner}")

        assert not fail, f"the model fails the calibration at {corner}"
        assert abs(measured - count) <= 1, f"count {measured}, model {count}"
        check_calibration(harness, gcal, after, count)
        assert harness.samples[gcal.n - 1].vc > params.v_hi, "the calibration began below V_hi"
        assert gcal.n - charged.n > PRECHARGE_CYCLES, \
            f"vc_high came within {gcal.n - charged.n} precharge cycles, so the case tests nothing"
        locked = assert_locks(harness)
        assert locked.trim > 0, "locked in band 0, nothing slower to resume at"

        # Lose lock through vc_low, as loss_window does, and calibrate from there
        band = locked.trim
        lost = band_delay(band, params.v_lo - params.track_v - params.hyst_v, params)
        held = band_delay(band - 1, params.v_lo, params)
        harness.set_period(period_ps(0.5 * (lost + held)))
        step = len(harness.samples)
        await harness.run(1500)
        report(dut, harness, f"wake_discharged {corner} after the loss")

        again = [s for s in calibrations(harness) if s.n > step]
        assert len(again) == 1, f"{len(again)} calibrations after the loss"
        assert harness.samples[again[0].n - 1].vc > params.v_hi, \
            "the calibration after the loss began below V_hi"
        assert harness.first(lambda s: s.cal_fail == 1, harness.release_cycle) is None, "cal_fail"
        relock = harness.first(lambda s: s.lock == 1, again[0].n)
        assert relock is not None and relock.trim == band - 1, "did not lock in the slower band"
        assert_held(harness, 300)
        assert_clean(harness)


@cocotb.test()
async def reference_step(dut):
    """Locked at 62.5 MHz, the reference steps to 40 MHz: loss, fclk_en closes first, a new
    calibration picks a lower code, and the loop locks again"""
    harness = Harness(dut, 16000)
    await harness.start()
    await harness.run(700)
    locked = assert_locks(harness)
    first_code = locked.gain

    harness.set_period(25000)
    step = len(harness.samples)
    await harness.run(1200)
    report(dut, harness, "reference_step")

    closed = harness.first(lambda s: s.fclk_en == 0, step)
    assert closed is not None, "lock held after the reference step"
    moved = harness.first(lambda s: s.pre == 1 or s.trim != locked.trim, closed.n)
    assert moved is not None and moved.n - closed.n == 2, "pre or trim moved inside the gate wait"
    again = [s for s in calibrations(harness) if s.n > closed.n]
    assert len(again) == 1, f"{len(again)} calibrations after the loss"
    assert again[0].n - moved.n == PRECHARGE_CYCLES, "calibration did not follow the precharge"
    relock = harness.first(lambda s: s.lock == 1, again[0].n)
    assert relock is not None, "did not lock again"
    count, code, _ = tekmel_model.calibrate(PARAMS, 40e6)
    dut._log.info("code %d at 62.5 MHz, %d at 40 MHz (model %d)", first_code, relock.gain, code)
    assert relock.gain < first_code, f"code {relock.gain} at 40 MHz, {first_code} at 62.5 MHz"
    assert abs(relock.gain - code) <= 1, f"code {relock.gain}, model {code}"
    assert all(s.gain == first_code for s in harness.samples[locked.n:moved.n]), \
        "the code moved before the new calibration"
    assert_held(harness, 300)
    assert_clean(harness)


async def run_until(harness, condition, limit):
    """Run cycle by cycle until a sample meets condition; that sample"""
    for _ in range(limit):
        await harness.run(1)
        if condition(harness.samples[-1]):
            return harness.samples[-1]
    raise AssertionError(f"condition not met within {limit} cycles")


@cocotb.test()
async def gain_during_calibration(dut):
    """40 MHz, Gain forced to 15 ten cycles after gcal rises: the calibration runs at code 8 to
    its end, and the forced code drives gain only after gcal falls"""
    period = 25000
    count, code, fail = tekmel_model.calibrate(PARAMS, 1e12 / period)
    harness = Harness(dut, period)
    harness.read_addr = ADDR_COUNT
    await harness.start()
    gcal = await run_until(harness, lambda s: s.gcal == 1, 200)
    await harness.run(9)
    harness.write(ADDR_GAIN, FORCE | 15)
    written = len(harness.samples)
    after = await run_until(harness, lambda s: s.gcal == 0, 200)
    await harness.run(2)
    measured = harness.samples[-1].reg_rdata
    await harness.run(800)
    report(dut, harness, "gain_during_calibration")
    dut._log.info("count %d (model %s, code %s), written %d cycles after gcal rose", measured,
                  count, code, written - gcal.n)

    assert not fail, "the model fails the calibration"
    assert all(s.gcal for s in harness.samples[gcal.n:written + 1]), "gcal fell before the write"
    held = harness.samples[gcal.n:after.n]
    assert all(s.gain == calibration.CAL_CODE for s in held), "gain left code 8 while gcal was high"
    assert abs(measured - count) <= 1, f"count {measured}, model {count}"
    assert after.gain == 15, f"gain {after.gain} as gcal fell, forced 15"
    assert harness.first(lambda s: s.cal_fail == 1, gcal.n) is None, "cal_fail after the calibration"
    trial = harness.first(lambda s: s.run == 1, after.n)
    assert trial is not None and trial.gain == 15, "no trial at the forced code"
    assert len(calibrations(harness)) == 1, f"{len(calibrations(harness))} calibrations"
    assert_clean(harness)


@cocotb.test()
async def band_locked(dut):
    """Locked at 62.5 MHz: forcing the locked band keeps lock; forcing another band closes
    fclk_en two cycles before trim moves, then calibrates and searches the forced band only"""
    period = 16000
    harness = Harness(dut, period)
    await harness.start()
    await harness.run(700)
    locked = assert_locks(harness)
    band = locked.trim

    harness.write(ADDR_BAND, FORCE | band)
    await harness.run(100)
    assert_held(harness, 100)
    assert harness.lock_rises() == 1, "lock dropped for a write of the locked band"

    other = band - 1 if band > 0 else band + 1
    harness.write(ADDR_BAND, FORCE | other)
    written = len(harness.samples)
    await harness.run(600)
    report(dut, harness, f"band_locked {band} to {other}")

    closed, moved = assert_gate_wait(harness, written)
    assert closed.n - written <= 1, f"fclk_en fell {closed.n - written} cycles after the write"
    assert moved.trim == other and moved.pre, f"moved to band {moved.trim}, pre {moved.pre}"
    again = [s for s in calibrations(harness) if s.n > closed.n]
    assert len(again) == 1, f"{len(again)} calibrations after the write"
    assert set(trials(harness)[1:]) == {other}, f"trials in bands {trials(harness)}"
    vc = PARAMS.lock_vc(other, period * 1e-12)
    if vc is not None and PARAMS.v_lo < vc < PARAMS.v_hi:
        relock = harness.first(lambda s: s.lock == 1, moved.n)
        assert relock is not None and relock.trim == other, "did not lock in the forced band"
    else:
        assert harness.first(lambda s: s.cal_fail == 1, moved.n) is not None, \
            f"no cal_fail in band {other}, which does not hold the reference"
    assert_clean(harness)


@cocotb.test()
async def gain_locked(dut):
    """Locked at 62.5 MHz: forcing the code in use keeps lock; forcing another code, and then
    clearing the force, each closes fclk_en two cycles before gain moves, and the loop locks
    again at the forced and then the calibrated code"""
    harness = Harness(dut, 16000)
    await harness.start()
    await harness.run(700)
    locked = assert_locks(harness)
    code = locked.gain

    harness.write(ADDR_GAIN, FORCE | code)
    await harness.run(100)
    assert_held(harness, 100)
    assert harness.lock_rises() == 1, "lock dropped for a write of the code in use"

    forced = code - 2
    harness.write(ADDR_GAIN, FORCE | forced)
    written = len(harness.samples)
    await harness.run(600)
    closed, moved = assert_gate_wait(harness, written)
    assert closed.n - written <= 1, f"fclk_en fell {closed.n - written} cycles after the write"
    assert moved.gain == forced and moved.pre, f"moved to code {moved.gain}, pre {moved.pre}"
    assert not [s for s in calibrations(harness) if s.n > closed.n], "calibrated with the code forced"
    relock = harness.first(lambda s: s.lock == 1, moved.n)
    assert relock is not None and relock.gain == forced, "did not lock at the forced code"
    assert_held(harness, 200)

    harness.write(ADDR_GAIN, 0x00)
    cleared = len(harness.samples)
    await harness.run(600)
    report(dut, harness, f"gain_locked {code} to {forced} and back")
    closed, moved = assert_gate_wait(harness, cleared)
    assert moved.gain == calibration.CAL_CODE and moved.pre, "no calibration precharge after the clear"
    assert len([s for s in calibrations(harness) if s.n > closed.n]) == 1, "no calibration after the clear"
    relock = harness.first(lambda s: s.lock == 1, moved.n)
    assert relock is not None and abs(relock.gain - code) <= 1, \
        f"locked again at code {relock and relock.gain}, calibrated {code} before"
    assert_held(harness, 200)
    assert_clean(harness)


@cocotb.test()
async def restart_locked(dut):
    """Restart written while locked at 62.5 MHz: fclk_en closes two cycles before the
    calibration precharge, and the loop locks again from band 3"""
    harness = Harness(dut, 16000)
    await harness.start()
    await harness.run(700)
    assert_locks(harness)

    harness.write(ADDR_CONTROL, 0x03)
    written = len(harness.samples)
    await harness.run(700)
    report(dut, harness, "restart_locked")

    closed, moved = assert_gate_wait(harness, written)
    assert closed.n - written <= 1, f"fclk_en fell {closed.n - written} cycles after the write"
    assert moved.pre and moved.trim == 3 and moved.gain == calibration.CAL_CODE, \
        "no calibration precharge in band 3 after the restart"
    assert harness.lock_rises() == 2, f"lock rose {harness.lock_rises()} times"
    assert_held(harness, 200)
    assert_clean(harness)


async def lose_lock(harness, slot, writes):
    """Lock at 62.5 MHz, stop fmon until the count loses lock, and put writes into gate wait
    cycle slot (0 or 1); the sample where fclk_en fell"""
    await harness.start()
    await harness.run(700)
    assert_locks(harness)
    harness.write_when(lambda s: s.n > 0 and s.fclk_en == 0 and harness.samples[s.n - 1].fclk_en,
                       [None] * slot + list(writes))
    harness.fmon_muted = True
    muted = len(harness.samples)
    closed = await run_until(harness, lambda s: s.fclk_en == 0, 40)
    harness.fmon_muted = False
    return muted, closed


@cocotb.test()
async def disable_gate_wait(dut):
    """Enable cleared in each cycle of the gate wait after a loss: bias_en falls two cycles
    after fclk_en with no precharge, and enable set again wakes the loop up"""
    for slot in range(2):
        harness = Harness(dut, 16000)
        _, closed = await lose_lock(harness, slot, [(ADDR_CONTROL, 0x00)])
        await harness.run(20)
        harness.write(ADDR_CONTROL, 0x01)
        await harness.run(500)
        report(dut, harness, f"disable_gate_wait cycle {slot}")

        closed, moved = assert_gate_wait(harness, closed.n)
        assert moved.bias_en == 0 and not moved.pre, \
            f"gate wait cycle {slot}: bias_en {moved.bias_en}, pre {moved.pre} after the wait"
        off = harness.samples[moved.n:moved.n + 18]
        assert all(s.bias_en == 0 and not s.pre and not s.gcal for s in off), \
            f"gate wait cycle {slot}: the loop ran while disabled"
        assert harness.lock_rises() == 2, f"gate wait cycle {slot}: lock rose {harness.lock_rises()} times"
        assert_clean(harness)


@cocotb.test()
async def restart_gate_wait(dut):
    """Restart in each cycle of the gate wait after a loss through vc_low: the search starts
    again from band 3 with a calibration, not at the next slower band"""
    for slot in range(2):
        harness = Harness(dut, 16000)
        await harness.start()
        await harness.run(700)
        locked = assert_locks(harness)
        band = locked.trim
        assert band > 0, "locked in band 0, nothing slower to resume at"
        lost = band_delay(band, PARAMS.v_lo - PARAMS.track_v - PARAMS.hyst_v)
        held = band_delay(band - 1, PARAMS.v_lo)
        harness.write_when(lambda s: s.n > locked.n and s.fclk_en == 0,
                           [None] * slot + [(ADDR_CONTROL, 0x03)])
        harness.set_period(period_ps(0.5 * (lost + held)))
        step = len(harness.samples)
        await harness.run(1500)
        report(dut, harness, f"restart_gate_wait cycle {slot}")

        closed, moved = assert_gate_wait(harness, step)
        assert harness.samples[closed.n - 1].vc_low or harness.samples[closed.n - 2].vc_low, \
            "lost without vc_low"
        assert moved.pre and moved.trim == 3 and moved.gain == calibration.CAL_CODE, \
            f"gate wait cycle {slot}: precharge in band {moved.trim} at code {moved.gain}, " \
            f"expected a calibration in band 3"
        assert harness.first(lambda s: s.cal_fail == 1, closed.n) is None, \
            f"gate wait cycle {slot}: cal_fail after the restart"
        relock = harness.first(lambda s: s.lock == 1, moved.n)
        assert relock is not None and relock.trim == band - 1, \
            f"gate wait cycle {slot}: did not lock again in band {band - 1}"
        assert_held(harness, 300)
        assert_clean(harness)


class ScriptedLoop:
    """Comparator outputs and fmon edge counts that follow the controls, with random trials,
    calibration counts, glitches and losses"""

    def __init__(self, rng):
        self.rng = rng
        self.plan = None
        self.cycle = 0

    def next(self, controls, lock_count):
        """vc_high, vc_low and the number of fmon edges of one cycle"""
        rng = self.rng
        if not controls.bias_en:
            self.plan = None
            return bool(rng.integers(2)), bool(rng.integers(2)), 8
        if controls.pre:
            # Let vc_high come late in some precharges, and never in a few
            if self.plan is None or self.plan[0] != "precharge":
                late = rng.random()
                high_from = 0 if late < 0.8 else int(rng.integers(1, 9)) if late < 0.98 else 1000
                self.plan = ("precharge", high_from)
                self.cycle = 0
            _, high_from = self.plan
            self.cycle += 1
            return self.cycle > high_from, False, 16
        if controls.gcal:
            if self.plan is None or self.plan[0] != "calibration":
                high = int(rng.integers(1, 12)) if rng.random() < 0.95 else 260
                count = int(rng.choice([int(rng.integers(8, 70)), 0, 1]))
                self.plan = ("calibration", high, count)
                self.cycle = 0
            _, high, count = self.plan
            self.cycle += 1
            if self.cycle <= high:
                return True, False, 0
            if self.cycle <= high + count:
                return False, False, 0
            return False, True, 0
        if controls.run:
            if self.plan is None or self.plan[0] != "trial":
                kind = str(rng.choice(["lock", "lock", "lock", "low", "low", "high", "late_high",
                                       "harmonic"]))
                when = int(rng.integers(0, 90))

                # Let vc_low reach the sequencer near the cycle in which the lock count does
                if kind == "low" and rng.random() < 0.5:
                    when = max(lock_count, 14) + int(rng.integers(-1, 2))
                self.plan = ("trial", kind, when)
                self.cycle = 0
            _, kind, when = self.plan
            self.cycle += 1
            edges = 4 if kind in ("harmonic", "late_high") else 8
            glitch = rng.random()
            if glitch < 0.01:
                edges = int(rng.choice([0, 7, 9, 16]))
            if kind == "low" and self.cycle > when:
                return False, True, edges
            if kind == "high" and self.cycle <= 64 + when % 8:
                return True, False, edges
            if kind == "late_high" and self.cycle > 62 + when % 8:
                return True, False, edges
            if glitch > 0.995:
                return False, bool(rng.integers(2)), edges
            if controls.lock and rng.random() < 0.004:
                self.plan = ("trial", str(rng.choice(["low", "high"])), self.cycle)
            return False, False, edges
        self.plan = None
        return bool(rng.integers(2)), bool(rng.integers(2)), 8


def random_write(rng):
    """One register write of the kinds that the sequencer acts on"""
    addr = int(rng.choice([ADDR_CONTROL, ADDR_CONTROL, ADDR_BAND, ADDR_GAIN, ADDR_LOCK_COUNT,
                           ADDR_TIMEOUT]))
    if addr == ADDR_CONTROL:
        data = int(rng.choice([0x00, 0x01, 0x03, 0x03]))
    elif addr == ADDR_BAND:
        data = int(rng.choice([0x00, FORCE])) | int(rng.integers(4))
    elif addr == ADDR_GAIN:
        data = int(rng.choice([0x00, FORCE])) | int(rng.integers(16))
    elif addr == ADDR_LOCK_COUNT:
        data = int(rng.integers(8, 48))
    else:
        data = int(rng.integers(48, 200))
    return addr, data


@cocotb.test()
async def model_sequencer(dut):
    """The model's sequencer against the logic, every output in every cycle, on scripted
    comparator outputs, fmon edge counts and random register writes"""
    import numpy as np

    from model import sequencer

    period = 16000
    cycles = 30000
    rng = np.random.default_rng(7)
    loop = ScriptedLoop(rng)
    seq = sequencer.Sequencer()
    names = ("bias_en", "pre", "run", "track", "fclk_en", "trim", "gcal", "gain", "lock",
             "cal_fail")

    # Hold reset for three cycles, then release it half a cycle before edge 0
    dut.rst_n.value = 0
    dut.ref_clk.value = 0
    dut.fmon.value = 0
    dut.vc_high.value = 0
    dut.vc_low.value = 0
    dut.reg_wr.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    for _ in range(3):
        dut.ref_clk.value = 1
        await Timer(period // 2, unit="ps")
        dut.ref_clk.value = 0
        await Timer(period // 2, unit="ps")
    dut.ref_clk.value = 1
    await Timer(period // 2, unit="ps")
    dut.ref_clk.value = 0
    dut.rst_n.value = 1
    await Timer(period // 2, unit="ps")

    seen = {"lock": 0, "loss": 0, "cal_fail": 0, "calibration": 0, "writes": 0, "gate": 0,
            "gate_writes": 0, "gate_to_fail": 0, "long_precharge": 0, "precharge_fail": 0}
    expected = dataclasses.replace(seq.controls)
    previous = expected
    disabled_for = 0
    for k in range(cycles):
        dut.ref_clk.value = 1
        await Timer(1, unit="ps")
        got = {name: level(getattr(dut, name)) for name in names}
        want = {name: int(getattr(expected, name)) for name in names}
        assert got == want, (f"cycle {k}, state {seq.state}: logic "
                             f"{ {n: got[n] for n in names if got[n] != want[n]} }, model "
                             f"{ {n: want[n] for n in names if got[n] != want[n]} }")
        seen["lock"] += expected.lock and not previous.lock
        seen["loss"] += previous.fclk_en and not expected.fclk_en
        seen["cal_fail"] += expected.cal_fail and not previous.cal_fail
        seen["calibration"] += expected.gcal and not previous.gcal
        seen["gate"] += seq.state == "gate"
        seen["long_precharge"] += seq.state in ("pre", "cal_pre") and seq.count == sequencer.PRECHARGE
        seen["precharge_fail"] += (expected.cal_fail and not previous.cal_fail and previous.pre)
        at_fail = seq.state == "gate" and seq.resume == "slower" and (seq.force_band or seq.band == 0)
        seen["gate_to_fail"] += at_fail

        # Drive this cycle's comparator, write and fmon edges
        high, low, edges = loop.next(expected, seq.lock_count)
        dut.vc_high.value = int(high)
        dut.vc_low.value = int(low)
        write = None
        if disabled_for:
            disabled_for -= 1
            if not disabled_for:
                write = (ADDR_CONTROL, 0x01)
        elif at_fail and rng.random() < 0.5:
            write = (ADDR_CONTROL, 0x03)
            seen["gate_writes"] += 1
        elif seq.state == "gate" and rng.random() < 0.3:
            write = (ADDR_CONTROL, int(rng.choice([0x00, 0x03]))) if rng.random() < 0.8 \
                else random_write(rng)
            if write == (ADDR_CONTROL, 0x00):
                disabled_for = int(rng.integers(1, 60))
            seen["gate_writes"] += 1
        elif rng.random() < 1 / 120:
            write = random_write(rng)
            if write == (ADDR_CONTROL, 0x00):
                disabled_for = int(rng.integers(1, 60))
        elif expected.cal_fail and rng.random() < 0.05:
            write = (ADDR_CONTROL, 0x03)
        if write is not None:
            dut.reg_addr.value, dut.reg_wdata.value = write
            dut.reg_wr.value = 1
            seq.write(*write)
            seen["writes"] += 1
        else:
            dut.reg_wr.value = 0

        # Walk the fmon pulses and the falling ref_clk edge in time order
        spacing = period // (edges + 1)
        events = [(period // 2, dut.ref_clk, 0)]
        for j in range(edges):
            rise = (j + 1) * spacing - spacing // 2
            events += [(rise, dut.fmon, 1), (rise + spacing // 2, dut.fmon, 0)]
        now = 1
        for t, handle, value in sorted(events, key=lambda event: event[0]):
            if t > now:
                await Timer(t - now, unit="ps")
                now = t
            handle.value = value
        await Timer(period - now, unit="ps")

        previous = expected
        expected = seq.step(tekmel_model.Cycle(vc=0.0, vc_high=high, vc_low=low, error_s=0.0,
                                               out_rise_s=[0.0] * edges))

    dut._log.info("model_sequencer: %d cycles in step, %s", cycles, seen)
    assert seen["lock"] >= 20 and seen["loss"] >= 15 and seen["cal_fail"] >= 10, f"coverage {seen}"
    assert seen["calibration"] >= 20 and seen["writes"] >= 100 and seen["gate"] >= 30, \
        f"coverage {seen}"
    assert seen["gate_writes"] >= 10 and seen["gate_to_fail"] >= 4, f"coverage {seen}"
    assert seen["long_precharge"] >= 10 and seen["precharge_fail"] >= 1, f"coverage {seen}"
