#!/usr/bin/env python3
"""Logic flow of meitune_ctrl"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "sky130hd" / "meitune_ctrl" / "base"
CHECKS = WORK / "checks"
TOP = "meitune_ctrl"

PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
KIT = PDK / "libs.ref" / "sky130_fd_sc_hd"
LIBS = {"slow": KIT / "lib" / "sky130_fd_sc_hd__ss_100C_1v60.lib",
        "fast": KIT / "lib" / "sky130_fd_sc_hd__ff_n40C_1v95.lib",
        "typical": KIT / "lib" / "sky130_fd_sc_hd__tt_025C_1v80.lib"}


class FlowError(Exception):
    pass


def step(name, command, log, cwd=CHECKS):
    """Run one step with its output in a log, and stop the flow when it fails."""
    print(f"flow: {name}", flush=True)
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{name} exited with {result.returncode}, see {log}")
    return log.read_text(errors="replace")


def openroad(name, script, threads):
    """Run a Tcl script in OpenROAD, kept beside its log."""
    path = CHECKS / f"{slug(name)}.tcl"
    path.write_text(script)
    return step(name, ["openroad", "-no_init", "-threads", str(threads), "-exit", str(path)],
                CHECKS / f"{slug(name)}.log")


def slug(name):
    return re.sub(r"\W+", "_", name)


def figure(pattern, text, what):
    """A number from a report, or an error when the report lacks it."""
    match = re.search(pattern, text, re.MULTILINE)
    if match is None:
        raise FlowError(f"no {what} in the report")
    return float(match.group(1))


def corner_libs():
    return "define_corners slow fast\n" + "".join(
        f"read_liberty -corner {corner} {LIBS[corner]}\n" for corner in ("slow", "fast"))


def run_orfs(threads, rerun=True):
    # Build from an empty folder, so that no stage is reused from another run
    if rerun:
        if WORK.exists():
            shutil.rmtree(WORK)
        CHECKS.mkdir(parents=True)
        step("openroad flow, synthesis to GDS",
             ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
              f"WORK_HOME={WORK}", f"NUM_CORES={threads}", "finish"], WORK / "orfs.log", cwd=ROOT)
    for name in ("6_final.odb", "6_final.gds", "6_final.v", "6_final.spef", "1_2_yosys.v"):
        if not (RESULTS / name).is_file():
            raise FlowError(f"the flow left no {name}")

    # Count the detailed router's last markers
    markers = WORK / "reports" / "sky130hd" / TOP / "base" / "5_route_drc.rpt"
    if not markers.is_file():
        raise FlowError("the router left no 5_route_drc.rpt")
    return markers.read_text().count("violation type:")


def timing(threads):
    # Judge each corner alone on the routed parasitics, with the project's own SDC
    text = openroad("timing", corner_libs() + f"""
read_db {RESULTS / '6_final.odb'}
read_sdc {FLOW / 'meitune_ctrl.sdc'}
set_propagated_clock [all_clocks]
read_spef {RESULTS / '6_final.spef'}
foreach corner {{slow fast}} {{
  puts "setup_$corner [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts "hold_$corner [format %.4f [sta::worst_slack -corner $corner -min]]"
}}
report_checks -path_delay max -corner slow -group_path_count 5 -format end
report_checks -path_delay min -corner fast -group_path_count 5 -format end
report_checks -path_delay max -corner slow -fields {{slew cap fanout}}
report_checks -path_delay min -corner fast
check_setup -verbose
""", threads)
    setup = min(figure(rf"^setup_{corner} (\S+)", text, f"{corner} setup slack") for corner in ("slow", "fast"))
    hold = min(figure(rf"^hold_{corner} (\S+)", text, f"{corner} hold slack") for corner in ("slow", "fast"))
    return setup, hold


DELAY_CORNERS = ("slow", "typical", "fast")
DELAY_GROUPS = {"p": "p", "d": "d byp o"}
DELAYS = FLOW / "delays.toml"


def delays(threads):
    """Latest arrival of p after div and of d, byp and o after fb, at each liberty."""
    script = "define_corners " + " ".join(DELAY_CORNERS) + "\n" + "".join(
        f"read_liberty -corner {corner} {LIBS[corner]}\n" for corner in DELAY_CORNERS)
    script += f"""
