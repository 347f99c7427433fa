#!/usr/bin/env python3
"""Generator of doc/datasheet.md"""

import argparse
import csv
import fnmatch
import hashlib
import json
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = "doc/datasheet.py"
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = {"schematic": "schematic", "layout": "extracted", "configured": "configured netlist"}
README_SECTIONS = (("Pins", "Analog top"), ("Registers", "Registers"), ("Start-up and modes", "Start-up and modes"))
BANDWIDTH_CORNERS = ("tt", "ss", "ff")
BANDWIDTH_LIMITS = (1.2, 3.0, 2.0)
SIZE_LIMIT = 100_000

# Plots in the order of the datasheet: file, title, how it is made, and the files it is made from
PLOTS = (
    ("tuning_extracted.png", "Tuning curves",
     "`make plots` (`python3 -m model plots`), from the model fit at tt of the oscillator runs on the drawn "
     "core's extracted netlist. The fit measures whole curves only for its lowest and highest band and takes the "
     "others from their 0.9 V points.", ("model/params/tt.toml",)),
    ("lock_model_tt.png", "Lock transient from enable",
     "`make plots`. It is a model run at FRAC 0x9000 from power-down through bias, search, close and lock.",
     ("model/params/tt.toml",)),
    ("loop_tt.png", "Transistor lock transient",
     "`make loop CORNER=tt`, the settling run of the loop bench. Every block is on the schematic's transistors "
     "except the oscillator and dividers, which are behavioural and fitted at tt, the oscillator from its "
     "extracted netlist. The run starts from preset "
     "codes with the reference 300 ps ahead, and takes a 200 ps reference step once it has locked.", ()),
    ("phase_noise_tt.png", "Phase noise by source",
     "`make plots`. It is a model estimate from the noise spectra of the fit at FRAC 0x9000, not a simulated "
     "noise figure.", ("model/params/tt.toml",)),
    ("spur_tt.png", "Fractional spurs at 1.201 GHz",
     "`make plots`. These are model runs without random noise at 0x8148 (1.2010 GHz) and 0x8042 (1.2002 GHz), "
     "each after LMS has settled, as the model bench runs them.", ("model/params/tt.toml",)),
    ("bandwidth_corners.png", "Bandwidth over corners and temperature",
     "`make plots` (`python3 -m model corners`). It is the small-signal model at the lock voltage of every band "
     "the search can pick, with the pump trims that the search and the tracker can leave.",
     tuple(f"model/params/{corner}.toml" for corner in BANDWIDTH_CORNERS)),
    ("vco_layout.png", "Oscillator layout", "the layout flow of the drawn oscillator core.", ()),
)

class DatasheetError(Exception):
    """An input that is missing or cannot be read."""


@dataclass
class Row:
    name: str
    about: str
    limit: str
    worst: str
    unit: str
    where: str
    status: str
    bench: str
    origin: str
    values: list = field(default_factory=list)
    extracted: tuple = ()

    @property
    def is_open(self):
        return not self.status.startswith("met")

    @property
    def source(self):
        if not self.values:
            return "no value"
        netlists = dict.fromkeys(NETLISTS.get(value["netlist"], value["netlist"]) for value in self.values)
        drawn = f", {' and '.join(self.extracted)} extracted" if self.extracted else ""
        if self.bench == "model":
            return "model, fitted to " + ", ".join(f"{netlist} blocks" for netlist in netlists) + drawn
        return ", ".join(netlists) + drawn


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or error
        raise DatasheetError(f"{what} {shown(path)} cannot be read: {reason}") from None


# Configuration

