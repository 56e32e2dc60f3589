import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import dco_post  # noqa: E402
import measure  # noqa: E402

STEP = 2e-12


def wave(settings, window=3e-9, start=1.5e-9, kick=0.3e-9, offset=0.0):
    """Columns as the deck writes them: a sine that holds each (band, fine, Hz) for a window.

    Each window runs 5% fast for its first `kick` seconds, as a settling ring would, and the first
    for most of the start-up time as well.
    """
    pieces, phase = [], 0.0
    for index, (band, fine, frequency) in enumerate(settings):
        length = window + (start if index == 0 else 0.0)
        time = np.arange(0.0, length, STEP)
        fast = dco_post.START - 0.2e-9 if index == 0 else kick
        rate = np.where(time < fast, 1.05 * frequency, frequency)
        cycles = phase + np.cumsum(rate) * STEP
        phase = cycles[-1]
        out = 0.3 * np.sin(2 * np.pi * cycles) + offset
        pieces.append((np.full(time.size, band, float), np.full(time.size, fine / dco_post.FINE_CODES), out))
    band = np.concatenate([p[0] for p in pieces])
    fine = np.concatenate([p[1] for p in pieces])
    out = np.concatenate([p[2] for p in pieces])
    time = np.arange(band.size) * STEP
    drop = 0.15 - out / 2 + 0.01
    return {"time": time, "out": out, "band": band, "fine": fine, "supply": np.full(time.size, -4.4e-3), "drop": drop}


def write(path, columns):
    table = []
    for name in dco_post.NAMES:
        table += [columns["time"], columns[name]]
    np.savetxt(path, np.column_stack(table))


def ladder(bands=64, low=1.0e9, ratio=1.024, span=1.04):
    """{(band, fine): (Hz, drops)} with geometric band starts and a fixed relative fine span."""
    found = {}
    for band in range(bands):
        start = low * ratio ** band
        found[band, 0] = (start, 0.01, 0.31)
        found[band, dco_post.FINE_CODES] = (start * span, 0.01, 0.31)
    return found


class Windows(unittest.TestCase):
    def test_known_frequencies(self):
        settings = [(0, 0, 1.10e9), (1, 0, 1.70e9), (2, 0, 1.30e9)]
        found = dco_post.windows(wave(settings))
        for band, fine, frequency in settings:
            self.assertAlmostEqual(found[band, fine][0] / frequency, 1.0, places=4)

    def test_settling_left_out(self):
        found = dco_post.windows(wave([(5, 0, 2.0e9), (6, 0, 2.2e9)]))
        self.assertAlmostEqual(found[6, 0][0] / 2.2e9, 1.0, places=4)

    def test_duty_cancels(self):
        found = dco_post.windows(wave([(0, 1023, 1.5e9), (1, 1023, 1.6e9)], offset=0.1))
        self.assertAlmostEqual(found[0, 1023][0] / 1.5e9, 1.0, places=4)
        self.assertAlmostEqual(found[1, 1023][0] / 1.6e9, 1.0, places=4)

    def test_fine_code_read(self):
        found = dco_post.windows(wave([(3, 1023, 2.0e9)]))
        self.assertEqual(list(found), [(3, 1023)])

    def test_late_start(self):
        # the ring swings only 5 mV for its first 2.5 ns: the first window must not count that
        columns = wave([(0, 0, 1.0e9), (1, 0, 1.1e9)], window=4e-9)
        columns["out"] = np.where(columns["time"] < 2.5e-9, columns["out"] / 60, columns["out"])
        found = dco_post.windows(columns)
        self.assertAlmostEqual(found[0, 0][0] / 1.0e9, 1.0, places=4)

    def test_never_starts(self):
        columns = wave([(0, 0, 1.0e9)])
        columns["out"] = columns["out"] / 60
        with self.assertRaises(measure.MeasureError):
            dco_post.windows(columns)

    def test_repeated_setting(self):
        with self.assertRaises(measure.MeasureError):
            dco_post.windows(wave([(4, 0, 2.0e9), (5, 0, 2.1e9), (4, 0, 2.0e9)]))

    def test_too_few_crossings(self):
        with self.assertRaises(measure.MeasureError):
            dco_post.periods_frequency([1e-9], [])


