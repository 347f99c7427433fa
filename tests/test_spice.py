"""Tests of the bench run helper"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spice  # noqa: E402

DECK = """* divider deck
.lib /kit/sky130.lib.spice tt
.include ../cells/bias.spice
.param vdd=1.8 ratio=0.5
r1 vdd mid 1k
r2 mid 0 {1k*ratio}
vdd vdd 0 {vdd}
.control
op
let mid_v = v(mid)
print mid_v
.endc
.end
"""


@pytest.fixture
def deck(tmp_path):
    path = tmp_path / "divider.spice"
    path.write_text(DECK)
    return path


def test_compose_swaps_models_and_sets_parameters(deck):
    text = spice.compose(deck, ["/run/header.spice"], {"ratio": 0.25}, ["* extra line"])
    lines = text.splitlines()
    assert lines[0] == "* divider deck"
    assert lines[1] == ".include /run/header.spice"
    assert ".lib" not in text and "cells/bias" not in text
    assert ".param vdd=1.8 ratio=0.25" in lines
    assert lines.index("* extra line") == lines.index(".control") - 1


def test_compose_refuses_an_undeclared_parameter(deck):
    with pytest.raises(spice.BenchError, match="ratios"):
        spice.compose(deck, [], {"ratios": 0.25})


def test_compose_refuses_a_missing_deck(tmp_path):
    with pytest.raises(spice.BenchError):
        spice.compose(tmp_path / "none.spice", [])


def test_run_reads_a_figure(deck, tmp_path):
    setting = spice.Setting(tmp_path, "tt", 1.8, 27, [])
    place, log = spice.run(deck, setting, "divider", {"ratio": 0.25})
    assert (place / "run.spice").exists()
    assert spice.figures(log, ["mid_v"])["mid_v"] == pytest.approx(1.8 * 0.2, rel=1e-6)


def test_run_fails_on_a_bad_deck(tmp_path):
    bad = tmp_path / "bad.spice"
    bad.write_text("* bad deck\nr1 a 0 1k\nxnone a nothere\n.control\nop\n.endc\n.end\n")
    with pytest.raises(spice.BenchError):
        spice.run(bad, spice.Setting(tmp_path, "tt", 1.8, 27, []), "bad")


def test_figures_reads_the_last_value_and_needs_every_name():
    log = "x = 1\nnoise\ny_ps = -2.5e-1\nx = 3\nm = 1 from= 2\n"
    assert spice.figures(log) == {"x": 3.0, "y_ps": -0.25}
    with pytest.raises(spice.BenchError, match="m"):
        spice.figures(log, ["x", "m"])


def test_run_takes_the_supply_from_the_setting(deck, tmp_path):
    # The deck declares 1.8 V; a run at 1.71 V must give 1.71 * 0.2 at the divider's middle
    setting = spice.Setting(tmp_path, "ss", 1.71, 125, [])
    place, log = spice.run(deck, setting, "divider", {"ratio": 0.25})
    assert ".param vdd=1.71 ratio=0.25" in (place / "run.spice").read_text()
    assert spice.figures(log, ["mid_v"])["mid_v"] == pytest.approx(1.71 * 0.2, rel=1e-6)
    with pytest.raises(spice.BenchError, match="vdd"):
        spice.run(deck, setting, "divider", {"vdd": 1.8})


def test_a_deck_without_its_own_supply_takes_the_header(tmp_path):
    deck = tmp_path / "plain.spice"
    deck.write_text("* plain deck\nr1 vdd mid 1k\nr2 mid 0 1k\nvdd vdd 0 {vdd}\n.control\nop\nlet mid_v = v(mid)\n"
                    "print mid_v\n.endc\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.89\n")
    place, log = spice.run(deck, spice.Setting(tmp_path, "ff", 1.89, -40, [str(header)]), "plain")
    assert spice.figures(log, ["mid_v"])["mid_v"] == pytest.approx(1.89 / 2, rel=1e-6)



def test_hand_run_takes_the_extracted_vco(tmp_path, monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    extracted = tmp_path / "vco_joined.spice"
    monkeypatch.setattr(spice, "EXTRACTED_VCO", extracted)
    with pytest.raises(spice.BenchError, match="make extract"):
        spice.setting(["bias", "vco"], "hand")
    extracted.write_text("* vco, extracted\n")
    run = spice.setting(["bias", "vco"], "hand")
    assert run.includes[1].endswith("cells/bias.spice") and run.includes[2] == str(extracted)
    assert spice.setting(["bias"], "hand").includes[1].endswith("cells/bias.spice")
