#!/usr/bin/env python3
# DTC linearity and sampler check

import argparse
import os
import sys

import numpy as np

import fit
import spice
from spice import BenchError

DECK = "dtc.spice"
CELLS = ["dtc", "bbpd", "pfd"]
EDGE = 20e-12
SUPPLY_START = 5e-9

# Edges 9 ns apart, the shortest MMD cycle, leave the least time for the ramp to recover
PERIOD = 9e-9
HIGH_TIME = 2.5e-9
CODES = 256
SWEEP_STEP = (10e-12, 20e-12)

# Code 0, each bit alone, code 255 and mixed codes that check superposition and set the bow
MIXED_CODES = [3, 15, 51, 85, 127, 170, 204, 240]
CONVERTER_CODES = sorted({0, *(1 << bit for bit in range(8)), CODES - 1, *MIXED_CODES})

# The logic registers the next code 0.3 to 0.5 ns after the DTC output edge. The bench predicts
# each output edge from a short run at codes 0 and 255 and moves the code pins 0.4 ns after it,
# then checks in the waves that every code step landed that way.
CODE_LAG = 0.4e-9
STEP_WINDOW = (0.2e-9, 0.7e-9)
PROBE_STEP = 7e-9

# Probe each code in a cycle after the same code, because a step while the ramp rests at the
# supply kicks it down and shortens the next delay by up to 60 ps at ss
PROBE_CODES = [0, 0, 255, 255]

# Measure each converter code in the second of two cycles at that code, as the sweep measures each
# code after its neighbour. At ss a long delay leaves the ramp less time to recover before the next
# edge, and code 255 read 0.26 ps longer after code 0 than after code 254 or 255.
REPEATS = 2

# Sampler trim at mid code during the converter runs, and the reference edge there
TRIM_CODES = 32
MID_TRIM = 16
REF_DELAY = 2.2e-9

# sampler runs, with the DTC in bypass
SAMPLER_PERIOD = 4e-9
SAMPLER_STEP = (5e-12, 10e-12)
TRIM_REF_LEAD = 1e-9
TRIM_STEP = 1.5e-9
# Leads at the sources, from which the converter's bypass delays the clock pin by 120 to 180 ps
REF_LEADS = np.arange(-80e-12, -220.1e-12, -5e-12)
# Leads that toggle q every cycle, for the clock-to-q of a clear decision
TOGGLE_LEADS = [300e-12, -300e-12] * 2
# Fine leads around the coarse decision point, each run once after q = 0 and once after q = 1, so
# that one of the two shows the settle time and both must agree
FINE_OFFSETS = np.arange(-3.5e-12, 3.51e-12, 0.5e-12)
PRESET_LEAD = 100e-12
# One step of the fine leads, so a cycle that falls either way right at the decision point passes
HYSTERESIS_LIMIT = 0.6e-12
RESOLVE_MARGIN = 1e-12


def parse_args():
    parser = argparse.ArgumentParser(description="measure the DTC's range and linearity and check the sampler")
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--sweep", action="store_true", help="run all 256 codes in turn, converter only")
    mode.add_argument("--sampler-only", action="store_true", help="check the sampler only (hand runs)")
    return parser.parse_args()


# Stimulus

def pwl_levels(name, node, points):
    text = " ".join(f"{time:.6e} {'{vdd}' if level else '0'}" for time, level in points)
    return f"V{name} {node} 0 PWL({text})"


def stepped_source(name, node, levels, step_times):
    # Hold each level from its step time and move between levels with a real edge
    if len(set(levels)) == 1:
        return f"V{name} {node} 0 {'{vdd}' if levels[0] else 0}"
    points = [(0.0, levels[0])]
    for time, previous, level in zip(step_times, levels[:-1], levels[1:]):
        if level != previous:
            points.append((time, previous))
            points.append((time + EDGE, level))
    return pwl_levels(name, node, points)


def pulse_train(name, node, starts, high_time):
    points = [(0.0, 0)]
    for start in starts:
        points += [(start, 0), (start + EDGE, 1), (start + high_time, 1), (start + high_time + EDGE, 0)]
    return pwl_levels(name, node, points)


