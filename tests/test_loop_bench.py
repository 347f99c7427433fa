"""Loop bench measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import loop  # noqa: E402
import measure  # noqa: E402


def square(time, period, delay):
    phase = np.mod(time - delay, period)
    return 1.8 * (np.clip(phase / 20e-12, 0, 1) - np.clip((phase - period / 2) / 20e-12, 0, 1))


def write_waves(path, time, *columns):
    np.savetxt(path, np.column_stack([time, *columns]))


def fit_waves(folder, low_hz, high_hz, delay):
    """clk at low_hz before FIT_NS and high_hz after, and div rising delay after every 12th clk edge."""
    time = np.arange(0, 2 * loop.FIT_NS * 1e-9, 2e-12)
    switch = loop.FIT_NS * 1e-9
    phase = np.where(time < switch, time * low_hz, switch * low_hz + (time - switch) * high_hz)
    clock = 1.8 * (np.mod(phase, 1.0) < 0.5)
    edges = measure.crossings(time, clock, 0.9)
    divided = np.zeros_like(time)
    for edge in edges[::12]:
        divided[(time >= edge + delay) & (time < edge + delay + 2e-9)] = 1.8
    write_waves(folder / "waves.txt", time, clock, divided)


def test_fit_gives_frequency_gain_and_delay(tmp_path):
    fit_waves(tmp_path, 1.20e9, 1.25e9, 150e-12)
    low, slope, delay = loop.fit(tmp_path, 1.8)
    volts = loop.FIT_VOLTS[1] - loop.FIT_VOLTS[0]
    assert low == pytest.approx(1.20e9, rel=2e-3)
    assert slope == pytest.approx(0.05e9 / volts, rel=0.1)
    assert delay == pytest.approx(150, abs=5)


def test_fit_refuses_a_falling_gain(tmp_path):
    fit_waves(tmp_path, 1.25e9, 1.20e9, 150e-12)
    with pytest.raises(measure.MeasureError):
        loop.fit(tmp_path, 1.8)


def test_first_reference_places_the_edge_ahead(tmp_path):
    time = np.arange(0, 70e-9, 2e-12)
    reference = square(time, 10e-9, 80e-12)
    feedback = square(time, 10.1e-9, 3e-9)
    write_waves(tmp_path / "waves.txt", time, reference, feedback)
    start = loop.first_reference(tmp_path, 1.8, 300.0, loop.CLOSE_NS)
    edges = measure.crossings(time, feedback, 0.9)
    first = edges[edges > loop.CLOSE_NS * 1e-9][0]
    assert start == pytest.approx((first - 80e-12 - 10e-12 - 300e-12) * 1e9, abs=0.005)


def test_first_reference_needs_feedback_edges(tmp_path):
    time = np.arange(0, 70e-9, 2e-12)
    write_waves(tmp_path / "waves.txt", time, square(time, 10e-9, 80e-12), np.zeros_like(time))
    with pytest.raises(measure.MeasureError):
        loop.first_reference(tmp_path, 1.8, 300.0, loop.CLOSE_NS)


def test_read_codes_skips_reset_and_refuses_garbage(tmp_path):
    good = tmp_path / "codes.txt"
    good.write_text("8358 x x x x 0 12\n17438 3 0 8 5865 0 24\n26538 4 22 8 5864 1 36\n")
    time, modulus, gain, counts = loop.read_codes(good)
    assert list(modulus) == [11, 12]
    assert list(gain) == [5865, 5864]
    assert time[1] == pytest.approx(26.538e-9)
    bad = tmp_path / "bad.txt"
    bad.write_text("17438 3 0 8 5865 0 24\n26538 4 two 8 5864 1 36\n")
    with pytest.raises(measure.MeasureError):
        loop.read_codes(bad)


def test_behavioural_blocks_are_found():
    assert loop.behavioural_blocks("avco vtf clk oscillator\nbpump 0 x i = 1\nxdut a b meitune\n")
    assert not loop.behavioural_blocks("xdut a b meitune\nain [fb] [fb_d] to_logic\nvdd vdd 0 1.8\n")


def transistor_waves(folder, errors_ps, tune_sign, skip_clock=None, drift=0.0):
    """Ten cycles at modulus 12 after a close at 40 ns. Each cycle moves vtune by 1 mV with tune_sign times
    the sign of its phase error."""
    period = 10e-9
    close = 40e-9
    time = np.arange(0, close + 11 * period, 2e-12)
    reference = square(time, period, -10e-12)
    fb_times = [close + k * period + error * 1e-12 for k, error in enumerate(errors_ps)]
    feedback = np.zeros_like(time)
    divided = np.zeros_like(time)
    vtune = 1.0 + drift * time
    for k, edge in enumerate(fb_times):
        feedback[(time >= edge) & (time < edge + 2e-9)] = 1.8
        divided[(time >= edge - 1e-9) & (time < edge + 1e-9)] = 1.8
        vtune[time >= close + k * period + 1e-9] += 1e-3 * tune_sign * np.sign(errors_ps[k])
    clock_times = [edge - 1e-9 - 0.1e-9 + j * period / 12 for edge in fb_times for j in range(12)]
    if skip_clock is not None:
        clock_times.pop(skip_clock)
    clock = np.zeros_like(time)
    for edge in clock_times:
        clock[(time >= edge) & (time < edge + period / 24)] = 1.8
    supply = np.full_like(time, -5e-3)
    write_waves(folder / "waves.txt", time, reference, feedback, divided, clock, vtune, supply)
    lines = [f"{int(round(edge * 1e12))} 4 10 8 4738 1 0" for edge in fb_times]
    (folder / "codes.txt").write_text("\n".join(lines) + "\n")


def test_transistor_run_right_count_and_sign(tmp_path):
    errors = [50, 45, 40, 35, 12, -15, -40, -35, -12, 11, 14, 13]
    transistor_waves(tmp_path, errors, 1)
    figures = loop.judge_transistors(tmp_path, 1.8, 40.0)
    assert figures["tran_first_error_ps"] == pytest.approx(50, abs=1.5)
    assert figures["tran_worst_error_ps"] == pytest.approx(50, abs=1.5)
    assert figures["tran_count_errors"] == 0
    assert figures["tran_correction_right"] == 1
    assert figures["power_mw"] == pytest.approx(9.0, rel=1e-3)


def test_transistor_run_wrong_sign_and_missing_cycle(tmp_path):
    errors = [50, 45, 40, 35, 12, -15, -40, -35, -12, 11, 14, 13]
    transistor_waves(tmp_path, errors, -1)
    assert loop.judge_transistors(tmp_path, 1.8, 40.0)["tran_correction_right"] == 0
    transistor_waves(tmp_path, errors, 1, skip_clock=30)
    assert loop.judge_transistors(tmp_path, 1.8, 40.0)["tran_count_errors"] == 1


def test_transistor_run_sees_steps_through_a_drift(tmp_path):
    errors = [50, 45, 40, 35, 12, -15, -40, -35, -12, 11, 14, 13]
    transistor_waves(tmp_path, errors, 1, drift=-0.3e6)
    assert loop.judge_transistors(tmp_path, 1.8, 40.0)["tran_correction_right"] == 1
    transistor_waves(tmp_path, errors, -1, drift=0.3e6)
    assert loop.judge_transistors(tmp_path, 1.8, 40.0)["tran_correction_right"] == 0
