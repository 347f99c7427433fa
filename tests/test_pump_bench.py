"""Pump bench measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pump  # noqa: E402


# Spur and ripple

def test_spur_from_a_known_ripple():
    # 500 MHz/V at the oscillator is 250 MHz/V at the output, so 1 mV gives
    # 250 kHz of deviation, a modulation index of 2.5e-3 and sidebands at 1.25e-3
    spur = pump.spur_dbc(500e6, 1e-3)
    assert spur == pytest.approx(20 * np.log10(1.25e-3), abs=0.01)
    assert spur == pytest.approx(-58.06, abs=0.01)


def test_spur_doubles_with_gain_and_ripple():
    base = pump.spur_dbc(500e6, 1e-3)
    assert pump.spur_dbc(1000e6, 1e-3) - base == pytest.approx(6.02, abs=0.01)
    assert pump.spur_dbc(500e6, 0.5e-3) - base == pytest.approx(-6.02, abs=0.01)


@pytest.mark.parametrize("kvco, ripple", [(0, 1e-3), (500e6, 0), (-500e6, 1e-3), (500e6, np.nan)])
def test_spur_refuses_a_missing_input(kvco, ripple):
    with pytest.raises(pump.BenchError):
        pump.spur_dbc(kvco, ripple)


def test_ripple_amplitude_of_a_tone_on_a_ramp():
    time = np.arange(0, 70e-9, 0.5e-12)
    tone = 2e-4 * np.sin(2 * np.pi * pump.F_REF * time + 0.3)
    harmonic = 1e-4 * np.cos(4 * np.pi * pump.F_REF * time)
    vtune = 0.9 + 3e4 * time + tone + harmonic
    amplitude = pump.ripple_amplitude(time, vtune, 2e-9, 6)
    assert amplitude == pytest.approx(2e-4, rel=0.01)


def test_ripple_amplitude_refuses_a_short_run():
    time = np.arange(0, 20e-9, 0.5e-12)
    with pytest.raises(pump.BenchError):
        pump.ripple_amplitude(time, np.full_like(time, 0.9), 2e-9, 6)


# Charge slope

def test_small_gain_of_a_linear_pump():
    # 50 uA gives 0.5 fC for every 10 ps of phase
    offsets = np.array([-pump.LARGE_PS, -pump.SMALL_PS, pump.SMALL_PS, pump.LARGE_PS])
    charges = 50e-6 * offsets * 1e-12
    slope_small, slope_large, gain = pump.small_gain(charges)
    assert slope_small * 1e18 == pytest.approx(50, rel=1e-9)
    assert slope_large * 1e18 == pytest.approx(50, rel=1e-9)
    assert gain == pytest.approx(100, rel=1e-9)


def test_small_gain_sees_a_dead_zone():
    # Half the charge is lost near zero phase, the full slope holds further out
    charges = 1e-18 * np.array([-5000, -250, 250, 5000])
    *_, gain = pump.small_gain(charges)
    assert gain == pytest.approx(50, rel=1e-9)


def test_small_gain_refuses_swapped_charges():
    charges = 50e-6 * np.array([100, 10, -10, -100]) * 1e-12
    with pytest.raises(pump.BenchError):
        pump.small_gain(charges)


@pytest.mark.parametrize("charges", [[1e-15, 2e-15, 3e-15], [-5e-15, np.nan, 0.5e-15, 5e-15]])
def test_small_gain_refuses_missing_charges(charges):
    with pytest.raises(pump.BenchError):
        pump.small_gain(charges)


# Balance point

def test_balance_bracket_and_interpolation():
    offsets = [-100, -10, 0, 10, 20, 30, 40, 100]
    charges = [50e-6 * (value - 13) * 1e-12 for value in offsets]
    low, high = pump.balance_bracket(offsets, charges)
    assert (low[0], high[0]) == (10, 20)
    assert pump.interpolate(low, high) == pytest.approx(13, abs=1e-9)


def test_balance_bracket_of_a_negative_offset():
    offsets = [-100, -10, 0, 10]
    charges = [50e-6 * (value + 4) * 1e-12 for value in offsets]
    low, high = pump.balance_bracket(offsets, charges)
    assert pump.interpolate(low, high) == pytest.approx(-4, abs=1e-9)


def test_balance_bracket_refuses_one_sign():
    with pytest.raises(pump.BenchError):
        pump.balance_bracket([-10, 0, 10], [1e-15, 2e-15, 3e-15])


def test_balance_bracket_ignores_a_falling_crossing():
    # A falling pair is not a balance, because charge must rise with the feedback delay
    with pytest.raises(pump.BenchError):
        pump.balance_bracket([-10, 0, 10], [1e-15, -1e-15, -2e-15])


# Cycle charge and pulses

def test_cycle_charges_of_known_pulses():
    time = np.arange(0, 40e-9, 1e-12)
    ref = [5e-9, 15e-9, 25e-9]
    current = np.zeros_like(time)
    for edge, width in zip(ref, (200e-12, 300e-12, 400e-12)):
        current[(time >= edge) & (time < edge + width)] = 50e-6
    charges = pump.cycle_charges(time, current, ref)
    assert charges * 1e15 == pytest.approx([10, 15, 20], abs=0.1)


def test_cycle_charges_refuse_a_short_run():
    time = np.arange(0, 20e-9, 1e-12)
    with pytest.raises(pump.BenchError):
        pump.cycle_charges(time, np.zeros_like(time), [5e-9, 15e-9])


def test_pulse_widths_of_a_pulse_train():
    time = np.arange(0, 30e-9, 1e-12)
    wave = np.zeros_like(time)
    for edge in (2e-9, 12e-9, 22e-9):
        wave[(time >= edge) & (time < edge + 250e-12)] = 1.8
    widths = pump.pulse_widths(time, wave, 1.8, 0, 30e-9)
    assert widths * 1e12 == pytest.approx([250, 250, 250], abs=1.5)


def test_pulse_widths_refuse_a_flat_line():
    time = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(pump.BenchError):
        pump.pulse_widths(time, np.zeros_like(time), 1.8, 0, 10e-9)


# Pump currents

def sweep(up_ends, down_ends):
    out = np.linspace(0.35, 1.45, 111)
    up = np.linspace(*up_ends, 111) * 1e-6
    down = np.linspace(*down_ends, 111) * 1e-6
    return out, up, down


def test_current_summary_picks_the_worst_end_high():
    out, up, down = sweep((50.0, 49.0), (50.0, 50.0))
    leak = np.full_like(out, 1e-9)
    leak[20] = -4e-9
    summary = pump.current_summary(out, up, down, leak, 1.8)
    assert summary["mismatch_pct"] == pytest.approx(100 * 1 / 49.5, rel=1e-6)
    assert summary["mismatch_at_v"] == pytest.approx(1.45)
    assert summary["icp_up_ua"] == pytest.approx(49.5, abs=1e-6)
    assert summary["icp_dn_ua"] == pytest.approx(50.0, abs=1e-6)
    assert summary["icp_ua"] == pytest.approx(49.75, abs=1e-6)
    assert summary["leak_na"] == pytest.approx(4.0)


def test_current_summary_picks_the_worst_end_low():
    out, up, down = sweep((51.5, 50.0), (50.0, 50.0))
    summary = pump.current_summary(out, up, down, np.zeros_like(out), 1.8)
    assert summary["mismatch_pct"] == pytest.approx(100 * 1.5 / 50.75, rel=1e-6)
    assert summary["mismatch_at_v"] == pytest.approx(0.35)


def test_current_summary_takes_either_sign():
    out, up, down = sweep((50.0, 50.0), (50.0, 51.0))
    summary = pump.current_summary(out, up, down, np.zeros_like(out), 1.8)
    assert summary["mismatch_pct"] == pytest.approx(100 * 1 / 50.5, rel=1e-6)
    assert summary["mismatch_at_v"] == pytest.approx(1.45)


def test_current_summary_refuses_a_gap():
    out, up, down = sweep((50.0, 50.0), (50.0, 50.0))
    down[40] = np.nan
    with pytest.raises(pump.BenchError):
        pump.current_summary(out, up, down, np.zeros_like(out), 1.8)


def test_current_summary_refuses_a_reversed_current():
    out, up, down = sweep((50.0, 50.0), (-50.0, -50.0))
    with pytest.raises(pump.BenchError):
        pump.current_summary(out, up, down, np.zeros_like(out), 1.8)


def test_current_summary_refuses_short_columns():
    out, up, down = sweep((50.0, 50.0), (50.0, 50.0))
    with pytest.raises(pump.BenchError):
        pump.current_summary(out, up, down[:-1], np.zeros_like(out), 1.8)


# Simulator output

def test_read_table_splits_the_columns(tmp_path):
    time = np.arange(20) * 1e-12
    data = np.column_stack([time, time * 2, time, time * 3])
    path = tmp_path / "table.txt"
    np.savetxt(path, data)
    scale, first, second = pump.read_table(path, 2)
    assert first == pytest.approx(time * 2)
    assert second == pytest.approx(time * 3)


@pytest.mark.parametrize("text", ["", "1 2 3 4\n" * 3, "1 2 3 4\n" * 9 + "1 2 x 4\n", "1 2 3\n" * 12,
                                  "1 nan\n" * 12])
def test_read_table_refuses_a_bad_file(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(pump.BenchError):
        pump.read_table(path, 1)


def test_read_table_refuses_a_missing_file(tmp_path):
    with pytest.raises(pump.BenchError):
        pump.read_table(tmp_path / "absent.txt", 1)


def test_vco_frequency_from_the_log():
    log = "vco_hz = 0.85 3.0e-08 5.0e-08\nvco_hz = 0.95 3.0e-08 4.9e-08\n"
    assert pump.vco_frequency(log, 0.85) == pytest.approx(pump.VCO_PERIODS / 20e-9)
    assert pump.vco_frequency(log, 0.95) == pytest.approx(pump.VCO_PERIODS / 19e-9)


@pytest.mark.parametrize("log", ["", "vco_hz = 0.95 3.0e-08 6.9e-08\n", "vco_hz = 0.85 7.0e-08 3.0e-08\n",
                                 "vco_hz = 0.85 1.0e-09 4.0e-08\n"])
def test_vco_frequency_refuses_a_missing_or_failed_measure(log):
    with pytest.raises(pump.BenchError):
        pump.vco_frequency(log, 0.85)


def test_vco_deck_counts_the_periods_it_divides_by():
    deck = "\n".join(pump.vco_deck(1.8, ["header.spice"]))
    assert f"rise={pump.VCO_PERIODS + 1} " in deck
    assert "rise=1 " in deck
    assert f"tran 8p {pump.VCO_STOP}n {pump.VCO_FROM}n" in deck
