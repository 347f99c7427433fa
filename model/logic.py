"""Mirror of meitune_ctrl"""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GAIN_RESET_FILE = ROOT / "rtl" / "dtc_gain_reset.svh"
CTRL_FILE = ROOT / "rtl" / "meitune_ctrl.sv"

# Register addresses
FRAC, DTC_GAIN, CTRL, STATUS = 0, 1, 2, 3

# Sequencer states, as STATUS shows them
OFF, BIAS, OSCILLATOR, SEARCH, CLOSE, LOCKED = range(6)
STATE_NAMES = ["off", "bias", "oscillator", "search", "close", "locked"]
QUIET, TRIALS, READY = range(3)

BIAS_CYCLES = 100
OSCILLATOR_CYCLES = 50
QUIET_CYCLES = 8
RETRY_CYCLES = 4096
SETTLE_CYCLES = 20
WINDOW_CYCLES = 256
DRAIN_CYCLES = 16
OFF_TARGET_LIMIT = 12 << 10
TRACK_CYCLES = 4096
# Codes that the tracker tests, relative to icp_trim: a step down when hi at the first, up when not at the second
TRACK_DOWN_TEST = -1
TRACK_UP_TEST = 1

GAIN_FRACTION = 21
GAIN_WIDTH = 14 + GAIN_FRACTION
SUM_MASK = (1 << (GAIN_WIDTH + 2)) - 1
LOW_WIDTH = 18
LOW_MASK = (1 << LOW_WIDTH) - 1
HIGH_WIDTH = GAIN_WIDTH - LOW_WIDTH
HIGH_TOP = (1 << HIGH_WIDTH) - 1
HIGH_SUM_MASK = (1 << (HIGH_WIDTH + 2)) - 1
OFFSET_FRACTION = 6
OFFSET_TOP = (1 << (5 + OFFSET_FRACTION)) - 1

# Band search phases
IDLE, SETTLE, WINDOW, DRAIN, QUALIFY, DECIDE = range(6)
# Pump trim phases
TRIM_IDLE, TRIM_TRIAL, TRIM_PERIOD, TRIM_DOWN, TRIM_UP = range(5)


def gain_reset(path=GAIN_RESET_FILE):
    """DTC_GAIN reset value from the RTL's generated include."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror or error}") from None
    match = re.search(r"localparam\s+logic\s*\[13:0\]\s*DtcGainReset\s*=\s*14'd(\d+)\s*;", text)
    if not match:
        raise ValueError(f"{path}: no DtcGainReset localparam")
    value = int(match.group(1))
    if not 0 < value < 1 << 14:
        raise ValueError(f"{path}: DtcGainReset {value} does not fit 14 bits")
    return value


def sense_settle_cycles(path=CTRL_FILE):
    """Cycles the pump trim waits before it samples hi, from the RTL's SenseSettleCycles."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ValueError(f"{path}: {error.strerror or error}") from None
    match = re.search(r"localparam\s+int\s+SenseSettleCycles\s*=\s*(\d+)\s*;", text)
    if not match:
        raise ValueError(f"{path}: no SenseSettleCycles localparam")
    value = int(match.group(1))
    if value < 1:
        raise ValueError(f"{path}: SenseSettleCycles {value} is below 1")
    return value


SENSE_SETTLE_CYCLES = sense_settle_cycles()


def tracker_rests(hi_at):
    """Pump trims at which the tracker takes no step, for a comparator hi_at(code)."""
    rests = []
    for code in range(16):
        down = code != 0 and hi_at(min(max(code + TRACK_DOWN_TEST, 0), 15))
        up = code != 15 and not hi_at(min(max(code + TRACK_UP_TEST, 0), 15))
        if not down and not up:
            rests.append(code)
    return rests


