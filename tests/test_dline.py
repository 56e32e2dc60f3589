import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import decks  # noqa: E402
import dline  # noqa: E402

PS = 1e-12


class Uncovered(unittest.TestCase):
    def test_whole_span_reached(self):
        ranges = [(500 * PS, 800 * PS), (750 * PS, 1100 * PS), (1000 * PS, 1500 * PS)]
        self.assertAlmostEqual(dline.uncovered(ranges) / PS, 0, places=6)

    def test_gaps_add_up(self):
        # 700 to 720 and 1400 to 1470 are reached by no range
        ranges = [(600 * PS, 700 * PS), (720 * PS, 1000 * PS), (900 * PS, 1400 * PS)]
        self.assertAlmostEqual(dline.uncovered(ranges) / PS, 90, places=6)

    def test_order_of_ranges_does_not_matter(self):
        ranges = [(900 * PS, 1400 * PS), (600 * PS, 700 * PS), (720 * PS, 1000 * PS)]
        self.assertAlmostEqual(dline.uncovered(ranges) / PS, 90, places=6)

    def test_ranges_outside_count_nothing(self):
        ranges = [(100 * PS, 500 * PS), (1500 * PS, 2000 * PS)]
        self.assertAlmostEqual(dline.uncovered(ranges) / PS, 870, places=6)

    def test_nested_range(self):
        ranges = [(600 * PS, 1470 * PS), (700 * PS, 800 * PS)]
        self.assertAlmostEqual(dline.uncovered(ranges) / PS, 0, places=6)

    def test_missing_edge_fails(self):
        with self.assertRaises(decks.BenchError):
            dline.uncovered([(600 * PS, float("nan"))])


class Guess(unittest.TestCase):
    def test_fixed_point_of_a_span_that_moves_with_its_clock(self):
        # span at fine 512 = 812 ps + 0.1 (period - 1000 ps): it meets its period at 791.1 ps
        fines = [0, 512, 1023]
        clocks = [2.975e9, 1.5e9]

        def span(period, fine):
            return (300 + fine) * PS + 0.1 * (period - 1000 * PS)

        rows = [[span(2 / clock, fine) for fine in fines] for clock in clocks]
        found = dline.guess(rows, clocks, 512, fines)
        self.assertAlmostEqual(found / PS, 712 / 0.9, delta=1e-6)
        self.assertAlmostEqual(found, span(found, 512), delta=1e-18)

    def test_clock_that_fails_is_left_out(self):
        rows = [[float("nan")] * 3, [500 * PS, 1000 * PS, 1500 * PS]]
        self.assertAlmostEqual(dline.guess(rows, [2.975e9, 1.5e9], 256, [0, 512, 1023]) / PS, 750, places=6)

    def test_no_clock_fails(self):
        with self.assertRaises(decks.BenchError):
            dline.guess([[float("nan")] * 3] * 2, [2.975e9, 1.5e9], 256, [0, 512, 1023])


class Served(unittest.TestCase):
    def test_ends(self):
        self.assertEqual(dline.served(300 * PS), dline.LOW)
        self.assertEqual(dline.served(2000 * PS), dline.HIGH)
        self.assertEqual(dline.served(900 * PS), 900 * PS)

    def test_edge_between_the_clocks(self):
        # the same row at both clocks: the edge is the span at the code
        rows = [[700 * PS, 900 * PS, 1100 * PS]] * 2
        self.assertAlmostEqual(dline.edge(rows, [2.975e9, 1.5e9], 256, [0, 512, 1023]) / PS, 800, places=6)
        rows = [[300 * PS, 400 * PS, 500 * PS]] * 2
        self.assertEqual(dline.edge(rows, [2.975e9, 1.5e9], 256, [0, 512, 1023]), dline.LOW)


