"""Loop bench measurement tests"""

import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import loop  # noqa: E402
import measure  # noqa: E402
import model.params  # noqa: E402

PERIOD = 10e-9
RAMP = 40e-12
PLANT = ROOT / "tests" / "cases" / "plant_tt.toml"


def square(rises, high=5e-9):
    """Breakpoints of a 0 to 1.8 V clock with linear edges, each rise at its 50 % point."""
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - RAMP / 2, 0.0), (rise + RAMP / 2, 1.8),
                   (rise + high - RAMP / 2, 1.8), (rise + high + RAMP / 2, 0.0)]
    return points


def steps(start, changes, level=1.0):
    """Breakpoints of a level that moves by each change at its time, over 100 ps."""
    points = [(0.0, level)]
    for when, change in changes:
        points += [(when, level), (when + 100e-12, level + change)]
        level += change
    return points


def write_waves(path, stop, *waves):
    """Sample each breakpoint list on the union of every breakpoint and a 1 ns grid."""
    time = np.unique(np.concatenate([np.arange(0, stop, 1e-9), *(np.array(w)[:, 0] for w in waves), [stop]]))
    time = time[(time >= 0) & (time <= stop)]
    columns = [np.interp(time, np.array(w)[:, 0], np.array(w)[:, 1]) for w in waves]
    np.savetxt(path, np.column_stack([time, *columns]))


def write_codes(path, times, moduli, gain=5645, trim=16, residues=None, late=0):
    cycles = np.cumsum(moduli)
    residues = np.zeros(len(times), int) if residues is None else residues
    lines = [f"{int(round(when * 1e12))} {modulus - 8} 10 {trim} {gain} 1 {count} {residue} {late}"
             for when, modulus, count, residue in zip(times, moduli, cycles, residues)]
    Path(path).write_text("8358 x x x x 0 0 0 0\n" + "\n".join(lines) + "\n")


def settling_case(folder, errors_ps, tune_sign=1, outside_from=None, moduli=None):
    """A settling run whose reference starts at 40 ns, with the given phase errors from the closing edge on."""
    count = len(errors_ps) + loop.CLOSE_CYCLE
    rises = 40e-9 + PERIOD * np.arange(count)
    errors = np.concatenate([np.zeros(loop.CLOSE_CYCLE), np.asarray(errors_ps, float) * 1e-12])
    feedback = rises + errors
    moves = [(rise + max(error, 0) + 0.6e-9, 1e-3 * tune_sign * np.sign(error))
             for rise, error in zip(rises[loop.CLOSE_CYCLE:], errors[loop.CLOSE_CYCLE:]) if abs(error) > 5e-12]
    lock = [(0.0, 0.0)] if outside_from is None else steps(0.0, [(rises[outside_from] + 2e-9, 1.8)], 0.0)
    stop = rises[-1] + 8e-9
    tune = steps(0.0, moves)
    done = steps(0.0, [(rises[-1] + 6e-9, 1.0)], 0.0)
    write_waves(folder / "waves.txt", stop, square(rises), square(feedback), tune, tune, tune, lock, done)
    pattern = [12, 12, 12, 12, 12, 12, 12, 13]
    moduli = moduli if moduli is not None else [pattern[k % 8] for k in range(count)]
    write_codes(folder / "codes.txt", feedback, moduli, residues=(4096 * np.arange(count)) % 32768)
    return count


def decaying(first, step, before, after, tau=20.0):
    errors = [first * np.exp(-k / tau) for k in range(before)]
    errors += [-step * np.exp(-k / tau) for k in range(after)]
    return errors


# Settling run

def test_settling_locks_and_finds_the_first_move(tmp_path):
    settling_case(tmp_path, decaying(300, 200, 150, 40))
    figures, cycle = loop.judge_settling(tmp_path, 1.8, loop.CLOSE_CYCLE, 150 + loop.CLOSE_CYCLE)
    assert figures["settle_locked"] == 1
    assert figures["settle_first_error_ps"] == pytest.approx(300, abs=1)
    assert figures["settle_first_move_cycles"] == 1
    assert figures["settle_lock_us"] == pytest.approx(0.04 + 0.01 * (loop.CLOSE_CYCLE + loop.LOCK_CYCLES), abs=1e-4)
    assert cycle["step"] == 150
    assert cycle["errors"][150] * 1e12 == pytest.approx(-200, abs=1)
    assert list(cycle["residue"][:3]) == [8192, 12288, 16384]
    assert (tmp_path / "cycles.csv").read_text().startswith("time_s,phase_error_s")


