"""Accumulator tests"""

import tomllib
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import ReadOnly, RisingEdge, Timer

from divider import divider_edges

CASES = tomllib.loads(
    (Path(__file__).resolve().parents[1] / "tests" / "cases" / "logic.toml").read_text()
)
PERIOD_PS = 10_000


def reference(frac, count):
    """Moduli and residues from the frequency plan, starting at residue 0."""
    residue = 0
    sequence = [(11, 0)]
    for _ in range(count - 1):
        total = residue + frac
        residue = total % 2**15
        sequence.append((11 + total // 2**15, residue))
    return sequence


@cocotb.test()
async def modulus_sequence(dut):
    cycles = CASES["accumulator"]["cycles"]
    Clock(dut.clk, PERIOD_PS, unit="ps", impl="gpi").start(start_high=False)
    cocotb.start_soon(divider_edges(dut.div, dut.clk, PERIOD_PS))

    for frac in CASES["accumulator"]["words"]:
        await Timer(1000, unit="ps")
        dut.rst_n.value = 0
        dut.int_mode.value = 0
        dut.hold.value = 0
        dut.frac.value = frac
        await RisingEdge(dut.clk)
        await Timer(1000, unit="ps")
        dut.rst_n.value = 1

        # Collect one pair (modulus, residue) per edge
        # The reset state adds one modulus-11 cycle at residue 0 ahead of the first
        # sum, so the sequence is compared from the first edge and the mean is taken
        # over the 2^15 sums after it.
        seen = []
        for _ in range(cycles + 1):
            await RisingEdge(dut.clk)
            await ReadOnly()
            seen.append((8 + int(dut.p.value), int(dut.residue.value)))

        # Compare with the reference
        expected = reference(frac, cycles + 1)
        mismatch = next((index for index, pair in enumerate(seen) if pair != expected[index]), None)
        moduli = [modulus for modulus, _ in seen[1:]]
        total = sum(moduli)
        dut._log.info("FRAC 0x%04X: mean N %.6f over %d cycles (plan %.6f), moduli %d to %d",
                      frac, total / cycles, cycles, 11 + frac / 2**15, min(moduli), max(moduli))
        assert mismatch is None, (
            f"FRAC 0x{frac:04X}: cycle {mismatch} gives {seen[mismatch]}, "
            f"expected {expected[mismatch]}")
        assert total == 11 * cycles + frac * cycles // 2**15
        assert 11 <= min(moduli) and max(moduli) <= 13