def stimulus(clock_starts, ref_starts, ref_high, codes, code_steps, trims, trim_steps):
    lines = [pulse_train("EDGE", "edge_src", clock_starts, HIGH_TIME),
             pulse_train("REF", "ref_src", ref_starts, ref_high)]
    for bit in range(8):
        levels = [(code >> bit) & 1 for code in codes]
        lines.append(stepped_source(f"CODE{bit}", f"code{bit}_src", levels, code_steps))
    for bit in range(5):
        levels = [(trim >> bit) & 1 for trim in trims]
        lines.append(stepped_source(f"TRIM{bit}", f"trim{bit}_src", levels, trim_steps))
    return lines


def simulate(setting, name, lines, stop, steps, bypass, temp=None):
    # One run of the deck, and its waves and supply currents
    extra = list(lines) + ([f".temp {temp:g}"] if temp is not None else [])
    params = {"bypass": int(bypass), "tstop": stop, "tstep": steps[0], "tmax": steps[1],
              "tfrom": SUPPLY_START}
    place, text = spice.run(DECK, setting, name, params, extra)
    waves = read_raw(place / "waves.raw")
    currents = {key: -read_measure(text, key) for key in ("idtc", "ibbpd")}
    return waves, currents


# Simulator output

def read_measure(text, name):
    for line in text.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            try:
                value = float(words[2])
            except ValueError:
                break
            if np.isfinite(value):
                return value
            break
    raise BenchError(f"measure {name} failed")


def read_raw(path):
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    data = path.read_bytes()
    marker = b"Binary:\n"
    split = data.find(marker)
    if split < 0:
        raise BenchError(f"{path.name} has no binary section")
    header = data[:split].decode("latin-1").splitlines()
    names = []
    points = None
    in_vars = False
    for line in header:
        if line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            in_vars = True
        elif in_vars and line.strip():
            names.append(line.split()[1].lower())
    values = np.frombuffer(data[split + len(marker):], dtype=np.float64)
    if points is None or not names or len(values) < points * len(names):
        raise BenchError(f"{path.name} is cut short")
    values = values[: points * len(names)].reshape(points, len(names))
    return {name: values[:, index] for index, name in enumerate(names)}


# Edge measurement

def crossings(time, wave, level, rising=True):
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or not np.all(np.isfinite(wave)):
        raise BenchError("wave is missing or not finite")
    if not rising:
        wave, level = -wave, -level
    above = wave >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_between(edges, start, stop):
    found = edges[(edges > start) & (edges < stop)]
    return found[0] if len(found) else None


def output_edges(waves, vdd, count, period):
    # Pair every input edge with its output rise and fall
    time = waves["time"]
    half = vdd / 2
    in_edges = crossings(time, waves["v(in)"], half)
    out_rises = crossings(time, waves["v(out)"], half)
    out_falls = crossings(time, waves["v(out)"], half, rising=False)
    if len(in_edges) != count:
        raise BenchError(f"found {len(in_edges)} input edges, expected {count}")
    rises = np.zeros(count)
    falls = np.zeros(count)
    for cycle, start in enumerate(in_edges):
        rise = first_between(out_rises, start, start + 0.9 * period)
        if rise is None:
            raise BenchError(f"no output edge in cycle {cycle}")
        fall = first_between(out_falls, rise, start + period)
        if fall is None:
            raise BenchError(f"output did not fall in cycle {cycle}")
        rises[cycle] = rise
        falls[cycle] = fall
    return in_edges, rises, falls


def check_code_steps(waves, vdd, codes, in_edges, rises):
    # Every cycle must see its own code, every step must land in its window after the output edge, and
    # the pins must stay still between two cycles of the same code
    time = waves["time"]
    half = vdd / 2
    pin_edges = np.sort(np.concatenate(
        [crossings(time, waves[f"v(d{bit})"], half, rising) for bit in range(8) for rising in (True, False)]))
    lags = []
    for cycle, start in enumerate(in_edges):
        code = sum(int(np.interp(start, time, waves[f"v(d{bit})"]) > half) << bit for bit in range(8))
        if code != codes[cycle]:
            raise BenchError(f"cycle {cycle} saw code {code}, expected {codes[cycle]}")
        if cycle == len(in_edges) - 1:
            break
        step = first_between(pin_edges, start, in_edges[cycle + 1])
        if codes[cycle + 1] == codes[cycle]:
            if step is not None:
                raise BenchError(f"code pins moved between cycles {cycle} and {cycle + 1} of code {codes[cycle]}")
            continue
        lag = None if step is None else step - rises[cycle]
        if lag is None or not STEP_WINDOW[0] <= lag <= STEP_WINDOW[1]:
            raise BenchError(f"code step of cycle {cycle} missed its window after the output edge")
        lags.append(lag)
    return np.array(lags)


