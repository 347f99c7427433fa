"""DTC bench measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dtc  # noqa: E402

VDD = 1.8
STEP = 1e-12


def ramp_wave(time, edges, rising=True, slew=20e-12):
    # Square wave with linear edges of the given slew, starting low when rising
    wave = np.zeros_like(time)
    for index, edge in enumerate(edges):
        up = rising if index % 2 == 0 else not rising
        part = np.clip((time - edge) / slew + 0.5, 0, 1)
        wave = wave + (part if up else -part)
    return VDD * (wave if rising else 1 + wave)


def delay_line(count=dtc.CODES, start=1e-9, lsb=4e-12, bow=0.0):
    codes = np.arange(count)
    shape = (codes / (count - 1)) * (1 - codes / (count - 1))
    return start + lsb * codes + bow * 4 * shape


# Converter linearity

def test_linearity_of_a_straight_line():
    figures = dtc.linearity(delay_line())
    assert figures["range"] == pytest.approx(255 * 4e-12, rel=1e-9, abs=0)
    assert figures["lsb"] == pytest.approx(4e-12, rel=1e-9, abs=0)
    assert figures["inl"] < 1e-18
    assert figures["dnl"] < 1e-18


def test_linearity_of_a_bow():
    # A parabola of 2 ps peak above its chord leaves 2/3 ps on each side of the best-fit line
    figures = dtc.linearity(delay_line(bow=2e-12))
    assert figures["range"] == pytest.approx(255 * 4e-12, rel=1e-9, abs=0)
    assert figures["inl"] == pytest.approx(2e-12 * 2 / 3, rel=0.01, abs=0)


def test_linearity_finds_one_bad_step_either_way():
    for sign in (1, -1):
        delays = delay_line()
        delays[100:] += sign * 3e-12
        figures = dtc.linearity(delays)
        assert figures["dnl"] == pytest.approx(3e-12 - 3e-12 / 255, rel=0.01, abs=0)
        assert figures["lsb"] == pytest.approx(4e-12 + sign * 3e-12 / 255, rel=1e-6, abs=0)


def test_linearity_of_sparse_codes():
    codes = np.arange(0, dtc.CODES, 17)
    assert codes[-1] == 255
    figures = dtc.linearity(delay_line()[codes], codes)
    assert figures["lsb"] == pytest.approx(4e-12, rel=1e-9, abs=0)
    assert figures["dnl"] < 1e-18


def test_linearity_refuses_a_falling_line():
    with pytest.raises(dtc.BenchError):
        dtc.linearity(delay_line()[::-1])


@pytest.mark.parametrize("delays", [[], [1e-9, 2e-9], [1e-9, np.nan, 2e-9, 3e-9]])
def test_linearity_refuses_missing_delays(delays):
    with pytest.raises(dtc.BenchError):
        dtc.linearity(delays)


# Linearity from the bit steps

def binary_delays(bow=0.0, bit_errors=None):
    # Delay of every code from its bits' own steps and a bow, as fit.binary_table builds it
    steps = 4e-12 * 2.0 ** np.arange(8) + (0 if bit_errors is None else np.asarray(bit_errors))
    codes = np.arange(dtc.CODES)
    ones = (codes[:, None] >> np.arange(8)[None, :]) & 1
    total = ones @ steps
    return 1e-9 + total + bow * (total ** 2 - ones @ steps ** 2)


def test_bit_linearity_of_a_bowed_converter():
    delays = binary_delays(bow=-2e7)
    codes = dtc.CONVERTER_CODES
    figures = dtc.bit_linearity(codes, delays[codes])
    swept = dtc.linearity(delays)
    assert swept["inl"] > 1e-12
    assert figures["inl"] == pytest.approx(swept["inl"], rel=1e-6, abs=0)
    assert figures["table"] == pytest.approx(delays - delays[0], rel=0, abs=1e-18)
    assert figures["range"] == pytest.approx(delays[255] - delays[0], rel=1e-12, abs=0)
    assert figures["bow"] == pytest.approx(-2e7, rel=1e-6, abs=0)
    assert figures["superposition"] < 1e-18


def test_bit_linearity_finds_a_bad_msb_either_way():
    for sign in (1, -1):
        errors = np.zeros(8)
        errors[7] = sign * 3e-12
        delays = binary_delays(bit_errors=errors)
        figures = dtc.bit_linearity(dtc.CONVERTER_CODES, delays[dtc.CONVERTER_CODES])
        step = figures["table"][128] - figures["table"][127]
        assert step == pytest.approx(4e-12 + sign * 3e-12, rel=1e-9, abs=0)
        assert figures["inl"] == pytest.approx(dtc.linearity(delays)["inl"], rel=1e-6, abs=0)


def test_bit_linearity_reports_a_miss_at_a_mixed_code_either_way():
    delays = binary_delays(bow=-2e7)
    for sign in (1, -1):
        measured = delays[dtc.CONVERTER_CODES].copy()
        measured[dtc.CONVERTER_CODES.index(3)] += sign * 0.5e-12
        figures = dtc.bit_linearity(dtc.CONVERTER_CODES, measured)
        assert figures["superposition"] == pytest.approx(0.5e-12, rel=0.02, abs=0)
        assert figures["table"][3] == pytest.approx(delays[3] - delays[0], abs=0.01e-12)


def test_bit_linearity_takes_the_range_from_the_measured_ends():
    delays = binary_delays()
    measured = delays[dtc.CONVERTER_CODES].copy()
    measured[-1] += 2e-12
    figures = dtc.bit_linearity(dtc.CONVERTER_CODES, measured)
    assert figures["range"] == pytest.approx(delays[255] - delays[0] + 2e-12, rel=1e-12, abs=0)
    assert figures["lsb"] == pytest.approx(figures["range"] / 255, rel=1e-12, abs=0)


@pytest.mark.parametrize("drop", [0, 16, 255])
def test_bit_linearity_refuses_a_missing_code(drop):
    codes = [code for code in dtc.CONVERTER_CODES if code != drop]
    with pytest.raises(dtc.BenchError):
        dtc.bit_linearity(codes, binary_delays()[codes])


def test_bit_linearity_refuses_garbled_delays():
    codes = dtc.CONVERTER_CODES
    delays = binary_delays()[codes]
    with pytest.raises(dtc.BenchError):
        dtc.bit_linearity(codes, np.where(np.arange(len(codes)) == 4, np.nan, delays))
    with pytest.raises(dtc.BenchError):
        dtc.bit_linearity(codes, delays[:-1])
    with pytest.raises(dtc.BenchError):
        dtc.bit_linearity([*codes, 85], [*delays, delays[codes.index(85)]])
    with pytest.raises(dtc.BenchError):
        dtc.bit_linearity(codes, 2e-9 - delays)


# Code sequences

def fake_runs(monkeypatch):
    # Stand in for ngspice: each cycle's delay is its own index in ps
    runs = []

    def code_run(setting, name, codes, probed, temp=None):
        runs.append(list(codes))
        cycles = np.arange(len(codes)) * 1e-12
        return cycles, cycles + 2e-9, 1e-4

    monkeypatch.setattr(dtc, "probe", lambda setting, temp=None: (1e-9, 2e-9, 50e-12))
    monkeypatch.setattr(dtc, "code_run", code_run)
    return runs


def test_converter_codes_each_follow_the_same_code(monkeypatch):
    runs = fake_runs(monkeypatch)
    delays, high_times, _ = dtc.converter_codes(None)
    sequence = runs[0]
    assert sequence[0::2] == dtc.CONVERTER_CODES
    assert sequence[1::2] == dtc.CONVERTER_CODES
    assert list(delays * 1e12) == pytest.approx(list(range(1, len(sequence), 2)))
    assert len(high_times) == len(dtc.CONVERTER_CODES)


def test_sweep_skips_its_first_cycle(monkeypatch):
    runs = fake_runs(monkeypatch)
    delays, _, _ = dtc.code_sweep(None)
    assert runs[0] == [0, *range(dtc.CODES)]
    assert len(delays) == dtc.CODES
    assert delays[0] == pytest.approx(1e-12, abs=1e-18)


# Runs on a mismatch sample

def fake_bench(monkeypatch, tmp_path, seed):
    called = []
    delays = binary_delays()[dtc.CONVERTER_CODES]

    def converter_codes(setting, temp=None):
        called.append("converter")
        return delays, np.full(len(delays), 2e-9), 1e-4

    def code_sweep(setting, temp=None):
        called.append("sweep")
        every = binary_delays()
        return every, np.full(len(every), 2e-9), 1e-4

    def sampler_check(setting, temp=None):
        called.append("sampler")
        raise dtc.BenchError("sampler stand-in")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    monkeypatch.setattr(sys, "argv", ["dtc.py"])
    monkeypatch.setattr(dtc, "converter_codes", converter_codes)
    monkeypatch.setattr(dtc, "code_sweep", code_sweep)
    monkeypatch.setattr(dtc, "sampler_check", sampler_check)
    return called


def test_sampled_run_sweeps_and_leaves_the_sampler_out(monkeypatch, tmp_path, capsys):
    called = fake_bench(monkeypatch, tmp_path, "3")
    assert dtc.main() == 0
    out = capsys.readouterr().out
    assert called == ["sweep"]
    assert "sampler checks left out" in out
    assert "inl_ps = " in out and "range_ns = " in out and "inl_bits_ps" not in out
    assert "bbpd_" not in out and "trim_" not in out
    assert (tmp_path / "delays.txt").exists()


def test_corner_run_checks_the_sampler(monkeypatch, tmp_path, capsys):
    called = fake_bench(monkeypatch, tmp_path, "")
    assert dtc.main() == 1
    assert called == ["converter", "sampler"]
    assert "left out" not in capsys.readouterr().out


def test_shortest_high_time_in_both_orders():
    assert dtc.shortest([2.0e-9, 1.5e-9]) == 1.5e-9
    assert dtc.shortest([1.5e-9, 2.0e-9]) == 1.5e-9
    with pytest.raises(dtc.BenchError):
        dtc.shortest([])


def test_trim_figures_of_a_known_trim():
    steps = np.full(31, 3e-12)
    steps[4] = 5e-12
    steps[20] = 1e-12
    delays = np.concatenate([[50e-12], 50e-12 + np.cumsum(steps)])
    span, largest, smallest = dtc.trim_figures(delays)
    assert span == pytest.approx(93e-12, rel=1e-9, abs=0)
    assert largest == pytest.approx(5e-12, rel=1e-9, abs=0)
    assert smallest == pytest.approx(1e-12, rel=1e-9, abs=0)
    span, largest, smallest = dtc.trim_figures(delays[::-1])
    assert span == pytest.approx(-93e-12, rel=1e-9, abs=0)
    assert largest == pytest.approx(-1e-12, rel=1e-9, abs=0)
    assert smallest == pytest.approx(-5e-12, rel=1e-9, abs=0)


@pytest.mark.parametrize("delays", [np.zeros(16), np.zeros(31), np.full(32, np.nan)])
def test_trim_figures_refuse_a_short_trim(delays):
    with pytest.raises(dtc.BenchError):
        dtc.trim_figures(delays)


def test_reach_of_a_known_trim():
    # 3 ps a code, with the decision 5 ps ahead of zero lead at mid code
    delays = 100e-12 + 3e-12 * np.arange(32)
    low, high = dtc.reach(delays, 5e-12)
    assert low == pytest.approx(48e-12 - 5e-12, rel=1e-9, abs=0)
    assert high == pytest.approx(45e-12 + 5e-12, rel=1e-9, abs=0)
    low, high = dtc.reach(delays, -5e-12)
    assert low == pytest.approx(53e-12, rel=1e-9, abs=0)
    assert high == pytest.approx(40e-12, rel=1e-9, abs=0)


def test_reach_refuses_missing_inputs():
    with pytest.raises(dtc.BenchError):
        dtc.reach(np.zeros(16), 0.0)
    with pytest.raises(dtc.BenchError):
        dtc.reach(np.zeros(32), None)


# Edge pairing

def edge_waves(delays, high_times, period=9e-9, first=5e-9):
    starts = first + period * np.arange(len(delays))
    time = np.arange(0, first + period * len(delays), STEP)
    in_edges = np.ravel([[start, start + 2.5e-9] for start in starts])
    out_edges = np.ravel([[start + delay, start + delay + high]
                          for start, delay, high in zip(starts, delays, high_times)])
    return {"time": time, "v(in)": ramp_wave(time, in_edges), "v(out)": ramp_wave(time, out_edges)}, starts


def test_output_edges_of_known_delays():
    delays = [1.0e-9, 2.0e-9, 1.5e-9]
    highs = [1.8e-9, 1.7e-9, 1.9e-9]
    waves, starts = edge_waves(delays, highs)
    in_edges, rises, falls = dtc.output_edges(waves, VDD, 3, 9e-9)
    assert in_edges == pytest.approx(starts, abs=0.05e-12)
    assert rises - in_edges == pytest.approx(delays, abs=0.05e-12)
    assert falls - rises == pytest.approx(highs, abs=0.05e-12)


def test_output_edges_refuse_an_inverted_output():
    # Swapped output edges must not pass as a longer delay
    waves, _ = edge_waves([1.0e-9, 1.2e-9], [1.8e-9, 1.8e-9])
    waves["v(out)"] = VDD - waves["v(out)"]
    with pytest.raises(dtc.BenchError):
        dtc.output_edges(waves, VDD, 2, 9e-9)


def test_output_edges_refuse_a_missing_edge():
    waves, _ = edge_waves([1.0e-9, 1.0e-9], [1.8e-9, 1.8e-9])
    with pytest.raises(dtc.BenchError):
        dtc.output_edges(waves, VDD, 3, 9e-9)
    waves["v(out)"] = np.zeros_like(waves["time"])
    with pytest.raises(dtc.BenchError):
        dtc.output_edges(waves, VDD, 2, 9e-9)


def test_output_edges_refuse_a_garbled_wave():
    waves, _ = edge_waves([1.0e-9, 1.0e-9], [1.8e-9, 1.8e-9])
    waves["v(out)"][5000] = np.nan
    with pytest.raises(dtc.BenchError):
        dtc.output_edges(waves, VDD, 2, 9e-9)


# Code step timing

def code_waves(codes, delay, lag):
    waves, starts = edge_waves([delay] * len(codes), [1.8e-9] * len(codes))
    time = waves["time"]
    for bit in range(8):
        level = np.full_like(time, VDD * ((codes[0] >> bit) & 1))
        for cycle in range(1, len(codes)):
            step = starts[cycle - 1] + delay + lag
            level[time >= step] = VDD * ((codes[cycle] >> bit) & 1)
        waves[f"v(d{bit})"] = level
    return waves


@pytest.mark.parametrize("lag", [0.3e-9, 0.6e-9])
def test_code_steps_inside_the_window(lag):
    codes = [0, 1, 2, 255]
    waves = code_waves(codes, 1.0e-9, lag)
    in_edges, rises, _ = dtc.output_edges(waves, VDD, len(codes), 9e-9)
    lags = dtc.check_code_steps(waves, VDD, codes, in_edges, rises)
    assert lags == pytest.approx([lag] * 3, abs=1e-12)


def test_code_steps_of_repeated_codes():
    codes = [0, 0, 255, 255]
    waves = code_waves(codes, 1.0e-9, 0.4e-9)
    in_edges, rises, _ = dtc.output_edges(waves, VDD, len(codes), 9e-9)
    lags = dtc.check_code_steps(waves, VDD, codes, in_edges, rises)
    assert lags == pytest.approx([0.4e-9], abs=1e-12)


def test_code_steps_refuse_pins_that_move_within_a_repeated_code():
    # A pulse on d1 between the last two cycles, back before the next edge
    waves = code_waves([0, 1, 1, 1], 1.0e-9, 0.4e-9)
    in_edges, rises, _ = dtc.output_edges(waves, VDD, 4, 9e-9)
    lags = dtc.check_code_steps(waves, VDD, [0, 1, 1, 1], in_edges, rises)
    assert len(lags) == 1
    time = waves["time"]
    waves["v(d1)"] = np.where((time > 25e-9) & (time < 26e-9), VDD, waves["v(d1)"])
    with pytest.raises(dtc.BenchError):
        dtc.check_code_steps(waves, VDD, [0, 1, 1, 1], in_edges, rises)


@pytest.mark.parametrize("lag", [-0.1e-9, 0.1e-9, 0.8e-9])
def test_code_steps_outside_the_window(lag):
    codes = [0, 1, 2, 255]
    waves = code_waves(codes, 1.0e-9, lag)
    in_edges, rises, _ = dtc.output_edges(waves, VDD, len(codes), 9e-9)
    with pytest.raises(dtc.BenchError):
        dtc.check_code_steps(waves, VDD, codes, in_edges, rises)


def test_code_steps_refuse_a_wrong_code():
    waves = code_waves([0, 1, 2, 3], 1.0e-9, 0.4e-9)
    in_edges, rises, _ = dtc.output_edges(waves, VDD, 4, 9e-9)
    with pytest.raises(dtc.BenchError):
        dtc.check_code_steps(waves, VDD, [0, 1, 3, 3], in_edges, rises)


# Sampler decisions

def test_decision_point_between_two_leads():
    leads = np.array([20, 15, 10, 5, 0, -5]) * 1e-12
    assert dtc.decision_point(leads, [1, 1, 1, 0, 0, 0]) == pytest.approx(7.5e-12)
    assert dtc.decision_point(leads[::-1], [0, 0, 0, 1, 1, 1]) == pytest.approx(7.5e-12)


@pytest.mark.parametrize("decisions", [[0, 0, 0, 1, 1, 1], [1, 1, 0, 1, 0, 0], [1, 1, 1, 1, 1, 1]])
def test_decision_point_refuses_a_wrong_polarity(decisions):
    leads = np.array([20, 15, 10, 5, 0, -5]) * 1e-12
    assert dtc.decision_point(leads, decisions) is None


def test_decision_point_refuses_missing_decisions():
    with pytest.raises(dtc.BenchError):
        dtc.decision_point([10e-12, 0.0], [1])


def test_agreement_of_the_two_orders():
    assert dtc.agreement(2.0e-12, 2.5e-12) == pytest.approx(0.5e-12)
    assert dtc.agreement(2.5e-12, 2.0e-12) == pytest.approx(0.5e-12)
    assert dtc.agreement(1.0e-12, 3.0e-12) is None
    assert dtc.agreement(3.0e-12, 1.0e-12) is None
    assert dtc.agreement(None, 1.0e-12) is None
    assert dtc.agreement(1.0e-12, None) is None


def test_resolve_time_skips_leads_inside_the_margin():
    leads = np.array([3, 2, 1.5, 0.5, -0.5, -1.5, -2]) * 1e-12
    settles = np.array([0.20, 0.25, 0.30, 1.50, 1.40, 0.35, 0.22]) * 1e-9
    assert dtc.resolve_time(leads, settles, 0.0) == pytest.approx(0.35e-9)
    assert dtc.resolve_time(leads[::-1], settles[::-1], 0.0) == pytest.approx(0.35e-9)
    settles[2], settles[5] = settles[5], settles[2]
    assert dtc.resolve_time(leads, settles, 0.0) == pytest.approx(0.35e-9)


def test_resolve_time_needs_both_sides():
    with pytest.raises(dtc.BenchError):
        dtc.resolve_time([3e-12, 2e-12, 0.5e-12], [0.2e-9, 0.2e-9, 1e-9], 0.0)
    with pytest.raises(dtc.BenchError):
        dtc.resolve_time([3e-12, -2e-12], [0.2e-9, 0.2e-9], None)


def test_cycle_outcomes_of_a_known_q():
    clocks = np.array([5e-9, 10e-9, 15e-9])
    time = np.arange(0, 20e-9, STEP)
    q = ramp_wave(time, [5.3e-9, 15.8e-9])
    levels, settles, held = dtc.cycle_outcomes(time, q, VDD, clocks, 20e-9)
    assert list(levels) == [1, 1, 0]
    assert settles[0] == pytest.approx(0.3e-9, abs=0.05e-12)
    assert np.isnan(settles[1])
    assert settles[2] == pytest.approx(0.8e-9, abs=0.05e-12)
    assert held


def test_cycle_outcomes_see_a_glitch():
    clocks = np.array([5e-9, 10e-9])
    time = np.arange(0, 15e-9, STEP)
    q = ramp_wave(time, [5.3e-9, 7e-9, 7.1e-9])
    levels, settles, held = dtc.cycle_outcomes(time, q, VDD, clocks, 15e-9)
    assert list(levels) == [1, 1]
    assert settles[0] == pytest.approx(2.1e-9, abs=0.05e-12)
    assert not held


# Simulator output

def test_read_measure():
    assert dtc.read_measure("idtc = -1.25e-04 at= 0\n", "idtc") == -1.25e-4
    for text in ["", "idtc = failed\n", "idtc = nan\n", "idtcx = 1\n"]:
        with pytest.raises(dtc.BenchError):
            dtc.read_measure(text, "idtc")


def test_read_raw_refuses_missing_and_cut_files(tmp_path):
    with pytest.raises(dtc.BenchError):
        dtc.read_raw(tmp_path / "none.raw")
    header = "Title: x\nNo. Variables: 2\nNo. Points: 3\nVariables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\nBinary:\n"
    path = tmp_path / "cut.raw"
    path.write_bytes(header.encode() + np.arange(4, dtype=np.float64).tobytes())
    with pytest.raises(dtc.BenchError):
        dtc.read_raw(path)
    path.write_bytes(header.encode() + np.arange(6, dtype=np.float64).tobytes())
    waves = dtc.read_raw(path)
    assert list(waves["time"]) == [0, 2, 4]
    assert list(waves["v(out)"]) == [1, 3, 5]


# Stimulus

def test_stepped_source_holds_and_steps():
    assert dtc.stepped_source("X", "n", [1, 1, 1], [1e-9, 2e-9]) == "VX n 0 {vdd}"
    assert dtc.stepped_source("X", "n", [0, 0], [1e-9]) == "VX n 0 0"
    line = dtc.stepped_source("X", "n", [0, 1, 1, 0], [1e-9, 2e-9, 3e-9])
    points = line[line.index("(") + 1:-1].split()
    times = [float(value) for value in points[0::2]]
    levels = points[1::2]
    assert times == pytest.approx([0, 1e-9, 1e-9 + dtc.EDGE, 3e-9, 3e-9 + dtc.EDGE])
    assert levels == ["0", "0", "{vdd}", "{vdd}", "0"]


def test_stimulus_drives_every_pin():
    lines = dtc.stimulus([5e-9], [4.9e-9], 2e-9, [5], [], [16], [])
    nodes = [line.split()[1] for line in lines]
    assert nodes == ["edge_src", "ref_src", *(f"code{bit}_src" for bit in range(8)),
                     *(f"trim{bit}_src" for bit in range(5))]
    assert [line.split()[3] for line in lines[2:10]] == ["{vdd}", "0", "{vdd}", "0", "0", "0", "0", "0"]
    assert [line.split()[3] for line in lines[10:]] == ["0", "0", "0", "0", "{vdd}"]
