"""Model parameter, loop and spectrum tests"""

import copy
import math
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import analog, bench, loopgain, params, spectra  # noqa: E402

PLANT = ROOT / "tests" / "cases" / "plant_tt.toml"


@pytest.fixture(scope="module")
def plant_data():
    return tomllib.loads(PLANT.read_text())


def second_order(data, current=50e-6, r_ohm=9000.0, c1_f=74e-12):
    """A plant whose loop is the classic type II second order: no C2 and no tune-line pole to speak of."""
    data = copy.deepcopy(data)
    data["filter"].update(r_ohm=r_ohm, c1_f=c1_f, c2_f=1e-19, tune_r_ohm=1e-3, tune_c_f=1e-19)
    codes = [current * (5 + code) / 10 for code in range(16)]
    data["pump"]["up_a"] = [codes] * 3
    data["pump"]["down_a"] = [codes] * 3
    return params.load(data)


# Parameter files
def test_plant_file_loads():
    plant = params.load(PLANT)
    assert plant.corner == "tt"
    assert plant.output_hz.shape == (3, 32, 5)
    assert plant.pump_a(5, 27.0) == pytest.approx((50e-6, 49.5e-6))


def test_missing_file_fails(tmp_path):
    with pytest.raises(params.ParamsError, match="No such file"):
        params.load(tmp_path / "nokit.toml")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text(PLANT.read_text().replace("r_ohm = 9000.0", "r_ohm = 9000.0.0"))
    with pytest.raises(params.ParamsError):
        params.load(path)


@pytest.mark.parametrize("section, key, value, message", [
    ("filter", "r_ohm", None, "filter.r_ohm is missing"),
    ("filter", "c1_f", -1e-12, "must be positive"),
    ("pump", "up_a", [[1e-6] * 15] * 3, "pump.up_a has shape"),
    ("oscillator", "temps_c", [27.0, -40.0, 125.0], "rising order"),
    ("sampler", "trim_s", "fast", "regular array|axes"),
])
def test_schema_faults_fail(plant_data, section, key, value, message):
    data = copy.deepcopy(plant_data)
    if value is None:
        del data[section][key]
    else:
        data[section][key] = value
    with pytest.raises(params.ParamsError, match=message):
        params.load(data)


def test_unfitted_band_is_interpolated(plant_data):
    data = copy.deepcopy(plant_data)
    keep = [0, 10, 20, 31]
    data["oscillator"]["bands"] = keep
    data["oscillator"]["output_hz"] = [[table[band] for band in keep] for table in data["oscillator"]["output_hz"]]
    sparse = params.load(data)
    full = params.load(plant_data)
    assert sparse.output_hz_at(15, 0.9, 27.0) == pytest.approx(full.output_hz_at(15, 0.9, 27.0), rel=2e-4)


def test_tuning_curve_passes_through_its_points():
    plant = params.load(PLANT)
    for index, volts in enumerate(plant.vtune_v):
        assert plant.output_hz_at(12, volts, 125.0) == pytest.approx(plant.output_hz[2, 12, index], rel=1e-12)
    # The slope at vdd/2 is that of the hand-written curve, 0.18 of f per volt
    assert plant.kvco_hz_v(12, 0.9, 27.0) == pytest.approx(0.18 * 1212.5e6, rel=0.01)


def test_pump_trim_from_sense():
    plant = params.load(PLANT)
    assert [params.trim_from_sense(plant, temp) for temp in (-40.0, 27.0, 125.0)] == [8, 5, 2]


