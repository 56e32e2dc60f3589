import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import decks  # noqa: E402
import measure  # noqa: E402


class WindowFrequencies(unittest.TestCase):
    def test_each_window_its_own(self):
        first = np.arange(0, 10e-9, 1 / 3.0e9)
        second = 10e-9 + np.arange(0, 10e-9, 1 / 1.5e9)
        edges = np.concatenate([first, second])
        found = decks.window_frequencies(edges, [(0, 10e-9), (10e-9, 20e-9)], 1e-9)
        self.assertAlmostEqual(found[0] / 3.0e9, 1, places=9)
        self.assertAlmostEqual(found[1] / 1.5e9, 1, places=9)

    def test_settling_left_out(self):
        # a slow start inside the settling time must not pull the figure
        edges = np.concatenate([[0.0, 0.9e-9], 1e-9 + np.arange(0, 9e-9, 1 / 2.0e9)])
        found = decks.window_frequencies(edges, [(0, 10e-9)], 0.95e-9)
        self.assertAlmostEqual(found[0] / 2.0e9, 1, places=9)

    def test_empty_window_fails(self):
        edges = np.arange(0, 5e-9, 1 / 3.0e9)
        with self.assertRaises(measure.MeasureError):
            decks.window_frequencies(edges, [(0, 5e-9), (5e-9, 10e-9)], 1e-9)


class FineFor(unittest.TestCase):
    fines = [0, 256, 512, 768, 1023]

    def test_linear_band(self):
        found = [2.9e9 + 1e5 * fine for fine in self.fines]
        fine, lsb = decks.fine_for(2.9e9 + 1e5 * 421, self.fines, found)
        self.assertEqual(fine, 421)
        self.assertAlmostEqual(lsb / 1e5, 1, places=9)

    def test_slope_of_the_segment_that_holds_the_code(self):
        found = [1.0, 2.0, 4.0]
        fine, lsb = decks.fine_for(3.0, [0, 10, 20], found)
        self.assertEqual(fine, 15)
        self.assertAlmostEqual(lsb, 0.2)
        fine, lsb = decks.fine_for(1.5, [0, 10, 20], found)
        self.assertEqual(fine, 5)
        self.assertAlmostEqual(lsb, 0.1)

    def test_target_outside_fails(self):
        found = [2.9e9 + 1e5 * fine for fine in self.fines]
        with self.assertRaises(decks.BenchError):
            decks.fine_for(2.8e9, self.fines, found)
        with self.assertRaises(decks.BenchError):
            decks.fine_for(3.1e9, self.fines, found)

    def test_falling_or_short_fails(self):
        with self.assertRaises(decks.BenchError):
            decks.fine_for(2.95e9, [0, 512, 1023], [3.0e9, 2.95e9, 2.9e9])
        with self.assertRaises(decks.BenchError):
            decks.fine_for(2.95e9, [0, 512, 1023], [2.9e9, 3.0e9])


class BandFor(unittest.TestCase):
    bands = [4, 12, 20, 28]

    def test_geometric_bands(self):
        found = [1e9 * 1.02 ** band for band in self.bands]
        self.assertEqual(decks.band_for(1e9 * 1.02 ** 17, self.bands, found), 17)
        self.assertEqual(decks.band_for(1e9 * 1.02 ** 4.4, self.bands, found), 4)

    def test_outside_or_falling_fails(self):
        found = [1e9 * 1.02 ** band for band in self.bands]
        with self.assertRaises(decks.BenchError):
            decks.band_for(1e9, self.bands, found)
        with self.assertRaises(decks.BenchError):
            decks.band_for(1.3e9, self.bands, found[::-1])


class WindowSpans(unittest.TestCase):
    def test_known_span(self):
        period = 672e-12
        first = np.arange(0, 20e-9, period)
        last = first + 600e-12
        found = decks.window_spans(first, last, [(0, 10e-9), (10e-9, 20e-9)], 1e-9)
        self.assertTrue(np.allclose(found, 600e-12, atol=1e-16))

    def test_t8_before_any_t0_fails(self):
        first = np.arange(1e-9, 20e-9, 672e-12)
        last = np.arange(0.5e-9, 20e-9, 672e-12)
        with self.assertRaises(decks.BenchError):
            decks.window_spans(first, last, [(0, 10e-9)], 0.0)

    def test_a_dead_line_reads_nan(self):
        first = np.arange(0, 20e-9, 672e-12)
        found = decks.window_spans(first, np.array([1e-9, 2e-9, 15e-9]), [(0, 10e-9), (10e-9, 20e-9)], 0.0)
        # 1 ns pairs with the t0 edge at 672 ps, 2 ns with the one at 1344 ps
        self.assertAlmostEqual(found[0] * 1e12, (328 + 656) / 2, places=6)
        self.assertTrue(np.isnan(found[1]))


