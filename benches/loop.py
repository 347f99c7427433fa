"""Loop bench: block fits, then the model's figures or the settling run and transistor run"""

import argparse
import math
import re
import subprocess
import sys
import time as clock
import tomllib
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(ROOT))
import fit  # noqa: E402
import measure  # noqa: E402
import model.bench  # noqa: E402
import model.logic  # noqa: E402
import model.params  # noqa: E402
import model.step  # noqa: E402
import spice  # noqa: E402

LEAF_CELLS = ["bias", "sense", "vco", "vco_wires", "coil", "div2", "cml2cmos", "div23", "dtc", "bbpd", "pfd", "cp",
              "lpf", "lockdet"]
GAIN_RESET = ROOT / "rtl" / "dtc_gain_reset.svh"

# Loop settings; lms_mu is the reset value of CTRL
FRAC = 0x9000
LMS_MU = 7
REFERENCE_HZ = 100e6
PERIOD = 1 / REFERENCE_HZ
STEP_PS = 200.0
LOCK_CYCLES = 64
# The settle test takes the mean error over one period of the word's fractional pattern (8 cycles at
# FRAC 0x9000), which takes out the sawtooth that a gain preset off the corner's converter leaves, and
# needs it within SETTLED_PS / 2 of its last value for SETTLED_HOLD cycles
SETTLED_HOLD = 32
SETTLED_PS = 20.0
MOVE_MV = 0.5
CORRECTION_PS = 30.0

# Settling run: reference placed 300 ps ahead of the feedback, step once lock has held (at cycle 200 at
# the latest), and the run stops 60 cycles after it. In runs with 150 cycles after the step, the gap to the
# model peaked within 20 cycles at tt and ss and within 60 at ff, and never grew past that.
SETTLE_ANCHOR_NS = 40.0
SETTLE_LEAD_PS = 300.0
SETTLE_STEP_CYCLE = 200
SETTLE_AFTER_CYCLES = 60
SETTLE_MAX_STEP = 100e-12

# Transistor run: ten cycles in lock with the step at the second. The tank takes some 100 ns to start
# and the switch nodes of the bank bits that are off recover for about 150 ns more, so the tank starts
# from the state that a run of the oscillator alone reaches after 400 ns (loop_tank.spice), taken where
# the coil's current passes zero. The same run at the lock band and tune voltage, ahead of the settling
# run, puts the fitted curve through the tank's own frequency there.
# The anchor then waits only for the logic's reset (15 ns) and a few divider cycles. The step is the
# fit's, so that the trapezoidal rule, which slows a tank by about (w h)^2 / 12 (0.12 % at 8 ps and
# 2.4 GHz), slows the top about as much as the fitted curve.
TRAN_ANCHOR_NS = 60.0
TRAN_CYCLES = 10
TRAN_STEP_CYCLE = 1
TRAN_MAX_STEP = 8e-12
TRAN_WAVES = ["ref", "fb", "div", "clk", "vtune", "c1", "gate", "supply"]
# The MMD held at rest for the operating point that starts the transistor run, and the deck's own
# initial condition (vtune), which the rest state leaves to the deck
REST_MMD = BENCHES / "loop_rest_mmd.spice"
TRAN_OWN_IC = {"vtune"}
# Nodes of the tank run that the transistor run starts from. The varactor gates (vtf) ripple by some
# 40 mV over a cycle, so they too come from the tank run, which keeps their charge and so vtune's mean.
TANK_NODE = re.compile(r"^v\(((?:outp|outn|ip|in|qp|qn|clk|clk_out)|(?:xvco|xcoil|xdiv2|xbuf)\.[\w.]+)\)$")
TANK_COIL = "i(l.xcoil.l1)"
TANK_TOP = re.compile(r"^(?:clk_out|xdut\.(?:outp|outn|ip|in|qp|qn|clk)|xdut\.(?:xvco|xcoil|xdiv2|xbuf)\..+)$")
TANK_COIL_LIMIT = 0.1
TANK_STEADY = 0.01
# Open-loop stretch of the transistor run, from after the logic's reset to 2 ns ahead of the first
# reference edge, over which the top's own clk frequency is read against the fitted curve
TRAN_FREE_FROM = 20e-9

# The reference leaves the logic 300 ps late (the co-simulation's output delay), and its bridge and
# two drivers add about 120 ps more (settling run at tt), so the logic places it that much early
REFERENCE_DELAY_PS = 420.0
CLOSE_CYCLE = 2

# Routed logic delays, p after div and d, byp and o after fb, for each corner's Liberty. The slow
# Liberty is 1.60 V and 100 C, slower than ss at 1.71 V and 125 C, so ss runs with some margin to spare.
# The co-simulation's 300 ps output delay is part of each bridged delay, and the Verilog adds the rest.
# A routed delay below it is taken as 300 ps, and the bench says so. The bridge's ramp and the two
# drivers add about 120 ps more, which is left in, so the bridged outputs arrive a little late.
DELAYS = ROOT / "flow" / "delays.toml"
LIBERTY_CORNERS = {"tt": "typical", "ss": "slow", "ff": "fast"}
BRIDGE_PS = 300.0
DELAY_KEYS = ("p_ns", "d_ns")

