"""Behavioural settling run"""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
KIT = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"

# Block figures at each corner, from the transistor benches (see doc/datasheet.md)
FITTED = {
    "tt": {"f0_hz": 1.2125e9, "v0": 0.9, "kout_hz_v": 87.5e6, "icp_a": 50e-6, "lsb_ps": 4.5, "dtc_offset_ps": 300.0,
           "reset_ps": 250.0, "mmd_ps": 150.0, "g_preset": 5865, "vdd": 1.8, "temp": 27},
}

LOCK_CYCLES = 64
SETTLED_PS = 25.0


def deck(fit, stop_us, vtune):
    """Oscillator as d_osc, pump as a current, the kit's loop filter, logic and behavioural blocks in d_cosim."""
    low = fit["f0_hz"] - fit["kout_hz_v"] * fit["v0"]
    high = fit["f0_hz"] + fit["kout_hz_v"] * (fit["vdd"] - fit["v0"])
    return "\n".join([
        "meitune behavioural settling run",
        f".lib {KIT} tt",
        f".temp {fit['temp']}",
        f".include {ROOT}/cells/lpf.spice",
        "",
        "* oscillator after the divide by two",
        "avco vtune clk vco",
        f".model vco d_osc cntl_array=[0 {fit['vdd']}] freq_array=[{low:.6g} {high:.6g}] duty_cycle=0.5",
        "+ init_phase=0 rise_delay=1e-13 fall_delay=1e-13",
        "",
        "* dividers, converter, detectors and logic",
        "alogic [clk] [up down] logic",
        ".model logic d_cosim simulation=\"ivlng\" sim_args=[\"settle.vvp\"] delay=1e-13",
        "apump [up down] [up_a down_a] pump_level",
        ".model pump_level dac_bridge out_low=0 out_high=1 t_rise=20p t_fall=20p",
        "rup up_a 0 1meg",
        "rdown down_a 0 1meg",
        "",
        "* pump current into the filter",
        f"bpump 0 vtune i = {fit['icp_a']}*(v(up_a)-v(down_a))",
        "xlpf vtune 0 lpf",
        f".ic v(vtune)={vtune}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"tran 10p {stop_us}u",
        "wrdata vtune.txt v(vtune)",
        "quit",
        ".endc",
        ".end",
    ]) + "\n"


def compile_logic(folder, fit, frac, sampler_offset_ps):
    sources = [ROOT / "rtl" / "frac_acc.sv", ROOT / "rtl" / "dtc_lms.sv", ROOT / "rtl" / "loop_logic.sv",
               ROOT / "benches" / "settle" / "blocks.sv", ROOT / "benches" / "settle" / "settle_top.sv"]
    parameters = {"FRAC": f"16'h{frac:04X}", "G_PRESET": f"14'd{fit['g_preset']}", "MMD_PS": fit["mmd_ps"],
                  "DTC_OFFSET_PS": fit["dtc_offset_ps"], "DTC_LSB_PS": fit["lsb_ps"], "RESET_PS": fit["reset_ps"],
                  "SAMPLER_OFFSET_PS": sampler_offset_ps}
    command = ["iverilog", "-g2012", "-s", "settle_top", "-o", str(folder / "settle.vvp"),
               *(f"-Psettle_top.{name}={value}" for name, value in parameters.items()), *map(str, sources)]
    subprocess.run(command, check=True)


def read_edges(path):
    """Reference and feedback edges (s), and the gain word at each feedback edge."""
    reference, feedback, gain = [], [], []
    for line in Path(path).read_text().split("\n"):
        words = line.split()
        if not words:
            continue
        if words[0] == "ref" and len(words) == 2:
            reference.append(float(words[1]) * 1e-12)
        elif words[0] == "fb" and len(words) >= 4:
            feedback.append(float(words[1]) * 1e-12)
            gain.append(int(words[3]))
        else:
            raise measure.MeasureError(f"{path}: unreadable line {line!r}")
    return np.array(reference), np.array(feedback), np.array(gain)


def main():
    parser = argparse.ArgumentParser(description="behavioural settling run")
    parser.add_argument("--corner", default="tt", choices=sorted(FITTED))
    parser.add_argument("--frac", default="0x9000")
    parser.add_argument("--stop-us", type=float, default=6.0)
    parser.add_argument("--vtune", type=float, default=0.93)
    parser.add_argument("--sampler-offset-ps", type=float, default=0.0)
    parser.add_argument("--out", default=None)
    args = parser.parse_args()
    frac = int(args.frac, 0)
    fit = FITTED[args.corner]
    folder = Path(args.out or ROOT / "build" / "settle" / f"{args.corner}_{frac:04x}")
    folder.mkdir(parents=True, exist_ok=True)

    # Build and run
    print(f"settle: corner {args.corner}, FRAC 0x{frac:04X}, {args.stop_us} us", flush=True)
    compile_logic(folder, fit, frac, args.sampler_offset_ps)
    (folder / "settle.spice").write_text(deck(fit, args.stop_us, args.vtune))
    with open(folder / "settle.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "settle.spice"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        sys.exit(f"settle: ngspice failed (exit {done.returncode}); see {folder / 'settle.log'}")

    # Judge lock on the logged edges
    reference, feedback, gain = read_edges(folder / "edges.txt")
    errors = measure.phase_errors(reference, feedback)
    inside = np.abs(errors) < 0.6e-9
    lock_index = measure.first_lock(inside, LOCK_CYCLES)
    settled = measure.settled_cycle(errors * 1e12, SETTLED_PS, LOCK_CYCLES)
    true_gain = 32 * 1e12 / (fit["f0_hz"] * fit["lsb_ps"])
    print(f"first_error_ps = {errors[np.isfinite(errors)][0] * 1e12:.4g}")
    if lock_index is not None:
        print(f"lock_us = {reference[lock_index] * 1e6:.4g}")
    if settled is not None:
        print(f"settled_us = {reference[settled] * 1e6:.4g}")
    print(f"final_error_ps = {np.nanmax(np.abs(errors[-100:])) * 1e12:.4g}")
    print(f"gain_error_pct = {(gain[-1] / true_gain - 1) * 100:.3g}")
    print(f"locked = {int(lock_index is not None and settled is not None)}")


if __name__ == "__main__":
    main()
