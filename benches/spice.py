"""ngspice runs of the bench decks"""

import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
EXTRACTED_VCO = ROOT / "build" / "layout" / "vco_joined.spice"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class BenchError(Exception):
    """A run that failed, or a deck or result that can't give what was asked."""


@dataclass
class Setting:
    folder: Path
    corner: str
    vdd: float
    temp: float
    includes: list = field(default_factory=list)


def setting(cells, name):
    """Run folder, corner and model includes from sign-off, or the kit at tt for a run by hand.

    By hand, the run goes under build/NAME and the cells come from cells/, except the drawn vco, which comes
    from its extraction as make extract writes it."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / name))
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    if "SIGNOFF_HEADER" in os.environ:
        includes = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    else:
        header = folder / "header.spice"
        header.write_text(f".lib {KIT} tt\n.temp {temp:g}\n.param vdd={vdd}\n")
        includes = [str(header), *(str(EXTRACTED_VCO if cell == "vco" else ROOT / "cells" / f"{cell}.spice")
                                   for cell in cells)]
        if "vco" in cells and not EXTRACTED_VCO.exists():
            raise BenchError(f"no {EXTRACTED_VCO}; run make extract first, since the benches simulate the drawn vco")
    return Setting(folder, corner, vdd, temp, includes)


def compose(deck, includes, params=None, extra=(), vdd=None):
    """Deck text for a run: the bench deck with its own models and cells swapped for includes.

    params sets the value of each named .param line of the deck, and a name that the deck does not
    declare is an error. vdd, where given, replaces the deck's own .param vdd, which would otherwise
    override the header's; a deck without one takes the header's. extra lines (generated sources,
    temperatures) go in ahead of .control."""
    path = Path(deck) if Path(deck).is_absolute() else BENCHES / deck
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise BenchError(f"deck {path}: {error}") from None
    if not lines:
        raise BenchError(f"deck {path} is empty")

    # Keep the title, drop the deck's own kit and cell copies
    body = [line for line in lines[1:]
            if not re.match(r"(?i)^\s*\.lib\s", line)
            and not re.match(r"(?i)^\s*\.include\s+\S*cells/", line)]

    # Set the parameters
    remaining = dict(params or {})
    if vdd is not None and any(re.match(r"(?i)^\s*\.param\s.*\bvdd\s*=", line) for line in body):
        remaining["vdd"] = vdd
    for index, line in enumerate(body):
        match = re.match(r"(?i)^\s*\.param\s+(.*)$", line)
        if not match:
            continue
        pairs = re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", match.group(1))
        if not any(name in remaining for name, _ in pairs):
            continue
        body[index] = ".param " + " ".join(
            f"{name}={_value(remaining.pop(name))}" if name in remaining else f"{name}={value}"
            for name, value in pairs)
    if remaining:
        raise BenchError(f"deck {path.name} declares no .param {', '.join(sorted(remaining))}")

    # Put extra lines ahead of the control block, or of .end
    stop = next((index for index, line in enumerate(body)
                 if re.match(r"(?i)^\s*\.(control|end)\b", line)), len(body))
    head = [lines[0], *(f".include {include}" for include in includes)]
    return "\n".join(head + body[:stop] + list(extra) + body[stop:]) + "\n"


def _value(value):
    return f"{value:.9g}" if isinstance(value, float) else str(value)


def run(deck, setting, name, params=None, extra=()):
    """Run a deck in a folder of its own under the setting's folder, and return that folder and its log.

    The deck's vdd is the setting's: a deck that declares its own .param vdd after the sign-off header
    would otherwise run at that value at every corner. A run that exits non-zero, aborts or prints an
    error raises BenchError. The run's length is bounded by its own stop time and step, and a hung run is
    left to sign-off's own limit on the bench."""
    place = setting.folder / name
    place.mkdir(parents=True, exist_ok=True)
    if params and "vdd" in params:
        raise BenchError(f"{name}: vdd comes from the setting, not from the run's parameters")
    (place / "run.spice").write_text(compose(deck, setting.includes, params, extra, vdd=setting.vdd))
    (place / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(place))
    print(f"running {name}", flush=True)
    with open(place / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.spice"], cwd=place, stdout=log, stderr=subprocess.STDOUT,
                              env=environment)
    text = (place / "run.log").read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?im)^\s*error\b|simulation\(s\) aborted|timestep too small", text):
        raise BenchError(f"{name} failed (exit {done.returncode}), see {place / 'run.log'}")
    return place, text


def figures(text, names=()):
    """The 'name = value' lines of a log, the last value of each name; every name asked for must be there."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the log gives no {', '.join(missing)}")
    return found