def test_settling_sees_a_late_and_a_wrong_move(tmp_path):
    errors = decaying(300, 200, 150, 40)
    settling_case(tmp_path, [0.0, 0.0, 0.0] + errors[3:])
    figures, _ = loop.judge_settling(tmp_path, 1.8, loop.CLOSE_CYCLE, 150 + loop.CLOSE_CYCLE)
    assert figures["settle_first_move_cycles"] == 4
    settling_case(tmp_path, errors, tune_sign=-1)
    figures, _ = loop.judge_settling(tmp_path, 1.8, loop.CLOSE_CYCLE, 150 + loop.CLOSE_CYCLE)
    assert "settle_first_move_cycles" not in figures or figures["settle_first_move_cycles"] is None


def test_settling_loses_lock_outside_the_window_or_with_a_wrong_count(tmp_path):
    settling_case(tmp_path, decaying(300, 200, 150, 40), outside_from=170)
    assert loop.judge_settling(tmp_path, 1.8, loop.CLOSE_CYCLE, 150 + loop.CLOSE_CYCLE)[0]["settle_locked"] == 0
    count = 190 + loop.CLOSE_CYCLE
    moduli = [12 if k % 8 else 13 for k in range(count)]
    moduli[120] = 12
    settling_case(tmp_path, decaying(300, 200, 150, 40), moduli=moduli)
    assert loop.judge_settling(tmp_path, 1.8, loop.CLOSE_CYCLE, 150 + loop.CLOSE_CYCLE)[0]["settle_locked"] == 0


def test_settling_needs_a_settled_mean(tmp_path):
    wander = [300 * np.exp(-k / 20) + 60 * np.sin(k / 15) for k in range(150)] + [-200.0] * 40
    settling_case(tmp_path, wander)
    figures, _ = loop.judge_settling(tmp_path, 1.8, loop.CLOSE_CYCLE, 150 + loop.CLOSE_CYCLE)
    assert figures["settle_locked"] == 0
    assert figures["settle_settled_us"] is None


def test_settling_refuses_a_short_run(tmp_path):
    settling_case(tmp_path, decaying(300, 200, 60, 0))
    with pytest.raises(measure.MeasureError):
        loop.judge_settling(tmp_path, 1.8, loop.CLOSE_CYCLE, 150 + loop.CLOSE_CYCLE)


# Transistor run

def transistor_case(folder, errors_ps, tune_sign, skip_clock=None, drift=0.0):
    """Ten cycles at modulus 12 from 90 ns, vtune moving by 1 mV with tune_sign times each error's sign.
    Ahead of them clk runs free at 1.2 GHz from 10 ns."""
    rises = 90e-9 + PERIOD * np.arange(len(errors_ps))
    feedback = rises + np.asarray(errors_ps, float) * 1e-12
    moves = [(rise + max(error, 0) * 1e-12 + 0.6e-9, 1e-3 * tune_sign * np.sign(error))
             for rise, error in zip(rises, errors_ps)]
    free = [10e-9 + j * PERIOD / 12 for j in range(int((feedback[0] - 1.1e-9 - 10e-9) / (PERIOD / 12)))]
    locked = [edge - 1.1e-9 + j * PERIOD / 12 for edge in feedback for j in range(12)]
    if skip_clock is not None:
        locked.pop(skip_clock)
    clocks = free + locked
    stop = rises[-1] + 8e-9
    tune = steps(0.0, moves)
    tune = [(when, volts + drift * when) for when, volts in tune] + [(stop, tune[-1][1] + drift * stop)]
    supply = [(0.0, -5e-3), (stop, -5e-3)]
    write_waves(folder / "waves.txt", stop, square(rises), square(feedback), square(feedback - 1e-9, 2e-9),
                square(clocks, PERIOD / 24), tune, tune, tune, supply)
    write_codes(folder / "codes.txt", feedback, [12] * len(errors_ps))


STEPPED = [12, -190, -170, -150, -120, -95, -70, -52, -35, -22]


def test_transistor_run_right_count_and_sign(tmp_path):
    transistor_case(tmp_path, STEPPED, 1)
    figures, cycle = loop.judge_transistors(tmp_path, 1.8, 1)
    assert figures["tran_first_error_ps"] == pytest.approx(12, abs=1)
    assert figures["tran_worst_error_ps"] == pytest.approx(190, abs=1)
    assert figures["tran_count_errors"] == 0
    assert figures["tran_correction_right"] == 1
    assert figures["power_mw"] == pytest.approx(9.0, rel=1e-3)
    assert cycle["errors"][1] * 1e12 == pytest.approx(-190, abs=1)
    assert cycle["free_hz"] == pytest.approx(1.2e9, rel=1e-6)
    assert cycle["free_vtune"] == pytest.approx(1.0, abs=1e-9)


