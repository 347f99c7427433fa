"""Model parameters"""

import bisect
import tomllib
from pathlib import Path

import numpy as np

REFERENCE_HZ = 100e6
PUMP_CODES = 16
DTC_CODES = 256
TRIM_CODES = 32
BAND_CODES = 32


class ParamsError(ValueError):
    """A parameter file that is missing, unreadable or does not follow the schema."""


# Keys of each section and what they hold: a number, a string or an array of that many axes
SCHEMA = {
    "": {"corner": "text", "oscillator_view": "text", "vdd_v": 0, "temp_c": 0},
    "oscillator": {"temps_c": 1, "vtune_v": 1, "bands": 1, "output_hz": 3, "start_s": 0},
    "dividers": {"mmd_delay_s": 0},
    "pump": {"temps_c": 1, "up_a": 2, "down_a": 2, "reset_s": 0, "balance_s": 0, "leakage_a": 0,
             "enable_s": 0},
    "filter": {"r_ohm": 0, "c1_f": 0, "c2_f": 0, "tune_r_ohm": 0, "tune_c_f": 0},
    "dtc": {"temps_c": 1, "delay_s": 2},
    "sampler": {"trim_s": 1, "offset_s": 0},
    "sense": {"temps_c": 1, "threshold_code": 1},
    "lockdet": {"window_s": 0},
}
NOISE = {"oscillator_offsets_hz": 1, "oscillator_dbc_hz": 1, "pump_a2_hz": 0, "pump_on_s": 0, "dtc_s": 0,
         "sampler_s": 0, "dividers_s": 0, "reference_dbc_hz": 0}

# Channel common mode and supply, checked when present and demanded where the noise is used, so that an
# older file still runs without noise
CHANNEL = {"channel_offsets_hz": 1, "channel_v2_hz": 1, "channel_gain_hz_v": 0, "supply_gain_hz_v": 0}
POSITIVE = {"vdd_v", "start_s", "mmd_delay_s", "reset_s", "enable_s", "r_ohm", "c1_f", "c2_f", "tune_r_ohm",
            "tune_c_f", "window_s", "output_hz", "up_a", "down_a", "oscillator_offsets_hz", "pump_on_s",
            "channel_offsets_hz", "channel_v2_hz"}


def load(source):
    """Parameters from a TOML file, a dict of the same keys, or Params (returned as it is)."""
    if isinstance(source, Params):
        return source
    if isinstance(source, dict):
        return Params(source, "parameter dict")
    path = Path(source)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParamsError(f"parameter file {path}: {error.strerror or error}") from None
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ParamsError(f"parameter file {path}: {error}") from None
    return Params(data, str(path))


def _value(data, section, key, axes, origin):
    table = data if not section else data.get(section)
    name = f"{section}.{key}" if section else key
    if not isinstance(table, dict):
        raise ParamsError(f"{origin}: section [{section}] is missing")
    if key not in table:
        raise ParamsError(f"{origin}: {name} is missing")
    value = table[key]
    if axes == "text":
        if not isinstance(value, str) or not value:
            raise ParamsError(f"{origin}: {name} must be a name")
        return value
    if isinstance(value, bool) or (axes == 0 and not isinstance(value, (int, float))):
        raise ParamsError(f"{origin}: {name} must be a number")
    try:
        array = np.array(value, dtype=float)
    except (TypeError, ValueError):
        raise ParamsError(f"{origin}: {name} is not a regular array of numbers") from None
    if array.ndim != axes or (axes and 0 in array.shape):
        raise ParamsError(f"{origin}: {name} must have {axes} axes, not shape {array.shape}")
    if not np.all(np.isfinite(array)):
        raise ParamsError(f"{origin}: {name} holds a value that is not finite")
    if key in POSITIVE and np.any(array <= 0):
        raise ParamsError(f"{origin}: {name} must be positive")
    return float(array) if axes == 0 else array


def continued(x, points, levels):
    """Straight between points, and continued at the ends with the slope of the end segments."""
    result = np.interp(x, points, levels)
    if len(points) >= 2:
        low_slope = (levels[1] - levels[0]) / (points[1] - points[0])
        high_slope = (levels[-1] - levels[-2]) / (points[-1] - points[-2])
        result = np.where(x < points[0], levels[0] + low_slope * (x - points[0]), result)
        result = np.where(x > points[-1], levels[-1] + high_slope * (x - points[-1]), result)
    return result


