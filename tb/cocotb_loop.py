"""Loop logic tests"""

import random
import tomllib
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from divider import divider_edges
from sampler import TRIM_MID, TRIM_STEP_PS, LoopSampler

CASES = tomllib.loads(
    (Path(__file__).resolve().parents[1] / "tests" / "cases" / "logic.toml").read_text()
)
GAIN = CASES["gain"]
PERIOD_PS = 10_000
HIGH_PS = 1_600
OUTPUTS = ("p", "d", "o", "byp")
G_MAX = 0x3FFF


def case(name):
    return next(entry for entry in GAIN["case"] if entry["name"] == name)


def gain_steps(dut):
    return int(dut.lms.g.value) / 32


def start_clock(dut):
    # Hold the clock high for 1.6 ns, the shortest time that the sampler timing allows
    Clock(dut.clk, PERIOD_PS, unit="ps", impl="gpi", period_high=HIGH_PS).start(start_high=False)
    cocotb.start_soon(divider_edges(dut.div, dut.clk, PERIOD_PS))


async def reset_logic(dut, frac, g_preset, lms_mu=GAIN["mu"], lms_en=1, int_mode=0):
    """Reset the logic and return the time of the last edge before release."""
    await Timer(1000, unit="ps")
    dut.rst_n.value = 0
    dut.q.value = 0
    dut.frac.value = frac
    dut.g_preset.value = g_preset
    dut.lms_mu.value = lms_mu
    dut.lms_en.value = lms_en
    dut.int_mode.value = int_mode

    # Release reset just after a rising edge
    for _ in range(3):
        await RisingEdge(dut.clk)
    edge = get_sim_time("ps")
    await Timer(1000, unit="ps")
    dut.rst_n.value = 1
    return edge


def read_edge(dut):
    return {name: int(getattr(dut, name).value) for name in OUTPUTS}


async def drive(dut, edge, cycles, decide, q_delay_ps=500, report_every=0, report=None):
    """Run the loop edge by edge; decide(values) returns q for the edge they belong to.

    Values read after rising edge k-1 (p, d, o, byp) belong to DTC edge k. Its q is
    driven q_delay_ps after logic edge k, or before it when the delay is negative.
    """
    await ReadOnly()
    q_next = decide(read_edge(dut))
    for cycle in range(cycles):
        q_now = q_next
        if q_delay_ps < 0:
            await Timer(edge + PERIOD_PS + q_delay_ps - get_sim_time("ps"), unit="ps")
            dut.q.value = q_now
            await RisingEdge(dut.clk)
            edge = get_sim_time("ps")
            await ReadOnly()
            q_next = decide(read_edge(dut))
        else:
            await RisingEdge(dut.clk)
            edge = get_sim_time("ps")
            await ReadOnly()
            q_next = decide(read_edge(dut))
            await Timer(q_delay_ps, unit="ps")
            dut.q.value = q_now
        if report_every and (cycle + 1) % report_every == 0:
            report(cycle + 1)


def closed_loop(sampler, trims=None):
    def decide(values):
        if trims is not None:
            trims.append(values["o"])
        return sampler.edge(8 + values["p"], values["d"], values["o"], values["byp"] == 1)
    return decide