def test_transistor_run_wrong_sign_and_missing_cycle(tmp_path):
    transistor_case(tmp_path, STEPPED, -1)
    assert loop.judge_transistors(tmp_path, 1.8, 1)[0]["tran_correction_right"] == 0
    transistor_case(tmp_path, STEPPED, 1, skip_clock=30)
    assert loop.judge_transistors(tmp_path, 1.8, 1)[0]["tran_count_errors"] == 1


def test_transistor_run_needs_a_shrinking_error(tmp_path):
    transistor_case(tmp_path, [12, -190, -170, -150, -160, -175, -180, -185, -190, -195], 1)
    assert loop.judge_transistors(tmp_path, 1.8, 1)[0]["tran_correction_right"] == 0


def test_transistor_run_sees_steps_through_a_drift(tmp_path):
    transistor_case(tmp_path, STEPPED, 1, drift=-0.3e6)
    assert loop.judge_transistors(tmp_path, 1.8, 1)[0]["tran_correction_right"] == 1
    transistor_case(tmp_path, STEPPED, -1, drift=0.3e6)
    assert loop.judge_transistors(tmp_path, 1.8, 1)[0]["tran_correction_right"] == 0


# Step comparison

def test_step_mismatch_known_gap_in_both_orders():
    measured = np.array([-190, -150, -100, -60]) * 1e-12 + 10e-12
    response = np.array([-200, -160, -130, -70]) * 1e-12
    assert loop.step_mismatch(measured, 10e-12, response, 0.0) == pytest.approx(15.0)
    assert loop.step_mismatch(response, 0.0, measured, 10e-12) == pytest.approx(15.0)


def test_step_mismatch_catches_a_swapped_sign():
    response = np.array([-200, -160, -120]) * 1e-12
    assert loop.step_mismatch(-response, 0.0, response, 0.0) == pytest.approx(200.0)


def test_step_mismatch_refuses_unequal_or_missing_cycles():
    with pytest.raises(measure.MeasureError):
        loop.step_mismatch(np.zeros(5), 0.0, np.zeros(4), 0.0)
    with pytest.raises(measure.MeasureError):
        loop.step_mismatch(np.array([0.0, np.nan]), 0.0, np.zeros(2), 0.0)
    with pytest.raises(measure.MeasureError):
        loop.step_mismatch(np.zeros(0), 0.0, np.zeros(0), 0.0)


# Codes, corner settings and deck checks

def test_read_codes_skips_reset_and_refuses_garbage(tmp_path):
    good = tmp_path / "codes.txt"
    good.write_text("8358 x x x x 0 0 0 0\n17438 3 0 16 5645 0 11 0 0\n26538 4 22 17 5644 1 23 4096 1\n")
    codes = loop.read_codes(good)
    assert list(codes["modulus"]) == [11, 12]
    assert list(codes["gain"]) == [5645, 5644]
    assert list(codes["residue"]) == [0, 4096]
    assert codes["time"][1] == pytest.approx(26.538e-9)
    bad = tmp_path / "bad.txt"
    bad.write_text("17438 3 0 16 5645 0 11 0 0\n26538 4 two 16 5644 1 23 0 0\n")
    with pytest.raises(measure.MeasureError):
        loop.read_codes(bad)
    with pytest.raises(measure.MeasureError):
        loop.read_codes(tmp_path / "none.txt")


def test_search_band_keeps_a_bit_at_or_above_the_target():
    params = model.params.load(PLANT)
    ratio = 11 + loop.FRAC / 2**15
    band = loop.search_band(params, 27.0, ratio, 1.8)
    counts = [int(params.output_hz_at(b, 0.9, 27.0) * 256 * loop.PERIOD / 8) for b in range(32)]
    assert counts[band] >= 388 > counts[band + 1]
    assert loop.search_band(params, 27.0, 11 + 0x5A3C / 2**15, 1.8) > band


def test_oscillator_params_follow_the_model_curve():
    params = model.params.load(PLANT)
    values = loop.oscillator_params(params, 12, 27.0)
    volts = 0.8
    index = int(np.searchsorted([values[f"k{i}"] for i in range(5)], volts)) - 1
    t = volts - values[f"k{index}"]
    a, b, c, d = (values[f"{name}{index}"] for name in "abcd")
    assert a + t * (b + t * (c + t * d)) == pytest.approx(params.output_hz_at(12, volts, 27.0), rel=1e-9)
    assert loop.lock_tune(params, 12, 27.0, params.output_hz_at(12, volts, 27.0)) == pytest.approx(volts, abs=1e-6)
    with pytest.raises(loop.BenchError):
        loop.lock_tune(params, 12, 27.0, 2e9)


