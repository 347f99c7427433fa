#!/usr/bin/env python3
# DTC code sweep and sampler check

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT_LIB = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"

# Edges 9 ns apart, the shortest MMD cycle, leave the least time for the ramp to recover
PERIOD = 9e-9
FIRST_EDGE = 5e-9
HIGH_TIME = 2.5e-9
EDGE = 20e-12
CODES = 256
QUICK_CODES = list(range(0, CODES, 17))

# The logic registers the next code 0.3 to 0.5 ns after the DTC output edge. The bench predicts
# each output edge from a short run at codes 0 and 255 and moves the code pins 0.4 ns after it,
# then checks in the waves that every code step landed that way.
CODE_LAG = 0.4e-9
CODE_SOURCE_OHMS = 1000
STEP_WINDOW = (0.2e-9, 0.7e-9)
PROBE_STEP = 7e-9

# Probe each code in a cycle after the same code, because a step while the ramp rests at the
# supply kicks it down and shortens the next delay by up to 60 ps at ss
PROBE_CODES = [0, 0, 255, 255]

# Power up from zero instead of solving an operating point, because the latches in the DTC and the
# sampler can leave the solver on a mid-rail non-solution at ss
SUPPLY_RAMP = 1e-9

# Trim code of the sampler during the code sweep, and the reference edge there
SWEEP_TRIM = 8
REF_DELAY = 2.2e-9

# sampler runs, with the DTC in bypass
SAMPLER_PERIOD = 5e-9
TRIM_CODES = 16
TRIM_REF_LEAD = 1e-9
SAMPLER_STEP = 1.5e-9
REF_LEADS = np.arange(150e-12, -350.1e-12, -10e-12)
# Leads that toggle q every cycle, for the clock-to-q of a clear decision
TOGGLE_LEADS = [300e-12, -300e-12] * 2
# Fine leads around the coarse decision point, each run once after q = 0 and once after q = 1, so
# that one of the two shows the settle time and both must agree
FINE_OFFSETS = np.arange(-6e-12, 6.01e-12, 0.5e-12)
PRESET_LEAD = 100e-12
RESOLVE_MARGIN = 1e-12


class BenchError(RuntimeError):
    pass


def parse_args():
    parser = argparse.ArgumentParser(description="sweep the DTC over all codes and check the sampler")
    parser.add_argument("--dir", help="run folder for hand runs")
    parser.add_argument("--process", default="tt", help="kit corner for hand runs")
    parser.add_argument("--vdd", type=float, default=1.8, help="supply for hand runs")
    parser.add_argument("--temp", type=float, default=None, help="temperature for hand runs")
    parser.add_argument("--quick", action="store_true", help="sweep every 17th code only (hand runs)")
    parser.add_argument("--skip-sweep", action="store_true", help="check the sampler only (hand runs)")
    return parser.parse_args()


# Deck text

def pwl_levels(node_name, node, points):
    text = " ".join(f"{time:.6e} {'{vdd}' if level else '0'}" for time, level in points)
    return f"V{node_name} {node} 0 PWL({text})"


def stepped_source(name, node, levels, step_times):
    # Hold each level from its step time and move between levels with a real edge
    points = [(0.0, levels[0])]
    for time, previous, level in zip(step_times, levels[:-1], levels[1:]):
        if level != previous:
            points.append((time, previous))
            points.append((time + EDGE, level))
    return pwl_levels(name, node, points)


def buffer(name, source, node):
    # Drive a pin through two kit inverters
    return [
        f"XN{name}A {name}_mid {source} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        f"XP{name}A {name}_mid {source} vbench vbench sky130_fd_pr__pfet_01v8 w=0.84 l=0.15",
        f"XN{name}B {node} {name}_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15",
        f"XP{name}B {node} {name}_mid vbench vbench sky130_fd_pr__pfet_01v8 w=1.68 l=0.15",
    ]


