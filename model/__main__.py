"""meitune model command line"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from . import bench, loopgain, spectra
from . import logic as ctrl
from .loop import Session
from .params import REFERENCE_HZ, ParamsError, load, ratio_of, trim_from_sense

ROOT = Path(__file__).resolve().parent.parent
RUN_FOLDER = ROOT / "build" / "model"


def word(text):
    return int(text, 0)


def plot_lock(trace, path, title):
    """Lock transient: state, tune voltage and phase error from enable."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time_us = (trace.time_s - trace.enable_s) * 1e6
    figure, axes = plt.subplots(3, 1, figsize=(8, 7), sharex=True)
    axes[0].step(time_us, trace.state, where="post")
    axes[0].set_yticks(range(len(ctrl.STATE_NAMES)), ctrl.STATE_NAMES)
    axes[0].set_ylabel("sequencer")
    axes[1].plot(time_us, trace.vtune_v)
    axes[1].set_ylabel("vtune (V)")
    closed = trace.state >= ctrl.CLOSE
    axes[2].plot(time_us[closed], trace.phase_error_s[closed] * 1e12, linewidth=0.6)
    axes[2].set_ylabel("fb less ref (ps)")
    axes[2].set_ylim(-1000, 1000)
    axes[2].set_xlabel("time from enable (us)")
    if trace.lock_s is not None:
        lock_us = (trace.lock_s - trace.enable_s) * 1e6
        for axis in axes:
            axis.axvline(lock_us, color="grey", linestyle=":")
        axes[2].set_xlim(-0.5, min(time_us[-1], 1.5 * lock_us + 5))
    axes[0].set_title(title)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)


def plot_phase_noise(params, state, path, title):
    """Output phase noise of each source and their sum, loop closed."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency, sources = spectra.jitter_sources(params, state)
    scale = (2 * math.pi * state.ratio * REFERENCE_HZ) ** 2 / 2
    figure, axis = plt.subplots(figsize=(8, 5))
    for name, density in sources.items():
        axis.semilogx(frequency, 10 * np.log10(density * scale + 1e-300), linewidth=0.9, label=name)
    total = sum(sources.values())
    axis.semilogx(frequency, 10 * np.log10(total * scale), color="black", linewidth=1.6, label="sum")
    axis.set_ylim(-170, -80)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) at clk_out (dBc/Hz)")
    axis.set_title(title)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    plt.close(figure)


def plot_tuning(params, path, title):
    """Fitted tuning curve of every fitted band at each fitted temperature."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    volts = np.linspace(params.vtune_v[0], params.vtune_v[-1], 60)
    temps = list(params.osc_temps)
    figure, axes = plt.subplots(1, len(temps), figsize=(9, 3.8), sharey=True, squeeze=False)
    for axis, temp_c in zip(axes[0], temps):
        for band in params.bands:
            curve = params.tuning(band, temp_c)
            axis.plot(volts, [curve(v)[0] / 1e9 for v in volts], linewidth=0.8)
            axis.annotate(str(band), (volts[-1], curve(volts[-1])[0] / 1e9), fontsize=6)
        for edge in (1.17, 1.23):
            axis.axhline(edge, color="black", linestyle=":", linewidth=0.8)
        axis.set_title(f"{temp_c:g} C", fontsize=9)
        axis.set_xlabel("vtune (V)")
        axis.grid(True, alpha=0.3)
    axes[0][0].set_ylabel("clk_out (GHz)")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=70)
    plt.close(figure)