# The transistor MMD loads p on m1, five clk periods after div and a few gate delays more. These are
# div to m1 less five periods of the 1.2 GHz clk (divider bench, div_to_m1_max_ns, schematic:
# 4.3945 at tt, 4.4550 at ss, 4.3568 at ff, the latest of eight cycles), and the behavioural MMD reads
# p that long after five periods of the loop's own clk.
MMD_LOAD_EXTRA_PS = {"tt": 227.8, "ss": 288.3, "ff": 190.1}
SETTLE_WAVES = ["ref", "fb", "vtune", "c1", "gate", "lock", "done"]


class BenchError(Exception):
    """A run or a table that can't give the figures."""


# Parameters of the corner

def search_band(params, temp_c, ratio, vdd):
    """Band that the search leaves at vdd/2, deciding from the MSB down on the 256-cycle count at modulus 8."""
    target = round(32 * ratio)
    band = 0
    for bit in (16, 8, 4, 2, 1):
        count = int(params.output_hz_at(band | bit, vdd / 2, temp_c) * 256 * PERIOD / 8)
        if count >= target:
            band |= bit
    return band


def oscillator_params(params, band, temp_c):
    """Deck parameters of the fitted tuning curve: knots, cubic coefficients and the straight ends."""
    tuning = params.tuning(band, temp_c)
    values = {f"k{index}": float(knot) for index, knot in enumerate(tuning.knots)}
    for index, row in enumerate(tuning.rows):
        values.update({f"{name}{index}": float(value) for name, value in zip("abcd", row)})
    values.update({"top": float(tuning.top), "slope": float(tuning.top_slope)})
    return values


def lock_tune(params, band, temp_c, target_hz):
    tuning = params.tuning(band, temp_c)
    volts = tuning.voltage(target_hz)
    if not tuning.knots[0] <= volts <= tuning.knots[-1]:
        raise BenchError(f"band {band} reaches {target_hz / 1e9:.4f} GHz only at {volts:.3f} V, outside the tune window")
    return volts


def read_delays(corner, path=DELAYS):
    """Routed logic delays (ns) at this corner, from the flow's table."""
    if corner not in LIBERTY_CORNERS:
        raise BenchError(f"no Liberty corner for {corner!r}, only for {', '.join(LIBERTY_CORNERS)}")
    try:
        table = tomllib.loads(Path(path).read_text())
    except OSError as error:
        raise BenchError(f"routed logic delays: {error}") from None
    except tomllib.TOMLDecodeError as error:
        raise BenchError(f"routed logic delays: {path} is not TOML ({error})") from None
    section = table.get(LIBERTY_CORNERS[corner])
    if not isinstance(section, dict):
        raise BenchError(f"routed logic delays: {path} has no [{LIBERTY_CORNERS[corner]}] table for {corner}")
    delays = {}
    for key in DELAY_KEYS:
        value = section.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 < value < 10:
            raise BenchError(f"routed logic delays: {key} of [{LIBERTY_CORNERS[corner]}] in {path} is {value!r}, "
                             "not a delay in ns")
        delays[key] = float(value)
    return delays


def mmd_read_ps(corner, clk_hz):
    """When the transistor MMD loads p after its own edge, at this corner and clk frequency."""
    if corner not in MMD_LOAD_EXTRA_PS:
        raise BenchError(f"no MMD load time for {corner!r}")
    return 5e12 / clk_hz + MMD_LOAD_EXTRA_PS[corner]


def logic_delays(delays, bridged):
    """Delays (ps) that the Verilog adds to p and to d, byp and o, with the bridge's share taken off
    the bridged ones."""
    added = {}
    for key, name in (("p_ns", "P_PS"), ("d_ns", "D_PS")):
        routed = delays[key] * 1e3
        if key in bridged and routed < BRIDGE_PS:
            print(f"loop: routed {key[0]} delay {routed:.0f} ps is below the {BRIDGE_PS:.0f} ps bridge and "
                  f"reaches the analog side {BRIDGE_PS - routed:.0f} ps late", flush=True)
        added[name] = max(routed - BRIDGE_PS, 0.0) if key in bridged else routed
    return added


def gain_reset(path=GAIN_RESET):
    """Reset value of DTC_GAIN from the generated header, read as the model's logic reads it."""
    try:
        return model.logic.gain_reset(path)
    except ValueError as error:
        raise BenchError(str(error)) from None


# Logic

def compile_logic(folder, top, parameters):
    """Icarus program of a bench top with loop_logic, its modules found in rtl/."""
    program = folder / f"{top}.vvp"
    sources = [ROOT / "rtl" / "loop_logic.sv", BENCHES / "settle" / "loop_divider.sv",
               BENCHES / "settle" / "loop_reference.sv",
               BENCHES / ("settle/settle_cosim.sv" if top == "settle_cosim" else "loop_cosim.sv")]
    command = ["iverilog", "-g2012", "-s", top, "-o", str(program), "-y", str(ROOT / "rtl"), "-Y", ".sv",
               "-I", str(ROOT / "rtl"), *(f"-P{top}.{name}={value}" for name, value in parameters.items()),
               *map(str, sources)]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError(f"iverilog failed for {top}:\n{done.stdout}{done.stderr}")
    return program


