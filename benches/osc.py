#!/usr/bin/env python3
# Oscillator bench

import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["vco", "vco_wires", "coil", "div2"]
BANDS = list(range(32))
TUNE_LOW = 0.35
TUNE_HIGH = 1.45
KVCO_STEP = 0.05
TARGET_VCO = 2.425e9
PRESET_VCO = 2.4e9
PROBE_BANDS = (0, 31)

# 50 steps a cycle at the top of the bank
STEP = 7e-12
SWEEP_STOP = 9e-9
SWEEP_FROM = 4e-9
PROBE_STOP = 12e-9
SETTLE_STOP = 150e-9
START_STOP = 0.6e-6
START_EN = 20e-9
SETTLE_TOLERANCE = 0.01


def log(message):
    print(f"osc: {message}", file=sys.stderr, flush=True)


def setup():
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if header and netlist:
        models = [f".include {header}", f".include {netlist}"]
    else:
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
        models = [f".lib {kit} tt", f".param vdd={vdd}"]
        models += [f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in CELLS]
    if os.environ.get("SIGNOFF_DIR"):
        run_dir = Path(os.environ["SIGNOFF_DIR"])
    elif len(sys.argv) > 1:
        run_dir = Path(sys.argv[1])
    else:
        run_dir = Path(tempfile.mkdtemp(prefix="osc-"))
    run_dir.mkdir(parents=True, exist_ok=True)
    return vdd, models, run_dir


def bits(band, vdd):
    return [vdd if (band >> bit) & 1 else 0.0 for bit in range(5)]


def circuit(title, models, vdd, enable):
    lines = [title]
    lines += models
    lines += [
        "",
        "* supplies, split to measure each block",
        "vdd vdd 0 {vdd}",
        "vvco vdd vdd_vco 0",
        "vdiv vdd vdd_div 0",
        "vtune vtune 0 {vdd/2}",
        "",
        "* band bits through a logic driver resistance",
    ]
    for bit in range(5):
        lines += [f"vb{bit} bit{bit} 0 0", f"rb{bit} bit{bit} b{bit} 1k"]
    lines += [
        "",
        "* bias currents of about 20 uA from vdd",
        "rib_vco vdd ib_vco 45k",
        "rib_div vdd ib_div 50k",
        "",
    ]
    lines += enable
    lines += [
        "",
        "* oscillator with its wiring, coil and divider",
        "xvco outp outn vtune b0 b1 b2 b3 b4 ib_vco en fast vdd_vco 0 vco",
        "xwires outp outn 0 vco_wires",
        "xcoil outp outn 0 coil",
        "xdiv outp outn ip in qp qn ib_div vdd_div 0 div2",
        "",
        "* cml2cmos input and 20 um of wire on ip and in, the same dummy on qp and qn",
        "cip ip 0 12f",
        "cin in 0 12f",
        "cqp qp 0 12f",
        "cqn qn 0 12f",
        "",
    ]
    return lines


def static_enable():
    return [
        "* enable held high, fast low",
        "ven en_drive 0 {vdd}",
        "ren en_drive en 1k",
        "vfast fast_drive 0 0",
        "rfast fast_drive fast 1k",
    ]


def stepped_enable():
    return [
        "* en and fast rise together through two kit inverters each",
        ".subckt inverter a y vdd vss",
        "XM1 y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "XM2 y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        ".ends inverter",
        f"vstep step 0 pulse(0 {{vdd}} {START_EN:g} 50p 50p 1 2)",
        "xen1 step en_mid vdd 0 inverter",
        "xen2 en_mid en vdd 0 inverter",
        "xfast1 step fast_mid vdd 0 inverter",
        "xfast2 fast_mid fast vdd 0 inverter",
        "",
        "* Unbalance the tank and the divider by a few fF so that a noiseless run can leave",
        "* its symmetric balance point after en rises.",
        "cseed_tank outp 0 2f",
        "cseed_div ip 0 1f",
    ]


def kick(vdd, common, settled=False):
    # Start each run from an unbalanced tank and divider, because the divider
    # otherwise stays at its symmetric balance point in a noiseless simulation.
    # Keep the tank offset small: the coil is a short in the operating point, so
    # 20 mV already starts the run with about 5 mA in it.
    # Hold the tank at its running common mode (cm) so the bank switch nodes start
    # with their settled charge, and start the varactor channels high by the drop
    # that the growing swing causes (ch), because they take about 40 ns to recover.
    # The gates on the tune filter do the same on a 4 ns time constant (vt).
    lines = [f".param cm={common:.3f}", ".param ch=0", ".param vt=0"]
    tank = f".ic v(outp)={{cm+0.01}} v(outn)={{cm-0.01}} v(ip)={vdd - 0.1:.3f} v(in)={vdd - 0.6:.3f}"
    if settled:
        tank += " v(xvco.chanp)={ch} v(xvco.chann)={ch} v(xvco.vtf)={vt}"
    return lines + [tank]


