#!/usr/bin/env python3
# Drawn core on its own resistance

import dataclasses
import os
import re
import subprocess
import sys
import time as clock
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import spice  # noqa: E402

CELLS = ["bias", "coil", "div2"]
CONFIG = "signoff/vco.toml"
NETLISTS = ("c", "rc")

BANDS = (0, 16, 31)
TUNES = (0.35, 1.45)
TUNE_NAMES = ("low", "high")
START_BAND = 16
START_TUNE = 0.9
FREQUENCY = 2.4e9

# 50 steps a cycle at the top of the bank
STEP = 7e-12
BAND_STOP = 9e-9
MEASURE_FROM = 4e-9
START_STOP = 12e-9
SWING_WINDOW = 1e-9
MEAN_WINDOW = 2e-9

# A run holds an oscillation when its last nanosecond swings five times the 20 mV kick, and at least
# 98 % of the nanosecond 4 ns earlier. The start of every run swings some 0.3 to 0.9 V as the divider and
# the common mode settle, so a slow decay from there would pass the first test alone.
RUNNING_SWING = 0.1
HOLD_SHARE = 0.98
HOLD_SPAN = 4e-9
SETTLED_SHARE = 0.9
WORKERS = 2
PINS = ("vdd", "vss")
TANK = ("outp", "outn")

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__([np])fet\S*)\s+(.*)$", re.I)
CAPACITOR = re.compile(r"^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)", re.I)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "": 1}


def log(message):
    print(f"vco_rc: {message}", flush=True)


# Netlist reading

def net(node):
    """The net of a node: Magic's RC extraction names a net's other pieces NET__*."""
    return node.split("__")[0].lower()


def number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?", word.lower())
    if not match:
        raise ValueError(f"not a number: {word}")
    return float(match.group(1)) * SUFFIX[match.group(2) or ""]


def ports(text):
    match = re.search(r"(?im)^\.subckt\s+vco\s+(.*)$", text)
    if not match:
        raise ValueError("the netlist holds no .subckt vco")
    return match.group(1).split()


def transistors(text):
    """Every transistor line as (line index, name, [drain, gate, source, body], kind 'n' or 'p', model)."""
    found = []
    for index, line in enumerate(text.splitlines()):
        match = MOS.match(line)
        if match:
            found.append((index, match.group(1), list(match.group(2, 3, 4, 5)), match.group(7).lower(),
                          match.group(6).lower()))
    return found


def is_pair(nodes, model):
    """A finger of a cross-coupled pair: its gate on one tank node, its drain or source on the other."""
    gate, ends = net(nodes[1]), {net(nodes[0]), net(nodes[2])}
    return "lvt" in model and gate in TANK and ({*TANK} - {gate}) <= ends


def device_nodes(text):
    """Terminal nodes of the DC path: PMOS pair sources, enable and mirror grounds, the foot on both of its
    devices, and the NMOS pair sources."""
    groups = {"supply": [], "ground": [], "foot": [], "pair": []}
    for _, _, nodes, kind, model in transistors(text):
        drain, gate, source = nodes[:3]
        ends = (drain, source)
        if kind == "p" and is_pair(nodes, model):
            groups["supply"] += [node for node in ends if net(node) == "vdd"]
        elif kind == "n" and is_pair(nodes, model):
            groups["pair"] += [node for node in ends if net(node) == "tail"]
        elif kind == "n" and net(gate) == "en":
            groups["ground"] += [node for node in ends if net(node) == "vss"]
            groups["foot"] += [node for node in ends if net(node) == "foot"]
        elif kind == "n" and net(gate) == "ib" and "ib" in map(net, ends):
            groups["ground"] += [node for node in ends if net(node) == "vss"]
        elif kind == "n" and net(gate) == "gate" and "tail" in map(net, ends):
            groups["foot"] += [node for node in ends if net(node) == "foot"]
    if not groups["supply"] or not groups["pair"] or not groups["foot"]:
        raise ValueError("the netlist shows no cross-coupled pairs or no enable switch")
    return {name: list(dict.fromkeys(nodes)) for name, nodes in groups.items()}


