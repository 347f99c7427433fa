"""Loop measurement tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure  # noqa: E402


def square(time, period, delay, high=1.8):
    """A square wave with straight 20 ps edges, rising at delay + k period."""
    phase = np.mod(time - delay, period)
    rising = np.clip(phase / 20e-12, 0, 1)
    falling = np.clip((phase - period / 2) / 20e-12, 0, 1)
    return high * (rising - falling)


def test_crossings_find_rising_and_falling_edges():
    time = np.arange(0, 100e-9, 1e-12)
    wave = square(time, 10e-9, 3e-9)
    rising = measure.crossings(time, wave, 0.9)
    falling = measure.crossings(time, wave, 0.9, rising=False)
    assert rising[:3] == pytest.approx([3.01e-9, 13.01e-9, 23.01e-9], abs=1e-15)
    assert falling[0] == pytest.approx(8.01e-9, abs=1e-15)


def test_crossings_interpolate_between_points():
    rising = measure.crossings([0.0, 1.0], [0.0, 2.0], 0.5)
    assert rising == pytest.approx([0.25])


def test_phase_errors_sign_and_size():
    reference = np.arange(10) * 10e-9
    late = measure.phase_errors(reference, reference + 300e-12)
    early = measure.phase_errors(reference, reference - 150e-12)
    assert late == pytest.approx(np.full(10, 300e-12))
    assert early == pytest.approx(np.full(10, -150e-12))


def test_phase_errors_mark_a_slip():
    reference = np.arange(10) * 10e-9
    feedback = np.delete(reference + 20e-12, 4)
    errors = measure.phase_errors(reference, feedback)
    assert np.isnan(errors[4])
    assert np.isfinite(np.delete(errors, 4)).all()


def test_first_lock_needs_a_full_run():
    flags = [True] * 63 + [False] + [True] * 64
    assert measure.first_lock(flags, 64) == 127
    assert measure.first_lock([True] * 63, 64) is None


def test_mean_power_of_a_known_current():
    time = np.linspace(0, 4e-6, 4001)
    current = np.where(time < 2e-6, 1e-3, 3e-3)
    assert measure.mean_power(time, current, 1.8, 3e-6, 4e-6) == pytest.approx(5.4e-3)
    assert measure.mean_power(time, current, 1.8, 1e-6, 3e-6) == pytest.approx(3.6e-3, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, current, 1.8, 3e-6, 5e-6)


def test_settled_cycle_both_orders():
    assert measure.settled_cycle([50, 40, 3, -2, 1, 0], 5, 3) == 2
    assert measure.settled_cycle([3, -2, 1, 0, 40, 50], 5, 3) is None
    assert measure.settled_cycle([3, -2, float("nan"), 0, 1, 2], 5, 2) == 3


def test_read_columns_rejects_garbled_tables(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 2\n1e-12 1.5 2.5\n")
    time, columns = measure.read_columns(good, ["a", "b"])
    assert columns["b"][1] == 2.5
    short = tmp_path / "short.txt"
    short.write_text("0 1\n1e-12 1.5\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(short, ["a", "b"])
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 1 2\n1e-12 x 2.5\n")
    with pytest.raises(measure.MeasureError):
        measure.read_columns(garbled, ["a", "b"])
    with pytest.raises(measure.MeasureError):
        measure.read_columns(tmp_path / "missing.txt", ["a", "b"])


RAW = """Title: test
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
\t0\ttime\ttime
\t1\tv(outp)\tvoltage
\t2\ti(l.xcoil.l1)\tcurrent
Values:
 0\t0.000000000000000e+00
\t9.000000000000000e-01
\t1.000000000000000e-03
 1\t8.000000000000000e-12
\t9.500000000000000e-01
\t-2.000000000000000e-03
"""


def test_read_raw_gives_each_vector_by_name(tmp_path):
    path = tmp_path / "tank.raw"
    path.write_text(RAW)
    vectors = measure.read_raw(path)
    assert list(vectors) == ["time", "v(outp)", "i(l.xcoil.l1)"]
    assert vectors["v(outp)"] == pytest.approx([0.9, 0.95])
    assert vectors["i(l.xcoil.l1)"] == pytest.approx([1e-3, -2e-3])


@pytest.mark.parametrize("change", [("No. Points: 2", "No. Points: 3"), ("Flags: real", "Flags: complex"),
                                    ("Values:", "Binary:"), ("-2.000000000000000e-03", "nan")])
def test_read_raw_refuses_a_file_it_cannot_read_whole(tmp_path, change):
    path = tmp_path / "tank.raw"
    path.write_text(RAW.replace(*change))
    with pytest.raises(measure.MeasureError):
        measure.read_raw(path)
    with pytest.raises(measure.MeasureError):
        measure.read_raw(tmp_path / "absent.raw")