def start_commands(common, channel=None, gate=None):
    commands = [f"alterparam cm={common:.4f}"]
    if channel is not None:
        commands += [f"alterparam ch={channel:.4f}", f"alterparam vt={gate:.4f}"]
    return commands + ["reset"]


def point_commands(name, band, tune, vdd, stop):
    commands = [f"alter vb{bit} dc={level:g}" for bit, level in enumerate(bits(band, vdd))]
    commands += [
        f"alter vtune dc={tune:.4f}",
        f"tran {STEP:g} {stop:g}",
        f"wrdata {name}.txt v(outp)-v(outn) v(ip)-v(in) i(vvco) i(vdiv) v(outp)+v(outn) v(ip)+v(in) v(en) v(xvco.chanp) v(xvco.vtf)",
    ]
    return commands


def run_deck(run_dir, name, lines):
    deck = run_dir / f"{name}.spice"
    deck.write_text("\n".join(lines) + "\n")
    try:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True, timeout=1200)
    except subprocess.TimeoutExpired:
        sys.exit(f"osc: ngspice stalled on {deck}")
    (run_dir / f"{name}.log").write_text(result.stdout + result.stderr)
    failed = result.returncode != 0 or "simulation(s) aborted" in result.stdout
    if failed:
        sys.exit(f"osc: ngspice failed on {deck}, see {name}.log")


def control(commands):
    return [".options method=trap", ".control", "set num_threads=1", "set wr_singlescale"] + commands + [".endc", ".end"]


def load(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 10 or len(data) < 100:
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
    tank = data[:, 1]
    swing = np.ptp(tank[keep])
    # Reject a run whose ringing is still decaying from the kick.
    if np.ptp(tank[time >= time[-1] - 1e-9]) < 0.5 * vdd:
        return None
    f_vco = frequency(time, tank, SWEEP_FROM)
    f_div = frequency(time, data[:, 2], SWEEP_FROM, minimum_cycles=3)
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
        "i_vco": float(np.mean(data[keep, 3])),
        "i_div": float(np.mean(data[keep, 4])),
        "tank_cm": cycle_mean(time, data[:, 5], late) / 2,
        "div_cm": float(np.mean(data[keep, 6])) / 2,
        "div_swing": float(np.ptp(data[keep, 2])),
        "channel_start": float(data[0, 8]),
        "channel_early": cycle_mean(time, data[:, 8], early),
        "gate_start": float(data[0, 9]),
        "gate_early": cycle_mean(time, data[:, 9], early),
    }


def settle_time(time, signal, enable_at, tail=50e-9):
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