# Converter figures

def linearity(delays, codes=None):
    delays = np.asarray(delays, dtype=float)
    codes = np.arange(len(delays)) if codes is None else np.asarray(codes, dtype=float)
    if delays.ndim != 1 or len(delays) < 3 or codes.shape != delays.shape or not np.all(np.isfinite(delays)):
        raise BenchError("delays are missing or not finite")
    if not np.all(np.diff(codes) > 0):
        raise BenchError("codes do not rise")
    span = delays[-1] - delays[0]
    if span <= 0:
        raise BenchError("delay does not grow with code")
    slope, offset = np.polyfit(codes, delays, 1)
    residual = delays - (slope * codes + offset)
    lsb = span / (codes[-1] - codes[0])
    steps = np.diff(delays) / np.diff(codes)
    return {
        "range": span,
        "lsb": lsb,
        "inl": np.max(np.abs(residual)),
        "dnl": np.max(np.abs(steps - lsb)),
        "residual": residual,
    }


def bit_linearity(codes, delays):
    """Range and INL from code 0, each bit alone, code 255 and mixed codes.

    Every code's delay is built from its bits' own steps and the bow of fit.binary_table, and INL is taken
    from that table as linearity() takes it from a sweep. The range is code 255 less code 0, both measured,
    and the superposition figure is the largest miss of the table at a mixed code."""
    codes = [int(code) for code in codes]
    delays = np.asarray(delays, dtype=float)
    if delays.shape != (len(codes),) or not np.all(np.isfinite(delays)):
        raise BenchError("delays are missing or not finite")
    if len(set(codes)) != len(codes):
        raise BenchError("a code was measured twice")
    if 0 not in codes or CODES - 1 not in codes:
        raise BenchError(f"codes 0 and {CODES - 1} must both be measured")
    measured = dict(zip(codes, delays))
    try:
        table, bow, miss = fit.binary_table(measured, 8)
    except fit.FitError as error:
        raise BenchError(str(error)) from None
    span = measured[CODES - 1] - measured[0]
    if span <= 0:
        raise BenchError("delay does not grow with code")
    line = linearity(table)
    return {"range": span, "lsb": span / (CODES - 1), "inl": line["inl"], "residual": line["residual"],
            "table": table, "bow": bow, "superposition": miss}


def shortest(values):
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError("times are missing or not finite")
    return np.min(values)


def trim_figures(trim_delays):
    trim_delays = np.asarray(trim_delays, dtype=float)
    if trim_delays.shape != (TRIM_CODES,) or not np.all(np.isfinite(trim_delays)):
        raise BenchError("trim delays are missing or not finite")
    steps = np.diff(trim_delays)
    return trim_delays[-1] - trim_delays[0], np.max(steps), np.min(steps)


def reach(trim_delays, setup):
    """How far the decision point moves from zero lead at trim 0 (reference behind) and at trim 31 (ahead)."""
    trim = np.asarray(trim_delays, dtype=float)
    if trim.shape != (TRIM_CODES,) or not np.all(np.isfinite(trim)) or setup is None or not np.isfinite(setup):
        raise BenchError("trim delays or decision point are missing")
    trim = trim - trim[MID_TRIM]
    return -(setup + trim[0]), setup + trim[-1]


# Sampler figures

