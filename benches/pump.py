"""Pump bench"""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

import spice
from spice import BenchError

CELLS = ["bias", "sense", "pfd", "cp", "lpf", "lockdet", "bbpd", "vco", "vco_wires", "coil", "div2"]

F_REF = 100e6
PERIOD = 1 / F_REF
EDGE = 50e-12
HIGH_TIME = 4.9e-9
TRIM = 5
CODES = 16
# preset band of the loop runs
BAND = 15
VTUNE_LOW = 0.85
VTUNE_HIGH = 0.95
SMALL_PS = 10
LARGE_PS = 100
WARM_CYCLES = 3
RIPPLE_CYCLES = 6
SERVO_PASSES = 6
MAX_STEPS = [20e-12, 17e-12, 13e-12]
LOCK_TOLERANCE_FC = 0.1
# sampler codes that the deck bisects: both ends, the middle and each code where a carry ends
SAMPLER_CODES = [0, 1, 2, 3, 4, 7, 8, 15, 16, 31]
TRIM_SPARE = 1.25
OFFSET_FLOOR_PS = 1.0


def setting():
    return spice.setting(CELLS, "pump")


def simulate(setting, deck, name, params=None, extra=()):
    """Run a bench deck at the setting's supply."""
    return spice.run(deck, setting, name, params, extra)


def temperature(temp_c):
    return [] if temp_c is None else [f".temp {temp_c:g}"]


def tag(temp_c):
    return "" if temp_c is None else f"_{temp_c:g}C"


def read_table(path, columns):
    try:
        data = np.loadtxt(path)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path} cannot be read: {error}") from error
    if data.ndim != 2 or data.shape[0] < 10 or data.shape[1] != 2 * columns:
        raise BenchError(f"{path} holds no usable data")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path} holds a value that is not a number")
    # wrdata writes a scale column before every vector
    return [data[:, 0], *(data[:, 2 * index + 1] for index in range(columns))]


# Sampler instance

def sampler_bits(includes):
    """Number of trim inputs (o0, o1, ...) of the bbpd subcircuit in the included netlists."""
    for path in includes:
        try:
            text = Path(path).read_text()
        except OSError as error:
            raise BenchError(f"netlist {path}: {error}") from None
        match = re.search(r"(?im)^\s*\.subckt\s+bbpd\s+(.*)$", text)
        if match:
            ports = match.group(1).split()
            bits = sum(1 for port in ports if re.fullmatch(r"o\d", port))
            if ports[:2] != ["d", "clk"] or ports[-3:] != ["q", "vdd", "vss"] or bits not in (4, 5):
                raise BenchError(f"bbpd ports not understood: {' '.join(ports)}")
            return bits
    raise BenchError("no bbpd subcircuit in the netlist")


def sampler_line(bits):
    return "xbbpd ref fb " + " ".join(f"o{bit}" for bit in range(bits)) + " q vdd 0 bbpd"


# Oscillator gain

def oscillator_gain(setting):
    """Oscillator gain in Hz/V at the tune input, at the preset band around vdd/2."""
    frequencies = []
    for tune in (VTUNE_LOW, VTUNE_HIGH):
        _, log = simulate(setting, "pump_vco.spice", f"vco_{tune:g}", {"band": BAND, "tune": tune})
        frequency = spice.figures(log, ["vco_hz"])["vco_hz"]
        if not 1e9 < frequency < 5e9:
            raise BenchError(f"oscillator at {tune} V runs at {frequency:g} Hz")
        frequencies.append(frequency)
    print(f"vco at {VTUNE_LOW} V: {frequencies[0] / 1e9:.4f} GHz, at {VTUNE_HIGH} V: "
          f"{frequencies[1] / 1e9:.4f} GHz", flush=True)
    return abs(frequencies[1] - frequencies[0]) / (VTUNE_HIGH - VTUNE_LOW)


# Pump currents and sense threshold

