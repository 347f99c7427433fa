"""Tests of the run-time table of a sign-off run"""

import os
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import run_times  # noqa: E402


def make_run(folder, minutes, start=1_000_000.0):
    """A run folder whose files were written from start to start plus minutes."""
    (folder / "inner").mkdir(parents=True)
    first, last = folder / "cells.spice", folder / "inner" / "run.log"
    first.write_text("*\n")
    last.write_text("done\n")
    os.utime(first, (start, start))
    os.utime(last, (start + minutes * 60, start + minutes * 60))


def test_minutes_run_from_the_first_file_to_the_last(tmp_path):
    make_run(tmp_path / "run", 12.5)
    assert run_times.run_minutes(tmp_path / "run") == pytest.approx(12.5)


def test_a_folder_with_one_file_fails(tmp_path):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "cells.spice").write_text("*\n")
    with pytest.raises(run_times.RunTimesError):
        run_times.run_minutes(tmp_path / "run")


def test_table_groups_runs_by_bench_and_puts_the_longest_first(tmp_path):
    make_run(tmp_path / "spec" / "pump" / "tt", 3.0)
    make_run(tmp_path / "spec" / "pump" / "ss", 5.0)
    make_run(tmp_path / "spec" / "loop" / "tt", 40.0)
    make_run(tmp_path / "faults" / "dtc_msb_half" / "run" / "spec" / "model" / "ff", 7.0)
    rows = run_times.table(tmp_path)
    assert rows[0] == ("spec", "loop", 1, pytest.approx(40.0), pytest.approx(40.0), pytest.approx(40.0))
    assert rows[1] == ("spec", "pump", 2, pytest.approx(3.0), pytest.approx(5.0), pytest.approx(8.0))
    assert rows[2][:3] == ("fault dtc_msb_half", "model", 1)
    text = run_times.report(rows)
    assert "| spec | all | 3 | | 48.0 |" in text
    assert "| fault dtc_msb_half | all | 1 | | 7.0 |" in text


def test_an_output_folder_without_runs_fails(tmp_path):
    with pytest.raises(run_times.RunTimesError):
        run_times.table(tmp_path)
