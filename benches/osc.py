#!/usr/bin/env python3
# Oscillator bench

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

CELLS = ["bias", "vco", "vco_wires", "coil", "div2"]
BANDS = list(range(32))
TUNE_LOW = 0.35
TUNE_HIGH = 1.45
KVCO_STEP = 0.05
TARGET_VCO = 2.425e9
PRESET_VCO = 2.4e9

# 50 steps a cycle at the top of the bank
STEP = 7e-12
SWEEP_STOP = 9e-9
SWEEP_FROM = 4e-9
PROBE_STOP = 12e-9
SETTLE_STOP = 150e-9
START_EN = 20e-9
SETTLE_TOLERANCE = 0.01

# Sequencer timing. fast falls 50 reference cycles after en, and the search's first count window
# runs from 0.2 to 2.76 us after that. Each count time is read over 20 ns of whole cycles around it.
FAST_FOR = 0.5e-6
COUNT_EARLY = 0.2e-6
COUNT_LATE = 2.76e-6
COUNT_WINDOW = 20e-9
RUN_MARGIN = 10e-9

# Band steps of the search, each a bit cleared and the next one set. Each step comes 0.3 us after
# fast falls. The settling is read on 4 ns means of whole cycles against the mean from 400 to 500 ns
# after the step, and the drift 1 us after the step, over 20 ns, against that same mean.
BAND_STEPS = [(24, 20), (16, 8)]
BAND_WAIT = 0.3e-6
BAND_AVERAGE = 4e-9
BAND_FINAL = (400e-9, 500e-9)
BAND_DRIFT_AT = 1e-6
BAND_TOLERANCE = 1e-3

# wrdata columns of both decks, after time
COLUMNS = ["tank", "div", "i_vco", "i_div", "tank_sum", "div_sum", "en", "channel", "gate", "ib_vco", "ib_div",
           "fast"]
TANK, DIV, I_VCO, I_DIV, TANK_SUM, DIV_SUM, EN, CHANNEL, GATE, IB_VCO, IB_DIV, FAST = range(1, len(COLUMNS) + 1)


def log(message):
    print(f"osc: {message}", flush=True)


