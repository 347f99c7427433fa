"""Small-signal loop"""

import math
from dataclasses import dataclass

import numpy as np

from .analog import Filter
from .logic import tracker_rests
from .params import REFERENCE_HZ, load, ratio_of, trim_from_sense

BOLTZMANN = 1.380649e-23
GRID_HZ = np.logspace(3, math.log10(REFERENCE_HZ / 2), 1200)


@dataclass
class State:
    """Operating point of the small-signal loop."""
    band: int
    vtune_v: float
    temp_c: float
    icp_trim: int
    ratio: float


def transimpedance(params, s):
    """vtune over the pump current: the filter's impedance, then the tune-line pole."""
    r, c1, c2 = params.r_ohm, params.c1_f, params.c2_f
    rt, ct = params.tune_r_ohm, params.tune_c_f
    admittance = s * c2 + 1 / (r + 1 / (s * c1)) + 1 / (rt + 1 / (s * ct))
    return 1 / admittance / (1 + s * rt * ct)


def filter_modes(params):
    """Rate of each filter mode and its weight from pump charge to vtune, cached on the parameters."""
    modes = params.cache.get("filter modes")
    if modes is None:
        network = Filter(params)
        modes = [(rate, row * inject) for rate, row, inject in zip(network.rates, network.tune_row, network.inject)]
        params.cache["filter modes"] = modes
    return modes


def open_loop(params, state, frequency_hz, sampling=True):
    """Loop gain of the reference phase to the divided phase.

    With sampling, each cycle's pump charge is an impulse at the reference edge and the loop is seen at the
    reference edges (the exact sampled loop); without it, the continuous L(s)."""
    f = np.asarray(frequency_hz, dtype=float)
    up, down = params.pump_a(state.icp_trim, state.temp_c)
    scale = 0.5 * (up + down) * params.kvco_hz_v(state.band, state.vtune_v, state.temp_c) / state.ratio
    if not sampling:
        s = 2j * np.pi * f
        return scale * transimpedance(params, s) / s

    # Sum the sampled step response of each mode as a geometric series in 1/z
    period = 1 / REFERENCE_HZ
    back = np.exp(-2j * np.pi * f * period)
    total = 0
    for rate, weight in filter_modes(params):
        if rate == 0.0:
            total = total + weight * period * back / (1 - back) ** 2
        else:
            decay = math.exp(rate * period)
            total = total + weight / rate * (decay * back / (1 - decay * back) - back / (1 - back))
    return scale * period * total


def closed_loop(params, state, frequency_hz, sampling=True):
    """Output phase over reference phase, normalised by N (1 at low frequency)."""
    gain = open_loop(params, state, frequency_hz, sampling)
    return gain / (1 + gain)


def _bisect(function, low, high, count=60):
    """Root of function between low and high on a log scale; function changes sign there."""
    f_low = function(low)
    for _ in range(count):
        middle = math.sqrt(low * high)
        f_middle = function(middle)
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
    return math.sqrt(low * high)


def figures(params, state, sampling=True):
    """Closed-loop -3 dB bandwidth, peaking, phase margin and crossover at a state."""
    params = load(params)
    response = np.abs(closed_loop(params, state, GRID_HZ, sampling))
    gain = np.abs(open_loop(params, state, GRID_HZ, sampling))
    peak = int(np.argmax(response))
    peaking_db = 20 * math.log10(max(response[peak], 1.0))

    # Find the -3 dB point above the peak
    below = np.nonzero(response[peak:] < 1 / math.sqrt(2))[0]
    if not below.size:
        raise ValueError("the closed loop does not fall 3 dB below half the reference frequency")
    index = peak + int(below[0])
    level = lambda f: abs(closed_loop(params, state, f, sampling)) - 1 / math.sqrt(2)
    bandwidth = _bisect(level, GRID_HZ[index - 1], GRID_HZ[index])

    # Find the crossover and the margin there
    above = np.nonzero(gain < 1)[0]
    if not above.size or above[0] == 0:
        raise ValueError("the loop gain does not cross 1 on the frequency grid")
    index = int(above[0])
    crossover = _bisect(lambda f: abs(open_loop(params, state, f, sampling)) - 1, GRID_HZ[index - 1], GRID_HZ[index])
    margin = 180 + math.degrees(np.angle(open_loop(params, state, crossover, sampling)))
    return {"bandwidth_hz": bandwidth, "peaking_db": peaking_db, "phase_margin_deg": margin,
            "crossover_hz": crossover}


