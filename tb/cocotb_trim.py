"""pump_trim tests"""

import tomllib
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer

CASES = tomllib.loads(
    (Path(__file__).resolve().parents[1] / "tests" / "cases" / "logic.toml").read_text()
)["control"]
PERIOD_PS = 10_000
TRACK_CYCLES = 4096


class Sense:
    """Comparator stand-in: hi is 1 from the threshold code up, settled within a clock."""

    def __init__(self, dut, threshold):
        self.dut = dut
        self.threshold = threshold
        self.codes = []
        self.cycles = 0

    async def run(self):
        dut = self.dut
        while True:
            await FallingEdge(dut.clk)
            self.cycles += 1
            if not dut.s.value.is_resolvable:
                continue
            code = int(dut.s.value)
            if not self.codes or self.codes[-1][1] != code:
                self.codes.append((self.cycles, code))
            dut.hi.value = int(code >= self.threshold)


async def clocks(dut, count):
    for _ in range(count):
        await RisingEdge(dut.clk)


@cocotb.test()
async def settle_and_track(dut):
    settle = int(dut.SettleCycles.value)
    first, rising, falling = CASES["trim_thresholds"]
    dut._log.info("pump_trim built with SettleCycles %d, thresholds %d, %d, %d", settle, first,
                  rising, falling)
    assert settle == CASES["trim_settle_cycles"]

    # Reset with every input low
    Clock(dut.clk, PERIOD_PS, unit="ps").start(start_high=False)
    for name in ("rst_n", "hi", "measure", "apply", "track"):
        getattr(dut, name).value = 0
    sense = Sense(dut, first)
    cocotb.start_soon(sense.run())
    await clocks(dut, 3)
    await Timer(1_000, unit="ps")
    dut.rst_n.value = 1
    await clocks(dut, 2)

    # Run the successive approximation and check the spacing of its trials
    dut.measure.value = 1
    start = sense.cycles
    await clocks(dut, 4 * settle + 8)
    trials = [(cycle - start, code) for cycle, code in sense.codes if cycle > start]
    gaps = [later[0] - earlier[0] for earlier, later in zip(trials, trials[1:])]
    dut._log.info("trials (cycle, s) %s, measured %d", trials, int(dut.measured.value))
    assert int(dut.measured.value) == 1 and gaps[:3] == [settle] * 3
    assert trials[-1][1] == first - 1

    # Apply the result as the loop closes
    dut.measure.value = 0
    dut.apply.value = 1
    await clocks(dut, 1)
    dut.apply.value = 0
    await clocks(dut, 2)
    assert int(dut.icp_trim.value) == first - 1

    # Track a threshold that rises, then one that falls, a code at a time
    dut.track.value = 1
    for threshold in (rising, falling):
        sense.threshold = threshold
        codes = [int(dut.icp_trim.value)]
        steps = abs(threshold - codes[0]) + 2
        for _ in range(steps):
            await clocks(dut, TRACK_CYCLES + 3 * settle)
            codes.append(int(dut.icp_trim.value))
        dut._log.info("threshold %d: icp_trim %s, one tracking period apart", threshold, codes)
        moves = [later - earlier for earlier, later in zip(codes, codes[1:])]
        assert all(abs(move) <= 1 for move in moves)
        expected = threshold - 1 if threshold > codes[0] else threshold
        assert codes[-3:] == [expected] * 3