class Table(unittest.TestCase):
    def test_extremes_and_overlap(self):
        result_table = dco_post.band_table(ladder())
        self.assertAlmostEqual(min(low for low, _ in result_table), 1.0e9)
        self.assertAlmostEqual(max(high for _, high in result_table), 1.0e9 * 1.024 ** 63 * 1.04)
        # each band starts 2.4% up and spans 4%: 1.6/4 of a span is shared
        self.assertAlmostEqual(measure.overlap_pct(result_table), 40.0, delta=0.5)

    def test_highest_anywhere(self):
        # the widest band's top lies above the last band's top; and the plain ladder, where it does not
        table = dco_post.band_table(ladder())
        wide = list(table)
        wide[62] = (wide[62][0], wide[63][1] * 1.01)
        self.assertAlmostEqual(dco_post.summary(wide)["fmax_ghz"], wide[62][1] / 1e9)
        self.assertAlmostEqual(dco_post.summary(table)["fmax_ghz"], table[63][1] / 1e9)

    def test_missing_band(self):
        found = ladder()
        del found[17, 0]
        with self.assertRaises(measure.MeasureError):
            dco_post.band_table(found)

    def test_fine_sign(self):
        found = ladder()
        found[9, 0], found[9, dco_post.FINE_CODES] = found[9, dco_post.FINE_CODES], found[9, 0]
        with self.assertRaises(measure.MeasureError):
            dco_post.band_table(found)

    def test_fine_step_known(self):
        table = [(2.0e9, 2.1e9), (2.9e9, 3.0e9), (3.0e9, 3.2e9)]
        band, fine, step = dco_post.fine_step(table, 2.975e9)
        self.assertEqual(band, 1)
        self.assertEqual(fine, round(0.75 * 1023))
        self.assertAlmostEqual(step, 0.1e9 / 1023)

    def test_fine_step_prefers_middle(self):
        # 3.05 GHz lies in both bands: 0.75 of the first, 0.25 of the second; equally far, in both orders
        for table, want in (([(2.9e9, 3.1e9), (3.0e9, 3.2e9), (3.04e9, 3.06e9)], 2),
                            ([(3.04e9, 3.06e9), (2.9e9, 3.1e9)], 0)):
            self.assertEqual(dco_post.fine_step(table, 3.05e9)[0], want)

    def test_fine_step_out_of_range(self):
        with self.assertRaises(measure.MeasureError):
            dco_post.fine_step([(1.0e9, 1.1e9)], 2.975e9)


class Files(unittest.TestCase):
    def test_figures_from_files(self):
        found = ladder(bands=64, low=1.0e9, ratio=1.024, span=1.04)
        with tempfile.TemporaryDirectory() as folder:
            for fine in (0, dco_post.FINE_CODES):
                for quarter in range(4):
                    settings = [(band, fine, found[band, fine][0]) for band in range(16 * quarter, 16 * quarter + 16)]
                    write(os.path.join(folder, f"dco_{quarter + 4 * (fine > 0)}.txt"), wave(settings, window=2.5e-9))
            files = sorted(os.path.join(folder, name) for name in os.listdir(folder))
            result = dco_post.figures(files)
        self.assertAlmostEqual(result["fmin_ghz"], 1.0, places=3)
        self.assertAlmostEqual(result["overlap_min_pct"], 40.0, delta=1.0)
        self.assertAlmostEqual(result["i_vcc_ma"], 4.4, places=6)
        band = result["band_2g975"]
        self.assertAlmostEqual(result["lsb_khz_2g975"], found[band, 0][0] * 0.04 / 1023 / 1e3, delta=1.0)
        # the sine swings 0.6 V differential, 0.3 V at each output, 10 mV below the supply at its high
        self.assertAlmostEqual(result["out_swing_min_mv"], 300.0, delta=1.0)
        self.assertAlmostEqual(result["out_high_drop_mv"], 10.0, delta=0.5)
        self.assertAlmostEqual(result["lsb_ppm_2g975"], result["lsb_khz_2g975"] * 1e3 / 2.975e9 * 1e6)

    def test_no_files(self):
        with self.assertRaises(measure.MeasureError):
            dco_post.figures([])

    def test_garbled_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "dco_0.txt")
            with open(path, "w") as handle:
                handle.write("0 1 2\n3 4 5\n")
            with self.assertRaises(measure.MeasureError):
                dco_post.figures([path])


if __name__ == "__main__":
    unittest.main()
