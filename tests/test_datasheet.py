"""Datasheet generator"""

import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "datasheet"
ROWS = ["lock_typical", "lock", "jitter", "dtc_gain_error", "range_low", "logic_tests", "trim_step"]

spec = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)


def make(tmp_path, run=CASE / "run"):
    out = tmp_path / "datasheet.md"
    text = datasheet.generate(CASE / "meitune.toml", run, out, CASE / "README.md", CASE / "pending",
                              tmp_path / "plots", progress=lambda line: None)
    assert out.read_text() == text
    return text


def section(text, heading):
    return text.split(f"## {heading}\n", 1)[1].split("\n## ", 1)[0]


def table_rows(text, heading):
    rows = {}
    for line in section(text, heading).splitlines():
        if line.startswith("| ") and not line.startswith("| row |"):
            cells = datasheet.split_cells(line)
            rows.setdefault(cells[0].removesuffix(" (project)"), []).append(cells)
    return rows


def copy_run(tmp_path):
    run = tmp_path / "run"
    shutil.copytree(CASE / "run", run)
    return run


# Missing and garbled inputs

@pytest.mark.parametrize("name", ["table.md", "values.csv"])
def test_missing_file_raises(tmp_path, name):
    run = copy_run(tmp_path)
    (run / "spec" / name).unlink()
    with pytest.raises(datasheet.DatasheetError, match=name):
        make(tmp_path, run)
    assert not (tmp_path / "datasheet.md").exists()


def test_missing_run_folder_fails_from_the_command_line(tmp_path, capsys):
    code = datasheet.main(["--config", str(CASE / "meitune.toml"), "--run", str(tmp_path / "none"),
                           "--out", str(tmp_path / "datasheet.md")])
    assert code == 1
    assert "table.md" in capsys.readouterr().err
    assert not (tmp_path / "datasheet.md").exists()


