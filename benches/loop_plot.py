"""Lock transient plot"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(table, picture, corner):
    # Read the per-cycle table that the loop bench writes
    data = np.genfromtxt(table, delimiter=",", names=True)
    if data.size < 2 or "step" not in data.dtype.names:
        sys.exit(f"{table}: no cycles, or no step column")
    time_us = data["time_s"] * 1e6
    steps = time_us[data["step"] > 0]

    # Plot tune voltage and phase error against time, with the reference step marked
    figure, (tune, error) = plt.subplots(2, 1, sharex=True, figsize=(7, 5), dpi=90)
    tune.plot(time_us, data["vtune_v"], color="tab:blue")
    tune.set_ylabel("vtune (V)")
    error.plot(time_us, data["phase_error_s"] * 1e12, ".", markersize=2, color="tab:red")
    error.set_ylabel("phase error (ps)")
    error.set_xlabel("time (us)")
    for axis in (tune, error):
        for when in steps:
            axis.axvline(when, color="gray", linestyle="--", linewidth=0.8)
    figure.suptitle(f"Loop bench settling run at {corner}: behavioural oscillator and dividers, other blocks "
                    f"schematic\n200 ps reference step at the dashed line", fontsize=9)
    figure.tight_layout()
    figure.savefig(picture)
    print(f"loop_plot: wrote {picture}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit("usage: loop_plot.py CYCLES_CSV PNG CORNER")
    main(*sys.argv[1:])