def read_codes(path):
    """Time (s), modulus, code, trim, gain word, q, output cycles, residue and late reads at each feedback edge.

    Lines logged before reset, with unknown codes, are passed over; any other line that is not nine
    whole numbers fails."""
    rows = []
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    for line in text.split("\n"):
        words = line.split()
        if not words:
            continue
        if len(words) == 9 and all(word.isdigit() for word in words):
            rows.append([int(word) for word in words])
        elif not (len(words) == 9 and words[0].isdigit() and any(set(word) <= set("xz") for word in words[1:])):
            raise measure.MeasureError(f"{path}: unreadable line {line!r}")
    if len(rows) < 2:
        raise measure.MeasureError(f"{path}: fewer than two logged edges")
    table = np.array(rows)
    names = ["time", "modulus", "code", "trim", "gain", "q", "cycles", "residue", "late"]
    codes = {name: table[:, index] for index, name in enumerate(names)}
    codes["time"] = codes["time"] * 1e-12
    codes["modulus"] = codes["modulus"] + 8
    return codes


def logged_at(codes, edges, name, window=5e-9):
    """The value of a logged column at the feedback edge nearest each reference edge, or -1 where none is near."""
    values = np.full(len(edges), -1, dtype=np.int64)
    for index, edge in enumerate(edges):
        nearest = int(np.argmin(np.abs(codes["time"] - edge)))
        if abs(codes["time"][nearest] - edge) < window:
            values[index] = codes[name][nearest]
    return values


# Measurements

def window_mean(time, values, starts, width=1e-9):
    """Mean of values over [start, start + width] for each start, on a fine grid."""
    grid = np.asarray(starts, float)[:, None] + np.linspace(0, width, 201)[None, :]
    return np.interp(grid, time, values).mean(axis=1)


def tune_moves(time, vtune, edges, errors, width):
    """Change of vtune across each cycle's pump pulse, less the change over an equal span before it."""
    starts = np.minimum(edges, edges + errors) - 0.5e-9 - width
    ends = np.maximum(edges, edges + errors) + 1.5e-9
    earlier = window_mean(time, vtune, starts - (ends - starts), width)
    before = window_mean(time, vtune, starts, width)
    after = window_mean(time, vtune, ends, width)
    return (after - before) - (before - earlier)


def first_move(moves, errors, least):
    """Cycle number, counted from 1, of the first vtune move of at least `least` in the direction the error asks."""
    right = (np.abs(moves) >= least) & (np.sign(moves) == np.sign(errors)) & (np.abs(errors) > 0)
    found = np.flatnonzero(right)
    return int(found[0]) + 1 if found.size else None


def judge_settling(folder, vdd, close_cycle, step_cycle):
    """Lock before the step, lock held to the end, and the per-cycle table of the settling run.

    Cycles count from the first reference edge after closing, so the step falls on cycle
    step_cycle - close_cycle."""
    time, waves = measure.read_columns(folder / "waves.txt", SETTLE_WAVES)
    edges = measure.crossings(time, waves["ref"], vdd / 2)[close_cycle:]
    edges = edges[edges < time[-1] - PERIOD / 2]
    feedback = measure.crossings(time, waves["fb"], vdd / 2)
    step_cycle -= close_cycle
    if edges.size < step_cycle + LOCK_CYCLES // 2:
        raise measure.MeasureError(f"the settling run has {edges.size} reference edges after closing, fewer than {step_cycle + LOCK_CYCLES // 2}")
    errors = measure.phase_errors(edges, feedback)
    outside = np.interp(edges + 5e-9, time, waves["lock"]) > vdd / 2
    tune = np.interp(edges - 1e-9, time, waves["vtune"])
    nodes = np.stack([np.interp(edges - 1e-9, time, waves[name]) for name in ("vtune", "c1", "gate")], axis=1)

    # Count the output cycles over each 64-cycle span
    codes = read_codes(folder / "codes.txt")
    cycles = logged_at(codes, edges + np.nan_to_num(errors), "cycles")
    ratio = 11 + FRAC / 2**15
    count_ok = np.zeros(edges.size, bool)
    for index in range(LOCK_CYCLES, edges.size):
        if cycles[index] >= 0 and cycles[index - LOCK_CYCLES] >= 0:
            count_ok[index] = abs(cycles[index] - cycles[index - LOCK_CYCLES] - LOCK_CYCLES * ratio) < 1.0
    inside = ~outside & np.isfinite(errors)

    # Lock before the step on 64 cycles inside with the right count, held from then to the end
    run = np.zeros(edges.size, int)
    for index in range(edges.size):
        run[index] = run[index - 1] + 1 if inside[index] and index else int(inside[index])
    ready = np.flatnonzero((run[:step_cycle] >= LOCK_CYCLES) & count_ok[:step_cycle])
    lock_index = int(ready[0]) if ready.size else None
    held = lock_index is not None and bool(np.all(inside[lock_index:]) and np.all(count_ok[lock_index:]))

    # Settle on the mean over the fractional pattern: within a 20 ps band for 32 cycles up to the step
    before = slice(0, step_cycle)
    kernel = np.ones(pattern_cycles(FRAC)) / pattern_cycles(FRAC)
    mean = np.convolve(np.nan_to_num(errors[before], nan=1.0), kernel, mode="valid") * 1e12
    settled = measure.settled_cycle(mean - mean[-1], SETTLED_PS / 2, SETTLED_HOLD)

    # Find the first vtune move of the right sign after closing
    width = 5 / (ratio * REFERENCE_HZ)
    moves = tune_moves(time, waves["vtune"], edges[:LOCK_CYCLES], np.nan_to_num(errors[:LOCK_CYCLES]), width)
    moved = first_move(moves, errors[:LOCK_CYCLES], MOVE_MV * 1e-3)

    with open(folder / "cycles.csv", "w") as table:
        table.write("time_s,phase_error_s,vtune_v,inside,step\n")
        for index, (when, error, volts, flag) in enumerate(zip(edges, errors, tune, inside & count_ok)):
            table.write(f"{when:.6g},{error:.6g},{volts:.6g},{int(flag)},{int(index == step_cycle)}\n")
    figures = {
        "settle_first_error_ps": errors[0] * 1e12,
        "settle_first_move_cycles": moved,
        "settle_lock_us": edges[lock_index] * 1e6 if lock_index is not None else None,
        "settle_settled_us": edges[settled + pattern_cycles(FRAC) - 1] * 1e6 if settled is not None else None,
        "settle_mean_error_ps": float(mean[-1]),
        "settle_ripple_ps": float(np.nanmax(errors[step_cycle - SETTLED_HOLD:step_cycle])
                                  - np.nanmin(errors[step_cycle - SETTLED_HOLD:step_cycle])) * 1e12,
        "settle_gain_word": int(codes["gain"][-1]),
        "settle_late_reads": int(codes["late"][-1]),
        "settle_vtune_v": float(np.mean(tune[step_cycle - pattern_cycles(FRAC):step_cycle])),
        "settle_locked": int(held and settled is not None),
    }
    paired = edges + np.nan_to_num(errors)
    cycle = {"edges": edges, "errors": errors, "tune": tune, "nodes": nodes, "step": step_cycle,
             "gain": logged_at(codes, paired, "gain"), "trim": logged_at(codes, paired, "trim"),
             "residue": logged_at(codes, paired, "residue")}
    return figures, cycle