class ChainSpans(unittest.TestCase):
    def test_span_over_a_period(self):
        # eight stages of 150 ps make a 1200 ps span, longer than the 672 ps clock period
        first = np.arange(0, 20e-9, 672e-12)
        taps = [first + k * 150e-12 for k in range(9)]
        found = decks.chain_spans(taps, [(2e-9, 10e-9), (10e-9, 20e-9)], 0.0)
        self.assertTrue(np.allclose(np.array(found) * 1e12, 1200, atol=1e-6))

    def test_a_dead_stage_reads_nan(self):
        first = np.arange(0, 20e-9, 672e-12)
        taps = [first + k * 150e-12 for k in range(9)]
        taps[8] = np.array([3e-9])
        self.assertTrue(np.isnan(decks.chain_spans(taps, [(2e-9, 10e-9)], 0.0)[0]))


class DelayRange(unittest.TestCase):
    fines = [0, 341, 682, 1023]

    def table(self, rows):
        return np.array([[start + step * fine for fine in self.fines] for start, step in rows]) * 1e-12

    def test_widest_margin_wins_in_both_orders(self):
        # 672 ps at fine 900 on one range and at fine 500 on the other
        near_rail = (672 - 0.1 * 900, 0.1)
        middle = (672 - 0.2 * 500, 0.2)
        coarse, fine = decks.delay_range(self.table([near_rail, middle]), self.fines, 672e-12)
        self.assertEqual((coarse, fine), (1, 500))
        coarse, fine = decks.delay_range(self.table([middle, near_rail]), self.fines, 672e-12)
        self.assertEqual((coarse, fine), (0, 500))

    def test_no_range_fails(self):
        with self.assertRaises(decks.BenchError):
            decks.delay_range(self.table([(100, 0.1), (200, 0.1)]), self.fines, 672e-12)

    def test_dead_range_is_skipped(self):
        rows = self.table([(672 - 0.2 * 300, 0.2), (672 - 0.2 * 500, 0.2)])
        rows[1, 2] = np.nan
        self.assertEqual(decks.delay_range(rows, self.fines, 672e-12), (0, 300))

    def test_falling_range_is_skipped(self):
        falling = (900, -0.2)
        rising = (672 - 0.2 * 300, 0.2)
        coarse, fine = decks.delay_range(self.table([falling, rising]), self.fines, 672e-12)
        self.assertEqual((coarse, fine), (1, 300))


class Stimulus(unittest.TestCase):
    def test_pwl_drives_the_inverse(self):
        text = decks.pwl([0.0, 1e-9, 2e-9], [1, 0, 0])
        self.assertTrue(text.startswith("pwl(0 {0*vddl}"))
        self.assertIn("1.000000e-09 {0*vddl}", text)
        self.assertIn("1.050000e-09 {1*vddl}", text)
        self.assertNotIn("2.000000e-09", text)

    def test_levels_binary(self):
        self.assertEqual(decks.levels("npi", 6), {"npi0": 0, "npi1": 1, "npi2": 1})


class Refine(unittest.TestCase):
    def test_points_inside_the_rails(self):
        self.assertEqual(decks.refine_points(0, 1016), [(0, 895), (0, 959), (0, 1023)])
        self.assertEqual(decks.refine_points(2, 10), [(2, 0), (2, 64), (2, 128)])
        self.assertEqual(decks.refine_points(1, 500), [(1, 436), (1, 500), (1, 564)])

    def test_interpolates_either_half(self):
        points = [(0, 100), (0, 164), (0, 228)]
        found = np.array([600.0, 640.0, 700.0]) * 1e-12
        self.assertEqual(decks.refined_fine(points, found, 620e-12), 132)
        self.assertEqual(decks.refined_fine(points, found, 670e-12), 196)

    def test_extrapolates_and_holds_to_the_rails(self):
        points = [(0, 895), (0, 959), (0, 1023)]
        found = np.array([630.0, 650.0, 660.0]) * 1e-12
        self.assertEqual(decks.refined_fine(points, found, 620e-12), 863)
        self.assertEqual(decks.refined_fine(points, found, 700e-12), 1023)

    def test_merges_the_table_row(self):
        # the tt case: the period below the local read is interpolated against the row's 512 point
        points = [(0, 704), (0, 768), (0, 832)]
        found = np.array([719.7, 775.0, 793.4]) * 1e-12
        row = np.array([319.1, 486.3, 857.2]) * 1e-12
        self.assertEqual(decks.refined_fine(points, found, 672e-12, row), 665)
        self.assertEqual(decks.refined_fine(points, found, 672e-12), 649)
        self.assertEqual(decks.refined_fine(points, found, 800e-12, row), 832 + round(6.6 / 63.8 * 191))
        # a row that does not rise with the read is left out
        self.assertEqual(decks.refined_fine(points, found, 672e-12, row[::-1]), 649)

    def test_falling_or_dead_read_fails(self):
        points = [(0, 100), (0, 164), (0, 228)]
        with self.assertRaises(Exception):
            decks.refined_fine(points, np.array([650.0, 640.0, 700.0]) * 1e-12, 660e-12)
        with self.assertRaises(Exception):
            decks.refined_fine(points, np.array([650.0, np.nan, 700.0]) * 1e-12, 660e-12)


if __name__ == "__main__":
    unittest.main()
