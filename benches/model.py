#!/usr/bin/env python3
"""Model bench: the DCO and the delay line measured on transistors at this corner, the loop model
fitted to them, then cold lock, relock after a 30 C change, the noise budget (model/noise.py) and
the tracking bandwidth.

The model is pll_ctrl's RTL in Icarus (model/model_tb.sv) closed around the loop's equations, one
step a reference cycle, on the laws fitted here and written into law.svh (generated in the run
folder). It stands in for the ngspice loop model (model/loop.sp, the RTL through d_cosim) for run time: that deck took 108 CPU
seconds for 4 us at 2.975 GHz, and this bench needs about 100 us of loop time for its twelve lock
cases and 0.66 ms for the jitter transfer, which would be over an hour a corner; here they take
under a CPU minute. Both forms run the same RTL with its reset gains.

Two transistor decks, one after the other, with the DCO, its loads and the delay line clocked by
the prescaler as in the loop, at the transistor decks' 6 ps largest step (decks.tran), saving only
the vectors read. Each starts from the supply ramp and reads its first window from 44 ns, where the
bias and the DCO have settled (start_settled() fails the bench if the first window still moves);
charge kicks that started the ring 7 ns sooner left the DCO's settling as it was (scratch deck,
tt): the bias sets it. The first deck, at the corner's temperature, reads the DCO at mid fine across the bands and at
fine 0, 512 and 1023 in bands 18 and 45, and the line's span at each coarse range's fine rails,
each span in a window whose DCO clock the span can follow. The line's codes settle slowly (a
coarse step to 2 ps in 8.5 to 12.2 ns, dline bench), so the line is read 10 to 14 ns after its
code changed. The DCO alone settles within 1.5 ns of a band step, so the three bands read for the
DCO alone are read in the first 8 ns of a line's wait, the line already at its next code:
14 ns a line window in all. The waits stay: on the law fitted at fast, spans 1 % long moved the
model's worst cold lock from 8.45 to 9.54 us. The same deck gives the line's settling after each
coarse step (coarse_settle(), to 2 ps of the span read), and the worst of them is the model's
line_settle_ns: the RTL sees a coarse step's codes that late, as dl_servo and seq wait for. The
second deck repeats the first window, whose line has settled since the supply ramp, and the DCO
at band 18, 30 C away (hotter at tt and fast, cooler at slow, whose 125 C is the range's top), in
a copy of the corner's header with only its temperature changed: the DCO's and the line's drift.
The DCO law is piecewise linear in ln f over fine between those knots, its mid-fine frequency
interpolated between the scanned bands and its shape across fine between bands 18 and 45 (held
beyond them for the drift, extrapolated for the law). The line law is piecewise linear in fine
through the spans read, and one drift serves every code.

Not measured here: the delay from a code to the divider edge (0.2 of a reference cycle, the logic
bench's figure), and the detector jitter of the lock runs (0.5 ps rms, the plan's detector share,
seeded). The jitter transfer runs at 2.975 GHz, where the noise budget is taken, and injects its
detector-referred jitter (the white sigma of its pd and of its divider path, rss), seeded; the
DCO's own noise is left out, which could only narrow the bandwidth.
"""

import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import measure  # noqa: E402
from decks import (FREF, ROOT, WIDTHS, BenchError, chain_spans, dco_with_loads, drivers,  # noqa: E402
                   environment, kit_cells, preamble, pwl, run, tran, window_frequencies)

ENDS = {"lo": 15.0, "hi": 30.0}         # ratios of the range's ends, 1.5 and 3.0 GHz
TRACK_RATIOS = (29.75,)                 # at the product clock, where the noise budget is taken
SHAPE_BANDS = (18, 45)
DRIFT_C = 30.0
HOTTEST = 125.0
# Both decks read their first window from START: after the 2 ns supply ramp the DCO was within
# 13 ppm at 44 ns and the line's span within 0.1 ps from 38 ns (model bench, law decks at tt and
# slow, both temperatures); start_settled() fails the bench where the first window still moves.
START = 44e-9
START_PPM = 40.0                        # DCO, first half of the first window against the second: a fine LSB
START_PS = 0.5                          # line span, likewise
# A window must hold, after SETTLE, at least four rising edges of the DCO at its band: 8 ns below
# band 12 (band 0 runs at 0.86 to 0.89 GHz at slow, 1.16 ns a period; at 4.5 ns it held two there in
# the clean-clone CI run, and the bench stopped), 6 ns from band 12 up (1.15 GHz or more at slow).
# While the line settles a window lasts 8 ns: its span still moves up to 4.4 ns after the DCO's
# clock changes (slow), and with 6 ns windows before its read the line window after band 63 read
# a span 5.6 ps apart from 10 to 14 ns after its step (model bench, slow), and the bench stopped.
WIDTH = 8e-9
FAST_WIDTH = 6e-9
FAST_BANDS = 12
SETTLE = 1.5e-9
LINE_WIDTH = 14e-9                      # from a line code change to the end of its read: its codes settle slowly
LINE_READ = 4e-9                        # two prescaler periods at slow, band 18: the window's last 4 ns
LINE_SETTLED = 2e-12                    # a span within 2 ps of its read is settled, as in the dline bench