def code_table(log):
    """Up and down current and sense output at each code, from the 'code' lines of the log."""
    rows = {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] != ["code"]:
            continue
        try:
            code, up, down, hi = int(fields[1]), *(float(value) for value in fields[2:5])
        except (IndexError, ValueError):
            raise BenchError(f"code line not understood: {line}") from None
        rows[code] = (up, down, hi)
    if sorted(rows) != list(range(CODES)):
        raise BenchError(f"codes {sorted(rows)} measured, not 0 to {CODES - 1}")
    up, down, hi = (np.array([rows[code][column] for code in range(CODES)]) for column in range(3))
    if not np.all(np.isfinite([up, down, hi])) or min(up.min(), down.min()) <= 0:
        raise BenchError("a code gives a missing or reversed current")
    return up, down, hi


def threshold_code(hi, vdd):
    """Lowest code at which hi reads 1, or 16 when none does. hi must not fall again above it."""
    high = np.asarray(hi, dtype=float) > vdd / 2
    if len(high) != CODES:
        raise BenchError("sense output needs one value a code")
    first = int(np.argmax(high)) if high.any() else CODES
    if not high[first:].all():
        raise BenchError("sense output is not monotonic in the code")
    return first


def trim_sweep(setting, temp_c=None):
    """Up and down current (A) at each of the 16 trim codes at vdd/2, fed from the bias cell, and
    the sense cell's threshold code, at the setting's corner and temp_c (the corner's own if None)."""
    place, log = simulate(setting, "pump_dc.spice", f"dc{tag(temp_c)}", extra=temperature(temp_c))
    up, down, hi = code_table(log)
    return {"up_a": up, "down_a": down, "threshold_code": threshold_code(hi, setting.vdd),
            "sweep": read_table(place / "currents.txt", 3)}


def pump_currents(setting, temp_c=None):
    sweep = trim_sweep(setting, temp_c)
    return sweep["up_a"], sweep["down_a"]


def sense_threshold(setting, temp_c=None):
    return trim_sweep(setting, temp_c)["threshold_code"]


def current_summary(out, up, down, leak, vdd):
    """Currents at vdd/2, and the worst up/down mismatch and leakage over the sweep."""
    out, up, down, leak = (np.asarray(values, dtype=float) for values in (out, up, down, leak))
    if not (len(out) == len(up) == len(down) == len(leak)) or len(out) == 0:
        raise BenchError("current sweep columns differ in length")
    if not np.all(np.isfinite([out, up, down, leak])) or min(up.min(), down.min()) <= 0:
        raise BenchError("current sweep holds a missing or reversed current")
    middle = np.argmin(abs(out - vdd / 2))
    mismatch = 100 * abs(up - down) / ((up + down) / 2)
    return {
        "icp_up_ua": up[middle] * 1e6,
        "icp_dn_ua": down[middle] * 1e6,
        "icp_ua": (up[middle] + down[middle]) / 2 * 1e6,
        "mismatch_pct": mismatch.max(),
        "mismatch_at_v": out[mismatch.argmax()],
        "leak_na": abs(leak).max() * 1e9,
    }


# Start from enable

def enable_time(setting, temp_c=None):
    """Time (s) from en at vdd/2 to 90 % of the current, the later of the up source and down sink."""
    _, log = simulate(setting, "pump_enable.spice", f"enable{tag(temp_c)}", {"code": TRIM},
                      extra=temperature(temp_c))
    found = spice.figures(log, ["enable_up_ns", "enable_dn_ns", "off_up_na", "off_dn_na"])
    print(f"enable: up {found['enable_up_ns']:.2f} ns, down {found['enable_dn_ns']:.2f} ns, "
          f"off {max(found['off_up_na'], found['off_dn_na']):.3f} nA", flush=True)
    return max(found["enable_up_ns"], found["enable_dn_ns"]) * 1e-9


# Locked pump

