import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import decks  # noqa: E402
import dline  # noqa: E402

PS = 1e-12
NS = 1e-9


def line_taps(starts, span, stages=8):
    """Edges of nine taps: each t0 edge in starts, then equal stage delays up to span."""
    return [np.asarray(starts, float) + span * k / stages for k in range(stages + 1)]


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


class FixedPoint(unittest.TestCase):
    def test_span_that_moves_with_its_clock(self):
        # span = 712 ps + 0.1 (period - 1000 ps): it meets its period at 680 ps
        def span(period):
            return 712 * PS + 0.1 * (period - 1000 * PS)

        found = dline.fixed_point((1470 * PS, span(1470 * PS)), (900 * PS, span(900 * PS)))
        self.assertAlmostEqual(found / PS, 612 / 0.9, places=6)
        # the reads in either order give the same point
        self.assertAlmostEqual(dline.fixed_point((900 * PS, span(900 * PS)), (1470 * PS, span(1470 * PS))), found, delta=1e-18)

    def test_same_clock_is_the_read(self):
        self.assertEqual(dline.fixed_point((1470 * PS, 1600 * PS), (1470 * PS, 1601 * PS)), 1601 * PS)

    def test_missing_or_runaway_fails(self):
        with self.assertRaises(decks.BenchError):
            dline.fixed_point((1470 * PS, float("nan")), (900 * PS, 900 * PS))
        with self.assertRaises(decks.BenchError):
            dline.fixed_point((1000 * PS, 1000 * PS), (900 * PS, 850 * PS))


class Served(unittest.TestCase):
    def test_ends(self):
        self.assertEqual(dline.served(300 * PS), dline.LOW)
        self.assertEqual(dline.served(2000 * PS), dline.HIGH)
        self.assertEqual(dline.served(900 * PS), 900 * PS)


class Rails(unittest.TestCase):
    def test_extrapolated_along_the_range(self):
        # 1 ps a LSB: the edges at 64 and 959 put the rails 64 ps outside them
        bottom, top = dline.rails(664 * PS, 1559 * PS)
        self.assertAlmostEqual(bottom / PS, 600, places=6)
        self.assertAlmostEqual(top / PS, 1623, places=6)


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


class Order(unittest.TestCase):
    def test_edges_once_with_one_step_a_range(self):
        codes = dline.order()
        self.assertEqual(codes[:2], [(0, 0), (0, 64)])
        self.assertEqual(sorted(codes[1:]), [(c, f) for c in range(4) for f in (64, 959)])
        kinds = [dline.kind(last, code) for last, code in zip([None] + codes[:-1], codes)]
        self.assertEqual(kinds, ["start", "step", "wide", "coarse", "wide", "coarse", "wide", "coarse", "wide"])

    def test_kind_of_a_clock_change(self):
        self.assertEqual(dline.kind((1, 64, 2e9), (1, 64, 1.5e9)), "clock")


class Schedule(unittest.TestCase):
    def test_windows_follow_their_settle_times(self):
        points = [(0, 0, 1e9), (0, 64, 1e9), (1, 64, 2e9)]
        windows = dline.schedule(points, start=50 * NS)
        self.assertEqual(windows[0], (0.0, 50 * NS, 50 * NS + dline.PERIODS * 2 * NS, "start"))
        change, read_from, end, kind = windows[1]
        self.assertEqual(change, windows[0][2])
        self.assertAlmostEqual(read_from - change, dline.SETTLE["step"])
        self.assertEqual(kind, "step")
        change, read_from, end, kind = windows[2]
        self.assertAlmostEqual(read_from - change, dline.SETTLE["coarse"])
        self.assertAlmostEqual(end - read_from, dline.PERIODS * 1 * NS)


class Traced(unittest.TestCase):
    def test_span_over_a_period(self):
        # a span of 1.2 periods: pairing t8 with the nearest t0 would give 0.2 periods
        taps = line_taps(np.arange(0, 20 * NS, 1 * NS), 1200 * PS)
        times, spans = dline.traced(taps)
        self.assertTrue(np.allclose(spans, 1200 * PS))
        self.assertEqual(times.size, 20)

    def test_wrong_tap_count_fails(self):
        with self.assertRaises(decks.BenchError):
            dline.traced(line_taps(np.arange(0, 5 * NS, 1 * NS), 800 * PS, stages=7))