def judge_transistors(folder, vdd, step_cycle):
    """Count, correction sign and power of the transistor run, and its per-cycle errors."""
    time, waves = measure.read_columns(folder / "waves.txt", TRAN_WAVES)
    edges = measure.crossings(time, waves["ref"], vdd / 2)[:TRAN_CYCLES]
    feedback = measure.crossings(time, waves["fb"], vdd / 2)
    divided = measure.crossings(time, waves["div"], vdd / 2)
    clocks = measure.crossings(time, waves["clk"], vdd / 2)
    errors = measure.phase_errors(edges, feedback)
    if edges.size < TRAN_CYCLES or not np.all(np.isfinite(errors)):
        raise measure.MeasureError(f"the transistor run has {edges.size} reference edges, with a slip among them")

    # Compare each divider cycle's clk count with the modulus the logic set for it
    codes = read_codes(folder / "codes.txt")
    cycles = divided[(divided > edges[0] - 5e-9) & (divided < edges[-1])]
    wrong = 0
    for start, stop in zip(cycles[:-1], cycles[1:]):
        made = np.count_nonzero((clocks > start) & (clocks <= stop))
        after = np.flatnonzero(codes["time"] > stop)
        if after.size == 0:
            raise measure.MeasureError(f"no logged feedback edge after the divider edge at {stop * 1e9:.4g} ns")
        wrong += made != codes["modulus"][after[0]]

    # Check that each pump pulse moves vtune the way its error asks and that the step's error shrinks.
    # vtune carries the tank's ripple and still relaxes from its start, so tune_moves averages and
    # takes off the drift before each pulse.
    width = 5 / (2 * (11 + FRAC / 2**15) * REFERENCE_HZ)
    moves = tune_moves(time, waves["vtune"], edges, errors, width)
    judged = np.abs(errors) >= CORRECTION_PS * 1e-12
    signs = bool(np.all(np.sign(moves)[judged] == np.sign(errors[judged])))
    shrinks = abs(errors[-1]) < abs(errors[step_cycle])
    right = int(np.count_nonzero(judged) >= 3 and signs and shrinks)

    # Average the supply over whole reference cycles after the first two
    power = measure.mean_power(time, -waves["supply"], vdd, edges[2], edges[-1])
    figures = {
        "tran_first_error_ps": errors[0] * 1e12,
        "tran_worst_error_ps": float(np.max(np.abs(errors))) * 1e12,
        "tran_judged_cycles": int(np.count_nonzero(judged)),
        "tran_count_errors": wrong,
        "tran_correction_right": right,
        "power_mw": power * 1e3,
    }
    # Read the top's own clk over the open-loop stretch, for its gap to the fitted curve
    free = clocks[(clocks > TRAN_FREE_FROM) & (clocks < edges[0] - 2e-9)]
    if free.size < 10:
        raise measure.MeasureError(f"the transistor run has {free.size} clk edges ahead of its first reference edge")
    free_hz = (free.size - 1) / (free[-1] - free[0])
    free_vtune = float(window_mean(time, waves["vtune"], [free[0]], free[-1] - free[0])[0])

    # The loop's state ahead of each edge, for the model. The varactor gates ripple by some 30 mV at twice
    # the tank's frequency, so each node is the mean over five tank cycles that end 1 ns before the edge.
    paired = edges + errors
    nodes = np.stack([window_mean(time, waves[name], edges - 1e-9 - width, width) for name in ("vtune", "c1", "gate")],
                     axis=1)
    cycle = {"edges": edges, "errors": errors, "tune": nodes[:, 0], "nodes": nodes,
             "gain": logged_at(codes, paired, "gain"), "trim": logged_at(codes, paired, "trim"),
             "residue": logged_at(codes, paired, "residue"), "free_hz": free_hz, "free_vtune": free_vtune}
    return figures, cycle


