"""Regressor choice on the sampler stand-in"""

import pytest

from sampler import LoopSampler

G_TRUE = 180.0
FRACTION = 21
MU = 7
G_LIMIT = (1 << (14 + FRACTION)) - 1
OFFSET_BITS = 11


def run_lms(frac, regressor, cycles, capsys, start=1.10):
    """Gain and offset loops in the scaling of dtc_lms; returns G in steps."""
    sampler = LoopSampler(frac, G_TRUE, noise_ps=0.3, seed=7)
    gain = round(start * G_TRUE * 32) << FRACTION
    offset = 1 << (OFFSET_BITS - 1)
    modulus, residue = 11, 0
    previous = 0
    history = []
    for cycle in range(cycles):
        code = min(255, (residue * (gain >> FRACTION)) >> 20)
        late = sampler.edge(modulus, code, offset >> (OFFSET_BITS - 5))

        # Pick the regressor of this edge
        if regressor == "step":
            x = residue - previous
        else:
            x = residue - 2**14
        previous = residue

        delta = x << MU
        gain = min(G_LIMIT, max(0, gain - delta if late else gain + delta))
        offset = min(2**OFFSET_BITS - 1, offset + 1) if late else max(0, offset - 1)
        modulus, residue = 11 + (residue + frac) // 2**15, (residue + frac) % 2**15
        if (cycle + 1) % (cycles // 8) == 0:
            history.append(round((gain >> FRACTION) / 32, 1))
    with capsys.disabled():
        print(f"\nFRAC 0x{frac:04X}, regressor {regressor}: G every {cycles // 8} edges {history}")
    return (gain >> FRACTION) / 32


@pytest.mark.parametrize("frac", [0x8042, 0x8148])
def test_half_regressor_runs_away(frac, capsys):
    gain = run_lms(frac, "half", 160_000, capsys)
    assert gain > 1.10 * G_TRUE


@pytest.mark.parametrize("frac", [0x8042, 0x8148])
def test_step_regressor_converges(frac, capsys):
    gain = run_lms(frac, "step", 160_000, capsys)
    assert abs(gain / G_TRUE - 1) < 0.01
