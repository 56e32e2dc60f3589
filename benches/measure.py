"""Edge times, frequencies and loop figures from waveforms that ngspice wrote with wrdata."""

import math

import numpy as np


class MeasureError(ValueError):
    """The waveform can't give the figure asked for."""


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file as {name: array}, with 'time' first.

    wrdata writes a time column before every vector, so a file of n vectors has 2n columns.
    """
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * len(names):
        raise MeasureError(f"{path}: {table.shape[1]} columns and {table.shape[0]} rows, expected {2 * len(names)} columns for {names}")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    columns = {"time": table[:, 0]}
    for index, name in enumerate(names):
        columns[name] = table[:, 2 * index + 1]
    if np.any(np.diff(columns["time"]) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return columns


def crossings(time, value, level, rising=True):
    """Times at which value crosses level in one direction, by linear interpolation."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value need the same length, at least 2")
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def differential_edges(time, plus, minus, rising=True):
    """Zero crossings of plus - minus: rising where plus goes above minus."""
    return crossings(time, np.asarray(plus) - np.asarray(minus), 0.0, rising)


def duty_cycle(time, value, start, stop, cycles):
    """Share of its whole cycles from start to stop that value spends above zero, in percent, and
    the rising zero crossings that bound those cycles.

    The cycles run from the first rising crossing after start to the last before stop, crossings
    interpolated; there must be at least cycles of them, each within a quarter of their median
    length, so a glitch through zero or a missed edge fails.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.size < 2 or not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g}..{stop:g} lies outside the waveform")
    rises = crossings(time, value, 0.0)
    rises = rises[(rises > start) & (rises < stop)]
    if rises.size < cycles + 1:
        raise MeasureError(f"{max(rises.size - 1, 0)} whole cycles from {start:g} to {stop:g} s, need {cycles}")
    periods = np.diff(rises)
    if np.any(np.abs(periods / np.median(periods) - 1) > 0.25):
        raise MeasureError(f"cycles from {periods.min():g} to {periods.max():g} s long: a glitch or a missed edge")
    falls = crossings(time, value, 0.0, rising=False)
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    if falls.size != rises.size - 1:
        raise MeasureError(f"{falls.size} falling crossings in {rises.size - 1} cycles")
    return float(100 * np.sum(falls - rises[:-1]) / (rises[-1] - rises[0])), rises


def frequency(edges, skip=0):
    """Mean frequency of a train of same-direction edges, after dropping the first skip edges."""
    edges = np.asarray(edges, float)[skip:]
    if edges.size < 3:
        raise MeasureError(f"{edges.size} edges are too few for a frequency")
    return (edges.size - 1) / (edges[-1] - edges[0])


def overlap_pct(bands):
    """Least overlap of adjacent bands as a share of the smaller span, in percent.

    bands is a list of (fmin, fmax) in band-code order. A band whose fmax is below the next
    band's fmin gives a negative overlap; a band that does not rise above the last one is an error.
    """
    if len(bands) < 2:
        raise MeasureError("overlap needs two bands or more")
    worst = math.inf
    for (low0, high0), (low1, high1) in zip(bands, bands[1:]):
        if not (high0 > low0 and high1 > low1):
            raise MeasureError(f"a band's fmax is not above its fmin: {(low0, high0)}, {(low1, high1)}")
        if low1 <= low0:
            raise MeasureError(f"band starting at {low1:g} does not lie above the one starting at {low0:g}")
        shared = high0 - low1
        worst = min(worst, 100.0 * shared / min(high0 - low0, high1 - low1))
    return worst


def time_errors(reference, divider):
    """For each reference edge, the divider edge nearest to it minus the reference edge."""
    reference, divider = np.asarray(reference, float), np.asarray(divider, float)
    if reference.size == 0 or divider.size == 0:
        raise MeasureError("no edges to compare")
    index = np.clip(np.searchsorted(divider, reference), 1, divider.size - 1) if divider.size > 1 else np.zeros(reference.size, int)
    if divider.size > 1:
        before, after = divider[index - 1], divider[index]
        nearest = np.where(np.abs(reference - before) <= np.abs(after - reference), before, after)
    else:
        nearest = divider[index]
    return nearest - reference


def lock_error(reference, divider, cycles=16):
    """Largest |divider - reference| time error over the last cycles reference edges.

    Every one of those reference edges needs a divider edge within half a reference period,
    and there must be exactly one divider edge for each, else the loop is not locked and the
    figure can't be given.
    """
    reference = np.asarray(reference, float)
    if reference.size < cycles + 1:
        raise MeasureError(f"{reference.size} reference edges, need {cycles + 1}")
    last = reference[-cycles:]
    period = np.median(np.diff(reference))
    errors = time_errors(last, divider)
    if np.any(np.abs(errors) > period / 2):
        raise MeasureError("a reference edge has no divider edge within half a period")
    divider = np.asarray(divider, float)
    inside = np.count_nonzero((divider > last[0] - period / 2) & (divider < last[-1] + period / 2))
    if inside != cycles:
        raise MeasureError(f"{inside} divider edges against {cycles} reference edges: the frequencies differ")
    return float(np.max(np.abs(errors)))


def start_error(errors, low, high):
    """The first reference-to-divider error of a run, which must lie from low to high in size."""
    errors = np.asarray(errors, float)
    if errors.size == 0 or not np.isfinite(errors[0]):
        raise MeasureError("no first reference-to-divider error")
    if not low <= abs(errors[0]) <= high:
        raise MeasureError(f"the run started {errors[0] * 1e12:.1f} ps from the reference, outside "
                           f"{low * 1e12:g} to {high * 1e12:g} ps")
    return float(errors[0])


def start_offset(errors, intended, tolerance):
    """The first reference-to-divider error of a run, which must lie within tolerance of intended."""
    errors = np.asarray(errors, float)
    if errors.size == 0 or not np.isfinite(errors[0]):
        raise MeasureError("no first reference-to-divider error")
    if not abs(errors[0] - intended) <= tolerance:
        raise MeasureError(f"the run started {errors[0] * 1e12:.1f} ps from the reference, more than "
                           f"{tolerance * 1e12:g} ps from the intended {intended * 1e12:g} ps")
    return float(errors[0])


def phase_at(edges, times):
    """Cycles of an edge train at given times: j at edge j, linear in between."""
    edges, times = np.asarray(edges, float), np.asarray(times, float)
    if edges.size < 2 or np.any(times < edges[0]) or np.any(times > edges[-1]):
        raise MeasureError("the times must lie within the edge train")
    return np.interp(times, edges, np.arange(edges.size, dtype=float))


def ratio_errors(fast, slow, ratio, tolerance=0.125):
    """Slow cycles after which the accumulated count of fast cycles strays from ratio times their number.

    The count is fractional, the fast train's phase at each slow edge less its phase at the
    first, so a cycle is wrong when it ends more than tolerance fast cycles (half a tap, by
    default) from where the ratio puts it, whether it lost a whole cycle or landed a tap late.
    """
    slow = np.asarray(slow, float)
    if slow.size < 2:
        raise MeasureError("need two slow edges for one interval")
    total = phase_at(fast, slow) - phase_at(fast, slow[:1])[0]
    error = total[1:] - ratio * np.arange(1, slow.size)
    return int(np.count_nonzero(np.abs(error) > tolerance))


def average(time, value, start, stop):
    """Time average of a sampled waveform over [start, stop], trapezoidal."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"window {start:g}..{stop:g} lies outside {time[0]:g}..{time[-1]:g}")
    inside = (time > start) & (time < stop)
    t = np.concatenate([[start], time[inside], [stop]])
    v = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(stop, time, value)]])
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))
