"""Tests of the model fit's measurements"""

import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import fit  # noqa: E402
import spice  # noqa: E402


def tone(frequency, stop, step=2e-12, phase=0.0):
    time = np.arange(0, stop, step)
    return time, np.sin(2 * np.pi * frequency * time + phase)


# Waveforms and tables

def test_frequency_of_a_tone():
    time, wave = tone(2.4e9, 20e-9)
    assert fit.frequency(time, wave, 5e-9, 15e-9) == pytest.approx(2.4e9, rel=1e-5)
    assert fit.frequency(time, np.sin(2 * np.pi * 1.2e9 * time), 5e-9, 15e-9) == pytest.approx(1.2e9, rel=1e-5)


def test_frequency_refuses_a_short_window():
    time, wave = tone(2.4e9, 20e-9)
    with pytest.raises(fit.FitError):
        fit.frequency(time, wave, 5e-9, 6e-9)


def test_load_table_refuses_missing_and_garbled_files(tmp_path):
    garbled = tmp_path / "garbled"
    garbled.write_text("1 2 3\n4 5\n")
    short = tmp_path / "short"
    short.write_text("1 2\n3 4\n5 6\n")
    for path in (tmp_path / "missing", garbled):
        with pytest.raises(fit.FitError):
            fit.load_table(path, 2)
    with pytest.raises(fit.FitError):
        fit.load_table(short, 2)


def test_read_rows_takes_its_own_lines_and_refuses_garbled_ones():
    text = "fitdata up 27 5 5.0e-05\nother line\nfitdata down 27 5 4.9e-05\n"
    assert fit.read_rows(text, "up", 3).tolist() == [[27.0, 5.0, 5e-05]]
    with pytest.raises(fit.FitError):
        fit.read_rows(text, "leak", 3)
    with pytest.raises(fit.FitError):
        fit.read_rows("fitdata up 27 5\n", "up", 3)
    with pytest.raises(fit.FitError):
        fit.read_rows("fitdata up 27 5 nan?\n", "up", 3)


def test_per_temperature_needs_every_point():
    rows = [(temp, code, temp + code) for temp in (-40.0, 125.0) for code in range(16)]
    table = fit.per_temperature(rows, [-40.0, 125.0])
    assert table[1, 3] == 128.0
    with pytest.raises(fit.FitError):
        fit.per_temperature(rows[:-1], [-40.0, 125.0])
    with pytest.raises(fit.FitError):
        fit.per_temperature(rows + [(27.0, 0, 0.0)], [-40.0, 125.0])


# Oscillator

def test_band_range_from_a_straight_bank():
    # 1 / f^2 straight in the band code: bands 0 and 31 at 1.35 and 1.05 GHz
    bands = np.arange(32)
    squares = 1.35e9 ** -2 + (1.05e9 ** -2 - 1.35e9 ** -2) * bands / 31
    frequencies = squares ** -0.5
    expected_first = max(int(np.flatnonzero(frequencies >= 1.23e9)[-1]) - 1, 0)
    expected_last = int(np.flatnonzero(frequencies >= 1.17e9)[-1]) + 1
    assert fit.band_range([4, 24], frequencies[[4, 24]]) == (expected_first, expected_last)
    assert fit.band_range([24, 4], frequencies[[24, 4]]) == (expected_first, expected_last)


def test_band_range_refuses_a_rising_bank():
    with pytest.raises(fit.FitError):
        fit.band_range([4, 24], [1.1e9, 1.3e9])


def test_band_union_in_both_orders():
    assert fit.band_union([(10, 17), (8, 16)]) == (8, 17)
    assert fit.band_union([(8, 16), (10, 17)]) == (8, 17)
    with pytest.raises(fit.FitError):
        fit.band_union([])