# Windows of the law deck: (band, fine, coarse, line fine, span read). Spans are read only where the
# DCO runs at 1.1 to 3.9 GHz at every corner, and in order of length, the longest at the slowest
# clocks, so that each line step is short. The first window's line has settled since the ramp. A
# window that reads the DCO alone carries the next window's line code: the line settles while the
# DCO is read there (schedule()).
LAW_POINTS = [
    (45, 512, 1, 512, True),
    (63, 512, 0, 0, False), (48, 512, 0, 0, True),
    (45, 1023, 1, 0, True), (45, 0, 0, 1023, True),
    (12, 512, 2, 0, False), (36, 512, 2, 0, True),
    (24, 512, 1, 1023, True),
    (0, 512, 3, 0, False), (18, 1023, 3, 0, True),
    (18, 512, 2, 1023, True), (18, 0, 3, 1023, True),
]
# read again 30 C away: the first window, and the DCO alone in a band near 1.5 GHz
DRIFT_POINTS = [(45, 512, 1, 512, True), (18, 512, 1, 512, False)]

# model runs
DETECTOR_FS = 500
RELOCK_PPM = 200.0
COLD_CYCLES = 2000                      # watched from reset, 20 us
RELOCK_CYCLES = 1000                    # watched from standby exit, 10 us
HOLD = 300                              # lock must hold this long (model_tb's HOLD)
WAKES = (0.999, -0.999)                 # worst wake phases, a prescaler period either way
TRACK_CYCLES = 65536
TRACK_SEGMENT = 1024
SMOOTH = 3                              # bins in the transfer's moving average
TRACK_GEAR = {"kp_lsb": 0.25, "ki_shift": 6}    # pll_ctrl's reset register 4 (0x6004)
LATENCY_CYCLES = 2
TB = ROOT / "model/model_tb.sv"
TRACE_COLUMNS = ["n", "state", "locked", "cal_error", "held", "gear", "band", "fine", "dlc", "dlf",
                 "e_ps", "ppm", "noise_ps"]


class ModelError(BenchError):
    """A model run, or a figure taken from it, failed."""


class NoLock(ModelError):
    """A case that starts from lock found none to start from."""


# ---------------------------------------------------------------- transistor decks

def other_temperature(temp):
    """The temperature 30 C away: hotter, unless that leaves the range."""
    return temp - DRIFT_C if temp + DRIFT_C > HOTTEST else temp + DRIFT_C


def header_temperature(text):
    found = re.findall(r"(?im)^\.temp\s+(\S+)\s*$", text)
    if len(found) != 1:
        raise BenchError(f"the header has {len(found)} .temp lines, not one")
    return float(found[0])


def drift_environment(env, temp):
    """env with a copy of the corner's header at another temperature, in the bench's folder."""
    text = Path(env["header"]).read_text()
    header_temperature(text)
    path = env["folder"] / "header_drift.spice"
    path.write_text(re.sub(r"(?im)^\.temp\s+\S+\s*$", f".temp {temp:g}", text))
    return env | {"header": str(path)}


def dco_width(band):
    """Shortest window that reads the DCO at band."""
    return FAST_WIDTH if band >= FAST_BANDS else WIDTH


def schedule(points):
    """Change times, DCO read windows and line read windows (None where not read) of a law deck.

    The first window starts at time zero and is read from START on. A window lasts dco_width of its
    band, WIDTH within LINE_WIDTH of a change of the line's code, or, where it reads the line,
    until LINE_WIDTH after the line's code last changed (so a window before it that carries its
    line code shortens it), and reads the line over its last LINE_READ; the first window's line
    has settled since the ramp."""
    changes, dco, line = [0.0], [], []
    end, since = START, None
    for index, point in enumerate(points):
        start = end
        if index > 0:
            changes.append(start)
            if tuple(point[2:4]) != tuple(points[index - 1][2:4]):
                since = start
        width = max(dco_width(point[0]), LINE_READ)
        if since is not None and start - since < LINE_WIDTH:
            width = max(width, WIDTH)
        if point[4] and since is not None:
            width = max(width, since + LINE_WIDTH - start)
        end = start + width
        dco.append((start, end))
        line.append((end - LINE_READ, end) if point[4] else None)
    return changes, dco, line