class EdgeInside(unittest.TestCase):
    fines = [0, 512, 1023]
    clocks = [2.975e9, 1.5e9]

    def test_top_that_fails_falls_back_inward(self):
        nan = float("nan")
        rows = [[nan, nan, nan], [1000 * PS, 1300 * PS, nan]]
        self.assertAlmostEqual(dline.edge(rows, self.clocks, 959, self.fines) / PS, 1300, places=6)

    def test_bottom_that_fails_falls_back_inward(self):
        nan = float("nan")
        rows = [[nan, nan, nan], [nan, 800 * PS, 1300 * PS]]
        self.assertAlmostEqual(dline.edge(rows, self.clocks, 64, self.fines) / PS, 800, places=6)

    def test_lone_point_between_failures(self):
        nan = float("nan")
        rows = [[nan, nan, nan], [nan, 1300 * PS, nan]]
        self.assertAlmostEqual(dline.edge(rows, self.clocks, 64, self.fines) / PS, 1300, places=6)

    def test_nothing_passes_fails(self):
        nan = float("nan")
        with self.assertRaises(decks.BenchError):
            dline.edge([[nan] * 3] * 2, self.clocks, 959, self.fines)


class TableLsb(unittest.TestCase):
    fines = [0, 512, 1023]

    def test_segment_that_holds_the_target(self):
        row = [500 * PS, 756 * PS, 1267 * PS]
        self.assertAlmostEqual(dline.table_lsb(row, self.fines, 600 * PS) / PS, 0.5, places=9)
        self.assertAlmostEqual(dline.table_lsb(row, self.fines, 1000 * PS) / PS, 1.0, places=9)

    def test_outside_or_falling_fails(self):
        with self.assertRaises(decks.BenchError):
            dline.table_lsb([500 * PS, 756 * PS, 1267 * PS], self.fines, 1300 * PS)
        with self.assertRaises(decks.BenchError):
            dline.table_lsb([756 * PS, 500 * PS, 1267 * PS], self.fines, 600 * PS)
        with self.assertRaises(decks.BenchError):
            dline.table_lsb([500 * PS, float("nan"), 1267 * PS], self.fines, 600 * PS)


class Order(unittest.TestCase):
    def test_every_point_once_with_few_coarse_steps(self):
        points = dline.order([2.975e9, 1.5e9])
        keys = [(coarse, fine, clock) for coarse, fine, clock, _ in points]
        self.assertEqual(len(set(keys)), 24)
        settles = [settle for *_, settle in points]
        self.assertEqual(settles.count(dline.SETTLE["coarse"]), 7)
        self.assertEqual(settles.count(dline.SETTLE["clock"]), 1)
        self.assertEqual(settles[0], dline.SETTLE["coarse"])


class Overlap(unittest.TestCase):
    def test_share_of_the_lower_range(self):
        self.assertAlmostEqual(dline.overlap_pct([400, 700], [600, 1000]), 100 / 3, places=9)

    def test_gap_is_negative(self):
        self.assertAlmostEqual(dline.overlap_pct([400, 600], [700, 1000]), -50, places=9)

    def test_out_of_order_fails(self):
        with self.assertRaises(decks.BenchError):
            dline.overlap_pct([600, 1000], [400, 700])
        with self.assertRaises(decks.BenchError):
            dline.overlap_pct([600, float("nan")], [700, 1000])


class ClockSources(unittest.TestCase):
    def test_each_window_at_its_frequency(self):
        plus, minus = dline.clock_sources([(0, 20e-9, 3e9), (20e-9, 40e-9, 1.5e9)])
        points = np.array([float(x) for x in plus[4:-1].split()]).reshape(-1, 2)[1:]
        times = points[::2, 0] + dline.EDGE / 2
        steps = np.diff(times)
        self.assertAlmostEqual(np.median(steps[times[1:] < 20e-9]) * 3e9, 0.5, places=4)
        self.assertAlmostEqual(np.median(steps[times[:-1] > 20e-9]) * 1.5e9, 0.5, places=4)
        # the two sides swing opposite ways
        other = np.array([float(x) for x in minus[4:-1].split()]).reshape(-1, 2)[1:]
        self.assertTrue(np.all(points[:, 1] + other[:, 1] == -0.3))


if __name__ == "__main__":
    unittest.main()