read_db {RESULTS / '6_final.odb'}
read_sdc {FLOW / 'meitune_ctrl.sdc'}
set_propagated_clock [all_clocks]
read_spef {RESULTS / '6_final.spef'}
# Arrivals from the ports' own edges: no DTC latency on fb, no derate
set_clock_latency -source 0 [get_clocks fb]
unset_timing_derate
"""
    for corner in DELAY_CORNERS:
        for group, ports in DELAY_GROUPS.items():
            script += (f'puts "delays_begin {group} {corner}"\n'
                       f"report_checks -path_delay max -corner {corner} -to [get_ports {{{ports}}}] "
                       f"-format full -digits 4\n")
    script += 'puts "delays_end"\n'
    return parse_delays(openroad("delays", script, threads))


def parse_delays(text):
    """{corner: {group: ns}} from the delays report, or an error when any is missing."""
    result = {}
    blocks = re.split(r"^delays_begin ", text, flags=re.MULTILINE)[1:]
    for block in blocks:
        header, _, body = block.partition("\n")
        group, corner = header.split()
        body = body.split("delays_begin")[0].split("delays_end")[0]
        result.setdefault(corner, {})[group] = figure(
            r"^\s*(\d+\.\d+)\s+data arrival time", body, f"{group} arrival at {corner}")
    for corner in DELAY_CORNERS:
        for group in DELAY_GROUPS:
            if group not in result.get(corner, {}):
                raise FlowError(f"no {group} arrival at {corner} in the report")
            if not 0 < result[corner][group] < 20:
                raise FlowError(f"{group} arrival at {corner} of {result[corner][group]} ns is implausible")
    return result


def write_delays(result, path=DELAYS):
    lines = ["# Delays of the routed logic for the co-simulation: p_ns is the latest arrival of any p bit",
             "# at its pin after the div port's edge, d_ns the latest of any d, byp or o bit after the fb",
             "# port's edge, with the propagated clock tree and the routed parasitics, without the SDC's",
             "# external output delay, the DTC latency on fb, or any derate.",
             "# Generated by `python3 flow/flow.py --write-delays` from the routed netlist and its parasitics.",
             ""]
    for corner in DELAY_CORNERS:
        lines += [f"[{corner}]", f'liberty = "{LIBS[corner].stem}"',
                  f"p_ns = {result[corner]['p']:.3f}", f"d_ns = {result[corner]['d']:.3f}"]
    path.write_text("\n".join(lines) + "\n")


def antennas(threads):
    # Check the routed wires against the technology LEF's antenna rules
    text = openroad("antenna", f"""
read_db {RESULTS / '6_final.odb'}
check_antennas -report_file {CHECKS / 'antenna.rpt'}
""", threads)
    return int(figure(r"Found (\d+) net violations", text, "antenna count"))


def magic(name, script):
    """Run a Tcl script in Magic with the kit's setup."""
    path = CHECKS / f"{slug(name)}.tcl"
    path.write_text(script + "quit -noprompt\n")
    return step(name, ["magic", "-dnull", "-noconsole", "-rcfile",
                       str(PDK / "libs.tech" / "magic" / "sky130A.magicrc"), str(path)],
                CHECKS / f"{slug(name)}.log")


def drc():
    # Run the kit's full deck on the GDS, counting every marker of every rule
    text = magic("magic drc", f"""
gds read {RESULTS / '6_final.gds'}
load {TOP}
select top cell
drc style drc(full)
drc check
drc catchup
set count 0
foreach {{rule boxes}} [drc listall why] {{
  puts "rule: $rule ([llength $boxes])"
  incr count [llength $boxes]
}}
puts "drc_count $count"
""")
    return int(figure(r"^drc_count (\d+)", text, "DRC count"))


