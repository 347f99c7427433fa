"""Model bench figures"""

import math
import time

import numpy as np

from . import logic as ctrl
from . import loopgain, spectra
from .loop import Session
from .params import REFERENCE_HZ, load, ratio_of, trim_from_sense

JITTER_WORDS = (0x5A3D, 0x7000, 0x9000, 0xA5C3)
SPUR_WORDS = JITTER_WORDS + (0x8148,)
NEAR_INTEGER_WORD = 0x8042
SWEEP_WORDS = (0x5A3D, 0xA5C3)
SWEEP_S = 1e-3
LOCK_LIMIT_CYCLES = 20000
SETTLE_CHUNK = 4096
SETTLE_CHUNKS = (3, 24)
NEAR_INTEGER_CHUNKS = (8, 48)
SETTLED_CHANGE = 5e-4
HOLD_CYCLES = 2048
BAND_STEPS = 41


class BenchError(RuntimeError):
    """A model run that cannot give its figure."""


def ideal_gain(params, frac, temp_c, gain):
    """G that cancels the residue at this word: a line is fitted to the converter's delay against residue
    over the codes that G gives, and G is scaled by the output period over that line's full-residue delay."""
    period = spectra.residue_period(frac)
    residues = (np.arange(period, dtype=np.int64) * (frac & 0x7FFF)) % 2 ** 15
    codes = np.minimum(255, (residues * int(round(gain))) >> 20)
    delays = np.array(params.dtc_table(temp_c))[codes]
    if np.ptp(residues) == 0:
        raise BenchError(f"0x{frac:04X} uses one residue, so it has no converter gain")
    slope = np.polyfit(residues / 2 ** 15, delays, 1)[0]
    return gain / (ratio_of(frac) * REFERENCE_HZ) / slope


def cold_start(params, frac, progress, int_mode=False, temp_c=None, gain_preset=None, seed=1, noise=True):
    """Start from power-down and run to lock; a run that does not lock is an error."""
    session = Session(params, frac=frac, int_mode=int_mode, temp_c=temp_c, gain_preset=gain_preset, seed=seed,
                      noise=noise)
    session.run(LOCK_LIMIT_CYCLES, until_lock=True)
    name = "integer mode" if int_mode else f"0x{frac:04X}"
    if session.lock_s is None:
        raise BenchError(f"{name} at {session.analog.temp_c:g} C did not lock within {LOCK_LIMIT_CYCLES} cycles")
    lock_us = (session.lock_s - session.enable_s) * 1e6
    progress(f"{name} at {session.analog.temp_c:g} C: locked {lock_us:.2f} us after enable, "
             f"band {session.logic.b}, pump trim {session.logic.t}, G preset {session.logic.g_preset}")
    return session, lock_us


def settle_gain(session, chunks, progress):
    """Run LMS in chunks until the mean G of two chunks in a row moves less than SETTLED_CHANGE."""
    fewest, most = chunks
    means = []
    for count in range(most):
        start = session.cycles
        session.run(SETTLE_CHUNK)
        means.append(float(np.mean(session.records["gain"][start:])))
        if count + 1 >= fewest and len(means) >= 3:
            if all(abs(means[-i] / means[-i - 1] - 1) < SETTLED_CHANGE for i in (1, 2)):
                break
    progress(f"  G settled at {means[-1]:.1f} after {len(means) * SETTLE_CHUNK} cycles of LMS")
    return len(means) * SETTLE_CHUNK


def spur_run(params, frac, progress, chunks=SETTLE_CHUNKS, gain_preset=None, label=""):
    """Lock, let LMS settle, then take the worst fractional tone and the gain error over whole residue periods."""
    session, lock_us = cold_start(params, frac, progress, gain_preset=gain_preset, noise=False)
    settle_gain(session, chunks, progress)
    period = spectra.residue_period(frac)
    length = spectra.window_length(period)
    start = session.cycles
    session.run(length)
    trace = session.trace()
    if np.any(trace.state[start:] != ctrl.LOCKED):
        raise BenchError(f"0x{frac:04X} left lock while its spur was measured")
    phase = trace.output_phase_rad(start)
    spur, offset = spectra.worst_spur(phase, period)
    gain = float(np.mean(trace.gain[start:]))
    ideal = ideal_gain(params, frac, session.analog.temp_c, gain)
    error = (gain / ideal - 1) * 100
    progress(f"  0x{frac:04X}{label}: worst fractional spur {spur:.1f} dBc at {offset / 1e6:.3f} MHz, "
             f"G {gain:.1f} against {ideal:.1f} ({error:+.2f} %), {trace.rate_hz:.0f} cycles/s")
    state = loopgain.State(band=int(trace.band[-1]), vtune_v=float(np.mean(trace.vtune_v[start:])),
                           temp_c=session.analog.temp_c, icp_trim=int(trace.icp_trim[-1]), ratio=trace.ratio)
    return {"spur_dbc": spur, "gain_error_pct": error, "lock_us": lock_us, "state": state,
            "rate_hz": trace.rate_hz, "tones": spectra.tones(phase, period)}


