"""Oscillator, divider and lock detector bench measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import osc  # noqa: E402
import spice  # noqa: E402


def test_frequency_of_a_tone_and_its_double():
    time = np.arange(0, 10e-9, 7e-12)
    tone = np.sin(2 * np.pi * 2.4e9 * time)
    assert osc.frequency(time, tone, 4e-9) == pytest.approx(2.4e9, rel=1e-4)
    assert osc.frequency(time, np.sin(2 * np.pi * 4.8e9 * time), 4e-9) == pytest.approx(4.8e9, rel=1e-4)


def test_frequency_needs_enough_cycles():
    time = np.arange(0, 10e-9, 7e-12)
    assert osc.frequency(time, np.sin(2 * np.pi * 2.4e9 * time), 9.9e-9) is None


def test_settling_of_a_growing_tone():
    # Settles where the envelope reaches 99 %, 4.6 time constants after en
    time = np.arange(0, 400e-9, 7e-12)
    envelope = 1 - np.exp(-np.clip(time - 20e-9, 0, None) / 20e-9)
    settled = osc.settle_time(time, envelope * np.sin(2 * np.pi * 2.4e9 * time + 0.3), 20e-9)
    assert 85e-9 < settled < 100e-9


def test_settling_fails_while_still_growing():
    time = np.arange(0, 200e-9, 7e-12)
    envelope = 1 - np.exp(-time / 100e-9)
    assert osc.settle_time(time, envelope * np.sin(2 * np.pi * 2.4e9 * time + 0.3), 0) is None


def test_enable_time_at_half_supply():
    time = np.linspace(0, 40e-9, 4001)
    en = np.clip((time - 20e-9) / 1e-9, 0, 1) * 1.8
    assert osc.enable_time(time, en, 1.8) == pytest.approx(20.5e-9, abs=2e-11)
    assert osc.enable_time(time, np.zeros_like(time), 1.8) is None


def test_overlap_in_both_orders_and_with_a_gap():
    assert osc.overlap_pct([2.0, 2.1, 2.2], [1.9, 2.0, 2.1]) == pytest.approx(50)
    assert osc.overlap_pct([2.2, 2.1, 2.0], [2.1, 2.0, 1.9]) == pytest.approx(50)
    assert osc.overlap_pct([2.0, 2.1, 2.2], [1.7, 1.8, 1.9]) < 0


def test_varactor_range_takes_the_least_band_on_each_side():
    # Band 0 is narrow below the preset, band 1 above it
    bands = [[2.40e9 * 0.98, 2.40e9, 2.40e9 * 1.05], [2.30e9 * 0.96, 2.30e9, 2.30e9 * 1.03]]
    below, above = osc.varactor_range_pct(bands)
    assert below == pytest.approx(2.0)
    assert above == pytest.approx(3.0)
    assert osc.varactor_range_pct(bands[::-1]) == pytest.approx((below, above))


def test_varactor_range_of_a_falling_curve_is_negative():
    below, above = osc.varactor_range_pct([[2.5e9, 2.4e9, 2.3e9]])
    assert below < 0 and above < 0


def test_cycle_mean_on_an_uneven_grid():
    time = np.sort(np.concatenate([np.linspace(0, 10e-9, 3000), np.linspace(2e-9, 3e-9, 2000)]))
    wave = 0.3 + 0.5 * np.sin(2 * np.pi * 2.4e9 * time) + 0.2 * np.sin(2 * np.pi * 4.8e9 * time)
    mean = osc.cycle_mean(time, wave, osc.rising_crossings(time, np.sin(2 * np.pi * 2.4e9 * time)))
    assert mean == pytest.approx(0.3, abs=2e-3)


def test_band_and_tune_voltage_for_the_loop():
    freqs = {0: [2.70e9, 2.75e9, 2.80e9], 1: [2.40e9, 2.43e9, 2.46e9], 2: [2.38e9, 2.41e9, 2.44e9]}
    assert osc.nearest_band(freqs, 2.425e9) == 1
    tune = osc.tune_for([0.35, 0.9, 1.45], freqs[1], 2.425e9, 0.9)
    assert tune == pytest.approx(0.35 + 0.55 * 25 / 30, abs=1e-6)
    assert osc.tune_for([0.35, 0.9, 1.45], freqs[0], 2.425e9, 0.9) is None


def test_tune_voltage_on_a_bent_curve():
    bent = [2.30e9, 2.45e9, 2.44e9]
    tune = osc.tune_for([0.35, 0.9, 1.45], bent, 2.425e9, 0.9)
    assert tune is not None and 0.35 < tune < 0.9
    assert np.polyval(osc.fit_tune([0.35, 0.9, 1.45], bent), tune) == pytest.approx(2.425e9, abs=1)


def test_measure_point_reads_a_running_tank(tmp_path):
    time = np.arange(0, 9e-9, 7e-12)
    columns = [time, 1.2 * np.sin(2 * np.pi * 2.4e9 * time), 0.8 * np.sin(2 * np.pi * 1.2e9 * time)]
    columns += [np.full_like(time, value) for value in (3e-3, 0.7e-3, 2.0, 3.0, 1.8, 1.6, 0.9, 20e-6, 19e-6, 0)]
    path = tmp_path / "point0_0.txt"
    np.savetxt(path, np.column_stack(columns))
    result = osc.measure_point(path, 1.8)
    assert result["f"] == pytest.approx(2.4e9, rel=1e-3)
    assert result["divides"]
    assert result["tank_cm"] == pytest.approx(1.0, abs=1e-3)
    assert result["ib_vco"] == pytest.approx(20e-6) and result["ib_div"] == pytest.approx(19e-6)


def test_measure_point_rejects_a_dying_tank(tmp_path):
    time = np.arange(0, 9e-9, 7e-12)
    columns = [time, 1.2 * np.exp(-time / 1e-9) * np.sin(2 * np.pi * 2.4e9 * time)]
    columns += [np.zeros_like(time)] * (len(osc.COLUMNS) - 1)
    path = tmp_path / "point0_0.txt"
    np.savetxt(path, np.column_stack(columns))
    assert osc.measure_point(path, 1.8) is None


def test_garbled_and_missing_waveforms_fail(tmp_path):
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1 2 3\n4 5\n")
    with pytest.raises(ValueError):
        osc.load(garbled)
    short = tmp_path / "short.txt"
    np.savetxt(short, np.ones((200, 10)))
    with pytest.raises(ValueError):
        osc.load(short)
    with pytest.raises(OSError):
        osc.load(tmp_path / "missing.txt")


def tone_of(time, frequency):
    """Unit tone whose instantaneous frequency follows the array frequency."""
    phase = 2 * np.pi * np.concatenate(([0], np.cumsum(0.5 * (frequency[1:] + frequency[:-1]) * np.diff(time))))
    return np.sin(phase + 0.3)


def test_settling_is_judged_before_fast_falls():
    # The tank settles as before, then runs 5 % faster once fast falls at 300 ns
    time = np.arange(0, 500e-9, 7e-12)
    envelope = 1 - np.exp(-np.clip(time - 20e-9, 0, None) / 20e-9)
    frequency = np.where(time < 300e-9, 2.4e9, 2.52e9)
    tank = envelope * tone_of(time, frequency)
    settled = osc.settle_time(time, tank, 20e-9, end=300e-9)
    assert 85e-9 < settled < 100e-9
    assert osc.settle_time(time, tank, 20e-9) > 250e-9


def test_fall_of_fast_after_its_rise():
    time = np.linspace(0, 1e-6, 10001)
    fast = np.where((time > 20e-9) & (time < 520e-9), 1.8, 0.0)
    assert osc.fall_time(time, fast, 1.8) == pytest.approx(520e-9, abs=2e-10)
    with pytest.raises(spice.BenchError):
        osc.fall_time(time, np.where(time > 20e-9, 1.8, 0.0), 1.8)
    with pytest.raises(spice.BenchError):
        osc.fall_time(time, np.full_like(time, 1.8), 1.8)


def test_window_frequency_and_its_failures():
    time = np.arange(0, 100e-9, 7e-12)
    tank = tone_of(time, np.full_like(time, 2.4e9))
    assert osc.window_frequency(time, tank, 40e-9, 60e-9) == pytest.approx(2.4e9, rel=1e-5)
    with pytest.raises(spice.BenchError):
        osc.window_frequency(time, tank, 90e-9, 110e-9)
    with pytest.raises(spice.BenchError):
        osc.window_frequency(time, tank, 50e-9, 51e-9)
    with pytest.raises(spice.BenchError):
        osc.window_frequency(time, np.zeros_like(time), 40e-9, 60e-9)


@pytest.mark.parametrize("slope", [0.4e-2 / 1e-6, -0.4e-2 / 1e-6])
def test_count_drift_of_a_ramp_in_both_directions(slope):
    # The tank frequency moves 0.4 % a microsecond from where fast falls at 0.5 us
    time = np.arange(0, 3.3e-6, 7e-12)
    frequency = 2.4e9 * (1 + slope * np.clip(time - 0.5e-6, 0, None))
    early, late, drift = osc.count_drift(time, tone_of(time, frequency), 0.5e-6)
    assert early == pytest.approx(1.2e9 * (1 + slope * 0.2e-6), rel=2e-5)
    assert late == pytest.approx(1.2e9 * (1 + slope * 2.76e-6), rel=2e-5)
    assert drift == pytest.approx(100 * ((1 + slope * 2.76e-6) / (1 + slope * 0.2e-6) - 1), abs=5e-3)


def test_count_drift_needs_the_whole_window():
    time = np.arange(0, 3.0e-6, 7e-12)
    with pytest.raises(spice.BenchError):
        osc.count_drift(time, tone_of(time, np.full_like(time, 2.4e9)), 0.5e-6)


def band_step_run(jump, tau, slope=0.0, stop=1.4e-6, step_at=0.3e-6):
    """A tank that steps from 2.3 to 2.5 GHz at step_at, jumps `jump` past it and settles with tau."""
    time = np.arange(0, stop, 5e-12)
    after = np.clip(time - step_at, 0, None)
    frequency = np.where(time < step_at, 2.3e9, 2.5e9 * (1 + jump * np.exp(-after / tau) + slope * after))
    return time, tone_of(time, frequency)


@pytest.mark.parametrize("jump", [0.01, -0.01])
def test_band_settle_of_an_exponential_from_either_side(jump):
    # 1 % off with 25 ns comes within 0.1 % after 25 ns times ln 10
    time, tank = band_step_run(jump, 25e-9)
    settle, final, drift = osc.band_settle(time, tank, 0.3e-6)
    assert settle == pytest.approx(25e-9 * np.log(10), abs=1e-9)
    assert final == pytest.approx(2.5e9, rel=1e-5)
    assert drift == pytest.approx(0, abs=2e-3)


def test_band_settle_shows_a_slow_drift():
    # 0.2 % a microsecond moves the tank 0.11 % from the final mean at 450 ns to 1 us
    time, tank = band_step_run(0.01, 25e-9, slope=0.2e-2 / 1e-6)
    settle, final, drift = osc.band_settle(time, tank, 0.3e-6)
    assert drift == pytest.approx(100 * 0.2e-2 * 0.55, abs=5e-3)
    assert final == pytest.approx(2.5e9 * (1 + 0.2e-2 * 0.45), rel=1e-5)


def test_band_settle_that_never_settles_reads_the_final_window_end():
    time, tank = band_step_run(0.01, 25e-9, slope=2e-2 / 1e-6)
    settle, _, _ = osc.band_settle(time, tank, 0.3e-6)
    assert settle > 350e-9


@pytest.mark.parametrize("stop", [0.75e-6, 1.2e-6])
def test_band_settle_needs_the_final_and_drift_windows(stop):
    time, tank = band_step_run(0.01, 25e-9, stop=stop)
    with pytest.raises(spice.BenchError):
        osc.band_settle(time, tank, 0.3e-6)


def test_worst_step_in_both_orders():
    steps = {(24, 20): (60e-9, -0.05), (16, 8): (90e-9, 0.02)}
    assert osc.worst_step(steps) == (90e-9, -0.05)
    assert osc.worst_step(dict(reversed(list(steps.items())))) == (90e-9, -0.05)
    assert osc.worst_step({(24, 20): (90e-9, 0.02), (16, 8): (60e-9, -0.01)}) == (90e-9, 0.02)
    with pytest.raises(spice.BenchError):
        osc.worst_step({})


# Deck measurements, run on logic stand-ins with known timing

PFD_AND_LOCKDET = """* lock detector stand-ins
.subckt pfd ref fb up upb dn dnb vdd vss
vstart start 0 pwl(0 1.8 5n 1.8 5.1n 0)
ain [ref fb start] [ref_d fb_d start_d] sense
ahigh high logic_high
aup high ref_d null clear_d up_d upb_d flop
adn high fb_d null clear_d dn_d dnb_d flop
areset [up_d dn_d] reset_d reset_gate
aclear [reset_d start_d] clear_d either
aout [up_d upb_d dn_d dnb_d] [up upb dn dnb] drive
.ends pfd

