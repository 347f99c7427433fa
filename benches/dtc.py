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

# The logic registers the next code 0.3 to 0.5 ns after the DTC output edge. The bench predicts
# each output edge from a short run at codes 0 and 255 and moves the code pins 0.4 ns after it,
# then checks in the waves that every code step landed that way.
CODE_LAG = 0.4e-9
PIN_DELAY = 0.1e-9
CODE_SOURCE_OHMS = 1000
STEP_WINDOW = (0.2e-9, 0.7e-9)
PROBE_CODES = [0, 255, 0, 255]
PROBE_STEP = 7e-9

# Trim code of the sampler during the code sweep, and the reference edge there
SWEEP_TRIM = 8
REF_DELAY = 2.2e-9

# sampler run, with the DTC in bypass
SAMPLER_PERIOD = 5e-9
TRIM_CODES = 16
TRIM_REF_LEAD = 1e-9
SAMPLER_STEP = 1.5e-9
REF_LEADS = np.arange(250e-12, -50.1e-12, -5e-12)
CLOCK_TO_Q_LIMIT = 0.5e-9
NEAR_DECISION = 10e-12
# Leads that toggle q every cycle, for the clock-to-q of a clear decision
TOGGLE_LEADS = [100e-12, -100e-12] * 2

def parse_args():
    parser = argparse.ArgumentParser(description="sweep the DTC over all codes and check the sampler")
    parser.add_argument("--dir", help="run folder for hand runs")
    parser.add_argument("--process", default="tt", help="kit corner for hand runs")
    parser.add_argument("--vdd", type=float, default=1.8, help="supply for hand runs")
    parser.add_argument("--temp", type=float, default=None, help="temperature for hand runs")
    return parser.parse_args()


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
    return [
        "VBENCH vbench 0 {vdd}",
        "VDTC vdtc 0 {vdd}",
        "VBBPD vbbpd 0 {vdd}",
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
        f".tran 10p {stop_time:.6e} 0 20p",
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


def sampler_deck(header, clock_starts, ref_starts, trims, stop_time):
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
        f".tran 10p {stop_time:.6e} 0 20p",
        f".meas tran ibbpd avg i(VBBPD) from={clock_starts[0]:.6e} to={stop_time:.6e}",
        "",
        ".control",
        "set num_threads=1",
        "run",
        "set filetype=binary",
        "write sampler.raw v(in) v(out) v(ref) v(xbbpd.data) v(q)",
        "print ibbpd",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_deck(run_dir, name, text):
    deck = run_dir / f"{name}.spice"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True)
    (run_dir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {name}, see {name}.log")
    return result.stdout


def read_measure(stdout, name):
    for line in stdout.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            return float(words[2])
    raise RuntimeError(f"measure {name} failed")


def read_raw(path):
    if not path.exists():
        raise RuntimeError(f"{path.name} was not written")
    data = path.read_bytes()
    marker = b"Binary:\n"
    split = data.index(marker)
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
    values = values[: points * len(names)].reshape(points, len(names))
    return {name: values[:, index] for index, name in enumerate(names)}


def crossings(time, wave, level, rising=True):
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
        raise RuntimeError(f"found {len(in_edges)} input edges, expected {count}")
    rises = np.zeros(count)
    falls = np.zeros(count)
    for cycle, start in enumerate(in_edges):
        rise = first_between(out_rises, start, start + 0.9 * period)
        if rise is None:
            raise RuntimeError(f"no output edge in cycle {cycle}")
        fall = first_between(out_falls, rise, start + period)
        if fall is None:
            raise RuntimeError(f"output did not fall in cycle {cycle}")
        rises[cycle] = rise
        falls[cycle] = fall
    return in_edges, rises, falls


def code_sweep(run_dir, header, vdd):
    # probe codes 0 and 255 to place the code steps
    print("probing codes 0 and 255", flush=True)
    steps = [FIRST_EDGE + cycle * PERIOD + PROBE_STEP for cycle in range(len(PROBE_CODES) - 1)]
    stop = FIRST_EDGE + len(PROBE_CODES) * PERIOD
    run_deck(run_dir, "dtc_probe", code_deck(header, PROBE_CODES, steps, stop, "probe.raw"))
    in_edges, rises, _ = output_edges(read_raw(run_dir / "probe.raw"), vdd, len(PROBE_CODES), PERIOD)
    delay0, delay255 = (rises - in_edges)[2:]
    print(f"probe delays {delay0 * 1e9:.3f} and {delay255 * 1e9:.3f} ns", flush=True)

    # sweep every code, each step just after the predicted output edge
    codes = list(range(CODES))
    starts = FIRST_EDGE + np.arange(CODES) * PERIOD
    predicted = delay0 + (delay255 - delay0) * np.arange(CODES) / (CODES - 1)
    steps = list(starts[:-1] + predicted[:-1] + CODE_LAG - PIN_DELAY)
    stop = FIRST_EDGE + CODES * PERIOD
    print(f"sweeping {CODES} codes", flush=True)
    stdout = run_deck(run_dir, "dtc_sweep", code_deck(header, codes, steps, stop, "sweep.raw"))
    current = -read_measure(stdout, "idtc")
    waves = read_raw(run_dir / "sweep.raw")
    in_edges, rises, falls = output_edges(waves, vdd, CODES, PERIOD)

    # check the applied code and the time of every code step
    time = waves["time"]
    half = vdd / 2
    pin_edges = np.sort(np.concatenate(
        [crossings(time, waves[f"v(d{bit})"], half, rising) for bit in range(8) for rising in (True, False)]))
    for cycle, start in enumerate(in_edges):
        code = sum(int(np.interp(start, time, waves[f"v(d{bit})"]) > half) << bit for bit in range(8))
        if code != cycle:
            raise RuntimeError(f"cycle {cycle} saw code {code}")
        if cycle == CODES - 1:
            break
        step = first_between(pin_edges, start, start + PERIOD)
        lag = None if step is None else step - rises[cycle]
        if lag is None or not STEP_WINDOW[0] <= lag <= STEP_WINDOW[1]:
            raise RuntimeError(f"code step of cycle {cycle} missed its window after the output edge")
    return rises - in_edges, falls - rises, current


def sampler_check(run_dir, header, vdd):
    # trim sweep with the reference well ahead, then a reference offset sweep at the middle trim
    trims = list(range(TRIM_CODES)) + [SWEEP_TRIM] * (len(REF_LEADS) + len(TOGGLE_LEADS))
    count = len(trims)
    clock_starts = [FIRST_EDGE + cycle * SAMPLER_PERIOD for cycle in range(count)]
    leads = [TRIM_REF_LEAD] * TRIM_CODES + list(REF_LEADS) + TOGGLE_LEADS
    ref_starts = [start - lead for start, lead in zip(clock_starts, leads)]
    stop = FIRST_EDGE + count * SAMPLER_PERIOD
    print(f"checking the sampler over {count} cycles", flush=True)
    stdout = run_deck(run_dir, "dtc_sampler", sampler_deck(header, clock_starts, ref_starts, trims, stop))
    current = -read_measure(stdout, "ibbpd")
    waves = read_raw(run_dir / "sampler.raw")
    time = waves["time"]
    half = vdd / 2
    _, clocks, _ = output_edges(waves, vdd, count, SAMPLER_PERIOD)
    ref_edges = crossings(time, waves["v(ref)"], half)
    data_edges = crossings(time, waves["v(xbbpd.data)"], half)

    # trim delay from the reference pin to the sampled node
    trim_delays = np.zeros(TRIM_CODES)
    for cycle in range(TRIM_CODES):
        ref = first_between(ref_edges, clocks[cycle] - 2 * TRIM_REF_LEAD, clocks[cycle])
        data = None if ref is None else first_between(data_edges, ref, clocks[cycle])
        if data is None:
            raise RuntimeError(f"no sampler data edge in trim cycle {cycle}")
        trim_delays[cycle] = data - ref

    # decisions, clock to q and hold, from the lead sweep and the toggles
    all_leads = np.concatenate([REF_LEADS, TOGGLE_LEADS])
    leads = np.zeros(len(all_leads))
    decisions = np.zeros(len(all_leads), dtype=int)
    changes_at = {}
    held = True
    q = waves["v(q)"]
    for index in range(len(all_leads)):
        cycle = TRIM_CODES + index
        clock = clocks[cycle]
        ref = first_between(ref_edges, clock - 0.5 * SAMPLER_PERIOD, clock + 0.5 * SAMPLER_PERIOD)
        if ref is None:
            raise RuntimeError(f"no reference edge in lead cycle {index}")
        leads[index] = clock - ref
        end = clocks[cycle + 1] if cycle + 1 < count else stop
        level = np.interp(end - 0.05e-9, time, q) > half
        decisions[index] = int(level)
        settled = clock + CLOCK_TO_Q_LIMIT
        if (np.interp(clock - 0.05e-9, time, q) > half) != level:
            edge = first_between(crossings(time, q, half, rising=level), clock, end)
            if edge is not None:
                changes_at[index] = edge - clock
                settled = max(settled, edge + 0.02e-9)
        window = (time > settled) & (time < end - 0.02e-9)
        held = held and bool(np.all((q[window] > half) == level))

    # Expect q = 1 while the reference leads and a single change to q = 0 as it falls behind
    sweep = decisions[:len(REF_LEADS)]
    toggles = decisions[len(REF_LEADS):]
    changes = np.nonzero(np.diff(sweep))[0]
    expected = [int(lead > 0) for lead in TOGGLE_LEADS]
    polarity_ok = len(changes) == 1 and sweep[0] == 1 and sweep[-1] == 0 and list(toggles) == expected
    setup = None
    clock_to_q = {}
    if len(changes) == 1:
        setup = 0.5 * (leads[changes[0]] + leads[changes[0] + 1])
    for index, delay in changes_at.items():
        near = setup is not None and abs(leads[index] - setup) < NEAR_DECISION
        key = "resolve" if near else "clear"
        clock_to_q[key] = max(clock_to_q.get(key, 0.0), delay)
    return trim_delays, setup, clock_to_q, polarity_ok, held, current


def main():
    args = parse_args()

    # header and run folder
    if "SIGNOFF_HEADER" in os.environ:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        header = [f".include {os.environ['SIGNOFF_HEADER']}",
                  f".include {os.environ['SIGNOFF_NETLIST']}"]
        label = os.environ.get("SIGNOFF_CORNER", "signoff")
    else:
        run_dir = Path(args.dir) if args.dir else Path(tempfile.mkdtemp(prefix="dtc_"))
        vdd = args.vdd
        header = [f".lib {KIT_LIB} {args.process}", f".param vdd={vdd}"]
        if args.temp is not None:
            header.append(f".temp {args.temp}")
        header += [f".include {ROOT / 'cells' / cell}.spice" for cell in ("dtc", "bbpd", "pfd")]
        label = f"{args.process} {vdd} V"
    run_dir.mkdir(parents=True, exist_ok=True)
    print(f"dtc bench at {label} in {run_dir}", flush=True)

    # simulate
    try:
        delays, high_times, dtc_current = code_sweep(run_dir, header, vdd)
        trim_delays, setup, clock_to_q, polarity_ok, held, bbpd_current = sampler_check(run_dir, header, vdd)
    except RuntimeError as error:
        print(error, file=sys.stderr)
        return 1

    # linearity
    codes = np.arange(CODES)
    slope, offset = np.polyfit(codes, delays, 1)
    residual = delays - (slope * codes + offset)
    span = delays[-1] - delays[0]
    lsb = span / (CODES - 1)
    np.savetxt(run_dir / "delays.txt", np.column_stack([codes, delays * 1e12, residual * 1e12, high_times * 1e12]),
               fmt="%d %.3f %.3f %.1f", header="code delay_ps residual_ps high_ps")

    print(f"delay_code0_ns = {delays[0] * 1e9:.4f}")
    print(f"delay255_ns = {delays[-1] * 1e9:.4f}")
    print(f"range_ns = {span * 1e9:.4f}")
    print(f"lsb_ps = {lsb * 1e12:.3f}")
    print(f"inl_ps = {np.max(np.abs(residual)) * 1e12:.3f}")
    print(f"dnl_ps = {np.max(np.abs(np.diff(delays) - lsb)) * 1e12:.3f}")
    print(f"out_high_ns = {np.min(high_times) * 1e9:.4f}")
    print(f"dtc_power_uw = {dtc_current * vdd * 1e6:.1f}")
    print(f"trim_span_ps = {(trim_delays[-1] - trim_delays[0]) * 1e12:.2f}")
    print(f"trim_step_max_ps = {np.max(np.diff(trim_delays)) * 1e12:.2f}")
    print(f"trim_step_min_ps = {np.min(np.diff(trim_delays)) * 1e12:.2f}")
    if setup is not None:
        print(f"bbpd_setup_ps = {setup * 1e12:.1f}")
    if "clear" in clock_to_q:
        print(f"bbpd_clk_to_q_ns = {clock_to_q['clear'] * 1e9:.4f}")
    if "resolve" in clock_to_q:
        print(f"bbpd_resolve_ns = {clock_to_q['resolve'] * 1e9:.4f}")
    print(f"bbpd_polarity_ok = {int(polarity_ok)}")
    print(f"bbpd_q_held = {int(held)}")
    print(f"bbpd_power_uw = {bbpd_current * vdd * 1e6:.1f}")
    print(f"wrote per-code delays to {run_dir / 'delays.txt'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