def test_corner_band_is_the_nearest_in_both_orders():
    temps = [-40.0, 27.0]
    table = np.zeros((2, 3, 5))
    table[0, :, 2] = [1.25e9, 1.21e9, 1.17e9]
    table[1, :, 2] = [1.23e9, 1.19e9, 1.15e9]
    assert fit.corner_band([9, 10, 11], table, temps, -40.0) == 10
    assert fit.corner_band([9, 10, 11], table, temps, 27.0) == 10
    table[1, :, 2] = [1.205e9, 1.19e9, 1.15e9]
    assert fit.corner_band([9, 10, 11], table, temps, 27.0) == 9
    assert fit.corner_band([11, 10, 9], table[:, ::-1], temps, 27.0) == 9


def test_tune_table_rebuilds_an_additive_bank():
    bands = [8, 9, 10, 11, 12]
    tunes = np.array(fit.VTUNE_V)

    def truth(band, tune):
        return (1.3e9 ** -2 * (1 + 0.018 * (band - 8)) - 0.1e-19 * (tune - 0.9) * (1 + 0.02 * (band - 8))) ** -0.5

    middle = [truth(band, 0.9) for band in bands]
    sweep = [[truth(band, tune) for tune in tunes] for band in (8, 12)]
    table = fit.tune_table(bands, middle, [8, 12], sweep)
    expected = np.array([[truth(band, tune) for tune in tunes] for band in bands])
    assert np.allclose(table, expected, rtol=1e-9)
    with pytest.raises(fit.FitError):
        fit.tune_table(bands, middle[:-1], [8, 12], sweep)


def test_segment_frequencies_halves_the_tank_and_checks_the_divider():
    time, tank = tone(2.4e9, 40e-9)
    divided = np.sin(2 * np.pi * 1.2e9 * time)
    starts = np.array([0.0, 20e-9, 39e-9])
    (first, drift), (second, _) = fit.segment_frequencies(time, tank, divided, starts)
    assert first == pytest.approx(1.2e9, rel=1e-5) and second == pytest.approx(1.2e9, rel=1e-5)
    assert abs(drift) < 1e-5
    with pytest.raises(fit.FitError):
        fit.segment_frequencies(time, tank, np.sin(2 * np.pi * 0.8e9 * time), starts)


def test_schedule_visits_every_band_and_tune():
    segments = fit.osc_schedule([8, 9, 10], [8, 10], 100e-9, 70e-9)
    points = {(band, tune) for band, tune, _ in segments}
    assert {(band, 0.9) for band in (8, 9, 10)} <= points
    assert {(band, tune) for band in (8, 10) for tune in fit.VTUNE_V} <= points
    assert segments[0][2] == 100e-9
    lengths = {(band, tune): length for band, tune, length in fit.osc_schedule([14, 15, 16], [14, 16], 100e-9, 70e-9)}
    assert lengths[(15, 0.9)] == fit.BAND_SETTLE and lengths[(16, 0.9)] == fit.OFF_SETTLE[3]
    lengths = {(band, tune): length for band, tune, length in fit.osc_schedule([16, 17, 18], [16, 18], 100e-9, 70e-9)}
    assert lengths[(17, 0.9)] == fit.BAND_SETTLE and lengths[(18, 0.9)] == fit.OFF_SETTLE[0]


def test_step_pwl_holds_levels():
    text = fit.step_pwl([0.0, 1.8, 1.8, 0.0], [0.0, 10e-9, 20e-9, 30e-9])
    values = [float(word) for word in text.split()]
    times, levels = values[0::2], values[1::2]
    assert np.interp(15e-9, times, levels) == pytest.approx(1.8)
    assert np.interp(35e-9, times, levels) == pytest.approx(0.0)
    assert np.interp(5e-9, times, levels) == pytest.approx(0.0)