def plot_spurs(runs, path, title):
    """Fractional tones after LMS, one panel a word."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(len(runs), 1, figsize=(8, 2.6 * len(runs)), sharex=True, squeeze=False)
    for axis, (label, run) in zip(axes[:, 0], runs.items()):
        offsets = np.array([offset for offset, _ in run["tones"]]) / 1e6
        levels = np.array([level for _, level in run["tones"]])
        axis.vlines(offsets, -160, levels, linewidth=0.7)
        axis.axhline(-38, color="red", linestyle="--", linewidth=0.8, label="limit -38 dBc")
        axis.set_xscale("log")
        axis.set_ylim(-160, -20)
        axis.set_ylabel("tone (dBc)")
        axis.set_title(f"{label}: worst {run['spur_dbc']:.1f} dBc, G error {run['gain_error_pct']:+.2f} %",
                       fontsize=9)
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=8, loc="upper right")
    axes[-1, 0].set_xlabel("offset from the carrier (MHz)")
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)


def bandwidth_spread(params, temps, ratios):
    """Least and greatest bandwidth and the largest peaking at each temperature, at the lock voltage of every
    band that the search can pick there or at either end, with the pump trims that the search or the tracker
    can leave."""
    low, high = params.temperature_ends()
    rows = []
    for temp_c in temps:
        settled = loopgain.settled_trims(params, temp_c)
        trims = sorted(set(settled) | {trim_from_sense(params, temp_c)})
        states = []
        for ratio in ratios:
            states += loopgain.states(params, ratio, temp_c, trims=trims)
            for search_c in (low, high):
                states += loopgain.states(params, ratio, search_c, temp_c, trims=settled)
        loops = [loopgain.figures(params, state) for state in states]
        rows.append((min(loop["bandwidth_hz"] for loop in loops) / 1e6,
                     max(loop["bandwidth_hz"] for loop in loops) / 1e6,
                     max(loop["peaking_db"] for loop in loops), len(states)))
    return np.array(rows)


def plot_bandwidth(spreads, temps, path, title):
    """Bandwidth range and peaking against temperature, one colour a corner."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (width, peaking) = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    for origin, (corner, rows) in spreads.items():
        label = f"{corner}, {origin}"
        line, = width.plot(temps, rows[:, 1], label=label)
        width.plot(temps, rows[:, 0], color=line.get_color())
        width.fill_between(temps, rows[:, 0], rows[:, 1], color=line.get_color(), alpha=0.15)
        peaking.plot(temps, rows[:, 2], color=line.get_color(), label=label)
    for limit in (1.2, 3.0):
        width.axhline(limit, color="red", linestyle="--", linewidth=0.8)
    peaking.axhline(2.0, color="red", linestyle="--", linewidth=0.8)
    width.set_ylabel("bandwidth (MHz)")
    peaking.set_ylabel("largest peaking (dB)")
    peaking.set_xlabel("temperature (C)")
    width.legend(fontsize=8)
    for axis in (width, peaking):
        axis.grid(True, alpha=0.3)
    width.set_title(title, fontsize=9)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=80)
    plt.close(figure)


def command_loop(arguments):
    loopgain.report(load(arguments.params))


