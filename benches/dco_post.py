"""Band edges, overlap, fine step and current of the DCO bench, from the waves that its deck wrote.

Each wave file holds the DCO's differential output, the band and fine codes read back at its
pins, the current of its own supply and how far its positive output sits below that supply. The
codes are taken from the file, so the schedule lives in the deck alone: the output's zero
crossings are grouped by the code they fall under, crossings in the first SETTLE seconds after a
code change (START after the ring first swings LIVE, at the start of a file) and in the last GUARD
before the next change are left out, and each group gives the frequency of one band at one fine
code over a whole number of periods.

The settle file holds one run from the supplies ramping up from zero, with no initial condition,
at one code near 2.975 GHz: the settle time is when the frequency, over every later stretch of
SPAN periods, stays within TOLERANCE of its final value, which is read over the last FINAL of the
run and must itself have stopped moving.
"""

import glob
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

NAMES = ["out", "band", "fine", "supply", "drop"]
LIVE = 0.1       # V of differential output from which the ring counts as started
START = 30e-9    # settling after the ring has started (12 to 26 ns after the ramp): within 100 ppm by then
SETTLE = 0.8e-9  # DAC and amplitude settling after a band step
GUARD = 0.15e-9  # before the next change, where the bits already move but their sum still reads old
FINE_CODES = 1023
TARGETS = {"2g975": 2.975e9, "1g5": 1.5e9}
SETTLE_NAMES = ["out", "band", "fine"]
RAMP = 2e-9         # the supplies ramp from zero in the settle run, as in every transistor deck
TOLERANCE = 100e-6  # the DCO within 100 ppm of its final frequency
SPAN = 16           # periods a frequency reading spans, about 5 ns at 3 GHz
FINAL = 100e-9      # the end of the settle run (200 to 300 ns) that gives the final frequency
STILL = 25e-6       # the two halves of FINAL may differ by this much at most
NEAR = 0.03         # the settle code gives 2.975 GHz within 3 %
CODE_READ = 5e-9    # the code bits have followed the supplies up by then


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


def settle(time, out, ramp=RAMP, tolerance=TOLERANCE, span=SPAN, final=FINAL, still=STILL):
    """(settle time after the ramp, final frequency, drift over the final stretch) of one run.

    Frequency is read over SPAN periods ending at each rising zero crossing; the settle time is
    the end of the last such reading off the final frequency by more than tolerance, or the
    ring's first rising crossing if none is: a conservative time, up to SPAN periods late.
    """
    time, out = np.asarray(time, float), np.asarray(out, float)
    edges = measure.crossings(time, out, 0.0, True)
    if time[-1] - final < ramp or edges.size < 2 * span + 1:
        raise measure.MeasureError(f"{edges.size} rising crossings in {time[-1]:g} s: too short for a settle time")
    tail = edges[edges >= time[-1] - final]
    if tail.size < 2 * span + 1:
        raise measure.MeasureError(f"{tail.size} rising crossings in the final {final:g} s")
    middle = tail.size // 2
    first = middle / (tail[middle] - tail[0])
    second = (tail.size - 1 - middle) / (tail[-1] - tail[middle])
    drift = second / first - 1
    if abs(drift) > still:
        raise measure.MeasureError(f"the frequency still moves {drift * 1e6:.1f} ppm over the final {final:g} s")
    frequency = (tail.size - 1) / (tail[-1] - tail[0])
    readings = span / (edges[span:] - edges[:-span])
    off = np.nonzero(np.abs(readings / frequency - 1) > tolerance)[0]
    settled = edges[off[-1] + span] if off.size else edges[0]
    if settled > time[-1] - final:
        raise measure.MeasureError("the frequency is off its final value within the final stretch")
    return settled - ramp, frequency, drift


def settle_figures(path, target=TARGETS["2g975"], near=NEAR):
    """Figures of the settle run: its code, settle time, final frequency and drift."""
    columns = measure.read_wrdata(path, SETTLE_NAMES)
    band, fine = np.rint(columns["band"]).astype(int), np.rint(columns["fine"]).astype(int)
    late = columns["time"] > CODE_READ
    if np.any(band[late] != band[-1]) or np.any(fine[late] != fine[-1]):
        raise measure.MeasureError("the settle run's code changes after the ramp")
    settled, frequency, drift = settle(columns["time"], columns["out"])
    if abs(frequency / target - 1) > near:
        raise measure.MeasureError(f"the settle code runs at {frequency / 1e9:g} GHz, not near {target / 1e9:g}")
    return {"settle_ns": settled * 1e9, "settle_ghz": frequency / 1e9, "settle_drift_ppm": drift * 1e6,
            "settle_band": int(band[-1]), "settle_fine": int(fine[-1])}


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
        result |= settle_figures(os.path.join(folder, "settle.txt"))
    except measure.MeasureError as error:
        print(f"dco_post: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
