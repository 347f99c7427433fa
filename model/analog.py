"""Analog plant, edge by edge"""

import math

import numpy as np

from .params import REFERENCE_HZ, load

INFINITY = math.inf
BLOCK = 4096
# Overshoot of an MMD edge that counts as the random walk's own step, some 1e-4 of a cycle at most
MISSED_EDGE_CYCLES = 0.01


class Noise:
    """Seeded unit normal draws, fetched in blocks."""

    def __init__(self, generator, scale):
        self.generator = generator
        self.scale = scale
        self.values = []
        self.index = 0

    def __call__(self):
        if not self.scale:
            return 0.0
        if self.index >= len(self.values):
            self.values = (self.generator.standard_normal(BLOCK) * self.scale).tolist()
            self.index = 0
        self.index += 1
        return self.values[self.index - 1]


class Filter:
    """Pump filter and tune line as independent modes of one linear system."""

    def __init__(self, params):
        r, c1, c2 = params.r_ohm, params.c1_f, params.c2_f
        rt, ct = params.tune_r_ohm, params.tune_c_f
        # Nodes: pump output, C1, varactor gates
        matrix = np.array([[-(1 / r + 1 / rt) / c2, 1 / (r * c2), 1 / (rt * c2)],
                           [1 / (r * c1), -1 / (r * c1), 0.0],
                           [1 / (rt * ct), 0.0, -1 / (rt * ct)]])
        rates, vectors = np.linalg.eig(matrix)
        order = np.argsort(-rates.real)
        rates, vectors = rates.real[order], vectors.real[:, order]

        # The slowest mode is charge held with no path to ground, so its rate is exactly zero
        rates[0] = 0.0
        inverse = np.linalg.inv(vectors)
        self.rates = rates.tolist()
        self.vectors = vectors
        self.inverse = inverse
        self.inject = (inverse @ np.array([1 / c2, 0.0, 0.0])).tolist()
        self.tune_row = vectors[2].tolist()
        self.pump_row = vectors[0].tolist()
        self.modes = [0.0, 0.0, 0.0]

    def set_nodes(self, pump_v, c1_v, tune_v):
        self.modes = (self.inverse @ np.array([pump_v, c1_v, tune_v])).tolist()

    def nodes(self):
        return (self.vectors @ np.array(self.modes)).tolist()

    def pump(self):
        row, modes = self.pump_row, self.modes
        return row[0] * modes[0] + row[1] * modes[1] + row[2] * modes[2]

    def tune(self):
        row, modes = self.tune_row, self.modes
        return row[0] * modes[0] + row[1] * modes[1] + row[2] * modes[2]

    def terms(self, h):
        """Per mode: exp(rate h), its integral over h, and the integral of that."""
        result = []
        for rate in self.rates:
            x = rate * h
            if rate == 0.0:
                result.append((1.0, h, 0.5 * h * h))
            elif -1e-4 < x:
                result.append((math.exp(x), h * (1 + x * (0.5 + x / 6)), h * h * (0.5 + x * (1 / 6 + x / 24))))
            else:
                grown = math.expm1(x) / rate
                result.append((grown * rate + 1.0, grown, (grown - h) / rate))
        return result

    def tune_after(self, h, current):
        """vtune after h and its integral over h, at a constant pump current, leaving the state alone."""
        row, modes, inject = self.tune_row, self.modes, self.inject
        value = integral = 0.0
        j = 0
        for decay, grown, twice in self.terms(h):
            drive = inject[j] * current
            value += row[j] * (decay * modes[j] + drive * grown)
            integral += row[j] * (grown * modes[j] + drive * twice)
            j += 1
        return value, integral

    def step(self, h, current):
        """Advance by h at a constant pump current; return the integral of vtune over h."""
        row, modes, inject = self.tune_row, self.modes, self.inject
        integral = 0.0
        j = 0
        for decay, grown, twice in self.terms(h):
            drive = inject[j] * current
            integral += row[j] * (grown * modes[j] + drive * twice)
            modes[j] = decay * modes[j] + drive * grown
            j += 1
        return integral

    def kick(self, charge):
        """Put a charge on the pump node at once."""
        for j in range(3):
            self.modes[j] += self.inject[j] * charge