def main():
    vdd, models, run_dir = setup()
    middle = vdd / 2
    tunes = [TUNE_LOW, middle, TUNE_HIGH]
    log(f"run folder {run_dir}, vdd {vdd:g} V")

    # find the running tank common mode at both ends of the bank
    log("probing the tank common mode in bands 0 and 31")
    commands = []
    for band in PROBE_BANDS:
        commands += point_commands(f"probe{band:02d}", band, middle, vdd, PROBE_STOP)
    lines = circuit("oscillator common-mode probe", models, vdd, static_enable()) + kick(vdd, middle) + control(commands)
    run_deck(run_dir, "probe", lines)
    probes = [measure_point(run_dir / f"probe{band:02d}.txt", vdd) for band in PROBE_BANDS]
    if any(point is None for point in probes):
        sys.exit("osc: a probe run did not oscillate")
    low_cm, high_cm = (point["tank_cm"] for point in probes)
    log(f"tank common mode {low_cm:.3f} V in band 0, {high_cm:.3f} V in band 31")

    def common_for(band):
        return low_cm + (high_cm - low_cm) * band / 31

    # find the varactor channel drop at both ends of the bank and each tune voltage
    log("probing the varactor channel drop")
    commands = []
    for band in PROBE_BANDS:
        commands += start_commands(common_for(band))
        for step, tune in enumerate(tunes):
            commands += point_commands(f"drop{band:02d}_{step}", band, tune, vdd, SWEEP_STOP)
    lines = circuit("oscillator channel probe", models, vdd, static_enable()) + kick(vdd, middle) + control(commands)
    run_deck(run_dir, "drop", lines)
    drops = {}
    for band in PROBE_BANDS:
        for step in range(3):
            point = measure_point(run_dir / f"drop{band:02d}_{step}.txt", vdd)
            if point is None:
                sys.exit("osc: a channel probe did not oscillate")
            drops[band, step] = (
                2 * point["channel_start"] - point["channel_early"],
                2 * point["gate_start"] - point["gate_early"],
            )
            log(f"band {band}, {tunes[step]:.2f} V: channel drop {(point['channel_start'] - point['channel_early']) * 1e3:.1f} mV, gate drop {(point['gate_start'] - point['gate_early']) * 1e3:.1f} mV")

    def starts_for(band, step):
        low, high = drops[0, step], drops[31, step]
        return [a + (b - a) * band / 31 for a, b in zip(low, high)]

    # sweep every band at three tune voltages
    log("sweeping 32 bands at three tune voltages")
    commands = []
    for band in BANDS:
        for step, tune in enumerate(tunes):
            commands += start_commands(common_for(band), *starts_for(band, step))
            commands += point_commands(f"band{band:02d}_{step}", band, tune, vdd, SWEEP_STOP)
    lines = circuit("oscillator band sweep", models, vdd, static_enable()) + kick(vdd, middle, settled=True) + control(commands)
    run_deck(run_dir, "sweep", lines)

    table = {}
    for band in BANDS:
        points = [measure_point(run_dir / f"band{band:02d}_{step}.txt", vdd) for step in range(3)]
        if any(point is None for point in points):
            sys.exit(f"osc: band {band} did not oscillate at every tune voltage")
        table[band] = points
        log(f"band {band:2d}: " + " ".join(f"{p['f'] / 1e9:.4f}" for p in points) + " GHz")

    # pick the preset band and measure its gain and start-up
    preset = min(BANDS, key=lambda band: abs(table[band][1]["f"] - PRESET_VCO))
    log(f"preset band {preset}, gain and start-up runs")
    commands = start_commands(common_for(preset), *starts_for(preset, 1))
    commands += point_commands("kvco_low", preset, middle - KVCO_STEP, vdd, SWEEP_STOP)
    commands += point_commands("kvco_high", preset, middle + KVCO_STEP, vdd, SWEEP_STOP)
    commands += point_commands("settle", preset, middle, vdd, SETTLE_STOP)
    lines = circuit("oscillator gain", models, vdd, static_enable()) + kick(vdd, middle, settled=True) + control(commands)
    run_deck(run_dir, "kvco", lines)
    low = measure_point(run_dir / "kvco_low.txt", vdd)
    high = measure_point(run_dir / "kvco_high.txt", vdd)
    if low is None or high is None:
        sys.exit("osc: the gain runs did not oscillate")
    kvco = (high["f"] - low["f"]) / (2 * KVCO_STEP)

    # compare the short sweep run with one that has settled for 150 ns
    data = load(run_dir / "settle.txt")
    settled = frequency(data[:, 0], data[:, 1], SETTLE_STOP - 5e-9)
    if settled is None:
        sys.exit("osc: the long run did not oscillate")
    sweep_error = 100 * (table[preset][1]["f"] / settled - 1)
    log(f"sweep reads {sweep_error:+.3f} % against the settled frequency")

    commands = point_commands("start", preset, middle, vdd, START_STOP)
    lines = circuit("oscillator start from en", models, vdd, stepped_enable()) + control(commands)
    run_deck(run_dir, "start", lines)
    data = load(run_dir / "start.txt")
    enabled = enable_time(data[:, 0], data[:, 7], vdd)
    start = settle_time(data[:, 0], data[:, 1], enabled) if enabled is not None else None
    if start is None:
        sys.exit("osc: the start-up run did not settle")

    # figures over all bands
    freqs = {band: [point["f"] for point in table[band]] for band in BANDS}
    everything = [f for band in BANDS for f in freqs[band]]
    overlaps = [overlap_pct(freqs[band], freqs[band + 1]) for band in BANDS[:-1]]
    below = [100 * (freqs[band][1] - freqs[band][0]) / freqs[band][1] for band in BANDS]
    above = [100 * (freqs[band][2] - freqs[band][1]) / freqs[band][1] for band in BANDS]
    steps = [100 * (freqs[band][1] / freqs[band + 1][1] - 1) for band in BANDS[:-1]]
    point = table[preset][1]
    failing = [band for band in BANDS if not all(p["divides"] for p in table[band])]

    # band and tune voltage for the 2.425 GHz word
    band_2425 = nearest_band(freqs, TARGET_VCO)
    vtune_2425 = tune_for(tunes, freqs[band_2425], TARGET_VCO, middle)
    if vtune_2425 is None:
        log(f"band {band_2425} does not reach 2.425 GHz inside the tune window")

    print(f"fout_min_ghz = {min(everything) / 2e9:.4f}")
    print(f"fout_max_ghz = {max(everything) / 2e9:.4f}")
    print(f"overlap_min_pct = {min(overlaps):.1f}")
    print(f"start_us = {start * 1e6:.4f}")
    print(f"kvco_mhz_v = {kvco / 1e6:.1f}")
    print(f"preset_band = {preset}")
    print(f"var_low_pct = {min(below):.2f}")
    print(f"var_high_pct = {min(above):.2f}")
    print(f"i_ma = {(point['i_vco'] + point['i_div']) * 1e3:.3f}")
    print(f"i_vco_ma = {point['i_vco'] * 1e3:.3f}")
    print(f"i_div_ma = {point['i_div'] * 1e3:.3f}")
    print(f"band_step_min_pct = {min(steps):.3f}")
    print(f"band_step_max_pct = {max(steps):.3f}")
    print(f"tank_swing_vpp = {point['swing']:.3f}")
    print(f"tank_cm_v = {point['tank_cm']:.3f}")
    print(f"div_cm_v = {point['div_cm']:.3f}")
    print(f"div_swing_vpp = {point['div_swing']:.3f}")
    print(f"div_failing_bands = {len(failing)}")
    print(f"sweep_error_pct = {sweep_error:.3f}")
    print(f"band_2425 = {band_2425}")
    if vtune_2425 is not None:
        slope = np.polyval(np.polyder(fit_tune(tunes, freqs[band_2425])), vtune_2425)
        print(f"vtune_2425 = {vtune_2425:.3f}")
        print(f"kvco_2425_mhz_v = {slope / 1e6:.1f}")
    log("done")