def edge_times(offsets):
    """Reference and feedback rising edges, one cycle for each offset."""
    start = 2e-9
    ref = [start + PERIOD * cycle for cycle in range(len(offsets))]
    fb = [time + offset for time, offset in zip(ref, offsets)]
    return ref, fb


def clock_pwl(vdd, rises):
    points = ["0 0"]
    for rise in rises:
        fall = rise + HIGH_TIME
        points.append(f"{rise - EDGE / 2:.12e} 0")
        points.append(f"{rise + EDGE / 2:.12e} {vdd}")
        points.append(f"{fall - EDGE / 2:.12e} {vdd}")
        points.append(f"{fall + EDGE / 2:.12e} 0")
    return " ".join(points)


def cycle_charges(time, current, ref):
    """Net charge into the filter in each cycle, from 2 ns before each reference edge."""
    grid_step = 1e-12
    charges = []
    for edge in ref:
        grid = np.arange(edge - 2e-9, edge + PERIOD - 2e-9, grid_step)
        if grid[-1] > time[-1]:
            raise BenchError("run ended early")
        charges.append(np.trapezoid(np.interp(grid, time, current), grid))
    return np.array(charges)


def pulse_widths(time, wave, vdd, start, stop):
    """Widths of the high pulses between start and stop."""
    window = (time >= start) & (time <= stop)
    t, v = time[window], wave[window] - vdd / 2
    crossings = np.where(np.diff(np.sign(v)) != 0)[0]
    times = [t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k]) for k in crossings]
    rising = [times[n] for n, k in enumerate(crossings) if v[k + 1] > v[k]]
    falling = [times[n] for n, k in enumerate(crossings) if v[k + 1] < v[k]]
    widths = [min((f for f in falling if f > r), default=np.nan) - r for r in rising]
    widths = [w for w in widths if np.isfinite(w)]
    if not widths:
        raise BenchError("no pump pulse found")
    return np.array(widths)


def run_lock(setting, name, offsets, bits, temp_c=None):
    """One run of the locked pump. The maximum step is varied only when ngspice stalls on a
    clock breakpoint, which it did at ss with a 20 ps step."""
    ref, fb = edge_times(offsets)
    stop = ref[-1] + PERIOD - 1e-9
    sources = [f"vref refin 0 pwl({clock_pwl(setting.vdd, ref)})",
               f"vfb fbin 0 pwl({clock_pwl(setting.vdd, fb)})",
               sampler_line(bits), *temperature(temp_c)]
    for max_step in MAX_STEPS:
        try:
            place, _ = simulate(setting, "pump_lock.spice", name,
                                {"code": TRIM, "band": BAND, "stop": stop, "max_step": max_step}, sources)
            break
        except BenchError:
            if "timestep too small" not in (setting.folder / name / "run.log").read_text().lower():
                raise
            print(f"{name} stalled at a {max_step * 1e12:.0f} ps step, trying a smaller one", flush=True)
    else:
        raise BenchError(f"{name} stalled at every step size")
    time, current, vtune, up, down = read_table(place / "lock.txt", 4)
    if abs(vtune[0] - setting.vdd / 2) > 0.01:
        raise BenchError(f"{name} started with vtune at {vtune[0]:.3f} V")
    # current through vsense runs from the pump into the filter
    return ref, time, current, vtune, up, down, cycle_charges(time, current, ref)


def interpolate(low, high):
    (x0, y0), (x1, y1) = low, high
    return x0 - y0 * (x1 - x0) / (y1 - y0)


def balance_bracket(offsets, charges):
    """The two probed offsets on either side of zero net charge."""
    if len(offsets) != len(charges) or not np.all(np.isfinite(charges)):
        raise BenchError("probed charges are missing")

    # Net charge rises with the feedback delay, so a falling pair is never taken
    pairs = list(zip(offsets, charges))
    brackets = [(a, b) for a, b in zip(pairs, pairs[1:]) if a[1] <= 0 < b[1]]
    if not brackets:
        raise BenchError("net charge keeps one sign over the probed offsets")
    return brackets[0]


