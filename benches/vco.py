#!/usr/bin/env python3
# Extracted core band cover

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

CELLS = ["bias", "coil", "div2"]
TUNE_LOW = 0.35
TUNE_HIGH = 1.45
WINDOW = (2.34e9, 2.46e9)
SPARE_BANDS = 1

STEP = 7e-12
STOP = 9e-9
MEASURE_FROM = 4e-9

# wrdata columns after time
TANK, DIV, TANK_SUM, CHANNEL, GATE = range(1, 6)


def log(message):
    print(f"vco: {message}", flush=True)


def setting():
    """Run folder and includes, the extracted core from sign-off or from make extract by hand."""
    run = spice.setting(CELLS, "vco")
    cells = [str(spice.ROOT / "cells" / f"{cell}.spice") for cell in CELLS]
    if "SIGNOFF_NETLIST" in os.environ:
        run.includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], *cells]
    else:
        if not spice.EXTRACTED_VCO.exists():
            raise spice.BenchError(f"no {spice.EXTRACTED_VCO}; run make extract first")
        run.includes = [run.includes[0], str(spice.EXTRACTED_VCO), *cells]
    return run


def rising_crossings(time, signal):
    index = np.nonzero((signal[:-1] < 0) & (signal[1:] >= 0))[0]
    fraction = -signal[index] / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def cycle_mean(time, signal, start, stop):
    keep = (time >= start) & (time <= stop)
    time, signal = time[keep], signal[keep]
    return float(np.sum(0.5 * (signal[1:] + signal[:-1]) * np.diff(time)) / (time[-1] - time[0]))


def measure(path, vdd):
    """Frequency, tank common mode and the early channel and gate levels of one point."""
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 6 or len(data) < 100:
        raise spice.BenchError(f"{path} holds no usable waveform")
    time, tank = data[:, 0], data[:, TANK]
    if np.ptp(tank[time >= time[-1] - 1e-9]) < 0.5 * vdd:
        raise spice.BenchError(f"{path.name}: the tank does not oscillate")
    crossings = rising_crossings(time, tank)
    late = crossings[crossings >= MEASURE_FROM]
    early = crossings[(crossings >= MEASURE_FROM) & (crossings <= MEASURE_FROM + 4e-9)]
    if len(late) < 9:
        raise spice.BenchError(f"{path.name}: too few tank cycles")
    return {
        "f": (len(late) - 1) / (late[-1] - late[0]),
        "cm": cycle_mean(time, data[:, TANK_SUM], late[-5], late[-1]) / 2,
        "channel": (float(data[0, CHANNEL]), cycle_mean(time, data[:, CHANNEL], early[0], early[-1])),
        "gate": (float(data[0, GATE]), cycle_mean(time, data[:, GATE], early[0], early[-1])),
    }


def sweep(run, name, first, last, step, tunes, common, drops=None):
    params = {"band_first": first, "band_last": last, "band_step": step, "tunes": len(tunes),
              "stop": STOP, "tstep": STEP, "cm_low": common[0], "cm_high": common[1]}
    for slot, tune in enumerate(tunes):
        params[f"tune_{slot}"] = tune
    for (end, slot), (channel, gate) in (drops or {}).items():
        params[f"dch_{end}_{slot}"] = channel
        params[f"dvt_{end}_{slot}"] = gate
    place, _ = spice.run("vco.spice", run, name, params)
    bands = range(first, last + 1, step)
    return {band: [measure(place / f"point{band}_{slot}.txt", run.vdd) for slot in range(len(tunes))]
            for band in bands}


def predicted_band(f, f_first, f_last):
    # The bank adds capacitance in equal steps, so 1/f^2 runs about linearly with the band.
    return 31 * (f ** -2 - f_first ** -2) / (f_last ** -2 - f_first ** -2)


def cover_margin(ranges):
    """Least distance, over the window, from a frequency to the nearer end of the best band around it."""
    grid = np.arange(WINDOW[0], WINDOW[1] + 0.5e6, 1e6)
    best = np.full(grid.shape, -np.inf)
    for low, high in ranges.values():
        best = np.maximum(best, np.minimum(grid - low, high - grid))
    return float(best.min())


def main():
    run = setting()
    vdd = run.vdd
    middle = vdd / 2
    tunes = [TUNE_LOW, TUNE_HIGH]
    log(f"run folder {run.folder}, {run.corner}, vdd {vdd:g} V, {run.temp:g} C")

    # Probe the tank common mode in bands 0 and 31
    log("probing the tank common mode in bands 0 and 31")
    probe = sweep(run, "probe", 0, 31, 31, [middle], (middle, middle))
    common = (probe[0][0]["cm"], probe[31][0]["cm"])
    log(f"tank common mode {common[0]:.3f} V in band 0, {common[1]:.3f} V in band 31")

    # Probe the varactor channel and gate drops at both tune ends
    log("probing the varactor drops and the bank ends")
    ends = sweep(run, "drop", 0, 31, 31, tunes, common)
    drops = {}
    for end, band in (("low", 0), ("high", 31)):
        for slot in range(2):
            point = ends[band][slot]
            drops[end, slot] = (point["channel"][0] - point["channel"][1], point["gate"][0] - point["gate"][1])
    log("bank ends " + ", ".join(f"band {band} {point['f'] / 1e9:.4f} GHz at {tune:.2f} V"
                                 for band in (0, 31) for point, tune in zip(ends[band], tunes)))

    # Sweep the bands whose centres fall near the window, then any band still missing at its edges.
    # Leaving out a band can only lower the margin, so the figure stays on the safe side.
    centre_first = np.mean([point["f"] for point in ends[0]])
    centre_last = np.mean([point["f"] for point in ends[31]])
    guesses = [predicted_band(f, centre_first, centre_last) for f in WINDOW]
    first = max(0, int(np.floor(min(guesses))) - SPARE_BANDS)
    last = min(31, int(np.ceil(max(guesses))) + SPARE_BANDS)
    table = {}
    while True:
        log(f"sweeping bands {first} to {last} at {TUNE_LOW} and {TUNE_HIGH} V")
        table.update(sweep(run, f"sweep{first}_{last}", first, last, 1, tunes, common, drops))
        ranges = {band: (min(p["f"] for p in points), max(p["f"] for p in points)) for band, points in table.items()}
        top, bottom = min(ranges), max(ranges)
        if ranges[top][1] < WINDOW[1] and top > 0:
            first, last = max(0, top - SPARE_BANDS), top - 1
        elif ranges[bottom][0] > WINDOW[0] and bottom < 31:
            first, last = bottom + 1, min(31, bottom + SPARE_BANDS)
        else:
            break

    for band in sorted(ranges):
        log(f"band {band:2d}: {ranges[band][0] / 1e9:.4f} to {ranges[band][1] / 1e9:.4f} GHz")
    margin = cover_margin(ranges)
    inside = [band for band, (low, high) in ranges.items() if high > WINDOW[0] and low < WINDOW[1]]
    print(f"cover_margin_mhz = {margin / 1e6:.2f}")
    print(f"bands_in_window = {len(inside)}")
    print(f"f_band0_max_ghz = {max(p['f'] for p in ends[0]) / 1e9:.4f}")
    print(f"f_band31_min_ghz = {min(p['f'] for p in ends[31]) / 1e9:.4f}")
    log("done")


if __name__ == "__main__":
    try:
        main()
    except (spice.BenchError, ValueError, OSError) as error:
        sys.exit(f"vco: {error}")