def decision_point(leads, decisions):
    # q = 1 while the reference leads, with exactly one change as it falls behind
    leads = np.asarray(leads, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if leads.shape != decisions.shape or len(leads) < 2 or not np.all(np.isfinite(leads)):
        raise BenchError("leads or decisions are missing")
    order = np.argsort(-leads)
    leads, decisions = leads[order], decisions[order]
    changes = np.nonzero(np.diff(decisions))[0]
    if len(changes) != 1 or decisions[0] != 1 or decisions[-1] != 0:
        return None
    return 0.5 * (leads[changes[0]] + leads[changes[0] + 1])


def resolve_time(leads, settles, setup, margin=RESOLVE_MARGIN):
    # Worst clock to q over leads at least margin from the decision point, on both sides
    leads = np.asarray(leads, dtype=float)
    settles = np.asarray(settles, dtype=float)
    if leads.shape != settles.shape or setup is None or not np.isfinite(setup):
        raise BenchError("leads or settle times are missing")
    far = np.abs(leads - setup) >= margin
    if not np.any(far & (leads > setup)) or not np.any(far & (leads < setup)):
        raise BenchError("no lead on one side of the decision point")
    return np.max(settles[far])


def cycle_outcomes(time, q, vdd, clocks, stop):
    # Level of q at the end of each cycle, its last crossing after the clock, and whether it moved at most once
    half = vdd / 2
    rises = crossings(time, q, half)
    falls = crossings(time, q, half, rising=False)
    edges = np.sort(np.concatenate([rises, falls]))
    levels, settles = [], []
    held = True
    for cycle, clock in enumerate(clocks):
        end = clocks[cycle + 1] if cycle + 1 < len(clocks) else stop
        moved = edges[(edges > clock) & (edges < end)]
        levels.append(int(np.interp(end - 0.05e-9, time, q) > half))
        settles.append(moved[-1] - clock if len(moved) else np.nan)
        held = held and len(moved) <= 1
    return np.array(levels), np.array(settles), held


# Runs

def probe(setting, temp=None):
    """Delays at codes 0 and 255 (s), and the lag of the input pin behind its source (s)."""
    print("probing codes 0 and 255", flush=True)
    count = len(PROBE_CODES)
    starts = SUPPLY_START + np.arange(count) * PERIOD
    lines = stimulus(starts, starts + REF_DELAY, PERIOD / 2, PROBE_CODES, starts[:-1] + PROBE_STEP,
                     [MID_TRIM], [])
    waves, _ = simulate(setting, "dtc_probe", lines, SUPPLY_START + count * PERIOD, SWEEP_STEP, False, temp)
    in_edges, rises, _ = output_edges(waves, setting.vdd, count, PERIOD)
    delay0, delay255 = (rises - in_edges)[[1, 3]]

    # Place steps from the input pin, because the bench buffer adds 40 to 80 ps over corners
    input_lag = np.mean(in_edges - starts)
    print(f"probe delays {delay0 * 1e9:.3f} and {delay255 * 1e9:.3f} ns", flush=True)
    return delay0, delay255, input_lag


def code_run(setting, name, codes, probed, temp=None):
    """Delay and output high time of every cycle (s), and the converter's mean supply current (A)."""
    vdd = setting.vdd
    delay0, delay255, input_lag = probed

    # step each code just after the predicted output edge
    count = len(codes)
    starts = SUPPLY_START + np.arange(count) * PERIOD
    predicted = delay0 + (delay255 - delay0) * np.asarray(codes) / (CODES - 1)
    steps = starts[:-1] + input_lag + predicted[:-1] + CODE_LAG
    lines = stimulus(starts, starts + REF_DELAY, PERIOD / 2, codes, steps, [MID_TRIM], [])
    print(f"running {count} converter cycles", flush=True)
    waves, currents = simulate(setting, name, lines, SUPPLY_START + count * PERIOD, SWEEP_STEP, False, temp)
    in_edges, rises, falls = output_edges(waves, vdd, count, PERIOD)
    lags = check_code_steps(waves, vdd, codes, in_edges, rises)
    if lags.size:
        print(f"code steps {np.min(lags) * 1e9:.3f} to {np.max(lags) * 1e9:.3f} ns after the output edge",
              flush=True)
    return rises - in_edges, falls - rises, currents["idtc"]


def code_sweep(setting, temp=None):
    """Delay and high time at every code (s), each after its lower neighbour, and the mean current (A)."""
    # Lead with a cycle at code 0 that is not measured, because the first edge after power-up read
    # code 0 0.16 ps short at tt and 0.32 ps short at ss
    delays, high_times, current = code_run(setting, "dtc_sweep", [0, *range(CODES)], probe(setting, temp), temp)
    return delays[1:], high_times[1:], current


def converter_codes(setting, temp=None):
    """Delay and high time at each of CONVERTER_CODES (s), each after the same code, and the mean current (A)."""
    sequence = [code for code in CONVERTER_CODES for _ in range(REPEATS)]
    delays, high_times, current = code_run(setting, "dtc_codes", sequence, probe(setting, temp), temp)
    return delays[REPEATS - 1::REPEATS], high_times[REPEATS - 1::REPEATS], current


def sampler_run(setting, name, trims, leads, temp=None):
    vdd = setting.vdd
    count = len(trims)
    clock_starts = SUPPLY_START + np.arange(count) * SAMPLER_PERIOD
    ref_starts = clock_starts - np.asarray(leads)
    stop = SUPPLY_START + count * SAMPLER_PERIOD
    lines = stimulus(clock_starts, ref_starts, SAMPLER_PERIOD / 2, [0], [], trims, clock_starts[:-1] + TRIM_STEP)
    waves, currents = simulate(setting, name, lines, stop, SAMPLER_STEP, True, temp)
    _, clocks, _ = output_edges(waves, vdd, count, SAMPLER_PERIOD)
    ref_edges = crossings(waves["time"], waves["v(ref)"], vdd / 2)
    measured = np.zeros(count)
    for cycle, clock in enumerate(clocks):
        ref = first_between(ref_edges, clock - 0.5 * SAMPLER_PERIOD, clock + 0.5 * SAMPLER_PERIOD)
        if ref is None:
            raise BenchError(f"no reference edge in {name} cycle {cycle}")
        measured[cycle] = clock - ref
    levels, settles, held = cycle_outcomes(waves["time"], waves["v(q)"], vdd, clocks, stop)
    return {"waves": waves, "clocks": clocks, "ref_edges": ref_edges, "measured": measured, "levels": levels,
            "settles": settles, "held": held, "current": currents["ibbpd"]}


def sampler_sweep(setting, temp=None):
    # trim sweep with the reference well ahead, then a lead sweep and toggles at mid trim
    # Lead with one cycle at trim 0, because the first cycle after power-up read 2.5 ps short at ss
    trims = [0] + list(range(TRIM_CODES)) + [MID_TRIM] * (len(REF_LEADS) + len(TOGGLE_LEADS))
    leads = [TRIM_REF_LEAD] * (TRIM_CODES + 1) + list(REF_LEADS) + TOGGLE_LEADS
    print(f"checking the sampler over {len(trims)} cycles", flush=True)
    run = sampler_run(setting, "dtc_sampler", trims, leads, temp)

    # Take the trim delay from the reference pin to the trim node, whose slow edge the time grid resolves
    # better than the sharp edges after it
    trim_edges = crossings(run["waves"]["time"], run["waves"]["v(xbbpd.trim)"], setting.vdd / 2, rising=False)
    trim_delays = np.zeros(TRIM_CODES)
    for code in range(TRIM_CODES):
        clock = run["clocks"][code + 1]
        ref = first_between(run["ref_edges"], clock - 2 * TRIM_REF_LEAD, clock)
        edge = None if ref is None else first_between(trim_edges, ref, clock)
        if edge is None:
            raise BenchError(f"no trim node edge at trim {code}")
        trim_delays[code] = edge - ref

    # coarse decision point and clear clock to q
    sweep = slice(TRIM_CODES + 1, TRIM_CODES + 1 + len(REF_LEADS))
    toggle = slice(TRIM_CODES + 1 + len(REF_LEADS), None)
    coarse = decision_point(run["measured"][sweep], run["levels"][sweep])
    expected = [int(lead > 0) for lead in TOGGLE_LEADS]
    toggles_ok = list(run["levels"][toggle]) == expected
    toggle_settles = run["settles"][toggle]
    clock_to_q = np.max(toggle_settles) if np.all(np.isfinite(toggle_settles)) else None
    skew = np.median(run["measured"][:TRIM_CODES + 1] - TRIM_REF_LEAD)
    return {"trim_delays": trim_delays, "coarse": coarse, "toggles_ok": toggles_ok, "clock_to_q": clock_to_q,
            "skew": skew, "held": run["held"], "current": run["current"]}


def sampler_check(setting, temp=None):
    results = sampler_sweep(setting, temp)
    results.update(setup=None, resolve=None, hysteresis=None, polarity_ok=False)
    if results["coarse"] is None:
        return results
    coarse = results["coarse"]
    print(f"coarse decision at {coarse * 1e12:.1f} ps of lead", flush=True)

    # fine leads around the decision point, each after a clear lead of either sign
    center = coarse - results["skew"]
    leads = []
    for offset in FINE_OFFSETS:
        leads += [center - PRESET_LEAD, center + offset, center + PRESET_LEAD, center + offset]
    print(f"resolving {len(FINE_OFFSETS)} leads near the decision point", flush=True)
    run = sampler_run(setting, "dtc_resolve", [MID_TRIM] * len(leads), leads, temp)
    levels, settles, measured = run["levels"], run["settles"], run["measured"]
    after_low, after_high = slice(1, None, 4), slice(3, None, 4)
    presets_ok = (list(levels[0::4]) == [0] * len(FINE_OFFSETS)
                  and list(levels[2::4]) == [1] * len(FINE_OFFSETS))
    setup_low = decision_point(measured[after_low], levels[after_low])
    setup_high = decision_point(measured[after_high], levels[after_high])
    hysteresis = agreement(setup_low, setup_high)
    setup = None if hysteresis is None else 0.5 * (setup_low + setup_high)
    if setup is not None:
        # Take the cycle in which q had to move, and fail a lead where it did not
        test_leads = np.concatenate([measured[after_low], measured[after_high]])
        moved = np.concatenate([np.where(levels[after_low] == 1, settles[after_low], 0.0),
                                np.where(levels[after_high] == 0, settles[after_high], 0.0)])
        results["resolve"] = resolve_time(test_leads, np.where(np.isfinite(moved), moved, np.inf), setup)
    results.update(setup=setup, hysteresis=hysteresis,
                   polarity_ok=results["toggles_ok"] and presets_ok and setup is not None,
                   held=results["held"] and run["held"])
    return results


def agreement(setup_low, setup_high, tolerance=HYSTERESIS_LIMIT):
    # The decision points after q = 0 and after q = 1 must both exist and lie within tolerance
    if setup_low is None or setup_high is None:
        return None
    gap = abs(setup_low - setup_high)
    return gap if gap <= tolerance else None


# Tables for the model fit

def converter_table(setting, temp):
    """Delay at each of the 256 codes less that at code 0 (s), at the setting's corner and temp (C)."""
    delays, _, _ = code_sweep(setting, temp)
    return delays - delays[0]


def sampler_table(setting, temp):
    """Reference delay at each trim code less that at code 0 (s), and the fb lead (s) at which q is 50/50
    at trim 0, at the setting's corner and temp (C)."""
    results = sampler_check(setting, temp)
    if not results["polarity_ok"]:
        raise BenchError("the sampler gave no single decision point with the right polarity")
    low, _ = reach(results["trim_delays"], results["setup"])
    return {"trim_s": results["trim_delays"] - results["trim_delays"][0], "offset_s": low}


def converter_check(setting, sweep):
    if sweep:
        codes = list(range(CODES))
        delays, high_times, current = code_sweep(setting)
        figures = linearity(delays)
        figures["superposition"] = None
    else:
        codes = list(CONVERTER_CODES)
        delays, high_times, current = converter_codes(setting)
        figures = bit_linearity(codes, delays)
    figures.update(codes=codes, delays=delays, high_times=high_times, out_high=shortest(high_times),
                   current=current, delay0=delays[codes.index(0)], delay255=delays[codes.index(CODES - 1)])
    return figures


def write_converter(folder, converter):
    codes, delays = converter["codes"], converter["delays"]
    if converter["superposition"] is None:
        columns = [codes, delays * 1e12, converter["residual"] * 1e12, converter["high_times"] * 1e12]
        header = "code delay_ps residual_ps high_ps"
    else:
        built = converter["delay0"] + converter["table"][codes]
        columns = [codes, delays * 1e12, built * 1e12, converter["high_times"] * 1e12]
        header = "code delay_ps built_ps high_ps"
        np.savetxt(folder / "table.txt",
                   np.column_stack([np.arange(CODES), converter["table"] * 1e12, converter["residual"] * 1e12]),
                   fmt="%d %.3f %.3f", header="code delay_less_code0_ps residual_ps")
    np.savetxt(folder / "delays.txt", np.column_stack(columns), fmt="%d %.3f %.3f %.1f", header=header)


def main():
    args = parse_args()
    setting = spice.setting(CELLS, "dtc")
    converter_wanted = not args.sampler_only
    sampled = bool(os.environ.get("SIGNOFF_SEED"))
    sweep = args.sweep or sampled
    sampler_wanted = args.sampler_only or not sweep
    print(f"dtc bench at {setting.corner}, {setting.vdd:g} V, {setting.temp:g} C in {setting.folder}", flush=True)
    if sampled and not args.sweep:
        print("mismatch sample: all 256 codes in turn for the INL, and the sampler checks left out, because no "
              "row on a mismatch sample reads them", flush=True)
    elif converter_wanted and not sweep:
        print("corner run: the range from 18 codes, and no INL, because the INL built from the bit steps misses "
              "the 256-code sweep's by up to 0.53 ps at ss and ff (doc/dtc-linearity.md) and no row reads it "
              "at a corner", flush=True)

    # simulate
    try:
        if converter_wanted:
            converter = converter_check(setting, sweep)
        if sampler_wanted:
            sampler = sampler_check(setting)
            trim_span, trim_step_max, trim_step_min = trim_figures(sampler["trim_delays"])
    except BenchError as error:
        print(error, file=sys.stderr)
        return 1
    vdd = setting.vdd

    # converter figures
    if converter_wanted:
        write_converter(setting.folder, converter)
        print(f"delay_code0_ns = {converter['delay0'] * 1e9:.4f}")
        print(f"delay255_ns = {converter['delay255'] * 1e9:.4f}")
        print(f"range_ns = {converter['range'] * 1e9:.4f}")
        print(f"lsb_ps = {converter['lsb'] * 1e12:.3f}")
        if converter["superposition"] is None:
            print(f"inl_ps = {converter['inl'] * 1e12:.3f}")
            print(f"dnl_ps = {converter['dnl'] * 1e12:.3f}")
        else:
            print(f"inl_bits_ps = {converter['inl'] * 1e12:.3f}")
            print(f"superposition_ps = {converter['superposition'] * 1e12:.3f}")
        print(f"out_high_ns = {converter['out_high'] * 1e9:.4f}")
        print(f"dtc_power_uw = {converter['current'] * vdd * 1e6:.1f}")

    # sampler figures
    if sampler_wanted:
        print(f"trim_span_ps = {trim_span * 1e12:.2f}")
        print(f"trim_step_max_ps = {trim_step_max * 1e12:.2f}")
        print(f"trim_step_min_ps = {trim_step_min * 1e12:.2f}")
        if sampler["setup"] is not None:
            low, high = reach(sampler["trim_delays"], sampler["setup"])
            print(f"trim_reach_low_ps = {low * 1e12:.2f}")
            print(f"trim_reach_high_ps = {high * 1e12:.2f}")
            print(f"bbpd_setup_ps = {sampler['setup'] * 1e12:.2f}")
            print(f"bbpd_hysteresis_ps = {sampler['hysteresis'] * 1e12:.2f}")
        if sampler["clock_to_q"] is not None:
            print(f"bbpd_clk_to_q_ns = {sampler['clock_to_q'] * 1e9:.4f}")
        if sampler["resolve"] is not None and np.isfinite(sampler["resolve"]):
            print(f"bbpd_resolve_ns = {sampler['resolve'] * 1e9:.4f}")
        elif sampler["resolve"] is not None:
            print("q did not move in a cycle at least 1 ps from the decision point", file=sys.stderr)
        print(f"bbpd_polarity_ok = {int(sampler['polarity_ok'])}")
        print(f"bbpd_q_held = {int(sampler['held'])}")
        print(f"bbpd_power_uw = {sampler['current'] * vdd * 1e6:.1f}")
    if converter_wanted:
        print(f"wrote the converter's delays to {setting.folder / 'delays.txt'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
