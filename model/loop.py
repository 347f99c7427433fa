"""Closed loop of the logic mirror and the analog plant"""

import time
from dataclasses import dataclass, field

import numpy as np

from . import logic as ctrl
from .analog import Analog
from .params import load, ratio_of

TEMP_STEP_C = 0.05
FIELDS = ("time_s", "phase_error_s", "vtune_v", "state", "band", "icp_trim", "gain", "offset", "temp_c",
          "output_cycles")


@dataclass
class Trace:
    """Per reference cycle records of one run."""
    frac: int
    int_mode: bool
    time_s: np.ndarray
    phase_error_s: np.ndarray
    vtune_v: np.ndarray
    state: np.ndarray
    band: np.ndarray
    icp_trim: np.ndarray
    gain: np.ndarray
    offset: np.ndarray
    temp_c: np.ndarray
    output_cycles: np.ndarray
    enable_s: float
    lock_s: float = None
    lost: bool = False
    search_fail: bool = False
    rate_hz: float = 0.0
    extra: dict = field(default_factory=dict)

    @property
    def ratio(self):
        return ratio_of(self.frac, self.int_mode)

    @property
    def lock_time_s(self):
        return None if self.lock_s is None else self.lock_s - self.enable_s

    def output_phase_rad(self, start=0, stop=None):
        """Output phase less that of an ideal N f_ref clock at each reference edge (radians at clk_out)."""
        cycles = self.output_cycles[start:stop]
        index = np.arange(len(cycles))
        return 2 * np.pi * ((cycles - cycles[0]) - self.ratio * index)


class Session:
    """A cold start from power-down, run on in pieces."""

    def __init__(self, params, frac=0x8000, int_mode=False, temp_c=None, seed=1, noise=True, gain_preset=None,
                 lms_mu=7, band_ovr=None, icp_ovr=None, gain_reset=None):
        self.params = load(params)
        self.frac = frac
        self.int_mode = int_mode
        temp_now = self.params.temp_c if temp_c is None else float(temp_c)
        self.analog = Analog(self.params, temp_c=temp_now, seed=seed, noise=noise)
        self.logic = ctrl.Logic(gain_reset_value=gain_reset)

        # Power up through the register port, one write a reference cycle
        self.writes = [(ctrl.FRAC, frac)]
        if gain_preset is not None:
            self.writes.append((ctrl.DTC_GAIN, int(gain_preset)))
        self.writes.append((ctrl.CTRL, ctrl.ctrl_word(
            pd=False, int_mode=int_mode, band_ovr=band_ovr is not None, band=16 if band_ovr is None else band_ovr,
            lms_en=True, lms_mu=lms_mu, icp_ovr=icp_ovr is not None, icp_trim=5 if icp_ovr is None else icp_ovr)))
        self.records = {name: [] for name in FIELDS}
        self.enable_s = None
        self.lock_s = None
        self.lost = False
        self.cycles = 0
        self.elapsed = 0.0
        self.last_target = None
        self.logic.pins(self.analog)

    def run(self, cycles, temperature=None, until_lock=False, progress=None, every=0):
        """Run a number of reference cycles, or fewer when until_lock and lock is declared."""
        analog, mirror, records = self.analog, self.logic, self.records
        append = [records[name].append for name in FIELDS]
        started = time.perf_counter()
        for _ in range(cycles):
            # The logic's flops sample lock and hi as they stood before the edge
            while True:
                lock, hi = analog.lock, analog.hi
                kind, now = analog.advance()
                if kind == "ref":
                    break
                # div comes ahead of fb by the converter's delay, and p is registered on it
                mirror.div_edge()
                mirror.fb_edge(analog.q)
                mirror.pins(analog)

            # Reference edge
            if self.writes and mirror.pending_write is None:
                mirror.write(*self.writes.pop(0))
                if not self.writes:
                    self.enable_s = now
            mirror.ref_edge(lock, hi)
            mirror.pins(analog)
            # Follow a sweep in small steps, and exactly once it stops moving
            if temperature is not None:
                target = float(temperature(now))
                if target != analog.temp_c and (abs(target - analog.temp_c) >= TEMP_STEP_C
                                                or target == self.last_target):
                    analog.temp_c = target
                self.last_target = target

            state = mirror.state
            if mirror.lol_set and self.lock_s is not None:
                self.lost = True
            for add, value in zip(append, (now, analog.phase_error_s, analog.vtune_v, state, mirror.b, mirror.t,
                                           mirror.g, mirror.o, analog.temp_c, analog.ref_cycles)):
                add(value)
            self.cycles += 1
            if progress and every and self.cycles % every == 0:
                progress(f"  {self.cycles} cycles, {now * 1e6:.1f} us, {ctrl.STATE_NAMES[state]}, "
                         f"vtune {analog.vtune_v:.3f} V, band {mirror.b}, trim {mirror.t}, G {mirror.g}")
            if state == ctrl.LOCKED and self.lock_s is None:
                self.lock_s = now
                if until_lock:
                    break
        self.elapsed += time.perf_counter() - started
        return self

    def trace(self):
        mirror = self.logic
        arrays = {name: np.array(values, dtype=float) for name, values in self.records.items()}
        trace = Trace(frac=self.frac, int_mode=self.int_mode, enable_s=self.enable_s or 0.0, lock_s=self.lock_s,
                      lost=self.lost, search_fail=bool(mirror.search_fail),
                      rate_hz=self.cycles / self.elapsed if self.elapsed else 0.0, **arrays)
        trace.extra["session"] = self
        return trace


def run(params, frac=0x8000, int_mode=False, cycles=20000, after_lock=None, temperature=None, progress=None,
        every=0, **options):
    """Cold start and run: cycles in all, or after_lock cycles past lock when that comes first."""
    session = Session(params, frac=frac, int_mode=int_mode, **options)
    if after_lock is None:
        session.run(cycles, temperature=temperature, progress=progress, every=every)
    else:
        session.run(cycles, temperature=temperature, until_lock=True, progress=progress, every=every)
        if session.lock_s is not None:
            session.run(min(after_lock, cycles - session.cycles), temperature=temperature, progress=progress,
                        every=every)
    return session.trace()