def small_gain(charges):
    """Charge slope over +-SMALL_PS as a share of that over +-LARGE_PS, from the charges at
    -LARGE_PS, -SMALL_PS, +SMALL_PS and +LARGE_PS around the balance."""
    if len(charges) != 4 or not np.all(np.isfinite(charges)):
        raise BenchError("slope run did not give four charges")
    slope_large = (charges[3] - charges[0]) / (2 * LARGE_PS)
    slope_small = (charges[2] - charges[1]) / (2 * SMALL_PS)
    if slope_large <= 0:
        raise BenchError("charge does not rise with the feedback delay")
    return slope_small, slope_large, 100 * slope_small / slope_large


def spur_dbc(kvco, ripple):
    """Reference spur at the output from a tune ripple amplitude (V) at the reference frequency,
    through the output gain, half that of the oscillator (Hz/V)."""
    if not (kvco > 0 and ripple > 0):
        raise BenchError("spur needs a positive oscillator gain and ripple")
    return 20 * np.log10((kvco / 2) * ripple / (2 * F_REF))


def ripple_amplitude(time, vtune, start, cycles):
    """Amplitude of the tune ripple at the reference frequency, after a straight line is removed."""
    grid = np.arange(start, start + cycles * PERIOD, 1e-12)
    if grid[0] < time[0] or grid[-1] > time[-1]:
        raise BenchError("ripple window runs past the run")
    wave = np.interp(grid, time, vtune)
    wave = wave - np.polyval(np.polyfit(grid, wave, 1), grid)
    phasor = 2 * np.mean(wave * np.exp(-2j * np.pi * F_REF * grid))
    return abs(phasor)


# Staircase offsets that bracket the balance. The inner ones span the balances seen so far (-11 to
# +28 ps) 20 ps apart, and the outer ones keep a reach of 100 ps either way. With a 30 ps gap the first
# locked run landed 0.7 ps further off at a tt seed, which moved its spur by 2 dB within the tolerance.
PROBE_PS = [-LARGE_PS, -SMALL_PS, SMALL_PS, 3 * SMALL_PS, LARGE_PS]


def probe(setting, bits):
    """Net charge at a staircase of feedback offsets, two cycles each, and the bracket of its zero."""
    offsets = [0.0] * WARM_CYCLES
    for value in PROBE_PS:
        offsets += [value * 1e-12] * 2
    *_, charges = run_lock(setting, "servo", offsets, bits)
    probed = charges[WARM_CYCLES + 1::2]
    for value, charge in zip(PROBE_PS, probed):
        print(f"offset {value:+5.0f} ps: charge {charge * 1e15:+8.3f} fC", flush=True)
    return balance_bracket(PROBE_PS, probed)


def servo(setting, bits):
    """Feedback offset (ps) at zero net charge and the locked run that met it, from the staircase
    bracket and regula falsi on locked runs."""
    low, high = probe(setting, bits)
    lock_ps = interpolate(low, high)

    # Regula falsi on the locked runs, with the Illinois halving to avoid a stuck end
    side = 0
    for _ in range(SERVO_PASSES):
        print(f"locked run at {lock_ps:+.3f} ps", flush=True)
        offsets = [lock_ps * 1e-12] * (WARM_CYCLES + RIPPLE_CYCLES)
        run = run_lock(setting, "locked", offsets, bits)
        residual = run[-1][WARM_CYCLES:].mean()
        print(f"residual charge {residual * 1e15:+.4f} fC a cycle", flush=True)
        if abs(residual) < LOCK_TOLERANCE_FC * 1e-15:
            return lock_ps, run
        if residual < 0:
            low = (lock_ps, residual)
            if side < 0:
                high = (high[0], high[1] / 2)
            side = -1
        else:
            high = (lock_ps, residual)
            if side > 0:
                low = (low[0], low[1] / 2)
            side = 1
        lock_ps = interpolate(low, high)
    raise BenchError("servo did not reach zero net charge")


