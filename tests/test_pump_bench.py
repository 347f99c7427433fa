"""Pump bench measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pump  # noqa: E402
import spice  # noqa: E402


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


# Sampler instance

def netlist(tmp_path, ports):
    path = tmp_path / "cells.spice"
    path.write_text(f"* cells\n.subckt pfd ref fb up upb dn dnb vdd vss\n.ends\n.subckt bbpd {ports}\n.ends\n")
    return path


def test_sampler_bits_of_five_and_four_trim_inputs(tmp_path):
    assert pump.sampler_bits([netlist(tmp_path, "d clk o0 o1 o2 o3 o4 q vdd vss")]) == 5
    assert pump.sampler_bits([netlist(tmp_path, "d clk o0 o1 o2 o3 q vdd vss")]) == 4
    assert pump.sampler_line(5) == "xbbpd ref fb o0 o1 o2 o3 o4 q vdd 0 bbpd"


@pytest.mark.parametrize("ports", ["d clk o0 o1 o2 q vdd vss", "clk d o0 o1 o2 o3 q vdd vss",
                                   "d clk o0 o1 o2 o3 vdd vss"])
def test_sampler_bits_refuses_other_ports(tmp_path, ports):
    with pytest.raises(pump.BenchError):
        pump.sampler_bits([netlist(tmp_path, ports)])


def test_sampler_bits_refuses_a_netlist_without_the_sampler(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* cells\n.subckt pfd ref fb up upb dn dnb vdd vss\n.ends\n")
    with pytest.raises(pump.BenchError):
        pump.sampler_bits([path])
    with pytest.raises(pump.BenchError):
        pump.sampler_bits([tmp_path / "absent.spice"])


# Sampler trim

def decision_points(down_slope, up_slope, middle=16, top=31, carry=None):
    """Decision points (ps) of a trim that moves down_slope a code below the middle, up_slope above."""
    points = {code: (code - middle) * (down_slope if code < middle else up_slope) for code in range(top + 1)}
    if carry is not None:
        code, extra = carry
        for other in range(code, top + 1):
            points[other] += extra
    return {code: points[code] for code in pump.SAMPLER_CODES if code <= top}


def test_trim_margin_on_the_late_side():
    # 1 ps a code above the middle reaches 15 ps, against an offset of 6 ps
    points = decision_points(2.0, 1.0)
    trim = pump.trim_figures(points, 5, 6.0)
    assert trim["trim_reach_up_ps"] == pytest.approx(15)
    assert trim["trim_reach_down_ps"] == pytest.approx(32)
    assert trim["trim_offset_ps"] == pytest.approx(6)
    assert trim["trim_margin_pct"] == pytest.approx((15 / 6 - 1.25) * 100)


def test_trim_margin_on_the_early_side():
    points = decision_points(2.0, 1.0)
    trim = pump.trim_figures(points, 5, -20.0)
    assert trim["trim_margin_pct"] == pytest.approx((32 / 20 - 1.25) * 100)


def test_trim_offset_is_taken_from_the_middle_code():
    points = {code: value + 7.0 for code, value in decision_points(2.0, 1.0).items()}
    trim = pump.trim_figures(points, 5, 1.0)
    assert trim["trim_offset_ps"] == pytest.approx(-6)
    assert trim["trim_margin_pct"] == pytest.approx((32 / 6 - 1.25) * 100)


def test_trim_margin_goes_negative_when_the_reach_falls_short():
    points = decision_points(2.0, 1.0)
    trim = pump.trim_figures(points, 5, 14.0)
    assert trim["trim_margin_pct"] == pytest.approx((15 / 14 - 1.25) * 100)
    assert trim["trim_margin_pct"] < 0


def test_trim_offset_below_one_ps_counts_as_one():
    points = decision_points(2.0, 1.0)
    assert pump.trim_figures(points, 5, 0.2)["trim_margin_pct"] == pytest.approx((15 - 1.25) * 100)
    assert pump.trim_figures(points, 5, -0.2)["trim_margin_pct"] == pytest.approx((32 - 1.25) * 100)


def test_trim_step_picks_the_largest_carry_either_way():
    # A carry into code 16 that adds 3 ps, then one into code 8 that adds 4 ps
    middle = pump.trim_figures(decision_points(1.0, 1.0, carry=(16, 3.0)), 5, 0.0)
    assert middle["trim_step_ps"] == pytest.approx(4.0)
    lower = pump.trim_figures(decision_points(1.0, 1.0, carry=(8, 4.0)), 5, 0.0)
    assert lower["trim_step_ps"] == pytest.approx(5.0)


def test_trim_of_four_bits_uses_codes_up_to_fifteen():
    points = decision_points(2.0, 1.0, middle=8, top=15)
    trim = pump.trim_figures(points, 4, 3.0)
    assert trim["trim_reach_up_ps"] == pytest.approx(7)
    assert trim["trim_reach_down_ps"] == pytest.approx(16)
    assert trim["trim_margin_pct"] == pytest.approx((7 / 3 - 1.25) * 100)


def test_trim_refuses_a_missing_code_or_offset():
    points = decision_points(2.0, 1.0)
    del points[31]
    with pytest.raises(pump.BenchError):
        pump.trim_figures(points, 5, 1.0)
    with pytest.raises(pump.BenchError):
        pump.trim_figures(decision_points(2.0, 1.0), 5, np.nan)


def test_trim_refuses_a_reversed_trim():
    points = {code: -value for code, value in decision_points(2.0, 1.0).items()}
    with pytest.raises(pump.BenchError):
        pump.trim_figures(points, 5, 1.0)


def test_decisions_from_the_log():
    log = "noise\n" + "".join(f"decision {code} {code * 1e-12 - 5e-12:.6e}\n" for code in pump.SAMPLER_CODES)
    points = pump.decisions(log)
    assert points[0] == pytest.approx(-5)
    assert points[31] == pytest.approx(26)


@pytest.mark.parametrize("log", ["", "decision 0 1e-12\n", "".join(f"decision {code} x\n" for code in pump.SAMPLER_CODES)])
def test_decisions_refuse_a_short_or_garbled_log(log):
    with pytest.raises(pump.BenchError):
        pump.decisions(log)


# Codes and sense threshold

def code_log(up=None, skip=None):
    lines = []
    for code in range(16):
        if code == skip:
            continue
        current = (5 + code) * 5e-6 if up is None else up
        hi = 1.8 if code >= 6 else 1e-6
        lines.append(f"code {code} {current:.6e} {current * 1.01:.6e} {hi:g} 0.5")
    return "\n".join(lines) + "\n"


def test_code_table_reads_each_code():
    up, down, hi = pump.code_table(code_log())
    assert up[0] == pytest.approx(25e-6)
    assert up[15] == pytest.approx(100e-6)
    assert down[5] == pytest.approx(50.5e-6)
    assert pump.threshold_code(hi, 1.8) == 6


@pytest.mark.parametrize("log", [code_log(skip=9), code_log(up=-50e-6), code_log().replace("code 3 ", "code 3 x")])
def test_code_table_refuses_a_missing_or_garbled_code(log):
    with pytest.raises(pump.BenchError):
        pump.code_table(log)


def test_threshold_code_ends():
    assert pump.threshold_code([1.8] * 16, 1.8) == 0
    assert pump.threshold_code([0.0] * 16, 1.8) == 16
    assert pump.threshold_code([0.0] * 15 + [1.71], 1.71) == 15


@pytest.mark.parametrize("hi", [[0.0] * 6 + [1.8] * 4 + [0.0] + [1.8] * 5, [0.0] * 15])
def test_threshold_code_refuses_a_broken_sweep(hi):
    with pytest.raises(pump.BenchError):
        pump.threshold_code(hi, 1.8)


# Bench decks on stand-in cells with known timing

PUMP_STAND_IN = """* pump stand-ins
.subckt bias en ib_vco ib_cp ib_div ib_buf ib_sns vdd vss
i1 vdd ib_vco 20u
i2 vdd ib_cp 20u
i3 vdd ib_div 20u
i4 vdd ib_buf 20u
i5 vdd ib_sns 20u
.ends bias