def test_start_time_of_a_growing_tone():
    time = np.arange(0, 400e-9, 8e-12)
    envelope = 1 - np.exp(-np.clip(time - 20e-9, 0, None) / 20e-9)
    tank = envelope * np.sin(2 * np.pi * 2.4e9 * time + 0.3)
    enable = np.where(time > 20e-9, 1.8, 0.0)
    start = fit.start_time(time, tank, enable, 1.8)
    # 1 % of final amplitude is reached at 20 ns ln(100) = 92 ns after enable
    assert 85e-9 < start < 100e-9
    with pytest.raises(fit.FitError):
        fit.start_time(time, tank, np.zeros_like(time), 1.8)


# Pump, sense and filter

def test_threshold_code():
    levels = [0.0] * 6 + [1.8] * 10
    assert fit.threshold_code(levels, 1.8) == 6
    assert fit.threshold_code([0.0] * 16, 1.8) == 16
    assert fit.threshold_code([1.8] * 16, 1.8) == 0
    with pytest.raises(fit.FitError):
        fit.threshold_code([0.0] * 6 + [1.8] * 4 + [0.0] + [1.8] * 5, 1.8)
    with pytest.raises(fit.FitError):
        fit.threshold_code([0.0] * 15, 1.8)


def test_filter_values_from_a_known_filter():
    frequency = np.logspace(3, 9, 61)
    s = 2j * np.pi * frequency
    resistance, c1, c2 = 9e3, 74e-12, 0.5e-12
    impedance = 1 / (s * c2 + 1 / (resistance + 1 / (s * c1)))
    found = fit.filter_values(frequency, impedance)
    assert found == pytest.approx((resistance, c1, c2), rel=1e-3)
    doubled = 1 / (s * c2 + 1 / (2 * resistance + 1 / (s * c1)))
    assert fit.filter_values(frequency, doubled)[0] == pytest.approx(2 * resistance, rel=1e-3)


def test_series_rc():
    frequency = np.logspace(6, 7.5, 10)
    impedance = 2300 + 1 / (2j * np.pi * frequency * 2.35e-12)
    assert fit.series_rc(frequency, impedance) == pytest.approx((2300, 2.35e-12), rel=1e-6)
    with pytest.raises(fit.FitError):
        fit.series_rc(frequency, -impedance)


def test_enable_time_of_an_exponential():
    time = np.arange(0, 200e-9, 0.1e-9)
    enable = np.where(time > 20e-9, 1.8, 0.0)
    current = 50e-6 * (1 - np.exp(-np.clip(time - 20e-9, 0, None) / 10e-9))
    # 90 % at 10 ns ln(10) = 23 ns
    assert fit.enable_time(time, current, enable, 1.8, 50e-6) == pytest.approx(23.0e-9, abs=0.2e-9)
    with pytest.raises(fit.FitError):
        fit.enable_time(time, current * 0.5, enable, 1.8, 50e-6)


def test_spectrum_at_interpolates_on_log_axes():
    grid = np.array([1e3, 1e4, 1e5])
    density = np.array([1e-6, 1e-7, 1e-8])
    assert fit.spectrum_at(grid, density, 10 ** 3.5) == pytest.approx(10 ** -6.5, rel=1e-9)


# Balance and lock window

def test_cycle_charges_of_a_known_current():
    time = np.linspace(0, 40e-9, 40001)
    current = np.where((time % 10e-9) < 1e-9, 50e-6, 0.0)
    charges = fit.cycle_charges(time, current, [0.0, 10e-9, 20e-9])
    assert charges == pytest.approx([50e-15] * 3, rel=2e-3)
    with pytest.raises(fit.FitError):
        fit.cycle_charges(time, current, [35e-9])


def test_zero_crossing_and_its_sign():
    offsets = [-30e-12, 0.0, 30e-12]
    charges = [(offset - 5e-12) * 50e-6 for offset in offsets]
    balance, slope = fit.zero_crossing(offsets, charges)
    assert balance == pytest.approx(5e-12) and slope == pytest.approx(50e-6)
    with pytest.raises(fit.FitError):
        fit.zero_crossing(offsets, [-charge for charge in charges])