def load_config(path, parents=()):
    """Spec rows of a configuration, the included files' rows first, as sign-off merges them."""
    path = Path(path)
    if path.resolve() in parents:
        raise DatasheetError(f"{shown(path)} includes itself")
    try:
        data = tomllib.loads(read(path, "configuration"))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"configuration {shown(path)}: {error}") from None
    included = data.get("include", [])
    rows = []
    benches = {}
    for other in [included] if isinstance(included, str) else included:
        part = load_config(ROOT / other if not Path(other).is_absolute() else other, (*parents, path.resolve()))
        rows += part["rows"]
        benches.update(part["benches"])
    for entry in data.get("spec", []):
        rows.append(dict(entry, origin=shown(path)))
    for entry in data.get("bench", []):
        cells = entry.get("cell", [])
        benches[entry["name"]] = [cells] if isinstance(cells, str) else list(cells)
    return {"name": data.get("name", path.stem), "rows": rows, "benches": benches}


def extracted_cells(folder):
    """Cells that the run simulated from an extracted netlist, by the first line of its copy in netlists/."""
    cells = set()
    for path in sorted((Path(folder) / "netlists").glob("*.spice")):
        first = read(path, "run netlist").partition("\n")[0]
        if "." not in path.stem and re.search(r"\bextracted\b", first):
            cells.add(path.stem)
    return cells


# Sign-off tables