.subckt cp up upb dn dnb out ib en preset t0 t1 t2 t3 vdd vss
rib ib vss 30k
ecopy copy vss en vss 1
rup copy slow_up {up_kohm}k
cup slow_up vss 1p
rdn copy slow_dn {down_kohm}k
cdn slow_dn vss 1p
bup vdd out i = v(up) > 0.9 ? 50u * v(slow_up) / 1.8 : 0
bdn out vss i = v(dn) > 0.9 ? {down_ua}u * v(slow_dn) / 1.8 : 0
.ends cp
"""


def stand_in_setting(tmp_path, cells):
    header = tmp_path / "header.spice"
    header.write_text(f".lib {spice.KIT} tt\n.param vdd=1.8\n")
    stand_in = tmp_path / "cells.spice"
    stand_in.write_text(cells)
    return spice.Setting(tmp_path, "tt", 1.8, 27, [str(header), str(stand_in)])


@pytest.mark.parametrize("up_kohm, down_kohm", [(10, 5), (5, 10)])
def test_enable_deck_reports_the_slower_side(tmp_path, up_kohm, down_kohm):
    # The stand-in current follows en through 10 ns on one side and 5 ns on the other, so the
    # slower side reaches 90 % 23 ns after en
    setting = stand_in_setting(tmp_path, PUMP_STAND_IN.format(up_kohm=up_kohm, down_kohm=down_kohm, down_ua=50))
    assert pump.enable_time(setting) == pytest.approx(23.0e-9, abs=0.5e-9)


def test_enable_deck_fails_without_a_current(tmp_path):
    setting = stand_in_setting(tmp_path, PUMP_STAND_IN.format(up_kohm=10, down_kohm=10, down_ua=0))
    with pytest.raises(pump.BenchError):
        pump.enable_time(setting)


# Servo on a stand-in charge curve

def stand_in_lock(balance_ps, charge):
    """run_lock stand-in whose cycle charge is charge(offset less balance, in ps), in fC."""
    def run(setting, name, offsets, bits, temp_c=None):
        charges = np.array([charge(offset * 1e12 - balance_ps) * 1e-15 for offset in offsets])
        return [], None, None, None, None, None, charges
    return run


@pytest.mark.parametrize("balance_ps", [8.0, -10.6, 27.7, -60.0])
def test_servo_finds_the_balance_of_a_straight_pump(monkeypatch, balance_ps):
    monkeypatch.setattr(pump, "run_lock", stand_in_lock(balance_ps, lambda ps: 0.05 * ps))
    lock_ps, run = pump.servo(None, 5)
    assert lock_ps == pytest.approx(balance_ps, abs=1e-6)
    assert run[-1][pump.WARM_CYCLES:].mean() == pytest.approx(0, abs=1e-20)


@pytest.mark.parametrize("balance_ps", [8.0, -10.6, 27.7])
def test_servo_meets_the_tolerance_on_a_bent_pump(monkeypatch, balance_ps):
    # Gain 7 % lower at 100 ps than near the balance, as in the pump at tt
    monkeypatch.setattr(pump, "run_lock", stand_in_lock(balance_ps, lambda ps: 0.05 * ps * (1 - 0.07 * (ps / 100) ** 2)))
    lock_ps, _ = pump.servo(None, 5)
    assert abs(0.05 * (lock_ps - balance_ps)) < pump.LOCK_TOLERANCE_FC
    assert lock_ps != pytest.approx(-balance_ps, abs=1)


@pytest.mark.parametrize("balance_ps", [130.0, -130.0])
def test_servo_refuses_a_balance_past_the_staircase(monkeypatch, balance_ps):
    monkeypatch.setattr(pump, "run_lock", stand_in_lock(balance_ps, lambda ps: 0.05 * ps))
    with pytest.raises(pump.BenchError):
        pump.servo(None, 5)


def test_servo_refuses_a_reversed_pump(monkeypatch):
    monkeypatch.setattr(pump, "run_lock", stand_in_lock(8.0, lambda ps: -0.05 * ps))
    with pytest.raises(pump.BenchError):
        pump.servo(None, 5)


# Parts of each run

def test_plan_of_each_run():
    corner, why = pump.plan(trim=False, sampled=False)
    assert corner == {"vco", "dc", "enable", "servo", "slope"}
    assert "sampler" in why
    sampled, why = pump.plan(trim=False, sampled=True)
    assert sampled == {"vco", "servo", "sampler"}
    assert "slope" in why and "enable" in why
    trim, why = pump.plan(trim=True, sampled=False)
    assert trim == {"servo", "sampler"}
    assert pump.plan(trim=True, sampled=True)[0] == trim
    assert "oscillator" in why


# Sampler deck on a stand-in sampler with known decision points

SAMPLER_STAND_IN = """* sampler stand-ins
.subckt pfd ref fb up upb dn dnb vdd vss
rup up vss 1meg
rupb upb vss 1meg
rdn dn vss 1meg
rdnb dnb vss 1meg
.ends pfd

