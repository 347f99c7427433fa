"""Cocotb bench of meitune_ctrl on Icarus"""

import os
import tempfile
import tomllib
from pathlib import Path

import pytest
from cocotb_tools.runner import get_runner

ROOT = Path(__file__).resolve().parents[1]
TB = ROOT / "tb"
RTL = ROOT / "rtl"
# One build a test worker, since pytest -n runs several side by side
WORKER = os.environ.get("PYTEST_XDIST_WORKER", "main")
BUILD = Path(os.environ.get("SIGNOFF_DIR", tempfile.gettempdir())) / "meitune_tb" / WORKER / "meitune_ctrl"
CASES = tomllib.loads((ROOT / "tests" / "cases" / "logic.toml").read_text())
MISSES = set(CASES["expected_miss"]["tests"])

TESTS = ["reset_outputs", "cold_start_5a3d", "cold_start_7000", "cold_start_9000",
         "cold_start_a5c3", "search_fail", "dtc_short", "frac_step", "integer_mode", "power_down",
         "loss_of_lock", "band_override"]


def listed(names):
    return [pytest.param(name, marks=pytest.mark.xfail(reason="listed miss", strict=True))
            if name in MISSES else name for name in names]


@pytest.fixture(scope="session")
def runner():
    icarus = get_runner("icarus")
    icarus.build(sources=sorted(RTL.glob("*.sv")), hdl_toplevel="meitune_ctrl", build_dir=BUILD,
                 includes=[RTL], build_args=["-g2012"], timescale=("1ps", "1ps"), always=True)
    return icarus


@pytest.mark.parametrize("testcase", listed(TESTS))
def test_meitune_ctrl(runner, testcase, capfd):
    with capfd.disabled():
        runner.test(test_module="cocotb_ctrl", hdl_toplevel="meitune_ctrl", testcase=testcase,
                    build_dir=BUILD, test_dir=BUILD / testcase,
                    extra_env={"PYTHONPATH": os.pathsep.join([str(TB), str(ROOT)])}, seed=1)


# Build the pump trim alone with a longer wait than meitune_ctrl gives it
def test_pump_trim(capfd):
    icarus = get_runner("icarus")
    build = BUILD.parent / "pump_trim"
    icarus.build(sources=[RTL / "synchroniser.sv", RTL / "pump_trim.sv"], hdl_toplevel="pump_trim",
                 build_dir=build, build_args=["-g2012"], timescale=("1ps", "1ps"),
                 parameters={"SettleCycles": CASES["control"]["trim_settle_cycles"]}, always=True)
    with capfd.disabled():
        icarus.test(test_module="cocotb_trim", hdl_toplevel="pump_trim", testcase="settle_and_track",
                    build_dir=build, test_dir=build / "settle_and_track",
                    extra_env={"PYTHONPATH": str(TB)}, seed=1)