# Small-signal loop
def test_bandwidth_of_second_order_loop(plant_data):
    print("\nsecond-order loop against its closed form")
    plant = second_order(plant_data)
    state = loopgain.State(band=12, vtune_v=0.9, temp_c=27.0, icp_trim=5, ratio=12.0)
    kvco = plant.kvco_hz_v(12, 0.9, 27.0)
    natural = math.sqrt(50e-6 * kvco / (12.0 * 74e-12))
    damping = 9000.0 / 2 * math.sqrt(50e-6 * kvco * 74e-12 / 12.0)
    spread = 1 + 2 * damping ** 2
    expected = natural * math.sqrt(spread + math.sqrt(spread ** 2 + 1)) / (2 * math.pi)
    loop = loopgain.figures(plant, state, sampling=False)
    assert loop["bandwidth_hz"] == pytest.approx(expected, rel=0.002)

    # Phase margin and peaking of the same loop
    a, tau = 50e-6 * kvco / (12.0 * 74e-12), 9000.0 * 74e-12
    crossover = math.sqrt((a ** 2 * tau ** 2 + math.sqrt(a ** 4 * tau ** 4 + 4 * a ** 2)) / 2)
    assert loop["phase_margin_deg"] == pytest.approx(math.degrees(math.atan(crossover * tau)), abs=0.05)
    omega = np.logspace(4, 9, 200000)
    response = np.sqrt((natural ** 4 + (2 * damping * natural * omega) ** 2)
                       / ((natural ** 2 - omega ** 2) ** 2 + (2 * damping * natural * omega) ** 2))
    assert loop["peaking_db"] == pytest.approx(20 * math.log10(response.max()), abs=0.01)


def test_bandwidth_follows_pump_current(plant_data):
    low = loopgain.figures(second_order(plant_data, current=25e-6),
                           loopgain.State(12, 0.9, 27.0, 5, 12.0), sampling=False)
    high = loopgain.figures(second_order(plant_data, current=100e-6),
                            loopgain.State(12, 0.9, 27.0, 5, 12.0), sampling=False)
    assert 2.5 < high["bandwidth_hz"] / low["bandwidth_hz"] < 4.5


def test_sampled_loop_agrees_with_continuous_well_inside_nyquist():
    plant = params.load(PLANT)
    state = loopgain.State(12, 0.9, 27.0, 5, 12.125)
    frequency = np.logspace(4, 6.5, 40)
    sampled = loopgain.closed_loop(plant, state, frequency)
    continuous = loopgain.closed_loop(plant, state, frequency, sampling=False)
    assert np.abs(sampled) == pytest.approx(np.abs(continuous), rel=0.01)
    assert abs(loopgain.closed_loop(plant, state, 40e6)) != pytest.approx(
        abs(loopgain.closed_loop(plant, state, 40e6, sampling=False)), rel=0.05)


def test_search_picks_slowest_band_at_or_above_target():
    plant = params.load(PLANT)
    ratio = params.ratio_of(0x9000)
    for band in loopgain.search_bands(plant, ratio, 27.0):
        above = 32 * plant.output_hz_at(band, 0.9, 27.0) / 100e6
        below = 32 * plant.output_hz_at(band + 1, 0.9, 27.0) / 100e6
        assert above >= 32 * ratio - 1 and below < 32 * ratio + 1


def test_bandwidth_picks_both_extremes_in_either_order():
    plant = params.load(PLANT)
    narrow = loopgain.State(12, 0.9, 27.0, 0, 12.0)
    wide = loopgain.State(12, 0.9, 27.0, 15, 12.0)
    for states in ([narrow, wide], [wide, narrow]):
        result = bench.bandwidth(plant, states, lambda line: None)
        assert result["bw_min_mhz"] * 1e6 == pytest.approx(loopgain.figures(plant, narrow)["bandwidth_hz"])
        assert result["bw_max_mhz"] * 1e6 == pytest.approx(loopgain.figures(plant, wide)["bandwidth_hz"])


# Spurs
def tone(length, period, harmonic, peak_rad, phase=0.3):
    index = np.arange(length)
    return peak_rad * np.sin(2 * np.pi * harmonic * index / period + phase)


def test_spur_of_known_tone():
    record = tone(8192, 8, 1, 0.02) + 1e-9 * np.arange(8192)
    level, offset = spectra.worst_spur(record, 8)
    assert level == pytest.approx(20 * math.log10(0.01), abs=0.01)
    assert offset == pytest.approx(12.5e6)


