"""Model plant, logic mirror and loop tests"""

import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import analog, loop, loopgain, params, step  # noqa: E402
from model import logic as ctrl  # noqa: E402

PLANT = ROOT / "tests" / "cases" / "plant_tt.toml"


@pytest.fixture(scope="module")
def plant():
    return params.load(PLANT)


def running(plant, band=12, preset=True):
    """Oscillator running, pump off, vtune held at vdd/2 by the preset."""
    model = analog.Analog(plant, noise=False)
    model.en_bias = model.en_vco = True
    model.preset = preset
    model.band = band
    model.modulus = 12
    model.bypass = True
    return model


def fb_times(model, count):
    times = []
    while len(times) < count:
        kind, now = model.advance()
        if kind == "fb":
            times.append(now)
    return np.array(times)


# Oscillator, divider and converter
def test_free_running_divider_period(plant):
    model = running(plant)
    edges = fb_times(model, 40)[10:]
    expected = 12 / plant.output_hz_at(12, 0.9, 27.0)
    assert np.diff(edges) == pytest.approx(np.full(29, expected), rel=1e-9)


def test_modulus_sets_the_period(plant):
    model = running(plant)
    fb_times(model, 10)
    model.modulus = 8
    edges = fb_times(model, 12)
    assert edges[-1] - edges[-2] == pytest.approx(8 / plant.output_hz_at(12, 0.9, 27.0), rel=1e-9)


def test_converter_code_delays_the_edge(plant):
    model = running(plant)
    model.bypass = False
    model.dtc_code = 0
    before = fb_times(model, 10)
    model.dtc_code = 200
    after = fb_times(model, 3)
    period = 12 / plant.output_hz_at(12, 0.9, 27.0)
    assert after[0] - before[-1] - period == pytest.approx(plant.dtc_delay_s[0, 200], abs=1e-15)


def test_oscillator_starts_after_start_time(plant):
    model = running(plant)
    first = fb_times(model, 1)[0]
    assert first == pytest.approx(plant.start_s + 12 / plant.output_hz_at(12, 0.9, 27.0) + plant.mmd_delay_s,
                                  abs=1e-12)


# Filter
def test_filter_conserves_charge(plant):
    network = analog.Filter(plant)
    network.step(5e-9, 50e-6)
    pump_v, c1_v, tune_v = network.nodes()
    charge = plant.c2_f * pump_v + plant.c1_f * c1_v + plant.tune_c_f * tune_v
    assert charge == pytest.approx(50e-6 * 5e-9, rel=1e-9)
    network.step(1e-3, 0.0)
    total = plant.c1_f + plant.c2_f + plant.tune_c_f
    assert network.nodes() == pytest.approx([250e-15 / total] * 3, rel=1e-6)


# Phase detector, pump, sampler and lock detector
@pytest.mark.parametrize("error_ps, rises", [(300.0, True), (-300.0, False)])
def test_pump_corrects_the_right_way(plant, error_ps, rises):
    model = analog.Analog(plant, noise=False)
    model.modulus, model.bypass, model.icp_trim = 12, True, 5
    vtune = loopgain.lock_voltage(plant, 12, 12.0, 27.0)
    model.start_locked(12, vtune, error_ps * 1e-12)
    while model.pair_count == 0:
        model.advance()
    assert model.phase_error_s == pytest.approx(error_ps * 1e-12, abs=0.1e-12)
    for _ in range(2):
        model.advance()
    charge = plant.pump_a(5, 27.0)[0] * abs(error_ps) * 1e-12
    moved = model.vtune_v - vtune
    assert (moved > 0) == rises
    total = plant.c1_f + plant.c2_f + plant.tune_c_f
    assert abs(moved) > charge / total


@pytest.mark.parametrize("error_ps, late", [(40.0, 1), (-40.0, 0)])
def test_sampler_reads_a_late_edge_as_one(plant, error_ps, late):
    model = analog.Analog(plant, noise=False)
    model.modulus, model.bypass = 12, True
    model.sampler_trim = 15  # decision point at 0 ps
    model.start_locked(12, loopgain.lock_voltage(plant, 12, 12.0, 27.0), error_ps * 1e-12)
    fb_times(model, 1)
    assert model.q == late


@pytest.mark.parametrize("error_ps, outside", [(300.0, 0), (-300.0, 0), (1500.0, 1), (-1500.0, 1)])
def test_lock_detector_window(plant, error_ps, outside):
    model = analog.Analog(plant, noise=False)
    model.modulus, model.bypass = 12, True
    model.start_locked(12, loopgain.lock_voltage(plant, 12, 12.0, 27.0), error_ps * 1e-12)
    for _ in range(4):
        model.advance()
    assert model.lock == outside


# Logic mirror
def test_gain_reset_agrees_with_rtl():
    text = (ROOT / "rtl" / "dtc_gain_reset.svh").read_text()
    value = int(re.search(r"DtcGainReset\s*=\s*14'd(\d+)", text).group(1))
    assert ctrl.Logic().read(ctrl.DTC_GAIN) == value
    regs = (ROOT / "rtl" / "regs.sv").read_text()
    assert '`include "dtc_gain_reset.svh"' in regs and "dtc_gain   <= DtcGainReset;" in regs


