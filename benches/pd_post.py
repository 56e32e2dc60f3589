"""Phase detector figures from the pd bench: decisions against the time error at the pins.

A bang-bang loop absorbs a static detector offset as a phase offset, so the offset is a figure
and no failure. What fails is a decision out of order about that offset: one whose sign
disagrees with the error less the offset by more than RESOLUTION, the sweep's step near the
flip. The post prints its figures and then exits non-zero when there is any.
"""

import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, crossings, read_wrdata, time_errors  # noqa: E402

NAMES = ["ref", "div", "early", "seen", "qp", "qn"]
RESOLUTION = 1e-12      # the sweep's step near the flip (1 ps)


def midlevel(value):
    """Half way between a logic waveform's rails."""
    value = np.asarray(value, float)
    low, high = np.min(value), np.max(value)
    if high - low < 0.5:
        raise MeasureError(f"a logic waveform spans only {high - low:.3g} V")
    return (low + high) / 2


def decisions(time, ref, div, seen):
    """Time error and decision for every reference edge but the last.

    The error is the nearest divider rising edge less the reference rising edge (positive:
    the divider is late). The decision is what the reference-clocked flop holds half a period
    after the next reference edge, which is where the logic reads it.
    """
    level = midlevel(ref)
    edges = crossings(time, ref, level)
    divider = crossings(time, div, midlevel(div))
    if edges.size < 3:
        raise MeasureError(f"{edges.size} reference edges, need 3 or more")
    period = float(np.median(np.diff(edges)))
    reads = edges[1:] + period / 2
    if reads[-1] > time[-1]:
        raise MeasureError("the run ends before the last decision is read")
    errors = time_errors(edges[:-1], divider)
    early = np.interp(reads, time, seen) > level
    return errors, early


def wrong(errors, early, offset, floor=RESOLUTION):
    """Decisions against the sign of the error less offset, where that exceeds floor."""
    relative = np.asarray(errors, float) - offset
    right = np.asarray(early, bool) == (relative < 0)
    return int(np.count_nonzero(~right & (np.abs(relative) > floor)))


def threshold(errors, early):
    """Error at which the decision flips, and the width of the band that the sweep leaves open.

    The band runs from the latest error still called early to the earliest called late; when
    those overlap (hysteresis), its width is the overlap.
    """
    errors, early = np.asarray(errors), np.asarray(early, bool)
    if not early.any() or early.all():
        raise MeasureError("the sweep needs decisions of both signs")
    last_early, first_late = np.max(errors[early]), np.min(errors[~early])
    return (last_early + first_late) / 2, abs(first_late - last_early)


def resolved(errors, early):
    """Smallest and largest |error| of the widest run of right decisions, in order of |error|."""
    errors = np.asarray(errors)
    order = np.argsort(np.abs(errors), kind="stable")
    size = np.abs(errors[order])
    right = (np.asarray(early) == (errors < 0))[order]
    best, start = None, None
    for index in range(size.size + 1):
        if index < size.size and right[index]:
            start = index if start is None else start
            continue
        if start is not None and (best is None or index - start > best[1] - best[0]):
            best = (start, index)
        start = None
    if best is None:
        raise MeasureError("no decision is right")
    return size[best[0]], size[best[1] - 1]


def margin(time, ref, early):
    """Least time between a change of early and a reference rising edge."""
    edges = crossings(time, ref, midlevel(ref))
    level = midlevel(early)
    changes = np.concatenate([crossings(time, early, level), crossings(time, early, level, rising=False)])
    if changes.size == 0:
        raise MeasureError("early never changes")
    return float(np.min(np.abs(changes[:, None] - edges[None, :])))


def regeneration(time, ref, differential, low=0.02, high=0.06, window=1e-9):
    """Latch regeneration time constant and the worst time to resolve.

    The cycle whose latch output came nearest to zero after a reference edge gives the time
    constant, from the climb of |qp - qn| from low to high after that point. The time to
    resolve is, over every cycle, the last moment after the reference edge that |qp - qn| is
    below 80% of its value a window later.
    """
    edges = crossings(time, ref, midlevel(ref))[:-1]
    magnitude = np.abs(np.asarray(differential, float))
    nearest, worst = None, 0.0
    for edge in edges:
        inside = (time >= edge) & (time <= edge + window)
        if np.count_nonzero(inside) < 3:
            raise MeasureError("too few points after a reference edge")
        t, v = time[inside], magnitude[inside]
        settled = np.interp(edge + window, time, magnitude)
        below = np.nonzero(v < 0.8 * settled)[0]
        if below.size:
            worst = max(worst, t[below[-1]] - edge)
        if nearest is None or np.min(v) < nearest[0]:
            nearest = (np.min(v), t, v)
    closest, t, v = nearest
    if closest >= low:
        raise MeasureError(f"no decision came within {low * 1e3:g} mV of metastable")
    after = np.argmin(v)
    t, v = t[after:], v[after:]
    rises = [crossings(t, v, level) for level in (low, high)]
    if rises[0].size == 0 or rises[1].size == 0:
        raise MeasureError("the latch output did not regenerate")
    return (rises[1][0] - rises[0][0]) / math.log(high / low), worst, closest


def main(argv):
    path = argv[1] if len(argv) > 1 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "pd.txt")
    try:
        columns = read_wrdata(path, NAMES)
        time = columns["time"]
        errors, early = decisions(time, columns["ref"], columns["div"], columns["seen"])
        offset, band = threshold(errors, early)
        smallest, largest = resolved(errors, early)
        tau, resolve, closest = regeneration(time, columns["ref"], columns["qp"] - columns["qn"])
        figures = {
            "decisions": errors.size,
            "wrong": wrong(errors, early, offset),
            "smallest_error_ps": np.min(np.abs(errors)) * 1e12,
            "offset_ps": offset * 1e12,
            "band_ps": band * 1e12,
            "resolved_min_ps": smallest * 1e12,
            "resolved_max_ns": largest * 1e9,
            "tau_ps": tau * 1e12,
            "resolve_ps": resolve * 1e12,
            "closest_mv": closest * 1e3,
            "margin_ns": margin(time, columns["ref"], columns["early"]) * 1e9,
        }
    except MeasureError as error:
        print(f"pd_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if figures["wrong"]:
        print(f"pd_post: {figures['wrong']} decisions out of order by more than "
              f"{RESOLUTION * 1e12:g} ps about the offset", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
