"""Transistor loop run"""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KIT = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
LEAF_CELLS = ["bias", "vco", "vco_wires", "coil", "div2", "cml2cmos", "div23", "dtc", "bbpd", "pfd", "cp", "lpf", "lockdet"]

# Start-up state at each corner: band, tune voltage and DTC gain (1/32 step)
PRESETS = {
    "tt": {"band": 15, "vtune": 0.9, "g_preset": 5865},
    "ss": {"band": 15, "vtune": 0.9, "g_preset": 5865},
    "ff": {"band": 15, "vtune": 0.9, "g_preset": 5865},
}

FRAC = 0x9000
LMS_MU = 4
REF_DELAY_NS = 20.3
STOP_US = 4.0
POWER_WINDOW_US = 1.0
LOCK_CYCLES = 64
SETTLED_PS = 25.0
PUMP_TRIM = 5
WAVES = ["ref", "fb", "clk_out", "vtune", "lock", "supply"]

DRIVER = """\
.subckt loop_driver in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends loop_driver
"""


def setting():
    """Corner, supply and the files that sign-off hands over, or the kit at tt for a run by hand."""
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "loop"))
    folder.mkdir(parents=True, exist_ok=True)
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    if "SIGNOFF_HEADER" in os.environ:
        return folder, corner, vdd, [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
    header = folder / "header.spice"
    header.write_text(f".lib {KIT} tt\n.temp 27\n.param vdd={vdd}\n")
    return folder, corner, vdd, [str(header), *(str(ROOT / "cells" / f"{cell}.spice") for cell in LEAF_CELLS)]


def bit_nets(prefix, count):
    return [f"{prefix}{bit}" for bit in range(count)]


def deck(vdd, includes, preset):
    """The loop deck: meitune, its reference, static pins and the logic in d_cosim."""
    band = [f"{vdd}" if preset["band"] >> bit & 1 else "0" for bit in range(5)]
    trim = [f"{vdd}" if PUMP_TRIM >> bit & 1 else "0" for bit in range(4)]
    logic_out = ["p2", "p1", "p0", *reversed(bit_nets("d", 8)), "o3", "o2", "o1", "o0", "byp"]
    lines = ["meitune transistor loop", *(f".include {path}" for path in includes),
             f".include {ROOT}/cells/mmd.spice", f".include {ROOT}/cells/meitune.spice", DRIVER,
             f"vdd vdd 0 {vdd}",
             "",
             "* reference through a driver pair",
             f"vrefsrc refsrc 0 pulse(0 {vdd} {REF_DELAY_NS}n 50p 50p 4.95n 10n)",
             "xref1 refsrc refb vdd 0 loop_driver",
             "xref2 refb ref vdd 0 loop_driver",
             "",
             "* static pins",
             *(f"vb{bit} b{bit} 0 {level}" for bit, level in enumerate(band)),
             *(f"vt{bit} t{bit} 0 {level}" for bit, level in enumerate(trim)),
             f"ven en 0 {vdd}",
             "vlow low 0 0",
             "",
             "* analog top",
             "xdut ref clk_out fb q lock vtune ib_buf en en en low low b0 b1 b2 b3 b4 t0 t1 t2 t3",
             "+ p0 p1 p2 d0 d1 d2 d3 d4 d5 d6 d7 byp o0 o1 o2 o3 vdd 0 meitune",
             "cload clk_out 0 100f",
             "xbufload ib_buf ib_buf 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1",
             "",
             "* reset, released before the first feedback edge",
             f"vrst rst 0 pwl(0 0 15n 0 15.1n {vdd})",
             "",
             "* logic in Icarus",
             f".model to_logic adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1e-15 fall_delay=1e-15",
             f".model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p",
             ".model logic d_cosim simulation=\"ivlng\" sim_args=[\"loop.vvp\"] delay=300p",
             "ain [fb q rst] [fb_d q_d rst_d] to_logic",
             f"alogic [fb_d q_d rst_d] [{' '.join(net + '_d' for net in logic_out)}] logic",
             f"aout [{' '.join(net + '_d' for net in logic_out)}] [{' '.join(net + '_a' for net in logic_out)}] from_logic",
             *(f"x{net}1 {net}_a {net}_b vdd 0 loop_driver\nx{net}2 {net}_b {net} vdd 0 loop_driver" for net in logic_out),
             "",
             "* oscillator kick and tune preset",
             f".ic v(xdut.outp)={vdd / 2 + 0.2} v(xdut.outn)={vdd / 2 - 0.2} v(vtune)={preset['vtune']}",
             "",
             ".control",
             "set num_threads=1",
             "set wr_singlescale",
             "save v(ref) v(fb) v(clk_out) v(vtune) v(lock) i(vdd)",
             f"tran 5p {STOP_US}u",
             "wrdata waves.txt v(ref) v(fb) v(clk_out) v(vtune) v(lock) i(vdd)",
             "quit",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


def compile_logic(folder, preset):
    sources = [ROOT / "rtl" / "frac_acc.sv", ROOT / "rtl" / "dtc_lms.sv", ROOT / "rtl" / "loop_logic.sv", ROOT / "benches" / "loop_cosim.sv"]
    parameters = {"FRAC": f"16'h{FRAC:04X}", "G_PRESET": f"14'd{preset['g_preset']}", "LMS_MU": f"3'd{LMS_MU}"}
    command = ["iverilog", "-g2012", "-s", "loop_cosim", "-o", str(folder / "loop.vvp"),
               *(f"-Ploop_cosim.{name}={value}" for name, value in parameters.items()), *map(str, sources)]
    subprocess.run(command, check=True)


def figures(folder, vdd):
    """Phase error a reference cycle, lock, and power over the last microsecond."""
    time, waves = measure.read_columns(folder / "waves.txt", WAVES)
    reference = measure.crossings(time, waves["ref"], vdd / 2)
    feedback = measure.crossings(time, waves["fb"], vdd / 2)
    clock = measure.crossings(time, waves["clk_out"], vdd / 2)
    errors = measure.phase_errors(reference, feedback)
    print(f"loop: {reference.size} reference edges, {feedback.size} feedback edges, {clock.size} output edges")

    # Read the lock detector mid-cycle, and the count over each 64-cycle span
    window = np.interp(reference + 5e-9, time, waves["lock"]) < vdd / 2
    ratio = 11 + FRAC / 2**15
    paired = np.isfinite(errors)
    spans = measure.counts_right(clock, feedback, ratio, LOCK_CYCLES)
    count_ok = np.zeros(reference.size, bool)
    for index, edge in enumerate(feedback[LOCK_CYCLES:]):
        cycle = int(np.argmin(np.abs(reference - edge)))
        count_ok[cycle] = spans[index]
    inside = window & paired & count_ok
    lock_index = measure.first_lock(inside, LOCK_CYCLES)
    held = lock_index is not None and bool(np.all(paired[lock_index:] & window[lock_index:]))

    # Judge settling on the last microsecond's phase error
    stop = time[-1]
    start = stop - POWER_WINDOW_US * 1e-6
    last = errors[reference >= start]
    settled = last.size > 0 and bool(np.all(np.abs(last) < SETTLED_PS * 1e-12))
    lock_time = reference[lock_index] if lock_index is not None else None
    locked = held and settled and lock_time is not None and lock_time <= start

    power = measure.mean_power(time, -waves["supply"], vdd, start, stop)
    with open(folder / "cycles.csv", "w") as table:
        table.write("time_s,phase_error_s,vtune_v,inside\n")
        vtune = np.interp(reference, time, waves["vtune"])
        for row in zip(reference, errors, vtune, inside):
            table.write(",".join(f"{value:.6g}" for value in row[:3]) + f",{int(row[3])}\n")

    print(f"first_error_ps = {errors[np.isfinite(errors)][0] * 1e12:.4g}")
    if lock_time is not None:
        print(f"lock_us = {lock_time * 1e6:.4g}")
    if last.size:
        print(f"final_error_ps = {np.nanmax(np.abs(last)) * 1e12:.4g}")
    print(f"locked = {int(locked)}")
    print(f"power_mw = {power * 1e3:.4g}")


def main():
    folder, corner, vdd, includes = setting()
    preset = PRESETS[corner]
    print(f"loop: corner {corner}, {vdd} V, band {preset['band']}, vtune {preset['vtune']} V, G {preset['g_preset']}", flush=True)
    compile_logic(folder, preset)
    (folder / "loop.spice").write_text(deck(vdd, includes, preset))
    print("loop: running ngspice", flush=True)
    with open(folder / "loop.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "loop.spice"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0 or not (folder / "waves.txt").exists():
        sys.exit(f"loop: ngspice failed (exit {done.returncode}); see {folder / 'loop.log'}")
    figures(folder, vdd)


if __name__ == "__main__":
    main()