def _sorted(values, name, origin):
    if np.any(np.diff(values) <= 0):
        raise ParamsError(f"{origin}: {name} must be in rising order")


def _shape(array, shape, name, origin):
    if array.shape != shape:
        raise ParamsError(f"{origin}: {name} has shape {array.shape}, expected {shape}")


def _weights(temps, temp_c):
    """Index and weight for linear interpolation in temperature, extrapolating at the ends."""
    if len(temps) == 1:
        return 0, 0, 0.0
    index = min(max(bisect.bisect_right(temps, temp_c) - 1, 0), len(temps) - 2)
    weight = (temp_c - temps[index]) / (temps[index + 1] - temps[index])
    return index, index + 1, weight


def _spline(x, y):
    """Natural cubic spline through y(x): per interval (x0, a, b, c, d) of a + b t + c t^2 + d t^3."""
    count = len(x)
    h = np.diff(x)
    matrix = np.zeros((count, count))
    right = np.zeros(count)
    matrix[0, 0] = matrix[-1, -1] = 1.0
    for i in range(1, count - 1):
        matrix[i, i - 1:i + 2] = [h[i - 1], 2 * (h[i - 1] + h[i]), h[i]]
        right[i] = 6 * ((y[i + 1] - y[i]) / h[i] - (y[i] - y[i - 1]) / h[i - 1])
    curvature = np.linalg.solve(matrix, right)
    a = y[:-1]
    b = (y[1:] - y[:-1]) / h - h * (2 * curvature[:-1] + curvature[1:]) / 6
    c = curvature[:-1] / 2
    d = (curvature[1:] - curvature[:-1]) / (6 * h)
    return np.stack([a, b, c, d], axis=-1)


class Tuning:
    """Output frequency against tune voltage for one band at one temperature."""

    def __init__(self, knots, coefficients):
        self.knots = [float(knot) for knot in knots]
        self.rows = [tuple(float(value) for value in row) for row in coefficients]
        last = self.rows[-1]
        span = self.knots[-1] - self.knots[-2]
        self.top = last[0] + last[1] * span + last[2] * span ** 2 + last[3] * span ** 3
        self.top_slope = last[1] + 2 * last[2] * span + 3 * last[3] * span ** 2

    def __call__(self, volts):
        """Frequency (Hz) and its slope (Hz/V), continued straight beyond the fitted window."""
        knots = self.knots
        if volts <= knots[0]:
            a, b, _, _ = self.rows[0]
            return a + b * (volts - knots[0]), b
        if volts >= knots[-1]:
            return self.top + self.top_slope * (volts - knots[-1]), self.top_slope
        index = bisect.bisect_right(knots, volts) - 1
        a, b, c, d = self.rows[index]
        t = volts - knots[index]
        return a + t * (b + t * (c + t * d)), b + t * (2 * c + 3 * t * d)

    def voltage(self, frequency):
        """Tune voltage that gives frequency, by Newton steps from the middle of the window."""
        volts = 0.5 * (self.knots[0] + self.knots[-1])
        for _ in range(40):
            value, slope = self(volts)
            step = (value - frequency) / slope
            volts -= step
            if abs(step) < 1e-9:
                break
        return volts


