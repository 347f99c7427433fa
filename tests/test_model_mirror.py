"""Logic mirror against meitune_ctrl on Icarus"""

import os
import sys
from pathlib import Path

import cocotb
import pytest
from cocotb.simtime import get_sim_time
from cocotb.triggers import Timer

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tb"))
from model import logic as ctrl  # noqa: E402
from model.analog import Analog  # noqa: E402
from model.params import load  # noqa: E402
from plant import RailedAnalog, plant_params  # noqa: E402

PLANT = ROOT / "tests" / "cases" / "plant_tt.toml"
RTL = ROOT / "rtl"
# Scenarios: register writes and temperature steps at reference cycles
SCENARIOS = {
    "heated": {"temp_c": -40.0, "cycles": 9000,
               "writes": {0: [(ctrl.FRAC, 0x9000), (ctrl.CTRL, ctrl.ctrl_word(pd=False))]},
               "temps": {2500: 125.0}},
    "modes": {"temp_c": 27.0, "cycles": 11000,
              "writes": {0: [(ctrl.FRAC, 0x5A3D), (ctrl.CTRL, ctrl.ctrl_word(pd=False, lms_mu=6))],
                         2500: [(ctrl.FRAC, 0xA5C3)],
                         5000: [(ctrl.CTRL, ctrl.ctrl_word(pd=True))],
                         5100: [(ctrl.CTRL, ctrl.ctrl_word(pd=False, int_mode=True, icp_ovr=True, icp_trim=9))],
                         7500: [(ctrl.CTRL, ctrl.ctrl_word(pd=False, band_ovr=True, band=13))],
                         7600: [(ctrl.STATUS, 2)]},
              "temps": {9000: 125.0}},
    # Band 0 just short of the target, so the search counts band 0 itself, then a band out of
    # reach by override, so the loop presets vtune again after 4096 cycles
    "ends": {"temp_c": 27.0, "cycles": 9000, "scale_hz": 0.868, "railed": True,
             "writes": {0: [(ctrl.CTRL, ctrl.ctrl_word(pd=False))],
                        2600: [(ctrl.CTRL, ctrl.ctrl_word(pd=False, band_ovr=True, band=28))]},
             "temps": {},
             "states": [ctrl.SEARCH, ctrl.CLOSE, ctrl.LOCKED, ctrl.CLOSE, ctrl.SEARCH, ctrl.CLOSE],
             "band_found": 0},
}


def record(scenario):
    """Edges, inputs and outputs of the mirror closed around the plant, from power-up.

    Each event holds the register write of a reference edge, or the div time of an fb edge."""
    if scenario.get("railed"):
        params = plant_params(scale_hz=scenario["scale_hz"])
        analog = RailedAnalog(params, temp_c=scenario["temp_c"], seed=5)
    else:
        analog = Analog(load(PLANT), temp_c=scenario["temp_c"], seed=5)
    mirror = ctrl.Logic()
    queue = []
    events = []
    states = []
    count = 0
    mirror.pins(analog)
    while count < scenario["cycles"]:
        lock, hi = analog.lock, analog.hi
        kind, now = analog.advance()
        if kind == "fb":
            mirror.div_edge()
            mirror.fb_edge(analog.q)
            outputs = {"p": mirror.p, "d": mirror.d, "byp": mirror.byp, "o": mirror.o}
            events.append(("fb", now, analog.div_s, analog.q, outputs, analog.lock, analog.hi))
        else:
            queue += scenario["writes"].get(count, [])
            if count in scenario["temps"]:
                analog.temp_c = scenario["temps"][count]
            write = None
            if queue and mirror.pending_write is None:
                write = queue.pop(0)
                mirror.write(*write)
            mirror.ref_edge(lock, hi)
            state = mirror.state
            outputs = {"en_bias": int(state != ctrl.OFF), "en_vco": int(state >= ctrl.OSCILLATOR),
                       "fast": int(state == ctrl.OSCILLATOR), "en_cp": int(state >= ctrl.CLOSE),
                       "preset": int(state < ctrl.CLOSE), "b": mirror.b, "t": mirror.t, "s": mirror.s,
                       "read_data": None if write else mirror.read(ctrl.STATUS)}
            events.append(("ref", now, write, None, outputs, analog.lock, analog.hi))
            if not states or states[-1] != state:
                states.append(state)
            count += 1
        mirror.pins(analog)
    return events, mirror, states


async def settle(dut, time_ps):
    now = get_sim_time("ps")
    if time_ps > now:
        await Timer(time_ps - now, unit="ps")