def test_gain_reset_file_must_parse(tmp_path):
    with pytest.raises(ValueError, match="No such file"):
        ctrl.gain_reset(tmp_path / "missing.svh")
    garbled = tmp_path / "garbled.svh"
    garbled.write_text("localparam logic [13:0] DtcGainReset = 5645;\n")
    with pytest.raises(ValueError, match="no DtcGainReset"):
        ctrl.gain_reset(garbled)


def test_accumulator_moduli_and_codes():
    mirror = ctrl.Logic(gain_reset_value=5645)
    mirror.frac_active = 0x9000
    mirror.g_preset = 5645
    mirror.fb_run = 1
    mirror.state = ctrl.CLOSE
    moduli, codes = [], []
    for _ in range(40):
        mirror.div_edge()
        mirror.fb_edge(0)
        moduli.append(8 + mirror.p)
        codes.append(mirror.d)
    assert sum(moduli[-16:]) / 16 == pytest.approx(12.125)
    residues = [(k * 0x1000) % 2 ** 15 for k in range(8)]
    assert sorted(set(codes[-16:])) == sorted({min(255, (r * 5645) >> 20) for r in residues})


def test_ctrl_word_fields():
    word = ctrl.ctrl_word(pd=False, int_mode=True, band_ovr=True, band=21, lms_en=False, lms_mu=3, icp_ovr=True,
                          icp_trim=9)
    mirror = ctrl.Logic(gain_reset_value=5645)
    mirror.ctrl = word
    assert (mirror.pd, mirror.int_mode, mirror.band_ovr, mirror.band_ctrl, mirror.lms_en, mirror.lms_mu,
            mirror.icp_ovr, mirror.icp_ctrl) == (0, 1, 1, 21, 0, 3, 1, 9)


@pytest.mark.parametrize("temp_c", [-40.0, 125.0])
def test_cold_start_locks_with_search_and_trim(plant, temp_c):
    trace = loop.run(plant, frac=0x9000, temp_c=temp_c, cycles=4000, after_lock=200, seed=3)
    print(f"\n0x9000 at {temp_c:g} C: lock {trace.lock_time_s * 1e6:.2f} us, band {int(trace.band[-1])}, "
          f"trim {int(trace.icp_trim[-1])}")
    assert trace.lock_time_s * 1e6 < 18.9
    assert int(trace.band[-1]) in loopgain.search_bands(plant, params.ratio_of(0x9000), temp_c)
    assert int(trace.icp_trim[-1]) == params.trim_from_sense(plant, temp_c)
    assert not trace.search_fail


def test_lms_finds_converter_gain(plant):
    trace = loop.run(plant, frac=0x9000, cycles=12000, noise=False)
    gain = np.mean(trace.gain[-2000:])
    ideal = 32 / (params.ratio_of(0x9000) * 100e6) / plant.dtc_step_s(27.0, 180)
    print(f"\nG {gain:.1f}, line through the table {ideal:.1f}")
    assert gain == pytest.approx(ideal, rel=0.02)


def test_target_outside_every_band_fails_the_search():
    data = tomllib.loads(PLANT.read_text())
    data["oscillator"]["output_hz"] = (np.array(data["oscillator"]["output_hz"]) * 1.5).tolist()
    trace = loop.run(params.load(data), frac=0x8000, cycles=1800)
    assert trace.search_fail
    assert int(trace.band[-1]) == 31


# Step response against the small-signal loop
def continuous_step(plant, state, step_s, times):
    """Phase error after a reference step, from the averaged linear loop integrated finely."""
    up, down = plant.pump_a(state.icp_trim, state.temp_c)
    current = 0.5 * (up + down)
    kvco = plant.kvco_hz_v(state.band, state.vtune_v, state.temp_c)
    output_hz = state.ratio * 100e6
    network = analog.Filter(plant)
    dt = 0.05e-9
    cycles = 0.0
    clock = 0.0
    errors = []
    for end in times:
        while clock < end - 1e-15:
            error = -cycles / output_hz - step_s
            network.step(dt, current * error * 100e6)
            cycles += kvco * network.tune() * dt
            clock += dt
        errors.append(-cycles / output_hz - step_s)
    return np.array(errors)


def test_step_response_follows_small_signal_loop(plant):
    ratio = params.ratio_of(0x9000)
    vtune = loopgain.lock_voltage(plant, 12, ratio, 27.0)
    state = {"band": 12, "vtune_v": vtune, "gain": 5630, "offset": 16, "icp_trim": 5, "frac": 0x9000,
             "residue": 0}
    errors = np.array(step.response(plant, state, 200e-12, 150))
    assert errors[0] == pytest.approx(-200e-12, abs=3e-12)
    small = continuous_step(plant, loopgain.State(12, vtune, 27.0, 5, ratio), 200e-12,
                            np.arange(150) * 10e-9)
    gap = np.max(np.abs(errors - errors[-20:].mean() - small)) / 200e-12
    print(f"\nlargest gap between the edge model and the averaged loop: {gap * 100:.1f} % of the step")
    assert gap < 0.1


