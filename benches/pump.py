"""Pump bench"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
KIT = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
CELLS = ["pfd", "cp", "lpf", "vco", "vco_wires", "coil"]

F_REF = 100e6
PERIOD = 1 / F_REF
EDGE = 50e-12
HIGH_TIME = 4.9e-9
TRIM = 5
# preset band of the loop runs
BAND = 15
VTUNE_LOW = 0.85
VTUNE_HIGH = 0.95
VCO_FROM = 25
VCO_STOP = 50
VCO_PERIODS = 50
SMALL_PS = 10
LARGE_PS = 100
WARM_CYCLES = 3
RIPPLE_CYCLES = 6
SERVO_PASSES = 6
MAX_STEPS = [20e-12, 17e-12, 13e-12]
LOCK_TOLERANCE_FC = 0.1

DRIVER = """\
.subckt pump_driver in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pump_driver
"""


class BenchError(Exception):
    pass


def setting():
    """Run folder, supply and includes from sign-off, or the kit at tt for a run by hand."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "pump"))
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    if "SIGNOFF_HEADER" in os.environ:
        includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    else:
        header = folder / "header.spice"
        header.write_text(f".lib {KIT} tt\n.temp 27\n.param vdd={vdd}\n")
        includes = [str(header), *(str(ROOT / "cells" / f"{cell}.spice") for cell in CELLS)]

    # Load the oscillator with the divider from the cell folder when sign-off does not list it
    netlist = "".join(Path(path).read_text() for path in includes[1:])
    if ".subckt div2 " not in netlist.lower():
        includes.append(str(ROOT / "cells" / "div2.spice"))
    return folder, vdd, includes


def level(vdd, bit):
    return f"{vdd}" if bit else "0"


def header_lines(title, includes):
    return [title, *(f".include {path}" for path in includes), DRIVER, ".option method=trap"]


