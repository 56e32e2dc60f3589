"""Delay-line detector figures from the dldet bench: each decision against the timing at the taps.

The deck writes one file a run, dldet_RUN, with the differential taps t0, t6 and t8 and the
outputs late and guard. A decision samples t0 at a clock edge: late at t8's rising edge, guard
at t6's. Its signed error is the clock edge less the t0 crossing nearest to it, negated when that
crossing falls, so a positive error always means that t0 was high at the clock edge and the right
decision is 1. For late near lock that is the span error: t8 against the next t0 rising edge.
The deck holds each error for 2.7 ns (two to four cycles), so that the CMOS outputs have
settled when they are read. A decision is judged at the last clock edge of each held step: one
whose error equals the edge's before it, within SAME and a tenth of its size (the first edge of
a step differs by the taps' memory of the last step), and differs from the next one's. It is
read where its slave latch holds: late a period after t8's edge, guard 0.8 of a period after
t6's.

Late is judged only where guard should read 0 (span between 2/3 and 4/3 of the period): the
servo reads late alone there, and beyond 4/3 the detector captures late after t0 has fallen.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import MeasureError, crossings, read_wrdata  # noqa: E402

NAMES = ["t0", "t6", "t8", "late", "guard", "vddl"]
RUNS = ["late672", "glow672", "ghigh672", "late1333", "glow1333", "ghigh1333"]
SETTLE = 3              # periods of t0 before the first decision judged
LATE_READ = 1.0         # late read this many periods after t8's edge
GUARD_READ = 0.8        # guard read this many periods after t6's edge
FLOOR = 1e-12           # every late decision beyond this error must be right
GUARD_FLOOR = 30e-12    # and every guard decision beyond this one, at t6: 40 ps of span, 6% of
                        # the 672 ps period; guard must read 0 at lock, where its flips at 2/3
                        # and 4/3 of the period lie 168 ps from t6's edge
MINIMUM = 4             # decisions a run must give
SAME = 0.2e-12          # errors within this, and a tenth of their size, are one held step:
MEMORY = 0.1            # the taps' memory of the last step is a fraction of the step


def sampled(time, data, clock, output, level, read, settle=SETTLE):
    """Signed error and decision for the last rising clock edge of each held step.

    Clock edges before settle periods of data, edges whose error differs from the edge's before
    them, and edges whose error the next edge shares, are left out. Returns (edges, errors,
    decisions, wanted): the clock edges, the signed errors, the output read `read` periods after
    each edge against level, and t0's state at each edge.
    """
    time = np.asarray(time, float)
    data = np.asarray(data, float)
    rises = crossings(time, data, 0.0)
    falls = crossings(time, data, 0.0, rising=False)
    if rises.size < settle + 2:
        raise MeasureError(f"{rises.size} rising edges of t0, need {settle + 2} or more")
    period = float(np.median(np.diff(rises)))
    edges = crossings(time, clock, 0.0)
    edges = edges[(edges > rises[0] + settle * period) & (edges + read * period <= time[-1])]
    if edges.size == 0:
        raise MeasureError("no clock edge to judge")
    marks = np.concatenate([rises, falls])
    signs = np.concatenate([np.ones(rises.size), -np.ones(falls.size)])
    nearest = np.argmin(np.abs(edges[:, None] - marks[None, :]), axis=1)
    errors = (edges - marks[nearest]) * signs[nearest]
    same = np.abs(np.diff(errors)) < SAME + MEMORY * np.abs(errors[1:])
    held = np.concatenate([[False], same]) & np.concatenate([~same, [True]])
    if not held.any():
        raise MeasureError("no step held for two clock edges")
    edges, errors = edges[held], errors[held]
    wanted = np.interp(edges, time, data) > 0
    decisions = np.interp(edges + read * period, time, np.asarray(output, float)) > level
    return edges, errors, decisions, wanted


def threshold(errors, decisions):
    """Error at which the decision flips from 0 to 1, and the band the steps leave open.

    The band runs from the largest error decided 0 to the smallest decided 1; where those
    overlap (a decision out of order) its width is the overlap, and an overlap wider than
    2 * FLOOR (decisions reversed, not a metastable step or two) fails.
    """
    errors, decisions = np.asarray(errors, float), np.asarray(decisions, bool)
    if not decisions.any() or decisions.all():
        raise MeasureError("the steps need decisions of both values")
    high_zero, low_one = np.max(errors[~decisions]), np.min(errors[decisions])
    if high_zero - low_one > 2 * FLOOR:
        raise MeasureError(f"decisions out of order from {low_one * 1e12:.3g} to {high_zero * 1e12:.3g} ps")
    return (high_zero + low_one) / 2, abs(low_one - high_zero)


def wrong(errors, decisions, floor=FLOOR):
    """Decisions against the sign of an error of at least floor."""
    errors = np.asarray(errors, float)
    bad = np.asarray(decisions, bool) != (errors > 0)
    return int(np.count_nonzero(bad & (np.abs(errors) >= floor)))


def run_decisions(columns):
    """Late decisions (only those where guard should read 0) and guard decisions of one run."""
    time = columns["time"]
    level = float(np.median(columns["vddl"])) / 2
    if level < 0.3:
        raise MeasureError(f"vddl is {2 * level:.3g} V")
    _, g_errors, g_decisions, _ = sampled(time, columns["t0"], columns["t6"], columns["guard"], level,
                                          GUARD_READ)
    l_edges, l_errors, l_decisions, _ = sampled(time, columns["t0"], columns["t8"], columns["late"], level,
                                                LATE_READ)
    # t6's edge comes a quarter span before t8's: the one before it by less than half a period
    rises = crossings(time, columns["t0"], 0.0)
    period = float(np.median(np.diff(rises)))
    t6 = crossings(time, columns["t6"], 0.0)
    keep = np.zeros(l_edges.size, bool)
    for index, edge in enumerate(l_edges):
        before = t6[(t6 < edge) & (t6 > edge - period / 2)]
        keep[index] = before.size == 1 and np.interp(before[0], time, columns["t0"]) < 0
    return (l_errors[keep], l_decisions[keep]), (g_errors, g_decisions)


def figures(runs):
    """Figures from {run: columns} for every name in RUNS."""
    missing = [name for name in RUNS if name not in runs]
    if missing:
        raise MeasureError(f"runs missing: {missing}")
    late, guard = {}, {}
    for name in RUNS:
        late[name], guard[name] = run_decisions(runs[name])
        if late[name][0].size + guard[name][0].size < MINIMUM:
            raise MeasureError(f"run {name} gives {late[name][0].size + guard[name][0].size} decisions")
    result = {}
    flip, band = threshold(*late["late672"])
    result["late_flip_ps"] = flip * 1e12
    result["late_band_ps"] = band * 1e12
    flip, _ = threshold(*late["late1333"])
    result["late_flip_1333_ps"] = flip * 1e12
    flip, _ = threshold(*guard["glow672"])
    result["guard_flip_low_ps"] = flip * 1e12
    flip, _ = threshold(*guard["ghigh672"])
    result["guard_flip_high_ps"] = flip * 1e12
    result["late_decisions"] = sum(late[name][0].size for name in RUNS)
    result["guard_decisions"] = sum(guard[name][0].size for name in RUNS)
    result["wrong_decisions"] = sum(wrong(*late[name]) for name in RUNS)
    result["guard_wrong_decisions"] = sum(wrong(*guard[name], GUARD_FLOOR) for name in RUNS)
    return result


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        runs = {name: read_wrdata(os.path.join(folder, f"dldet_{name}"), NAMES) for name in RUNS}
        values = figures(runs)
    except MeasureError as error:
        print(f"dldet_post: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
