#!/usr/bin/env python3
"""Delay-line bench: spans over the codes, coverage of 600 to 1470 ps, fine LSB, power.

Signoff runs it at each corner. Spans are read at coarse 0 to 3 and fine 0, 512 and 1023 with the
DCO clock at 2.975 and at 1.5 GHz, the taps loaded by the detector and the phase mux as in the
loop. A span S is one prescaler period, so it serves a DCO clock of 2/S; each range's edges,
64 LSB inside its rails, are read where the line meets that clock, by interpolation over the two
clocks and the three fine codes.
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
TABLE_CLOCKS = (2.975e9, 1.5e9)
# The control lines take about 12 ns to settle after a coarse step and 6 ns after a fine step
# of 512; a window that keeps its code settles only its new clock.
SETTLE = {"coarse": 12e-9, "fine": 6e-9, "clock": 2e-9}
PERIODS = 3                         # prescaler periods read in a window: two left a stage with one edge
EDGE = 30e-12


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


def guess(rows, clocks, code, fines=decks.DELAY_FINES):
    """First estimate of the span at a fine code read at the clock it serves.

    rows holds one coarse code's spans at fines, a row a clock; the span is interpolated in the
    fine code, then in the served span between the clocks, where the line meets its own period.
    """
    periods = [2 / clock for clock in clocks]
    found = [float(row[list(fines).index(code)]) if code in fines else float(np.interp(code, fines, row))
             for row in rows]
    usable = [(period, span) for period, span in zip(periods, found) if np.isfinite(span)]
    if not usable:
        raise decks.BenchError(f"no clock passes the line at fine code {code}")
    if len(usable) == 1:
        return usable[0][1]
    (p0, s0), (p1, s1) = usable[:2]
    slope = (s1 - s0) / (p1 - p0)
    if slope >= 1:
        raise decks.BenchError("the span grows faster than the period it serves")
    return (s0 - slope * p0) / (1 - slope)


def served(span):
    """The served span nearest to span inside [LOW, HIGH]: a range edge outside is read at the end."""
    return min(max(span, LOW), HIGH)


def edge(rows, clocks, code, fines=decks.DELAY_FINES):
    """A range edge: the span at a fine code, read at the clock it serves, inside [LOW, HIGH].

    A range that ends outside is given the end, where it covers all there is. Where the line
    passes no clock at the code, the nearest table code toward the middle that it passes
    stands in, which can only shorten the range.
    """
    middle = fines[len(fines) // 2]
    inner = [fine for fine in fines if (middle <= fine < code if code > middle else code < fine <= middle)]
    for candidate in [code] + sorted(inner, key=lambda fine: abs(fine - code)):
        try:
            found = guess(rows, clocks, candidate, fines)
        except decks.BenchError:
            continue
        if np.isfinite(found):
            return served(found)
    raise decks.BenchError(f"the line passes no clock at fine code {code} or inside it")


def table_lsb(row, fines, target):
    """Span per fine LSB on the segment of the row that holds the target."""
    row = np.asarray(row, float)
    if np.any(~np.isfinite(row)) or np.any(np.diff(row) <= 0):
        raise decks.BenchError(f"spans {row.tolist()} do not rise with the fine code")
    if not (row[0] <= target <= row[-1]):
        raise decks.BenchError(f"{target:g} s lies outside the range {row[0]:g} to {row[-1]:g} s")
    segment = min(int(np.searchsorted(row, target, side="right")) - 1, row.size - 2)
    return float((row[segment + 1] - row[segment]) / (fines[segment + 1] - fines[segment]))


def order(clocks, fines=decks.DELAY_FINES):
    """(coarse, fine, clock, settle) of every table point, in an order with few coarse steps.

    The fine codes run up and down in turn, and the second clock takes the codes backwards,
    so the clock changes with no code step.
    """
    points = []
    for index, clock in enumerate(clocks):
        codes = [(coarse, fine) for coarse in range(4)
                 for fine in (fines if coarse % 2 == 0 else fines[::-1])]
        points += [(coarse, fine, clock) for coarse, fine in (codes if index % 2 == 0 else codes[::-1])]
    settles, last = [], None
    for coarse, fine, clock in points:
        if last is None or coarse != last[0]:
            settles.append(SETTLE["coarse"])
        elif fine != last[1]:
            settles.append(SETTLE["fine"])
        else:
            settles.append(SETTLE["clock"])
        last = (coarse, fine)
    return [point + (settle,) for point, settle in zip(points, settles)]


def overlap_pct(row_low, row_high):
    """Overlap of a coarse range with the next, as a share of the lower range's fine span.

    row_low holds the lower range's spans at fine 0 and at the top code, row_high the next
    range's span at fine 0 first.
    """
    width = row_low[1] - row_low[0]
    if not (width > 0 and row_high[0] > row_low[0]):
        raise decks.BenchError(f"ranges {row_low}, {row_high} are not in order")
    return 100 * (row_low[1] - row_high[0]) / width


def clock_sources(windows):
    """PWL text of the two clock sides under vcc, each window at its own frequency."""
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
    """Span from t0 to t8 at each (coarse, fine, clock, settle), a window each, in one transient.

    Also returns the line's power, averaged over the first window, and the CPU seconds.
    """
    begin, windows, reads = decks.STARTED - points[0][3], [], []
    for _, _, clock, settle in points:
        end = begin + settle + PERIODS * 2 / clock
        windows.append((begin, end, clock))
        reads.append((begin + settle, end))
        begin = end
    # code steps kept off the clock edges: a step on an edge stopped ngspice
    changes = [0.0] + [begin + 13e-12 for begin, _, _ in windows[1:]]
    inputs = {"pd": 0, "hold": 1, "tsel0": 0, "tsel1": 0, "tsel2": 0}
    for index, port in ((0, "dlc"), (1, "dlf")):
        for bit in range(decks.WIDTHS[port]):
            inputs[f"{port}{bit}"] = decks.pwl(changes, [(point[index] >> bit) & 1 for point in points])
    plus, minus = clock_sources([(0.0, windows[0][1], windows[0][2])] + windows[1:])
    chain = [line.replace("xdline vcc vddl 0 pd ibdl", "xdline vccdl vddlin 0 pd ibdlin")
             for line in decks.divider_chain(counter=False)]
    lines = decks.preamble(env, "delay-line spans at their own clocks") + decks.drivers(inputs) + \
        decks.cml_clock(plus, minus) + decks.bias_block(("ibdco", "ibbuf", "ibpd")) + chain + \
        ["vsup vcc vccdl 0", "vsl vddl vddlin 0", "vsib ibdl ibdlin 0"]
    stop = reads[-1][1]
    taps = " ".join(f"v(t{k}p)-v(t{k}n)" for k in range(9))
    log, seconds = decks.run(env, name, lines, [
        f"tran 5p {stop:.6e} 0 5p", f"wrdata {name}.txt {taps}",
        f"wrdata {name}_supply.txt i(vsup) i(vsl) i(vsib) v(vcc) v(vddl)"])
    columns = measure.read_wrdata(env["folder"] / f"{name}.txt", [f"t{k}" for k in range(9)])
    edges = [measure.crossings(columns["time"], columns[f"t{k}"], 0.0) for k in range(9)]
    found = decks.chain_spans(edges, reads, 0.0)
    supply = measure.read_wrdata(env["folder"] / f"{name}_supply.txt", ["vcc", "vddl", "ib", "vdd", "vl"])
    low, high = reads[0]
    inside = (supply["time"] >= low) & (supply["time"] <= high)
    if np.count_nonzero(inside) < 10:
        raise decks.BenchError("too few points to average the line's supply current")
    watts = (supply["vcc"] + supply["ib"]) * supply["vdd"] + supply["vddl"] * supply["vl"]
    power = float(np.trapezoid(watts[inside], supply["time"][inside]) / (supply["time"][inside][-1] - supply["time"][inside][0]))
    return found, power, seconds


def main():
    env = decks.environment()
    decks.kit_cells(env, ["sg13g2_inv_1", "sg13g2_buf_1"])
    points = order(TABLE_CLOCKS)
    found, power, cpu = read(env, "dline_tables", points)
    spans = {(coarse, fine, clock): span for (coarse, fine, clock, _), span in zip(points, found)}
    tables = np.array([[[spans[(coarse, fine, clock)] for fine in decks.DELAY_FINES] for coarse in range(4)]
                       for clock in TABLE_CLOCKS])
    for clock, table in zip(TABLE_CLOCKS, tables):
        for coarse in range(4):
            for fine, span in zip(decks.DELAY_FINES, table[coarse]):
                print(f"span_{clock / 1e9:.3f}g_c{coarse}_f{fine}_ps = {span * 1e12:.1f}")
    print(f"power_mw = {power * 1e3:.2f}")
    # overlap at 1.5 GHz, of the neighbouring ranges that pass that clock at both ends
    low_ends = [[tables[1][c][0], tables[1][c][-1]] for c in range(4)]
    shares = [overlap_pct(low_ends[c], low_ends[c + 1]) for c in range(3)
              if np.all(np.isfinite(low_ends[c])) and np.isfinite(low_ends[c + 1][0])]
    if not shares:
        raise decks.BenchError("no two neighbouring ranges pass 1.5 GHz")
    print(f"overlap_min_pct = {min(shares):.1f}")

    # fine LSB at the codes for 2.975 and 1.5 GHz, as the servo would pick them
    for clock, table in zip(TABLE_CLOCKS, tables):
        coarse, fine = decks.delay_range(table, decks.DELAY_FINES, 2 / clock)
        name = f"{2e12 / clock:.0f}"
        print(f"coarse_{name} = {coarse}")
        print(f"fine_{name} = {fine}")
        print(f"lsb_{name}_ps = {table_lsb(table[coarse], decks.DELAY_FINES, 2 / clock) * 1e12:.3f}")

    # each range from 64 LSB above its bottom to 64 under its top, at the clocks it serves
    ranges = [(edge(tables[:, coarse], TABLE_CLOCKS, MARGIN), edge(tables[:, coarse], TABLE_CLOCKS, FINE_TOP - MARGIN))
              for coarse in range(4)]
    for coarse, (bottom, top) in enumerate(ranges):
        print(f"range_c{coarse}_low_ps = {bottom * 1e12:.1f}")
        print(f"range_c{coarse}_high_ps = {top * 1e12:.1f}")
    print(f"uncovered_ps = {uncovered(ranges) * 1e12:.1f}")
    print(f"cpu_min = {cpu / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (decks.BenchError, measure.MeasureError) as error:
        sys.exit(f"dline bench: {error}")
