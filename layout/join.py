#!/usr/bin/env python3
# Joined fingers of the extracted core
#
# Magic extracts every finger of the drawn core as a transistor of its own, 462 where the schematic has
# 45, and ngspice runs the tank benches about four times slower on that netlist. This script writes the
# same netlist with the identical fingers of each transistor on one line with m = their count: same
# model, same nets, same width, length and diffusion areas. m repeats a finger exactly, so each finger
# keeps its own width, model bin and threshold shift, as in Magic's netlist. mult, which the kit's
# models read only for mismatch, is set to the same count. Every other line is kept as it is.
#
# Usage: join.py EXTRACTED JOINED

import re
import sys
from collections import defaultdict
from pathlib import Path

MOS = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet\S*)\s+(.*)$")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


def parameters(text):
    values = {}
    for word in text.split():
        name, _, value = word.partition("=")
        if not value:
            raise ValueError(f"not a parameter: {word}")
        values[name] = value
    return values


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text}")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def net(node):
    """The net of a node; a resistance extraction names its pieces NET__PIECE."""
    return node.split("__")[0]


def join(lines):
    """The netlist's lines with identical fingers on one line each, and the counts before and after."""
    groups = {}
    kept = []
    for row, line in enumerate(lines, 1):
        if line.startswith("+"):
            raise ValueError(f"line {row} continues a line, which joining would move")
        match = MOS.match(line)
        if not match:
            if re.search(r"sky130_fd_pr__[np]fet", line):
                raise ValueError(f"line {row} holds a transistor of another form: {line}")
            kept.append(line)
            continue
        name, drain, gate, source, body, model, rest = match.groups()
        values = parameters(rest)
        if "m" in values or "nf" in values or "mult" in values:
            raise ValueError(f"{name} is already multiplied: {rest}")

        # Magic writes one diffusion strip of a finger whose drain and source are one net as its drain,
        # and the whole net's diffusion or nothing as its source, which counts the net one and a half
        # times. The source takes the drain's strip instead, which adds up to the drawn net when the
        # row's two end strips are alike (layout/diffusion.py compares every net with the GDS).
        if net(drain) == net(source):
            if number(values.get("ad", "0")) == 0 or "pd" not in values:
                raise ValueError(f"{name} has its drain and source on {net(drain)} but no drain strip: {rest}")
            values["as"], values["ps"] = values["ad"], values["pd"]

        # A finger drawn the other way round is the same finger with its diffusions exchanged
        if source < drain:
            drain, source = source, drain
            for one, other in (("ad", "as"), ("pd", "ps")):
                values[one], values[other] = values.get(other), values.get(one)
        key = (model, drain, gate, source, body, tuple(sorted(values.items())))
        if key not in groups:
            groups[key] = len(kept)
            kept.append([key, 0])
        kept[groups[key]][1] += 1

    text = []
    count = 0
    for item in kept:
        if isinstance(item, str):
            text.append(item)
            continue
        (model, drain, gate, source, body, values), fingers = item
        count += 1
        sizes = " ".join(f"{name}={value}" for name, value in values if value is not None)
        text.append(f"XM{count} {drain} {gate} {source} {body} {model} {sizes} m={fingers} mult={fingers}")
    before = sum(item[1] for item in kept if not isinstance(item, str))
    return text, before, count


def diffusion(lines):
    """Drain and source diffusion of each net and device type, area in um2 and perimeter in um, times m."""
    totals = defaultdict(lambda: [0.0, 0.0])
    for line in lines:
        match = MOS.match(line)
        if not match:
            continue
        _, drain, _, source, _, model, rest = match.groups()
        values = parameters(rest)
        count = number(values.get("m", "1"))
        kind = "n" if model.startswith("sky130_fd_pr__nfet") else "p"
        for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            total = totals[(net(node), kind)]
            total[0] += count * number(values.get(area, "0"))
            total[1] += count * number(values.get(perimeter, "0"))
    return {key: tuple(value) for key, value in totals.items()}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: join.py EXTRACTED JOINED")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        lines = source.read_text().splitlines()
    except OSError as error:
        sys.exit(f"join: {error}")
    if not any(line.startswith(".subckt") for line in lines):
        sys.exit(f"join: {source} holds no subcircuit")
    try:
        joined, before, after = join(lines)
    except ValueError as error:
        sys.exit(f"join: {source}: {error}")
    header = f"* Generated by layout/join.py from {source.name}: identical fingers on one line; do not edit"
    target.write_text("\n".join([header, *joined]) + "\n")
    print(f"join: {before} fingers on {after} lines, {target}")


if __name__ == "__main__":
    main()
