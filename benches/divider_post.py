"""Ratio errors and div edge errors of the divider bench, from the waves that its deck wrote.

Each wave file holds the prescaler's input clock (differential), div, the buffered code nets and
the counter's reset; the clock's frequency may change from one segment to the next.
The codes are read back from the file, so the deck's schedule lives in the deck alone. A segment
runs from a release of the reset, or from a change of Ndiv, to the next; its first cycle is left
out. Npi may change inside a segment, between two div edges. The accumulator registers Npi and its
direction one clock period before each div edge but the first after a release, and presents them
to the mux and the counter one divider cycle later, so the cycle from div edge k walks, and counts
Ndiv + (Npi >= 5) for, the Npi read at edge k - 1; the first two cycles after a release walk the
reset state (nothing). Every div edge is held to where the codes
put it, in clock cycles counted from the segment's first edge kept, to a quarter of a tap (a tap
is an eighth of a prescaler period, two clock cycles).
"""

import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

NAMES = ["clock", "div", "n0", "n1", "n2", "n3", "npi0", "npi1", "npi2", "rst"]
SETTLE = 1  # div cycles left out after a release of the reset or a change of Ndiv
TOLERANCE = 2 / 8 / 4  # a quarter tap, in clock cycles


def levels(value):
    """Mid level of a CMOS waveform that swings at least 0.5 V."""
    low, high = float(np.min(value)), float(np.max(value))
    if high - low < 0.5:
        raise measure.MeasureError(f"a CMOS net swings only {high - low:.3f} V")
    return (low + high) / 2


def codes_at(columns, times, threshold):
    """Ndiv and Npi read from the code nets at each of the given times."""
    time = columns["time"]
    index = np.clip(np.searchsorted(time, times), 0, time.size - 1)
    bit = {name: (columns[name][index] > threshold).astype(int) for name in NAMES[2:9]}
    ndiv = bit["n0"] + 2 * bit["n1"] + 4 * bit["n2"] + 8 * bit["n3"]
    npi = bit["npi0"] + 2 * bit["npi1"] + 4 * bit["npi2"]
    return ndiv, npi


def walk(npi):
    """Taps the select walks in a divider cycle: forward Npi, or back 8 - Npi from Npi 5 on."""
    npi = np.asarray(npi)
    return np.where(npi <= 4, npi, npi - 8)


def cycle_ratios(ndiv, walked):
    """Clock cycles of each divider cycle: 2 (Ndiv + (Npi >= 5) + walk/8), with the Npi that the cycle
    walks (registered at the edge before the one that opens it), so the count and the walk agree."""
    ndiv, walked = np.asarray(ndiv), np.asarray(walked)
    return 2 * (ndiv + (walked >= 5).astype(int) + walk(walked) / 8)


def releases(columns):
    """Times at which the reset falls, the file's start counted as one."""
    rst = columns.get("rst")
    if rst is None:
        raise measure.MeasureError("the waves hold no reset net")
    start = [float(columns["time"][0])]
    if np.max(rst) - np.min(rst) < 0.5:
        if np.max(rst) > 0.6:
            raise measure.MeasureError("the reset is held through the whole run")
        return np.array(start)
    return np.concatenate([start, measure.crossings(columns["time"], rst, levels(rst), rising=False)])


def segments(columns, settle=SETTLE):
    """(ndiv, walked, div edges) for each stretch between releases and Ndiv changes, settling cycles
    left out. walked[j] is the Npi that the cycle from edge j walks: the Npi read at the edge
    before it, or the reset state (0) where that edge is the first after a release or none.
    """
    time = columns["time"]
    threshold = levels(columns["div"])
    div = measure.crossings(time, columns["div"], threshold)
    if div.size < 2:
        raise measure.MeasureError(f"{div.size} div edges")
    ndiv, npi = codes_at(columns, div, threshold)
    starts = releases(columns)
    owner = np.searchsorted(starts, div) - 1
    found = []
    start = 0
    for stop in range(1, div.size + 1):
        if stop == div.size or owner[stop] != owner[start] or ndiv[stop] != ndiv[start]:
            keep = slice(start + settle, stop)
            if div[keep].size >= 2:
                index = np.arange(start + settle, stop)
                first_after = np.searchsorted(owner, owner[index])   # each edge's release's first edge
                walked = np.where(index - 1 > first_after, npi[np.maximum(index - 1, 0)], 0)
                found.append((ndiv[keep], walked, div[keep]))
            start = stop
    return found


def edge_errors(fast, slow, ratios):
    """Each slow edge's error, in fast cycles, against where the cycle ratios put it from the first."""
    phase = measure.phase_at(fast, slow)
    return phase[1:] - phase[0] - np.cumsum(ratios)


def evaluate(columns, settle=SETTLE):
    """Wrong div edges and the worst div edge error (s) over every segment of one wave file.

    An edge is wrong when it lies more than a quarter tap from where the codes put it; an edge
    after a lost or gained cycle stays wrong, as does every one after it.
    """
    clock = measure.crossings(columns["time"], columns["clock"], 0.0)
    if clock.size < 3:
        raise measure.MeasureError(f"{clock.size} clock edges")
    found = segments(columns, settle)
    if not found:
        raise measure.MeasureError("no segment holds two div edges after settling")
    errors, worst, report = 0, 0.0, []
    for ndiv, walked, div in found:
        inside = (div > clock[0]) & (div < clock[-1])
        ndiv, walked, div = ndiv[inside], walked[inside], div[inside]
        if div.size < 2:
            continue
        period = np.median(np.diff(clock[(clock >= div[0]) & (clock <= div[-1])]))
        error = edge_errors(clock, div, cycle_ratios(ndiv[:-1], walked[:-1]))
        wrong = np.abs(error) > TOLERANCE
        errors += int(np.count_nonzero(wrong))
        worst = max(worst, float(np.max(np.abs(error))) * period)
        frequency = 1 / period
        for value in dict.fromkeys(walked[:-1].tolist()):
            mine = walked[:-1] == value
            report.append((int(ndiv[0]), int(value), frequency, int(np.count_nonzero(mine)),
                           int(np.count_nonzero(wrong[mine])), float(np.max(np.abs(error[mine]))) * period))
    if not report:
        raise measure.MeasureError("no segment holds two div edges while the clock runs")
    return errors, worst, report


def main(folder):
    paths = sorted(glob.glob(os.path.join(folder, "divider_*.txt")))
    if not paths:
        raise measure.MeasureError(f"no divider waves in {folder}")
    errors, worst, reports = 0, 0.0, []
    for path in paths:
        columns = measure.read_wrdata(path, NAMES)
        count, error, report = evaluate(columns)
        errors += count
        worst = max(worst, error)
        reports += report
        for ndiv, npi, frequency, cycles, missed, edge in report:
            print(f"# {frequency / 1e9:.3f} GHz Ndiv {ndiv} Npi {npi}: {cycles} cycles, {missed} wrong, worst edge {edge * 1e12:.1f} ps")
    print(f"ratio_errors = {errors}")
    print(f"edge_error_ps = {worst * 1e12:.2f}")
    return reports


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except measure.MeasureError as error:
        print(f"divider_post: {error}", file=sys.stderr)
        sys.exit(1)