def lock_ripple(setting, run):
    """Tune ripple amplitude (V) and PFD reset width (s) over the ripple cycles of a locked run."""
    ref, time, _, vtune, up, down, _ = run
    start = ref[WARM_CYCLES] - 2e-9
    amplitude = ripple_amplitude(time, vtune, start, RIPPLE_CYCLES)
    stop = start + RIPPLE_CYCLES * PERIOD
    reset = min(pulse_widths(time, up, setting.vdd, start, stop).mean(),
                pulse_widths(time, down, setting.vdd, start, stop).mean())
    return amplitude, reset


def charge_slope(setting, bits, lock_ps):
    """Pump gain at small phase errors around the balance as a share of that at large ones (%)."""
    steps = [-LARGE_PS, -SMALL_PS, SMALL_PS, LARGE_PS]
    offsets = [lock_ps * 1e-12] * WARM_CYCLES
    for value in steps:
        offsets += [(lock_ps + value) * 1e-12] * 2
    *_, charges = run_lock(setting, "slope", offsets, bits)
    slope_small, slope_large, gain = small_gain(charges[WARM_CYCLES + 1::2])
    print(f"slope {slope_small * 1e18:.1f} uA over +-{SMALL_PS} ps, {slope_large * 1e18:.1f} uA over "
          f"+-{LARGE_PS} ps", flush=True)
    return gain


# Sampler trim

def decisions(log):
    """Feedback lag (ps) at which the sampler turns to 1, for each code of the 'decision' lines."""
    found = {}
    for line in log.splitlines():
        fields = line.split()
        if fields[:1] != ["decision"]:
            continue
        try:
            found[int(fields[1])] = float(fields[2]) * 1e12
        except (IndexError, ValueError):
            raise BenchError(f"decision line not understood: {line}") from None
    if sorted(found) != sorted(SAMPLER_CODES):
        raise BenchError(f"decision points at codes {sorted(found)}, not {SAMPLER_CODES}")
    return found


def sampler_trim(setting, bits):
    _, log = simulate(setting, "pump_sampler.spice", "sampler", extra=[sampler_line(bits)])
    count = re.search(r"(?m)^sampler: (\S+) transients", log)
    if count:
        print(f"sampler decision points from {float(count[1]):.0f} transients", flush=True)
    lost = re.findall(r"(?m)^sampler: code (\S+) has no decision point", log)
    if lost:
        raise BenchError(f"sampler has no decision point in the window at code {', '.join(lost)}")
    return decisions(log)


def trim_figures(points, bits, lock_offset_ps):
    """Reach, margin and largest step of the sampler trim against the pump's balance offset.

    points maps codes to decision points (ps). The offset that the trim must cover is the balance
    offset less the decision point at the middle code, where the offset loop starts. Steps are taken
    at the codes where a carry ends, which give every distinct step of a binary trim."""
    top = 2 ** bits - 1
    middle = 2 ** (bits - 1)
    codes = [code for code in SAMPLER_CODES if code <= top]
    if any(code not in points or not np.isfinite(points[code]) for code in codes):
        raise BenchError("a decision point of the trim is missing")
    if not np.isfinite(lock_offset_ps):
        raise BenchError("balance offset is missing")
    up = points[top] - points[middle]
    down = points[middle] - points[0]
    if up <= 0 or down <= 0:
        raise BenchError("sampler trim does not move the decision point up with the code")
    offset = lock_offset_ps - points[middle]
    reach = up if offset >= 0 else down
    margin = (reach / max(abs(offset), OFFSET_FLOOR_PS) - TRIM_SPARE) * 100
    steps = [abs(points[2 ** bit] - points[2 ** bit - 1]) for bit in range(bits)]
    return {"trim_offset_ps": offset, "trim_reach_up_ps": up, "trim_reach_down_ps": down,
            "trim_margin_pct": margin, "trim_step_ps": max(steps)}