def passive(text):
    """The netlist with its cross-coupled pairs commented out."""
    lines = text.splitlines()
    pairs = [index for index, _, nodes, _, model in transistors(text) if is_pair(nodes, model)]
    if not pairs:
        raise ValueError("the netlist shows no cross-coupled pairs")
    for index in pairs:
        lines[index] = "* " + lines[index]
    return "\n".join(lines) + "\n", len(pairs)


def tail_probes(text):
    """The netlist with a 0 V source in the foot terminal of each enable finger, and the sources' names."""
    lines = text.splitlines()
    names = []
    for index, name, nodes, kind, _ in transistors(text):
        if kind != "n" or net(nodes[1]) != "en":
            continue
        side = 0 if net(nodes[0]) == "foot" else 2 if net(nodes[2]) == "foot" else None
        if side is None:
            raise ValueError(f"enable finger {name} has no foot terminal")
        probe = f"vtail{len(names) + 1}"
        words = lines[index].split()
        foot = words[side + 1]
        words[side + 1] = f"{probe}_in"
        lines[index] = " ".join(words) + f"\n{probe} {foot} {probe}_in 0"
        names.append(probe)
    if not names:
        raise ValueError("the netlist shows no enable switch")
    return "\n".join(lines) + "\n", names


def wiring_capacitance(text, nets=TANK):
    """Sum of the extracted capacitors on each net, in F."""
    totals = dict.fromkeys(nets, 0.0)
    for line in text.splitlines():
        match = CAPACITOR.match(line)
        if not match:
            continue
        value = number(match.group(4))
        for node in {net(match.group(2)), net(match.group(3))} & set(nets):
            totals[node] += value
    return totals


# Measures

def rising_crossings(time, signal):
    index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def swing(time, tank, window=SWING_WINDOW):
    """Peak-to-peak tank voltage over the run's last window."""
    return float(np.ptp(tank[time >= time[-1] - window]))


def holds(time, tank):
    earlier = tank[(time >= time[-1] - HOLD_SPAN - SWING_WINDOW) & (time <= time[-1] - HOLD_SPAN)]
    final = swing(time, tank)
    return final >= RUNNING_SWING and final >= HOLD_SHARE * float(np.ptp(earlier))


def oscillation_frequency(time, tank, start):
    crossings = rising_crossings(time, tank)
    crossings = crossings[crossings >= start]
    if len(crossings) < 9:
        raise ValueError("too few tank cycles for a frequency")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def late_mean(time, signal, tank, window=MEAN_WINDOW):
    """Mean over the whole cycles of the last window, or over the window itself where the tank is still."""
    start = time[-1] - window
    crossings = rising_crossings(time, tank)
    crossings = crossings[crossings >= start]
    if len(crossings) >= 3:
        start, stop = crossings[0], crossings[-1]
    else:
        stop = time[-1]
    keep = (time >= start) & (time <= stop)
    time, signal = time[keep], signal[keep]
    if len(time) < 2:
        raise ValueError("no points in the averaging window")
    return float(np.sum(0.5 * (signal[1:] + signal[:-1]) * np.diff(time)) / (time[-1] - time[0]))


def start_time(time, tank, final):
    """First rising crossing from which a cycle swings SETTLED_SHARE of the final swing."""
    crossings = rising_crossings(time, tank)
    for first, second in zip(crossings[:-1], crossings[1:]):
        cycle = (time >= first) & (time <= second)
        if np.ptp(tank[cycle]) >= SETTLED_SHARE * final:
            return float(first)
    return None