def start_settled(dco_edges, taps, window, read, ppm=START_PPM, ps=START_PS):
    """The first window's DCO frequency (after SETTLE) and line span (in its read), each half
    against the other: (ppm, ps) apart. Fails past ppm or ps, or with too few edges in a half:
    the circuit was still settling from the ramp."""
    low, high = window[0] + SETTLE, window[1] - 0.1e-9
    middle = (low + high) / 2
    edges = np.asarray(dco_edges, float)
    halves = [edges[(edges > a) & (edges < b)] for a, b in ((low, middle), (middle, high))]
    if min(half.size for half in halves) < 3:
        raise BenchError("the first window holds too few DCO edges to see whether the ramp has settled")
    first, second = (measure.frequency(half) for half in halves)
    moved_ppm = (second / first - 1) * 1e6
    times, spans = edge_spans(taps)
    middle = (read[0] + read[1]) / 2
    parts = [spans[(times > a) & (times < b)] for a, b in ((read[0], middle), (middle, read[1]))]
    if min(part.size for part in parts) < 1:
        raise BenchError("the first window's line read holds too few edges to see whether the ramp has settled")
    moved_ps = (np.mean(parts[1]) - np.mean(parts[0])) * 1e12
    if abs(moved_ppm) > ppm or abs(moved_ps) > ps:
        raise BenchError(f"the first window still moved from the ramp: DCO {moved_ppm:+.1f} ppm, line {moved_ps:+.2f} ps"
                         f" from its first half to its second (at most {ppm:g} ppm and {ps:g} ps)")
    return moved_ppm, moved_ps


def edge_spans(taps):
    """Each t8 edge followed back stage by stage to the t0 edge that launched it: (t8 times, spans).

    A stage's delay is under a clock period, so each edge pairs with the latest edge of the tap
    before it; a t8 edge with no edge behind it at some tap is left out."""
    ends = np.asarray(taps[-1], float)
    start = ends.copy()
    keep = np.ones(ends.size, bool)
    for tap in reversed(taps[:-1]):
        tap = np.asarray(tap, float)
        index = np.searchsorted(tap, start) - 1
        keep &= index >= 0
        start = np.where(index >= 0, tap[np.maximum(index, 0)], start)
    return ends[keep], (ends - start)[keep]


def coarse_settle(taps, points, changes, line_reads, settled=LINE_SETTLED):
    """Settling of the line after each coarse step: from the step (at the start of the window that
    reads the line, or of a DCO-alone window before it that carries its code) to the first t8 edge
    from which every edge's span stays within settled of the span read at the window's end. A list
    of (window index, seconds); fails where a step has under two edges in its read, or where the
    read itself strays past settled (the line had not settled)."""
    times, spans = edge_spans(taps)
    found = []
    for index, point in enumerate(points):
        if not point[4]:
            continue
        first = index
        while first > 0 and points[first - 1][2:4] == point[2:4]:
            first -= 1
        if first == 0 or points[first - 1][2] == point[2]:
            continue
        low, high = line_reads[index]
        step = changes[first]
        inside = (times > step) & (times < high)
        read = (times > low) & (times < high)
        if np.count_nonzero(read) < 2:
            raise BenchError(f"the line's settling after the coarse step at {step * 1e9:.1f} ns has under two edges to read")
        final = np.mean(spans[read])
        away = inside & (np.abs(spans - final) > settled)
        if np.any(away & read):
            raise BenchError(f"the line had not settled to {settled * 1e12:g} ps in its read after the coarse step at"
                             f" {step * 1e9:.1f} ns")
        later = times[inside & ~away & (times > (times[away].max() if np.any(away) else step))]
        found.append((index, float(later.min() - step)))
    if not found:
        raise BenchError("no window reads the line after a coarse step: its settling is not measured")
    return found


def widened_reads(t0, windows, line_reads):
    """Each line read, lengthened back into its window to two periods of the line's clock and
    0.1 ns, so that every tap holds two edges in it: a slower DCO (the planted fault at slow) gives
    a longer read. Reads already that long, and windows that can't hold it, are left as they are."""
    t0 = np.asarray(t0, float)
    found = []
    for window, read in zip(windows, line_reads):
        if read is None:
            found.append(None)
            continue
        inside = t0[(t0 > window[0]) & (t0 < read[1])]
        need = 2 * float(np.median(np.diff(inside))) + 0.1e-9 if inside.size > 1 else 0.0
        low = read[1] - need if read[1] - read[0] < need <= read[1] - window[0] else read[0]
        found.append((low, read[1]))
    return found


