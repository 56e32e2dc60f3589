#!/usr/bin/env python3
"""Delay-line bench: coverage of 600 to 1470 ps, coarse overlap, settling, fine LSB, power.

Signoff runs it at each corner. Two transients of the divider chain as in the loop (prescaler,
line, detector, phase mux, CML-to-CMOS), the taps carrying their loads in the loop:

1. a 64 LSB step, then each coarse range at fine 64 and 959 (its usable edges), upward, with the
   prescaler at 1.36 GHz, the slowest clock that a span of the range serves (1470 ps). A code
   that can't carry it serves no span of the range, which is allowed at the top of the codes
   alone (see beyond()). This run gives the settle times after the coarse steps and after the
   64 LSB step, and the power;
2. each range edge again with the prescaler at the clock that its span in run 1 serves (an
   edge over 1470 ps in run 1 serves a slower clock still, and keeps its read). A span moves
   a little with its clock; the two reads give the span where the line meets its own period
   (a fixed point, by linear interpolation in the period).

The overlap of neighbouring ranges is taken between their rails, extrapolated 64 LSB past the
edges along each range's own slope. A span is read per prescaler period, traced from each t8
edge back through the taps to its t0 edge. A window whose spans still move by more than
TOLERANCE in its read part, a window where the line carries no edge to t8, and a failed deck end
the bench with an error naming the cause.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import decks  # noqa: E402
import measure  # noqa: E402

LOW, HIGH = 600e-12, 1470e-12       # spans to cover
MARGIN = 64                         # fine LSB kept from either rail
FINE_TOP = 1023
EDGES = (MARGIN, FINE_TOP - MARGIN)
SLOWEST = 2 / HIGH                  # DCO clock served by the longest span
FASTEST = 2 / LOW
# Time allowed after each kind of change before a window is read; run 1 measures the true
# settle times and a window that is still moving ends the bench.
SETTLE = {"coarse": 13e-9, "wide": 10e-9, "step": 8e-9, "clock": 3e-9}
PERIODS = 3                         # prescaler periods read in a window
TOLERANCE = 2e-12                   # a span within 2 ps of its window's final value is settled
EDGE = 30e-12
DEAD = 0.1                          # V: a tap that swings less than this carries no edge


def uncovered(ranges, low=LOW, high=HIGH):
    """Length of [low, high] that no (bottom, top) range reaches."""
    if high <= low:
        raise decks.BenchError("the span to cover is empty")
    pieces = []
    for bottom, top in ranges:
        if not (np.isfinite(bottom) and np.isfinite(top)):
            raise decks.BenchError(f"a range edge is not finite: {bottom}, {top}")
        bottom, top = max(bottom, low), min(top, high)
        if top > bottom:
            pieces.append((bottom, top))
    reached, end = 0.0, low
    for bottom, top in sorted(pieces):
        if top > end:
            reached += top - max(bottom, end)
            end = top
    return (high - low) - reached


def fixed_point(first, second):
    """Span where the line meets its own period, from two (period, span) reads of one code.

    The span is taken as linear in the period between (or beyond) the two reads.
    """
    (p0, s0), (p1, s1) = first, second
    if not all(np.isfinite(x) for x in (p0, s0, p1, s1)):
        raise decks.BenchError(f"a read for the fixed point is not finite: {first}, {second}")
    if p0 == p1:
        return s1
    slope = (s1 - s0) / (p1 - p0)
    if slope >= 1:
        raise decks.BenchError("the span grows faster than the period it serves")
    return (s0 - slope * p0) / (1 - slope)


def served(span):
    """The served span nearest to span inside [LOW, HIGH]: a range edge outside is read at the end."""
    return min(max(span, LOW), HIGH)


def overlap_pct(row_low, row_high):
    """Overlap of a coarse range with the next, as a share of the lower range's fine span.

    row_low holds the lower range's spans at fine 0 and at the top code, row_high the next
    range's span at fine 0 first.
    """
    if not np.all(np.isfinite(list(row_low) + list(row_high))):
        raise decks.BenchError(f"ranges {row_low}, {row_high} hold a span that is not finite")
    width = row_low[1] - row_low[0]
    if not (width > 0 and row_high[0] > row_low[0]):
        raise decks.BenchError(f"ranges {row_low}, {row_high} are not in order")
    return 100 * (row_low[1] - row_high[0]) / width


def kind(last, point):
    """The change into point from last: the settle time that a window needs after it."""
    if last is None:
        return "start"
    if point[0] != last[0]:
        return "coarse"
    if abs(point[1] - last[1]) > MARGIN:
        return "wide"
    if point[1] != last[1]:
        return "step"
    return "clock"


def order():
    """(coarse, fine) of run 1: a 64 LSB step up from fine 0 at coarse 0, then the range edges
    upward: each coarse step goes from the top edge of a range to the bottom edge of the next,
    as the servo wraps, and each wide step goes up a range."""
    return [(0, EDGES[0] - MARGIN)] + [(coarse, fine) for coarse in range(4) for fine in EDGES]


def rails(bottom, top):
    """Spans at fine 0 and FINE_TOP of a range, from its spans at the edges EDGES."""
    slope = (top - bottom) / (EDGES[1] - EDGES[0])
    return bottom - slope * EDGES[0], top + slope * (FINE_TOP - EDGES[1])


def schedule(points, start=decks.STARTED):
    """Windows (change, read_from, end, kind) of points (coarse, fine, clock), one after another.

    The first window starts at time zero and is read from start; every later one is read its
    kind's settle time after its change and holds PERIODS prescaler periods after that.
    """
    windows, last, begin = [], None, 0.0
    for point in points:
        change = kind(last, point)
        read_from = start if last is None else begin + SETTLE[change]
        end = read_from + PERIODS * 2 / point[2]
        windows.append((begin, read_from, end, change))
        begin, last = end, point
    return windows


def traced(taps):
    """(time, span) of each t8 edge, the span traced back tap by tap to its t0 edge.

    A stage's delay is well under half a prescaler period, so each tap's edge pairs with the
    latest edge of the tap before it. An edge with no edge before it on some tap is left out.
    """
    if len(taps) != 9:
        raise decks.BenchError(f"{len(taps)} taps where the line has 9")
    times, spans = [], []
    for end in taps[-1]:
        time = end
        for tap in taps[-2::-1]:
            before = tap[tap < time]
            if before.size == 0:
                break
            time = before[-1]
        else:
            times.append(end)
            spans.append(end - time)
    return np.array(times), np.array(spans)


def window_read(times, spans, window, tolerance=TOLERANCE):
    """Span and settle time in one window from the traced spans.

    The span is the mean over the t8 edges of the read part. The settle time runs from the
    change to the first t8 edge after the last whose span is more than tolerance from that mean;
    a window whose read part itself holds such an edge raises, as does one with under two edges.
    """
    change, read_from, end, _ = window
    read = (times >= read_from) & (times < end)
    if np.count_nonzero(read) < 2:
        raise decks.BenchError(f"{np.count_nonzero(read)} t8 edges in the window read from {read_from:g} s")
    final = float(np.mean(spans[read]))
    after = (times > change) & (times < end)
    off = after & (np.abs(spans - final) > tolerance)
    if np.any(off & read):
        worst = float(np.max(np.abs(spans[read] - final)))
        raise decks.BenchError(f"the span still moves by {worst * 1e12:.2f} ps in the window read from "
                               f"{read_from:g} s: its settle time is too short")
    if np.any(off):
        settled = times[after & (times > times[off][-1])][0]
    else:
        settled = times[after][0]
    return final, float(settled - change)


def dead_tap(columns, low, high):
    """The first tap that swings less than DEAD between low and high, and its swing; or None."""
    inside = (columns["time"] >= low) & (columns["time"] <= high)
    if np.count_nonzero(inside) < 2:
        return None
    for k in range(9):
        swing = float(np.ptp(columns[f"t{k}"][inside]))
        if swing < DEAD:
            return k, swing
    return None


def clock_sources(windows):
    """PWL text of the two clock sides under vcc, each window (start, end, frequency) at its own frequency."""
    sides = {True: ["0 0"], False: ["0 0"]}
    state, edge = False, decks.RAMP
    for _, end, frequency in windows:
        while edge < end:
            for plus in (True, False):
                low, high = ("-0.3", "0") if plus else ("0", "-0.3")
                before, after = (high, low) if state else (low, high)
                sides[plus] += [f"{edge - EDGE / 2:.6e} {before}", f"{edge + EDGE / 2:.6e} {after}"]
            state = not state
            edge += 0.5 / frequency
    return [f"pwl({' '.join(sides[plus])})" for plus in (True, False)]


def read(env, name, points):
    """(span, settle time, cause) at each (coarse, fine, clock), a window each, in one transient.

    A window where some tap stops swinging gives nan and names the tap as its cause, as does
    one whose spans are all over HIGH but won't settle; any other window that can't be read
    raises. Also returns the windows, the line's power averaged over the first window's read part, and
    the CPU seconds.
    """
    windows = schedule(points)
    # code steps kept off the clock edges: a step on an edge stopped ngspice
    changes = [0.0] + [begin + 13e-12 for begin, *_ in windows[1:]]
    inputs = {"pd": 0, "hold": 1, "tsel0": 0, "tsel1": 0, "tsel2": 0}
    for index, port in ((0, "dlc"), (1, "dlf")):
        for bit in range(decks.WIDTHS[port]):
            inputs[f"{port}{bit}"] = decks.pwl(changes, [(point[index] >> bit) & 1 for point in points])
    plus, minus = clock_sources([(begin, end, point[2]) for (begin, _, end, _), point in zip(windows, points)])
    chain = [line.replace("xdline vcc vddl 0 pd ibdl", "xdline vccdl vddlin 0 pd ibdlin")
             for line in decks.divider_chain(counter=False)]
    if not any(line.startswith("xdline vccdl") for line in chain):
        raise decks.BenchError("the divider chain has no line instance to meter")
    lines = decks.preamble(env, "delay-line spans at their own clocks") + decks.drivers(inputs) + \
        decks.cml_clock(plus, minus) + decks.bias_block(("ibdco", "ibbuf", "ibpd")) + chain + \
        ["vsup vcc vccdl 0", "vsl vddl vddlin 0", "vsib ibdl ibdlin 0"]
    stop = windows[-1][2]
    taps = " ".join(f"v(t{k}p)-v(t{k}n)" for k in range(9))
    _, seconds = decks.run(env, name, lines, [
        f"tran 5p {stop:.6e} 0 5p", f"wrdata {name}.txt {taps}",
        f"wrdata {name}_supply.txt i(vsup) i(vsl) i(vsib) v(vcc) v(vddl)"])
    columns = measure.read_wrdata(env["folder"] / f"{name}.txt", [f"t{k}" for k in range(9)])
    if columns["time"][-1] < stop * 0.999:
        raise decks.BenchError(f"{name} ended at {columns['time'][-1]:g} s of {stop:g} s")
    times, spans = traced([measure.crossings(columns["time"], columns[f"t{k}"], 0.0) for k in range(9)])
    found = []
    for point, window in zip(points, windows):
        where = f"{name}: coarse {point[0]} fine {point[1]} at {point[2] / 1e9:.3f} GHz"
        dead = dead_tap(columns, window[1], window[2])
        if dead:
            found.append((float("nan"), float("nan"), f"{where}: the line stops at t{dead[0]} (swing {dead[1] * 1e3:.0f} mV)"))
            continue
        try:
            found.append(window_read(times, spans, window) + ("",))
        except decks.BenchError as error:
            inside = spans[(times >= window[1]) & (times < window[2])]
            if inside.size and np.all(inside >= HIGH):
                # a line over 1470 ps that can't hold a steady span at this clock serves it no span
                found.append((float("nan"), float("nan"), f"{where}: spans over {HIGH * 1e12:.0f} ps, unsteady "
                              f"({np.round(inside * 1e12).tolist()} ps): {error}"))
                continue
            raise decks.BenchError(f"{where}: {error}") from None
    supply = measure.read_wrdata(env["folder"] / f"{name}_supply.txt", ["vcc", "vddl", "ib", "vdd", "vl"])
    low, high = windows[0][1], windows[0][2]
    inside = (supply["time"] >= low) & (supply["time"] <= high)
    if np.count_nonzero(inside) < 10:
        raise decks.BenchError("too few points to average the line's supply current")
    watts = (supply["vcc"] + supply["ib"]) * supply["vdd"] + supply["vddl"] * supply["vl"]
    time = supply["time"][inside]
    power = float(np.trapezoid(watts[inside], time) / (time[-1] - time[0]))
    return found, windows, power, seconds


def worst_settle(found, windows, change):
    """Longest settle time over the windows after a change of the given kind."""
    times = [settle for (_, settle, _), window in zip(found, windows) if window[3] == change]
    if not times:
        raise decks.BenchError(f"no window follows a {change} change")
    if not np.all(np.isfinite(times)):
        raise decks.BenchError(f"a window after a {change} change carries no edge: its settle time is not known")
    return max(times)


def beyond(slowest):
    """Codes that carry no clock at 1.36 GHz, checked to lie beyond the spans served.

    slowest maps (coarse, fine) to (span, cause). A code that can't carry the slowest clock
    (a tap stops, or its spans are over 1470 ps and unsteady) serves no span from 600 to 1470 ps, which is allowed only above every code that does: at
    the top fine edge of a range, or at both edges. A dead bottom edge under a live top, or a
    dead coarse 0, raises with the cause.
    """
    dead = {code for code, (span, _) in slowest.items() if not np.isfinite(span)}
    for coarse, fine in sorted(dead):
        live_above = [code for code in slowest if code[0] == coarse and code[1] > fine and code not in dead]
        if coarse == 0 or live_above:
            raise decks.BenchError(slowest[(coarse, fine)][1])
    return dead


def main():
    env = decks.environment()
    decks.kit_cells(env, ["sg13g2_inv_1", "sg13g2_buf_1"])

    # run 1: a 64 LSB step, then every range edge, at the slowest clock
    codes = order()
    first, windows, power, cpu = read(env, "dline_slowest", [(c, f, SLOWEST) for c, f in codes])
    for (coarse, fine), (span, _, _) in zip(codes, first):
        if np.isfinite(span):
            print(f"span_slowest_c{coarse}_f{fine}_ps = {span * 1e12:.1f}")
    print(f"settle_fine64_ns = {worst_settle(first[:2], windows[:2], 'step') * 1e9:.2f}")
    live = [(found, window) for found, window in zip(first, windows) if np.isfinite(found[0])]
    print(f"settle_coarse_ns = {worst_settle(*zip(*live), 'coarse') * 1e9:.2f}")
    print(f"power_mw = {power * 1e3:.2f}")
    edges = codes[1:]
    slowest = {code: (span, cause) for code, (span, _, cause) in zip(codes, first) if code in edges}
    dead = beyond(slowest)
    print(f"beyond_codes = {len(dead)}")
    for coarse, fine in sorted(dead):
        print(f"coarse {coarse} fine {fine} carries no 1.36 GHz clock: {slowest[(coarse, fine)][1]}", file=sys.stderr)

    # run 2: each live range edge at the clock that its span serves; an edge whose span is
    # over HIGH at the slowest clock keeps that read (it serves a slower clock still)
    span = {code: float("nan") for code in dead}
    span |= {code: slowest[code][0] for code in edges if code not in dead and slowest[code][0] >= HIGH}
    edges = [code for code in edges if code not in span]
    clocks = [2 / served(slowest[code][0]) for code in edges]
    second = []
    if edges:
        second, _, _, seconds = read(env, "dline_served", [code + (clock,) for code, clock in zip(edges, clocks)])
        cpu += seconds
    for code, clock, (found, _, cause) in zip(edges, clocks, second):
        if not np.isfinite(found):
            raise decks.BenchError(cause)
        span[code] = fixed_point((HIGH, slowest[code][0]), (2 / clock, found))
    table = [[span[(c, f)] for f in EDGES] for c in range(4)]
    for coarse, row in enumerate(table):
        for fine, found in zip(EDGES, row):
            if np.isfinite(found):
                print(f"span_c{coarse}_f{fine}_ps = {found * 1e12:.1f}")
    ends = [rails(*row) for row in table]
    shares = [overlap_pct(ends[c], ends[c + 1]) for c in range(3) if np.all(np.isfinite(ends[c] + ends[c + 1]))]
    if not shares:
        raise decks.BenchError("no two neighbouring ranges carry the clocks they serve at both edges")
    print(f"overlap_min_pct = {min(shares):.1f}")

    # a dead edge serves nothing, and a range with a dead top is counted at its bottom alone
    ranges = [(served(bottom), served(top) if np.isfinite(top) else served(bottom)) if np.isfinite(bottom)
              else (HIGH, HIGH) for bottom, top in table]
    for coarse, (bottom, top) in enumerate(ranges):
        print(f"range_c{coarse}_low_ps = {bottom * 1e12:.1f}")
        print(f"range_c{coarse}_high_ps = {top * 1e12:.1f}")
    print(f"uncovered_ps = {uncovered(ranges) * 1e12:.1f}")

    # fine LSB between the range edges, in the range the servo would pick for 672 and 1333 ps
    for period in (672e-12, 1333e-12):
        coarse, _ = decks.delay_range(table, list(EDGES), period)
        print(f"coarse_{period * 1e12:.0f} = {coarse}")
        print(f"lsb_{period * 1e12:.0f}_ps = {(table[coarse][1] - table[coarse][0]) / (EDGES[1] - EDGES[0]) * 1e12:.3f}")
    print(f"cpu_min = {cpu / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (decks.BenchError, measure.MeasureError) as error:
        sys.exit(f"dline bench: {error}")