def tank_figures(y11, y12, y21, y22, hertz=FREQUENCY):
    """Q and capacitance across the tank, and each side's loss and capacitance, from the two-port's admittances."""
    admittance = np.array([[y11, y12], [y21, y22]], complex)
    impedance = np.linalg.inv(admittance)
    across = 1 / (impedance[0, 0] - impedance[0, 1] - impedance[1, 0] + impedance[1, 1])
    omega = 2 * np.pi * hertz
    sides = (y11 - y12, y22 - y21)
    return {
        "q": across.imag / across.real,
        "c": across.imag / omega,
        "g_p": sides[0].real, "g_n": sides[1].real,
        "c_p": sides[0].imag / omega, "c_n": sides[1].imag / omega,
    }


def imbalance_pct(one, other):
    return 100 * abs(one - other) / (0.5 * (one + other))


def gap_pct(value, reference):
    return 100 * abs(value - reference) / abs(reference)


# Runs

def rc_config(text):
    """The configuration with parasitics = "rc" on its vco cell, and that cell's own extracted netlist dropped."""
    match = re.search(r'(?ms)^\[\[cell\]\][ \t]*\nname[ \t]*=[ \t]*"vco"[ \t]*\n(.*?)(?=^\[|\Z)', text)
    if not match:
        raise ValueError(f"{CONFIG} has no [[cell]] table that starts with name = \"vco\"")
    keys = [line for line in match.group(1).splitlines(keepends=True)
            if not re.match(r"\s*(extracted|parasitics)\s*=", line)]
    return text[:match.start(1)] + 'parasitics = "rc"\n' + "".join(keys) + text[match.end(1):]


def rc_extraction(folder):
    """Resistance and capacitance extraction of the same GDS, from a copy of the configuration."""
    try:
        marked = rc_config((spice.ROOT / CONFIG).read_text())
    except ValueError as error:
        raise spice.BenchError(str(error)) from None
    copy = folder / "vco_rc.toml"
    copy.write_text(marked)
    target = folder / "rc"
    command = ["signoff", "extract", str(copy), "vco", "--to", str(target), "--out", str(folder / "rc_log")]
    done = subprocess.run(command, cwd=spice.ROOT, capture_output=True, text=True)
    (folder / "rc_extract.log").write_text(done.stdout + done.stderr)
    netlist = target / "vco.spice"
    if done.returncode != 0 or not netlist.exists():
        raise spice.BenchError(f"RC extraction failed (exit {done.returncode}), see {folder / 'rc_extract.log'}")
    return netlist


