import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import dco_post  # noqa: E402
import measure  # noqa: E402

STEP = 2e-12


def wave(settings, window=3e-9, start=dco_post.START + 0.5e-9, kick=0.3e-9, offset=0.0):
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


def settling(stop=400e-9, final=2.975e9, step=2e-12, offset=0.01, tau=10e-9, ring=0.0, drift=0.0):
    """Time and output of a ring at final Hz, off by offset * exp(-t / tau) from its start.

    ring > 0 makes the offset swing around zero at that frequency as it decays; drift adds a
    steady slope in relative frequency per second.
    """
    time = np.arange(0.0, stop, step)
    error = offset * np.exp(-time / tau) * (np.cos(2 * np.pi * ring * time) if ring else 1.0) + drift * time
    cycles = np.cumsum(final * (1 + error)) * step
    return time, 0.3 * np.sin(2 * np.pi * (cycles + 0.25))


class Settle(unittest.TestCase):
    def test_known_time(self):
        # 1 % off decaying with 10 ns: within 100 ppm from 10 ns * ln(100) = 46 ns, read at most 16 periods late
        for offset in (0.01, -0.01):
            settled, frequency, drift = dco_post.settle(*settling(offset=offset))
            self.assertGreater(settled, 46.05e-9 - dco_post.RAMP - 0.5e-9)
            self.assertLess(settled, 46.05e-9 - dco_post.RAMP + dco_post.SPAN / 2.975e9 + 0.5e-9)
            self.assertAlmostEqual(frequency / 2.975e9, 1.0, places=6)
            self.assertLess(abs(drift), 2e-6)

    def test_slower_is_later(self):
        fast = dco_post.settle(*settling(tau=10e-9))[0]
        slow = dco_post.settle(*settling(tau=20e-9))[0]
        self.assertAlmostEqual(slow + dco_post.RAMP, 2 * (fast + dco_post.RAMP), delta=dco_post.SPAN / 2.975e9 + 1e-9)

    def test_last_excursion_counts(self):
        # a ringing offset first enters the band early; the time is its last excursion, past 46 ns
        settled = dco_post.settle(*settling(ring=20e6))[0]
        plain = dco_post.settle(*settling())[0]
        self.assertLessEqual(settled, plain + 1e-9)
        self.assertGreater(settled, 30e-9)

    def test_settled_from_start(self):
        time, out = settling(offset=0.0)
        settled = dco_post.settle(time, out)[0]
        self.assertLess(settled, 1e-9 - dco_post.RAMP + 1e-9)

    def test_still_moving(self):
        # 100 ppm over the final 100 ns, 50 between its halves: no final value to settle to
        with self.assertRaises(measure.MeasureError):
            dco_post.settle(*settling(drift=100e-6 / 100e-9))

    def test_never_settles_in_time(self):
        # off by 1 % decaying with 40 ns: still 700 ppm off when the final stretch begins
        with self.assertRaises(measure.MeasureError):
            dco_post.settle(*settling(tau=40e-9, stop=200e-9, offset=0.1))

    def test_too_short(self):
        with self.assertRaises(measure.MeasureError):
            dco_post.settle(*settling(stop=50e-9))


def settle_file(path, band=46, fine=422, **kwargs):
    time, out = settling(**kwargs)
    # the code bits follow the supplies up in the first 2 ns
    rise = np.clip(time / dco_post.RAMP, 0.0, 1.0)
    columns = [time, out, time, band * rise, time, fine * rise]
    np.savetxt(path, np.column_stack(columns))


class SettleFile(unittest.TestCase):
    def test_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "settle.txt")
            settle_file(path, stop=300e-9, step=4e-12)
            result = dco_post.settle_figures(path)
        self.assertEqual((result["settle_band"], result["settle_fine"]), (46, 422))
        self.assertAlmostEqual(result["settle_ghz"], 2.975, places=4)
        self.assertGreater(result["settle_ns"], 43.5)
        self.assertLess(result["settle_ns"], 50.0)

    def test_far_from_target(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "settle.txt")
            settle_file(path, stop=300e-9, step=4e-12, final=2.2e9)
            with self.assertRaises(measure.MeasureError):
                dco_post.settle_figures(path)

    def test_code_moves(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "settle.txt")
            time, out = settling(stop=300e-9, step=4e-12)
            fine = np.where(time > 100e-9, 423.0, 422.0)
            np.savetxt(path, np.column_stack([time, out, time, np.full(time.size, 46.0), time, fine]))
            with self.assertRaises(measure.MeasureError):
                dco_post.settle_figures(path)

    def test_missing_and_garbled(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "settle.txt")
            with self.assertRaises(measure.MeasureError):
                dco_post.settle_figures(path)
            with open(path, "w") as handle:
                handle.write("0 1 2 3\n4 5 6 7\n")
            with self.assertRaises(measure.MeasureError):
                dco_post.settle_figures(path)


if __name__ == "__main__":
    unittest.main()