.subckt lockdet ref fb up dn q vdd vss
ain [ref fb up dn] [ref_d fb_d up_d dn_d] sense
adelay_ref ref_d ref_late_d late_up
adelay_fb fb_d fb_late_d late_dn
aflag_up up_d ref_late_d null null flag_up null flop
aflag_dn dn_d fb_late_d null null flag_dn null flop
aflag [flag_up flag_dn] q_d either
aout [ref_late_d q_d] [ref_late q] drive
.ends lockdet

.model sense adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model drive dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=20p t_fall=20p)
.model logic_high d_pullup
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model reset_gate d_and(rise_delay=300p fall_delay=1p)
.model either d_or(rise_delay=1p fall_delay=1p)
.model late_up d_buffer(rise_delay={up}n fall_delay={up}n)
.model late_dn d_buffer(rise_delay={dn}n fall_delay={dn}n)
"""

DIVIDERS = """* divider stand-ins
.subckt bias en ib_vco ib_cp ib_div ib_buf ib_sns vdd vss
i1 vdd ib_vco 20u
i2 vdd ib_cp 20u
i3 vdd ib_div 20u
i4 vdd ib_buf 20u
i5 vdd ib_sns 20u
.ends bias

.subckt div2 inp inn ip in qp qn ib vdd vss
rib ib vss 30k
ain [inp] [clock] tank_sense
adiv clock half div2_ratio
ainv half half_n invert
aout [half half_n] [ip in] cml_drive
rqp vdd qp 1k
rqn vdd qn 1k
.ends div2

