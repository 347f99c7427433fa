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


# A row of four 8 um fingers with drain and source on chan, and a dummy beside a finger on vss, as Magic
# writes them. The row's end strips are 2.36 um2 and 16.59 um, its inner ones 2.4 um2 and 16.6 um, and the
# single fingers' strips 2.32 um2 and 16.58 um.
SAME_NET = """* vco, extracted by Magic
.subckt vco chan g out vdd vss
X0 chan g chan vdd sky130_fd_pr__pfet_01v8 ad=1.2 pd=8.3 as=11.92 ps=82.98 w=8 l=0.18
X1 chan g chan vdd sky130_fd_pr__pfet_01v8 ad=1.2 pd=8.3 as=0 ps=0 w=8 l=0.18
X2 chan g chan vdd sky130_fd_pr__pfet_01v8 ad=1.2 pd=8.3 as=0 ps=0 w=8 l=0.18
X3 chan g chan vdd sky130_fd_pr__pfet_01v8 ad=2.36 pd=16.59 as=0 ps=0 w=8 l=0.18
X4 out g vss vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X5 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=6.96 ps=49.74 w=8 l=0.15
C0 chan vss 2.5f
.ends
"""

# The same devices from a resistance extraction, where nets come in pieces and no finger holds the whole net
SAME_NET_RC = """* vco, extracted by Magic
.subckt vco chan g out vdd vss
X0 chan__a_1_2t1 g__a_3_4t1 chan__a_1_2t1 vdd__l1t1 sky130_fd_pr__pfet_01v8 ad=1.2 pd=8.3 as=0 ps=0 w=8 l=0.18
X1 chan__a_1_2t2 g__a_3_4t2 chan__a_1_2t2 vdd__l1t2 sky130_fd_pr__pfet_01v8 ad=1.2 pd=8.3 as=0 ps=0 w=8 l=0.18
X2 chan__a_1_2t3 g__a_3_4t3 chan__a_1_2t3 vdd__l1t3 sky130_fd_pr__pfet_01v8 ad=1.2 pd=8.3 as=0 ps=0 w=8 l=0.18
X3 chan__a_1_2t4 g__a_3_4t4 chan__a_1_2t4 vdd__l1t4 sky130_fd_pr__pfet_01v8 ad=2.36 pd=16.59 as=0 ps=0 w=8 l=0.18
X4 out__l3t1 g__a_3_4t5 vss__l2t1 vss__l2t2 sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X5 vss__l2t3 vss__l2t4 vss__l2t5 vss__l2t6 sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=0 ps=0 w=8 l=0.15
R0 chan__a_1_2t1 chan__a_1_2t2 1.52
C0 chan__a_1_2t1 vss 2.5f
.ends
"""

DRAWN = {("chan", "p"): (11.92, 82.98), ("out", "n"): (2.32, 16.58), ("vss", "n"): (6.96, 49.74)}


def assert_drawn(totals):
    assert totals.keys() == DRAWN.keys()
    for key, (area, perimeter) in DRAWN.items():
        assert totals[key] == pytest.approx((area, perimeter), abs=1e-9), key


def test_magic_counts_a_same_net_row_one_and_a_half_times():
    totals = join.diffusion(SAME_NET.splitlines())
    assert totals[("chan", "p")] == pytest.approx((1.5 * 11.92, 1.5 * 82.98))
    assert totals[("vss", "n")] == pytest.approx((6.96 + 2 * 2.32, 49.74 + 2 * 16.58))


@pytest.mark.parametrize("netlist", [SAME_NET, SAME_NET_RC], ids=["c", "rc"])
def test_every_net_keeps_its_drawn_diffusion(netlist):
    text, before, _ = join.join(netlist.splitlines())
    assert before == 6
    assert_drawn(join.diffusion(text))


def test_same_net_fingers_join_once_their_source_is_their_drain():
    text, before, after = join.join(SAME_NET.splitlines())
    devices = [line for line in text if line.startswith("XM")]
    assert (before, after) == (6, 4)
    assert "XM1 chan g chan vdd sky130_fd_pr__pfet_01v8 ad=1.2 as=1.2 l=0.18 pd=8.3 ps=8.3 w=8 m=3 mult=3" in devices
    assert any(line.startswith("XM4 vss vss vss vss") and "as=2.32" in line and "ps=16.58" in line
               for line in devices)


def test_pieces_and_other_lines_of_a_resistance_extraction_are_kept():
    text, _, after = join.join(SAME_NET_RC.splitlines())
    assert after == 6
    assert "R0 chan__a_1_2t1 chan__a_1_2t2 1.52" in text and "C0 chan__a_1_2t1 vss 2.5f" in text
    assert join.net("chan__a_1_2t1") == "chan" and join.net("net_n3_91_n458_63") == "net_n3_91_n458_63"


def test_joining_other_fingers_keeps_their_diffusion():
    text, _, _ = join.join(FINGERS.splitlines())
    joined, extracted = join.diffusion(text), join.diffusion(FINGERS.splitlines())
    assert joined.keys() == extracted.keys() == {("a", "n"), ("b", "n")}
    for key, value in extracted.items():
        assert joined[key] == pytest.approx(value), key


def test_a_same_net_finger_without_a_drain_strip_fails():
    line = "X9 chan g chan vdd sky130_fd_pr__pfet_01v8 ad=0 pd=0 as=11.92 ps=82.98 w=8 l=0.18"
    with pytest.raises(ValueError, match="no drain strip"):
        join.join([*SAME_NET.splitlines()[:3], line, *SAME_NET.splitlines()[3:]])


@pytest.mark.parametrize("text, value", [("2.52316k", 2523.16), ("364.64001", 364.64001), ("1.5f", 1.5e-15),
                                          ("2meg", 2e6), ("-3e-2", -0.03)])
def test_numbers_take_spice_suffixes(text, value):
    assert join.number(text) == pytest.approx(value)