def test_step_state_must_be_complete(plant):
    with pytest.raises(ValueError, match="lacks"):
        step.response(plant, {"band": 12}, 200e-12, 10)


def test_step_residue_is_that_of_the_first_edge(plant):
    """With G 10 % high each edge is late by a tenth of its own residue times the output period."""
    ratio = params.ratio_of(0x9000)
    gain = round(1.1 * 32 / (ratio * 100e6) / plant.dtc_step_s(27.0, 180))
    state = {"band": 12, "vtune_v": loopgain.lock_voltage(plant, 12, ratio, 27.0), "gain": gain,
             "sampler_trim": 16, "icp_trim": 5, "frac": 0x9000, "residue": 0x3000}
    errors = np.array(step.response(plant, state, 0.0, 64))[16:]
    residues = ((0x3000 + 0x1000 * np.arange(64)) % 2 ** 15 / 2 ** 15)[16:]
    slope = np.polyfit(residues, errors, 1)[0]
    correlation = np.corrcoef(residues, errors)[0, 1]
    print(f"\nerror against residue: {slope * 1e12:.1f} ps a full residue, correlation {correlation:.3f}")
    assert slope == pytest.approx(0.1 / (ratio * 100e6), rel=0.3)
    assert correlation > 0.95


# Bench cases
def test_short_sweep_holds_lock_and_moves_trim(plant, monkeypatch):
    from model import bench
    monkeypatch.setattr(bench, "SWEEP_S", 2e-4)
    lines = []
    result = bench.sweep_run(plant, 0x9000, -40.0, 125.0, lines.append)
    print("\n" + "\n".join(lines))
    assert result["locked"]
    assert result["state"].temp_c == 125.0
    assert result["state"].icp_trim in loopgain.settled_trims(plant, 125.0)
    assert 0.35 < result["vtune_min"] < result["vtune_max"] < 1.45


def test_cold_start_without_lock_fails(plant):
    from model import bench
    data = tomllib.loads(PLANT.read_text())
    data["oscillator"]["output_hz"] = (np.array(data["oscillator"]["output_hz"]) * 1.5).tolist()
    with pytest.raises(bench.BenchError, match="did not lock"):
        bench.cold_start(params.load(data), 0x8000, lambda line: None)


def test_halved_converter_msb_raises_the_spur(plant):
    from model import bench
    data = tomllib.loads(PLANT.read_text())
    table = np.array(data["dtc"]["delay_s"][0])
    data["dtc"]["delay_s"] = [(table - (np.arange(256) >= 128) * 64 * 4.72e-12).tolist()]
    lines = []
    intact = bench.spur_run(plant, 0x9000, lines.append)
    halved = bench.spur_run(params.load(data), 0x9000, lines.append)
    print("\n" + "\n".join(lines))
    assert intact["spur_dbc"] < -50
    assert halved["spur_dbc"] > -38


@pytest.mark.parametrize("frequency_hz", [0.5e6, 1.8e6, 4e6])
def test_edge_model_transfer_matches_small_signal_loop(plant, frequency_hz):
    """Modulate the reference edges and compare the output's response with the small-signal loop."""
    vtune = loopgain.lock_voltage(plant, 13, 12.0, 27.0)
    model = analog.Analog(plant, noise=False)
    model.modulus, model.bypass, model.icp_trim = 12, True, 5
    model.start_locked(13, vtune, 0.0)
    shifts, delays = [], []
    while len(shifts) < 6000:
        kind, now = model.advance()
        if kind == "ref":
            shifts.append(now - model.ref_count * 10e-9)
            delays.append(now - model.ref_cycles / (12 * 100e6))
            model.ref_shift_s = 20e-12 * math.sin(2 * math.pi * frequency_hz * (len(shifts) + 1) * 10e-9)
    index = np.arange(2000, 6000)
    basis = np.column_stack([np.sin(2 * np.pi * frequency_hz * index * 10e-9),
                             np.cos(2 * np.pi * frequency_hz * index * 10e-9), np.ones(len(index)), index])
    shift = np.linalg.lstsq(basis, np.array(shifts)[index], rcond=None)[0]
    delay = np.linalg.lstsq(basis, np.array(delays)[index], rcond=None)[0]
    measured = complex(*delay[:2]) / complex(*shift[:2])
    expected = loopgain.closed_loop(plant, loopgain.State(13, vtune, 27.0, 5, 12.0), frequency_hz)
    print(f"\n{frequency_hz / 1e6:g} MHz: edge model {abs(measured):.4f}, small-signal {abs(expected):.4f}")
    assert abs(measured) == pytest.approx(abs(expected), rel=0.02)
    assert abs(measured - expected) < 0.03