def sweep_run(params, frac, start_c, end_c, progress, every=0):
    """Search and lock at one temperature end, then sweep to the other over SWEEP_S and hold."""
    session, lock_us = cold_start(params, frac, progress, temp_c=start_c)
    session.run(HOLD_CYCLES)
    begin = session.cycles
    t0 = session.analog.time
    ramp = lambda now: start_c + (end_c - start_c) * min(max((now - t0) / SWEEP_S, 0.0), 1.0)
    session.run(int(SWEEP_S * REFERENCE_HZ) + track_cycles(), temperature=ramp, progress=progress, every=every)
    trace = session.trace()
    vtune = trace.vtune_v[begin:]
    held = bool(np.all(trace.state[begin:] == ctrl.LOCKED)) and not trace.lost
    end_state = loopgain.State(band=int(trace.band[-1]), vtune_v=float(np.mean(trace.vtune_v[-256:])),
                               temp_c=float(trace.temp_c[-1]), icp_trim=int(trace.icp_trim[-1]), ratio=trace.ratio)
    progress(f"  0x{frac:04X} swept {start_c:g} to {end_c:g} C in {SWEEP_S * 1e3:g} ms: "
             f"{'held lock' if held else 'lost lock'}, vtune {vtune.min():.3f} to {vtune.max():.3f} V, "
             f"pump trim {int(trace.icp_trim[begin])} to {end_state.icp_trim}")
    return {"locked": held, "vtune_min": float(vtune.min()), "vtune_max": float(vtune.max()),
            "state": end_state, "lock_us": lock_us}


def track_cycles(codes=4):
    """Cycles for the pump-trim tracker to take a number of codes after the sweep ends."""
    return codes * (ctrl.TRACK_CYCLES + 3 * ctrl.SENSE_SETTLE_CYCLES)


def bandwidth_states(params):
    """Every state the bandwidth rows cover, from the parameters alone."""
    low, high = params.temperature_ends()
    temps = sorted({low, high, params.temp_c})
    ratios = list(np.linspace(11.7, 12.3, BAND_STEPS)) + [ratio_of(0x8000), ratio_of(0, True)]
    result = []
    for ratio in ratios:
        for temp_c in temps:
            trims = sorted(set(loopgain.settled_trims(params, temp_c)) | {trim_from_sense(params, temp_c)})
            result += loopgain.states(params, ratio, temp_c, trims=trims)
        for start_c, end_c in ((low, high), (high, low)):
            result += loopgain.states(params, ratio, start_c, end_c, trims=loopgain.settled_trims(params, end_c))
    return result


def bandwidth(params, states, progress):
    """Extremes of bandwidth, peaking and margin over the states, each printed with its state."""
    rows = []
    for state in states:
        rows.append((loopgain.figures(params, state), state))
    narrow = min(rows, key=lambda row: row[0]["bandwidth_hz"])
    wide = max(rows, key=lambda row: row[0]["bandwidth_hz"])
    peak = max(rows, key=lambda row: row[0]["peaking_db"])
    margin = min(rows, key=lambda row: row[0]["phase_margin_deg"])
    for label, (loop, state) in (("narrowest", narrow), ("widest", wide), ("most peaking", peak),
                                 ("least margin", margin)):
        progress(f"  {label}: {loop['bandwidth_hz'] / 1e6:.2f} MHz, {loop['peaking_db']:.2f} dB, "
                 f"{loop['phase_margin_deg']:.1f} deg at band {state.band}, {state.vtune_v:.3f} V, "
                 f"{state.temp_c:g} C, trim {state.icp_trim}, N {state.ratio:.4f}")
    return {"bw_min_mhz": narrow[0]["bandwidth_hz"] / 1e6, "bw_max_mhz": wide[0]["bandwidth_hz"] / 1e6,
            "peaking_max_db": peak[0]["peaking_db"], "phase_margin_min_deg": margin[0]["phase_margin_deg"]}


def attempt(progress, case, function, *args, **options):
    """Run one model case; a case that cannot give its figure is printed and returns None."""
    try:
        return function(*args, **options)
    except BenchError as error:
        progress(f"  {case}: {error}")
        return None


