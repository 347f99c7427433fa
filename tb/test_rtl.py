"""Cocotb tests of the loop logic on Icarus"""

import os
import tempfile
import tomllib
from pathlib import Path

import pytest
from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tb"
# One build a test worker, since pytest -n runs several side by side
WORKER = os.environ.get("PYTEST_XDIST_WORKER", "main")
BUILD = Path(os.environ.get("SIGNOFF_DIR", tempfile.gettempdir())) / "meitune_tb" / WORKER
SOURCES = [ROOT / "rtl" / name for name in ("prefix_add.sv", "carry_save.sv", "frac_acc.sv", "dtc_lms.sv",
                                            "loop_logic.sv")]
MISSES = set(tomllib.loads((ROOT / "tests" / "cases" / "logic.toml").read_text())
             ["expected_miss"]["tests"])

LOOP_TESTS = ["gain_from_high", "gain_from_low", "offset_loop", "offset_wide", "near_integer_word",
              "clock_tree_short", "clock_tree_long", "gain_holds", "saturation_flag",
              "reset_outputs"]


def listed(names):
    return [pytest.param(name, marks=pytest.mark.xfail(reason="listed miss", strict=True))
            if name in MISSES else name for name in names]


@pytest.fixture(scope="session")
def runner():
    """Build both tops once per session."""
    icarus = get_runner("icarus")
    for top in ("frac_acc", "loop_logic"):
        icarus.build(sources=SOURCES, hdl_toplevel=top, build_dir=BUILD / top,
                     build_args=["-g2012"], timescale=("1ps", "1ps"), always=True)
    return icarus


def run(runner, top, module, testcase):
    runner.test(test_module=module, hdl_toplevel=top, testcase=testcase,
                build_dir=BUILD / top, test_dir=BUILD / top / testcase,
                extra_env={"PYTHONPATH": str(TB)}, seed=1)


@pytest.mark.parametrize("testcase", listed(["modulus_sequence"]))
def test_accumulator(runner, testcase, capfd):
    # Let the simulator log show as it runs
    with capfd.disabled():
        run(runner, "frac_acc", "cocotb_accumulator", testcase)


@pytest.mark.parametrize("testcase", listed(LOOP_TESTS))
def test_loop_logic(runner, testcase, capfd):
    with capfd.disabled():
        run(runner, "loop_logic", "cocotb_loop", testcase)