def test_gain_reset_reads_the_header(tmp_path):
    header = tmp_path / "gain.svh"
    header.write_text("// Generated\nlocalparam logic [13:0] DtcGainReset = 14'd4321;\n")
    assert loop.gain_reset(header) == 4321
    header.write_text("// Generated\nlocalparam logic [13:0] DtcGainReset = 5645;\n")
    with pytest.raises(loop.BenchError):
        loop.gain_reset(header)
    with pytest.raises(loop.BenchError):
        loop.gain_reset(tmp_path / "none.svh")


def test_behavioural_blocks_are_found(tmp_path):
    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt cp a b\nbpump a b i = 1u\n.ends cp\n")
    assert loop.behavioural_blocks("avco vtf clk oscillator\nxdut a b meitune\n")
    assert loop.behavioural_blocks("xdut a b meitune\n", [cell])
    assert not loop.behavioural_blocks("xdut a b meitune\nain [fb] [fb_d] to_logic\nvdd vdd 0 1.8\n")
    with pytest.raises(loop.BenchError):
        loop.behavioural_blocks("xdut a b meitune\n", [tmp_path / "none.spice"])
    # words of a control block, such as end and echo, are no elements
    assert not loop.behavioural_blocks("xdut a b meitune\n.control\nif 1\n  op\nend\necho done\n.endc\n")
    assert loop.behavioural_blocks("xdut a b meitune\n.control\nop\n.endc\nbsrc a 0 v=1\n")


def test_decks_declare_every_parameter_the_script_sets():
    settle = loop.spice.compose("loop_settle.spice", [], {"vdd": 1.71, "k0": 0.35, "a0": 1e9, "top": 1.3e9,
                                                           "vtune_start": 0.8, "trim": 6,
                                                           "tune_side": 34.3, "stop": 1e-6, "tmax": 1e-10})
    assert ".param vdd=1.71" in settle
    tran = loop.spice.compose("loop_tran.spice", [], {"vdd": 1.71, "band": 11, "trim": 6, "vtune_start": 0.8,
                                                       "stop": 2e-7, "tmax": 5e-12})
    assert not loop.behavioural_blocks(tran)


def test_model_state_takes_the_step_edge_without_its_step():
    cycle = {"errors": np.array([12e-12, -190e-12]), "residue": np.array([4096, 8192]),
             "gain": np.array([5600, 5601]), "trim": np.array([15, 16]),
             "nodes": np.array([[0.87, 0.86, 0.865], [0.88, 0.87, 0.875]])}
    state = loop.model_state(11, 5, 125.0, cycle, 1)
    assert state["residue"] == 8192 and state["gain"] == 5601 and state["sampler_trim"] == 16
    assert state["error_s"] == pytest.approx(10e-12)
    assert state["filter_v"] == pytest.approx([0.88, 0.87, 0.875]) and state["vtune_v"] == pytest.approx(0.88)
    assert state["band"] == 11 and state["icp_trim"] == 5 and state["frac"] == loop.FRAC
    cycle["residue"][1] = -1
    with pytest.raises(measure.MeasureError):
        loop.model_state(11, 5, 125.0, cycle, 1)


def test_reference_and_divider_logic(tmp_path):
    bench = tmp_path / "bench.sv"
    bench.write_text("""`timescale 1ps/1fs
module bench;
  logic fb = 0, div = 0, ref_clk, close, tick, frozen, done;
  logic [2:0] p = 3'd4;
  logic [13:0] target;
  integer cycles, late;
  loop_reference #(.ANCHOR_PS(20000.0), .LEAD_PS(300.0), .CLOSE_CYCLE(2), .STEP_CYCLE(3), .STEP_PS(200.0))
    reference (.fb, .outside(1'b0), .ref_clk, .close, .frozen, .done);
  loop_divider #(.READ_PS(4100.0)) divider (.div, .p, .target, .tick, .cycles, .late);
  always #5000 fb = !fb;
  initial begin
    #1000 div = 1; #2000 fb = fb; div = 0;
    #10000 div = 1; #2000 div = 0;
  end
  always @(posedge ref_clk) $display("ref %0.1f", $realtime);
  always @(posedge close) $display("close %0.1f", $realtime);
  initial #80000 begin $display("target %0d cycles %0d late %0d", target, cycles, late); $finish; end
endmodule
""")
    program = tmp_path / "bench.vvp"
    sources = [loop.BENCHES / "settle" / "loop_reference.sv", loop.BENCHES / "settle" / "loop_divider.sv", bench]
    import subprocess
    subprocess.run(["iverilog", "-g2012", "-s", "bench", "-o", str(program), *map(str, sources)], check=True)
    lines = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, check=True).stdout.split("\n")
    refs = [float(line.split()[1]) for line in lines if line.startswith("ref ")]
    closes = [float(line.split()[1]) for line in lines if line.startswith("close ")]
    # fb rises every 10 ns from 5 ns, so the anchor is the edge at 25 ns
    assert refs[:5] == pytest.approx([34700.0, 44700.0, 54700.0, 64900.0, 74900.0])
    assert closes == pytest.approx([53700.0])
    assert "target 24 cycles 24 late 0" in lines