def ctrl_word(pd=False, int_mode=False, band_ovr=False, band=16, lms_en=True, lms_mu=7, icp_ovr=False,
              icp_trim=5):
    """CTRL register value from its fields."""
    return (int(pd) | int(int_mode) << 1 | int(band_ovr) << 2 | (band & 31) << 3 | int(lms_en) << 8
            | (lms_mu & 7) << 9 | int(icp_ovr) << 12 | (icp_trim & 15) << 13)


class Logic:
    """meitune_ctrl clocked from the model's edges, with register semantics of the RTL."""

    def __init__(self, gain_reset_value=None, settle_cycles=None):
        self.dtc_gain_reset = gain_reset() if gain_reset_value is None else gain_reset_value
        self.settle_cycles = SENSE_SETTLE_CYCLES if settle_cycles is None else settle_cycles
        self.pending_write = None

        # Registers
        self.frac = 0x8000
        self.frac_write = 0
        self.dtc_gain = self.dtc_gain_reset
        self.ctrl = ctrl_word(pd=True)
        self.lol = 0

        # Settings held for the feedback side
        self.frac_active = 0x8000
        self.g_preset = 0
        self.int_mode_active = 0
        self.lms_mu_active = 0

        # Sequencer
        self.state = OFF
        self.search_phase = QUIET
        self.timer = 0
        self.fb_run = 0
        self.load = 0
        self.apply = 0
        self.lol_set = 0

        # Band search, reference side
        self.search_stage = IDLE
        self.run_seen = 0
        self.search_timer = 0
        self.trial = 0
        self.band_found = 16
        self.window = 0
        self.counted = 0
        self.sample = 0
        self.measured = 0
        self.search_done = 0
        self.search_fail = 0
        self.busy_sync = [0, 0]

        # Lock detection
        self.lock_sync = [0, 0]
        self.inside_count = 0
        self.history = 0

        # Pump trim
        self.trim_phase = TRIM_IDLE
        self.measure_seen = 0
        self.hi_sync = [0, 0]
        self.wait_count = 0
        self.period = 0
        self.trim_trial = 0
        self.trim_code = 0
        self.s = 0
        self.icp_trim = 5
        self.trim_measured = 0

        # Status crossings
        self.lms_enable = 0
        self.sat_sync = [0, 0]
        self.g_chain = [0, 0, 0]
        self.g_status = 0

        self._fb_reset()
        self.fb_reset_sync = [0, 0]

    # Register port
    def write(self, address, value):
        """Write a register on the next reference edge."""
        self.pending_write = (address, value)

    def read(self, address):
        if address == FRAC:
            return self.frac
        if address == DTC_GAIN:
            return self.dtc_gain
        if address == CTRL:
            return self.ctrl
        return (self.g_status << 16 | self.t << 12 | self.b << 7 | self.state << 4 | self.lms_sat_ref << 3
                | self.search_fail << 2 | self.lol << 1 | int(self.state == LOCKED))

    # CTRL fields
    @property
    def pd(self):
        return self.ctrl & 1

    @property
    def int_mode(self):
        return self.ctrl >> 1 & 1

    @property
    def band_ovr(self):
        return self.ctrl >> 2 & 1

    @property
    def band_ctrl(self):
        return self.ctrl >> 3 & 31

    @property
    def lms_en(self):
        return self.ctrl >> 8 & 1

    @property
    def lms_mu(self):
        return self.ctrl >> 9 & 7

    @property
    def icp_ovr(self):
        return self.ctrl >> 12 & 1

    @property
    def icp_ctrl(self):
        return self.ctrl >> 13 & 15

    # Sequencer decode
    @property
    def hold(self):
        return self.state < CLOSE

    @property
    def b(self):
        return self.band_ctrl if self.band_ovr else self.band_found

    @property
    def t(self):
        return self.icp_ctrl if self.icp_ovr else self.icp_trim

    @property
    def lms_sat_ref(self):
        return self.sat_sync[1]

    @property
    def g(self):
        return self.gain_high >> (HIGH_WIDTH - 14) if self.preset_loaded else self.g_preset

    @property
    def o(self):
        return self.offset >> OFFSET_FRACTION

    @property
    def locked(self):
        return self.state == LOCKED

    def pins(self, analog):
        """Drive the analog pins from the logic's outputs."""
        state = self.state
        analog.en_bias = state != OFF
        analog.en_vco = state >= OSCILLATOR
        analog.fast = state == OSCILLATOR
        analog.en_cp = state >= CLOSE
        analog.preset = state < CLOSE
        analog.band = self.b
        analog.icp_trim = self.t
        analog.sense_code = self.s
        analog.sampler_trim = self.offset >> OFFSET_FRACTION
        analog.modulus = 8 + self.p
        analog.dtc_code = self.d
        analog.bypass = bool(self.byp)

    # Reference clock
    def ref_edge(self, lock, hi):
        """One reference clock edge, with the lock detector output and the sense comparator."""
        state = self.state
        lol_set = self.lol_set
        frac_write = self.frac_write
        g = self.g
        pending, self.pending_write = self.pending_write, None

        # Settings for the feedback side
        if state == OFF:
            self.frac_active = self.frac
            self.g_preset = self.dtc_gain
            self.int_mode_active = self.int_mode
            self.lms_mu_active = self.lms_mu
        elif self.load:
            self.frac_active = self.frac
            self.lms_mu_active = self.lms_mu

        # Lock detection
        outside = self.lock_sync[1]
        locked = self.inside_count >= 64
        lost = bin(self.history).count("1") >= 4
        self.lock_sync = [lock, self.lock_sync[0]]
        if not (state >= CLOSE and not lol_set):
            self.inside_count = 0
            self.history = 0
        else:
            self.history = (self.history << 1 | outside) & 0xFFFF
            if outside:
                self.inside_count = 0
            elif self.inside_count < 64:
                self.inside_count += 1

        # Pump trim and band search
        search_run = state == SEARCH and self.search_phase == TRIALS
        trim_measured = self.trim_measured
        search_done = self.search_done
        self._pump_trim(state in (OSCILLATOR, SEARCH), state == LOCKED, hi)
        self._band_search(search_run)

        # Sequencer
        self._sequencer(state, frac_write, search_done, trim_measured, locked, lost)

        # Status crossings
        self.lms_enable = int(bool(self.lms_en) and state == LOCKED)
        self.sat_sync = [self.lms_sat, self.sat_sync[0]]
        g_meta, g_sample, g_previous = self.g_chain
        if g_sample == g_previous:
            self.g_status = g_sample
        self.g_chain = [g, g_meta, g_sample]

        # Registers take the write last, since everything above sees their old values
        self.frac_write = 0
        if pending is not None:
            address, value = pending
            if address == FRAC:
                self.frac = value & 0xFFFF
                self.frac_write = 1
            elif address == DTC_GAIN:
                self.dtc_gain = value & 0x3FFF
            elif address == CTRL:
                self.ctrl = value & 0x1FFFF
            elif value & 2:
                self.lol = 0
        if lol_set:
            self.lol = 1

    def _sequencer(self, state, frac_write, search_done, trim_measured, locked, lost):
        timer = self.timer
        self.timer = (timer + 1) & 0xFFF
        load = self.load
        self.load = 0
        self.apply = 0
        lol_set = 0
        self.fb_run, fb_run = int(state != OFF and not self.pd), self.fb_run
        if self.pd:
            self.state = OFF
        elif state == OFF:
            self.state = BIAS
            self.timer = 0
        elif state == BIAS:
            if timer == BIAS_CYCLES - 1:
                self.state = OSCILLATOR
                self.timer = 0
        elif state == OSCILLATOR:
            if timer == OSCILLATOR_CYCLES - 1:
                self.state = SEARCH
                self.search_phase = QUIET
                self.timer = 0
        elif state == SEARCH:
            if self.search_phase == QUIET:
                if timer == QUIET_CYCLES - 1:
                    self.load = 1
                    self.search_phase = READY if self.band_ovr else TRIALS
            elif self.search_phase == TRIALS:
                if search_done:
                    self.search_phase = READY
            elif trim_measured and not load:
                self.state = CLOSE
                self.apply = 1
                self.timer = 0
            if frac_write:
                self.search_phase = QUIET
                self.timer = 0
        elif state == CLOSE:
            if locked:
                self.state = LOCKED
            elif frac_write or timer == RETRY_CYCLES - 1:
                self.state = SEARCH
                self.search_phase = QUIET
                self.timer = 0
        elif state == LOCKED:
            if frac_write:
                self.state = SEARCH
                self.search_phase = QUIET
                self.timer = 0
            elif lost:
                self.state = CLOSE
                lol_set = 1
                self.timer = 0
        self.lol_set = lol_set

        # The feedback side's reset asserts at once when fb_run falls
        if fb_run and not self.fb_run:
            self._fb_reset()
            self.fb_reset_sync = [0, 0]

    def _pump_trim(self, measure, track, hi):
        hi_sync = self.hi_sync[1]
        self.hi_sync = [hi, self.hi_sync[0]]
        sampled = self.wait_count == self.settle_cycles - 1
        kept = self.trim_code & ~self.trim_trial if hi_sync else self.trim_code
        measure_seen, self.measure_seen = self.measure_seen, int(measure)
        self.wait_count = 0 if sampled else self.wait_count + 1
        if self.apply and self.trim_measured:
            self.icp_trim = self.trim_code

        if measure and not measure_seen:
            self.trim_phase = TRIM_TRIAL
            self.wait_count = 0
            self.trim_trial = self.trim_code = self.s = 8
            self.trim_measured = 0
            return
        phase = self.trim_phase
        if phase == TRIM_TRIAL:
            if not measure:
                self.trim_phase = TRIM_IDLE
            elif sampled:
                if self.trim_trial & 1:
                    self.trim_phase = TRIM_IDLE
                    self.trim_code = self.s = kept
                    self.trim_measured = 1
                else:
                    self.trim_trial >>= 1
                    self.trim_code = self.s = kept | self.trim_trial
        elif phase == TRIM_IDLE:
            self.period = 0
            if track:
                self.trim_phase = TRIM_PERIOD
        elif phase == TRIM_PERIOD:
            period = self.period
            self.period = (period + 1) & 0xFFF
            if not track:
                self.trim_phase = TRIM_IDLE
            elif period == TRACK_CYCLES - 1:
                self.trim_phase = TRIM_DOWN
                self.wait_count = 0
                self.s = min(max(self.icp_trim + TRACK_DOWN_TEST, 0), 15)
        elif phase == TRIM_DOWN:
            if not track:
                self.trim_phase = TRIM_IDLE
            elif sampled:
                if hi_sync:
                    self.trim_phase = TRIM_PERIOD
                    self.period = 0
                    self.icp_trim = max(self.icp_trim - 1, 0)
                else:
                    self.trim_phase = TRIM_UP
                    self.s = min(max(self.icp_trim + TRACK_UP_TEST, 0), 15)
        elif phase == TRIM_UP:
            if not track:
                self.trim_phase = TRIM_IDLE
            elif sampled:
                self.trim_phase = TRIM_PERIOD
                self.period = 0
                if not hi_sync and self.icp_trim != 15:
                    self.icp_trim += 1

    def search_target(self):
        """Count target in 1/1024 of a count."""
        return 384 << 10 if self.int_mode_active else (352 << 10) + self.frac_active

    def _band_search(self, run):
        busy = self.busy_sync[1]
        self.busy_sync = [self.running, self.busy_sync[0]]
        run_seen, self.run_seen = self.run_seen, int(run)
        self.search_done = 0
        if not run:
            self.search_stage = IDLE
            self.window = 0
            return
        if not run_seen:
            self.search_stage = SETTLE
            self.search_timer = 0
            self.trial = self.band_found = 16
            return
        stage = self.search_stage
        if stage == SETTLE:
            if self.search_timer >= SETTLE_CYCLES - 1 and not busy:
                self.search_stage = WINDOW
                self.search_timer = 0
                self.window = 1
                self.counted = 0
            elif self.search_timer < SETTLE_CYCLES - 1:
                self.search_timer += 1
        elif stage == WINDOW:
            self.counted = int(self.counted or busy)
            if self.search_timer == WINDOW_CYCLES - 1:
                self.search_stage = DRAIN
                self.search_timer = 0
                self.window = 0
            else:
                self.search_timer += 1
        elif stage == DRAIN:
            timer = self.search_timer
            self.search_timer = timer + 1
            if not busy or timer == DRAIN_CYCLES - 1:
                self.search_stage = QUALIFY
                self.sample = self.count
        elif stage == QUALIFY:
            self.search_stage = DECIDE
            self.measured = self.sample if (self.counted and self.sample == self.count) else 0
        elif stage == DECIDE:
            self.search_timer = 0
            target = self.search_target()
            scaled = self.measured << 10
            keep = scaled >= target
            off_target = abs(scaled - target) > OFF_TARGET_LIMIT

            # A result of 0 takes one more window on band 0 itself, marked by trial 0
            if self.trial == 0:
                self.search_stage = IDLE
                self.search_done = 1
                self.search_fail = int(off_target)
            elif self.trial & 1 and self.band_found == 1 and not keep:
                self.search_stage = SETTLE
                self.trial = 0
                self.band_found = 0
            elif self.trial & 1:
                self.search_stage = IDLE
                self.search_done = 1
                self.search_fail = int(keep and self.band_found == 31 and off_target)
                if not keep:
                    self.band_found &= ~self.trial & 31
            else:
                self.search_stage = SETTLE
                kept = self.band_found if keep else self.band_found & ~self.trial & 31
                self.trial >>= 1
                self.band_found = kept | self.trial

    # Feedback clock
    def _fb_reset(self):
        self.release_sync = [0, 0]
        self.window_sync = [0, 0]
        self.running = 0
        self.count = 0
        self.ahead = 0
        self.carry_ahead = 0
        self.residue_next = 0
        self.carry_next = 0
        self.residue = 0
        self.p = 3
        self.multiplier_gain = 0
        self.product = 0
        self.d = 0
        self.byp = 0
        self.residue_edge = 0
        self.step = 0
        self.primed = 0
        self.enable_sync = 0
        self.late = 0
        self.sign = 0
        self.step_taken = 0
        self.offset_taken = 0
        self.gain_taken = 0
        self.addend = 0
        self.add_one = 0
        self.gain_add = 0
        self.gain_low = 0
        self.gain_high = 0
        self.high_addend = 0
        self.high_carry = 0
        self.high_pending = 0
        self.preset_loaded = 0
        self.offset = 1 << (4 + OFFSET_FRACTION)
        self.lms_sat = 0

    def div_edge(self):
        """The MMD's edge ahead of each fb edge, on which the modulus bits are registered.

        It reads only feedback-side state, which holds still from the fb edge before to the one after."""
        if not self.fb_reset_sync[1]:
            self.p = 3
        elif not self.release_sync[1]:
            self.p = 0
        elif self.int_mode_active:
            self.p = 4
        else:
            self.p = 3 + self.carry_next

    def fb_edge(self, q):
        """One rising edge of the DTC output; q is the sampler's decision on this edge."""
        in_reset = not self.fb_reset_sync[1]
        self.fb_reset_sync = [self.fb_run, self.fb_reset_sync[0]] if self.fb_run else [0, 0]
        if in_reset:
            self._fb_reset()
            self.late = q if self.fb_reset_sync[1] else 0
            return

        # Synchronisers and the search counter
        hold = not self.release_sync[1]
        self.release_sync = [int(not self.hold), self.release_sync[0]]
        window_fb = self.window_sync[1]
        self.window_sync = [self.window, self.window_sync[0]]
        if window_fb:
            self.count = 1 if not self.running else min(self.count + 1, 1023)
        self.running = window_fb

        # Accumulator, two sums ahead of p
        int_mode = self.int_mode_active
        running = not int_mode and not hold
        frac = self.frac_active
        frac_zero = (frac & 0x7FFF) == 0
        # hold preloads ahead with the word, its value one sum from residue 0
        residue_ahead = self.ahead
        carry_taken = self.carry_ahead
        residue_next, carry_next, residue = self.residue_next, self.carry_next, self.residue
        if hold:
            self.ahead = frac & 0x7FFF
            self.carry_ahead = frac >> 15
            self.residue_next = self.carry_next = self.residue = 0
        elif not int_mode:
            total = residue_ahead + frac
            self.ahead = total & 0x7FFF
            self.carry_ahead = total >> 15
            self.residue_next = residue_ahead
            self.carry_next = carry_taken
            self.residue = residue_next

        # Converter code, from the product that the edge before formed
        g = self.g
        product = self.product
        self.byp = int(not running)
        if running:
            self.product = residue_ahead * self.multiplier_gain
            code = product >> 20 & 0x1FF
            self.d = 255 if code & 256 else code
        else:
            self.product = 0
            self.d = 0
        self.multiplier_gain = g

        # Sign LMS on the step and sample of the edge that has left
        run_offset = (self.enable_sync >> 1) & 1 and not int_mode and (self.primed >> 1) & 1
        run_gain = run_offset and not frac_zero
        step = self.step
        self.step = ((residue - self.residue_edge + 0x8000) & 0xFFFF) - 0x8000
        self.residue_edge = residue
        self.primed = 0 if not running else ((self.primed << 1) | 1) & 3
        self.enable_sync = ((self.enable_sync << 1) | self.lms_enable) & 3

        # Addend of the sign and step taken an edge ago
        sign, step_taken = self.sign, self.step_taken
        offset_taken, gain_taken = self.offset_taken, self.gain_taken
        addend, add_one, gain_add = self.addend, self.add_one, self.gain_add
        self.sign = self.late
        self.step_taken = step
        self.offset_taken = int(bool(run_offset))
        self.gain_taken = int(bool(run_gain))
        self.addend = ((step_taken << self.lms_mu_active) & SUM_MASK) ^ (SUM_MASK if sign else 0)
        self.add_one = sign
        self.gain_add = int(bool(gain_taken and running))

        # Low half of G, then its carry and the high half an edge later
        low_total = self.gain_low + (addend & LOW_MASK) + add_one
        high_addend, high_carry, high_pending = self.high_addend, self.high_carry, self.high_pending
        self.high_addend = addend >> LOW_WIDTH
        self.high_carry = low_total >> LOW_WIDTH
        self.high_pending = int(bool(self.preset_loaded and gain_add and running))
        if not self.preset_loaded:
            self.gain_low = 0
            self.gain_high = self.g_preset << (HIGH_WIDTH - 14)
        else:
            if gain_add and running:
                self.gain_low = low_total & LOW_MASK
            if high_pending:
                high_total = (self.gain_high + high_addend + high_carry) & HIGH_SUM_MASK
                if high_total >> (HIGH_WIDTH + 1):
                    self.gain_high = 0
                elif high_total >> HIGH_WIDTH:
                    self.gain_high = HIGH_TOP
                else:
                    self.gain_high = high_total
        self.preset_loaded = 1
        self.lms_sat = int(g == 0 or g == 0x3FFF)
        if offset_taken and running:
            self.offset = min(self.offset + 1, OFFSET_TOP) if sign else max(self.offset - 1, 0)

        # The falling edge takes q of this edge
        self.late = q