class WindowRead(unittest.TestCase):
    def test_settle_time_and_final_span(self):
        # span 700 ps until the change at 10 ns, then 900 - 50 exp(-(t - 10 ns) / 1 ns) ps
        starts = np.arange(0, 40 * NS, 1 * NS)
        times = starts + 0.9 * NS
        spans = np.where(times < 10 * NS, 700 * PS, (900 - 50 * np.exp(-(times - 10 * NS) / NS)) * PS)
        final, settle = dline.window_read(times, spans, (10 * NS, 30 * NS, 40 * NS, "coarse"), tolerance=1 * PS)
        self.assertAlmostEqual(final / PS, 900, delta=0.01)
        # 50 exp(-x) < 1 from x = 3.91 ns: the next edge after the last one off is at 14.9 ns
        self.assertAlmostEqual(settle / NS, 4.9, places=6)
        # 50 exp(-x) < 2 from x = 3.22 ns: settled at 13.9 ns
        _, settle = dline.window_read(times, spans, (10 * NS, 30 * NS, 40 * NS, "coarse"), tolerance=2 * PS)
        self.assertAlmostEqual(settle / NS, 3.9, places=6)

    def test_moving_read_part_fails(self):
        times = np.arange(0, 40 * NS, 1 * NS) + 0.9 * NS
        spans = (900 - 50 * np.exp(-times / (20 * NS))) * PS
        with self.assertRaises(decks.BenchError):
            dline.window_read(times, spans, (0.0, 20 * NS, 40 * NS, "coarse"))

    def test_too_few_edges_fails(self):
        times = np.array([1 * NS, 35 * NS])
        with self.assertRaises(decks.BenchError):
            dline.window_read(times, np.array([700, 700]) * PS, (0.0, 30 * NS, 40 * NS, "coarse"))


class DeadTap(unittest.TestCase):
    def test_first_tap_that_stops(self):
        time = np.linspace(0, 10 * NS, 1001)
        wave = 0.3 * np.sin(2 * np.pi * time / NS)
        columns = {"time": time} | {f"t{k}": wave * (1 if k < 5 else 0.1) for k in range(9)}
        self.assertEqual(dline.dead_tap(columns, 0, 10 * NS)[0], 5)
        columns = {"time": time} | {f"t{k}": wave for k in range(9)}
        self.assertIsNone(dline.dead_tap(columns, 0, 10 * NS))


class Beyond(unittest.TestCase):
    nan = float("nan")

    def test_dead_top_is_beyond(self):
        slowest = {(3, 64): (1400 * PS, ""), (3, 959): (self.nan, "stops at t6"), (0, 64): (500 * PS, "")}
        self.assertEqual(dline.beyond(slowest), {(3, 959)})

    def test_dead_bottom_under_live_top_fails(self):
        slowest = {(3, 64): (self.nan, "stops at t6"), (3, 959): (1400 * PS, "")}
        with self.assertRaisesRegex(decks.BenchError, "stops at t6"):
            dline.beyond(slowest)

    def test_dead_coarse_0_fails(self):
        with self.assertRaises(decks.BenchError):
            dline.beyond({(0, 64): (500 * PS, ""), (0, 959): (self.nan, "stops at t2")})


class WorstSettle(unittest.TestCase):
    windows = [(0, 0, 1, "start"), (1, 2, 3, "coarse"), (3, 4, 5, "coarse"), (5, 6, 7, "step")]

    def test_longest_of_its_kind(self):
        found = [(1, 0.5, ""), (1, 2.0, ""), (1, 3.0, ""), (1, 9.0, "")]
        self.assertEqual(dline.worst_settle(found, self.windows, "coarse"), 3.0)
        found = [(1, 0.5, ""), (1, 3.0, ""), (1, 2.0, ""), (1, 9.0, "")]
        self.assertEqual(dline.worst_settle(found, self.windows, "coarse"), 3.0)

    def test_missing_or_dead_fails(self):
        found = [(1, 0.5, ""), (1, 2.0, ""), (1, float("nan"), "dead"), (1, 9.0, "")]
        with self.assertRaises(decks.BenchError):
            dline.worst_settle(found, self.windows, "coarse")
        with self.assertRaises(decks.BenchError):
            dline.worst_settle(found, self.windows, "wide")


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