def test_rest_conditions_keep_plain_nodes_only():
    log = ("Warning: A2 = 1.14755 is larger than 1.\nvtune = 9.129000e-01\nxdut.xlpf.rb = 9.128846e-01\n"
           "vdd#branch = -1.2e-03\nxdut.xvco.vtf = 9.1e-01\nxdut.xbias.n1 = 1.2\n")
    values = loop.rest_conditions(log, {"vtune", "xdut.xvco.vtf"})
    assert loop.ic_lines(values) == [".ic v(xdut.xlpf.rb)=0.912885 v(xdut.xbias.n1)=1.2"]
    many = "".join(f"n{index} = {index}\n" for index in range(9))
    assert [line.count("v(") for line in loop.ic_lines(loop.rest_conditions(many, set()))] == [8, 1]
    with pytest.raises(loop.BenchError):
        loop.rest_conditions("vdd#branch = 1\nno values here\n", set())


def tank_vectors(cycles=2.0, lag_deg=84.6, growth=0.0, points=161):
    """A tank swinging 1 V about 0.9 V, its coil current lagging by lag_deg, its swing growing by growth over the run."""
    phase = np.linspace(0, cycles * 2 * np.pi, points)
    swing = 0.5 * (1 + growth * phase / phase[-1]) * np.cos(phase)
    return phase, {"time": phase, "v(outp)": 0.9 + swing, "v(outn)": 0.9 - swing,
                   "i(l.xcoil.l1)": 0.02 * np.sin(phase - np.radians(90 - lag_deg)),
                   "v(xvco.s4p)": 1.0 + 0.01 * phase, "v(xvco.vtf)": 0.8 + 0 * phase,
                   "v(clk_out)": 1.8 + 0 * phase, "v(xbias.vbn)": 0.7 + 0 * phase, "v(in)": 0.3 + 0 * phase}


def test_tank_state_where_the_coil_current_passes_zero():
    # With a Q of 10 the current lags the swing by 84.6 degrees, so it passes zero 5.4 degrees after each
    # peak of the swing; the last such zero of the run follows the peak at the end of the first cycle
    phase, vectors = tank_vectors()
    values, swing, coil = loop.tank_nodes(vectors)
    index = int(np.argmin(np.abs(phase - (2 * np.pi + np.radians(5.4)))))
    assert abs(coil) < 0.05
    assert swing == pytest.approx(np.cos(phase[index]), abs=1e-9)
    assert values["xdut.xvco.s4p"] == pytest.approx(1.0 + 0.01 * phase[index])
    assert values["xdut.xvco.vtf"] == pytest.approx(0.8) and values["clk_out"] == pytest.approx(1.8)
    assert values["xdut.in"] == pytest.approx(0.3) and "xdut.xbias.vbn" not in values


def test_tank_state_refuses_a_tank_still_growing_or_absent():
    with pytest.raises(loop.BenchError):
        loop.tank_nodes(tank_vectors(growth=0.05)[1])
    _, vectors = tank_vectors()
    with pytest.raises(loop.BenchError):
        loop.tank_nodes({"v(outp)": vectors["v(outp)"], "v(outn)": vectors["v(outp)"], "i(l.xcoil.l1)": vectors["i(l.xcoil.l1)"]})
    with pytest.raises(loop.BenchError):
        loop.tank_nodes({"v(outp)": vectors["v(outp)"], "v(outn)": vectors["v(outn)"]})


def test_start_state_needs_the_same_tank_nodes_in_both_runs():
    rest = {"vtune": 0.9, "xdut.outp": 0.9, "xdut.xvco.s4p": 0.9, "xdut.xcp.ne": 0.2, "clk_out": 1.8}
    tank = {"xdut.outp": 1.4, "xdut.xvco.s4p": 1.1, "clk_out": 1.7}
    state = loop.start_state(rest, tank)
    assert state == {"vtune": 0.9, "xdut.outp": 1.4, "xdut.xvco.s4p": 1.1, "xdut.xcp.ne": 0.2, "clk_out": 1.7}
    with pytest.raises(loop.BenchError):
        loop.start_state(rest, {**tank, "xdut.xvco.s9p": 1.0})
    with pytest.raises(loop.BenchError):
        loop.start_state({**rest, "xdut.xdiv2.hold1": 0.7}, tank)