class Params:
    """Checked parameters with the interpolations that the model needs."""

    def __init__(self, data, origin):
        self.raw = data
        self.origin = origin
        values = {}
        for section, keys in SCHEMA.items():
            for key, axes in keys.items():
                values[(section, key)] = _value(data, section, key, axes, origin)
        self.corner = values[("", "corner")]
        self.oscillator_view = values[("", "oscillator_view")]
        if self.oscillator_view not in ("schematic", "extracted"):
            raise ParamsError(f"{origin}: oscillator_view must be schematic or extracted")
        self.vdd_v = values[("", "vdd_v")]
        self.temp_c = values[("", "temp_c")]

        # Oscillator
        self.osc_temps = values[("oscillator", "temps_c")]
        self.vtune_v = values[("oscillator", "vtune_v")]
        bands = values[("oscillator", "bands")]
        output = values[("oscillator", "output_hz")]
        _sorted(self.osc_temps, "oscillator.temps_c", origin)
        _sorted(self.vtune_v, "oscillator.vtune_v", origin)
        _sorted(bands, "oscillator.bands", origin)
        if len(self.vtune_v) < 3:
            raise ParamsError(f"{origin}: oscillator.vtune_v needs at least 3 voltages")
        if np.any(bands != np.round(bands)) or bands[0] < 0 or bands[-1] >= BAND_CODES:
            raise ParamsError(f"{origin}: oscillator.bands must be codes 0 to {BAND_CODES - 1}")
        if len(bands) < 2:
            raise ParamsError(f"{origin}: oscillator.bands needs at least 2 bands")
        _shape(output, (len(self.osc_temps), len(bands), len(self.vtune_v)), "oscillator.output_hz", origin)
        self.bands = [int(band) for band in bands]
        self.output_hz = self._all_bands(output)
        self.start_s = values[("oscillator", "start_s")]
        self.splines = np.array([[_spline(self.vtune_v, self.output_hz[t, b]) for b in range(BAND_CODES)]
                                 for t in range(len(self.osc_temps))])

        # Dividers and pump
        self.mmd_delay_s = values[("dividers", "mmd_delay_s")]
        self.pump_temps = values[("pump", "temps_c")]
        _sorted(self.pump_temps, "pump.temps_c", origin)
        self.up_a = values[("pump", "up_a")]
        self.down_a = values[("pump", "down_a")]
        _shape(self.up_a, (len(self.pump_temps), PUMP_CODES), "pump.up_a", origin)
        _shape(self.down_a, (len(self.pump_temps), PUMP_CODES), "pump.down_a", origin)
        self.reset_s = values[("pump", "reset_s")]
        self.balance_s = values[("pump", "balance_s")]
        self.leakage_a = values[("pump", "leakage_a")]
        self.enable_s = values[("pump", "enable_s")]

        # Filter
        self.r_ohm = values[("filter", "r_ohm")]
        self.c1_f = values[("filter", "c1_f")]
        self.c2_f = values[("filter", "c2_f")]
        self.tune_r_ohm = values[("filter", "tune_r_ohm")]
        self.tune_c_f = values[("filter", "tune_c_f")]

        # Converter, sampler, sense and lock detector
        self.dtc_temps = values[("dtc", "temps_c")]
        _sorted(self.dtc_temps, "dtc.temps_c", origin)
        self.dtc_delay_s = values[("dtc", "delay_s")]
        _shape(self.dtc_delay_s, (len(self.dtc_temps), DTC_CODES), "dtc.delay_s", origin)
        self.trim_s = values[("sampler", "trim_s")]
        _shape(self.trim_s, (TRIM_CODES,), "sampler.trim_s", origin)
        self.offset_s = values[("sampler", "offset_s")]
        self.sense_temps = values[("sense", "temps_c")]
        _sorted(self.sense_temps, "sense.temps_c", origin)
        self.threshold_code = values[("sense", "threshold_code")]
        _shape(self.threshold_code, (len(self.sense_temps),), "sense.threshold_code", origin)
        if np.any(self.threshold_code < 0) or np.any(self.threshold_code > PUMP_CODES):
            raise ParamsError(f"{origin}: sense.threshold_code must lie in 0 to {PUMP_CODES}")
        self.window_s = values[("lockdet", "window_s")]

        # Noise estimates, when the file has them
        self.noise = None
        if "noise" in data:
            noise = {key: _value(data, "noise", key, axes, origin) for key, axes in NOISE.items()}
            _sorted(noise["oscillator_offsets_hz"], "noise.oscillator_offsets_hz", origin)
            if noise["oscillator_dbc_hz"].shape != noise["oscillator_offsets_hz"].shape:
                raise ParamsError(f"{origin}: noise.oscillator_dbc_hz must match its offsets")
            noise.update({key: _value(data, "noise", key, axes, origin) for key, axes in CHANNEL.items()
                          if key in data["noise"]})
            if "channel_offsets_hz" in noise:
                _sorted(noise["channel_offsets_hz"], "noise.channel_offsets_hz", origin)
                if "channel_v2_hz" in noise and noise["channel_v2_hz"].shape != noise["channel_offsets_hz"].shape:
                    raise ParamsError(f"{origin}: noise.channel_v2_hz must match its offsets")
            self.noise = noise
        self._tunings = {}
        self.cache = {}

    def _all_bands(self, output):
        """Table for every band code, log-frequency interpolated in band where a band was not fitted."""
        fitted = np.array(self.bands, dtype=float)
        logs = np.log(output)
        table = np.empty((output.shape[0], BAND_CODES, output.shape[2]))
        for band in range(BAND_CODES):
            if band in self.bands:
                table[:, band] = output[:, self.bands.index(band)]
                continue
            upper = min(max(int(np.searchsorted(fitted, band)), 1), len(fitted) - 1)
            weight = (band - fitted[upper - 1]) / (fitted[upper] - fitted[upper - 1])
            table[:, band] = np.exp(logs[:, upper - 1] + weight * (logs[:, upper] - logs[:, upper - 1]))
        return table

    # Oscillator
    def tuning(self, band, temp_c):
        """Tuning curve of a band at a temperature, cached by the pair."""
        key = (int(band), float(temp_c))
        curve = self._tunings.get(key)
        if curve is None:
            low, high, weight = _weights(list(self.osc_temps), temp_c)
            coefficients = (1 - weight) * self.splines[low, key[0]] + weight * self.splines[high, key[0]]
            curve = Tuning(self.vtune_v, coefficients)
            if len(self._tunings) > 4096:
                self._tunings.clear()
            self._tunings[key] = curve
        return curve

    def output_hz_at(self, band, vtune_v, temp_c):
        return self.tuning(band, temp_c)(vtune_v)[0]

    def kvco_hz_v(self, band, vtune_v, temp_c):
        return self.tuning(band, temp_c)(vtune_v)[1]

    # Noise
    def channel_noise(self):
        """Offsets (Hz) and common-mode density (V^2/Hz) of the varactor channels, and their gain to the
        output frequency (Hz/V). A file without them fails here, because a missing source must not read as
        a silent one."""
        keys = ("channel_offsets_hz", "channel_v2_hz", "channel_gain_hz_v")
        missing = [f"noise.{key}" for key in keys if self.noise is None or key not in self.noise]
        if missing:
            raise ParamsError(f"{self.origin}: {', '.join(missing)} missing, so the channel common-mode noise "
                              f"is not known; make fit writes it")
        return tuple(self.noise[key] for key in keys)

    def channel_dbc(self, frequency_hz):
        """Free-running phase noise at clk_out from the channel common mode, K^2 S(f) / (2 f^2), with the
        density straight on log axes between its offsets."""
        offsets, density, gain = self.channel_noise()
        frequency = np.asarray(frequency_hz, dtype=float)
        level = 10 ** continued(np.log10(frequency), np.log10(offsets), np.log10(density))
        return 10 * np.log10(gain ** 2 * level / (2 * frequency ** 2))

    # Pump
    def pump_a(self, code, temp_c):
        """Up and down current at a trim code and temperature."""
        low, high, weight = _weights(list(self.pump_temps), temp_c)
        up = (1 - weight) * self.up_a[low, code] + weight * self.up_a[high, code]
        down = (1 - weight) * self.down_a[low, code] + weight * self.down_a[high, code]
        return float(up), float(down)

    # Converter
    def dtc_table(self, temp_c):
        """Delay of every code at a temperature, less that at code 0."""
        low, high, weight = _weights(list(self.dtc_temps), temp_c)
        return ((1 - weight) * self.dtc_delay_s[low] + weight * self.dtc_delay_s[high]).tolist()

    def dtc_step_s(self, temp_c, codes=DTC_CODES):
        """Best-fit delay a code over codes 0 to codes - 1."""
        table = np.array(self.dtc_table(temp_c))[:max(2, min(codes, DTC_CODES))]
        return float(np.polyfit(np.arange(len(table)), table, 1)[0])

    # Sense comparator
    def threshold(self, temp_c):
        """Lowest code at which hi = 1, interpolated in temperature (16 when none)."""
        low, high, weight = _weights(list(self.sense_temps), temp_c)
        return float((1 - weight) * self.threshold_code[low] + weight * self.threshold_code[high])

    def sense_hi(self, code, temp_c):
        return code >= self.threshold(temp_c) - 1e-9

    def temperature_ends(self):
        return float(self.osc_temps[0]), float(self.osc_temps[-1])


def trim_from_sense(params, temp_c):
    """Result of the successive approximation on the sense comparator: the largest code below threshold."""
    code = 0
    for bit in (8, 4, 2, 1):
        trial = code | bit
        if not params.sense_hi(trial, temp_c):
            code = trial
    return code


def ratio_of(frac, int_mode=False):
    """Division ratio N from the FRAC word."""
    return 12.0 if int_mode else 11.0 + frac / 2 ** 15