.subckt lockdet ref fb up dn lock vdd vss
rlock lock vss 1meg
.ends lockdet

* The lag node integrates d less clk, so it holds the lag of clk behind d at 1 V a ns. Both inputs
* are smoothed alike first, which keeps the integral and lets the 10 ps step follow the edges.
.subckt bbpd d clk o0 o1 o2 o3 o4 q vdd vss
ed dcopy vss d vss 1
rd dcopy dslow 1k
cd dslow vss 100f
eclk clkcopy vss clk vss 1
rclk clkcopy clkslow 1k
cclk clkslow vss 100f
blag vss lag i = (v(dslow) - v(clkslow)) / v(vdd)
clag lag vss 1n
rlag lag vss 1e12
bcode code vss v = (v(o0) + 2 * v(o1) + 4 * v(o2) + 8 * v(o3) + 16 * v(o4)) / v(vdd)
bq q vss v = v(lag) > ({base} + {unit} * v(code) + {carry} * (v(code) > 15.5) + {extra} * (abs(v(code) - {odd}) < 0.5)) * 1e-3 ? v(vdd) : 0
.ends bbpd
"""


def stand_in_decisions(base, unit, carry):
    """Decision points (ps) that the stand-in sampler is built with."""
    return {code: base + unit * code + carry * (code >= 16) for code in pump.SAMPLER_CODES}


def test_sampler_deck_finds_known_decision_points(tmp_path, capsys):
    # A carry of 6 ps into code 16 puts codes 16 and 15 off their interpolated points, late and early
    setting = stand_in_setting(tmp_path, SAMPLER_STAND_IN.format(base=-40, unit=2.5, carry=6, extra=0, odd=0))
    points = pump.sampler_trim(setting, 5)
    expected = stand_in_decisions(-40, 2.5, 6)

    # The driven edges fall on the 10 ps step differently at each lag, which moves the simulated lag
    # by up to 0.3 ps and 2 %, so points and steps are held only to that
    for code in pump.SAMPLER_CODES:
        assert points[code] == pytest.approx(expected[code], abs=0.3 + 0.02 * abs(expected[code])), code
    trim = pump.trim_figures(points, 5, 0.0)
    assert trim["trim_step_ps"] == pytest.approx(8.5, abs=0.6)
    assert trim["trim_reach_up_ps"] == pytest.approx(37.5, abs=1)
    assert trim["trim_reach_down_ps"] == pytest.approx(46, abs=1)

    # Two whole-window bisections of 11 runs, then far fewer for each later code
    count = int(capsys.readouterr().out.split("decision points from ")[1].split()[0])
    assert 22 + 8 * 3 <= count <= 22 + 8 * 7


@pytest.mark.parametrize("odd, extra", [(31, 300), (0, -200), (16, 300)])
def test_sampler_deck_fails_past_the_window(tmp_path, odd, extra):
    # One code's point moved past the window's end (250 ps) or start (-150 ps)
    setting = stand_in_setting(tmp_path, SAMPLER_STAND_IN.format(base=-40, unit=2.5, carry=0, extra=extra, odd=odd))
    with pytest.raises(pump.BenchError, match=f"no decision point in the window at code {odd}$"):
        pump.sampler_trim(setting, 5)


# Figures of each run, with the simulations stood in

@pytest.fixture
def stand_in_parts(monkeypatch, tmp_path):
    ran = []

    def part(name, value):
        def run(*args, **kwargs):
            ran.append(name)
            return value
        return run

    out, up, down = sweep((50.0, 50.0), (50.0, 50.0))
    table = {"up_a": np.full(16, 50e-6), "down_a": np.full(16, 50e-6), "threshold_code": 6,
             "sweep": (out, up, down, np.zeros_like(out))}
    points = decision_points(2.0, 1.0)
    monkeypatch.setattr(pump, "setting", lambda: spice.Setting(tmp_path, "tt", 1.8, 27, ["header", "cells"]))
    monkeypatch.setattr(pump, "sampler_bits", lambda includes: 5)
    monkeypatch.setattr(pump, "oscillator_gain", part("vco", 400e6))
    monkeypatch.setattr(pump, "trim_sweep", part("dc", table))
    monkeypatch.setattr(pump, "enable_time", part("enable", 2.5e-9))
    monkeypatch.setattr(pump, "servo", part("servo", (6.0, None)))
    monkeypatch.setattr(pump, "lock_ripple", part("ripple", (5e-6, 235e-12)))
    monkeypatch.setattr(pump, "charge_slope", part("slope", 104.0))
    monkeypatch.setattr(pump, "sampler_trim", part("sampler", points))
    return ran


def bench_output(monkeypatch, capsys, arguments, seed):
    monkeypatch.setattr(sys, "argv", ["pump.py", *arguments])
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    pump.main()
    out = capsys.readouterr().out
    return out, spice.figures(out)


def test_corner_run_leaves_out_the_sampler(monkeypatch, capsys, stand_in_parts):
    out, found = bench_output(monkeypatch, capsys, [], "")
    assert stand_in_parts == ["vco", "dc", "enable", "servo", "ripple", "slope"]
    assert {"ref_spur_dbc", "small_gain_pct", "icp_ua", "enable_ns", "lock_offset_ps"} <= set(found)
    assert not any(name.startswith("trim_") for name in found)
    assert "left out: sampler trim" in out
    assert found["ref_spur_dbc"] == pytest.approx(pump.spur_dbc(400e6, 5e-6), abs=0.05)


def test_sampled_run_leaves_out_the_slope_and_the_sweeps(monkeypatch, capsys, stand_in_parts):
    out, found = bench_output(monkeypatch, capsys, [], "3")
    assert stand_in_parts == ["vco", "servo", "ripple", "sampler"]
    assert {"ref_spur_dbc", "trim_margin_pct", "trim_step_ps", "lock_offset_ps"} <= set(found)
    assert not {"small_gain_pct", "icp_ua", "enable_ns"} & set(found)
    assert "mismatch seed 3" in out and "left out: current sweep, enable and charge slope" in out
    assert found["trim_margin_pct"] == pytest.approx((15 / 6 - 1.25) * 100, abs=0.1)


def test_trim_run_measures_the_balance_and_the_sampler_alone(monkeypatch, capsys, stand_in_parts):
    out, found = bench_output(monkeypatch, capsys, ["--trim"], "")
    assert stand_in_parts == ["servo", "sampler"]
    assert set(found) == {"lock_offset_ps", "trim_offset_ps", "trim_reach_up_ps", "trim_reach_down_ps",
                          "trim_margin_pct", "trim_step_ps"}
    assert "left out: oscillator gain" in out