.subckt cml2cmos inp inn clk clkout vdd vss
ain [inp] [edge] cml_sense
aclk edge clk_d clk_shape
aout edge out_d out_shape
adrive [clk_d out_d] [clk clkout] cmos_drive
.ends cml2cmos

.subckt mmd clk p0 p1 p2 div vdd vss
ain [clk] [clock] cmos_sense
adiv clock count mmd_ratio
aout [count] [div] cmos_drive
* the bench times m1, the register's load, which here follows div
rm1 div m1 1k
.ends mmd

.model tank_sense adc_bridge(in_low=0.94 in_high=0.94 rise_delay=1p fall_delay=1p)
.model cml_sense adc_bridge(in_low=1.675 in_high=1.675 rise_delay=1p fall_delay=1p)
.model cmos_sense adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
.model cml_drive dac_bridge(out_low=1.3 out_high=1.8 out_undef=1.55 t_rise=20p t_fall=20p)
.model cmos_drive dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 t_rise=20p t_fall=20p)
.model invert d_inverter(rise_delay=1p fall_delay=1p)
.model div2_ratio d_fdiv(div_factor={ratio})
.model mmd_ratio d_fdiv(div_factor={modulus})
.model clk_shape d_buffer(rise_delay={clk_rise}p fall_delay={clk_fall}p)
.model out_shape d_buffer(rise_delay={out_rise}p fall_delay={out_fall}p)
"""


def run_deck(tmp_path, deck, cells):
    """Run a bench deck at tt around stand-in cells and return its figures."""
    header = tmp_path / "header.spice"
    header.write_text(f".lib {spice.KIT} tt\n.param vdd=1.8\n")
    stand_in = tmp_path / "cells.spice"
    stand_in.write_text(cells)
    setting = spice.Setting(tmp_path, "tt", 1.8, 27, [str(header), str(stand_in)])
    _, log = spice.run(deck, setting, "stand_in")
    return spice.figures(log)


@pytest.mark.parametrize("up, dn", [(1.1, 1.5), (1.5, 1.1)])
def test_lockdet_window_in_both_orders(tmp_path, up, dn):
    # The window on each side is the flop's sampling delay less the 0.3 ns reset
    found = run_deck(tmp_path, "lockdet.spice", PFD_AND_LOCKDET.format(up=up, dn=dn))
    assert found["window_lag_ns"] == pytest.approx(up - 0.3, abs=0.04)
    assert found["window_lead_ns"] == pytest.approx(dn - 0.3, abs=0.04)
    assert found["window_min_ns"] == pytest.approx(0.8, abs=0.04)
    assert found["window_max_ns"] == pytest.approx(1.2, abs=0.04)


def test_lockdet_window_past_the_ramp_fails(tmp_path):
    with pytest.raises(spice.BenchError):
        run_deck(tmp_path, "lockdet.spice", PFD_AND_LOCKDET.format(up=1.1, dn=3.0))


def test_divider_counts_wrong_moduli_and_worst_duty(tmp_path):
    # A fixed modulus of 8 is right once in each of 8 cycles, and a converter clk that rises
    # 33 ps late and falls on time is high 4 % of a 1.2 GHz cycle short
    cells = DIVIDERS.format(ratio=2, modulus=8, clk_rise=50, clk_fall=17, out_rise=10, out_fall=27)
    found = run_deck(tmp_path, "divider.spice", cells)
    assert found["modulus_errors"] == 7
    assert found["modulus_errors_top"] == 7
    assert found["div2_errors"] == 0
    assert found["bottom_modulus"] == pytest.approx(8, abs=0.01)
    assert found["wrong_cycles"] == 14
    assert found["duty_clk_pct"] == pytest.approx(46, abs=0.5)
    assert found["duty_clkout_pct"] == pytest.approx(52, abs=0.5)
    assert found["duty_pct"] == pytest.approx(found["duty_clk_pct"])


def test_divider_catches_a_wrong_div2_ratio_and_worst_duty_swapped(tmp_path):
    # Dividing by 3 puts both div2 ratios at 1.5 and the modulus-8 cycle at 12 clk periods
    cells = DIVIDERS.format(ratio=3, modulus=8, clk_rise=10, clk_fall=27, out_rise=50, out_fall=17)
    found = run_deck(tmp_path, "divider.spice", cells)
    assert found["div2_top_ratio"] == pytest.approx(1.5, abs=0.01)
    assert found["div2_bottom_ratio"] == pytest.approx(1.5, abs=0.01)
    assert found["div2_errors"] == 2
    assert found["bottom_modulus"] == pytest.approx(12, abs=0.02)
    assert found["modulus_errors_top"] == 8
    assert found["wrong_cycles"] == 7 + 8 + 2
    assert found["duty_pct"] == pytest.approx(found["duty_clkout_pct"])
    assert found["duty_clkout_pct"] == pytest.approx(46, abs=0.5)


def test_divider_without_a_divider_output_fails(tmp_path):
    cells = DIVIDERS.format(ratio=2, modulus=8, clk_rise=10, clk_fall=10, out_rise=10, out_fall=10)
    cells = cells.replace("aout [count] [div] cmos_drive", "rdiv div vss 1k")
    with pytest.raises(spice.BenchError):
        run_deck(tmp_path, "divider.spice", cells)