def lvs(threads):
    # Extract the GDS in Magic, and compare it with the database's netlist with supplies
    magic("magic extraction", f"""
gds read {RESULTS / '6_final.gds'}
load {TOP}
select top cell
extract no all
extract all
ext2spice lvs
ext2spice -o {CHECKS / 'layout.spice'}
""")
    openroad("netlist with supplies", f"""
read_db {RESULTS / '6_final.odb'}
write_verilog -include_pwr_gnd {CHECKS / 'powered.v'}
""", threads)
    script = CHECKS / "lvs.tcl"
    script.write_text(f"""
set layout [readnet spice {CHECKS / 'layout.spice'}]
set netlist [readnet spice {KIT / 'spice' / 'sky130_fd_sc_hd.spice'}]
readnet verilog {CHECKS / 'powered.v'} $netlist
lvs "$layout {TOP}" "$netlist {TOP}" {PDK / 'libs.tech' / 'netgen' / 'sky130A_setup.tcl'} {CHECKS / 'lvs.out'} -json
""")
    step("netgen lvs", ["netgen", "-batch", "source", str(script)], CHECKS / "netgen.log")
    report = CHECKS / "lvs.json"
    if not report.is_file():
        raise FlowError("netgen left no lvs.json")
    # Count the top cell's unmatched nets and devices, and a failed pin match as one more
    top = json.loads(report.read_text())[-1]
    if top.get("name") != [TOP, TOP]:
        raise FlowError("the last comparison in lvs.json is not the top cell")
    summary = (CHECKS / "lvs.out").read_text()
    mismatches = len(top["badnets"]) + len(top["badelements"]) + ("failed pin matching" in summary)
    if "Circuits match uniquely" not in summary:
        mismatches = max(mismatches, 1)
    return mismatches


def power(threads):
    # Record LMS at FRAC 0x9000 on the final netlist, cell models at unit delay
    model = KIT / "verilog"
    step("workload simulation",
         ["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", str(CHECKS / "workload.vvp"),
          "-s", "workload", str(FLOW / "workload.v"), str(RESULTS / "6_final.v"),
          str(model / "primitives.v"), str(model / "sky130_fd_sc_hd.v")], CHECKS / "iverilog.log")
    text = step("workload run", ["vvp", "-n", str(CHECKS / "workload.vvp"),
                                 f"+vcd={CHECKS / 'workload.vcd'}"], CHECKS / "workload.log")
    print("".join(line + "\n" for line in text.splitlines() if line.startswith("workload:")), end="")
    if "workload: recording" not in text:
        raise FlowError("the workload never reached lock")

    # Power at the typical corner with the routed parasitics
    text = openroad("power", f"""
read_liberty {LIBS['typical']}
read_db {RESULTS / '6_final.odb'}
read_sdc {FLOW / 'meitune_ctrl.sdc'}
set_propagated_clock [all_clocks]
read_spef {RESULTS / '6_final.spef'}
read_vcd -scope workload/dut {CHECKS / 'workload.vcd'}
report_activity_annotation
report_power -digits 6
""", threads)
    annotated = figure(r"^vcd\s+(\d+)", text, "annotated pin count")
    missing = figure(r"^unannotated\s+(\d+)", text, "unannotated pin count")
    share = 100 * annotated / (annotated + missing)
    if share < 95:
        raise FlowError(f"the workload gives the activity of only {share:.1f} % of the pins")
    total = figure(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", text, "total power")
    return total * 1e3, share


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--threads", type=int, default=1)
    parser.add_argument("--checks", action="store_true", help="check the last run without running the flow")
    parser.add_argument("--write-delays", action="store_true",
                        help=f"write the routed logic's delays to {DELAYS.relative_to(ROOT)}")
    args = parser.parse_args()
    try:
        if args.checks:
            CHECKS.mkdir(parents=True, exist_ok=True)
        router = run_orfs(args.threads, rerun=not args.checks)
        setup, hold = timing(args.threads)
        arrivals = delays(args.threads)
        if args.write_delays:
            write_delays(arrivals)
        antenna = antennas(args.threads)
        violations = drc()
        mismatches = lvs(args.threads)
        power_mw, annotated = power(args.threads)
    except FlowError as error:
        print(f"flow: failed: {error}")
        return 1
    print(f"router_violations = {router}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"drc_violations = {violations}")
    print(f"lvs_mismatches = {mismatches}")
    print(f"antenna_violations = {antenna}")
    for corner in DELAY_CORNERS:
        print(f"p_delay_{corner}_ns = {arrivals[corner]['p']:.4f}")
        print(f"d_delay_{corner}_ns = {arrivals[corner]['d']:.4f}")
    print(f"power_mw = {power_mw:.4f}")
    print(f"power_annotated_pct = {annotated:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
