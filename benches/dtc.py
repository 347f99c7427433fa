#!/usr/bin/env python3
# DTC code sweep

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT_LIB = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"

PERIOD = 10e-9
FIRST_EDGE = 5e-9
HIGH_TIME = 3e-9
CODES = 256
TRIM_CYCLES = 16
# Step the code 4.2 ns after each input edge, which is just after the latest output edge (ss, code 255)
CODE_STEP = 4.2e-9
# Place the reference edge near mid-range and step the trim well away from it
REF_DELAY = 2.2e-9
TRIM_STEP = 7e-9
EDGE = 20e-12


def parse_args():
    parser = argparse.ArgumentParser(description="sweep the DTC over all codes")
    parser.add_argument("--dir", help="run folder for hand runs")
    parser.add_argument("--extra", action="append", default=[],
                        help="more SPICE files to include in hand runs (stand-in cells)")
    parser.add_argument("--process", default="tt", help="kit corner for hand runs")
    parser.add_argument("--vdd", type=float, default=1.8, help="supply for hand runs")
    parser.add_argument("--temp", type=float, default=None, help="temperature for hand runs")
    return parser.parse_args()


def pwl(times_values):
    return " ".join(f"{t:.6e} {v}" for t, v in times_values)


def bit_source(name, node, levels, step_times):
    # Hold each level from its step time and ramp between levels with a real edge
    points = [(0.0, levels[0])]
    for time, previous, level in zip(step_times, levels[:-1], levels[1:]):
        if level != previous:
            points.append((time, previous))
            points.append((time + EDGE, level))
    text = pwl([(t, "{vdd}" if v else "0") for t, v in points])
    return f"V{name} {node} 0 PWL({text})"


def buffer(name, source, node):
    # Drive a pin through two kit inverters
    return [
        f"XN{name}A {name}_mid {source} 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        f"XP{name}A {name}_mid {source} vbench vbench sky130_fd_pr__pfet_01v8 w=0.84 l=0.15",
        f"XN{name}B {node} {name}_mid 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15",
        f"XP{name}B {node} {name}_mid vbench vbench sky130_fd_pr__pfet_01v8 w=1.68 l=0.15",
    ]