@pytest.mark.parametrize("first, second", [(0.02, 0.005), (0.005, 0.02)])
def test_spur_worst_in_either_order(first, second):
    record = tone(32768, 4096, 41, first) + tone(32768, 4096, 82, second, phase=1.1)
    level, offset = spectra.worst_spur(record, 4096)
    assert level == pytest.approx(20 * math.log10(max(first, second) / 2), abs=0.01)
    assert offset == pytest.approx((41 if first > second else 82) * 100e6 / 4096)


def test_spur_record_must_hold_whole_periods():
    with pytest.raises(ValueError, match="whole number"):
        spectra.worst_spur(np.zeros(1001), 8)
    garbled = tone(64, 8, 1, 0.01)
    garbled[5] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        spectra.worst_spur(garbled, 8)


def test_residue_periods():
    assert spectra.residue_period(0x9000) == 8
    assert spectra.residue_period(0x8148) == 4096
    assert spectra.residue_period(0x5A3D) == 32768
    assert spectra.residue_period(0x8000) == 1


# Jitter integral
def test_integral_of_power_laws():
    frequency = np.logspace(3, 8, 60)
    assert spectra.integrate(frequency, np.full(60, 1e-30)) == pytest.approx(1e-30 * (50e6 - 1e4), rel=1e-9)
    assert spectra.integrate(frequency, 1e-20 / frequency ** 2) == pytest.approx(1e-20 * (1e-4 - 1 / 50e6),
                                                                                   rel=1e-9)
    assert spectra.integrate(frequency, 1e-25 / frequency) == pytest.approx(1e-25 * math.log(5000), rel=1e-9)


def test_integral_refuses_garbled_input():
    frequency = np.logspace(3, 8, 60)
    with pytest.raises(ValueError):
        spectra.integrate(frequency, np.ones(59))
    with pytest.raises(ValueError):
        spectra.integrate(frequency[::-1], np.ones(60))
    with pytest.raises(ValueError, match="not inside"):
        spectra.integrate(np.logspace(5, 8, 60), np.ones(60))
    with pytest.raises(ValueError):
        spectra.integrate(frequency, np.full(60, np.nan))


def test_reference_floor_jitter_in_band():
    """Only the reference source: -150 dBc/Hz flat, passed by the loop below its bandwidth."""
    plant = params.load(PLANT)
    state = loopgain.State(12, 0.9, 27.0, 5, 12.125)
    frequency, sources = spectra.jitter_sources(plant, state)
    density = 2 * 1e-15 / (2 * math.pi * 100e6) ** 2
    assert sources["reference"][0] == pytest.approx(density, rel=1e-3, abs=0)
    assert sources["reference"][-1] < density / 100
    total = spectra.integrate(frequency, sources["reference"])
    bandwidth = loopgain.figures(plant, state)["bandwidth_hz"]
    assert 1.0 < total / (density * bandwidth) < 2.0


# Channel common mode
def channel_plant(data, offsets=(1e4, 1e6, 1e8), density=(1e-18, 1e-18, 1e-18), gain=300e6):
    data = copy.deepcopy(data)
    data["noise"].update(channel_offsets_hz=list(offsets), channel_v2_hz=list(density), channel_gain_hz_v=gain)
    return params.load(data)


def test_channel_phase_noise_of_a_known_density(plant_data):
    # 300 MHz/V on 1e-18 V^2/Hz: 9e16 1e-18 / (2 f^2), -133.47 dBc/Hz at 1 MHz and 20 dB a decade
    for gain in (300e6, -300e6):
        plant = channel_plant(plant_data, gain=gain)
        levels = plant.channel_dbc([1e5, 1e6, 1e7])
        assert levels == pytest.approx([-113.4679, -133.4679, -153.4679], abs=1e-4)