def test_pulse_widths_and_reset_in_both_orders():
    time = np.linspace(0, 10e-9, 10001)
    up = np.where((time > 1e-9) & (time < 1.5e-9), 1.8, 0.0)
    down = np.where((time > 1.1e-9) & (time < 1.35e-9), 1.8, 0.0)
    up_widths = fit.pulse_widths(time, up, 0.9)
    down_widths = fit.pulse_widths(time, down, 0.9)
    assert up_widths == pytest.approx([0.5e-9], abs=2e-12)
    assert fit.reset_width([(up_widths, down_widths)]) == pytest.approx(0.25e-9, abs=2e-12)
    assert fit.reset_width([(down_widths, up_widths)]) == pytest.approx(0.25e-9, abs=2e-12)
    with pytest.raises(fit.FitError):
        fit.reset_width([(up_widths, [])])


def test_window_margins():
    time = np.linspace(0, 10e-9, 10001)
    up = np.where((time > 1e-9) & (time < 1.3e-9), 1.8, 0.0)
    down = np.where((time > 1e-9) & (time < 1.3e-9), 1.8, 0.0)
    late_ref = np.where(time > 2.3e-9, 1.8, 0.0)
    late_fb = np.where(time > 2.5e-9, 1.8, 0.0)
    late, early = fit.window_margins(time, (up, down, late_ref, late_fb), 1.8, 0.5e-9)
    assert late == pytest.approx(1.0e-9, abs=2e-12) and early == pytest.approx(1.2e-9, abs=2e-12)
    with pytest.raises(fit.FitError):
        fit.window_margins(time, (up, down, np.zeros_like(time), late_fb), 1.8, 0.5e-9)


# Converter and sampler

def test_binary_table_with_a_bow():
    steps = np.array([4.7, 9.5, 19.0, 38.1, 76.0, 152.5, 304.0, 610.0]) * 1e-12
    bow = 2e7

    def delay(code):
        ones = np.array([(code >> bit) & 1 for bit in range(8)])
        total = ones @ steps
        return 1e-9 + total + bow * (total ** 2 - ones @ steps ** 2)

    measured = {code: delay(code) for code in [0, 1, 2, 4, 8, 16, 32, 64, 128, 255, 127, 170]}
    table, found, residual = fit.binary_table(measured, 8)
    assert found == pytest.approx(bow, rel=1e-6)
    assert residual < 1e-15
    assert table[85] == pytest.approx(delay(85) - 1e-9, rel=1e-9)
    halved = {code: value for code, value in measured.items() if code in (0, 1, 2, 4, 8, 16, 32, 64)}
    halved[128] = measured[0] + steps[7] / 2
    assert fit.binary_table(halved, 8)[0][128] == pytest.approx(steps[7] / 2, rel=1e-9)
    with pytest.raises(fit.FitError):
        fit.binary_table({code: value for code, value in measured.items() if code != 16}, 8)


def test_integrated_jitter_of_white_current():
    grid = np.logspace(3, 11, 81)
    density = np.full_like(grid, 2e-23)
    # 2e-23 A2/Hz over 1 ns is a charge of sqrt(1e-32) C, 0.1 ps at 1 mA
    assert fit.integrated_jitter(grid, density, 1e-9, 1e-3) == pytest.approx(1e-13, rel=0.01)
    assert fit.integrated_jitter(grid, 4 * density, 1e-9, 1e-3) == pytest.approx(2e-13, rel=0.01)
    with pytest.raises(fit.FitError):
        fit.integrated_jitter(grid, density, 1e-9, 0.0)


def test_slew_of_a_ramp():
    time = np.linspace(0, 2e-9, 2001)
    wave = np.clip((time - 0.5e-9) / 1e-9, 0, 1) * 1.8
    assert fit.slew_at(time, wave, 0.9) == pytest.approx(1.8e9, rel=1e-3)
    assert fit.slew_at(time, 1.8 - wave, 0.9, rising=False) == pytest.approx(1.8e9, rel=1e-3)


