"""Loop measurements on ngspice waveforms"""

from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform or table that can't give the figure asked for."""


def read_columns(path, names):
    """Read a wrdata table written with wr_singlescale: time, then one column a vector."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != len(names) + 1:
        raise MeasureError(f"{path}: expected time and {len(names)} columns, found {table.shape[1]} columns in {table.shape[0]} rows")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not a number")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return table[:, 0], {name: table[:, index + 1] for index, name in enumerate(names)}


def read_raw(path):
    """Every vector of an ngspice ASCII raw file of one real plot, by its name as the file gives it."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: {error}") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        names = [line.split()[1] for line in lines[first:first + count]]
        start = lines.index("Values:") + 1
        words = " ".join(lines[start:]).split()
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: not an ASCII raw file") from None
    if "Flags: real" not in lines or len(words) != points * (count + 1):
        raise MeasureError(f"{path}: expected {points} points of {count} real vectors")
    try:
        table = np.array(words, float).reshape(points, count + 1)[:, 1:]
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not a number")
    return {name: table[:, index] for index, name in enumerate(names)}


def crossings(time, value, level, rising=True):
    """Times where value crosses level, linearly interpolated between points."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("a waveform needs equal time and value vectors of two points or more")
    above = value >= level
    edges = np.flatnonzero(~above[:-1] & above[1:]) if rising else np.flatnonzero(above[:-1] & ~above[1:])
    start, stop = value[edges], value[edges + 1]
    return time[edges] + (level - start) / (stop - start) * (time[edges + 1] - time[edges])


def phase_errors(reference, feedback):
    """Feedback edge time less that of its reference edge, one a reference cycle.

    Each reference edge is paired with the feedback edge nearest to it. A reference
    cycle with no feedback edge, or with two, is a slip and gives NaN."""
    reference, feedback = np.asarray(reference, float), np.asarray(feedback, float)
    if reference.size < 2:
        raise MeasureError("fewer than two reference edges")
    period = float(np.median(np.diff(reference)))
    errors = np.full(reference.size, np.nan)
    for index, edge in enumerate(reference):
        near = feedback[np.abs(feedback - edge) < period / 2]
        if near.size == 1:
            errors[index] = near[0] - edge
    return errors


def first_lock(inside, cycles=64):
    """Index of the cycle that completes the first run of `cycles` cycles inside, or None."""
    run = 0
    for index, flag in enumerate(inside):
        run = run + 1 if flag else 0
        if run == cycles:
            return index
    return None


def mean_power(time, current, volts, start, stop):
    """Mean supply power from start to stop, with current drawn from the supply taken as positive."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    keep = (time >= start) & (time <= stop)
    grid = np.concatenate(([start], time[keep], [stop]))
    samples = np.interp(grid, time, current)
    energy = np.sum(np.diff(grid) * (samples[:-1] + samples[1:]) / 2) * volts
    return energy / (stop - start)


def settled_cycle(errors, band, hold):
    """First cycle after which every error stays within band for at least hold cycles to the end."""
    errors = np.asarray(errors, float)
    outside = np.flatnonzero(~(np.abs(errors) <= band))
    first = 0 if outside.size == 0 else int(outside[-1]) + 1
    if errors.size - first < hold:
        return None
    return first