def joined(source, target):
    """The netlist with its fingers joined by layout/join.py, or as it is where join.py has already run."""
    text = Path(source).read_text()
    if any(MOS.match(line) and re.search(r"\sm=", line) for line in text.splitlines()):
        target.write_text(text)
        log(f"{source} is joined already")
        return text
    done = subprocess.run([sys.executable, str(spice.ROOT / "layout" / "join.py"), str(source), str(target)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise spice.BenchError(f"join.py on {source}: {done.stderr.strip() or done.stdout.strip()}")
    log(done.stdout.strip())
    return target.read_text()


def prepare(folder, name, text):
    """Write the run's three forms of one netlist, and return where they are and the probe names."""
    probed, probes = tail_probes(text)
    quiet, removed = passive(text)
    paths = {form: folder / f"vco_{name}_{form}.spice" for form in ("plain", "probed", "passive")}
    paths["plain"].write_text(text)
    paths["probed"].write_text(probed)
    paths["passive"].write_text(quiet)
    log(f"{name}: {len(probes)} enable fingers probed, {removed} pair fingers left out of the passive tank")
    return paths, probes


def save_lines(probes, nodes):
    """.save lines for the start run: tank, tail probes and every device terminal off the pins."""
    inner = sorted({node for group in nodes.values() for node in group if node not in PINS})
    words = ["v(outp)", "v(outn)", "v(vdd)", *(f"i(v.xvco.{probe})" for probe in probes),
             *(f"v(xvco.{node})" for node in inner)]
    return [".save " + " ".join(words[index:index + 8]) for index in range(0, len(words), 8)]


def node_voltage(vectors, node):
    """A device terminal's voltage; a terminal on the pin itself has the pin's."""
    if node == "vdd":
        return vectors["v(vdd)"]
    if node == "vss":
        return np.zeros_like(vectors["v(vdd)"])
    return vectors[f"v(xvco.{node})"]


def start_figures(place, probes, nodes):
    vectors = measure.read_raw(place / "start.raw")
    time = vectors["time"]
    tank = vectors["v(outp)"] - vectors["v(outn)"]
    final = swing(time, tank)
    tail = sum(vectors[f"i(v.xvco.{probe})"] for probe in probes)

    def mean(node):
        return late_mean(time, node_voltage(vectors, node), tank)

    vdd = late_mean(time, vectors["v(vdd)"], tank)
    running = holds(time, tank)
    figures = {
        "swing": final,
        "running": running,
        "start": start_time(time, tank, final) if running else None,
        "tail": late_mean(time, tail, tank),
        "supply_drop": max(vdd - mean(node) for node in nodes["supply"]),
        "ground_drop": max(mean(node) for node in nodes["ground"]),
        "foot": max(mean(node) for node in nodes["foot"]),
        "pair_spread": np.ptp([mean(node) for node in nodes["pair"]]),
    }
    if not np.isfinite(figures["tail"]) or figures["tail"] <= 0:
        raise spice.BenchError(f"{place.name}: no tail current")
    return figures


def band_figures(place, band):
    points = {}
    for slot in range(len(TUNES)):
        path = place / f"point{band}_{slot}.txt"
        time, columns = measure.read_columns(path, ["tank", "div", "sum", "channel", "gate"])
        tank = columns["tank"]
        running = holds(time, tank)
        points[slot] = {"swing": swing(time, tank), "running": running,
                        "f": oscillation_frequency(time, tank, MEASURE_FROM) if running else None}
    return points


def tank_points(place):
    points = {}
    for index in range(len(BANDS) * len(TUNES)):
        drives = []
        for side in ("p", "n"):
            table = np.loadtxt(place / f"tank{index}_{side}.txt", ndmin=2)
            if table.shape != (1, 5) or not np.all(np.isfinite(table)):
                raise spice.BenchError(f"{place.name}: tank{index}_{side}.txt is not one AC point")
            drives.append((-complex(table[0, 1], table[0, 2]), -complex(table[0, 3], table[0, 4])))
        (y11, y21), (y12, y22) = drives
        points[BANDS[index // len(TUNES)], index % len(TUNES)] = tank_figures(y11, y12, y21, y22)
    return points


def jobs(run, name, paths, probes, nodes, cm):
    """The runs of one netlist as (key, simulated time, work), the longest first."""
    def on(form):
        return dataclasses.replace(run, includes=[run.includes[0], str(paths[form]), *run.includes[1:]])

    def bands(band):
        params = {"band_first": band, "band_last": band, "band_step": 1, "tunes": len(TUNES),
                  "tune_0": TUNES[0], "tune_1": TUNES[1], "stop": BAND_STOP, "tstep": STEP,
                  "cm_low": cm, "cm_high": cm}
        place, _ = spice.run("vco.spice", on("plain"), f"{name}_band{band}", params, extra=[".options klu"])
        return band_figures(place, band)

    def start():
        params = {"band": START_BAND, "tune": START_TUNE, "cm": cm, "tstep": STEP, "stop": START_STOP}
        place, _ = spice.run("vco_rc_start.spice", on("probed"), f"{name}_start", params, save_lines(probes, nodes))
        return start_figures(place, probes, nodes)

    def tank():
        params = {"cm": cm, "frequency": FREQUENCY, **{f"band_{index}": band for index, band in enumerate(BANDS)},
                  **{f"tune_{index}": tune for index, tune in enumerate(TUNES)}}
        place, _ = spice.run("vco_rc_tank.spice", on("passive"), f"{name}_tank", params)
        return tank_points(place)

    def timed(key, task):
        def work():
            began = clock.time()
            result = task()
            log(f"{key[0]} {' '.join(map(str, key[1:]))} run took {clock.time() - began:.0f} s")
            return result
        return work

    work = [((name, "band", band), len(TUNES) * BAND_STOP, lambda band=band: bands(band)) for band in BANDS]
    work += [((name, "start"), START_STOP, start), ((name, "tank"), 0, tank)]
    return [(key, weight, timed(key, task)) for key, weight, task in sorted(work, key=lambda item: -item[1])]


# Report

def report(results, wiring):
    tank = {name: results[name, "tank"] for name in NETLISTS}
    start = {name: results[name, "start"] for name in NETLISTS}
    bands = {name: {band: results[name, "band", band] for band in BANDS} for name in NETLISTS}
    points = [(band, slot) for band in BANDS for slot in range(len(TUNES))]

    # Check the reference runs
    if not start["c"]["running"]:
        raise spice.BenchError("the capacitance-only core does not start, so nothing compares with it")
    for band, slot in points:
        if not bands["c"][band][slot]["running"]:
            raise spice.BenchError(f"the capacitance-only core does not oscillate in band {band} at {TUNES[slot]} V")
    if min(point["q"] for name in NETLISTS for point in tank[name].values()) <= 0:
        raise spice.BenchError("a passive tank shows no loss, so its Q means nothing")

    # Passive tank
    for band, slot in points:
        c, rc = tank["c"][band, slot], tank["rc"][band, slot]
        log(f"tank band {band:2d} at {TUNES[slot]} V: Q {c['q']:.2f} (C) against {rc['q']:.2f} (RC), "
            f"{c['c'] * 1e15:.0f} against {rc['c'] * 1e15:.0f} fF across")
    print(f"tank_q_pct = {min(100 * tank['rc'][point]['q'] / tank['c'][point]['q'] for point in points):.2f}")
    for name in NETLISTS:
        print(f"tank_q_{name} = {tank[name][0, 0]['q']:.3f}")
    for name in NETLISTS:
        low, high = tank[name][31, 0]["c"], tank[name][31, 1]["c"]
        print(f"span_{name}_pct = {100 * (low - high) / high:.2f}")

    # Wiring balance
    print(f"wiring_c_outp_ff = {wiring['outp'] * 1e15:.1f}")
    print(f"wiring_c_outn_ff = {wiring['outn'] * 1e15:.1f}")
    print(f"wiring_cap_balance_pct = {imbalance_pct(wiring['outp'], wiring['outn']):.2f}")
    side = tank["rc"][0, 0]
    print(f"rc_outp_ff = {side['c_p'] * 1e15:.0f}")
    print(f"rc_outn_ff = {side['c_n'] * 1e15:.0f}")
    print(f"rc_outp_ms = {side['g_p'] * 1e3:.2f}")
    print(f"rc_outn_ms = {side['g_n'] * 1e3:.2f}")
    loss = max(imbalance_pct(point["g_p"], point["g_n"]) for point in tank["rc"].values())
    print(f"wiring_loss_balance_pct = {loss:.2f}")

    # Start-up, amplitude and tail current
    for name in NETLISTS:
        figures = start[name]
        state = f"starts by {figures['start'] * 1e9:.2f} ns" if figures["start"] else "does not start"
        log(f"{name}: band {START_BAND} at {START_TUNE} V {state}, {figures['swing']:.4g} V p-p at "
            f"{START_STOP * 1e9:.0f} ns, tail {figures['tail'] * 1e3:.3f} mA")
        print(f"swing_{name}_v = {figures['swing']:.6g}")
        if figures["start"]:
            print(f"start_{name}_ns = {figures['start'] * 1e9:.3f}")
        print(f"tail_{name}_ma = {figures['tail'] * 1e3:.4f}")
        print(f"foot_{name}_mv = {figures['foot'] * 1e3:.1f}")
        running = start[name]["running"] + sum(bands[name][band][slot]["running"] for band, slot in points)
        print(f"running_{name} = {running}")
    print(f"pair_spread_rc_mv = {start['rc']['pair_spread'] * 1e3:.2f}")
    swings = [(start["c"]["swing"], start["rc"]["swing"])]
    swings += [(bands["c"][band][slot]["swing"], bands["rc"][band][slot]["swing"]) for band, slot in points]
    print(f"amplitude_pct = {min(100 * rc / c for c, rc in swings):.4g}")
    print(f"tail_gap_pct = {gap_pct(start['rc']['tail'], start['c']['tail']):.2f}")

    # Drops at the devices
    print(f"supply_drop_mv = {start['rc']['supply_drop'] * 1e3:.2f}")
    print(f"ground_drop_mv = {start['rc']['ground_drop'] * 1e3:.2f}")

    # Band frequencies
    gaps = []
    for band, slot in points:
        c, rc = bands["c"][band][slot], bands["rc"][band][slot]
        end = TUNE_NAMES[slot]
        print(f"f_band{band}_{end}_c_ghz = {c['f'] / 1e9:.5f}")
        if rc["running"]:
            print(f"f_band{band}_{end}_rc_ghz = {rc['f'] / 1e9:.5f}")
            gaps.append(gap_pct(rc["f"], c["f"]))
        else:
            log(f"rc: no oscillation in band {band} at {TUNES[slot]} V ({rc['swing'] * 1e3:.3g} mV p-p at "
                f"{BAND_STOP * 1e9:.0f} ns)")
    if len(gaps) == len(points):
        print(f"band_gap_pct = {max(gaps):.3f}")
    else:
        log(f"band_gap_pct is not printed, since the RC core oscillates at {len(gaps)} of {len(points)} points")


def main():
    began = clock.time()
    run = spice.setting(CELLS, "vco_rc")
    folder = run.folder
    log(f"run folder {folder}, {run.corner}, vdd {run.vdd:g} V, {run.temp:g} C")

    # Capacitance-only netlist as sign-off gives it, or as make extract left it
    if "SIGNOFF_NETLIST" in os.environ:
        header, source = os.environ["SIGNOFF_HEADER"], Path(os.environ["SIGNOFF_NETLIST"])
    elif spice.EXTRACTED_VCO.exists():
        header, source = run.includes[0], spice.EXTRACTED_VCO
    else:
        raise spice.BenchError(f"no {spice.EXTRACTED_VCO}; run make extract first")
    cells = [str(spice.ROOT / "cells" / f"{cell}.spice") for cell in CELLS]
    run = dataclasses.replace(run, includes=[str(Path(header).resolve()), *cells])
    cm = run.vdd / 2

    def netlist(name, text):
        try:
            if not set(PINS) <= set(ports(text)):
                raise ValueError("vco has no vdd and vss ports")
            paths, probes = prepare(folder, name, text)
            return jobs(run, name, paths, probes, device_nodes(text), cm)
        except ValueError as error:
            raise spice.BenchError(f"{name} netlist: {error}") from None

    # Run the capacitance-only netlist while the RC one is extracted, two processes at a time
    # A failed run cancels the runs still queued, so the bench stops within one run's time.
    pool = ThreadPoolExecutor(max_workers=WORKERS)
    try:
        extraction = pool.submit(rc_extraction, folder)
        text = joined(source, folder / "vco_c_joined.spice")
        wiring = wiring_capacitance(text)
        futures = {key: pool.submit(task) for key, _, task in netlist("c", text)}
        text = joined(extraction.result(), folder / "vco_rc_joined.spice")
        log(f"RC netlist extracted after {clock.time() - began:.0f} s")
        futures |= {key: pool.submit(task) for key, _, task in netlist("rc", text)}
        results = {key: future.result() for key, future in futures.items()}
    finally:
        pool.shutdown(cancel_futures=True)
    log(f"runs done after {clock.time() - began:.0f} s")

    report(results, wiring)
    log(f"done in {clock.time() - began:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, measure.MeasureError, ValueError, OSError) as error:
        sys.exit(f"vco_rc: {error}")