def test_pattern_of_the_fractional_word():
    assert loop.pattern_cycles(0x9000) == 8
    assert loop.pattern_cycles(0x8000) == 1
    with pytest.raises(loop.BenchError):
        loop.pattern_cycles(0x5A3C)


def run_reference(folder, outside, drift_ps=0.0):
    """Reference edges, step edge and done time of loop_reference stepping on lock, with feedback every
    10 ns from 5 ns (moved by drift_ps a cycle) and the lock detector's outside held."""
    bench = folder / "bench.sv"
    bench.write_text(f"""`timescale 1ps/1fs
module bench;
  logic fb = 0, ref_clk, close, frozen, done;
  real edge_ps = 5000.0;
  loop_reference #(.ANCHOR_PS(20000.0), .LEAD_PS(300.0), .CLOSE_CYCLE(2), .STEP_CYCLE(15), .STEP_PS(200.0),
                   .STEP_ON_LOCK(1'b1), .LOCK_CYCLES(4), .MEAN_CYCLES(4), .SETTLED_CYCLES(3), .SETTLED_PS(8.0), .STEP_DELAY(3),
                   .AFTER_CYCLES(2))
    reference (.fb, .outside(1'b{outside}), .ref_clk, .close, .frozen, .done);
  initial forever begin
    #(edge_ps - $realtime) fb = 1;
    #(2000.0) fb = 0;
    edge_ps = edge_ps + 10000.0 + {drift_ps};
  end
  always @(posedge ref_clk) $display("ref %0.1f", $realtime);
  always @(posedge frozen) $display("frozen %0.1f", $realtime);
  always @(posedge done) begin $display("done %0.1f", $realtime); $finish; end
  initial #400000 $finish;
endmodule
""")
    program = folder / "bench.vvp"
    sources = [loop.BENCHES / "settle" / "loop_reference.sv", bench]
    import subprocess
    subprocess.run(["iverilog", "-g2012", "-s", "bench", "-o", str(program), *map(str, sources)], check=True)
    lines = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, check=True,
                           cwd=folder).stdout.split("\n")
    refs = [float(line.split()[1]) for line in lines if line.startswith("ref ")]
    done = [float(line.split()[1]) for line in lines if line.startswith("done ")]
    return refs, loop.read_step(folder / "step_edge.txt"), done


def test_reference_steps_once_lock_has_held(tmp_path):
    # Watching starts after edge 2; four edges inside and three settled means first hold at edge 8
    refs, step, done = run_reference(tmp_path, outside=0)
    assert step == 11
    assert np.diff(refs)[:10] == pytest.approx([10000.0] * 10)
    assert refs[11] - refs[10] == pytest.approx(10200.0)
    assert done == pytest.approx([refs[13] + 6000.0])


def test_reference_steps_at_its_last_cycle_without_lock(tmp_path):
    refs, step, done = run_reference(tmp_path, outside=1)
    assert step == 15
    assert refs[15] - refs[14] == pytest.approx(10200.0)
    assert done == pytest.approx([refs[17] + 6000.0])


def test_reference_waits_while_the_mean_error_drifts(tmp_path):
    # A feedback edge 5 ps later every cycle moves the four-cycle mean 5 ps a cycle, past 8 ps in three
    refs, step, _ = run_reference(tmp_path, outside=0, drift_ps=5.0)
    assert step == 15


def test_settling_window_needs_every_cycle_after_the_step():
    errors = np.zeros(loop.SETTLE_STEP_CYCLE + loop.SETTLE_AFTER_CYCLES)
    assert loop.window_after(errors, loop.SETTLE_STEP_CYCLE).size == loop.SETTLE_AFTER_CYCLES
    with pytest.raises(measure.MeasureError):
        loop.window_after(errors, loop.SETTLE_STEP_CYCLE + 1)


def test_settling_run_reaches_the_window_after_a_forced_step():
    # the anchor's feedback edge at most a period late, done 6 ns after edge SETTLE_AFTER_CYCLES past the step
    anchor_ns = loop.SETTLE_ANCHOR_NS + 10
    done_ns = anchor_ns + (loop.SETTLE_STEP_CYCLE + loop.SETTLE_AFTER_CYCLES + 1) * 10 + 6
    assert loop.settle_stop_ns() > done_ns


