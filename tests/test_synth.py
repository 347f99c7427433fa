"""Synthesis of the logic"""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl"
TOPS = ["meitune_ctrl", "loop_logic"]
LATCH_CELLS = "t:$dlatch* t:$adlatch* t:$_DLATCH* t:$_SR* t:$sr"


def synthesise(sources, top, folder):
    """Run a generic Yosys synthesis and return the cell count; raise on an error or a latch."""
    files = " ".join(str(source) for source in sources)
    script = folder / f"{top}.ys"
    script.write_text(
        f"read_slang -I {RTL} {files} --top {top}\n"
        f"synth -top {top}\n"
        "check -assert\n"
        f"select -assert-none {LATCH_CELLS}\n"
        "tee -o {stat} stat\n".format(stat=folder / f"{top}.stat"))
    result = subprocess.run(["yosys", "-q", "-l", str(folder / f"{top}.log"), str(script)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"yosys failed on {top}:\n{result.stdout}{result.stderr}")
    match = re.search(r"^\s*(\d+)\s+cells$", (folder / f"{top}.stat").read_text(), re.MULTILINE)
    if match is None:
        raise ValueError(f"no cell count in the statistics of {top}")
    return int(match.group(1))


def rtl_sources():
    sources = sorted(RTL.glob("*.sv"))
    assert sources, "no SystemVerilog in rtl/"
    return sources


@pytest.mark.parametrize("top", TOPS)
def test_rtl_synthesises_without_latches(top, tmp_path, capsys):
    cells = synthesise(rtl_sources(), top, tmp_path)
    with capsys.disabled():
        print(f"\n{top}: {cells} generic cells, no latch")
    assert cells > 100


# yosys-slang turns the always_comb form into a logic loop, which check -assert stops
@pytest.mark.parametrize("process", ["always @*", "always_comb"])
def test_a_latch_fails(process, tmp_path):
    source = tmp_path / "leaky.sv"
    source.write_text(
        "module leaky (input logic enable, input logic d, output logic q);\n"
        f"    {process} if (enable) q = d;\n"
        "endmodule\n")
    with pytest.raises(RuntimeError):
        synthesise([source], "leaky", tmp_path)


def test_a_garbled_source_fails(tmp_path):
    source = tmp_path / "garbled.sv"
    source.write_text("module garbled (input logic a; output logic b);\n    assign b = ;\nendmodule\n")
    with pytest.raises(RuntimeError):
        synthesise([source], "garbled", tmp_path)


def test_a_missing_source_fails(tmp_path):
    with pytest.raises(RuntimeError):
        synthesise([tmp_path / "missing.sv"], "missing", tmp_path)