def test_table_without_rows_raises(tmp_path):
    run = copy_run(tmp_path)
    table = run / "spec" / "table.md"
    table.write_text("".join(table.read_text().splitlines(keepends=True)[:2]))
    with pytest.raises(datasheet.DatasheetError, match="no row"):
        make(tmp_path, run)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("| Status |", "| State |"), "header"),
    (lambda text: text.replace("| 3.71 | ps |", "| 3.71 |"), "cells"),
    (lambda text: text.replace("| 0 |  | ff |", "| 0.5 |  | ff |"), "does not hold the figure"),
    (lambda text: text.replace("cocotb tests that ran", "cocotb tests that passed"), "matches no"),
])
def test_garbled_table_raises(tmp_path, change, message):
    run = copy_run(tmp_path)
    table = run / "spec" / "table.md"
    table.write_text(change(table.read_text()))
    with pytest.raises(datasheet.DatasheetError, match=message):
        make(tmp_path, run)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("row,where", "name,where"), "header"),
    (lambda text: text.replace("jitter,tt,1.83118", "jitter,tt,fast"), "not a number"),
    (lambda text: text + "power,tt,8.96,mW,schematic\n", "not in the table"),
])
def test_garbled_values_raise(tmp_path, change, message):
    run = copy_run(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text(change(values.read_text()))
    with pytest.raises(datasheet.DatasheetError, match=message):
        make(tmp_path, run)


# Rows and their sources

def test_every_row_appears_once(tmp_path):
    rows = table_rows(make(tmp_path), "Performance")
    print(f"rows in the datasheet: {', '.join(rows)}")
    assert list(rows) == ROWS
    assert all(len(found) == 1 for found in rows.values())


def test_rows_with_the_same_words_are_told_apart(tmp_path):
    rows = table_rows(make(tmp_path), "Performance")
    assert rows["lock_typical"][0][3:6] == ["1", "", "tt"]
    assert rows["lock"][0][3:6] == ["0", "", "ff"]
    assert rows["jitter"][0][1] == "integrated jitter 10 kHz to 50 MHz | estimate"


def test_sources(tmp_path):
    rows = table_rows(make(tmp_path), "Performance")
    assert rows["jitter"][0][6] == "model, fitted to schematic blocks"
    assert rows["range_low"][0][6] == "schematic"
    assert rows["logic_tests"][0][6] == "no value"
    assert rows["logic_tests"][0][3] == "none"


def test_sources_name_the_extracted_cells(tmp_path):
    run = copy_run(tmp_path)
    (run / "netlists").mkdir()
    (run / "netlists" / "vco.spice").write_text("* vco, extracted by the project\n.subckt vco a b\n.ends\n")
    (run / "netlists" / "coil.schematic.spice").write_text("* coil\n.subckt coil a b\n.ends\n")
    config = tmp_path / "meitune.toml"
    config.write_text('include = "tests/cases/datasheet/meitune.toml"\n'
                      '[[bench]]\nname = "osc"\ncell = ["vco", "coil"]\n'
                      '[[bench]]\nname = "model"\ncell = ["vco", "coil"]\n')
    text = datasheet.generate(config, run, tmp_path / "datasheet.md", CASE / "README.md", CASE / "pending",
                              tmp_path / "plots", progress=lambda line: None)
    rows = table_rows(text, "Performance")
    assert rows["range_low"][0][6] == "schematic, vco extracted"
    assert rows["jitter"][0][6] == "model, fitted to schematic blocks, vco extracted"
    assert rows["logic_tests"][0][6] == "no value"


def test_project_rows_are_marked(tmp_path):
    text = make(tmp_path)
    assert "| trim_step (project) |" in text
    assert "| lock (project) |" not in text


# Open rows and items

def test_unknown_status_is_reported_as_it_is(tmp_path):
    text = make(tmp_path)
    assert table_rows(text, "Performance")["trim_step"][0][7] == "held for review"
    opened = table_rows(text, "Open rows")
    assert opened["trim_step"][0][1] == "held for review"


def test_open_rows_name_their_pending_item(tmp_path):
    opened = table_rows(make(tmp_path), "Open rows")
    assert list(opened) == ["lock", "logic_tests", "trim_step"]
    assert opened["lock"][0][1] == "missed on the schematic"
    assert opened["lock"][0][3] == "`meitune:spec:lock`"
    assert opened["logic_tests"][0][1] == "not measured"
    assert opened["trim_step"][0][3] == "not on the list"


def test_pending_items_keep_their_reasons(tmp_path):
    text = section(make(tmp_path), "Open items")
    assert "### Transistor loop" in text
    assert "| `meitune:spec:lock` | missed at ff, where the tank runs above its fitted curve |" in text
    assert "| `layout` | drawn oscillator core |" in text


def test_missing_pending_list_raises(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="pending"):
        datasheet.generate(CASE / "meitune.toml", CASE / "run", tmp_path / "datasheet.md", CASE / "README.md",
                           tmp_path / "pending", tmp_path / "plots", progress=lambda line: None)


# README sections and plots

def test_readme_sections_are_copied(tmp_path):
    text = make(tmp_path)
    assert "A test design: a clock generator with a loop." in section(text, "Design")
    assert "This paragraph stays in the README." not in text
    assert "| ref | in | reference |" in section(text, "Pins")
    assert "| 0 | FRAC |" in section(text, "Registers")
    assert "| off | every enable low |" in section(text, "Start-up and modes")
    assert "Not in the datasheet." not in text


def test_project_readme_has_every_section():
    found = datasheet.readme_sections(ROOT / "README.md")
    assert all(found[heading] for _, heading in datasheet.README_SECTIONS)


def test_readme_without_a_section_raises(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text((CASE / "README.md").read_text().replace("## Registers", "## Register map"))
    with pytest.raises(datasheet.DatasheetError, match="Registers"):
        datasheet.readme_sections(readme)


def test_missing_plots_are_named(tmp_path):
    text = section(make(tmp_path), "Plots")
    for name, *_ in datasheet.PLOTS:
        assert f"{name}` does not exist yet" in text
    assert "![" not in text


def test_plot_is_linked_with_its_source(tmp_path):
    (tmp_path / "plots").mkdir()
    (tmp_path / "plots" / "loop_tt.png").write_bytes(b"\x89PNG\r\n")
    text = section(make(tmp_path), "Plots")
    assert "![Transistor lock transient](plots/loop_tt.png)" in text
    assert "`make loop CORNER=tt`" in text


def test_bandwidth_table_names_missing_fits_and_excursions(tmp_path):
    table = tmp_path / "bandwidth_corners.csv"
    table.write_text("params,temp_c,bw_min_mhz,bw_max_mhz,peaking_max_db,states\n"
                     "model/params/tt.toml,-40,2.08,2.52,0.83,98\n"
                     "model/params/ff.toml,-25,1.10,2.43,1.11,94\n"
                     "model/params/ff.toml,125,1.30,1.75,2.40,64\n")
    text = datasheet.bandwidth_summary(table)
    print(text)
    assert "lacks the fits of ss" in text
    assert "ff at -25 C (1.10 to 2.43 MHz, 1.11 dB)" in text
    assert "ff at 125 C" in text
    assert "tt at" not in text


def test_missing_bandwidth_table_is_named(tmp_path):
    assert "is missing" in datasheet.bandwidth_summary(tmp_path / "bandwidth_corners.csv")


def test_row_left_out_of_the_run_is_listed(tmp_path):
    run = copy_run(tmp_path)
    table = run / "spec" / "table.md"
    table.write_text("".join(line for line in table.read_text().splitlines(keepends=True) if "cocotb" not in line))
    text = make(tmp_path, run)
    rows = table_rows(text, "Performance")
    assert list(rows) == ROWS
    assert rows["logic_tests"][0][2] == "at least 10"
    assert rows["logic_tests"][0][7] == "not in the run's table"
    assert table_rows(text, "Open rows")["logic_tests"][0][1] == "not in the run's table"


def test_report_gives_the_verdict_and_changed_inputs(tmp_path):
    import hashlib
    import json

    run = copy_run(tmp_path)
    same = "tests/cases/datasheet/pending"
    digest = hashlib.sha256((ROOT / same).read_bytes()).hexdigest()
    inputs = {same: digest, "tests/cases/datasheet/README.md": "0" * 64}
    (run / "report.json").write_text(json.dumps({"verdict": "OPEN", "inputs": inputs}))
    text = section(make(tmp_path, run), "Performance")
    assert "with the verdict SIGNOFF OPEN." in text
    assert "1 of the run's 2 input files differ from the tree (`tests/cases/datasheet/README.md`)" in text


def test_garbled_report_raises(tmp_path):
    run = copy_run(tmp_path)
    (run / "report.json").write_text('{"verdict": "OPEN"')
    with pytest.raises(datasheet.DatasheetError, match="report.json"):
        make(tmp_path, run)