def law_deck(env, name, points):
    """DCO frequency in every window, the line's span where the point asks for it, and the line's
    settling after each coarse step at a line window's start (coarse_settle)."""
    changes, reads, line_reads = schedule(points)
    inputs = {"pd": 0}
    for index, code in enumerate(("band", "fine", "dlc", "dlf")):
        for bit in range(WIDTHS[code]):
            inputs[f"{code}{bit}"] = pwl(changes, [(point[index] >> bit) & 1 for point in points])
    lines = preamble(env, "DCO and delay line at band, fine and line codes") + drivers(inputs) + dco_with_loads()
    taps = " ".join(f"v(t{k}p)-v(t{k}n)" for k in range(9))
    saved = " ".join(["dcop", "dcon"] + [f"t{k}{side}" for k in range(9) for side in "pn"])
    log, seconds = run(env, name, lines, [f"save {saved}", tran(reads[-1][1]),
                                          f"wrdata {name}.txt v(dcop)-v(dcon) {taps}"])
    columns = measure.read_wrdata(env["folder"] / f"{name}.txt", ["dco"] + [f"t{k}" for k in range(9)])
    dco_edges = measure.crossings(columns["time"], columns["dco"], 0.0)
    dco = window_frequencies(dco_edges, reads, SETTLE)
    edges = [measure.crossings(columns["time"], columns[f"t{k}"], 0.0) for k in range(9)]
    line_reads = widened_reads(edges[0], reads, line_reads)
    read = [index for index, window in enumerate(line_reads) if window is not None]
    spans = np.full(len(points), np.nan)
    if read:
        spans[read] = chain_spans(edges, [line_reads[index] for index in read], 0.0)
    settles = coarse_settle(edges, points, changes, line_reads) if len({point[2] for point in points}) > 1 else []
    started = start_settled(dco_edges, edges, reads[0], line_reads[0]) if points[0][4] else None
    return np.array(dco), spans, settles, started, seconds


# ---------------------------------------------------------------- fit

def dco_law(points, found):
    """ln f (GHz) of every band at fine 0, 512 and 1023, as a (64, 3) array."""
    found = np.asarray(found, float)
    if found.size != len(points) or np.any(~np.isfinite(found)) or np.any(found <= 0):
        raise BenchError(f"the DCO law needs a frequency in every window: {found.tolist()}")
    measured = {(point[0], point[1]): np.log(f / 1e9) for point, f in zip(points, found)}
    bands = sorted(band for band, fine in measured if fine == 512)
    middle = np.array([measured[(band, 512)] for band in bands])
    if len(bands) < 2 or np.any(np.diff(middle) <= 0):
        raise BenchError(f"mid-fine frequencies do not rise with the band: {np.exp(middle).round(4).tolist()}")
    shapes = []
    for band in SHAPE_BANDS:
        if not all((band, fine) in measured for fine in (0, 512, 1023)):
            raise BenchError(f"band {band} lacks a fine knot")
        shapes.append((measured[(band, 0)] - measured[(band, 512)], measured[(band, 1023)] - measured[(band, 512)]))
    shapes = np.array(shapes)
    every = np.arange(64)
    law = np.zeros((64, 3))
    law[:, 1] = np.interp(every, bands, middle)
    for knot, column in ((0, 0), (1, 2)):
        slope = (shapes[1, knot] - shapes[0, knot]) / (SHAPE_BANDS[1] - SHAPE_BANDS[0])
        law[:, column] = law[:, 1] + shapes[0, knot] + slope * (every - SHAPE_BANDS[0])
    if np.any(law[:, 0] >= law[:, 1]) or np.any(law[:, 2] <= law[:, 1]):
        raise BenchError("the fitted fine law does not rise with the fine code in every band")
    return law


def line_law(points, spans):
    """Span (ps) of each coarse range at fine 0, 512 and 1023, as a (4, 3) array; straight
    between the rails where no mid-fine span was read."""
    read = {}
    for point, span in zip(points, np.asarray(spans, float)):
        if point[4]:
            if not np.isfinite(span) or span <= 0:
                raise BenchError(f"no span read at coarse {point[2]}, fine {point[3]}")
            read[(point[2], point[3])] = span * 1e12
    law = np.zeros((4, 3))
    for coarse in range(4):
        if (coarse, 0) not in read or (coarse, 1023) not in read:
            raise BenchError(f"coarse range {coarse} lacks a span at a fine rail")
        low, high = read[(coarse, 0)], read[(coarse, 1023)]
        middle = read.get((coarse, 512), (low + high) / 2)
        if not low < middle < high:
            raise BenchError(f"coarse range {coarse}: spans {low:.1f}, {middle:.1f}, {high:.1f} ps at fine 0, 512,"
                             " 1023 do not rise")
        law[coarse] = (low, middle, high)
    if np.any(np.diff(law[:, 0]) <= 0):
        raise BenchError(f"spans at fine 0 do not rise with the coarse range: {law[:, 0].round(1).tolist()}")
    return law


def end_band(law, ratio):
    """Band whose mid-fine frequency lies nearest the ratio's frequency."""
    return int(np.argmin(np.abs(law[:, 1] - np.log(ratio * FREF / 1e9))))


