"""Loop bench: settling run and transistor run"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KIT = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
LEAF_CELLS = ["bias", "vco", "vco_wires", "coil", "div2", "cml2cmos", "div23", "dtc", "bbpd", "pfd", "cp", "lpf", "lockdet"]

# Preset band at each corner: band_2425 of the osc bench (tt between its -40 and 125 C bands)
BANDS = {"tt": 12, "ss": 8, "ff": 17}

FRAC = 0x9000
G_PRESET = 5645
LMS_MU = 4
PUMP_TRIM = 5
REFERENCE_HZ = 100e6
FIT_VOLTS = (0.8, 1.0)
FIT_NS = 45.0
CLOSE_NS = 40.0
FIRST_ERROR_PS = 300.0
TRANSISTOR_ERROR_PS = 150.0
TRANSISTOR_CLOSE_NS = 100.0
SETTLE_US = 2.0
TRANSISTOR_CYCLES = 10
LOCK_CYCLES = 64
SETTLED_PS = 20.0
CORRECTION_PS = 30.0
RUN_MINUTES = 20
TRANSISTOR_WAVES = ["ref", "fb", "div", "clk", "vtune", "supply"]

DRIVER = """\
.subckt loop_driver in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends loop_driver"""

CODES = ["d7", "d6", "d5", "d4", "d3", "d2", "d1", "d0", "o3", "o2", "o1", "o0", "byp"]


def setting():
    """Run folder, corner, supply and the files that sign-off hands over, or the kit at tt for a run by hand."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "loop"))
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    if "SIGNOFF_HEADER" in os.environ:
        return folder, corner, vdd, [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    header = folder / "header.spice"
    header.write_text(f".lib {KIT} tt\n.temp 27\n.param vdd={vdd}\n")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    os.environ["SPICE_USERINIT_DIR"] = str(folder)
    return folder, corner, vdd, [str(header), *(str(ROOT / "cells" / f"{cell}.spice") for cell in LEAF_CELLS)]


def levels(value, count, vdd):
    return [f"{vdd}" if value >> bit & 1 else "0" for bit in range(count)]


def common(vdd, includes, title):
    return [title, *(f".include {path}" for path in includes), f".include {ROOT}/cells/mmd.spice",
            f".include {ROOT}/cells/meitune.spice", DRIVER, f"vdd vdd 0 {vdd}", f"ven en 0 {vdd}", "vlow low 0 0"]


def driven(net, vdd):
    """A logic output through a bridge and a driver pair."""
    return [f"x{net}1 {net}_a {net}_b vdd 0 loop_driver", f"x{net}2 {net}_b {net} vdd 0 loop_driver"]


def reference(vdd, first_ns):
    return [f"vrefsrc refsrc 0 pulse(0 {vdd} {first_ns % 10:.4f}n 50p 50p 4.95n 10n)",
            "xref1 refsrc refb vdd 0 loop_driver", "xref2 refb ref vdd 0 loop_driver",
            f"vclose closesrc 0 pwl(0 0 {first_ns - 1:.4f}n 0 {first_ns - 0.95:.4f}n {vdd})",
            "xclose1 closesrc closeb vdd 0 loop_driver", "xclose2 closeb close vdd 0 loop_driver"]


def bridges(vdd, inputs, outputs, program, digital=()):
    """The logic in Icarus, with its reset pulsed at the start. Digital inputs come first."""
    logic_in = [*digital, *(net + "_d" for net in inputs)]
    return [f"vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 15n 0 15.1n {vdd})",
            f".model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-12 fall_delay=1e-12",
            f".model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p",
            f".model logic d_cosim simulation=\"ivlng\" sim_args=[\"{program}\"] delay=300p",
            f"ain [{' '.join(inputs)}] [{' '.join(net + '_d' for net in inputs)}] to_logic",
            f"alogic [{' '.join(logic_in)}] [{' '.join(net + '_d' for net in outputs)}] logic",
            f"aout [{' '.join(net + '_d' for net in outputs)}] [{' '.join(net + '_a' for net in outputs)}] from_logic",
            *(line for net in outputs for line in driven(net, vdd))]


def control(vectors, stop_ns, step_ps):
    return [".control", "set num_threads=1", "set wr_singlescale", f"save {' '.join(vectors)}",
            f"tran {step_ps}p {stop_ns}n", f"wrdata waves.txt {' '.join(vectors)}", "quit", ".endc", ".end"]


def fit_deck(vdd, includes, band):
    """Oscillator and dividers on transistors, at two tune voltages, modulus 12."""
    low, high = FIT_VOLTS
    lines = common(vdd, includes, "meitune loop fit: oscillator and dividers")
    lines += [*(f"vb{bit} b{bit} 0 {level}" for bit, level in enumerate(levels(band, 5, vdd))),
              f"vtune vtune 0 pwl(0 {low} {FIT_NS}n {low} {FIT_NS + 0.1}n {high})",
              "xbias en ib_vco ib_cp ib_div ib_buf vdd 0 bias",
              "xvco outp outn vtune b0 b1 b2 b3 b4 ib_vco en low vdd 0 vco",
              "xwires outp outn 0 vco_wires", "xcoil outp outn 0 coil",
              "xdiv2 outp outn ip in qp qn ib_div vdd 0 div2", "cqp qp 0 2f", "cqn qn 0 2f",
              "xbuf ip in clk clk_out vdd 0 cml2cmos", "cload clk_out 0 100f",
              f"vp0 p0 0 0", "vp1 p1 0 0", f"vp2 p2 0 {vdd}",
              "xmmd clk p0 p1 p2 div vdd 0 mmd", "cdiv div 0 25f",
              "xbufload ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
              "xcpload ib_cp ib_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
              f".nodeset v(outp)={vdd * 0.56:.3f} v(outn)={vdd * 0.52:.3f}"]
    return "\n".join(lines + control(["v(clk)", "v(div)"], 2 * FIT_NS, 5)) + "\n"


def fit(folder, vdd):
    """Output frequency at the two tune voltages, and the delay from clk to div."""
    time, waves = measure.read_columns(folder / "waves.txt", ["clk", "div"])
    clock = measure.crossings(time, waves["clk"], vdd / 2)
    divided = measure.crossings(time, waves["div"], vdd / 2)
    frequencies = []
    for start in (FIT_NS * 0.5, FIT_NS * 1.5):
        edges = clock[(clock > start * 1e-9) & (clock < (start + FIT_NS * 0.5) * 1e-9)]
        if edges.size < 10:
            raise measure.MeasureError(f"the fit run has {edges.size} clk edges from {start:g} ns")
        frequencies.append((edges.size - 1) / (edges[-1] - edges[0]))
    late = divided[divided > FIT_NS * 0.5e-9]
    if late.size < 2:
        raise measure.MeasureError("the fit run has no div edges")
    ends = clock[np.searchsorted(clock, late) - 1]
    delay_ps = float(np.median(late - ends)) * 1e12
    slope = (frequencies[1] - frequencies[0]) / (FIT_VOLTS[1] - FIT_VOLTS[0])
    if slope <= 0:
        raise measure.MeasureError(f"the oscillator gain is {slope:g} Hz/V")
    return frequencies[0], slope, delay_ps


def settle_deck(vdd, includes, fitted, first_ns, stop_ns, vtune, vectors):
    """Behavioural oscillator and dividers, every other block on transistors."""
    f0, slope, _ = fitted
    lowest = f0 - slope * FIT_VOLTS[0]
    lines = common(vdd, includes, "meitune loop settling run")
    lines += reference(vdd, first_ns)
    lines += [*(f"vt{bit} t{bit} 0 {level}" for bit, level in enumerate(levels(PUMP_TRIM, 4, vdd))),
              "* oscillator and divide by two, fitted",
              "avco vtf clk oscillator",
              f".model oscillator d_osc cntl_array=[0 {vdd}] freq_array=[{lowest:.9g} {lowest + slope * vdd:.9g}]",
              "+ duty_cycle=0.5 init_phase=0 rise_delay=1e-13 fall_delay=1e-13",
              "* tune input of the vco: its filter resistor, and 2.35 pF for the varactor gates (pump bench, tt)",
              "xrtune vtune vtf 0 sky130_fd_pr__res_high_po w=2 l=4.92",
              "xctune vtf 0 sky130_fd_pr__cap_mim_m3_1 w=34.3 l=34.3",
              "* transistor blocks",
              "xbias en ib_vco ib_cp ib_div ib_buf vdd 0 bias",
              "xdtc div fb d0 d1 d2 d3 d4 d5 d6 d7 byp vdd 0 dtc", "cdiv div 0 5f", "cfb fb 0 10f",
              "xbbpd ref fb o0 o1 o2 o3 q vdd 0 bbpd",
              "xpfd ref fb up upb dn dnb vdd 0 pfd",
              "xcp up upb dn dnb vtune ib_cp close low t0 t1 t2 t3 vdd 0 cp",
              "xlpf vtune 0 lpf", "cvtune vtune 0 10f",
              "xlockdet ref fb up dn lock vdd 0 lockdet",
              "xvcoload ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5",
              "xdivload ib_div ib_div 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5",
              "xbufload ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5",
              f".ic v(vtune)={vtune:.5f} v(vtf)={vtune:.5f}"]
    lines += bridges(vdd, ["fb", "q", "rst"], ["div", *CODES], "settle_cosim.vvp", digital=["clk"])
    return "\n".join(lines + control(vectors, stop_ns, 20)) + "\n"


def transistor_deck(vdd, includes, band, first_ns, stop_ns, vtune, vectors):
    """The whole analog top on transistors, with the logic in Icarus."""
    lines = common(vdd, includes, "meitune loop transistor run")
    lines += reference(vdd, first_ns)
    lines += [*(f"vb{bit} b{bit} 0 {level}" for bit, level in enumerate(levels(band, 5, vdd))),
              *(f"vt{bit} t{bit} 0 {level}" for bit, level in enumerate(levels(PUMP_TRIM, 4, vdd))),
              "xdut ref clk_out fb q lock vtune ib_buf en en low close low b0 b1 b2 b3 b4 t0 t1 t2 t3",
              "+ p0 p1 p2 d0 d1 d2 d3 d4 d5 d6 d7 byp o0 o1 o2 o3 vdd 0 meitune",
              "cload clk_out 0 100f",
              "xbufload ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5",
              # Kick the tank by only 60 mV about its common mode, since a larger forced swing keeps the
              # operating point from converging. The kick fixes the start phase, so the probes and the
              # closed run agree.
              f".ic v(vtune)={vtune:.5f} v(xdut.outp)={vdd * 0.557:.3f} v(xdut.outn)={vdd * 0.523:.3f}"]
    lines += bridges(vdd, ["fb", "q", "rst"], ["p2", "p1", "p0", *CODES], "loop_cosim.vvp")
    return "\n".join(lines + control(vectors, stop_ns, 5)) + "\n"


def compile_logic(folder, top, sources, parameters):
    command = ["iverilog", "-g2012", "-s", top, "-o", str(folder / f"{top}.vvp"),
               *(f"-P{top}.{name}={value}" for name, value in parameters.items()), *map(str, sources)]
    subprocess.run(command, check=True)


def simulate(folder, name, text, stop_ns, program=None):
    """Run one deck in a folder of its own; a failed or cut-short run stops the bench."""
    place = folder / name
    place.mkdir(exist_ok=True)
    (place / "run.spice").write_text(text)
    if program:
        link = place / program.name
        link.unlink(missing_ok=True)
        link.symlink_to(program)
    # Bound each run, because ngspice can spend an hour in its transient operating point when every
    # stepping method fails, and a run that long can't serve the bench anyway
    with open(place / "run.log", "w") as log:
        try:
            done = subprocess.run(["ngspice", "-b", "run.spice"], cwd=place, stdout=log, stderr=subprocess.STDOUT,
                                  timeout=RUN_MINUTES * 60)
        except subprocess.TimeoutExpired:
            sys.exit(f"loop: the {name} run had not finished after {RUN_MINUTES} minutes; see {place / 'run.log'}")
    text = (place / "run.log").read_text(errors="replace")
    if done.returncode != 0 or not (place / "waves.txt").exists() or re.search(r"(?m)^Error|aborted", text):
        sys.exit(f"loop: ngspice failed in the {name} run (exit {done.returncode}); see {place / 'run.log'}")
    last = np.loadtxt(place / "waves.txt", ndmin=2)[-1, 0]
    if last < stop_ns * 0.999e-9:
        sys.exit(f"loop: the {name} run stopped at {last * 1e9:.4g} ns of {stop_ns:.4g} ns; see {place / 'run.log'}")
    return place


def first_reference(folder, vdd, error_ps, close_ns):
    """Start of the reference pulse that puts its edge error_ps ahead of the first feedback edge after close_ns.

    The probe's reference pulses start at 0, so its first crossing gives the driver delay."""
    time, waves = measure.read_columns(folder / "waves.txt", ["ref", "fb"])
    driver = measure.crossings(time, waves["ref"], vdd / 2)[0]
    feedback = measure.crossings(time, waves["fb"], vdd / 2)
    after = feedback[feedback > close_ns * 1e-9]
    if after.size < 2 or driver > 1e-9:
        raise measure.MeasureError(f"the probe in {folder.name} has {after.size} feedback edges after {close_ns} ns and a reference delay of {driver * 1e12:.4g} ps")
    return (after[0] - driver) * 1e9 - error_ps * 1e-3


def read_codes(path):
    """Logged time (s), modulus, gain word and output-cycle count at each feedback edge.

    Lines logged before reset, with unknown codes, are passed over; any other line that is not seven
    whole numbers fails."""
    rows = []
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        if len(words) == 7 and all(word.isdigit() for word in words):
            rows.append([int(word) for word in words])
        elif not (len(words) == 7 and words[0].isdigit() and any(set(word) <= set("xz") for word in words[1:])):
            raise measure.MeasureError(f"{path}: unreadable line {line!r}")
    if len(rows) < 2:
        raise measure.MeasureError(f"{path}: fewer than two logged edges")
    table = np.array(rows)
    return table[:, 0] * 1e-12, 8 + table[:, 1], table[:, 4], table[:, 6]


def judge_settling(folder, vdd, close_ns):
    """Lock, settling and the final tune voltage of the settling run."""
    time, waves = measure.read_columns(folder / "waves.txt", ["ref", "fb", "vtune", "lock"])
    edges = measure.crossings(time, waves["ref"], vdd / 2)
    edges = edges[edges > close_ns * 1e-9]
    feedback = measure.crossings(time, waves["fb"], vdd / 2)
    errors = measure.phase_errors(edges, feedback)
    window = np.interp(edges + 5e-9, time, waves["lock"]) < vdd / 2

    # Check the count over each 64-cycle span from the logged output cycles
    logged, _, gain, counts = read_codes(folder / "codes.txt")
    ratio = 11 + FRAC / 2**15
    spans = np.abs(counts[LOCK_CYCLES:] - counts[:-LOCK_CYCLES] - LOCK_CYCLES * ratio) < 1.0
    count_ok = np.zeros(edges.size, bool)
    for when, right in zip(logged[LOCK_CYCLES:], spans):
        index = int(np.argmin(np.abs(edges - when)))
        if abs(edges[index] - when) < 5e-9:
            count_ok[index] = right
    inside = window & np.isfinite(errors) & count_ok
    lock_index = measure.first_lock(inside, LOCK_CYCLES)
    held = lock_index is not None and bool(np.all(np.isfinite(errors[lock_index:]) & window[lock_index:]))

    # Settle on the 64-cycle mean of the phase error
    kernel = np.ones(LOCK_CYCLES) / LOCK_CYCLES
    mean = np.convolve(np.nan_to_num(errors, nan=1.0), kernel, mode="valid") * 1e12
    settled = measure.settled_cycle(mean, SETTLED_PS, LOCK_CYCLES)
    vtune = float(np.mean(np.interp(edges[-LOCK_CYCLES:] + 5e-9, time, waves["vtune"])))
    with open(folder / "cycles.csv", "w") as table:
        table.write("time_s,phase_error_s,vtune_v,inside\n")
        for when, error, volts, flag in zip(edges, errors, np.interp(edges + 5e-9, time, waves["vtune"]), inside):
            table.write(f"{when:.6g},{error:.6g},{volts:.6g},{int(flag)}\n")
    return {
        "settle_first_error_ps": errors[0] * 1e12,
        "settle_lock_us": edges[lock_index] * 1e6 if lock_index is not None else None,
        "settle_settled_us": edges[settled + LOCK_CYCLES - 1] * 1e6 if settled is not None else None,
        "settle_final_error_ps": float(np.nanmax(np.abs(errors[-LOCK_CYCLES:]))) * 1e12,
        "settle_gain_word": int(gain[-1]),
        "settle_vtune_v": vtune,
        "settle_locked": int(held and settled is not None),
    }


def window_mean(time, values, starts, width=1e-9):
    """Mean of values over [start, start + width] for each start, on a fine grid."""
    grid = np.asarray(starts, float)[:, None] + np.linspace(0, width, 201)[None, :]
    return np.interp(grid, time, values).mean(axis=1)


def judge_transistors(folder, vdd, close_ns):
    """Count, correction sign and power of the transistor run."""
    time, waves = measure.read_columns(folder / "waves.txt", TRANSISTOR_WAVES)
    edges = measure.crossings(time, waves["ref"], vdd / 2)
    edges = edges[edges > close_ns * 1e-9 - 0.5e-9][:TRANSISTOR_CYCLES]
    feedback = measure.crossings(time, waves["fb"], vdd / 2)
    divided = measure.crossings(time, waves["div"], vdd / 2)
    clock = measure.crossings(time, waves["clk"], vdd / 2)
    errors = measure.phase_errors(edges, feedback)
    if edges.size < TRANSISTOR_CYCLES or not np.all(np.isfinite(errors)):
        raise measure.MeasureError(f"the transistor run has {edges.size} reference edges after closing, with a slip among them")

    # Compare each divider cycle's clk count with the modulus that the logic set for it. The logic
    # logs, at each feedback edge, the modulus of the divider cycle that this edge ends.
    logged, modulus, _, _ = read_codes(folder / "codes.txt")
    cycles = divided[(divided > edges[0] - 5e-9) & (divided < edges[-1])]
    wrong = 0
    for start, stop in zip(cycles[:-1], cycles[1:]):
        made = np.count_nonzero((clock > start) & (clock <= stop))
        after = np.flatnonzero(logged > stop)
        if after.size == 0:
            raise measure.MeasureError(f"no logged feedback edge after the divider edge at {stop * 1e9:.4g} ns")
        wrong += made != modulus[after[0]]

    # Correction: each cycle's pump charge must move vtune the way its phase error asks, and the error
    # must shrink. vtune carries a few mV of the tank's ripple, so it is averaged over five tank periods,
    # and it still relaxes from the tank's start, so the change over an equal quiet span before the
    # pulse is taken off.
    width = 5 / (2 * (11 + FRAC / 2**15) * REFERENCE_HZ)
    starts = np.minimum(edges, edges + errors) - 0.5e-9 - width
    ends = np.maximum(edges, edges + errors) + 1.5e-9
    earlier = window_mean(time, waves["vtune"], starts - (ends - starts), width)
    before = window_mean(time, waves["vtune"], starts, width)
    after = window_mean(time, waves["vtune"], ends, width)
    steps = (after - before) - (before - earlier)
    judged = np.abs(errors) >= CORRECTION_PS * 1e-12
    signs = bool(np.all(np.sign(steps)[judged] == np.sign(errors[judged])))
    right = int(np.count_nonzero(judged) >= 3 and signs and abs(errors[-1]) < abs(errors[0]))

    # Average the supply over whole reference cycles after the first two
    power = measure.mean_power(time, -waves["supply"], vdd, edges[2], edges[-1])
    return {
        "tran_first_error_ps": errors[0] * 1e12,
        "tran_worst_error_ps": float(np.max(np.abs(errors))) * 1e12,
        "tran_judged_cycles": int(np.count_nonzero(judged)),
        "tran_count_errors": wrong,
        "tran_correction_right": right,
        "power_mw": power * 1e3,
    }


def behavioural_blocks(text):
    """Behavioural elements in a transistor deck, other than the logic's bridges."""
    return re.findall(r"(?im)^\s*(a\w+\s.*\b(?:d_osc|oscillator)\b.*|b\w+\s.*|[eghf]\w*\s.*)$", text)


def main():
    parser = argparse.ArgumentParser(description="loop bench")
    parser.add_argument("--settle-us", type=float, default=SETTLE_US)
    args = parser.parse_args()
    folder, corner, vdd, includes = setting()
    band = BANDS[corner]
    print(f"loop: corner {corner}, {vdd} V, band {band}, FRAC 0x{FRAC:04X}, G {G_PRESET}", flush=True)
    ratio = 11 + FRAC / 2**15
    sources = [ROOT / "rtl" / "frac_acc.sv", ROOT / "rtl" / "dtc_lms.sv", ROOT / "rtl" / "loop_logic.sv"]
    parameters = {"FRAC": f"16'h{FRAC:04X}", "G_PRESET": f"14'd{G_PRESET}", "LMS_MU": f"3'd{LMS_MU}"}

    # Fit the oscillator and dividers on transistors
    print("loop: fit run of the oscillator and dividers", flush=True)
    fitted = fit(simulate(folder, "fit", fit_deck(vdd, includes, band), 2 * FIT_NS), vdd)
    f0, slope, delay_ps = fitted
    lock_volts = FIT_VOLTS[0] + (ratio * REFERENCE_HZ - f0) / slope
    print(f"fit_kout_mhz_v = {slope / 1e6:.4g}")
    print(f"fit_mmd_delay_ps = {delay_ps:.4g}")
    print(f"fit_vtune_v = {lock_volts:.4g}")

    # Settling run: probe the feedback edges, then close the loop 300 ps off
    compile_logic(folder, "settle_cosim", [*sources, ROOT / "benches" / "settle" / "mmd_model.sv", ROOT / "benches" / "settle" / "settle_cosim.sv"],
                  parameters | {"MMD_PS": f"{delay_ps:.1f}"})
    program = folder / "settle_cosim.vvp"
    print("loop: settling run, probe", flush=True)
    probe = simulate(folder, "settle_probe", settle_deck(vdd, includes, fitted, 1e6, CLOSE_NS + 20, lock_volts, ["v(ref)", "v(fb)"]),
                     CLOSE_NS + 20, program)
    close_ns = first_reference(probe, vdd, FIRST_ERROR_PS, CLOSE_NS)
    print(f"loop: settling run to {args.settle_us} us, first reference edge at {close_ns:.4f} ns", flush=True)
    settling = simulate(folder, "settle", settle_deck(vdd, includes, fitted, close_ns, args.settle_us * 1e3, lock_volts,
                                                        ["v(ref)", "v(fb)", "v(vtune)", "v(lock)"]),
                        args.settle_us * 1e3, program)
    settled = judge_settling(settling, vdd, close_ns)
    for name, value in settled.items():
        if value is not None:
            print(f"{name} = {value:.5g}")

    # Transistor run: probe, then close in lock with a small error once the tank's start has settled
    compile_logic(folder, "loop_cosim", [*sources, ROOT / "benches" / "loop_cosim.sv"], parameters)
    program = folder / "loop_cosim.vvp"
    vtune = settled["settle_vtune_v"]
    print("loop: transistor run, probe", flush=True)
    probe = simulate(folder, "tran_probe", transistor_deck(vdd, includes, band, 1e6, TRANSISTOR_CLOSE_NS + 20, vtune,
                                                           ["v(ref)", "v(fb)"]), TRANSISTOR_CLOSE_NS + 20, program)
    close_ns = first_reference(probe, vdd, TRANSISTOR_ERROR_PS, TRANSISTOR_CLOSE_NS)
    stop_ns = close_ns + TRANSISTOR_CYCLES * 10 + 2
    print(f"loop: transistor run to {stop_ns:.1f} ns, first reference edge at {close_ns:.4f} ns", flush=True)
    deck = transistor_deck(vdd, includes, band, close_ns, stop_ns, vtune,
                           ["v(ref)", "v(fb)", "v(xdut.div)", "v(xdut.clk)", "v(vtune)", "i(vdd)"])
    if extra := behavioural_blocks(deck):
        sys.exit(f"loop: the transistor run holds behavioural elements: {extra[:3]}")
    transistors = judge_transistors(simulate(folder, "tran", deck, stop_ns, program), vdd, close_ns)
    for name, value in transistors.items():
        print(f"{name} = {value:.5g}")

    # Lock needs both runs
    locked = settled["settle_locked"] and transistors["tran_count_errors"] == 0 and transistors["tran_correction_right"]
    print(f"locked = {int(bool(locked))}")


if __name__ == "__main__":
    main()