def test_edge_jitter_of_white_noise():
    grid = np.linspace(0, 1e9, 1001)
    density = np.full_like(grid, 1e-9)
    # 1 nV/rtHz over 1 GHz is 31.6 uV rms, over 1 V/ns
    assert fit.edge_jitter(grid, density, 1e9) == pytest.approx(31.6e-15, rel=1e-3)
    with pytest.raises(fit.FitError):
        fit.edge_jitter(grid, density, 0.0)


# Oscillator noise

def test_kicks_carry_their_charge():
    times = fit.kick_times(30e-9, 0.4e-9, 20, 7)
    assert len(times) == 20 and np.all(np.diff(times) > 0)
    values = [float(word) for word in fit.kick_pwl(times, 30e-15).split()]
    when, current = np.array(values[0::2]), np.array(values[1::2])
    assert np.trapezoid(current, when) == pytest.approx(20 * 30e-15, rel=1e-9)


def test_phase_steps_of_known_jumps():
    period = 1 / 2.4e9
    time = np.arange(0, 40e-9, 1e-12)
    kicks = [10e-9 + 0.1e-9, 20e-9 + 0.25e-9]
    jumps = [0.02, -0.01]
    phase = 2 * np.pi * time / period + sum(jump * (time > kick) for kick, jump in zip(kicks, jumps))
    phases, steps = fit.phase_steps(time, np.sin(phase), kicks)
    assert steps == pytest.approx(jumps, abs=2e-4)
    assert phases[0] == pytest.approx((0.1e-9 / period) % 1, abs=0.01)
    with pytest.raises(fit.FitError):
        fit.phase_steps(time, np.sin(phase), [0.5e-9])


def test_phase_noise_of_white_noise():
    grid = np.logspace(3, 10, 36)
    white = np.full_like(grid, 1e-22)
    sensitivity = np.full(8, 1e12)
    phases = np.arange(8) / 8
    tank = [(phase, grid, white) for phase in phases]
    result = fit.phase_noise(phases, sensitivity, tank, 0.0, lambda offset: 0.0, 1e8, [1e6], 2.4e9)
    expected = 10 * np.log10(1e24 * 1e-22 / (2 * (2 * np.pi * 1e6) ** 2))
    assert result[0] == pytest.approx(expected, abs=1e-6)
    doubled = fit.phase_noise(phases, sensitivity, [(p, g, 2 * d) for p, g, d in tank], 0.0, lambda offset: 0.0,
                              1e8, [1e6], 2.4e9)
    assert doubled[0] - result[0] == pytest.approx(10 * np.log10(2), abs=1e-6)


# Channel common mode and supply

def test_kicks_take_a_charge_each():
    values = [float(word) for word in fit.kick_pwl([1e-9, 3e-9], [100e-15, -100e-15], 200e-12).split()]
    when, current = np.array(values[0::2]), np.array(values[1::2])
    first = when < 2e-9
    assert np.trapezoid(current[first], when[first]) == pytest.approx(100e-15, rel=1e-9)
    assert np.trapezoid(current, when) == pytest.approx(0.0, abs=1e-24)


def test_step_windows_are_equally_spaced():
    events, windows = fit.step_schedule(100e-9, steps=4, settle=12e-9, window=4e-9)
    assert len(events) == 4 and len(windows) == 5
    assert np.diff([start for start, _ in windows]) == pytest.approx([16e-9] * 4)
    for event, (start, stop) in zip(events, windows[1:]):
        assert start - event == pytest.approx(12e-9) and stop - start == pytest.approx(4e-9)
    assert windows[0][1] <= events[0]


def stepped_tank(tank_gain_hz_v, step_v=0.02, drift=2e-4):
    """A tank that drifts and moves with a level stepped up and back, the level rippling at twice the
    tank frequency."""
    events, windows = fit.step_schedule(5e-9, steps=2, settle=3e-9, window=4e-9)
    time = np.arange(0, windows[-1][1] + 1e-9, 1e-12)
    level = 1.6 + step_v * ((time >= events[0]) & (time < events[1]))
    tank_hz = 2.4e9 * (1 + drift * time / time[-1]) + tank_gain_hz_v * (level - 1.6)
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(tank_hz[:-1] * np.diff(time))])
    return time, np.sin(phase), level + 0.3 * np.sin(2 * phase), windows