def pulse_train(name, node, starts, high_time):
    points = [(0.0, 0)]
    for start in starts:
        points += [(start, 0), (start + EDGE, 1), (start + high_time, 1), (start + high_time + EDGE, 0)]
    return pwl_levels(name, node, points)


def loads_and_supplies():
    ramp = f"PWL(0 0 {SUPPLY_RAMP:.3e} {{vdd}})"
    return [
        f"VBENCH vbench 0 {ramp}",
        f"VDTC vdtc 0 {ramp}",
        f"VBBPD vbbpd 0 {ramp}",
        "XDTC in out d0 d1 d2 d3 d4 d5 d6 d7 byp vdtc 0 dtc",
        "XBBPD ref out o0 o1 o2 o3 q vbbpd 0 bbpd",
        "XPFD ref out up upb dn dnb vbench 0 pfd",
        "XNQ q_load q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "XPQ q_load q vbench vbench sky130_fd_pr__pfet_01v8 w=0.84 l=0.15",
        "CLOGIC out 0 5f",
        "* wire load",
        "CROUTE out 0 10f",
    ]


def code_deck(header, codes, step_times, stop_time, raw_name):
    lines = [f"dtc code sweep, {len(codes)} cycles", ""] + header + [""]
    lines += loads_and_supplies() + [""]

    # MMD-like edge and reference
    starts = [FIRST_EDGE + cycle * PERIOD for cycle in range(len(codes))]
    lines.append(pulse_train("EDGE", "edge_src", starts, HIGH_TIME))
    lines += buffer("EDGE", "edge_src", "in")
    lines.append(pulse_train("REF", "ref_src", [start + REF_DELAY for start in starts], PERIOD / 2))
    lines += buffer("REF", "ref_src", "ref")
    lines.append("")

    # code pins
    for bit in range(8):
        levels = [(code >> bit) & 1 for code in codes]
        lines.append(stepped_source(f"CODE{bit}", f"code{bit}_src", levels, step_times))
        lines.append(f"RCODE{bit} code{bit}_src d{bit} {CODE_SOURCE_OHMS}")
    lines.append("VBYP byp 0 0")
    for bit in range(4):
        lines.append(f"VTRIM{bit} o{bit} 0 {'{vdd}' if (SWEEP_TRIM >> bit) & 1 else 0}")
    lines.append("")

    lines += [
        ".options method=trap bypass=1",
        f".tran 10p {stop_time:.6e} 0 20p uic",
        f".meas tran idtc avg i(VDTC) from={FIRST_EDGE:.6e} to={stop_time:.6e}",
        "",
        ".control",
        "set num_threads=1",
        "run",
        "set filetype=binary",
        f"write {raw_name} v(in) v(out) " + " ".join(f"v(d{bit})" for bit in range(8)),
        "print idtc",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sampler_deck(header, clock_starts, ref_starts, trims, stop_time, raw_name):
    lines = ["dtc sampler check", ""] + header + [""]
    lines += loads_and_supplies() + [""]

    # clock through the DTC bypass, and the reference
    lines.append(pulse_train("EDGE", "edge_src", clock_starts, HIGH_TIME))
    lines += buffer("EDGE", "edge_src", "in")
    lines.append(pulse_train("REF", "ref_src", ref_starts, SAMPLER_PERIOD / 2))
    lines += buffer("REF", "ref_src", "ref")
    for bit in range(8):
        lines.append(f"VCODE{bit} d{bit} 0 0")
    lines.append("VBYP byp 0 {vdd}")
    lines.append("")

    # trim pins, stepped after each clock edge
    step_times = [start + SAMPLER_STEP for start in clock_starts[:-1]]
    for bit in range(4):
        levels = [(trim >> bit) & 1 for trim in trims]
        lines.append(stepped_source(f"TRIM{bit}", f"trim{bit}_src", levels, step_times))
        lines += buffer(f"TRIM{bit}", f"trim{bit}_src", f"o{bit}")
    lines.append("")

    lines += [
        ".options method=trap bypass=1",
        f".tran 5p {stop_time:.6e} 0 10p uic",
        f".meas tran ibbpd avg i(VBBPD) from={clock_starts[0]:.6e} to={stop_time:.6e}",
        "",
        ".control",
        "set num_threads=1",
        "run",
        "set filetype=binary",
        f"write {raw_name} v(in) v(out) v(ref) v(xbbpd.data) v(q)",
        "print ibbpd",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# Simulator access

def run_deck(run_dir, name, text):
    deck = run_dir / f"{name}.spice"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True)
    (run_dir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice failed on {name}, see {name}.log")
    return result.stdout


def read_measure(stdout, name):
    for line in stdout.splitlines():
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
    # Every cycle must see its own code, and every step must land in its window after the output edge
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

def code_sweep(run_dir, header, vdd, codes):
    # probe codes 0 and 255 to place the code steps
    print("probing codes 0 and 255", flush=True)
    starts = FIRST_EDGE + np.arange(len(PROBE_CODES)) * PERIOD
    steps = list(starts[:-1] + PROBE_STEP)
    stop = FIRST_EDGE + len(PROBE_CODES) * PERIOD
    run_deck(run_dir, "dtc_probe", code_deck(header, PROBE_CODES, steps, stop, "probe.raw"))
    in_edges, rises, _ = output_edges(read_raw(run_dir / "probe.raw"), vdd, len(PROBE_CODES), PERIOD)
    delay0, delay255 = (rises - in_edges)[[1, 3]]
    # Place steps from the input pin, because the bench buffer adds 40 to 80 ps over corners
    input_lag = np.mean(in_edges - starts)
    print(f"probe delays {delay0 * 1e9:.3f} and {delay255 * 1e9:.3f} ns", flush=True)

    # sweep the codes, each step just after the predicted output edge
    count = len(codes)
    starts = FIRST_EDGE + np.arange(count) * PERIOD
    predicted = delay0 + (delay255 - delay0) * np.asarray(codes) / (CODES - 1)
    steps = list(starts[:-1] + input_lag + predicted[:-1] + CODE_LAG)
    stop = FIRST_EDGE + count * PERIOD
    print(f"sweeping {count} codes", flush=True)
    stdout = run_deck(run_dir, "dtc_sweep", code_deck(header, codes, steps, stop, "sweep.raw"))
    current = -read_measure(stdout, "idtc")
    waves = read_raw(run_dir / "sweep.raw")
    in_edges, rises, falls = output_edges(waves, vdd, count, PERIOD)
    lags = check_code_steps(waves, vdd, codes, in_edges, rises)
    print(f"code steps {np.min(lags) * 1e9:.3f} to {np.max(lags) * 1e9:.3f} ns after the output edge", flush=True)
    return rises - in_edges, falls - rises, current


def sampler_run(run_dir, header, vdd, name, trims, leads):
    count = len(trims)
    clock_starts = [FIRST_EDGE + cycle * SAMPLER_PERIOD for cycle in range(count)]
    ref_starts = [start - lead for start, lead in zip(clock_starts, leads)]
    stop = FIRST_EDGE + count * SAMPLER_PERIOD
    stdout = run_deck(run_dir, name, sampler_deck(header, clock_starts, ref_starts, trims, stop, f"{name}.raw"))
    current = -read_measure(stdout, "ibbpd")
    waves = read_raw(run_dir / f"{name}.raw")
    _, clocks, _ = output_edges(waves, vdd, count, SAMPLER_PERIOD)
    ref_edges = crossings(waves["time"], waves["v(ref)"], vdd / 2)
    measured = np.zeros(count)
    for cycle, clock in enumerate(clocks):
        ref = first_between(ref_edges, clock - 0.5 * SAMPLER_PERIOD, clock + 0.5 * SAMPLER_PERIOD)
        if ref is None:
            raise BenchError(f"no reference edge in {name} cycle {cycle}")
        measured[cycle] = clock - ref
    levels, settles, held = cycle_outcomes(waves["time"], waves["v(q)"], vdd, clocks, stop)
    return waves, clocks, ref_edges, measured, levels, settles, held, current


def sampler_check(run_dir, header, vdd):
    # trim sweep with the reference well ahead, then a coarse lead sweep and toggles at the middle trim
    trims = list(range(TRIM_CODES)) + [SWEEP_TRIM] * (len(REF_LEADS) + len(TOGGLE_LEADS))
    leads = [TRIM_REF_LEAD] * TRIM_CODES + list(REF_LEADS) + TOGGLE_LEADS
    print(f"checking the sampler over {len(trims)} cycles", flush=True)
    waves, clocks, ref_edges, measured, levels, settles, held, current = sampler_run(
        run_dir, header, vdd, "dtc_sampler", trims, leads)

    # trim delay from the reference pin to the sampled node
    data_edges = crossings(waves["time"], waves["v(xbbpd.data)"], vdd / 2)
    trim_delays = np.zeros(TRIM_CODES)
    for cycle in range(TRIM_CODES):
        ref = first_between(ref_edges, clocks[cycle] - 2 * TRIM_REF_LEAD, clocks[cycle])
        data = None if ref is None else first_between(data_edges, ref, clocks[cycle])
        if data is None:
            raise BenchError(f"no sampler data edge in trim cycle {cycle}")
        trim_delays[cycle] = data - ref

    # coarse decision point and clear clock to q
    sweep = slice(TRIM_CODES, TRIM_CODES + len(REF_LEADS))
    toggle = slice(TRIM_CODES + len(REF_LEADS), None)
    coarse = decision_point(measured[sweep], levels[sweep])
    expected = [int(lead > 0) for lead in TOGGLE_LEADS]
    polarity_ok = coarse is not None and list(levels[toggle]) == expected
    toggle_settles = settles[toggle]
    clock_to_q = np.max(toggle_settles) if np.all(np.isfinite(toggle_settles)) else None
    results = {"trim_delays": trim_delays, "clock_to_q": clock_to_q, "current": current}
    if coarse is None:
        results.update(setup=None, resolve=None, polarity_ok=False, held=held)
        return results
    print(f"coarse decision at {coarse * 1e12:.1f} ps of lead", flush=True)

    # fine leads around the decision point, each after a clear lead of either sign
    skew = np.median(measured[:TRIM_CODES] - TRIM_REF_LEAD)
    center = coarse - skew
    leads = []
    for offset in FINE_OFFSETS:
        leads += [center - PRESET_LEAD, center + offset, center + PRESET_LEAD, center + offset]
    trims = [SWEEP_TRIM] * len(leads)
    print(f"resolving {len(FINE_OFFSETS)} leads near the decision point", flush=True)
    _, _, _, measured, levels, settles, _, _ = sampler_run(
        run_dir, header, vdd, "dtc_resolve", trims, leads)
    after_low, after_high = slice(1, None, 4), slice(3, None, 4)
    presets_ok = (list(levels[0::4]) == [0] * len(FINE_OFFSETS)
                  and list(levels[2::4]) == [1] * len(FINE_OFFSETS))
    agree = np.array_equal(levels[after_low], levels[after_high])
    test_leads = 0.5 * (measured[after_low] + measured[after_high])
    setup = decision_point(test_leads, levels[after_low]) if agree else None
    polarity_ok = polarity_ok and presets_ok and setup is not None
    resolve = None
    if setup is not None:
        # Take the cycle in which q had to move, and fail a lead where it did not
        moved = np.where(levels[after_low] == 1, settles[after_low], settles[after_high])
        resolve = resolve_time(test_leads, np.where(np.isfinite(moved), moved, np.inf), setup)
    results.update(setup=setup, resolve=resolve, polarity_ok=polarity_ok, held=held)
    return results


def main():
    args = parse_args()

    # header and run folder
    if "SIGNOFF_HEADER" in os.environ:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        header = [f".include {os.environ['SIGNOFF_HEADER']}",
                  f".include {os.environ['SIGNOFF_NETLIST']}"]
        label = os.environ.get("SIGNOFF_CORNER", "signoff")
        codes = list(range(CODES))
    else:
        run_dir = Path(args.dir) if args.dir else Path(tempfile.mkdtemp(prefix="dtc_"))
        vdd = args.vdd
        header = [f".lib {KIT_LIB} {args.process}", f".param vdd={vdd}"]
        if args.temp is not None:
            header.append(f".temp {args.temp}")
        header += [f".include {ROOT / 'cells' / cell}.spice" for cell in ("dtc", "bbpd", "pfd")]
        label = f"{args.process} {vdd} V"
        codes = QUICK_CODES if args.quick else list(range(CODES))
    sweep = "SIGNOFF_HEADER" in os.environ or not args.skip_sweep
    run_dir.mkdir(parents=True, exist_ok=True)
    print(f"dtc bench at {label} in {run_dir}", flush=True)

    # simulate
    try:
        if sweep:
            delays, high_times, dtc_current = code_sweep(run_dir, header, vdd, codes)
            converter = linearity(delays, codes)
            out_high = shortest(high_times)
        sampler = sampler_check(run_dir, header, vdd)
        trim_span, trim_step_max, trim_step_min = trim_figures(sampler["trim_delays"])
    except BenchError as error:
        print(error, file=sys.stderr)
        return 1

    # converter figures
    if sweep:
        np.savetxt(run_dir / "delays.txt",
                   np.column_stack([codes, delays * 1e12, converter["residual"] * 1e12, high_times * 1e12]),
                   fmt="%d %.3f %.3f %.1f", header="code delay_ps residual_ps high_ps")
        print(f"delay_code0_ns = {delays[0] * 1e9:.4f}")
        print(f"delay255_ns = {delays[-1] * 1e9:.4f}")
        print(f"range_ns = {converter['range'] * 1e9:.4f}")
        print(f"lsb_ps = {converter['lsb'] * 1e12:.3f}")
        print(f"inl_ps = {converter['inl'] * 1e12:.3f}")
        print(f"dnl_ps = {converter['dnl'] * 1e12:.3f}")
        print(f"out_high_ns = {out_high * 1e9:.4f}")
        print(f"dtc_power_uw = {dtc_current * vdd * 1e6:.1f}")

    # sampler figures
    print(f"trim_span_ps = {trim_span * 1e12:.2f}")
    print(f"trim_step_max_ps = {trim_step_max * 1e12:.2f}")
    print(f"trim_step_min_ps = {trim_step_min * 1e12:.2f}")
    if sampler["setup"] is not None:
        print(f"bbpd_setup_ps = {sampler['setup'] * 1e12:.2f}")
    if sampler["clock_to_q"] is not None:
        print(f"bbpd_clk_to_q_ns = {sampler['clock_to_q'] * 1e9:.4f}")
    if sampler["resolve"] is not None and np.isfinite(sampler["resolve"]):
        print(f"bbpd_resolve_ns = {sampler['resolve'] * 1e9:.4f}")
    elif sampler["resolve"] is not None:
        print("q did not move in a cycle at least 1 ps from the decision point", file=sys.stderr)
    print(f"bbpd_polarity_ok = {int(sampler['polarity_ok'])}")
    print(f"bbpd_q_held = {int(sampler['held'])}")
    print(f"bbpd_power_uw = {sampler['current'] * vdd * 1e6:.1f}")
    if sweep:
        print(f"wrote per-code delays to {run_dir / 'delays.txt'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