def test_read_step_needs_one_edge_number(tmp_path):
    (tmp_path / "step_edge.txt").write_text("12\n")
    assert loop.read_step(tmp_path / "step_edge.txt") == 12
    (tmp_path / "step_edge.txt").write_text("12 13\n")
    with pytest.raises(measure.MeasureError):
        loop.read_step(tmp_path / "step_edge.txt")
    with pytest.raises(measure.MeasureError):
        loop.read_step(tmp_path / "none.txt")


def test_tank_output_is_half_the_tank():
    time = np.linspace(0, 4e-9, 4001)
    swing = np.sin(2 * np.pi * 2.4e9 * time + 0.3)
    vectors = {"time": time, "v(outp)": 1 + swing / 2, "v(outn)": 1 - swing / 2}
    assert loop.tank_output_hz(vectors) == pytest.approx(1.2e9, rel=1e-4)
    with pytest.raises(loop.BenchError):
        loop.tank_output_hz({"time": time, "v(outp)": vectors["v(outp)"]})
    with pytest.raises(loop.BenchError):
        loop.tank_output_hz({name: vector[:1000] for name, vector in vectors.items()})


# Routed delays and the MMD's load time

DELAYS_TEXT = """[slow]
liberty = "sky130_fd_sc_hd__ss_100C_1v60"
p_ns = 2.298
d_ns = 2.625
[typical]
liberty = "sky130_fd_sc_hd__tt_025C_1v80"
p_ns = 1.181
d_ns = 0.21
[fast]
liberty = "sky130_fd_sc_hd__ff_n40C_1v95"
p_ns = 0.762
d_ns = 0.949
"""


def test_delays_follow_the_corner_and_the_bridge(tmp_path, capsys):
    table = tmp_path / "delays.toml"
    table.write_text(DELAYS_TEXT)
    assert loop.read_delays("ss", table) == {"p_ns": 2.298, "d_ns": 2.625}
    assert loop.read_delays("ff", table)["p_ns"] == pytest.approx(0.762)
    # p stays inside the settling run's module, so only d loses the bridge's 300 ps there
    assert loop.logic_delays(loop.read_delays("ss", table), {"d_ns"}) == pytest.approx({"P_PS": 2298.0, "D_PS": 2325.0})
    assert loop.logic_delays(loop.read_delays("tt", table), {"p_ns", "d_ns"}) == pytest.approx({"P_PS": 881.0, "D_PS": 0.0})
    assert "below the 300 ps bridge" in capsys.readouterr().out


def test_delays_refuse_a_missing_or_garbled_table(tmp_path):
    table = tmp_path / "delays.toml"
    with pytest.raises(loop.BenchError, match="routed logic delays"):
        loop.read_delays("ss", table)
    table.write_text("[slow\np_ns = 2.3\n")
    with pytest.raises(loop.BenchError, match="not TOML"):
        loop.read_delays("ss", table)
    table.write_text(DELAYS_TEXT.replace("[fast]", "[quick]"))
    with pytest.raises(loop.BenchError, match=r"no \[fast\]"):
        loop.read_delays("ff", table)
    table.write_text(DELAYS_TEXT.replace("p_ns = 2.298", 'p_ns = "2.298"'))
    with pytest.raises(loop.BenchError, match="p_ns"):
        loop.read_delays("ss", table)
    table.write_text(DELAYS_TEXT.replace("d_ns = 2.625\n", ""))
    with pytest.raises(loop.BenchError, match="d_ns"):
        loop.read_delays("ss", table)
    with pytest.raises(loop.BenchError):
        loop.read_delays("sf", table)


def test_mmd_reads_five_periods_and_its_gates_after_div():
    assert loop.mmd_read_ps("ss", 1.2e9) == pytest.approx(4455.0, abs=0.5)
    assert loop.mmd_read_ps("tt", 1.2e9) == pytest.approx(4394.5, abs=0.5)
    assert loop.mmd_read_ps("ff", 1.2e9) == pytest.approx(4356.8, abs=0.5)
    with pytest.raises(loop.BenchError):
        loop.mmd_read_ps("fs", 1.2e9)


# Modulus bits against the MMD's load at the slow corner

