"""Spurs and integrated jitter"""

import math

import numpy as np

from . import loopgain
from .params import REFERENCE_HZ, continued

JITTER_LOW_HZ = 1e4
JITTER_HIGH_HZ = 50e6
FFT_POINTS = 8192


def window_length(period, points=FFT_POINTS):
    """Whole residue periods, at least points long, so every fractional tone sits on a bin."""
    return period * max(1, math.ceil(points / period))


def residue_period(frac):
    """Reference cycles after which the accumulator repeats."""
    fraction = frac & 0x7FFF
    if fraction == 0:
        return 1
    return 2 ** 15 // math.gcd(fraction, 2 ** 15)


def tones(phase_rad, period, reference_hz=REFERENCE_HZ):
    """Fractional tones of a phase sampled once a reference cycle: (offset Hz, dBc) at each harmonic.

    The record must hold whole periods of the residue. A phase tone of peak beta gives sidebands of beta / 2."""
    phase = np.asarray(phase_rad, dtype=float)
    length = len(phase)
    if period < 2:
        raise ValueError("an integer word has no fractional tone")
    if length < period or length % period:
        raise ValueError(f"the record of {length} cycles is not a whole number of {period}-cycle periods")
    if not np.all(np.isfinite(phase)):
        raise ValueError("the phase record holds a value that is not finite")

    # Remove the offset and the drift before the transform
    index = np.arange(length)
    phase = phase - np.polyval(np.polyfit(index, phase, 1), index)
    spectrum = np.abs(np.fft.rfft(phase)) / length
    spacing = length // period
    result = []
    for bin_index in range(spacing, length // 2 + 1, spacing):
        amplitude = spectrum[bin_index]
        # The bin at exactly half the rate holds the whole tone, not half of it
        if 2 * bin_index == length:
            amplitude /= 2
        level = 20 * math.log10(max(amplitude, 1e-30))
        result.append((bin_index * reference_hz / length, level))
    return result


def worst_spur(phase_rad, period, reference_hz=REFERENCE_HZ):
    """Largest fractional tone: (dBc, offset Hz)."""
    found = tones(phase_rad, period, reference_hz)
    offset, level = max(found, key=lambda item: item[1])
    return level, offset


def integrate(frequency_hz, density, low=JITTER_LOW_HZ, high=JITTER_HIGH_HZ):
    """Integral of a density from low to high, exact for a power law between points."""
    frequency = np.asarray(frequency_hz, dtype=float)
    values = np.asarray(density, dtype=float)
    if frequency.shape != values.shape or frequency.ndim != 1 or len(frequency) < 2:
        raise ValueError("frequency and density must be equal one-axis arrays of two points or more")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("frequencies must be positive and rising")
    if not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError("a density must be finite and not negative")
    if low < frequency[0] * (1 - 1e-12) or high > frequency[-1] * (1 + 1e-12) or not low < high:
        raise ValueError(f"the band {low:g} to {high:g} Hz is not inside the grid")

    # Clip the grid to the band, with points added at its edges
    inside = (frequency > low) & (frequency < high)
    grid = np.concatenate([[low], frequency[inside], [high]])
    values = _loglog(frequency, values, grid)

    total = 0.0
    for f1, f2, d1, d2 in zip(grid[:-1], grid[1:], values[:-1], values[1:]):
        if d1 <= 0 or d2 <= 0:
            total += 0.5 * (d1 + d2) * (f2 - f1)
            continue
        slope = math.log(d2 / d1) / math.log(f2 / f1)
        if abs(slope + 1) < 1e-9:
            total += d1 * f1 * math.log(f2 / f1)
        else:
            total += d1 * f1 / (slope + 1) * ((f2 / f1) ** (slope + 1) - 1)
    return total


def _loglog(frequency, density, points):
    """Log-log interpolation of a positive density, linear where it touches zero."""
    if np.all(density > 0):
        return np.exp(np.interp(np.log(points), np.log(frequency), np.log(density)))
    return np.interp(points, frequency, density)


def oscillator_dbc(noise, frequency_hz):
    """Free-running phase noise at clk_out, straight in dB against log frequency, continued at the ends."""
    x = np.log10(np.asarray(frequency_hz, dtype=float))
    return continued(x, np.log10(noise["oscillator_offsets_hz"]), np.asarray(noise["oscillator_dbc_hz"], float))


def jitter_sources(params, state, points=1500):
    """Output time-jitter density of each source (s^2/Hz), loop closed, on a log grid over the band."""
    noise = params.noise
    frequency = np.logspace(math.log10(JITTER_LOW_HZ), math.log10(JITTER_HIGH_HZ), points)
    output_hz = state.ratio * REFERENCE_HZ
    through = np.abs(loopgain.closed_loop(params, state, frequency)) ** 2
    around = np.abs(1 - loopgain.closed_loop(params, state, frequency)) ** 2
    up, down = params.pump_a(state.icp_trim, state.temp_c)
    current = 0.5 * (up + down)
    period = 1 / REFERENCE_HZ

    # Each source as an input time error, then through its transfer
    white_edge = lambda sigma: np.full_like(frequency, 2 * sigma ** 2 / REFERENCE_HZ)
    free_running = lambda dbc: 2 * 10 ** (dbc / 10) / (2 * math.pi * output_hz) ** 2 * around
    sources = {
        "oscillator": free_running(oscillator_dbc(noise, frequency)),
        "channel common mode": free_running(params.channel_dbc(frequency)),
        "reference": np.full_like(frequency, 2 * 10 ** (noise["reference_dbc_hz"] / 10)
                                  / (2 * math.pi * REFERENCE_HZ) ** 2) * through,
        "pump": np.full_like(frequency, noise["pump_a2_hz"] * noise["pump_on_s"] / period
                             * (period / current) ** 2) * through,
        "dtc": white_edge(noise["dtc_s"]) * through,
        "dividers": white_edge(noise["dividers_s"]) * through,
        "filter resistors": loopgain.resistor_noise(params, state, frequency),
    }
    return frequency, sources


def jitter(params, state):
    """Integrated jitter (s rms) and each source's share in s^2, from 10 kHz to 50 MHz."""
    frequency, sources = jitter_sources(params, state)
    shares = {name: integrate(frequency, density) for name, density in sources.items()}
    return math.sqrt(sum(shares.values())), shares