class Analog:
    """The analog top, advanced from one clock edge to the next."""

    def __init__(self, params, temp_c=None, seed=1, noise=True):
        self.params = load(params)
        params = self.params
        self.temp_c = params.temp_c if temp_c is None else float(temp_c)
        self.period = 1.0 / REFERENCE_HZ

        # Pins
        self.en_bias = False
        self.en_vco = False
        self.fast = False
        self.en_cp = False
        self.preset = False
        self.band = 0
        self.icp_trim = 0
        self.sense_code = 0
        self.sampler_trim = 0
        self.modulus = 8
        self.dtc_code = 0
        self.bypass = False

        # Outputs
        self.q = 0
        self.lock = 1
        self.hi = 0
        self.phase_error_s = 0.0

        # Reference and its shift for step tests
        self.ref_shift_s = 0.0
        self.ref_count = 0
        self.fb_count = 0
        self.time = 0.0
        self.last_ref = -INFINITY
        self.next_ref = self.period

        # Oscillator and divider
        self.vco_enabled_at = None
        self.running = False
        self.cycles = 0.0
        self.mmd_cycles = 0.0
        self.pending_fb = None
        self.div_s = None
        self.ref_cycles = 0.0

        # Phase detector and pump
        self.up_since = None
        self.down_since = None
        self.up_raw = 0.0
        self.down_raw = 0.0
        self.reset_at = INFINITY
        self.pair_count = 0
        self.pair_ref_s = 0.0
        self.cp_enabled_at = None
        self.window_up = 0
        self.window_down = 0

        self.trims = [float(value) for value in params.trim_s]
        self.filter = Filter(params)
        self.vtune_v = 0.0
        self.curve = None
        self._curve_used = None
        self._curve_v = INFINITY
        self._temp_used = None
        self._band_used = None
        self._sense_key = None
        self._refresh()

        # Noise, each source from its own seeded stream
        streams = np.random.SeedSequence(seed).spawn(5)
        generators = [np.random.default_rng(stream) for stream in streams]
        noise_params = params.noise if (noise and params.noise) else None
        scales = self._noise_scales(noise_params)
        self.ref_noise = Noise(generators[0], scales["reference"])
        self.vco_noise = Noise(generators[1], scales["oscillator"])
        self.fb_noise = Noise(generators[2], scales["feedback"])
        self.sampler_noise = Noise(generators[3], scales["sampler"])
        self.pump_noise = Noise(generators[4], scales["pump"])
        self.next_ref += self.ref_noise()

    def _noise_scales(self, noise):
        if not noise:
            return dict.fromkeys(["reference", "oscillator", "feedback", "sampler", "pump"], 0.0)
        period = self.period

        # Reference floor as white jitter an edge
        floor = 10 ** (noise["reference_dbc_hz"] / 10)
        reference = math.sqrt(floor * REFERENCE_HZ) / (2 * math.pi * REFERENCE_HZ)

        # Oscillator as a random walk of phase, from its 1/f^2 part at 1 MHz with the channel common mode
        offsets = np.log10(noise["oscillator_offsets_hz"])
        level = 10 ** (float(np.interp(6.0, offsets, noise["oscillator_dbc_hz"])) / 10)
        level += 10 ** (float(self.params.channel_dbc([1e6])[0]) / 10)
        diffusion = 4 * math.pi ** 2 * 1e12 * level
        oscillator = math.sqrt(diffusion * period) / (2 * math.pi)

        # Pump current noise as charge per cycle while a source is on
        pump = math.sqrt(noise["pump_a2_hz"] * noise["pump_on_s"] / 2)
        feedback = math.hypot(noise["dtc_s"], noise["dividers_s"])
        return {"reference": reference, "oscillator": oscillator, "feedback": feedback,
                "sampler": noise["sampler_s"], "pump": pump}

    def _refresh(self):
        """Tables that follow temperature and band."""
        params = self.params
        if self.temp_c != self._temp_used:
            self._temp_used = self.temp_c
            self.dtc_delays = params.dtc_table(self.temp_c)
            self._pump_key = None
            self._band_used = None
        if self.band != self._band_used:
            self._band_used = self.band
            self.curve = params.tuning(int(self.band), self.temp_c)
        key = self.icp_trim
        if key != self._pump_key:
            self._pump_key = key
            self.up_a, self.down_a = params.pump_a(int(self.icp_trim), self.temp_c)
            mismatch = params.reset_s * (self.down_a - self.up_a) / self.up_a
            # Shift the pump's view of fb so that net charge is zero at balance_s, whatever the mismatch
            self.pfd_skew = params.balance_s - mismatch

    def _sense(self):
        key = (self.en_bias, self.sense_code, self.temp_c)
        if key != self._sense_key:
            self._sense_key = key
            self._sense_value = 1 if (self.en_bias and self.params.sense_hi(int(self.sense_code), self.temp_c)) else 0
        return self._sense_value

    # Pump current
    def _current(self, now):
        if self.preset or not (self.en_cp and self.en_bias):
            return 0.0
        up = self.up_since is not None
        down = self.down_since is not None
        current = 0.0
        if up or down:
            scale = 1.0
            if self.cp_enabled_at is not None:
                scale = -math.expm1(-(now - self.cp_enabled_at) * math.log(10) / self.params.enable_s)
            current = scale * ((self.up_a if up else 0.0) - (self.down_a if down else 0.0))

            # The pump cannot drive its output past either rail
            if current > 0 and self.filter.pump() >= self.params.vdd_v:
                current = 0.0
            elif current < 0 and self.filter.pump() <= 0.0:
                current = 0.0
        return current - self.params.leakage_a

    def _pump_enable(self):
        if self.en_cp and self.en_bias:
            if self.cp_enabled_at is None:
                self.cp_enabled_at = self.time
        else:
            self.cp_enabled_at = None

    def _hold_preset(self):
        # The preset drive is taken as ideal, so every filter node sits at vdd/2 while it is asserted
        if self.preset:
            half = self.params.vdd_v / 2
            self.filter.set_nodes(half, half, half)

    def _oscillator(self):
        """Start the oscillator start_s after both enables, and stop it when either falls.

        The fitted start time is that of a start with fast asserted, and fast has no other effect here."""
        if self.en_bias and self.en_vco:
            if self.vco_enabled_at is None:
                self.vco_enabled_at = self.time
        else:
            self.vco_enabled_at = None
            self.running = False
            self.pending_fb = None

    def _cross(self, current, horizon):
        """Time within horizon at which the output phase reaches the next MMD edge, or None."""
        target = self.mmd_cycles + int(self.modulus)
        if target <= self.cycles < target + MISSED_EDGE_CYCLES:
            # The phase's random walk steps once a reference cycle and can carry it just past an edge,
            # which is then due at once rather than a whole output cycle later
            self.mmd_cycles = target
            return self.time
        if target < self.cycles:
            target = math.ceil(self.cycles)
        remaining = target - self.cycles
        v0 = self.vtune_v
        f0, k0 = self._frequency(v0)
        span = horizon - self.time
        if remaining > 1.05 * f0 * span:
            return None
        value, integral = self.filter.tune_after(span, current)
        if f0 * span + k0 * (integral - v0 * span) < remaining:
            return None
        h = min(remaining / f0, span)
        for _ in range(20):
            value, integral = self.filter.tune_after(h, current)
            error = f0 * h + k0 * (integral - v0 * h) - remaining
            step = error / (f0 + k0 * (value - v0))
            h = min(max(h - step, 0.0), span)
            if abs(step) < 1e-16:
                break
        self.mmd_cycles = target
        return self.time + h

    def _frequency(self, volts):
        """Output frequency and gain, from the last curve evaluation when vtune has hardly moved."""
        if abs(volts - self._curve_v) < 1e-4 and self.curve is self._curve_used:
            return self._curve_f + self._curve_k * (volts - self._curve_v), self._curve_k
        self._curve_used = self.curve
        self._curve_v = volts
        self._curve_f, self._curve_k = self.curve(volts)
        return self._curve_f, self._curve_k

    def _integrate(self, until, current):
        h = until - self.time
        if h <= 0:
            return
        v0 = self.vtune_v
        if self.running:
            f0, k0 = self._frequency(v0)
            integral = self.filter.step(h, current)
            self.cycles += f0 * h + k0 * (integral - v0 * h)
        else:
            self.filter.step(h, current)
        self.time = until
        self.vtune_v = self.filter.tune()

    def _pair(self, up_time, down_time):
        """Both PFD inputs have risen: schedule the reset and update the lock detector flops."""
        self.reset_at = max(up_time, down_time) + self.params.reset_s
        self.phase_error_s = self.down_raw - self.up_raw
        self.pair_ref_s = self.up_raw
        self.pair_count += 1
        window = self.params.window_s
        self.window_up = 1 if down_time - up_time > window else 0
        self.window_down = 1 if up_time - down_time > window else 0

    def advance(self):
        """Integrate to the next edge of either clock; return (kind, time_s)."""
        self._refresh()
        self._oscillator()
        self._pump_enable()
        self._hold_preset()
        self.vtune_v = self.filter.tune()
        while True:
            current = self._current(self.time)
            start = INFINITY
            if self.vco_enabled_at is not None and not self.running:
                start = self.vco_enabled_at + self.params.start_s

            # Find the next MMD edge and schedule the converter's output edge after it
            if self.running and self.pending_fb is None:
                crossing = self._cross(current, min(self.next_ref, self.reset_at))
                if crossing is not None:
                    self._schedule_fb(crossing)

            fb = self.pending_fb if self.pending_fb is not None else INFINITY
            horizon = min(self.next_ref, fb, self.reset_at, start)
            self._integrate(horizon, current)
            if horizon == start:
                self.running = True
                self.cycles = 0.0
                self.mmd_cycles = 0.0
            elif horizon == self.reset_at:
                self.up_since = self.down_since = None
                self.reset_at = INFINITY
            elif horizon == fb:
                self.pending_fb = None
                return self._fb_edge()
            else:
                return self._ref_edge()
            self._hold_preset()

    def _schedule_fb(self, crossing):
        self.div_s = crossing + self.params.mmd_delay_s
        delay = self.params.mmd_delay_s + self.fb_noise()
        if not self.bypass:
            delay += self.dtc_delays[min(max(int(self.dtc_code), 0), 255)]
        self.pending_fb = crossing + delay

    def _pfd_down(self, now):
        """dn rises at the PFD, skewed from the fb edge; the skew's charge goes in as a kick."""
        if self.down_since is not None:
            return
        seen = now - self.pfd_skew
        self.down_since = seen
        self.down_raw = now
        if self.en_cp and self.en_bias and not self.preset:
            scale = 1.0
            if self.cp_enabled_at is not None:
                scale = -math.expm1(-(now - self.cp_enabled_at) * math.log(10) / self.params.enable_s)
            self.filter.kick(-scale * self.down_a * self.pfd_skew)
            self.vtune_v = self.filter.tune()
        if self.up_since is not None:
            self._pair(self.up_since, seen)

    def _fb_edge(self):
        now = self.time
        self.fb_count += 1
        self._pfd_down(now)

        # Sample the trimmed reference with the converter edge
        params = self.params
        threshold = self.trims[min(max(int(self.sampler_trim), 0), len(self.trims) - 1)] - params.offset_s
        nearest = self.last_ref if now - self.last_ref < self.next_ref - now else self.next_ref
        self.q = 1 if now - nearest + self.sampler_noise() > threshold else 0
        self.hi = self._sense()
        self._hold_preset()
        return "fb", now

    def _ref_edge(self):
        now = self.time
        params = self.params
        self.ref_count += 1
        self.last_ref = now
        self.ref_cycles = self.cycles
        self.next_ref = (self.ref_count + 1) * self.period + self.ref_shift_s + self.ref_noise()

        # Random walk of the oscillator phase, and pump noise, once a cycle
        if self.running:
            self.cycles += self.vco_noise()
            if self.en_cp and not self.preset:
                self.filter.kick(self.pump_noise())

        # Phase detector: up rises, or an up held past the window reads outside
        if self.up_since is None:
            self.up_since = now
            self.up_raw = now
            if self.down_since is not None:
                self._pair(self.up_since, self.down_since)
        elif now - self.up_since > params.window_s:
            self.window_up = 1
        self.lock = 1 if (self.window_up or self.window_down or not self.running) else 0
        self.hi = self._sense()
        self._hold_preset()
        return "ref", now

    def shift_reference(self, step_s):
        """Delay every reference edge from the next one on by step_s more."""
        self.ref_shift_s += step_s
        self.next_ref += step_s

    # Set-up for runs that start in lock
    def start_locked(self, band, vtune_v, error_s=0.0, nodes=None):
        """Oscillator running with the filter at vtune_v and the next fb edge error_s after the next ref edge."""
        self.en_bias = self.en_vco = self.en_cp = True
        self.band = band
        self._refresh()
        self.filter.set_nodes(*(nodes or (vtune_v, vtune_v, vtune_v)))
        self.vtune_v = self.filter.tune()
        self.vco_enabled_at = self.time - self.params.start_s
        self.cp_enabled_at = self.time - 20 * self.params.enable_s
        self.running = True
        frequency = self.curve(self.vtune_v)[0]
        delay = self.params.mmd_delay_s + (0.0 if self.bypass else self.dtc_delays[int(self.dtc_code)])
        to_edge = self.next_ref + error_s - delay - self.time
        self.mmd_cycles = 0.0
        self.cycles = self.modulus - to_edge * frequency
