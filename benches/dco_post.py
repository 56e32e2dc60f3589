"""Band edges, overlap, fine step and current of the DCO bench, from the waves that its deck wrote.

Each wave file holds the DCO's differential output, the band and fine codes read back at its
pins, the current of its own supply and how far its positive output sits below that supply. The
codes are taken from the file, so the schedule lives in the deck alone: the output's zero
crossings are grouped by the code they fall under, crossings in the first SETTLE seconds after a
code change (START after the ring first swings LIVE, at the start of a file) and in the last GUARD
before the next change are left out, and each group gives the frequency of one band at one fine
code over a whole number of periods.
"""

import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

NAMES = ["out", "band", "fine", "supply", "drop"]
LIVE = 0.1       # V of differential output from which the ring counts as started
START = 1.0e-9   # settling after the ring has started
SETTLE = 0.8e-9  # DAC and amplitude settling after a band step
GUARD = 0.15e-9  # before the next change, where the bits already move but their sum still reads old
FINE_CODES = 1023
TARGETS = {"2g975": 2.975e9, "1g5": 1.5e9}


def periods_frequency(rising, falling):
    """Frequency over the longest whole number of periods spanned by two crossing trains.

    Taking first and last crossing of the same direction cancels any duty-cycle error.
    """
    rising, falling = np.asarray(rising, float), np.asarray(falling, float)
    best = None
    for edges in (rising, falling):
        if edges.size >= 2 and (best is None or edges[-1] - edges[0] > best[-1] - best[0]):
            best = edges
    if best is None:
        raise measure.MeasureError("fewer than two crossings of either direction")
    return (best.size - 1) / (best[-1] - best[0])


def windows(columns, start=START, settle=SETTLE, guard=GUARD):
    """{(band, fine): (frequency, lowest drop, highest drop)} over the stretches of constant code.

    The drops are how far the positive output sits below the supply, at its high and its low.
    The fine code is read as its lowest or highest value, the only ones the deck sets.
    """
    time = columns["time"]
    band = np.rint(columns["band"]).astype(int)
    fine = np.rint(columns["fine"]).astype(int) * FINE_CODES
    code = band * (FINE_CODES + 1) + fine
    change = np.nonzero(np.diff(code))[0] + 1
    bounds = np.concatenate([[0], change, [time.size]])
    live = np.nonzero(np.abs(columns["out"]) > LIVE)[0]
    if live.size == 0:
        raise measure.MeasureError(f"the output never swings {LIVE} V")
    started = time[live[0]] + start
    rising = measure.crossings(time, columns["out"], 0.0, True)
    falling = measure.crossings(time, columns["out"], 0.0, False)
    found = {}
    for first, stop in zip(bounds[:-1], bounds[1:]):
        begin = max(time[first] + settle, started)
        end = time[stop - 1] - (guard if stop < time.size else 0.0)
        up = rising[(rising > begin) & (rising < end)]
        down = falling[(falling > begin) & (falling < end)]
        if up.size + down.size < 3:
            continue
        key = (int(band[first]), int(fine[first]))
        if key in found:
            raise measure.MeasureError(f"band {key[0]} at fine {key[1]} appears twice")
        inside = (time > begin) & (time < end)
        drop = columns["drop"][inside]
        found[key] = (periods_frequency(up, down), float(np.min(drop)), float(np.max(drop)))
    return found


def band_table(found, bands=64):
    """[(fmin, fmax)] in band order, each band at the lowest and highest fine code."""
    missing = [(band, fine) for band in range(bands) for fine in (0, FINE_CODES) if (band, fine) not in found]
    if missing:
        raise measure.MeasureError(f"{len(missing)} settings have no frequency, first {missing[0]}")
    table = [(found[band, 0][0], found[band, FINE_CODES][0]) for band in range(bands)]
    for band, (low, high) in enumerate(table):
        if not high > low:
            raise measure.MeasureError(f"band {band}: the highest fine code gives {high:g}, not above {low:g}")
    return table


def fine_step(table, target):
    """(band, fine code, step in Hz) where target falls inside a band, nearest the middle of its span."""
    best = None
    for band, (low, high) in enumerate(table):
        if low <= target <= high:
            share = (target - low) / (high - low)
            if best is None or abs(share - 0.5) < abs(best[1] - 0.5):
                best = (band, share, (high - low) / FINE_CODES)
    if best is None:
        raise measure.MeasureError(f"no band reaches {target / 1e9:g} GHz")
    band, share, step = best
    return band, int(round(share * FINE_CODES)), step


def summary(table):
    """Figures of a band table: extremes, least overlap, and the fine step near each target."""
    result = {
        "fmin_ghz": min(low for low, _ in table) / 1e9,
        "fmax_ghz": max(high for _, high in table) / 1e9,
        "overlap_min_pct": measure.overlap_pct(table),
    }
    for name, target in TARGETS.items():
        band, fine, step = fine_step(table, target)
        result[f"band_{name}"] = band
        result[f"fine_{name}"] = fine
        result[f"lsb_khz_{name}"] = step / 1e3
        result[f"lsb_ppm_{name}"] = step / target * 1e6
    return result


def figures(files):
    """Every figure of the bench, as {name: value}."""
    if not files:
        raise measure.MeasureError("no wave files")
    found, supply = {}, []
    for path in files:
        columns = measure.read_wrdata(path, NAMES)
        for key, value in windows(columns).items():
            if key in found:
                raise measure.MeasureError(f"band {key[0]} at fine {key[1]} appears in two files")
            found[key] = value
        supply.append(-float(np.mean(columns["supply"])))
    result = summary(band_table(found))
    result["i_vcc_ma"] = float(np.mean(supply)) * 1e3
    swings = [high - low for _, low, high in found.values()]
    result["out_swing_min_mv"] = min(swings) * 1e3
    result["out_swing_max_mv"] = max(swings) * 1e3
    result["out_high_drop_mv"] = max(low for _, low, _ in found.values()) * 1e3
    return result


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    files = sorted(glob.glob(os.path.join(folder, "dco_*.txt")))
    try:
        result = figures(files)
    except measure.MeasureError as error:
        print(f"dco_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
