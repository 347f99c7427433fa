#!/usr/bin/env python3
# Drawn diffusion against the joined netlist

import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import join  # noqa: E402

# Layers of the kit's GDS
LAYERS = {
    "diff": (65, 20), "tap": (65, 44), "nsdm": (93, 44), "psdm": (94, 20),
    "poly": (66, 20), "polyres": (66, 13), "licon": (66, 44), "li": (67, 20), "mcon": (67, 44),
    "met1": (68, 20), "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "via4": (71, 44), "met5": (72, 20), "capm": (89, 44),
}
LABELS = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

# Magic's tile types, and where to probe for them. The resistor marker overlaps a poly resistor's
# contact head (xpc) by 0.08 um at the corner that names the node, so the head is found on its li pad.
PROBES = {
    "ndif": "sd", "pdif": "sd", "ndc": "sd", "pdc": "sd", "ppd": "tap", "nnd": "tap", "psc": "tap", "nsc": "tap",
    "p": "wire", "pc": "wire", "xpc": "li", "li": "li", "m1": "met1", "m2": "met2", "m3": "met3", "m4": "met4",
    "m5": "met5",
}

# Areas agree to 0.01 um2 and perimeters to 0.01 um, or to 1e-5 of larger ones
TOLERANCE = (0.01, 1e-5)


def log(message):
    print(f"diffusion: {message}", flush=True)


def drawn(gds, probes=()):
    """Drain and source diffusion of every net of the GDS by type. A net takes the name of its label, or of
    a probe (x and y in um, region, name) that lands on it."""
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {name: extractor.make_layer(layout.layer(*number), name) for name, number in LAYERS.items()}

    # Split diffusion at the gates, poly at the resistor bodies and third via at the MIM plates
    regions["sd"] = regions["diff"] - regions["poly"]
    regions["wire"] = regions["poly"] - regions["polyres"]
    regions["via3cap"] = regions["via3"] & regions["capm"]
    regions["via3met"] = regions["via3"] - regions["capm"]
    for name in ("sd", "wire", "via3cap", "via3met"):
        extractor.register(regions[name], name)
    untyped = regions["sd"] - regions["nsdm"] - regions["psdm"]
    if not untyped.is_empty():
        raise ValueError(f"diffusion without an implant at {untyped.bbox().to_dtype(layout.dbu)}")

    # Connect the stack
    stack = [("sd", "licon"), ("tap", "licon"), ("wire", "licon"), ("licon", "li"), ("li", "mcon"),
             ("mcon", "met1"), ("met1", "via"), ("via", "met2"), ("met2", "via2"), ("via2", "met3"),
             ("met3", "via3met"), ("via3met", "met4"), ("capm", "via3cap"), ("via3cap", "met4"),
             ("met4", "via4"), ("via4", "met5")]
    for name in {name for pair in stack for name in pair}:
        extractor.connect(regions[name])
    for lower, upper in stack:
        extractor.connect(regions[lower], regions[upper])
    for name, number in LABELS.items():
        extractor.connect(regions[name], extractor.make_text_layer(layout.layer(*number), f"{name}.label"))
    extractor.extract_netlist()

    # Name the nets that the probes land on
    names = {}
    for x, y, region, name in probes:
        net = extractor.probe_net(regions[region], db.DPoint(x, y))
        if net is None:
            continue
        if net.name and net.name != name:
            raise ValueError(f"the net labelled {net.name} in the GDS is {name} in the netlist")
        if names.setdefault(net.expanded_name(), name) != name:
            raise ValueError(f"the GDS joins {names[net.expanded_name()]} and {name}")

    # Sum each net's diffusion by implant
    dbu = layout.dbu
    totals = {}
    for net in extractor.netlist().top_circuit().each_net():
        shapes = extractor.shapes_of_net(net, regions["sd"], True)
        if shapes.is_empty():
            continue
        name = net.name or names.get(net.expanded_name())
        if not name:
            raise ValueError(f"diffusion at {shapes.bbox().to_dtype(dbu)} is on a net that nothing names")
        for kind, implant in (("n", "nsdm"), ("p", "psdm")):
            part = shapes & regions[implant]
            if not part.is_empty():
                totals[(name, kind)] = (part.area() * dbu * dbu, part.perimeter() * dbu)
    return totals


def magic_names(logs, cell):
    """Magic's node names of the extraction, each with its net's name in the netlist that sign-off wrote."""
    own = [line.split() for line in (logs / "cells" / cell / "flat.spice").read_text().splitlines()
           if line.startswith("X")]
    named = [line.split() for line in (logs / "netlists" / f"{cell}.spice").read_text().splitlines()
             if line.startswith("X")]
    if len(own) != len(named):
        raise ValueError(f"{len(own)} devices in Magic's netlist against {len(named)} in sign-off's")
    names = {}
    for first, second in zip(own, named):
        if len(first) != len(second):
            raise ValueError(f"{first[0]} differs between Magic's netlist and sign-off's")
        for node, name in zip(first[1:], second[1:]):
            if "=" in node or node.startswith("sky130_"):
                continue
            if names.setdefault(node, name) != name:
                raise ValueError(f"Magic's node {node} is both {names[node]} and {name}")
    return names


def probes(logs, cell):
    """A probe for each node of Magic's extraction, at the corner of the tile that names the node."""
    unit = None
    for line in (logs / "cells" / cell / "extract.log").read_text().splitlines():
        if line.startswith("UNIT "):
            unit = float(line.split()[1])
    if unit is None:
        raise ValueError("extract.log gives no unit")
    names = magic_names(logs, cell)
    result = []
    for line in (logs / "cells" / cell / "flat.ext").read_text().splitlines():
        words = line.split()
        if not words or words[0] not in ("node", "substrate"):
            continue
        node, x, y, kind = words[1].strip('"'), int(words[4]), int(words[5]), words[6]
        if node in names and kind in PROBES:
            result.append(((x + 0.5) * unit, (y + 0.5) * unit, PROBES[kind], names[node]))
    return result


def differs(value, reference):
    return abs(value - reference) > max(TOLERANCE[0], TOLERANCE[1] * abs(reference))


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: diffusion.py GDS EXTRACTION_LOGS JOINED")
    gds, logs, joined = Path(sys.argv[1]), Path(sys.argv[2]), Path(sys.argv[3])
    cell = gds.stem
    try:
        log(f"reading {gds}")
        reference = drawn(gds, probes(logs, cell))
        netlist = join.diffusion(joined.read_text().splitlines())
    except (OSError, ValueError) as error:
        sys.exit(f"diffusion: {error}")

    # Compare every net of either side
    keys = sorted(set(reference) | set(netlist))
    log(f"{'net':12s} {'type':4s} {'area um2':>10s} {'drawn':>10s} {'perim um':>10s} {'drawn':>10s}")
    failed = 0
    for key in keys:
        area, perimeter = netlist.get(key, (0.0, 0.0))
        drawn_area, drawn_perimeter = reference.get(key, (0.0, 0.0))
        wrong = differs(area, drawn_area) or differs(perimeter, drawn_perimeter)
        failed += wrong
        log(f"{key[0]:12s} {key[1]:4s} {area:10.2f} {drawn_area:10.2f} {perimeter:10.2f} {drawn_perimeter:10.2f}"
            + ("  differs" if wrong else ""))
    if failed:
        sys.exit(f"diffusion: {failed} of {len(keys)} net diffusions of {joined} differ from {gds}")
    log(f"all {len(keys)} net diffusions of {joined} agree with {gds}")


if __name__ == "__main__":
    main()