def split_cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        raise ValueError("is not a table line")
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def parse_table(path):
    """Rows of spec/table.md, in order."""
    lines = [line.strip() for line in read(path, "sign-off table").splitlines() if line.strip()]
    if len(lines) < 2 or split_cells(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{shown(path)} does not start with the header {' | '.join(TABLE_HEADER)}")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        try:
            cells = split_cells(line)
        except ValueError as error:
            raise DatasheetError(f"{shown(path)} line {number} {error}") from None
        if len(cells) != len(TABLE_HEADER) or not cells[0] or not cells[-1]:
            raise DatasheetError(f"{shown(path)} line {number} has not the {len(TABLE_HEADER)} cells of a row")
        rows.append(dict(zip(TABLE_HEADER, cells)))
    if not rows:
        raise DatasheetError(f"{shown(path)} holds no row")
    return rows


def parse_values(path):
    """Values of spec/values.csv by row name, in order."""
    lines = read(path, "sign-off values").splitlines()
    reader = csv.reader(lines)
    if next(reader, None) != VALUES_HEADER:
        raise DatasheetError(f"{shown(path)} does not start with the header {','.join(VALUES_HEADER)}")
    values = {}
    for number, cells in enumerate(reader, 2):
        if len(cells) != len(VALUES_HEADER):
            raise DatasheetError(f"{shown(path)} line {number} has not {len(VALUES_HEADER)} fields")
        entry = dict(zip(VALUES_HEADER, cells))
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            raise DatasheetError(f"{shown(path)} line {number}: {entry['value']!r} is not a number") from None
        values.setdefault(entry["row"], []).append(entry)
    return values


def bind(table, values, config, extracted=frozenset()):
    """Name each table row by its configuration row. Rows that share their words are told apart by which holds
    the table's worst figure, then by order."""
    free = list(config["rows"])
    rows = []
    for line in table:
        text = line["Row"]
        candidates = [entry for entry in free if (entry.get("about") or entry["name"]) == text]
        if line["Worst"]:
            held = [entry for entry in candidates
                    if line["Worst"] in {f"{value['value']:.5g}" for value in values.get(entry["name"], [])}]
        else:
            held = [entry for entry in candidates if entry["name"] not in values]
        if not (held or candidates):
            raise DatasheetError(f"table row {text!r} matches no [[spec]] row of the configuration")
        if not held:
            raise DatasheetError(f"values.csv does not hold the figure {line['Worst'] or 'none'} of table row {text!r}")
        entry = held[0]
        free.remove(entry)
        rows.append(Row(name=entry["name"], about=text, limit=line["Limit"], worst=line["Worst"], unit=line["Unit"],
                        where=line["Where"], status=line["Status"], bench=entry.get("figure", "").split(".")[0],
                        origin=entry["origin"], values=values.get(entry["name"], []),
                        extracted=tuple(cell for cell in config["benches"].get(entry.get("figure", "").split(".")[0], [])
                                        if cell in extracted)))
    if unbound := [name for name in values if name not in {row.name for row in rows}]:
        raise DatasheetError(f"values.csv holds rows that are not in the table: {', '.join(unbound)}")

    # List the configuration's rows that the run left out of its table, in the configuration's order
    named = {row.name: row for row in rows}
    return [named.get(entry["name"]) or absent(entry) for entry in config["rows"]]


def absent(entry):
    bars = [f"at {word} {entry[key]:.7g}" for word, key in (("least", "min"), ("most", "max")) if key in entry]
    return Row(name=entry["name"], about=entry.get("about") or entry["name"], limit=", ".join(bars) or "no limit",
               worst="", unit=entry.get("unit", ""), where="", status="not in the run's table",
               bench=entry.get("figure", "").split(".")[0], origin=entry["origin"])


# Other inputs

def pending_items(path):
    """Open items as (group, key, reason), each group named by the comment above it."""
    items, group = [], ""
    for line in read(path, "pending list").splitlines():
        line = line.strip()
        if line.startswith("#"):
            group = line.lstrip("# ")
        elif line:
            key, _, reason = line.partition(" ")
            items.append((group, key, reason.strip()))
    return items


def readme_sections(path):
    """The README's opening up to its block diagram, and its sections by heading."""
    text = read(path, "README")
    opening = re.match(r"#[^\n]*\n(.*?```.*?```)", text, re.S)
    if not opening:
        raise DatasheetError(f"{shown(path)} has no opening paragraph with a block diagram")
    sections = {"opening": opening.group(1).strip()}
    for _, heading in README_SECTIONS:
        found = re.search(rf"^## {re.escape(heading)}\n(.*?)(?=^## |\Z)", text, re.S | re.M)
        if not found:
            raise DatasheetError(f"{shown(path)} has no section '## {heading}'")
        sections[heading] = found.group(1).strip()
    return sections


def git(*arguments):
    try:
        result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return None
    return result.stdout.strip()


def commit_of(path):
    """Last commit of a file, or why there is none."""
    relative = shown(path)
    if git("status", "--porcelain", "--", relative):
        return "has changes that are not committed"
    found = git("log", "-1", "--format=%h", "--", relative)
    return f"was last committed in {found}" if found else "is not committed"


def run_facts(folder):
    """Verdict of the run and how its inputs compare with the files now in the tree."""
    report = Path(folder) / "report.json"
    if not report.exists():
        return None, "The run folder holds no report.json, so its verdict is not known."
    try:
        data = json.loads(read(report, "sign-off report"))
        inputs = data["inputs"]
        verdict = data["verdict"]
    except (ValueError, KeyError, TypeError) as error:
        raise DatasheetError(f"{shown(report)} cannot be read: {error}") from None
    changed = [name for name, digest in inputs.items()
               if not (ROOT / name).is_file() or hashlib.sha256((ROOT / name).read_bytes()).hexdigest() != digest]
    if not changed:
        return verdict, f"Each of the run's {len(inputs)} input files is the same as in the tree."
    listed = ", ".join(f"`{name}`" for name in changed[:6]) + (" and more" if len(changed) > 6 else "")
    return verdict, (f"{len(changed)} of the run's {len(inputs)} input files differ from the tree ({listed}), "
                     f"so the commit below does not describe the run exactly.")


def bandwidth_summary(path):
    """Which corner fits the bandwidth plot covers, and where a curve leaves the limits."""
    if not path.exists():
        return f"Its table `{shown(path)}` is missing, so the corners it covers are not known."
    low, high, peaking = BANDWIDTH_LIMITS
    fits, outside = {}, []
    lines = read(path, "bandwidth table").splitlines()
    if len(lines) < 2:
        raise DatasheetError(f"{shown(path)} holds no line")
    for entry in csv.DictReader(lines):
        try:
            corner = Path(entry["params"]).stem
            temp, least, most, peak = (float(entry[key]) for key in ("temp_c", "bw_min_mhz", "bw_max_mhz",
                                                                     "peaking_max_db"))
        except (KeyError, TypeError, ValueError):
            raise DatasheetError(f"{shown(path)} holds a line that cannot be read: {entry}") from None
        fits[corner] = entry["params"]
        if least < low or most > high or peak > peaking:
            outside.append(f"{corner} at {temp:g} C ({least:.2f} to {most:.2f} MHz, {peak:.2f} dB)")
    text = "It covers " + ", ".join(f"{corner} (`{name}`)" for corner, name in fits.items()) + "."
    if missing := [corner for corner in BANDWIDTH_CORNERS if corner not in fits]:
        text += f" It lacks the fits of {', '.join(missing)}."
    if outside:
        text += (f" A curve leaves {low:g} to {high:g} MHz or {peaking:g} dB at: " + "; ".join(outside) + ". The "
                 "bandwidth rows judge only the temperature ends and the corner's own temperature, and the fit is "
                 "interpolated between the temperatures it was made at.")
    else:
        text += f" Every curve stays within {low:g} to {high:g} MHz and {peaking:g} dB."
    return text


# Datasheet

def cell(text):
    return text.replace("|", r"\|")


def render(rows, config_path, folder, config, readme, pending, plots_folder):
    verdict, inputs = run_facts(folder)
    commit = git("rev-parse", "--short", "HEAD")
    judged = [row for row in rows if not row.is_open]
    open_rows = [row for row in rows if row.is_open]
    keys = [key for _, key, _ in pending]
    changes = git("status", "--porcelain", "--untracked-files=no", "--", ".", ":!doc/datasheet.md")
    out = []

    out += ["# meitune datasheet", "",
            f"This file is generated by `{GENERATOR}` (`make datasheet`) from the sign-off run in "
            f"`{shown(folder)}/`, the sections of README.md named below and the plots in `doc/plots/`. "
            f"Edit those and run `make datasheet` again rather than editing this file.", ""]

    out += ["## Design", "", readme["opening"], "",
            "You integrate the analog top (`cells/meitune.spice`) with the control logic (`meitune_ctrl` in "
            "`rtl/`), which drives the top's control pins and reads fb, q, lock and hi. The Python model of the "
            "loop (`model/`, described in `model/README.md`) runs cold starts, temperature sweeps and spurs from "
            "the fitted parameters of a corner. The pins, registers, start-up sequence and modes below are copied "
            "from README.md.", ""]
    for title, heading in README_SECTIONS:
        out += [f"## {title}", "", readme[heading], ""]

    # Sign-off rows
    out += ["## Performance", ""]
    out.append(f"Every row of the specification is given below as the run in `{shown(folder)}/` of "
               f"`{shown(config_path)}` judged it" + (f", with the verdict SIGNOFF {verdict}." if verdict else "."))
    out.append(inputs)
    if commit:
        out.append(f"The tree was at commit {commit} when this file was generated (`git rev-parse --short HEAD`)"
                   + (", with changes that were not committed" if changes else "")
                   + ". That is the run's commit only when the run was made from the same tree.")
    else:
        out.append("The commit is not known, because the tree is not a git checkout.")
    out += ["", "The source column says where each figure comes from. Model figures come from the time-domain "
            "model fitted to the block runs of the row's corner. Schematic figures come from transistor benches on "
            "the schematic netlists, and extracted figures from benches that hold the drawn oscillator core's "
            "extracted netlist, with every other block on its schematic. The status column is sign-off's own, and it "
            "says \"on the schematic\" for the rows whose benches hold the extracted core too. A row marked "
            "(project) is one of the project's own rows, and a stretch row gates nothing.", ""]
    out += ["| row | what | limit | worst | unit | where | source | status |", "|---" * 8 + "|"]
    own = {shown(config_path)}
    for row in rows:
        name = row.name + " (project)" * (row.origin in own)
        out.append("| " + " | ".join(cell(text) for text in (
            name, row.about, row.limit, row.worst or "none", row.unit, row.where or "none", row.source,
            row.status)) + " |")
    out += ["", f"{len(judged)} of {len(rows)} rows are met.", ""]

    # Open rows
    out += ["## Open rows", ""]
    if open_rows:
        out += ["These rows were not met in the run, or were not judged. Each status is given as the run wrote "
                "it.", "", "| row | status | worst | pending |", "|---" * 4 + "|"]
        for row in open_rows:
            key = next((key for key in keys if fnmatch.fnmatchcase(f"{config['name']}:spec:{row.name}", key)), None)
            listed = f"`{key}`" if key else "not on the list"
            worst = f"{row.worst} {row.unit} at {row.where}".strip() if row.worst else "none"
            out.append(f"| {row.name} | {cell(row.status)} | {cell(worst)} | {listed} |")
    else:
        out.append("Every row was met in the run.")
    out.append("")

    out += ["## Open items", "", "`signoff/pending` lists what is not met or not built yet, each with its reason. "
            "Items of the form NAME:CHECK:ITEM are sign-off items. The others are parts of the specification not "
            "built yet and budgets of the architecture that no locked row holds.", ""]
    groups = {}
    for group, key, reason in pending:
        groups.setdefault(group, []).append((key, reason))
    for group, items in groups.items():
        out += [f"### {group}" if group else "### Other items", "", "| item | reason |", "|---|---|"]
        out += [f"| `{key}` | {cell(reason)} |" for key, reason in items]
        out.append("")

    # Plots
    out += ["## Plots", "", "Each plot names the run or parameter file that made it. Model plots are model figures, "
            "not transistor results.", ""]
    for name, title, made, sources in PLOTS:
        path = plots_folder / name
        out += [f"### {title}", ""]
        if not path.exists():
            out += [f"`{shown(path)}` does not exist yet. It is to come from {made}", ""]
            continue
        inputs = "".join(f" `{source}` {commit_of(ROOT / source)}." if (ROOT / source).exists()
                         else f" `{source}` is missing." for source in sources)
        out += [f"![{title}](plots/{name})", "", f"Made by {made} The plot {commit_of(path)}.{inputs}"]
        if name == "bandwidth_corners.png":
            out.append(bandwidth_summary(path.with_suffix(".csv")))
        out.append("")
    return "\n".join(out).rstrip() + "\n"


def generate(config_path, folder=None, out=None, readme=None, pending=None, plots=None, progress=print):
    config_path = Path(config_path)
    config = load_config(config_path)
    folder = Path(folder) if folder else ROOT / "build" / "signoff" / config["name"]
    out = Path(out) if out else ROOT / "doc" / "datasheet.md"
    plots = Path(plots) if plots else ROOT / "doc" / "plots"
    progress(f"reading the run in {shown(folder)} of {shown(config_path)}")
    table = parse_table(folder / "spec" / "table.md")
    values = parse_values(folder / "spec" / "values.csv")
    extracted = extracted_cells(folder)
    if extracted:
        progress(f"cells simulated from their extraction: {', '.join(sorted(extracted))}")
    rows = bind(table, values, config, extracted)
    progress(f"{len(rows)} rows, {sum(row.is_open for row in rows)} not met")
    sections = readme_sections(Path(readme) if readme else ROOT / "README.md")
    items = pending_items(Path(pending) if pending else ROOT / "signoff" / "pending")
    progress(f"{len(items)} open items in the pending list")
    for name, *_ in PLOTS:
        path = plots / name
        if not path.exists():
            progress(f"plot {shown(path)} is missing, and the datasheet says so")
        elif path.stat().st_size > SIZE_LIMIT:
            progress(f"plot {shown(path)} is {path.stat().st_size // 1000} kB, over {SIZE_LIMIT // 1000} kB")
    text = render(rows, config_path, folder, config, sections, items, plots)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    progress(f"wrote {shown(out)}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="write doc/datasheet.md from the last sign-off run")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "meitune.toml"))
    parser.add_argument("--run", help="run folder (default build/signoff/NAME of the configuration)")
    parser.add_argument("--out")
    arguments = parser.parse_args(argv)
    try:
        generate(arguments.config, arguments.run, arguments.out)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