MODULUS_BENCH = """`timescale 1ps/1fs
module bench;
  parameter real READ_PS = 4412.0;
  parameter real P_PS = 2298.0;
  parameter real CLK_PS = 824.742;
  parameter integer READS = 72;
  logic div = 0, fb = 0, rst_n = 1;
  logic [2:0] p_logic, p;
  logic [7:0] d;
  logic [4:0] o;
  logic byp, tick;
  logic [13:0] target;
  integer cycles, late, last_cycles = 0, reads = 0;
  real start = 20000.0, dtc_ps;

  loop_logic logic_core (.clk(fb), .div, .rst_n, .q(1'b0), .int_mode(1'b0), .lms_en(1'b0), .lms_mu(3'd4),
                         .frac(16'h9000), .g_preset(14'd5645), .p(p_logic), .d, .o, .byp);
  loop_divider #(.READ_PS(READ_PS)) divider (.div, .p, .target, .tick, .cycles, .late);

  // p reaches the MMD P_PS after the logic sets it
  always @(p_logic) p <= #(P_PS) p_logic;

  // DTC from 1.08 ns at code 0 to 2.68 ns at code 255 (transistor runs at ss)
  always @(posedge div) begin
    dtc_ps = 1080.0 + 1600.0 * d / 255.0;
    fb <= #(dtc_ps) 1'b1;
    fb <= #(dtc_ps + 2000.0) 1'b0;
  end

  // Raise div once the clk count reaches the sum of the moduli read
  initial begin
    #500 rst_n = 0;
    #500 rst_n = 1;
    #(start - $realtime) div = 1;
    #2000 div = 0;
  end
  always @(cycles) if (cycles > 0) begin
    $display("modulus %0d", cycles - last_cycles);
    last_cycles = cycles;
    reads = reads + 1;
    if (reads == READS) begin
      $display("late %0d", late);
      $finish;
    end
    #(start + cycles * CLK_PS - $realtime) div = 1;
    #2000 div = 0;
  end
endmodule
"""


def run_modulus_bench(folder, rtl, p_ps):
    """Moduli read by the behavioural MMD and its late count, with the loop logic of folder rtl."""
    print(f"modulus bench: {rtl}, p {p_ps:.0f} ps after its clock", flush=True)
    bench = folder / "bench.sv"
    bench.write_text(MODULUS_BENCH)
    program = folder / "bench.vvp"
    read_ps = loop.mmd_read_ps("ss", 1.2125e9)
    command = ["iverilog", "-g2012", "-s", "bench", "-o", str(program), "-y", str(rtl), "-Y", ".sv", "-I", str(rtl),
               f"-Pbench.READ_PS={read_ps:.1f}", f"-Pbench.P_PS={p_ps:.1f}",
               str(rtl / "loop_logic.sv"), str(loop.BENCHES / "settle" / "loop_divider.sv"), str(bench)]
    subprocess.run(command, check=True, capture_output=True)
    lines = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, check=True).stdout.split("\n")
    moduli = [int(line.split()[1]) for line in lines if line.startswith("modulus ")]
    late = [int(line.split()[1]) for line in lines if line.startswith("late ")]
    assert len(late) == 1, "the modulus bench ended without its late count"
    return moduli, late[0]


def test_p_on_div_is_loaded_on_time_at_ss(tmp_path):
    # The slow corner's routed p, loaded on the MMD's m1 at ss: every carry lands
    delays = loop.read_delays("ss")
    moduli, late = run_modulus_bench(tmp_path, ROOT / "rtl", delays["p_ns"] * 1e3)
    assert late == 0
    # Reset gives one modulus 11, then FRAC 0x9000 gives 12 seven times and 13 once in every eight (N 12.125)
    assert moduli[0] == 11
    assert moduli[1:65] == ([12] * 7 + [13]) * 8
    assert np.mean(moduli[1:65]) == 12.125


def test_p_on_fb_misses_its_load_at_ss(tmp_path):
    # The planted bug registers p on fb again, with finding 67's routed 2.81 ns after fb
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    patch = ROOT / "tests" / "faults" / "p_on_fb.patch"
    subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(patch)], check=True, capture_output=True)
    assert "posedge clk or negedge rst_n) begin\n        if (!rst_n)\n            p <=" in (rtl / "frac_acc.sv").read_text()
    moduli, late = run_modulus_bench(tmp_path, rtl, 2810.0)
    # The carrying cycles have the highest codes, so each modulus 13 reaches the MMD late and is lost
    assert late > 0
    assert np.mean(moduli[1:65]) == 12.0


def test_both_tops_compile_with_the_routed_delays(tmp_path):
    delays = loop.read_delays("ss")
    for top, bridged in (("settle_cosim", {"d_ns"}), ("loop_cosim", {"p_ns", "d_ns"})):
        print(f"compile {top}", flush=True)
        parameters = {name: f"{value:.1f}" for name, value in loop.logic_delays(delays, bridged).items()}
        assert loop.compile_logic(tmp_path, top, parameters).exists()
