"""Finger join of the extracted core"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("join", ROOT / "layout" / "join.py")
join = importlib.util.module_from_spec(spec)
spec.loader.exec_module(join)

FINGERS = """* vco, extracted by Magic
.subckt vco a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1.32 pd=8.33 as=1.2 ps=8.3 w=8 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=1.2 pd=8.3 as=1.32 ps=8.33 w=8 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=1.32 pd=8.33 as=1.2 ps=8.3 w=8 l=0.15
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=2.48 pd=16.62 as=1.2 ps=8.3 w=8 l=0.15
X4 a vss sky130_fd_pr__cap_mim_m3_1 l=8 w=8
C0 a vss 1.5f
.ends
"""


def test_identical_fingers_share_a_line_either_way_round():
    text, before, after = join.join(FINGERS.splitlines())
    devices = [line for line in text if line.startswith("XM")]
    assert (before, after) == (4, 2)
    assert devices[0].endswith("m=3 mult=3")
    assert "ad=1.32 as=1.2" in devices[0]
    assert devices[1].endswith("m=1 mult=1")
    assert "C0 a vss 1.5f" in text and "X4 a vss sky130_fd_pr__cap_mim_m3_1 l=8 w=8" in text


def test_every_finger_is_kept():
    text, before, _ = join.join(FINGERS.splitlines())
    counts = [int(line.rsplit("m=", 2)[1].split()[0]) for line in text if line.startswith("XM")]
    assert sum(counts) == before == 4


@pytest.mark.parametrize("line", [
    "+ ad=1",
    "x9 a g b vss sky130_fd_pr__nfet_01v8 w=8 l=0.15",
    "X9 a g b vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 m=2",
    "X9 a g b vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2",
])
def test_lines_it_cannot_join_fail(line):
    with pytest.raises(ValueError):
        join.join([*FINGERS.splitlines()[:3], line, *FINGERS.splitlines()[3:]])