def step_mismatch(measured, baseline, response, response_baseline, step_s=STEP_PS * 1e-12):
    """Largest gap, in percent of the step, between two step responses, each less its own baseline."""
    measured = np.asarray(measured, float)
    response = np.asarray(response, float)
    if measured.size == 0 or measured.size != response.size:
        raise measure.MeasureError(f"{measured.size} measured cycles against {response.size} of the model")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(response))):
        raise measure.MeasureError("a phase error after the step is not a number")
    gap = np.abs((measured - baseline) - (response - response_baseline))
    return float(np.max(gap)) / step_s * 100


def behavioural_blocks(text, files=()):
    """Behavioural elements in a transistor deck and the netlists it includes, other than the logic's bridges."""
    texts = [text]
    for path in files:
        try:
            texts.append(Path(path).read_text())
        except OSError as error:
            raise BenchError(f"{path}: {error}") from None
    pattern = r"(?im)^[ \t]*(a\w+[ \t].*\b(?:d_osc|oscillator)\b.*|b\w+[ \t].*|[eghf]\w*[ \t].*)$"
    netlists = [re.sub(r"(?ims)^[ \t]*\.control\b.*?^[ \t]*\.endc\b", "", each) for each in texts]
    return [found for each in netlists for found in re.findall(pattern, each)]


# Runs

def settle_stop_ns():
    """Stop time of the settling run, late enough for a step forced at the last cycle.

    The anchor's feedback edge comes up to a period after the anchor, reference edge k a period after that
    edge and k periods more, and done 6 ns after edge SETTLE_AFTER_CYCLES past the step."""
    return SETTLE_ANCHOR_NS + (SETTLE_STEP_CYCLE + SETTLE_AFTER_CYCLES + 3) * PERIOD * 1e9 + 2


def window_after(errors, step):
    """The errors of the SETTLE_AFTER_CYCLES cycles from the step on; fewer is a failed run."""
    after = np.asarray(errors)[step:step + SETTLE_AFTER_CYCLES]
    if after.size < SETTLE_AFTER_CYCLES:
        raise measure.MeasureError(f"the settling run ends {after.size} cycles after the step, short of {SETTLE_AFTER_CYCLES}")
    return after


def read_step(path):
    """Reference edge of the settling run's step, as the logic wrote it."""
    try:
        text = Path(path).read_text().split()
    except OSError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    if len(text) != 1 or not text[0].isdigit():
        raise measure.MeasureError(f"{path}: expected one edge number, found {' '.join(text)!r}")
    return int(text[0])


def link_program(setting, name, program):
    """Run folder with the Icarus program beside the deck."""
    place = setting.folder / name
    place.mkdir(parents=True, exist_ok=True)
    link = place / program.name
    link.unlink(missing_ok=True)
    link.symlink_to(program)
    return place


