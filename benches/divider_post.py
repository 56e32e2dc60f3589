"""Ratio errors and div edge errors of the divider bench, from the waves that its deck wrote.

Each wave file holds the prescaler's input clock (differential), div and the buffered code nets;
the clock's frequency may change from one run of codes to the next.
The codes are read back from the file, so the deck's schedule lives in the deck alone: div edges
are grouped into runs of constant Ndiv and Npi, the first cycles of each run are left out while
the counter and the walk settle, and each run is held to 2 (Ndiv + Npi/8) input cycles a div cycle.
"""

import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

NAMES = ["clock", "div", "n0", "n1", "n2", "n3", "npi0", "npi1", "npi2"]
SETTLE = 2  # div cycles left out after a code change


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
    bit = {name: (columns[name][index] > threshold).astype(int) for name in NAMES[2:]}
    ndiv = bit["n0"] + 2 * bit["n1"] + 4 * bit["n2"] + 8 * bit["n3"]
    npi = bit["npi0"] + 2 * bit["npi1"] + 4 * bit["npi2"]
    return ndiv, npi


def runs(columns, settle=SETTLE):
    """(ndiv, npi, div edges) for each stretch of constant codes, settling cycles left out."""
    time = columns["time"]
    threshold = levels(columns["div"])
    div = measure.crossings(time, columns["div"], threshold)
    if div.size < 2:
        raise measure.MeasureError(f"{div.size} div edges")
    ndiv, npi = codes_at(columns, div, threshold)
    found = []
    start = 0
    for stop in range(1, div.size + 1):
        if stop == div.size or ndiv[stop] != ndiv[start] or npi[stop] != npi[start]:
            edges = div[start + settle:stop]
            if edges.size >= 2:
                found.append((int(ndiv[start]), int(npi[start]), edges))
            start = stop
    return found


def edge_errors(fast, slow, ratio):
    """Each slow edge's time error against where the ratio puts it, in seconds."""
    phase = measure.phase_at(fast, slow)
    drift = phase - phase[0] - ratio * np.arange(slow.size)
    period = np.median(np.diff(fast))
    return drift * period


def evaluate(columns, settle=SETTLE):
    """Ratio errors and the worst div edge error (s) over every run of one wave file."""
    clock = measure.crossings(columns["time"], columns["clock"], 0.0)
    if clock.size < 3:
        raise measure.MeasureError(f"{clock.size} clock edges")
    found = runs(columns, settle)
    if not found:
        raise measure.MeasureError("no stretch of constant codes holds two div edges")
    errors, worst, report = 0, 0.0, []
    for ndiv, npi, div in found:
        div = div[(div > clock[0]) & (div < clock[-1])]
        if div.size < 2:
            continue
        ratio = 2 * (ndiv + npi / 8)
        missed = measure.ratio_errors(clock, div, ratio)
        error = edge_errors(clock, div, ratio)
        errors += missed
        worst = max(worst, float(np.max(np.abs(error))))
        inside = clock[(clock >= div[0]) & (clock <= div[-1])]
        frequency = measure.frequency(inside)
        report.append((ndiv, npi, frequency, div.size - 1, missed, float(np.max(np.abs(error)))))
    if not report:
        raise measure.MeasureError("no stretch of constant codes holds two div edges while the clock runs")
    return errors, worst, report


def main(folder):
    paths = sorted(glob.glob(os.path.join(folder, "divider_*.txt")))
    if not paths:
        raise measure.MeasureError(f"no divider waves in {folder}")
    errors, worst = 0, 0.0
    for path in paths:
        columns = measure.read_wrdata(path, NAMES)
        count, error, report = evaluate(columns)
        errors += count
        worst = max(worst, error)
        for ndiv, npi, frequency, cycles, missed, edge in report:
            print(f"# {frequency / 1e9:.3f} GHz Ndiv {ndiv} Npi {npi}: {cycles} cycles, {missed} wrong, worst edge {edge * 1e12:.1f} ps")
    print(f"ratio_errors = {errors}")
    print(f"edge_error_ps = {worst * 1e12:.2f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR", "."))
    except measure.MeasureError as error:
        print(f"divider_post: {error}", file=sys.stderr)
        sys.exit(1)