def test_step_gain_is_the_output_gain_with_its_sign():
    time, tank, level, windows = stepped_tank(-586e6)
    gain, step = fit.step_gain(time, tank, level, windows)
    assert step == pytest.approx(0.02, rel=1e-3)
    assert gain == pytest.approx(-293e6, rel=2e-3)
    time, tank, level, windows = stepped_tank(+586e6, step_v=-0.02)
    gain, step = fit.step_gain(time, tank, level, windows)
    assert step == pytest.approx(-0.02, rel=1e-3)
    assert gain == pytest.approx(+293e6, rel=2e-3)


def test_step_gain_refuses_a_step_that_moved_nothing():
    time, tank, level, windows = stepped_tank(-586e6, step_v=0.0)
    with pytest.raises(fit.FitError, match="moved its level"):
        fit.step_gain(time, tank, level, windows)
    with pytest.raises(fit.FitError):
        fit.step_gain(time, tank, level, windows[:2])


def test_common_mode_phase_noise_of_a_known_density():
    # 300 MHz/V and 1e-18 V^2/Hz at 1 MHz: 9e16 1e-18 / 2e12 = 4.5e-14
    assert fit.common_mode_dbc(300e6, 1e-18, 1e6) == pytest.approx(10 * np.log10(4.5e-14), abs=1e-9)
    assert fit.common_mode_dbc(-300e6, 1e-18, 1e6) == pytest.approx(-133.4679, abs=1e-4)
    assert fit.common_mode_dbc(300e6, 1e-18, 1e5) - fit.common_mode_dbc(300e6, 1e-18, 1e6) == pytest.approx(20.0)


def test_fit_and_model_agree_on_the_common_mode():
    model_params = pytest.importorskip("model.params")
    data = params_example()
    data["noise"].update(channel_offsets_hz=[1e4, 1e6, 1e8], channel_v2_hz=[1e-14, 1e-18, 1e-22],
                         channel_gain_hz_v=-290e6)
    loaded = model_params.load(tomllib.loads(fit.toml_text(data)))
    assert loaded.channel_dbc([1e6])[0] == pytest.approx(fit.common_mode_dbc(-290e6, 1e-18, 1e6), abs=1e-9)


# Parameter file

def params_example():
    temps = [-40.0, 27.0, 125.0]
    output = np.array([[[1.1e9 + 0.1e9 * tune + 0.01e9 * band for tune in range(5)] for band in range(2)]] * 3)
    return {
        "corner": "tt", "oscillator_view": "schematic", "vdd_v": 1.8, "temp_c": 27.0,
        "oscillator": {"temps_c": temps, "vtune_v": list(fit.VTUNE_V), "bands": [11, 12], "output_hz": output,
                       "start_s": 1e-7},
        "dividers": {"mmd_delay_s": 8e-11},
        "pump": {"temps_c": temps, "up_a": np.full((3, 16), 5e-5), "down_a": np.full((3, 16), 5e-5),
                 "reset_s": 2.5e-10, "balance_s": -3e-12, "leakage_a": 0.0, "enable_s": 2e-8},
        "filter": {"r_ohm": 9e3, "c1_f": 7.4e-11, "c2_f": 5e-13, "tune_r_ohm": 1e3, "tune_c_f": 2e-12},
        "dtc": {"temps_c": [27.0], "delay_s": [np.arange(256) * 4.8e-12]},
        "sampler": {"trim_s": np.arange(32) * 3.4e-12, "offset_s": 4e-11},
        "sense": {"temps_c": temps, "threshold_code": [9, 6, 3]},
        "lockdet": {"window_s": 1e-9},
        "noise": {"oscillator_offsets_hz": list(fit.NOISE_OFFSETS_HZ), "oscillator_dbc_hz": [-80, -105, -125, -145, -155],
                  "pump_a2_hz": 1e-22, "pump_on_s": 2.5e-10, "dtc_s": 1e-13, "sampler_s": 1e-13,
                  "dividers_s": 1e-13, "reference_dbc_hz": -150.0, "channel_offsets_hz": list(fit.NOISE_OFFSETS_HZ),
                  "channel_v2_hz": [7e-15, 8e-17, 8e-19, 1e-20, 2e-21], "channel_gain_hz_v": -2.9e8,
                  "supply_gain_hz_v": -1.4e8},
    }