def build_deck(header, stop_time):
    lines = ["dtc code sweep", ""]
    lines += header
    lines.append("")

    # supplies
    lines += [
        "VBENCH vbench 0 {vdd}",
        "VDTC vdtc 0 {vdd}",
        "VBBPD vbbpd 0 {vdd}",
        "",
    ]

    # MMD-like edge and reference
    lines.append(f"VEDGE edge_src 0 PULSE(0 {{vdd}} {FIRST_EDGE:.6e} {EDGE:.3e} {EDGE:.3e} "
                 f"{HIGH_TIME - EDGE:.6e} {PERIOD:.6e})")
    lines += buffer("EDGE", "edge_src", "in")
    lines.append(f"VREF ref_src 0 PULSE(0 {{vdd}} {FIRST_EDGE + REF_DELAY:.6e} {EDGE:.3e} {EDGE:.3e} "
                 f"{PERIOD / 2 - EDGE:.6e} {PERIOD:.6e})")
    lines += buffer("REF", "ref_src", "ref")
    lines.append("")

    # DTC code, one code a cycle
    code_steps = [FIRST_EDGE + (k - 1) * PERIOD + CODE_STEP for k in range(1, CODES)]
    for bit in range(8):
        levels = [(k >> bit) & 1 for k in range(CODES)]
        lines.append(bit_source(f"CODE{bit}", f"code{bit}_src", levels, code_steps))
        lines += buffer(f"CODE{bit}", f"code{bit}_src", f"d{bit}")
    lines.append("VBYP byp 0 0")
    lines.append("")

    # sampler trim, one code every 16 cycles
    trim_steps = [FIRST_EDGE + (k - 1) * PERIOD + TRIM_STEP for k in range(1, CODES)]
    for bit in range(4):
        levels = [((k // TRIM_CYCLES) >> bit) & 1 for k in range(CODES)]
        lines.append(bit_source(f"TRIM{bit}", f"trim{bit}_src", levels, trim_steps))
        lines += buffer(f"TRIM{bit}", f"trim{bit}_src", f"o{bit}")
    lines.append("")

    # devices under test and their loads
    lines += [
        "XDTC in out d0 d1 d2 d3 d4 d5 d6 d7 byp vdtc 0 dtc",
        "XBBPD ref out o0 o1 o2 o3 q vbbpd 0 bbpd",
        "XPFD ref out up upb dn dnb vbench 0 pfd",
        "XNQ q_load q 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15",
        "XPQ q_load q vbench vbench sky130_fd_pr__pfet_01v8 w=0.84 l=0.15",
        "CLOGIC out 0 5f",
        "* wire load",
        "CROUTE out 0 10f",
        "",
    ]

    lines += [
        ".options method=trap",
        f".tran 10p {stop_time:.6e} 0 20p",
        f".meas tran idtc avg i(VDTC) from={FIRST_EDGE:.6e} to={stop_time:.6e}",
        f".meas tran ibbpd avg i(VBBPD) from={FIRST_EDGE:.6e} to={stop_time:.6e}",
        "",
        ".control",
        "set num_threads=1",
        "run",
        "set filetype=binary",
        "write sweep.raw v(in) v(out) v(ref) v(xbbpd.data) v(q) "
        + " ".join(f"v(d{bit})" for bit in range(8)),
        "print idtc ibbpd",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_raw(path):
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


def rising_crossings(time, wave, level):
    above = wave >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def first_after(edges, start, stop):
    found = edges[(edges > start) & (edges < stop)]
    return found[0] if len(found) else None


def main():
    args = parse_args()
    in_signoff = "SIGNOFF_HEADER" in os.environ

    # header and run folder
    if in_signoff:
        run_dir = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        header = [f".include {os.environ['SIGNOFF_HEADER']}",
                  f".include {os.environ['SIGNOFF_NETLIST']}"]
        label = os.environ.get("SIGNOFF_CORNER", "signoff")
    else:
        run_dir = Path(args.dir) if args.dir else Path(tempfile.mkdtemp(prefix="dtc_"))
        run_dir.mkdir(parents=True, exist_ok=True)
        vdd = args.vdd
        header = [f".lib {KIT_LIB} {args.process}", f".param vdd={vdd}"]
        if args.temp is not None:
            header.append(f".temp {args.temp}")
        for cell in ("dtc", "bbpd", "pfd"):
            path = ROOT / "cells" / f"{cell}.spice"
            if path.exists():
                header.append(f".include {path}")
        header += [f".include {Path(extra).resolve()}" for extra in args.extra]
        label = f"{args.process} {vdd} V"

    # simulate
    stop_time = FIRST_EDGE + CODES * PERIOD
    deck = run_dir / "dtc_sweep.spice"
    deck.write_text(build_deck(header, stop_time))
    print(f"simulating {CODES} codes at {label} in {run_dir}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir,
                            capture_output=True, text=True)
    (run_dir / "dtc_sweep.log").write_text(result.stdout + result.stderr)
    raw = run_dir / "sweep.raw"
    if result.returncode != 0 or not raw.exists():
        print("ngspice failed, see dtc_sweep.log", file=sys.stderr)
        return 1

    # supply currents
    currents = {}
    for line in result.stdout.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] in ("idtc", "ibbpd") and words[1] == "=":
            currents[words[0]] = -float(words[2])
    if set(currents) != {"idtc", "ibbpd"}:
        print("supply current measures failed", file=sys.stderr)
        return 1

    # edges
    waves = read_raw(raw)
    time = waves["time"]
    half = vdd / 2
    in_edges = rising_crossings(time, waves["v(in)"], half)
    out_edges = rising_crossings(time, waves["v(out)"], half)
    ref_edges = rising_crossings(time, waves["v(ref)"], half)
    data_edges = rising_crossings(time, waves["v(xbbpd.data)"], half)
    if len(in_edges) != CODES:
        print(f"found {len(in_edges)} input edges, expected {CODES}", file=sys.stderr)
        return 1

    # delay and applied code for every cycle
    delays = np.zeros(CODES)
    trim_delays = np.zeros(CODES)
    for cycle, start in enumerate(in_edges):
        code = 0
        for bit in range(8):
            level = np.interp(start, time, waves[f"v(d{bit})"])
            code |= (level > half) << bit
        if code != cycle:
            print(f"cycle {cycle} saw code {code}", file=sys.stderr)
            return 1
        edge = first_after(out_edges, start, start + PERIOD * 0.9)
        if edge is None:
            print(f"no output edge for code {code}", file=sys.stderr)
            return 1
        delays[cycle] = edge - start
        ref_edge = first_after(ref_edges, start, start + PERIOD)
        data_edge = None if ref_edge is None else first_after(data_edges, ref_edge, ref_edge + PERIOD / 2)
        if data_edge is None:
            print(f"no sampler data edge in cycle {cycle}", file=sys.stderr)
            return 1
        trim_delays[cycle] = data_edge - ref_edge

    # linearity
    codes = np.arange(CODES)
    slope, offset = np.polyfit(codes, delays, 1)
    residual = delays - (slope * codes + offset)
    span = delays[-1] - delays[0]
    lsb = span / (CODES - 1)
    steps = np.diff(delays)

    # trim span from the mean delay of each trim code
    trim_means = trim_delays.reshape(-1, TRIM_CYCLES).mean(axis=1)

    print(f"delay_code0_ns = {delays[0] * 1e9:.4f}")
    print(f"range_ns = {span * 1e9:.4f}")
    print(f"lsb_ps = {lsb * 1e12:.3f}")
    print(f"inl_ps = {np.max(np.abs(residual)) * 1e12:.3f}")
    print(f"dnl_ps = {np.max(np.abs(steps - lsb)) * 1e12:.3f}")
    print(f"trim_span_ps = {(trim_means[-1] - trim_means[0]) * 1e12:.2f}")
    print(f"dtc_power_uw = {currents['idtc'] * vdd * 1e6:.1f}")
    print(f"bbpd_power_uw = {currents['ibbpd'] * vdd * 1e6:.1f}")
    np.savetxt(run_dir / "delays.txt", np.column_stack([codes, delays * 1e12, residual * 1e12]),
               fmt="%d %.3f %.3f", header="code delay_ps residual_ps")
    print(f"wrote per-code delays to {run_dir / 'delays.txt'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