def load(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != len(COLUMNS) + 1 or len(data) < 100:
        raise ValueError(f"{path} holds no usable waveform")
    return data


def cycle_mean(time, signal, crossings):
    # Average over whole tank cycles, because the nodes swing far more than their drift.
    keep = (time >= crossings[0]) & (time <= crossings[-1])
    time, signal = time[keep], signal[keep]
    area = np.sum(0.5 * (signal[1:] + signal[:-1]) * np.diff(time))
    return float(area / (time[-1] - time[0]))


def rising_crossings(time, signal):
    below = signal[:-1] < 0
    above = signal[1:] >= 0
    index = np.nonzero(below & above)[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def frequency(time, signal, start, minimum_cycles=8):
    keep = time >= start
    crossings = rising_crossings(time[keep], signal[keep])
    if len(crossings) < minimum_cycles + 1:
        return None
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def measure_point(path, vdd):
    data = load(path)
    time = data[:, 0]
    keep = time >= SWEEP_FROM
    tank = data[:, TANK]
    swing = np.ptp(tank[keep])

    # Reject a run whose ringing is still decaying from the kick
    if np.ptp(tank[time >= time[-1] - 1e-9]) < 0.5 * vdd:
        return None
    f_vco = frequency(time, tank, SWEEP_FROM)
    f_div = frequency(time, data[:, DIV], SWEEP_FROM, minimum_cycles=3)
    if f_vco is None or swing < 0.1 * vdd:
        return None

    divides = f_div is not None and abs(f_div * 2 / f_vco - 1) < 0.01
    crossings = rising_crossings(time, tank)
    early = crossings[(crossings >= SWEEP_FROM) & (crossings <= SWEEP_FROM + 4e-9)]
    late = crossings[crossings >= time[-1] - 4e-9]
    return {
        "f": f_vco,
        "swing": swing,
        "divides": divides,
        "i_vco": float(np.mean(data[keep, I_VCO])),
        "i_div": float(np.mean(data[keep, I_DIV])),
        "ib_vco": float(np.mean(data[keep, IB_VCO])),
        "ib_div": float(np.mean(data[keep, IB_DIV])),
        "tank_cm": cycle_mean(time, data[:, TANK_SUM], late) / 2,
        "div_cm": float(np.mean(data[keep, DIV_SUM])) / 2,
        "div_swing": float(np.ptp(data[keep, DIV])),
        "channel_start": float(data[0, CHANNEL]),
        "channel_early": cycle_mean(time, data[:, CHANNEL], early),
        "gate_start": float(data[0, GATE]),
        "gate_early": cycle_mean(time, data[:, GATE], early),
    }


def settle_time(time, signal, enable_at, end=None, tail=50e-9):
    """Time from enable_at until period and amplitude stay within 1 % of their level over the tail before end."""
    if end is not None:
        keep = time <= end
        time, signal = time[keep], signal[keep]
    crossings = rising_crossings(time, signal)
    if len(crossings) < 40:
        return None
    periods = np.diff(crossings)
    amplitudes = np.array([np.ptp(signal[(time >= a) & (time < b)]) for a, b in zip(crossings[:-1], crossings[1:])])
    final = crossings[1:] > crossings[-1] - tail
    period_final = np.mean(periods[final])
    amplitude_final = np.mean(amplitudes[final])
    bad = (np.abs(periods / period_final - 1) > SETTLE_TOLERANCE) | (np.abs(amplitudes / amplitude_final - 1) > SETTLE_TOLERANCE)
    if bad[final].any():
        return None
    last_bad = np.nonzero(bad)[0]
    settled_at = crossings[last_bad[-1] + 1] if len(last_bad) else crossings[0]
    return settled_at - enable_at


def enable_time(time, en, vdd):
    rising = rising_crossings(time, en - vdd / 2)
    return rising[0] if len(rising) else None


def fall_time(time, fast, vdd):
    """First fall of fast through vdd/2 after it has been high."""
    rising = rising_crossings(time, fast - vdd / 2)
    falling = rising_crossings(time, vdd / 2 - fast)
    if not len(rising) or not len(falling[falling > rising[0]]):
        raise spice.BenchError("fast does not rise and fall in the run")
    return float(falling[falling > rising[0]][0])


def window_frequency(time, signal, start, stop, minimum_cycles=4):
    """Frequency over the whole cycles that lie between start and stop."""
    if len(time) < 2 or start < time[0] or stop > time[-1]:
        raise spice.BenchError(f"window {start * 1e9:.1f} to {stop * 1e9:.1f} ns lies outside the run")
    keep = (time >= start) & (time <= stop)
    crossings = rising_crossings(time[keep], signal[keep])
    if len(crossings) < minimum_cycles + 1:
        raise spice.BenchError(f"fewer than {minimum_cycles} cycles from {start * 1e9:.1f} to {stop * 1e9:.1f} ns")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def count_drift(time, tank, fall, early=COUNT_EARLY, late=COUNT_LATE, width=COUNT_WINDOW):
    """Output frequency at the start and end of the first count window after fast falls, and their drift in %."""
    f_early = window_frequency(time, tank, fall + early - width / 2, fall + early + width / 2) / 2
    f_late = window_frequency(time, tank, fall + late - width / 2, fall + late + width / 2) / 2
    return f_early, f_late, 100 * (f_late / f_early - 1)


def band_settle(time, tank, step_at, average=BAND_AVERAGE, final=BAND_FINAL, tolerance=BAND_TOLERANCE,
                drift_at=BAND_DRIFT_AT, width=COUNT_WINDOW):
    """Settling of the tank frequency after a band step at step_at.

    The final frequency is the mean over the final window after the step. Each cycle from the step on
    starts a window of whole cycles at least `average` long, taken at its middle, and the tank has
    settled at the first such window after which every window up to the end of the final one lies
    within tolerance. Returns the settling time, the final frequency and the drift in % of the
    frequency near drift_at after the step against the final one."""
    f_final = window_frequency(time, tank, step_at + final[0], step_at + final[1])
    f_drift = window_frequency(time, tank, step_at + drift_at - width / 2, step_at + drift_at + width / 2)
    keep = (time >= step_at) & (time <= step_at + final[1])
    crossings = rising_crossings(time[keep], tank[keep])
    ends = np.searchsorted(crossings, crossings + average)
    starts = np.nonzero(ends < len(crossings))[0]
    if len(starts) < 2:
        raise spice.BenchError("too few cycles after the band step")
    ends = ends[starts]
    freqs = (ends - starts) / (crossings[ends] - crossings[starts])
    middles = (crossings[ends] + crossings[starts]) / 2
    bad = np.nonzero(np.abs(freqs / f_final - 1) > tolerance)[0]
    if not len(bad):
        settled = middles[0]
    elif bad[-1] + 1 < len(middles):
        settled = middles[bad[-1] + 1]
    else:
        settled = step_at + final[1]
    return settled - step_at, f_final, 100 * (f_drift / f_final - 1)


def worst_step(steps):
    """Longest settling time and the drift farthest from zero, signed, over {step: (settle, drift)}."""
    if not steps:
        raise spice.BenchError("no band step to judge")
    return max(settle for settle, _ in steps.values()), max((drift for _, drift in steps.values()), key=abs)


def fit_tune(tunes, freqs):
    return np.polyfit(tunes, freqs, 2)


def tune_for(tunes, freqs, target, middle):
    fit = fit_tune(tunes, freqs)
    roots = [r.real for r in np.roots(fit - np.array([0, 0, target])) if abs(r.imag) < 1e-9]
    roots = [r for r in roots if min(tunes) - 1e-9 <= r <= max(tunes) + 1e-9]
    if not roots:
        return None
    return min(roots, key=lambda r: abs(r - middle))


def nearest_band(freqs, target):
    return min(freqs, key=lambda band: abs(freqs[band][1] - target))


def overlap_pct(band, next_band):
    low_k, high_k = min(band), max(band)
    low_n, high_n = min(next_band), max(next_band)
    return 100 * (min(high_k, high_n) - max(low_k, low_n)) / (high_k - low_k)


def varactor_range_pct(freqs):
    """Least range below and above the preset over the bands, as a share of f at the preset.

    Each entry holds a band's frequencies at the low end, the preset and the high end of the tune
    window. A curve that falls with tune voltage gives a negative side."""
    below = min(100 * (f[1] - f[0]) / f[1] for f in freqs)
    above = min(100 * (f[2] - f[1]) / f[1] for f in freqs)
    return below, above


def sweep(setting, name, bands, tunes, stop, common, drops=None):
    """Run the sweep deck over bands (first, last, step) at up to three tune voltages."""
    first, last, step = bands
    params = {"band_first": first, "band_last": last, "band_step": step, "tunes": len(tunes),
              "stop": stop, "tstep": STEP, "cm_low": common[0], "cm_high": common[1]}
    for slot, tune in enumerate(tunes):
        params[f"tune_{slot}"] = tune
    for (end, slot), (channel, gate) in (drops or {}).items():
        params[f"dch_{end}_{slot}"] = channel
        params[f"dvt_{end}_{slot}"] = gate
    place, _ = spice.run("osc.spice", setting, name, params)
    return place


def point(place, band, slot, vdd):
    return measure_point(place / f"point{band}_{slot}.txt", vdd)


def main():
    setting = spice.setting(CELLS, "osc")
    vdd = setting.vdd
    middle = vdd / 2
    tunes = [TUNE_LOW, middle, TUNE_HIGH]
    log(f"run folder {setting.folder}, {setting.corner}, vdd {vdd:g} V, {setting.temp:g} C")

    # Probe the tank common mode in bands 0 and 31
    log("probing the tank common mode in bands 0 and 31")
    place = sweep(setting, "probe", (0, 31, 31), [middle], PROBE_STOP, (middle, middle))
    probes = [point(place, band, 0, vdd) for band in (0, 31)]
    if any(probe is None for probe in probes):
        raise spice.BenchError("a probe run did not oscillate")
    common = tuple(probe["tank_cm"] for probe in probes)
    log(f"tank common mode {common[0]:.3f} V in band 0, {common[1]:.3f} V in band 31")

    # Probe the varactor channel and gate drops
    log("probing the varactor channel drop")
    place = sweep(setting, "drop", (0, 31, 31), tunes, SWEEP_STOP, common)
    drops = {}
    for end, band in (("low", 0), ("high", 31)):
        for slot, tune in enumerate(tunes):
            probe = point(place, band, slot, vdd)
            if probe is None:
                raise spice.BenchError(f"the channel probe of band {band} at {tune:.2f} V did not oscillate")
            drops[end, slot] = (probe["channel_start"] - probe["channel_early"],
                                probe["gate_start"] - probe["gate_early"])
            log(f"band {band}, {tune:.2f} V: channel drop {drops[end, slot][0] * 1e3:.1f} mV, "
                f"gate drop {drops[end, slot][1] * 1e3:.1f} mV")

    # Sweep every band at three tune voltages
    log("sweeping 32 bands at three tune voltages")
    place = sweep(setting, "sweep", (0, 31, 1), tunes, SWEEP_STOP, common, drops)
    table = {}
    for band in BANDS:
        points = [point(place, band, slot, vdd) for slot in range(3)]
        if any(entry is None for entry in points):
            raise spice.BenchError(f"band {band} did not oscillate at every tune voltage")
        table[band] = points
        log(f"band {band:2d}: " + " ".join(f"{entry['f'] / 1e9:.4f}" for entry in points) + " GHz")
    freqs = {band: [entry["f"] for entry in table[band]] for band in BANDS}

    # Measure the gain of the preset band
    preset = min(BANDS, key=lambda band: abs(freqs[band][1] - PRESET_VCO))
    share = preset / 31
    preset_common = (common[0] + (common[1] - common[0]) * share,) * 2
    preset_drop = tuple(low + (high - low) * share for low, high in zip(drops["low", 1], drops["high", 1]))
    same = {(end, slot): preset_drop for end in ("low", "high") for slot in range(2)}
    log(f"preset band {preset}, gain run")
    place = sweep(setting, "kvco", (preset, preset, 1), [middle - KVCO_STEP, middle + KVCO_STEP],
                  SWEEP_STOP, preset_common, same)
    low, high = point(place, preset, 0, vdd), point(place, preset, 1, vdd)
    if low is None or high is None:
        raise spice.BenchError("the gain runs did not oscillate")
    kvco = (high["f"] - low["f"]) / (2 * KVCO_STEP)

    # Compare the short sweep run with one that has run 150 ns
    log("settled run of the preset band")
    place = sweep(setting, "settle", (preset, preset, 1), [middle], SETTLE_STOP, preset_common, same)
    data = load(place / f"point{preset}_0.txt")
    settled = frequency(data[:, 0], data[:, TANK], SETTLE_STOP - 5e-9)
    if settled is None:
        raise spice.BenchError("the long run did not oscillate")
    sweep_error = 100 * (freqs[preset][1] / settled - 1)
    log(f"sweep reads {sweep_error:+.3f} % against the settled frequency")

    # Start the preset band from en, with fast falling as the sequencer drops it
    log("start from en, on through the first count window")
    stop = START_EN + FAST_FOR + COUNT_LATE + COUNT_WINDOW / 2 + RUN_MARGIN
    place, _ = spice.run("osc_start.spice", setting, "start",
                         {"band": preset, "tune": middle, "enable_at": START_EN, "fast_for": FAST_FOR,
                          "tstep": STEP, "stop": stop})
    data = load(place / "start.txt")
    time = data[:, 0]
    enabled = enable_time(time, data[:, EN], vdd)
    if enabled is None:
        raise spice.BenchError("en does not rise in the start-up run")
    fall = fall_time(time, data[:, FAST], vdd)
    start = settle_time(time, data[:, TANK], enabled, end=fall)
    if start is None:
        raise spice.BenchError("the start-up run did not settle before fast fell")
    count_early, count_late, count_drift_pct = count_drift(time, data[:, TANK], fall)
    log(f"fast falls {(fall - enabled) * 1e9:.1f} ns after en, and the output runs at {count_early / 1e9:.5f} GHz "
        f"at the count's start and {count_late / 1e9:.5f} GHz at its end")

    # Step the band as the search clears a bit, each from a tank started as in the start run
    band_steps = {}
    for first, second in BAND_STEPS:
        log(f"band step {first} to {second}")
        step_at = START_EN + FAST_FOR + BAND_WAIT
        place, _ = spice.run("osc_start.spice", setting, f"band{first}_{second}",
                             {"band": first, "band_next": second, "step_at": step_at, "tune": middle,
                              "enable_at": START_EN, "fast_for": FAST_FOR, "tstep": STEP,
                              "stop": step_at + BAND_DRIFT_AT + COUNT_WINDOW / 2 + RUN_MARGIN})
        data = load(place / "start.txt")
        time = data[:, 0]
        if fall_time(time, data[:, FAST], vdd) >= step_at:
            raise spice.BenchError(f"fast has not fallen before the step from band {first}")
        before = [window_frequency(time, data[:, TANK], step_at - offset - COUNT_WINDOW, step_at - offset)
                  for offset in (BAND_WAIT / 2, 0)]
        settle, final, drift = band_settle(time, data[:, TANK], step_at)
        band_steps[first, second] = (settle, drift)
        log(f"band {first} ran at {before[1] / 2e9:.5f} GHz before the step and moved "
            f"{100 * (before[1] / before[0] - 1):+.3f} % over the {BAND_WAIT / 2 * 1e9:.0f} ns before it")
        log(f"band {second} runs at {final / 2e9:.5f} GHz, settled {settle * 1e9:.1f} ns after the step "
            f"and {drift:+.3f} % off at {BAND_DRIFT_AT * 1e6:g} us")
        if settle >= BAND_FINAL[1]:
            log(f"band {second} does not stay within {BAND_TOLERANCE * 100:g} % through the final window")
    band_settle_worst, band_drift_worst = worst_step(band_steps)

    # Collect figures over all bands
    everything = [f for band in BANDS for f in freqs[band]]
    overlaps = [overlap_pct(freqs[band], freqs[band + 1]) for band in BANDS[:-1]]
    below, above = varactor_range_pct([freqs[band] for band in BANDS])
    steps = [100 * (freqs[band][1] / freqs[band + 1][1] - 1) for band in BANDS[:-1]]
    typical = table[preset][1]
    failing = [band for band in BANDS if not all(entry["divides"] for entry in table[band])]

    # Find the band and tune voltage for 2.425 GHz
    band_2425 = nearest_band(freqs, TARGET_VCO)
    vtune_2425 = tune_for(tunes, freqs[band_2425], TARGET_VCO, middle)
    if vtune_2425 is None:
        log(f"band {band_2425} does not reach 2.425 GHz inside the tune window")

    print(f"fout_min_ghz = {min(everything) / 2e9:.4f}")
    print(f"fout_max_ghz = {max(everything) / 2e9:.4f}")
    print(f"overlap_min_pct = {min(overlaps):.1f}")
    print(f"start_us = {start * 1e6:.4f}")
    print(f"count_early_ghz = {count_early / 1e9:.5f}")
    print(f"count_late_ghz = {count_late / 1e9:.5f}")
    print(f"count_drift_pct = {count_drift_pct:.3f}")
    for (first, second), (settle, drift) in band_steps.items():
        print(f"band_settle_{first}_{second}_ns = {settle * 1e9:.1f}")
        print(f"band_drift_{first}_{second}_pct = {drift:.3f}")
    print(f"band_settle_ns = {band_settle_worst * 1e9:.1f}")
    print(f"band_drift_pct = {band_drift_worst:.3f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.1f}")
    print(f"preset_band = {preset}")
    print(f"var_low_pct = {below:.2f}")
    print(f"var_high_pct = {above:.2f}")
    print(f"i_ma = {(typical['i_vco'] + typical['i_div']) * 1e3:.3f}")
    print(f"i_vco_ma = {typical['i_vco'] * 1e3:.3f}")
    print(f"i_div_ma = {typical['i_div'] * 1e3:.3f}")
    print(f"ib_vco_ua = {typical['ib_vco'] * 1e6:.2f}")
    print(f"ib_div_ua = {typical['ib_div'] * 1e6:.2f}")
    print(f"band_step_min_pct = {min(steps):.3f}")
    print(f"band_step_max_pct = {max(steps):.3f}")
    print(f"tank_swing_vpp = {typical['swing']:.3f}")
    print(f"tank_swing_min_vpp = {min(entry['swing'] for band in BANDS for entry in table[band]):.3f}")
    print(f"tank_swing_top_vpp = {table[BANDS[0]][2]['swing']:.3f}")
    print(f"tank_swing_bottom_vpp = {table[BANDS[-1]][0]['swing']:.3f}")
    print(f"tank_cm_v = {typical['tank_cm']:.3f}")
    print(f"div_cm_v = {typical['div_cm']:.3f}")
    print(f"div_swing_vpp = {typical['div_swing']:.3f}")
    print(f"div_failing_bands = {len(failing)}")
    print(f"sweep_error_pct = {sweep_error:.3f}")
    print(f"band_2425 = {band_2425}")
    if vtune_2425 is not None:
        slope = np.polyval(np.polyder(fit_tune(tunes, freqs[band_2425])), vtune_2425)
        print(f"vtune_2425 = {vtune_2425:.3f}")
        print(f"kvco_2425_mhz_v = {slope / 1e6:.1f}")
    log("done")


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, ValueError, OSError) as error:
        sys.exit(f"osc: {error}")