def fine_lsb_hz(law, ratio):
    """Fine LSB in Hz at the ratio's frequency, in the band the search would pick (nearest mid fine)."""
    band = end_band(law, ratio)
    target = np.log(ratio * FREF / 1e9)
    below = target <= law[band, 1]
    slope = (law[band, 1] - law[band, 0]) / 512 if below else (law[band, 2] - law[band, 1]) / 511
    return ratio * FREF * slope


def drifts(law, points, found, after, spans, spans_after):
    """DCO drift (f there over f here) at each end's band, interpolated in band between the drift
    points' bands and held beyond them, and the line's drift at the drift point that reads it,
    taken for both ends."""
    here = {(point[0], point[1]): f for point, f in zip(points, np.asarray(found, float))}
    bands, ratios, line_ratio = [], [], None
    for point, f, span in zip(DRIFT_POINTS, np.asarray(after, float), np.asarray(spans_after, float)):
        before = here.get((point[0], point[1]))
        if before is None or not (np.isfinite(f) and f > 0 and before > 0):
            raise BenchError(f"no DCO drift at band {point[0]}, fine {point[1]}")
        bands.append(point[0])
        ratios.append(f / before)
        if point[4]:
            match = [s for p, s in zip(points, np.asarray(spans, float)) if p[4] and p[2:4] == point[2:4]]
            if not match or not (np.isfinite(span) and span > 0 and np.isfinite(match[0])):
                raise BenchError(f"no line drift at coarse {point[2]}, fine {point[3]}")
            line_ratio = span / match[0]
    if line_ratio is None:
        raise BenchError("no drift point reads the line")
    order = np.argsort(bands)
    dco = {end: float(np.exp(np.interp(end_band(law, ratio), np.array(bands)[order], np.log(np.array(ratios)[order]))))
           for end, ratio in ENDS.items()}
    return dco, {end: float(line_ratio) for end in ENDS}


def law_text(dco, line, dco_drift, line_drift):
    """law.svh: the arrays model_tb.sv reads."""
    lines = ["// fitted by benches/model.py at one corner"]
    lines += [f"LN_F[{3 * band + knot}] = {dco[band, knot]:.9f};" for band in range(64) for knot in range(3)]
    for end in range(2):
        lines += [f"SPAN[{3 * (4 * end + coarse) + knot}] = {line[coarse, knot]:.4f};"
                  for coarse in range(4) for knot in range(3)]
    for end, name in enumerate(ENDS):
        lines += [f"DCO_DRIFT[{3 * end + knot}] = {dco_drift[name]:.9f};" for knot in range(3)]
        lines.append(f"LINE_DRIFT[{end}] = {line_drift[name]:.9f};")
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- model runs

def rtl_sources():
    text = (ROOT / "Makefile").read_text()
    match = re.search(r"^RTL\s*:=\s*(.+)$", text, re.MULTILINE)
    if not match:
        raise ModelError("the Makefile has no RTL list")
    return [ROOT / name for name in match.group(1).split()]


def build(folder):
    image = folder / "model_tb.vvp"
    command = ["iverilog", "-g2012", "-I", str(folder), "-I", str(ROOT / "tb"), "-o", str(image), str(TB)] + [
        str(path) for path in rtl_sources()]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed on the model:\n{result.stderr[-2000:]}")
    return image