async def run_gain_case(dut, name):
    settings = case(name)
    g_true = GAIN["g_true"]
    offset_ps = settings.get("offset_ps", 0.0)
    q_delay_ps = settings.get("q_delay_ps", 500)
    preset = round(settings["start"] * g_true * 32)
    dut._log.info("case %s: FRAC 0x%04X, G from %.1f to %.1f steps, offset %.1f ps, "
                  "q at %+d ps", name, settings["frac"], preset / 32, g_true, offset_ps,
                  q_delay_ps)

    # Close the loop around the sampler stand-in
    sampler = LoopSampler(settings["frac"], g_true, offset_ps=offset_ps,
                          noise_ps=GAIN["noise_ps"], seed=7)
    trims = []
    start_clock(dut)
    edge = await reset_logic(dut, settings["frac"], preset)

    def report(cycle):
        dut._log.info("%s cycle %d: G %.2f steps, o %d", name, cycle, gain_steps(dut),
                      int(dut.o.value))

    await drive(dut, edge, settings["cycles"], closed_loop(sampler, trims),
                q_delay_ps=q_delay_ps, report_every=max(500, settings["cycles"] // 10),
                report=report)

    # Check the final gain
    error_pct = 100 * (gain_steps(dut) / g_true - 1)
    dut._log.info("case %s: G %.2f steps, error %+.2f %%", name, gain_steps(dut), error_pct)
    assert abs(error_pct) < GAIN["tolerance_pct"], f"G ends {error_pct:+.2f} % from the true gain"
    return trims


@cocotb.test()
async def gain_from_high(dut):
    await run_gain_case(dut, "high")


@cocotb.test()
async def gain_from_low(dut):
    await run_gain_case(dut, "low")


async def run_offset_case(dut, name):
    trims = await run_gain_case(dut, name)

    # Check that the trim has taken up the offset
    settled = trims[-1000:]
    mean_trim_ps = (sum(settled) / len(settled) - TRIM_MID) * TRIM_STEP_PS
    dut._log.info("mean trim over the last %d edges: %.2f ps", len(settled), mean_trim_ps)
    assert abs(mean_trim_ps - case(name)["offset_ps"]) <= TRIM_STEP_PS


@cocotb.test()
async def offset_loop(dut):
    await run_offset_case(dut, "offset")


@cocotb.test()
async def offset_wide(dut):
    await run_offset_case(dut, "offset_wide")


@cocotb.test()
async def near_integer_word(dut):
    await run_gain_case(dut, "near_integer")


@cocotb.test()
async def clock_tree_short(dut):
    await run_gain_case(dut, "tree_short")


@cocotb.test()
async def clock_tree_long(dut):
    await run_gain_case(dut, "tree_long")


@cocotb.test()
async def gain_holds(dut):
    preset = round(1.05 * GAIN["g_true"] * 32)
    noise = random.Random(3)

    # Hold at an integer word in fractional mode
    start_clock(dut)
    edge = await reset_logic(dut, 0x8000, preset)
    residues = []

    def decide(values):
        residues.append(int(dut.accumulator.residue.value))
        return noise.randint(0, 1)

    await drive(dut, edge, 2000, decide)
    dut._log.info("FRAC 0x8000: G %d after 2000 edges, residues seen %s",
                  int(dut.lms.g.value), sorted(set(residues)))
    assert int(dut.lms.g.value) == preset
    assert set(residues) == {0}

    # Hold in integer mode
    edge = await reset_logic(dut, 0x9000, preset, int_mode=1)
    outputs = []

    def record(values):
        outputs.append(values)
        return noise.randint(0, 1)

    await drive(dut, edge, 2000, record)
    dut._log.info("int_mode: G %d after 2000 edges, outputs %s", int(dut.lms.g.value),
                  outputs[-1])
    assert int(dut.lms.g.value) == preset
    assert all(values["p"] == 4 and values["byp"] == 1 and values["d"] == 0
               for values in outputs[2:])

    # Hold with lms_en low
    edge = await reset_logic(dut, 0x9000, preset, lms_en=0)
    sampler = LoopSampler(0x9000, GAIN["g_true"], offset_ps=8.0, noise_ps=GAIN["noise_ps"], seed=7)
    await drive(dut, edge, 2000, closed_loop(sampler))
    dut._log.info("lms_en low: G %d and o %d after 2000 edges", int(dut.lms.g.value),
                  int(dut.o.value))
    assert int(dut.lms.g.value) == preset and int(dut.o.value) == TRIM_MID


async def drive_to_end(dut, preset, lower):
    """Correlate q with the residue step so that G runs to one end."""
    edge = await reset_logic(dut, 0x5A3D, preset)
    state = {"previous": 0}

    def decide(values):
        residue = int(dut.accumulator.residue.value)
        step = residue - state["previous"]
        state["previous"] = residue
        return int(step > 0) if lower else int(step < 0)

    flags = []

    def report(cycle):
        flags.append((int(dut.lms.g.value), int(dut.lms.lms_sat.value)))

    await drive(dut, edge, 1000, decide, report_every=50, report=report)
    dut._log.info("G and lms_sat every 50 edges: %s", flags)
    return flags


@cocotb.test()
async def saturation_flag(dut):
    # Drive G to zero
    start_clock(dut)
    flags = await drive_to_end(dut, 0x0080, lower=True)
    assert flags[-1] == (0, 1)
    assert all(sat == int(g in (0, G_MAX)) for g, sat in flags)

    # Drive G to the top
    flags = await drive_to_end(dut, G_MAX - 0x80, lower=False)
    assert flags[-1] == (G_MAX, 1)
    assert all(sat == int(g in (0, G_MAX)) for g, sat in flags)


@cocotb.test()
async def reset_outputs(dut):
    outputs = list(OUTPUTS)
    internal = [dut.lms.g, dut.lms.lms_sat, dut.accumulator.residue]

    # Check the outputs while reset is held
    dut.rst_n.value = 0
    dut.q.value = 0
    dut.frac.value = 0x9000
    dut.g_preset.value = 0x1680
    dut.lms_mu.value = 7
    dut.lms_en.value = 1
    dut.int_mode.value = 0
    await Timer(1000, unit="ps")
    await ReadOnly()
    for signal in [getattr(dut, name) for name in outputs] + internal:
        dut._log.info("in reset: %s = %s", signal._name, signal.value)
        assert signal.value.is_resolvable, f"{signal._name} is {signal.value} in reset"
    assert int(dut.p.value) == 3 and int(dut.d.value) == 0 and int(dut.o.value) == TRIM_MID
    assert int(dut.lms.g.value) == 0x1680

    # Check them again after release
    await Timer(1000, unit="ps")
    start_clock(dut)
    await Timer(2000, unit="ps")
    dut.rst_n.value = 1
    for _ in range(20):
        await RisingEdge(dut.clk)
        await ReadOnly()
        for signal in [getattr(dut, name) for name in outputs] + internal:
            assert signal.value.is_resolvable, f"{signal._name} is {signal.value} after reset"
    dut._log.info("no X or Z on any output over 20 edges after reset")