def test_channel_density_is_straight_on_log_axes(plant_data):
    plant = channel_plant(plant_data, offsets=(1e4, 1e6), density=(1e-14, 1e-18))
    expected = 10 * math.log10(9e16 * 1e-16 / (2 * 1e10))
    assert plant.channel_dbc([1e5])[0] == pytest.approx(expected, abs=1e-9)
    assert plant.channel_dbc([1e7])[0] == pytest.approx(10 * math.log10(9e16 * 1e-20 / 2e14), abs=1e-9)


def test_channel_source_goes_through_the_oscillator_transfer(plant_data):
    """A channel density that gives exactly the oscillator's phase noise gives exactly its jitter density."""
    data = copy.deepcopy(plant_data)
    offsets = data["noise"]["oscillator_offsets_hz"]
    data["noise"]["oscillator_dbc_hz"] = [-133.4679 - 20 * math.log10(offset / 1e6) for offset in offsets]
    plant = channel_plant(data, offsets=offsets, density=[1e-18] * len(offsets))
    state = loopgain.State(12, 0.9, 27.0, 5, 12.125)
    frequency, sources = spectra.jitter_sources(plant, state)
    assert sources["channel common mode"] == pytest.approx(sources["oscillator"], rel=1e-4, abs=0)
    total, shares = spectra.jitter(plant, state)
    assert shares["channel common mode"] == pytest.approx(shares["oscillator"], rel=1e-4, abs=0)


def test_channel_share_is_named_and_counted():
    plant = params.load(PLANT)
    state = loopgain.State(12, 0.9, 27.0, 5, 12.125)
    total, shares = spectra.jitter(plant, state)
    assert shares["channel common mode"] > 0
    assert total ** 2 == pytest.approx(sum(shares.values()), rel=1e-12, abs=0)


@pytest.mark.parametrize("key", ["channel_offsets_hz", "channel_v2_hz", "channel_gain_hz_v"])
def test_missing_channel_key_fails_where_the_noise_is_used(plant_data, key):
    data = copy.deepcopy(plant_data)
    del data["noise"][key]
    plant = params.load(data)
    state = loopgain.State(12, 0.9, 27.0, 5, 12.125)
    with pytest.raises(params.ParamsError, match=f"noise.{key}"):
        spectra.jitter(plant, state)
    with pytest.raises(params.ParamsError, match=f"noise.{key}"):
        analog.Analog(plant, noise=True)
    assert analog.Analog(plant, noise=False).vco_noise is not None


def test_time_domain_walk_takes_the_channel_with_the_core(plant_data):
    """A channel source as large as the core at 1 MHz doubles the walk's variance."""
    plant = channel_plant(plant_data, gain=300e6)
    core = 10 ** (float(np.interp(6.0, np.log10(plant.noise["oscillator_offsets_hz"]),
                                  plant.noise["oscillator_dbc_hz"])) / 10)
    data = copy.deepcopy(plant_data)
    data["noise"].update(channel_offsets_hz=[1e4, 1e6, 1e8], channel_v2_hz=[core * 2e12 / 9e16] * 3,
                         channel_gain_hz_v=-300e6)
    equal = params.load(data)
    expected = math.sqrt(4 * math.pi ** 2 * 1e12 * 2 * core * 1e-8) / (2 * math.pi)
    assert analog.Analog(equal).vco_noise.scale == pytest.approx(expected, rel=1e-9, abs=0)
    assert analog.Analog(plant).vco_noise.scale < expected


@pytest.mark.parametrize("key, value, message", [
    ("channel_v2_hz", [1e-15, -1e-17, 1e-19, 1e-20, 1e-21], "must be positive"),
    ("channel_v2_hz", [1e-15, 1e-17], "must match its offsets"),
    ("channel_offsets_hz", [1e4, 1e6, 1e5, 1e7, 5e7], "rising order"),
    ("channel_gain_hz_v", "fast", "must be a number"),
])
def test_channel_schema_faults_fail(plant_data, key, value, message):
    data = copy.deepcopy(plant_data)
    data["noise"][key] = value
    with pytest.raises(params.ParamsError, match=message):
        params.load(data)