async def replay(dut, name):
    """Replay the mirror's inputs into meitune_ctrl and compare every output after every edge."""
    scenario = SCENARIOS[name]
    events, mirror, states = record(scenario)
    dut._log.info("%s: recorded %d edges; the mirror went through %s and ended with band %d, trim %d, "
                  "G %d, lol %d, search_fail %d", name, len(events),
                  " ".join(ctrl.STATE_NAMES[state] for state in states), mirror.b, mirror.t, mirror.g,
                  mirror.lol, mirror.search_fail)

    # Check that the scenario reached the paths it was written for
    if "states" in scenario:
        assert states[-len(scenario["states"]):] == scenario["states"]
        assert mirror.band_found == scenario["band_found"] and mirror.search_fail == 0

    # Reset, then two reference edges for the reset synchroniser
    dut.rst_n.value = 0
    dut.ref_clk.value = 0
    dut.fb.value = 0
    dut.div.value = 0
    dut.q.value = 0
    dut.lock.value = 1
    dut.hi.value = 0
    dut.address.value = ctrl.STATUS
    dut.write_data.value = 0
    dut.write.value = 0
    await Timer(2_000, unit="ps")
    dut.rst_n.value = 1
    for _ in range(2):
        await Timer(3_000, unit="ps")
        dut.ref_clk.value = 1
        await Timer(5_000, unit="ps")
        dut.ref_clk.value = 0
    origin = get_sim_time("ps") + 1_000

    # Drive each edge, compare, then set the inputs for the next edges
    mismatches = []
    falls = {}
    for index, (kind, time_s, extra, q, outputs, lock, hi) in enumerate(events):
        write = extra if kind == "ref" else None
        edge = origin + round(time_s * 1e12)
        for clock, fall in sorted(falls.items(), key=lambda item: item[1]):
            if fall <= edge:
                await settle(dut, fall)
                getattr(dut, clock).value = 0
                del falls[clock]
        if kind == "ref" and write is not None:
            await settle(dut, edge - 20)
            dut.address.value, dut.write_data.value, dut.write.value = write[0], write[1], 1
        if kind == "fb":
            # Raise div at the MMD's edge, or just ahead of fb where an earlier edge came since
            div = origin + round(extra * 1e12)
            await settle(dut, min(max(div, get_sim_time("ps") + 1), edge - 1))
            dut.div.value = 1
            await Timer(1, unit="ps")
        await settle(dut, edge)
        clock = "ref_clk" if kind == "ref" else "fb"
        dut.div.value = 0
        getattr(dut, clock).value = 1
        falls[clock] = edge + (5_000 if kind == "ref" else 1_500)
        await Timer(10, unit="ps")
        for pin, value in outputs.items():
            if value is None:
                continue
            seen = int(getattr(dut, pin).value)
            if seen != value and len(mismatches) < 12:
                mismatches.append(f"edge {index} ({kind} at {time_s * 1e6:.4f} us): {pin} is {seen}, "
                                  f"mirror {value}")
        dut.write.value = 0
        dut.address.value = ctrl.STATUS
        if q is not None:
            dut.q.value = q
        dut.lock.value = lock
        dut.hi.value = hi
    for line in mismatches:
        dut._log.error(line)
    assert not mismatches, f"{len(mismatches)} or more outputs differ from the mirror"
    dut._log.info("%s: every output of %d edges agrees with the mirror", name, len(events))


@cocotb.test()
async def replay_heated(dut):
    await replay(dut, "heated")


@cocotb.test()
async def replay_modes(dut):
    await replay(dut, "modes")


@cocotb.test()
async def replay_ends(dut):
    await replay(dut, "ends")


@pytest.mark.parametrize("testcase", ["replay_heated", "replay_modes", "replay_ends"])
def test_mirror_matches_rtl(testcase, tmp_path, capfd):
    from cocotb_tools.runner import get_runner

    icarus = get_runner("icarus")
    icarus.build(sources=sorted(RTL.glob("*.sv")), hdl_toplevel="meitune_ctrl", build_dir=tmp_path,
                 includes=[RTL], build_args=["-g2012"], timescale=("1ps", "1ps"), always=True)

    # A failed replay ends the runner with SystemExit, which fails this test
    with capfd.disabled():
        icarus.test(test_module="test_model_mirror", hdl_toplevel="meitune_ctrl", testcase=testcase,
                    build_dir=tmp_path, test_dir=tmp_path / testcase,
                    extra_env={"PYTHONPATH": os.pathsep.join([str(ROOT / "tests"), str(ROOT), str(ROOT / "tb")])},
                    seed=1)


def test_settle_cycles_follow_the_rtl(tmp_path):
    source = tmp_path / "ctrl.sv"
    source.write_text("module ctrl;\n    localparam int SenseSettleCycles = 100;\nendmodule\n")
    assert ctrl.sense_settle_cycles(source) == 100
    assert ctrl.Logic(settle_cycles=100).settle_cycles == 100
    text = (ROOT / "rtl" / "meitune_ctrl.sv").read_text()
    assert f"localparam int SenseSettleCycles = {ctrl.SENSE_SETTLE_CYCLES};" in text


@pytest.mark.parametrize("text", ["module ctrl;\nendmodule\n",
                                  "localparam int SenseSettleCycles = ;\n",
                                  "localparam int SenseSettleCycles = 0;\n"])
def test_garbled_settle_cycles_fail(tmp_path, text):
    source = tmp_path / "ctrl.sv"
    source.write_text(text)
    with pytest.raises(ValueError):
        ctrl.sense_settle_cycles(source)


def test_missing_ctrl_source_fails(tmp_path):
    with pytest.raises(ValueError):
        ctrl.sense_settle_cycles(tmp_path / "missing.sv")