def simulate(folder, name, lines):
    """Run one deck in the run folder and return its log."""
    deck = folder / f"{name}.spice"
    deck.write_text("\n".join(lines) + "\n.end\n")
    print(f"running {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or "simulation(s) aborted" in log or "failed!" in log:
        raise BenchError(f"{name} failed, see {folder / name}.log")
    return log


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


# Oscillator gain

def vco_deck(vdd, includes):
    band = [level(vdd, BAND >> bit & 1) for bit in range(5)]
    return [
        *header_lines("pump bench oscillator gain", includes),
        f"vdd vdd 0 {{vdd}}",
        "",
        "* bias inputs, about 20 uA each",
        "rvco vdd ibv 56k",
        "rdiv vdd ibd 56k",
        "",
        "* controls",
        *(f"vb{bit} b{bit} 0 {value}" for bit, value in enumerate(band)),
        "ven en 0 {vdd}",
        "vfast fast 0 0",
        f"vtune vtune 0 {VTUNE_LOW}",
        "",
        "* oscillator, tank wiring, coil and divider load",
        "xvco outp outn vtune b0 b1 b2 b3 b4 ibv en fast vdd 0 vco",
        "xwires outp outn 0 vco_wires",
        "xcoil outp outn 0 coil",
        "xdiv outp outn ip in qp qn ibd vdd 0 div2",
        "cip ip 0 20f",
        "cin in 0 20f",
        "",
        "* Start from the biased operating point with a small kick on the tank. The coil",
        "* is a short in the operating point, and a kick of some 100 mV drives amperes",
        "* through it and stalls the run.",
        f".ic v(outp)={vdd / 2 + 0.01:.3f} v(outn)={vdd / 2 - 0.01:.3f}",
        ".control",
        "set num_threads=1",
        *(line for value in (VTUNE_LOW, VTUNE_HIGH) for line in (
            f"alter vtune dc={value}",
            f"tran 8p {VCO_STOP}n {VCO_FROM}n 8p",
            "let tank = v(outp) - v(outn)",
            f"meas tran start when tank=0 rise=1 from={VCO_FROM}n",
            f"meas tran stop when tank=0 rise={VCO_PERIODS + 1} from={VCO_FROM}n",
            f"echo \"vco_hz = {value} $&start $&stop\"",
            "destroy all",
        )),
        ".endc",
    ]


def vco_frequency(log, vtune):
    """Frequency over VCO_PERIODS periods, from the echo line of one tune voltage."""
    for line in log.splitlines():
        fields = line.split()
        if line.startswith("vco_hz = ") and float(fields[2]) == vtune:
            start, stop = float(fields[3]), float(fields[4])
            if VCO_FROM * 1e-9 < start < stop:
                return VCO_PERIODS / (stop - start)
    raise BenchError(f"oscillator frequency at {vtune} V not measured")


def oscillator_gain(folder, vdd, includes):
    """Measure the oscillator gain in Hz/V at the tune input."""
    log = simulate(folder, "vco", vco_deck(vdd, includes))
    low = vco_frequency(log, VTUNE_LOW)
    high = vco_frequency(log, VTUNE_HIGH)
    print(f"vco at {VTUNE_LOW} V: {low / 1e9:.4f} GHz, at {VTUNE_HIGH} V: {high / 1e9:.4f} GHz", flush=True)
    return abs(high - low) / (VTUNE_HIGH - VTUNE_LOW)


# Pump currents

def dc_deck(vdd, includes):
    trim = [level(vdd, TRIM >> bit & 1) for bit in range(4)]
    sweep = "dc vout 0.35 1.45 0.01"
    return [
        *header_lines("pump bench currents", includes),
        f"vdd vdd 0 {{vdd}}",
        "rib vdd ib 56k",
        "",
        "* switch drivers, static levels",
        "vup upin 0 0",
        "vdn dnin 0 0",
        "xu1 upin upbx vdd 0 pump_driver",
        "xu2 upbx upx vdd 0 pump_driver",
        "xd1 dnin dnbx vdd 0 pump_driver",
        "xd2 dnbx dnx vdd 0 pump_driver",
        "",
        "* pump with its output held",
        *(f"vt{bit} t{bit} 0 {value}" for bit, value in enumerate(trim)),
        "ven en 0 {vdd}",
        "vpre preset 0 0",
        "vout out 0 0.9",
        "xcp upx upbx dnx dnbx out ib en preset t0 t1 t2 t3 vdd 0 cp",
        "",
        ".control",
        "set num_threads=1",
        f"alter vup dc={vdd}",
        sweep,
        "let iup = i(vout)",
        "alter vup dc=0",
        f"alter vdn dc={vdd}",
        sweep,
        "let idn = -i(vout)",
        "alter vdn dc=0",
        sweep,
        "let ileak = i(vout)",
        "wrdata currents.txt dc1.iup dc2.idn dc3.ileak",
        ".endc",
    ]


def pump_currents(folder, vdd, includes):
    simulate(folder, "currents", dc_deck(vdd, includes))
    out, up, down, leak = read_table(folder / "currents.txt", 3)
    return current_summary(out, up, down, leak, vdd)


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


def lock_deck(vdd, includes, offsets, max_step):
    trim = [level(vdd, TRIM >> bit & 1) for bit in range(4)]
    band = [level(vdd, BAND >> bit & 1) for bit in range(5)]
    ref, fb = edge_times(offsets)
    stop = ref[-1] + PERIOD - 1e-9
    return [
        *header_lines("pump bench locked pump", includes),
        f"vdd vdd 0 {{vdd}}",
        "rib vdd ib 56k",
        "rvco vdd ibv 56k",
        "",
        "* reference and feedback, inverted twice",
        f"vref refin 0 pwl({clock_pwl(vdd, ref)})",
        f"vfb fbin 0 pwl({clock_pwl(vdd, fb)})",
        "xr1 refin refb vdd 0 pump_driver",
        "xr2 refb ref vdd 0 pump_driver",
        "xf1 fbin fbb vdd 0 pump_driver",
        "xf2 fbb fb vdd 0 pump_driver",
        "",
        "* detector, pump and filter",
        "xpfd ref fb up upb dn dnb vdd 0 pfd",
        *(f"vt{bit} t{bit} 0 {value}" for bit, value in enumerate(trim)),
        "ven en 0 {vdd}",
        "vpre preset 0 0",
        "xcp up upb dn dnb out ib en preset t0 t1 t2 t3 vdd 0 cp",
        "vsense out vtune 0",
        "xlpf vtune 0 lpf",
        "",
        "* lock detector inputs",
        "cupl up 0 5f",
        "cdnl dn 0 5f",
        "",
        "* Hold the oscillator off, so that the run needs no 2.4 GHz steps. Its tune input",
        "* still loads vtune.",
        *(f"vb{bit} b{bit} 0 {value}" for bit, value in enumerate(band)),
        "xvco outp outn vtune b0 b1 b2 b3 b4 ibv 0 0 vdd 0 vco",
        "xwires outp outn 0 vco_wires",
        "xcoil outp outn 0 coil",
        "",
        "* Tighten reltol, because a 10 ps step moves only about 0.5 fC and the default",
        "* tolerance shifts each cycle's charge by up to 0.1 fC.",
        ".option reltol=1e-5",
        f".ic v(vtune)={vdd / 2} v(xlpf.rb)={vdd / 2}",
        ".control",
        "set num_threads=1",
        f"tran 50p {stop:.6e} 0 {max_step:.3e}",
        "wrdata lock.txt i(vsense) v(vtune) v(up) v(dn)",
        ".endc",
    ]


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


def run_lock(folder, vdd, includes, name, offsets):
    """One run of the locked pump. The maximum step is varied only when ngspice stalls on a
    clock breakpoint, which it did at ss with a 20 ps step."""
    for max_step in MAX_STEPS:
        try:
            simulate(folder, name, lock_deck(vdd, includes, offsets, max_step))
            break
        except BenchError:
            if "Timestep too small" not in (folder / f"{name}.log").read_text():
                raise
            print(f"{name} stalled at a {max_step * 1e12:.0f} ps step, trying a smaller one", flush=True)
    else:
        raise BenchError(f"{name} stalled at every step size")
    time, current, vtune, up, down = read_table(folder / "lock.txt", 4)
    (folder / "lock.txt").rename(folder / f"{name}.txt")
    if abs(vtune[0] - vdd / 2) > 0.01:
        raise BenchError(f"{name} started with vtune at {vtune[0]:.3f} V")
    ref, _ = edge_times(offsets)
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


def locked_pump(folder, vdd, includes):
    """Servo the feedback offset to zero net charge, then probe the ripple and the slope."""
    probe = [-LARGE_PS, -SMALL_PS, 0, SMALL_PS, 2 * SMALL_PS, 3 * SMALL_PS, 4 * SMALL_PS, LARGE_PS]
    offsets = [0.0] * WARM_CYCLES
    for value in probe:
        offsets += [value * 1e-12] * 2
    *_, charges = run_lock(folder, vdd, includes, "servo", offsets)
    probed = charges[WARM_CYCLES + 1::2]
    for value, charge in zip(probe, probed):
        print(f"offset {value:+5.0f} ps: charge {charge * 1e15:+8.3f} fC", flush=True)

    low, high = balance_bracket(probe, probed)
    lock_ps = interpolate(low, high)

    # Regula falsi on the locked runs, with the Illinois halving to avoid a stuck end
    side = 0
    for _ in range(SERVO_PASSES):
        print(f"locked run at {lock_ps:+.3f} ps", flush=True)
        offsets = [lock_ps * 1e-12] * (WARM_CYCLES + RIPPLE_CYCLES)
        ref, time, current, vtune, up, down, charges = run_lock(folder, vdd, includes, "locked", offsets)
        residual = charges[WARM_CYCLES:].mean()
        print(f"residual charge {residual * 1e15:+.4f} fC a cycle", flush=True)
        if abs(residual) < LOCK_TOLERANCE_FC * 1e-15:
            break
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
    else:
        raise BenchError("servo did not reach zero net charge")

    start = ref[WARM_CYCLES] - 2e-9
    amplitude = ripple_amplitude(time, vtune, start, RIPPLE_CYCLES)
    stop = start + RIPPLE_CYCLES * PERIOD
    reset = min(pulse_widths(time, up, vdd, start, stop).mean(), pulse_widths(time, down, vdd, start, stop).mean())

    # Charge slope around the balance
    steps = [-LARGE_PS, -SMALL_PS, SMALL_PS, LARGE_PS]
    offsets = [lock_ps * 1e-12] * WARM_CYCLES
    for value in steps:
        offsets += [(lock_ps + value) * 1e-12] * 2
    *_, charges = run_lock(folder, vdd, includes, "slope", offsets)
    slope_small, slope_large, gain = small_gain(charges[WARM_CYCLES + 1::2])
    print(f"slope {slope_small * 1e18:.1f} uA over +-{SMALL_PS} ps, {slope_large * 1e18:.1f} uA over +-{LARGE_PS} ps",
          flush=True)

    return {
        "lock_offset_ps": lock_ps,
        "ripple_mv": amplitude * 1e3,
        "small_gain_pct": gain,
        "reset_ps": reset * 1e12,
    }


def main():
    folder, vdd, includes = setting()
    os.chdir(folder)

    # Measure the oscillator, the pump currents and the locked pump
    kvco = oscillator_gain(folder, vdd, includes)
    currents = pump_currents(folder, vdd, includes)
    locked = locked_pump(folder, vdd, includes)

    spur = spur_dbc(kvco, locked["ripple_mv"] * 1e-3)

    # Report the figures
    print(f"kvco_mhz_v = {kvco / 1e6:.2f}")
    print(f"icp_ua = {currents['icp_ua']:.2f}")
    print(f"icp_up_ua = {currents['icp_up_ua']:.2f}")
    print(f"icp_dn_ua = {currents['icp_dn_ua']:.2f}")
    print(f"mismatch_pct = {currents['mismatch_pct']:.2f}")
    print(f"worst mismatch at {currents['mismatch_at_v']:.2f} V")
    print(f"leak_na = {currents['leak_na']:.3f}")
    print(f"reset_ps = {locked['reset_ps']:.1f}")
    print(f"lock_offset_ps = {locked['lock_offset_ps']:.2f}")
    print(f"ripple_mv = {locked['ripple_mv']:.4f}")
    print(f"small_gain_pct = {locked['small_gain_pct']:.1f}")
    print(f"ref_spur_dbc = {spur:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"pump bench failed: {error}", file=sys.stderr)
        sys.exit(1)