def plan(trim, sampled):
    """Parts that the rows reading this run need, and a line that says what is left out and why."""
    if trim:
        return {"servo", "sampler"}, ("oscillator gain, current sweep, enable and charge slope, "
                                      "because the trim rows read only the balance offset and the sampler")
    if sampled:
        return {"vco", "servo", "sampler"}, ("current sweep, enable and charge slope, because the rows "
                                             "at a mismatch sample read only the spur and the trim margin")
    return {"vco", "dc", "enable", "servo", "slope"}, ("sampler trim, because the trim bench measures "
                                                       "it at both temperature ends of each corner")


def main():
    parser = argparse.ArgumentParser(description="pump bench")
    parser.add_argument("--trim", action="store_true", help="only the balance offset and the sampler trim")
    args = parser.parse_args()

    place = setting()
    bits = sampler_bits(place.includes[1:])
    seed = os.environ.get("SIGNOFF_SEED", "")
    parts, left_out = plan(args.trim, bool(seed))
    sample = f", mismatch seed {seed}" if seed else ""
    print(f"{'trim' if args.trim else 'pump'} bench at {place.corner}, {place.vdd} V, {place.temp:g} C{sample}, "
          f"sampler trim of {bits} bits", flush=True)
    print(f"left out: {left_out}", flush=True)
    lines = []

    # Measure the oscillator, the pump currents and the start from enable
    if "vco" in parts:
        kvco = oscillator_gain(place)
        lines.append(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    if "dc" in parts:
        sweep = trim_sweep(place)
        currents = current_summary(*sweep["sweep"], place.vdd)
        lines += [f"icp_ua = {currents['icp_ua']:.2f}",
                  f"icp_up_ua = {currents['icp_up_ua']:.2f}",
                  f"icp_dn_ua = {currents['icp_dn_ua']:.2f}",
                  f"icp_min_ua = {min(sweep['up_a'][0], sweep['down_a'][0]) * 1e6:.2f}",
                  f"icp_max_ua = {max(sweep['up_a'][-1], sweep['down_a'][-1]) * 1e6:.2f}",
                  f"mismatch_pct = {currents['mismatch_pct']:.2f}",
                  f"worst mismatch at {currents['mismatch_at_v']:.2f} V",
                  f"leak_na = {currents['leak_na']:.3f}",
                  f"sense_code = {sweep['threshold_code']}"]
    if "enable" in parts:
        lines.append(f"enable_ns = {enable_time(place) * 1e9:.2f}")

    # Servo the pump to zero net charge
    lock_ps, run = servo(place, bits)
    if "vco" in parts:
        ripple, reset = lock_ripple(place, run)
        lines.append(f"reset_ps = {reset * 1e12:.1f}")
    lines.append(f"lock_offset_ps = {lock_ps:.2f}")

    # Find the sampler trim reach at the same sample
    if "sampler" in parts:
        trim = trim_figures(sampler_trim(place, bits), bits, lock_ps)
        lines += [f"trim_offset_ps = {trim['trim_offset_ps']:.2f}",
                  f"trim_reach_up_ps = {trim['trim_reach_up_ps']:.2f}",
                  f"trim_reach_down_ps = {trim['trim_reach_down_ps']:.2f}",
                  f"trim_margin_pct = {trim['trim_margin_pct']:.1f}",
                  f"trim_step_ps = {trim['trim_step_ps']:.2f}"]

    # Take the ripple and the charge slope around the balance
    if "vco" in parts:
        lines.append(f"ripple_mv = {ripple * 1e3:.4f}")
    if "slope" in parts:
        lines.append(f"small_gain_pct = {charge_slope(place, bits, lock_ps):.1f}")
    if "vco" in parts:
        lines.append(f"ref_spur_dbc = {spur_dbc(kvco, ripple):.1f}")

    # Report the figures
    for line in lines:
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