def test_parameter_file_reads_back():
    text = fit.toml_text(params_example())
    assert text.splitlines()[0] == ("# Generated by make fit (benches/fit.py) from block simulations at corner tt; "
                                    "do not edit.")
    data = tomllib.loads(text)
    assert data["sense"]["threshold_code"] == [9, 6, 3]
    assert np.array(data["oscillator"]["output_hz"]).shape == (3, 2, 5)
    assert data["dtc"]["delay_s"][0][10] == pytest.approx(48e-12)
    assert data["noise"]["channel_gain_hz_v"] == pytest.approx(-2.9e8)
    params = pytest.importorskip("model.params")
    loaded = params.load(data)
    assert loaded.threshold(27.0) == 6
    offsets, density, gain = loaded.channel_noise()
    assert density[2] == pytest.approx(8e-19) and gain == pytest.approx(-2.9e8)
    assert loaded.noise["supply_gain_hz_v"] == pytest.approx(-1.4e8)


def test_gain_reset_from_the_converter_step():
    text = fit.gain_reset_text(params_example())
    assert text.splitlines()[0].startswith("// Generated by make fit (benches/fit.py)")
    # 32 periods of 833.3 ps over 4.8 ps
    assert text.splitlines()[1] == "localparam logic [13:0] DtcGainReset = 14'd5556;"
    flat = params_example()
    flat["dtc"]["delay_s"] = [np.zeros(256)]
    with pytest.raises(fit.FitError):
        fit.gain_reset_text(flat)


def test_kicks_need_a_steady_swing():
    time = np.linspace(0, 100e-9, 100001)
    steady = np.sin(2 * np.pi * 2.4e9 * time)
    fit.steady_swing(time, steady, 40e-9, 80e-9)
    growing = steady * np.minimum(1.0, time / 60e-9)
    with pytest.raises(fit.FitError):
        fit.steady_swing(time, growing, 40e-9, 80e-9)
    with pytest.raises(fit.FitError):
        fit.steady_swing(time[:10], steady[:10], 40e-9, 80e-9)


# Oscillator view

def test_oscillator_view_from_the_included_cells(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text("* vco\n.subckt vco a b vss\nXC1 a b sky130_fd_pr__cap_mim_m3_1 w=8 l=8\n.ends\n")
    extracted = tmp_path / "extracted.spice"
    extracted.write_text("* vco, extracted by the project\n.subckt vco a b vss\nC0 a vss 1f\n.ends\n")
    unheaded = tmp_path / "unheaded.spice"
    unheaded.write_text("* vco\n.subckt vco a b vss\nC0 a vss 1f\n.ends\n")
    assert fit.oscillator_view(spice.Setting(tmp_path, "tt", 1.8, 27, [str(schematic)])) == "schematic"
    assert fit.oscillator_view(spice.Setting(tmp_path, "tt", 1.8, 27, [str(extracted)])) == "extracted"
    with pytest.raises(fit.FitError):
        fit.oscillator_view(spice.Setting(tmp_path, "tt", 1.8, 27, [str(unheaded)]))
    with pytest.raises(fit.FitError):
        fit.oscillator_view(spice.Setting(tmp_path, "tt", 1.8, 27, []))