def rest_conditions(text, own):
    """Every node of an operating-point log's 'name = value' lines, less the deck's own.

    Branch currents and device-internal nodes carry '#' in their names and are left out."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.#]*)\s*=\s*([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)\s*$", line)
        if match and "#" not in match.group(1) and match.group(1).lower() not in own:
            values[match.group(1).lower()] = float(match.group(2))
    if not values:
        raise BenchError("the operating point printed no node voltages")
    return values


def tank_nodes(vectors):
    """.ic values of the transistor run from the tank run's vectors, where the coil's current last passes
    zero with the swing positive, since uic starts the coil with no current.

    The tank run's names are the top's inside xdut, but for clk_out, which is the bench's own node. The
    swing must hold its amplitude within TANK_STEADY over the stretch kept, and the current at the point
    taken must be within TANK_COIL_LIMIT of its peak."""
    if "v(outp)" not in vectors or "v(outn)" not in vectors or TANK_COIL not in vectors:
        raise BenchError("the tank run saved no tank nodes or coil current")
    swing = vectors["v(outp)"] - vectors["v(outn)"]
    current = vectors[TANK_COIL]
    half = swing.size // 2
    if half < 2 or not np.ptp(swing[:half]) > 0:
        raise BenchError("the tank run shows no swing")
    change = np.ptp(swing[half:]) / np.ptp(swing[:half]) - 1
    if abs(change) > TANK_STEADY:
        raise BenchError(f"the tank's swing still moves by {change * 100:.2g} % over the stretch kept")
    zeros = np.flatnonzero((np.sign(current[:-1]) != np.sign(current[1:])) & (swing[:-1] > 0))
    if zeros.size == 0:
        raise BenchError("the tank run shows no zero of the coil current")
    index = int(zeros[-1]) if abs(current[zeros[-1]]) <= abs(current[zeros[-1] + 1]) else int(zeros[-1]) + 1
    coil = float(current[index]) / float(np.max(np.abs(current)))
    if abs(coil) > TANK_COIL_LIMIT:
        raise BenchError(f"the coil current is {coil * 100:.2g} % of its peak where the state is taken")
    values = {}
    for name, vector in vectors.items():
        match = TANK_NODE.match(name)
        if match:
            node = match.group(1)
            values[node if node == "clk_out" else f"xdut.{node}"] = float(vector[index])
    return values, float(swing[index]), coil


def tank_run(setting, band, vtune, name="tank"):
    """Vectors of a run of the oscillator, divider and buffer alone at this band and tune voltage."""
    (setting.folder / name / "tank.raw").unlink(missing_ok=True)
    place, _ = spice.run("loop_tank.spice", setting, name, {"band": band, "vtune_start": vtune})
    return measure.read_raw(place / "tank.raw")


def tank_output_hz(vectors):
    """Output frequency (half the tank's) over the stretch that a tank run keeps."""
    if "time" not in vectors or "v(outp)" not in vectors or "v(outn)" not in vectors:
        raise BenchError("the tank run saved no time or tank nodes")
    edges = measure.crossings(vectors["time"], vectors["v(outp)"] - vectors["v(outn)"], 0.0)
    if edges.size < 5:
        raise BenchError(f"the tank run keeps only {edges.size} rising edges")
    return (edges.size - 1) / (edges[-1] - edges[0]) / 2


def tank_state(setting, band, vtune):
    """Settled oscillator, divider and buffer state, from a run of those blocks alone at this band and tune voltage."""
    values, swing, coil = tank_nodes(tank_run(setting, band, vtune))
    print(f"loop: tank state from {len(values)} nodes at a swing of {swing:.4g} V, coil current "
          f"{coil * 100:.2g} % of its peak", flush=True)
    return values


def lock_point(data, setting, band, vtune):
    """The fit's table with the lock band's row scaled through a tank run at the lock tune voltage, and
    the fitted curve's gap to that run (percent). The tank run is the transistor run's own start, so
    the settling run, the model and the transistor run then share one frequency at lock."""
    measured = tank_output_hz(tank_run(setting, band, vtune, "lock_point"))
    fitted = model.params.load(data).output_hz_at(band, vtune, setting.temp)
    oscillator = data["oscillator"]
    table = np.array(oscillator["output_hz"], float)
    temp_index = [float(temp) for temp in oscillator["temps_c"]].index(float(setting.temp))
    table[temp_index, list(oscillator["bands"]).index(band)] *= measured / fitted
    return {**data, "oscillator": {**oscillator, "output_hz": table}}, (measured / fitted - 1) * 100


def start_state(rest, tank):
    """The transistor run's initial conditions: the rest voltages, with the tank run's in place of every
    node of the oscillator, div2 and buffer. The two runs must name those nodes alike."""
    extra = sorted(set(tank) - set(rest))
    if extra:
        raise BenchError(f"the tank run's nodes {', '.join(extra[:3])} are not nodes of the top")
    untaken = sorted(name for name in rest if TANK_TOP.match(name) and name not in tank)
    if untaken:
        raise BenchError(f"the tank run gives no voltage for {', '.join(untaken[:3])}")
    return {**rest, **tank}


def pattern_cycles(frac):
    """Period in reference cycles of the fractional pattern of FRAC, which must be at most LOCK_CYCLES."""
    fraction = frac % 2**15
    cycles = 2**15 // math.gcd(fraction, 2**15)
    if cycles > LOCK_CYCLES:
        raise BenchError(f"FRAC 0x{frac:04X} repeats every {cycles} cycles, longer than the {LOCK_CYCLES}-cycle lock count")
    return cycles


def ic_lines(values):
    """.ic lines, eight nodes a line."""
    pairs = [f"v({name})={volts:.6g}" for name, volts in values.items()]
    return [".ic " + " ".join(pairs[index:index + 8]) for index in range(0, len(pairs), 8)]


def rest_state(setting, params, program, includes):
    """Initial conditions of the transistor run: the top's operating point with the MMD held at rest.

    A plain operating point ignores .ic, so a source holds vtune at its start voltage."""
    held = [REST_MMD if Path(include).name == "mmd.spice" else include for include in includes]
    if held == list(includes):
        raise BenchError("no mmd.spice among the transistor run's includes to hold at rest")
    link_program(setting, "rest", program)
    local = spice.Setting(setting.folder, setting.corner, setting.vdd, setting.temp, [*setting.includes, *map(str, held)])
    hold = [f"vrest vtune 0 {params['vtune_start']:.6g}"]
    _, log = spice.run("loop_tran.spice", local, "rest", {**params, "rest": 1}, hold)
    return rest_conditions(log, TRAN_OWN_IC)


def run_deck(deck, setting, name, params, extra, program, stop_s, includes=(), until_done=False):
    """One ngspice run with its Icarus program beside it; the run must reach its stop time.

    With until_done, the last column of the waves is the logic's done (0 to 1 V), which ends the run
    earlier once it rises."""
    place = link_program(setting, name, program)
    (place / "waves.txt").unlink(missing_ok=True)
    local = spice.Setting(setting.folder, setting.corner, setting.vdd, setting.temp, [*setting.includes, *includes])
    started = clock.monotonic()
    place, log = spice.run(deck, local, name, params, extra)
    if not (place / "waves.txt").exists():
        raise BenchError(f"{name} wrote no waves, see {place / 'run.log'}")
    last = np.loadtxt(place / "waves.txt", ndmin=2)[-1]
    finished = until_done and last[-1] > 0.5
    if last[0] < stop_s * 0.999 and not finished:
        raise BenchError(f"{name} stopped at {last[0] * 1e9:.4g} ns of {stop_s * 1e9:.4g} ns, see {place / 'run.log'}")
    print(f"loop: {name} took {(clock.monotonic() - started) / 60:.1f} minutes", flush=True)
    return place


def model_state(band, trim, temp_c, cycle, index):
    """State of the loop at reference edge index, the first one of the step, for the model's step response.

    The feedback edge of that cycle left before the PFD saw the step, so its error less the step is the
    error the cycle would have had without it."""
    residue = int(cycle["residue"][index])
    if residue < 0 or cycle["gain"][index] < 0:
        raise measure.MeasureError(f"no codes logged near reference edge {index}")
    nodes = [float(volts) for volts in cycle["nodes"][index]]
    return {"band": band, "vtune_v": nodes[0], "filter_v": nodes, "icp_trim": trim, "frac": FRAC,
            "residue": residue, "gain": int(cycle["gain"][index]), "sampler_trim": int(cycle["trim"][index]),
            "temp_c": temp_c, "error_s": float(cycle["errors"][index]) + STEP_PS * 1e-12}


def compare(params, state, measured, baseline, name):
    """Step mismatch of one run against the model from the same state.

    With a baseline (the run's mean error over whole cycles before the step), each side is taken less
    its own mean without the step. With None, the run is compared with the model's stepped response
    cycle by cycle, so that a sawtooth which both carry cancels."""
    cycles = len(measured)
    response = np.asarray(model.step.response(params, state, STEP_PS * 1e-12, cycles), float)
    if baseline is None:
        figure = step_mismatch(measured, 0.0, response, 0.0)
    else:
        still = np.asarray(model.step.response(params, state, 0.0, cycles), float)
        figure = step_mismatch(measured, baseline, response, float(np.mean(still)))
    np.savetxt(Path(name), np.column_stack([measured, response]), header="measured_s model_s", comments="")
    return figure


def main():
    parser = argparse.ArgumentParser(description="loop bench")
    parser.add_argument("--model", action="store_true",
                        help="fit every block and print the model's figures, in place of the loop runs")
    parser.add_argument("--params", type=Path, help="a fitted parameter file in place of a fresh fit")
    args = parser.parse_args()

    # Fit the blocks at this corner
    cells = [cell for cell in LEAF_CELLS if (ROOT / "cells" / f"{cell}.spice").exists()]
    setting = spice.setting(cells, "loop")
    print(f"loop: corner {setting.corner}, {setting.vdd} V, {setting.temp:g} C", flush=True)
    if args.params:
        params = model.params.load(args.params)
        print(f"loop: parameters from {args.params}", flush=True)
    else:
        data = fit.fit(setting, loop_only=not args.model)
        params = model.params.load(data)
    if args.model:
        for name, value in model.bench.figures(params, progress=print).items():
            print(f"{name} = {value:.6g}", flush=True)
        return

    # Pick the band, tune voltage, pump trim and gain preset the logic would start from
    ratio = 11 + FRAC / 2**15
    target = ratio * REFERENCE_HZ
    band = search_band(params, setting.temp, ratio, setting.vdd)
    vtune = lock_tune(params, band, setting.temp, target)

    # Read the lock band at its lock voltage on the tank itself, and put the fitted curve through it
    if not args.params:
        data, gap = lock_point(data, setting, band, vtune)
        params = model.params.load(data)
        print(f"fit_lock_gap_pct = {gap:.4g}", flush=True)
        vtune = lock_tune(params, band, setting.temp, target)
    trim = model.params.trim_from_sense(params, setting.temp)
    gain = gain_reset()
    print(f"loop: band {band}, vtune {vtune:.4f} V, icp_trim {trim}, G {gain}, FRAC 0x{FRAC:04X}", flush=True)
    print(f"settle_band = {band}")
    print(f"settle_kvco_mhz_v = {params.kvco_hz_v(band, vtune, setting.temp) / 1e6:.5g}")

    # Take the routed logic's delays and the MMD's load time at this corner
    delays = read_delays(setting.corner)
    read_ps = mmd_read_ps(setting.corner, target)
    print(f"loop: routed logic at the {LIBERTY_CORNERS[setting.corner]} corner, p {delays['p_ns']:.3f} ns after div, "
          f"d, byp and o {delays['d_ns']:.3f} ns after fb; MMD loads p {read_ps / 1e3:.3f} ns after div", flush=True)

    # Settling run: close 300 ps off, step once lock has held, LMS frozen from the step on
    stop_ns = settle_stop_ns()
    parameters = {"FRAC": f"16'h{FRAC:04X}", "G_PRESET": f"14'd{gain}", "LMS_MU": f"3'd{LMS_MU}",
                  "READ_PS": f"{read_ps:.1f}", "ANCHOR_PS": f"{SETTLE_ANCHOR_NS * 1e3:.1f}",
                  "LEAD_PS": f"{SETTLE_LEAD_PS + REFERENCE_DELAY_PS:.1f}", "CLOSE_CYCLE": CLOSE_CYCLE,
                  "STEP_CYCLE": SETTLE_STEP_CYCLE, "STEP_PS": f"{STEP_PS:.1f}", "LOCK_CYCLES": LOCK_CYCLES,
                  "MEAN_CYCLES": pattern_cycles(FRAC), "SETTLED_CYCLES": SETTLED_HOLD,
                  "AFTER_CYCLES": SETTLE_AFTER_CYCLES,
                  **{name: f"{value:.1f}" for name, value in logic_delays(delays, {"d_ns"}).items()}}
    program = compile_logic(setting.folder, "settle_cosim", parameters)
    deck_params = {**oscillator_params(params, band, setting.temp), "vtune_start": vtune,
                   "trim": trim, "tune_side": float(np.sqrt(params.tune_c_f / 2e-15)),
                   "stop": stop_ns * 1e-9, "tmax": SETTLE_MAX_STEP}
    print(f"loop: settling run, step once lock holds or at cycle {SETTLE_STEP_CYCLE}, then "
          f"{SETTLE_AFTER_CYCLES} cycles, {stop_ns / 1e3:.2f} us at most", flush=True)
    place = run_deck("loop_settle.spice", setting, "settle", deck_params, [], program, stop_ns * 1e-9,
                     until_done=True)
    step_edge = read_step(place / "step_edge.txt")
    settled, settle_cycle = judge_settling(place, setting.vdd, CLOSE_CYCLE, step_edge)
    for name, value in settled.items():
        if value is not None:
            print(f"{name} = {value:.5g}", flush=True)
    print(f"settle_step_us = {settle_cycle['edges'][settle_cycle['step']] * 1e6:.5g}", flush=True)

    # Compare the settling run's step with the model cycle by cycle. The step comes while the loop's slow
    # tail through the filter zero is still decaying, and the model, started from the whole filter state,
    # carries the same tail, which a baseline of the mean before the step would not.
    errors, step = settle_cycle["errors"], settle_cycle["step"]
    before = errors[step - pattern_cycles(FRAC):step]
    after = window_after(errors, step)
    state = model_state(band, trim, setting.temp, settle_cycle, step)
    settle_gap = compare(params, state, after, None, place / "step.txt")
    print(f"settle_step_mismatch_pct = {settle_gap:.4g}", flush=True)

    # Transistor run: start in lock at the settled tune voltage, gain and mean error, step at the second cycle
    parameters = {"FRAC": f"16'h{FRAC:04X}", "G_PRESET": f"14'd{settle_cycle['gain'][step]}",
                  "LMS_MU": f"3'd{LMS_MU}", "ANCHOR_PS": f"{TRAN_ANCHOR_NS * 1e3:.1f}",
                  "LEAD_PS": f"{REFERENCE_DELAY_PS - float(np.mean(before)) * 1e12:.1f}", "CLOSE_CYCLE": 0,
                  "STEP_CYCLE": TRAN_STEP_CYCLE, "STEP_PS": f"{STEP_PS:.1f}",
                  **{name: f"{value:.1f}" for name, value in logic_delays(delays, {"p_ns", "d_ns"}).items()}}
    program = compile_logic(setting.folder, "loop_cosim", parameters)
    # The anchor's feedback edge comes up to a period after the anchor, and the correction check reads
    # 3.5 ns past the last edge
    stop_ns = TRAN_ANCHOR_NS + (TRAN_CYCLES + 2) * PERIOD * 1e9 + 2
    deck_params = {"band": band, "trim": trim, "vtune_start": settled["settle_vtune_v"],
                   "stop": stop_ns * 1e-9, "tmax": TRAN_MAX_STEP}
    includes = [str(ROOT / "cells" / "mmd.spice"), str(ROOT / "cells" / "meitune.spice")]
    deck = spice.compose("loop_tran.spice", [*setting.includes, *includes], deck_params, vdd=setting.vdd)
    if extra := behavioural_blocks(deck, [*setting.includes[1:], *includes]):
        raise BenchError(f"the transistor run holds behavioural elements: {extra[:3]}")
    print("loop: operating point of the top with the MMD at rest", flush=True)
    start = start_state(rest_state(setting, deck_params, program, includes),
                        tank_state(setting, band, settled["settle_vtune_v"]))
    print(f"loop: transistor run to {stop_ns:.1f} ns from {len(start)} node voltages", flush=True)
    place = run_deck("loop_tran.spice", setting, "tran", deck_params, ic_lines(start), program, stop_ns * 1e-9,
                     includes)
    transistors, tran_cycle = judge_transistors(place, setting.vdd, TRAN_STEP_CYCLE)
    for name, value in transistors.items():
        print(f"{name} = {value:.5g}", flush=True)
    fitted = params.output_hz_at(band, tran_cycle["free_vtune"], setting.temp)
    print(f"tran_free_vtune_v = {tran_cycle['free_vtune']:.5g}")
    print(f"tran_free_gap_pct = {(tran_cycle['free_hz'] / fitted - 1) * 100:.4g}", flush=True)

    # Compare the transistor run's step with the model
    state = model_state(band, trim, setting.temp, tran_cycle, TRAN_STEP_CYCLE)
    # Its one cycle before the step lies on the 8-cycle sawtooth that a gain preset off the corner's
    # converter leaves at FRAC 0x9000, so no mean before the step is at hand; the model starts from the
    # step cycle's own state and is compared cycle by cycle
    tran_gap = compare(params, state, tran_cycle["errors"][TRAN_STEP_CYCLE:], None, place / "step.txt")
    print(f"tran_step_mismatch_pct = {tran_gap:.4g}")
    print(f"step_mismatch_pct = {max(settle_gap, tran_gap):.4g}")

    # Lock needs both runs
    locked = (settled["settle_locked"] and transistors["tran_count_errors"] == 0
              and transistors["tran_correction_right"])
    print(f"locked = {int(bool(locked))}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.BenchError, measure.MeasureError) as error:
        sys.exit(f"loop: {error}")
