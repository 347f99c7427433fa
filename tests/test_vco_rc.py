"""Drawn core RC bench measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import vco_rc  # noqa: E402

# Capacitance-only form: one node a net
CAPACITANCE_ONLY = """* vco, extracted by Magic
.subckt vco outp outn vtune b0 b1 b2 b3 b4 ib en fast vdd vss
XM1 outn outp tail vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 as=2.32 l=0.15 pd=16.58 ps=16.58 w=8 m=7 mult=7
XM2 outp outn tail vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 as=2.32 l=0.15 pd=16.58 ps=16.58 w=8 m=7 mult=7
XM3 outn outp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.175 as=2.175 l=0.35 pd=15.58 ps=15.58 w=7.5 m=8 mult=8
XM4 outp outn vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.175 as=2.175 l=0.35 pd=15.58 ps=15.58 w=7.5 m=8 mult=8
XM5 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 as=0 l=0.15 pd=16.58 ps=0 w=8 m=1 mult=1
XM6 foot gate tail vss sky130_fd_pr__nfet_01v8 ad=1.45 as=1.45 l=0.5 pd=10.29 ps=10.29 w=10 m=16 mult=16
XM7 foot en vss vss sky130_fd_pr__nfet_01v8 ad=1.32 as=1.32 l=0.15 pd=8.33 ps=8.33 w=8 m=7 mult=7
XM8 ib ib vss vss sky130_fd_pr__nfet_01v8 ad=0.29 as=0.29 l=0.5 pd=2.58 ps=2.58 w=1 m=1 mult=1
Cw1 b0 outp 1.5f
Cw2 outn outp 0.5e-15
Cw3 outn vss 2f
Cw4 chanp outp 1e-15
.ends
"""

# RC form: device terminals on pieces of their nets
PIECES = """* vco, extracted by Magic
.subckt vco outp outn vtune b0 b1 b2 b3 b4 ib en fast vdd vss
X0 outn__label1xt8 outp__label0xt30 vdd__label11xt271 vdd__label11xt270 sky130_fd_pr__pfet_01v8_lvt ad=2.175 pd=15.58 as=2.175 ps=15.58 w=7.5 l=0.35
X1 tail__a_1t0 outn__label1xt3 outp__label0xt7 vss__label12xt9 sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X2 vss__label12xt84 en__label9xt5 foot__a_2t17 vss__label12xt3 sky130_fd_pr__nfet_01v8 ad=1.32 pd=8.33 as=1.32 ps=8.33 w=8 l=0.15
X3 foot gate__a_3t10 tail vss__label12xt31 sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X4 ib__label8xt3 ib__label8xt2 vss__label12xt75 vss__label12xt47 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
Rw0 vdd vdd__label11xt271 0.5
Cw0 outp__label0xn3 outn__label1xn2 1e-15
.ends
"""


def test_net_of_a_piece():
    assert vco_rc.net("vdd__label11xt271") == "vdd"
    assert vco_rc.net("foot") == "foot"


def test_numbers_with_suffixes():
    assert vco_rc.number("1.5f") == pytest.approx(1.5e-15)
    assert vco_rc.number("2.52316k") == pytest.approx(2523.16)
    assert vco_rc.number("5.85975e-17") == pytest.approx(5.85975e-17)
    with pytest.raises(ValueError):
        vco_rc.number("1.5x")


def test_device_nodes_on_one_node_a_net():
    nodes = vco_rc.device_nodes(CAPACITANCE_ONLY)
    assert nodes == {"supply": ["vdd"], "ground": ["vss"], "foot": ["foot"], "pair": ["tail"]}


def test_device_nodes_on_pieces():
    nodes = vco_rc.device_nodes(PIECES)
    assert nodes["supply"] == ["vdd__label11xt271"]
    assert nodes["ground"] == ["vss__label12xt84", "vss__label12xt75"]
    assert nodes["foot"] == ["foot__a_2t17", "foot"]
    assert nodes["pair"] == ["tail__a_1t0"]


def test_passive_tank_leaves_out_the_pairs_alone():
    text, removed = vco_rc.passive(CAPACITANCE_ONLY)
    assert removed == 4
    commented = [line for line in text.splitlines() if line.startswith("* XM")]
    assert [line.split()[1] for line in commented] == ["XM1", "XM2", "XM3", "XM4"]
    assert "\nXM5 vss vss vss vss" in text and "\nXM6 foot gate tail" in text


def test_tail_probe_sits_in_each_enable_finger():
    text, names = vco_rc.tail_probes(PIECES)
    assert names == ["vtail1"]
    lines = text.splitlines()
    finger = next(line for line in lines if line.startswith("X2 "))
    assert finger.split()[1:5] == ["vss__label12xt84", "en__label9xt5", "vtail1_in", "vss__label12xt3"]
    assert "vtail1 foot__a_2t17 vtail1_in 0" in lines
    text, names = vco_rc.tail_probes(CAPACITANCE_ONLY)
    assert names == ["vtail1"] and "vtail1 foot vtail1_in 0" in text.splitlines()


def test_wiring_capacitance_counts_each_net():
    totals = vco_rc.wiring_capacitance(CAPACITANCE_ONLY)
    assert totals["outp"] == pytest.approx(3e-15)
    assert totals["outn"] == pytest.approx(2.5e-15)
    assert vco_rc.imbalance_pct(totals["outp"], totals["outn"]) == pytest.approx(100 * 0.5 / 2.75)
    assert vco_rc.wiring_capacitance(PIECES)["outp"] == pytest.approx(1e-15)


def test_rc_marking_of_the_configuration():
    text = ('[library]\ncells = ["vco"]\n\n[[cell]]\nname = "vco"\nports = "outp outn"\nextracted = "$netlist"\n\n'
            '[[bench]]\nname = "vco"\nextracted = "kept"\n')
    marked = vco_rc.rc_config(text)
    assert '[[cell]]\nname = "vco"\nparasitics = "rc"\nports = "outp outn"\n\n[[bench]]' in marked
    assert marked.count("parasitics") == 1 and 'extracted = "kept"' in marked and "$netlist" not in marked
    with pytest.raises(ValueError):
        vco_rc.rc_config(text.replace("[[cell]]", "[[other]]"))


def test_tank_of_two_lossy_sides_with_coupling():
    # Each side: 1 mS with 1 pF to ground, and 0.2 pF across
    omega = 2 * np.pi * 2.4e9
    side = 1e-3 + 1j * omega * 1e-12
    across = 1j * omega * 0.2e-12
    figures = vco_rc.tank_figures(side + across, -across, -across, side + across)
    assert figures["c"] == pytest.approx(0.5e-12 + 0.2e-12)
    assert figures["q"] == pytest.approx(omega * 0.7e-12 / 0.5e-3)
    assert figures["g_p"] == pytest.approx(1e-3) and figures["g_n"] == pytest.approx(1e-3)
    assert figures["c_p"] == pytest.approx(1.4e-12)


def test_tank_sides_differ_in_loss():
    omega = 2 * np.pi * 2.4e9
    outp, outn = 2e-3 + 1j * omega * 1e-12, 1e-3 + 1j * omega * 1e-12
    figures = vco_rc.tank_figures(outp, 0, 0, outn)
    across = 1 / (1 / outp + 1 / outn)
    assert (figures["g_p"], figures["g_n"]) == pytest.approx((2e-3, 1e-3))
    assert figures["q"] == pytest.approx(across.imag / across.real)
    assert vco_rc.imbalance_pct(figures["g_p"], figures["g_n"]) == pytest.approx(100 / 1.5)


def test_frequency_and_swing_of_a_tone():
    time = np.arange(0, 9e-9, 7e-12)
    tank = 1.0 * np.sin(2 * np.pi * 2.4e9 * time)
    assert vco_rc.oscillation_frequency(time, tank, 4e-9) == pytest.approx(2.4e9, rel=2e-4)
    assert vco_rc.swing(time, tank) == pytest.approx(2.0, rel=1e-2)
    with pytest.raises(ValueError):
        vco_rc.oscillation_frequency(time, tank, 8.5e-9)


def test_a_run_holds_when_its_swing_does_not_fall():
    time = np.arange(0, 9e-9, 7e-12)
    tone = np.sin(2 * np.pi * 2.4e9 * time)
    assert vco_rc.holds(time, 0.5 * tone)
    assert vco_rc.holds(time, (0.2 + 0.02 * time / 1e-9) * tone)
    assert not vco_rc.holds(time, 0.3 * np.exp(-time / 12e-9) * tone)
    assert not vco_rc.holds(time, 0.04 * tone)


def test_late_mean_over_cycles_and_over_a_still_tank():
    time = np.arange(0, 12e-9, 7e-12)
    tank = np.sin(2 * np.pi * 2.4e9 * time)
    current = 2.7e-3 + 0.5e-3 * np.sin(2 * np.pi * 4.8e9 * time + 0.4)
    assert vco_rc.late_mean(time, current, tank) == pytest.approx(2.7e-3, rel=1e-3)
    assert vco_rc.late_mean(time, np.full_like(time, 0.15), np.zeros_like(time)) == pytest.approx(0.15)


def test_start_time_of_a_growing_tone():
    # The envelope reaches 90 % of its final value 2.3 time constants after the kick
    time = np.arange(0, 12e-9, 7e-12)
    tank = (1 - 0.99 * np.exp(-time / 1e-9)) * np.sin(2 * np.pi * 2.4e9 * time)
    final = vco_rc.swing(time, tank)
    assert 1.9e-9 < vco_rc.start_time(time, tank, final) < 2.6e-9
    assert vco_rc.start_time(time, 1e-3 * np.exp(-time / 1e-9) * np.sin(2 * np.pi * 2.4e9 * time), 1.0) is None


def test_gap_against_the_reference():
    assert vco_rc.gap_pct(1.0e-3, 2.5e-3) == pytest.approx(60)
    assert vco_rc.gap_pct(2.41e9, 2.40e9) == pytest.approx(0.41667, rel=1e-4)


def test_save_lines_leave_out_the_pins():
    nodes = vco_rc.device_nodes(PIECES)
    words = " ".join(vco_rc.save_lines(["vtail1"], nodes)).split()
    assert "i(v.xvco.vtail1)" in words and "v(xvco.vdd__label11xt271)" in words
    assert "v(xvco.foot)" in words and "v(xvco.vss)" not in words
    nodes = vco_rc.device_nodes(CAPACITANCE_ONLY)
    words = " ".join(vco_rc.save_lines(["vtail1"], nodes)).split()
    assert "v(xvco.vdd)" not in words and "v(xvco.tail)" in words