def run_case(folder, image, name, mode, ratio, cycles, settle_ns, wake=0.0, sign=1, sigma_fs=DETECTOR_FS, seed=1):
    """One model case, the line's codes shown settle_ns after a coarse step; its trace as
    columns, and the CPU seconds it took."""
    trace = folder / f"{name}.txt"
    if trace.exists():
        trace.unlink()
    arguments = [f"+mode={mode}", f"+ratio4={int(round(ratio * 4))}", f"+cycles={cycles}", f"+trace={trace}",
                 f"+line_settle_ns={settle_ns:.3f}", f"+wake={wake:g}", f"+drift_sign={sign}",
                 f"+sigma_fs={sigma_fs}", f"+seed={seed}"]
    with open(folder / f"{name}.log", "w") as output:
        process = subprocess.Popen(["vvp", "-n", str(image)] + arguments, cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    log = (folder / f"{name}.log").read_text()
    if "model_tb: no lock before" in log:
        raise NoLock(f"model case {name}: the cold start before it did not lock")
    if os.waitstatus_to_exitcode(status) != 0 or f"model_tb done {mode}" not in log:
        raise ModelError(f"model case {name} failed: {log.strip().splitlines()[-1] if log.strip() else 'no output'}")
    return read_trace(trace), usage.ru_utime


def read_trace(path):
    """A model_tb trace as {column: array}; fails on a missing, empty or garbled file."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ModelError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != len(TRACE_COLUMNS):
        raise ModelError(f"{path}: {table.shape[0]} rows of {table.shape[1]} columns, expected {len(TRACE_COLUMNS)}")
    if not np.all(np.isfinite(table)):
        raise ModelError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) != 1):
        raise ModelError(f"{path}: cycles missing or out of order")
    return {name: table[:, index] for index, name in enumerate(TRACE_COLUMNS)}


def final_lock(locked, hold=HOLD):
    """Cycle at which the last run of lock began, if that run lasts hold cycles to the end; else None."""
    locked = np.asarray(locked) > 0.5
    if locked.size == 0 or not locked[-1]:
        return None
    out = np.nonzero(~locked)[0]
    start = int(out[-1] + 1) if out.size else 0
    return start if locked.size - start >= hold else None


def lock_time_us(trace, hold=HOLD):
    """Time from the trace's start to lock detect, for a lock that holds; None if it never does."""
    if np.any(trace["cal_error"] > 0.5):
        return None
    start = final_lock(trace["locked"], hold)
    return None if start is None else start / FREF * 1e6


def relock_time_us(trace, limit_ppm=RELOCK_PPM, hold=HOLD):
    """Time from standby exit until the frequency (mean of 16 cycles) stays within limit_ppm, the
    divider running, in a run that ends locked for hold cycles; None if it doesn't."""
    if final_lock(trace["locked"], hold) is None or np.any(trace["cal_error"] > 0.5):
        return None
    good = (np.abs(trace["ppm"]) <= limit_ppm) & (trace["held"] < 0.5)
    bad = np.nonzero(~good)[0]
    first = int(bad[-1] + 1) if bad.size else 0
    return first / FREF * 1e6


def worst(found, bound):
    """Largest of the figures, a case that never got there counted at the run's bound."""
    if not found:
        raise ModelError("no case to take a worst from")
    return max(bound if value is None else value for value in found)


def transfer(stimulus, response, segment=TRACK_SEGMENT):
    """Cross-spectral transfer from stimulus to response (Welch, Hann, half overlap): (Hz, H)."""
    x, y = np.asarray(stimulus, float), np.asarray(response, float)
    if x.shape != y.shape or x.ndim != 1 or x.size < 4 * segment or not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise ModelError(f"a transfer needs two finite series of equal length, at least {4 * segment}")
    window = np.hanning(segment)
    sxx = np.zeros(segment // 2 + 1)
    sxy = np.zeros(segment // 2 + 1, complex)
    for start in range(0, x.size - segment + 1, segment // 2):
        a = np.fft.rfft((x[start:start + segment] - x[start:start + segment].mean()) * window)
        b = np.fft.rfft((y[start:start + segment] - y[start:start + segment].mean()) * window)
        sxx += np.abs(a) ** 2
        sxy += np.conj(a) * b
    if np.any(sxx[1:] <= 0):
        raise ModelError("the stimulus has no power at some frequency")
    return np.fft.rfftfreq(segment, 1 / FREF), sxy / np.where(sxx > 0, sxx, 1)


def bandwidth_hz(frequencies, h, smooth=SMOOTH):
    """-3 dB frequency of a low-pass transfer whose gain in band is one (a PLL's jitter transfer):
    where its magnitude, smoothed over a few bins, first falls below 1/sqrt(2). The passband must
    track the stimulus (gain near +1 at the lowest bins), and the magnitude must fall below the line."""
    frequencies, h = np.asarray(frequencies, float), np.asarray(h, complex)
    if frequencies.size != h.size or frequencies.size < 8:
        raise ModelError("a transfer needs at least eight bins")
    low = np.mean(h[1:1 + smooth])
    if not (0.7 < low.real < 1.4):
        raise ModelError(f"the low-frequency gain is {low.real:.2f}{low.imag:+.2f}j: the response does not track the stimulus")
    magnitude = np.convolve(np.abs(h[1:]), np.ones(smooth) / smooth, mode="valid")
    f = frequencies[1 + smooth // 2:1 + smooth // 2 + magnitude.size]
    below = np.nonzero(magnitude < 1 / np.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise ModelError("the transfer's magnitude does not fall through -3 dB")
    k = below[0]
    a, b = 20 * np.log10(magnitude[k - 1]), 20 * np.log10(magnitude[k])
    return float(f[k - 1] + (-3.0103 - a) * (f[k] - f[k - 1]) / (b - a))


def detector_jitter_ps(budget):
    """The budget's detector-referred random jitter: the white sigma of its pd and of its divider
    path at the detector's input, rss."""
    try:
        terms = [float(budget[name]) for name in ("pd_sigma_ps", "divider_sigma_ps")]
    except (KeyError, TypeError, ValueError) as error:
        raise ModelError(f"the noise budget gives no detector-referred pd and divider sigma: {error!r}") from None
    if not all(np.isfinite(term) and term > 0 for term in terms):
        raise ModelError(f"the noise budget's pd and divider sigma are not positive: {terms}")
    return float(np.sqrt(np.sum(np.square(terms))))


def reaches(dco, ratio):
    """Whether the band nearest the ratio's frequency reaches it within its fine range."""
    band = end_band(dco, ratio)
    return bool(dco[band, 0] <= np.log(ratio * FREF / 1e9) <= dco[band, 2])


def codes_for(dco, line, ratio):
    """Band and fine code of the fitted DCO law, and coarse and fine code of the line law, for the ratio."""
    band = end_band(dco, ratio)
    target = np.log(ratio * FREF / 1e9)
    if not dco[band, 0] <= target <= dco[band, 2]:
        raise BenchError(f"band {band} does not reach {ratio / 10:g} GHz")
    fine = int(round(np.interp(target, dco[band], [0, 512, 1023])))
    period = 2e3 / (ratio * FREF / 1e9)
    best = None
    for coarse, row in enumerate(line):
        if row[0] < period < row[2]:
            code = float(np.interp(period, row, [0, 512, 1023]))
            if best is None or min(code, 1023 - code) > min(best[1], 1023 - best[1]):
                best = (coarse, code)
    codes = {"band": band, "fine": fine}
    if best is not None:
        codes |= {"dlc": best[0], "dlf": int(round(best[1]))}
    return codes


# ---------------------------------------------------------------- bench

def measure_corner(env):
    """The fitted laws and drifts, and the transistor CPU seconds."""
    temp = header_temperature(Path(env["header"]).read_text())
    other = other_temperature(temp)
    found, spans, settles, started, cpu = law_deck(env, "law", LAW_POINTS)
    dco = dco_law(LAW_POINTS, found)
    line = line_law(LAW_POINTS, spans)
    found_there, spans_there, _, started_there, seconds = law_deck(drift_environment(env, other), "law_drift",
                                                                    DRIFT_POINTS)
    cpu += seconds
    dco_drift, line_drift = drifts(dco, LAW_POINTS, found, found_there, spans, spans_there)
    for point, f, span in zip(LAW_POINTS, found, spans):
        print(f"# {temp:g} C band {point[0]} fine {point[1]}: {f / 1e9:.4f} GHz; line {point[2]}/{point[3]}: "
              + (f"{span * 1e12:.1f} ps" if point[4] else "not read"))
    for point, f, span in zip(DRIFT_POINTS, found_there, spans_there):
        print(f"# {other:g} C band {point[0]} fine {point[1]}: {f / 1e9:.4f} GHz; line {point[2]}/{point[3]}: "
              + (f"{span * 1e12:.1f} ps" if point[4] else "not read"))
    for at, moved in ((temp, started), (other, started_there)):
        print(f"# {at:g} C first window, from {START * 1e9:g} ns: DCO {moved[0]:+.1f} ppm and line {moved[1]:+.2f} ps"
              " from its first half to its second")
    for index, seconds_ in settles:
        after = LAW_POINTS[index][2:4]
        print(f"# line to {after[0]}/{after[1]} (coarse step): within {LINE_SETTLED * 1e12:g} ps of its read"
              f" {seconds_ * 1e9:.2f} ns after the step")
    return {"temp": temp, "other": other, "dco": dco, "line": line, "dco_drift": dco_drift,
            "line_drift": line_drift, "settle_ns": max(s for _, s in settles) * 1e9}, cpu


def main():
    began = time.monotonic()
    env = environment()
    kit_cells(env, ["sg13g2_inv_1", "sg13g2_buf_1", "sg13g2_buf_2"])
    folder = env["folder"]
    fitted, cpu_decks = measure_corner(env)
    for end, ratio in ENDS.items():
        print(f"{end}_band = {end_band(fitted['dco'], ratio)}")
        print(f"{end}_lsb_ppm = {fine_lsb_hz(fitted['dco'], ratio) / (ratio * FREF) * 1e6:.2f}")
        print(f"{end}_dco_drift_pct = {(fitted['dco_drift'][end] - 1) * 100:+.3f}")
        print(f"{end}_line_drift_pct = {(fitted['line_drift'][end] - 1) * 100:+.3f}")
    print(f"drift_temp_c = {fitted['other']:g}")
    settle_ns = fitted["settle_ns"]
    print(f"line_settle_ns = {settle_ns:.2f}")
    (folder / "law.svh").write_text(law_text(fitted["dco"], fitted["line"], fitted["dco_drift"], fitted["line_drift"]))
    image = build(folder)
    cpu_model = 0.0

    cold = []
    for end, ratio in ENDS.items():
        for index, wake in enumerate(WAKES):
            trace, seconds = run_case(folder, image, f"cold_{end}_{index}", "cold", ratio, COLD_CYCLES, settle_ns, wake,
                                      seed=1 + index)
            cpu_model += seconds
            found = lock_time_us(trace)
            print(f"# cold {ratio / 10:g} GHz, wake {wake:+g} Tpre: " + (f"locked at {found:.2f} us" if found else "no lock"))
            cold.append(found)
    relock, unrun = [], []
    for end, ratio in ENDS.items():
        for sign in (1, -1):
            for index, wake in enumerate(WAKES):
                name = f"relock_{end}_{'there' if sign > 0 else 'back'}_{index}"
                case = (f"relock {ratio / 10:g} GHz, {fitted['temp'] if sign < 0 else fitted['other']:g} C after standby,"
                        f" wake {wake:+g} Tpre")
                try:
                    trace, seconds = run_case(folder, image, name, "relock", ratio, RELOCK_CYCLES, settle_ns, wake, sign,
                                              seed=1 + index)
                except NoLock as error:
                    print(f"# {case}: not run, {error}")
                    unrun.append(name)
                    continue
                cpu_model += seconds
                found = relock_time_us(trace)
                print(f"# {case}: " + (f"within {RELOCK_PPM:g} ppm at {found:.2f} us" if found is not None else "no relock"))
                relock.append(found)
    if None in cold:
        print(f"# a cold start did not lock within {COLD_CYCLES / FREF * 1e6:g} us: cold_lock_us is that bound")
    print(f"cold_lock_us = {worst(cold, COLD_CYCLES / FREF * 1e6):.2f}")
    if unrun:
        print(f"# relock_us not given: {len(unrun)} of {len(unrun) + len(relock)} cases found no lock to start from")
    else:
        if None in relock:
            print(f"# a relock did not settle within {RELOCK_CYCLES / FREF * 1e6:g} us: relock_us is that bound")
        print(f"relock_us = {worst(relock, RELOCK_CYCLES / FREF * 1e6):.2f}")
    print(f"cpu_decks_min = {cpu_decks / 60:.2f}")
    sys.stdout.flush()

    if not reaches(fitted["dco"], TRACK_RATIOS[-1]):
        # the circuit misses the product clock: its rows go unmeasured, and the bench ends without error
        print(f"# rj_ps and track_bw_mhz not given: no band of the fitted DCO reaches {TRACK_RATIOS[-1] / 10:g} GHz")
        used = os.times()
        print(f"cpu_min = {(used.user + used.system + used.children_user + used.children_system) / 60:.2f}")
        print(f"wall_min = {(time.monotonic() - began) / 60:.2f}")
        return

    import noise  # model/noise.py
    fout = TRACK_RATIOS[-1] * FREF
    fit = {"fout_hz": fout, "lsb_hz": fine_lsb_hz(fitted["dco"], TRACK_RATIOS[-1]), **TRACK_GEAR,
           "latency_cycles": LATENCY_CYCLES, **codes_for(fitted["dco"], fitted["line"], TRACK_RATIOS[-1])}
    budget = noise.budget(env, fit)
    for name, value in sorted(budget.get("by_source", {}).items()):
        print(f"rj_{name}_ps = {float(value):.3f}")
    for name in ("limit_cycle_ps", "dsm_ps", "bandwidth_hz"):
        if name in budget:
            print(f"# noise budget {name}: {float(budget[name]):.4g}")
    print(f"rj_ps = {float(budget['rj_ps']):.3f}")
    sigma = detector_jitter_ps(budget)
    print(f"detector_jitter_ps = {sigma:.3f}")

    widths, unrun = [], []
    for ratio in TRACK_RATIOS:
        try:
            trace, seconds = run_case(folder, image, f"track_{ratio:g}", "track", ratio, TRACK_CYCLES, settle_ns,
                                      sigma_fs=int(round(sigma * 1000)), seed=7)
        except NoLock as error:
            print(f"# tracking bandwidth at {ratio / 10:g} GHz: not run, {error}")
            unrun.append(ratio)
            continue
        cpu_model += seconds
        if np.any(trace["locked"] < 0.5):
            raise ModelError(f"the loop left lock during the tracking run at {ratio / 10:g} GHz")
        frequencies, h = transfer(-trace["noise_ps"], trace["e_ps"])
        np.savetxt(folder / f"transfer_{ratio:g}.txt", np.column_stack([frequencies, np.abs(h), np.angle(h)]),
                   header="offset (Hz), |H|, phase (rad): reference phase to divider phase, with the detector jitter injected")
        found = bandwidth_hz(frequencies, h)
        print(f"# tracking bandwidth at {ratio / 10:g} GHz: {found / 1e6:.2f} MHz with {sigma:.3f} ps rms at the detector")
        widths.append(found)
    if unrun:
        print(f"# track_bw_mhz not given: no lock to start from at {', '.join(f'{r / 10:g} GHz' for r in unrun)}")
    else:
        print(f"track_bw_mhz = {max(widths) / 1e6:.2f}")
    print(f"cpu_model_min = {cpu_model / 60:.2f}")
    used = os.times()
    print(f"cpu_min = {(used.user + used.system + used.children_user + used.children_system) / 60:.2f}")
    print(f"wall_min = {(time.monotonic() - began) / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        sys.exit(f"model bench: {error}")