def self_test():
    # known tone, its double, and a decaying start
    time = np.arange(0, 10e-9, 7e-12)
    tone = np.sin(2 * np.pi * 2.4e9 * time)
    assert abs(frequency(time, tone, 4e-9) / 2.4e9 - 1) < 1e-4
    assert abs(frequency(time, np.sin(2 * np.pi * 4.8e9 * time), 4e-9) / 4.8e9 - 1) < 1e-4
    assert frequency(time, tone, 9.9e-9) is None
    log("frequency checks passed")

    # growing tone settles where its envelope reaches 99 %
    time = np.arange(0, 400e-9, 7e-12)
    envelope = 1 - np.exp(-np.clip(time - 20e-9, 0, None) / 20e-9)
    settled = settle_time(time, envelope * np.sin(2 * np.pi * 2.4e9 * time + 0.3), 20e-9)
    assert 85e-9 < settled < 100e-9, settled
    log("settling check passed")

    # overlap in both orders and with a gap
    assert abs(overlap_pct([2.0, 2.1, 2.2], [1.9, 2.0, 2.1]) - 50) < 1e-9
    assert abs(overlap_pct([2.2, 2.1, 2.0], [2.1, 2.0, 1.9]) - 50) < 1e-9
    assert overlap_pct([2.0, 2.1, 2.2], [1.7, 1.8, 1.9]) < 0
    log("overlap checks passed")

    # whole-cycle mean on an uneven time grid
    time = np.sort(np.concatenate([np.linspace(0, 10e-9, 3000), np.linspace(2e-9, 3e-9, 2000)]))
    wave = 0.3 + 0.5 * np.sin(2 * np.pi * 2.4e9 * time) + 0.2 * np.sin(2 * np.pi * 4.8e9 * time)
    mean = cycle_mean(time, wave, rising_crossings(time, np.sin(2 * np.pi * 2.4e9 * time)))
    assert abs(mean - 0.3) < 2e-3, mean
    log("cycle mean check passed")

    # band choice and tune voltage for the loop
    freqs = {0: [2.70e9, 2.75e9, 2.80e9], 1: [2.40e9, 2.43e9, 2.46e9], 2: [2.38e9, 2.41e9, 2.44e9]}
    assert nearest_band(freqs, 2.425e9) == 1
    tune = tune_for([0.35, 0.9, 1.45], freqs[1], 2.425e9, 0.9)
    assert abs(tune - (0.35 + 0.55 * 25 / 30)) < 1e-6, tune
    assert tune_for([0.35, 0.9, 1.45], freqs[0], 2.425e9, 0.9) is None
    bent = [2.30e9, 2.45e9, 2.44e9]
    tune = tune_for([0.35, 0.9, 1.45], bent, 2.425e9, 0.9)
    assert tune is not None and 0.35 < tune < 0.9 and abs(np.polyval(fit_tune([0.35, 0.9, 1.45], bent), tune) - 2.425e9) < 1
    log("band and tune checks passed")

    # garbled and missing waveforms must fail
    with tempfile.TemporaryDirectory() as folder:
        garbled = Path(folder) / "garbled.txt"
        garbled.write_text("1 2 3\n4 5\n")
        for path in (garbled, Path(folder) / "missing.txt"):
            try:
                load(path)
            except (ValueError, OSError):
                continue
            raise AssertionError(f"{path.name} was accepted")
    log("input checks passed")


if __name__ == "__main__":
    if sys.argv[1:] == ["--self-test"]:
        self_test()
    else:
        main()