def search_bands(params, ratio, temp_c):
    """Every band that the search can choose for ratio N, with the count rounded either way."""
    target = 32 * ratio
    results = set()

    def trial(code, bit):
        if bit == 0:
            results.add(code)
            return
        candidate = code | bit
        exact = 32 * params.output_hz_at(candidate, params.vdd_v / 2, temp_c) / REFERENCE_HZ
        decisions = {math.floor(exact) >= target - 1e-9, math.ceil(exact) >= target - 1e-9}
        for keep in decisions:
            trial(candidate if keep else code, bit >> 1)

    trial(0, 16)
    return sorted(results)


def lock_voltage(params, band, ratio, temp_c):
    return params.tuning(band, temp_c).voltage(ratio * REFERENCE_HZ)


def states(params, ratio, search_temp_c, temp_c=None, trims=None):
    """Small-signal states for each band the search can pick at search_temp_c, locked at temp_c."""
    temp_c = search_temp_c if temp_c is None else temp_c
    if trims is None:
        trims = [trim_from_sense(params, temp_c)]
    result = []
    for band in search_bands(params, ratio, search_temp_c):
        vtune = lock_voltage(params, band, ratio, temp_c)
        for trim in trims:
            result.append(State(band, vtune, temp_c, trim, ratio))
    return result


def settled_trims(params, temp_c):
    """Pump trims that the tracker can rest at, from its hysteresis and the sense threshold."""
    rests = tracker_rests(lambda code: params.sense_hi(code, temp_c))
    if not rests:
        raise ValueError(f"the pump trim tracker has no rest at {temp_c:g} C")
    return rests


def resistor_noise(params, state, frequency_hz):
    """Output time-jitter density (s^2/Hz) of the filter and tune-line resistors, loop closed."""
    f = np.asarray(frequency_hz, dtype=float)
    s = 2j * np.pi * f
    r, c1, c2 = params.r_ohm, params.c1_f, params.c2_f
    rt, ct = params.tune_r_ohm, params.tune_c_f
    kelvin = state.temp_c + 273.15
    kvco = params.kvco_hz_v(state.band, state.vtune_v, state.temp_c)
    output_hz = state.ratio * REFERENCE_HZ
    suppression = 1 / (1 + open_loop(params, state, f))

    # Filter resistor, a source in series with C1
    rest = 1 / (s * c2 + 1 / (rt + 1 / (s * ct)))
    zero_branch = r + 1 / (s * c1)
    filter_tune = rest / (rest + zero_branch) / (1 + s * rt * ct)

    # Tune-line resistor, a source in series with the varactor gates
    other = 1 / (s * c2 + 1 / zero_branch)
    line_tune = (1 / (s * ct)) / (1 / (s * ct) + rt + other)

    volts2 = 4 * BOLTZMANN * kelvin * (r * np.abs(filter_tune) ** 2 + rt * np.abs(line_tune) ** 2)
    phase2 = volts2 * np.abs(2 * np.pi * kvco / s * suppression) ** 2
    return phase2 / (2 * np.pi * output_hz) ** 2


def report(params, words=None, progress=print):
    """Print the loop at each temperature and word, and return the extremes."""
    params = load(params)
    words = words or [("0x5A3D", 0x5A3D, False), ("0x7000", 0x7000, False), ("0x9000", 0x9000, False),
                      ("0xA5C3", 0xA5C3, False), ("0x8000", 0x8000, False), ("int", 0, True)]
    rows = []
    for temp_c in params.osc_temps:
        for name, frac, int_mode in words:
            ratio = ratio_of(frac, int_mode)
            for state in states(params, ratio, temp_c):
                loop = figures(params, state)
                rows.append(loop)
                progress(f"{temp_c:6.1f} C  {name:>6}  band {state.band:2d}  vtune {state.vtune_v:.3f} V  "
                         f"trim {state.icp_trim:2d}  bandwidth {loop['bandwidth_hz'] / 1e6:.2f} MHz  "
                         f"peaking {loop['peaking_db']:.2f} dB  margin {loop['phase_margin_deg']:.1f} deg  "
                         f"crossover {loop['crossover_hz'] / 1e6:.2f} MHz")
    summary = {"bw_min_mhz": min(row["bandwidth_hz"] for row in rows) / 1e6,
               "bw_max_mhz": max(row["bandwidth_hz"] for row in rows) / 1e6,
               "peaking_max_db": max(row["peaking_db"] for row in rows),
               "margin_min_deg": min(row["phase_margin_deg"] for row in rows)}
    progress("small-signal loop of " + params.origin + ": " +
             ", ".join(f"{key} = {value:.3f}" for key, value in summary.items()))
    return summary