def command_run(arguments):
    params = load(arguments.params)
    int_mode = arguments.mode == "int"
    name = "integer mode" if int_mode else f"FRAC 0x{arguments.frac:04X}"
    ratio = ratio_of(arguments.frac, int_mode)
    print(f"model run of {name} (N {ratio:.5f}, {ratio * REFERENCE_HZ / 1e9:.5f} GHz) on {params.origin}, "
          f"corner {params.corner}, {params.temp_c:g} C")

    # Cold start with noise, then LMS
    session = Session(params, frac=arguments.frac, int_mode=int_mode, seed=arguments.seed)
    session.run(bench.LOCK_LIMIT_CYCLES, until_lock=True, progress=print, every=500)
    if session.lock_s is None:
        print(f"no lock within {bench.LOCK_LIMIT_CYCLES} reference cycles")
        return 1
    print(f"locked {(session.lock_s - session.enable_s) * 1e6:.2f} us after enable, band {session.logic.b}, "
          f"pump trim {session.logic.t}")
    session.run(arguments.cycles, progress=print, every=max(arguments.cycles // 5, 1))
    trace = session.trace()
    print(f"model rate {trace.rate_hz:.0f} reference cycles a second ({session.cycles} cycles in "
          f"{session.elapsed:.1f} s)")
    folder = RUN_FOLDER
    tag = "int" if int_mode else f"{arguments.frac:04x}"
    plot_path = Path(arguments.plot) if arguments.plot else folder / f"lock_{params.corner}_{tag}.png"
    plot_lock(trace, plot_path, f"model lock transient, {name}, corner {params.corner} ({params.origin})")
    print(f"lock transient plot: {plot_path}")

    # Small-signal loop at the state reached
    tail = slice(-1024, None)
    state = loopgain.State(band=int(trace.band[-1]), vtune_v=float(np.mean(trace.vtune_v[tail])),
                           temp_c=params.temp_c, icp_trim=int(trace.icp_trim[-1]), ratio=trace.ratio)
    loop = loopgain.figures(params, state)
    print(f"vtune {state.vtune_v:.3f} V, G {int(trace.gain[-1])}, sampler trim {int(trace.offset[-1])}")
    print(f"bandwidth {loop['bandwidth_hz'] / 1e6:.2f} MHz, peaking {loop['peaking_db']:.2f} dB, "
          f"phase margin {loop['phase_margin_deg']:.1f} deg (small-signal, at this state)")
    if params.noise is None:
        print("jitter: the parameter set has no [noise] section")
    else:
        total, shares = spectra.jitter(params, state)
        parts = ", ".join(f"{key} {math.sqrt(value) * 1e12:.3f}" for key, value in shares.items())
        print(f"jitter 10 kHz to 50 MHz {total * 1e12:.3f} ps rms, an estimate from the noise spectra ({parts} ps)")

    # Spur from a run without random noise
    if int_mode or (arguments.frac & 0x7FFF) == 0:
        print("worst fractional spur: none at an integer ratio")
    else:
        run = bench.spur_run(params, arguments.frac, print)
        print(f"worst fractional spur {run['spur_dbc']:.1f} dBc, converter gain error "
              f"{run['gain_error_pct']:+.2f} % (run without random noise)")
    return 0


def command_tempsweep(arguments):
    params = load(arguments.params)
    low, high = params.temperature_ends()
    words = [arguments.frac] if arguments.frac is not None else list(bench.SWEEP_WORDS)
    print(f"temperature sweeps on {params.origin}, corner {params.corner}: {low:g} to {high:g} C and back, "
          f"{bench.SWEEP_S * 1e3:g} ms each, after a band search at the starting end")
    results = []
    for frac in words:
        for start_c, end_c in ((low, high), (high, low)):
            result = bench.sweep_run(params, frac, start_c, end_c, print, every=20000)
            loop = loopgain.figures(params, result["state"])
            print(f"  at {end_c:g} C: band {result['state'].band}, pump trim {result['state'].icp_trim}, "
                  f"bandwidth {loop['bandwidth_hz'] / 1e6:.2f} MHz, peaking {loop['peaking_db']:.2f} dB")
            results.append(result)
    held = all(result["locked"] for result in results)
    print(f"sweeps {'held lock' if held else 'lost lock'}, vtune "
          f"{min(r['vtune_min'] for r in results):.3f} to {max(r['vtune_max'] for r in results):.3f} V")
    return 0 if held else 1


def command_figures(arguments):
    result = bench.figures(load(arguments.params))
    for key, value in result.items():
        print(f"{key} = {value:.6g}")


def command_plots(arguments):
    params = load(arguments.params)
    folder = Path(arguments.out)
    frac = 0x9000
    session = Session(params, frac=frac)
    session.run(bench.LOCK_LIMIT_CYCLES, until_lock=True)
    session.run(3000)
    trace = session.trace()
    source = Path(params.origin).name
    plot_lock(trace, folder / f"lock_model_{params.corner}.png",
              f"model lock transient, FRAC 0x{frac:04X}, corner {params.corner} ({source})")
    state = loopgain.State(band=int(trace.band[-1]), vtune_v=float(np.mean(trace.vtune_v[-1024:])),
                           temp_c=params.temp_c, icp_trim=int(trace.icp_trim[-1]), ratio=trace.ratio)
    if params.noise is None:
        print("no [noise] section, so no phase noise plot")
    else:
        plot_phase_noise(params, state, folder / f"phase_noise_{params.corner}.png",
                         f"model estimate of output phase noise, FRAC 0x{frac:04X}, corner {params.corner} ({source})")

    # Tuning curves of the fit
    view = params.oscillator_view
    name = f"tuning_{view}.png" if params.corner == "tt" else f"tuning_{view}_{params.corner}.png"
    plot_tuning(params, folder / name,
                f"fitted tuning curves of the {view} oscillator, corner {params.corner} ({params.origin}), "
                f"bands {params.bands[0]} to {params.bands[-1]}")

    # Spur spectra at 1.201 GHz and near integer, as the model bench runs them
    print("fractional tones at 0x8148 and 0x8042 (time-domain model, without random noise)")
    preset = ctrl.Logic().dtc_gain_reset
    high_gain = round(1.1 * bench.ideal_gain(params, bench.NEAR_INTEGER_WORD, params.temp_c, preset))
    runs = {
        "0x8148 (1.2010 GHz), G from reset": bench.spur_run(params, 0x8148, print),
        f"0x{bench.NEAR_INTEGER_WORD:04X} (1.2002 GHz), G from {high_gain} (10 % high)": bench.spur_run(
            params, bench.NEAR_INTEGER_WORD, print, chunks=bench.NEAR_INTEGER_CHUNKS, gain_preset=high_gain),
    }
    plot_spurs(runs, folder / f"spur_{params.corner}.png",
               f"model fractional tones at clk_out after LMS, corner {params.corner} ({params.origin}), no random noise")
    print(f"plots written to {folder}")


def command_corners(arguments):
    temps = np.linspace(-40, 125, 12)
    ratios = np.linspace(11.7, 12.3, 13)
    spreads = {}
    for name in arguments.params:
        params = load(name)
        print(f"small-signal loop of {params.origin} at {len(temps)} temperatures and {len(ratios)} ratios")
        rows = bandwidth_spread(params, temps, ratios)
        for temp_c, (least, most, peak, count) in zip(temps, rows):
            print(f"  {temp_c:6.1f} C: {least:.2f} to {most:.2f} MHz, peaking up to {peak:.2f} dB ({count:.0f} states)")
        spreads[params.origin] = (params.corner, rows)
    out = Path(arguments.out)
    plot_bandwidth(spreads, temps, out,
                   "model closed-loop bandwidth and peaking over temperature, 1.17 to 1.23 GHz")

    # Keep the figures beside the plot for the datasheet
    with open(out.with_suffix(".csv"), "w") as stream:
        stream.write("params,temp_c,bw_min_mhz,bw_max_mhz,peaking_max_db,states\n")
        for origin, (_, rows) in spreads.items():
            for temp_c, (least, most, peak, count) in zip(temps, rows):
                stream.write(f"{origin},{temp_c:g},{least:.4f},{most:.4f},{peak:.4f},{count:.0f}\n")
    print(f"plot and table written to {out} and {out.with_suffix('.csv')}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model", description="meitune time-domain model")
    commands = parser.add_subparsers(dest="command", required=True)
    default = str(ROOT / "model" / "params" / "tt.toml")

    loop = commands.add_parser("loop", help="small-signal loop at every temperature and word")
    loop.add_argument("params", nargs="?", default=default)
    loop.set_defaults(function=command_loop)

    run = commands.add_parser("run", help="cold start, lock transient plot, jitter, spur and bandwidth")
    run.add_argument("--params", default=default)
    run.add_argument("--frac", type=word, default=0x8000)
    run.add_argument("--mode", choices=["frac", "int"], default="frac")
    run.add_argument("--cycles", type=int, default=10000, help="cycles after lock")
    run.add_argument("--seed", type=int, default=1)
    run.add_argument("--plot")
    run.set_defaults(function=command_run)

    sweep = commands.add_parser("tempsweep", help="temperature sweeps both ways after a search at each end")
    sweep.add_argument("--params", default=default)
    sweep.add_argument("--frac", type=word)
    sweep.set_defaults(function=command_tempsweep)

    figures = commands.add_parser("figures", help="every figure of the model bench")
    figures.add_argument("--params", default=default)
    figures.set_defaults(function=command_figures)

    plots = commands.add_parser("plots", help="lock transient, phase noise, tuning and spur plots for the documents")
    plots.add_argument("--params", default=default)
    plots.add_argument("--out", default=str(ROOT / "doc" / "plots"))
    plots.set_defaults(function=command_plots)

    corners = commands.add_parser("corners", help="bandwidth and peaking over temperature, one curve a parameter file")
    corners.add_argument("params", nargs="+")
    corners.add_argument("--out", default=str(ROOT / "doc" / "plots" / "bandwidth_corners.png"))
    corners.set_defaults(function=command_corners)

    arguments = parser.parse_args(argv)
    try:
        return arguments.function(arguments) or 0
    except (ParamsError, bench.BenchError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