def figures(params, progress=print):
    """Every figure of the model bench, from one parameter set. A figure whose runs fail is left out."""
    params = load(params)
    started = time.perf_counter()
    progress(f"model bench on {params.origin} (corner {params.corner}), model figures")
    result = {}

    # Fractional spurs and gain after LMS, at the corner's temperature
    # Random noise is left out here, since its floor in a bin can read as a tone
    progress("fractional spurs and converter gain after LMS (time-domain model, without random noise)")
    runs = {frac: attempt(progress, f"0x{frac:04X}", spur_run, params, frac, progress) for frac in SPUR_WORDS}
    preset = ctrl.Logic().dtc_gain_reset
    high_gain = round(1.1 * ideal_gain(params, NEAR_INTEGER_WORD, params.temp_c, preset))
    runs[NEAR_INTEGER_WORD] = attempt(progress, f"0x{NEAR_INTEGER_WORD:04X}", spur_run, params, NEAR_INTEGER_WORD,
                                      progress, chunks=NEAR_INTEGER_CHUNKS, gain_preset=high_gain,
                                      label=f" from G {high_gain} (10 % high)")
    done = [run for run in runs.values() if run is not None]
    if len(done) == len(runs):
        result["frac_spur_dbc"] = max(run["spur_dbc"] for run in done)
        result["dtc_gain_error_pct"] = max(abs(run["gain_error_pct"]) for run in done)
    else:
        progress("frac_spur_dbc and dtc_gain_error_pct are not given, because a word did not lock")

    # Lock time with G preset from the register's reset value, in every mode and at both ends
    progress("lock time from enable (time-domain model, noise on from here)")
    locks = [runs[frac]["lock_us"] if runs[frac] else None for frac in SPUR_WORDS]
    for frac, int_mode in ((0x8000, False), (0, True)):
        start = attempt(progress, "integer mode" if int_mode else f"0x{frac:04X}", cold_start, params, frac,
                        progress, int_mode=int_mode)
        locks.append(start[1] if start else None)

    # Temperature sweeps both ways after a search at each end
    progress(f"temperature sweeps over {SWEEP_S * 1e3:g} ms each, faster than a die heats, so that the pump "
             f"trim tracker is tested harder than in use (time-domain model)")
    low, high = params.temperature_ends()
    sweeps = [attempt(progress, f"0x{frac:04X} from {start_c:g} C", sweep_run, params, frac, start_c, end_c,
                      progress)
              for frac in SWEEP_WORDS for start_c, end_c in ((low, high), (high, low))]
    swept = [sweep for sweep in sweeps if sweep is not None]
    locks += [sweep["lock_us"] if sweep else None for sweep in sweeps]
    if None in locks:
        progress("lock_time_us is not given, because a cold start did not lock")
    else:
        result["lock_time_us"] = max(locks)
        progress(f"longest lock from enable: {result['lock_time_us']:.2f} us over {len(locks)} cold starts")
    result["sweep_locked"] = 1 if swept and len(swept) == len(sweeps) and all(s["locked"] for s in swept) else 0
    if swept:
        result["sweep_vtune_min_v"] = min(sweep["vtune_min"] for sweep in swept)
        result["sweep_vtune_max_v"] = max(sweep["vtune_max"] for sweep in swept)

    # Bandwidth over every band, temperature end, mode and sweep end
    states = bandwidth_states(params)
    states += [run["state"] for run in done] + [sweep["state"] for sweep in swept]
    progress(f"closed-loop bandwidth over {len(states)} states (small-signal model at each state)")
    try:
        result.update(bandwidth(params, states, progress))
    except ValueError as error:
        progress(f"bw_min_mhz, bw_max_mhz and peaking_max_db are not given: {error}")

    # Jitter from the noise estimates at each jitter word, at the state its run locked in
    if params.noise is None:
        progress("jitter: the parameter set has no [noise] section, so jitter_ps is not given")
    else:
        progress("jitter 10 kHz to 50 MHz, an estimate: each source's spectrum through its transfer")
        worst = 0.0
        for frac in JITTER_WORDS:
            if runs[frac]:
                state = runs[frac]["state"]
            else:
                state = loopgain.states(params, ratio_of(frac), params.temp_c)[0]
                progress(f"  0x{frac:04X} did not lock, so its jitter is taken at the band the search predicts")
            total, shares = spectra.jitter(params, state)
            worst = max(worst, total)
            parts = ", ".join(f"{name} {math.sqrt(value) * 1e12:.3f}" for name, value in shares.items())
            progress(f"  0x{frac:04X}: {total * 1e12:.3f} ps rms ({parts} ps; the sampler acts only through LMS)")
        result["jitter_ps"] = worst * 1e12

    if done:
        result["model_rate_cycles_s"] = min(run["rate_hz"] for run in done)
    progress(f"model bench done in {time.perf_counter() - started:.0f} s")
    return result
