import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import taps  # noqa: E402

CLOCK = 2.975e9
PERIOD = 2 / CLOCK
INL = np.array([0.0, 1.0, -2.0, 0.5, 2.5, -1.0, 0.0, 1.5]) * 1e-12


def walk_edges(inl, release, end, origin, delay=150e-12):
    """Mux rising edges of an ideal walk: every period on the target's tap, its error added."""
    steps = taps.walk_schedule(release, end, CLOCK)
    edges = []
    for change, _, high, tap in steps:
        time = origin + delay + tap * PERIOD / 8 + inl[tap]
        while time < high:
            if time >= change:
                edges.append(time)
            time += PERIOD
    return np.array(edges), steps


class Walk(unittest.TestCase):
    def test_known_inl_with_wrap(self):
        edges, steps = walk_edges(INL, 10e-9, 50e-9, 3e-9)
        rows = taps.sweep_inl(taps.tap_phases(edges, steps, 3e-9, CLOCK), CLOCK)
        self.assertGreaterEqual(rows.shape[0], 2)
        for row in rows:
            np.testing.assert_allclose(row, INL - INL[0], atol=1e-16)
        steps_ = taps.dnl(rows[0])
        self.assertAlmostEqual(steps_[1] * 1e12, -3.0, places=9)
        # the wrap step, t7 to the next t0, closes the ring: it holds what the others leave
        self.assertAlmostEqual(steps_[-1] * 1e12, -1.5, places=9)
        self.assertAlmostEqual(np.sum(steps_), 0.0, places=20)

    def test_sign_of_a_late_tap(self):
        late = np.zeros(8)
        late[3] = 2e-12
        edges, steps = walk_edges(late, 10e-9, 40e-9, 0.0)
        rows = taps.sweep_inl(taps.tap_phases(edges, steps, 0.0, CLOCK), CLOCK)
        self.assertAlmostEqual(rows[0][3] * 1e12, 2.0, places=9)

    def test_phase_across_the_period_boundary(self):
        # a tap 0 whose edge lands just before the origin's period boundary
        edges, steps = walk_edges(INL, 10e-9, 40e-9, 0.0, delay=PERIOD - 0.5e-12)
        rows = taps.sweep_inl(taps.tap_phases(edges, steps, 0.0, CLOCK), CLOCK)
        np.testing.assert_allclose(rows[0], INL - INL[0], atol=1e-16)

    def test_sweep_from_any_tap(self):
        edges, steps = walk_edges(INL, 10e-9, 50e-9, 0.0)
        phases = taps.tap_phases(edges, steps, 0.0, CLOCK)
        rows = taps.sweep_inl(phases[3:11], CLOCK)
        self.assertEqual(rows.shape[0], 1)
        np.testing.assert_allclose(rows[0], INL - INL[0], atol=1e-16)

    def test_wrong_tap_fails(self):
        edges, steps = walk_edges(INL, 10e-9, 40e-9, 0.0)
        shifted = [(tap, phase + (PERIOD / 8 if tap == 5 else 0.0))
                   for tap, phase in taps.tap_phases(edges, steps, 0.0, CLOCK)]
        with self.assertRaises(measure.MeasureError):
            taps.sweep_inl(shifted, CLOCK)

    def test_missing_edge_fails(self):
        edges, steps = walk_edges(INL, 10e-9, 40e-9, 0.0)
        _, low, high, _ = steps[4]
        read = np.nonzero((edges >= low) & (edges < high))[0]
        self.assertEqual(read.size, 1)
        with self.assertRaises(measure.MeasureError):
            taps.tap_phases(np.delete(edges, read), steps, 0.0, CLOCK)
        with self.assertRaises(measure.MeasureError):
            taps.tap_phases(np.sort(np.append(edges, edges[read] + 1e-12)), steps, 0.0, CLOCK)

    def test_no_whole_sweep_fails(self):
        edges, steps = walk_edges(INL, 10e-9, 40e-9, 0.0)
        phases = taps.tap_phases(edges, steps, 0.0, CLOCK)[:7]
        with self.assertRaises(measure.MeasureError):
            taps.sweep_inl(phases, CLOCK)

    def test_walk_crosses_the_wrap(self):
        steps = taps.walk_schedule(0.0, 40e-9, CLOCK)
        order = [tap for *_, tap in steps]
        self.assertEqual(order[:10], [0, 1, 2, 3, 4, 5, 6, 7, 0, 1])
        change, low, high, _ = steps[1]
        self.assertAlmostEqual(high - change, taps.STEP_PERIODS * PERIOD)
        self.assertAlmostEqual(high - low, PERIOD)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        small, large = INL / 2, INL
        np.testing.assert_array_equal(taps.worst_row([small, large]), large)
        np.testing.assert_array_equal(taps.worst_row([large, small]), large)
        negative = -INL * 1.5
        np.testing.assert_array_equal(taps.worst_row([large, negative]), negative)

    def test_garbled_rows_fail(self):
        for rows in ([], [INL[:7]], [np.append(INL[:7], np.nan)]):
            with self.assertRaises(measure.MeasureError):
                taps.worst_row(rows)


class Servo(unittest.TestCase):
    def test_settles_at_first_reversal(self):
        coarse = [1] * 8
        fine = [500, 500, 501, 501, 502, 501, 502, 501]
        self.assertEqual(taps.settle_index(coarse, fine), 5)
        self.assertEqual(taps.settle_index(coarse, [510, 509, 508, 509, 508, 508, 509, 508]), 3)

    def test_no_reversal_fails(self):
        with self.assertRaises(measure.MeasureError):
            taps.settle_index([1] * 5, [500, 501, 502, 503, 504])

    def test_coarse_change_fails(self):
        with self.assertRaises(measure.MeasureError):
            taps.settle_index([1, 1, 0, 0], [500, 501, 0, 16])

    def test_codes_from_nodes(self):
        time = np.array([0.0, 1e-9, 2e-9])
        columns = {"time": time}
        code = (2, 613)
        for bit in range(2):
            columns[f"dlc{bit}"] = np.full(3, 1.2 * ((code[0] >> bit) & 1))
        for bit in range(10):
            columns[f"dlf{bit}"] = np.full(3, 1.2 * ((code[1] >> bit) & 1))
        coarse, fine = taps.codes_at(columns, [0.5e-9, 1.5e-9], 1.2)
        self.assertEqual(coarse.tolist(), [2, 2])
        self.assertEqual(fine.tolist(), [613, 613])


class Span(unittest.TestCase):
    def test_long_and_short_spans(self):
        t0 = np.arange(0, 40) * PERIOD + 100e-12
        for error in (2e-12, -2e-12):
            t8 = t0 + PERIOD + error
            found = taps.span_errors(t0, t8, 5e-9, 20e-9, CLOCK)
            np.testing.assert_allclose(found, error, atol=1e-16)

    def test_no_edges_fail(self):
        with self.assertRaises(measure.MeasureError):
            taps.span_errors([0.0, 1e-9], [], 0.0, 1e-9, CLOCK)


class Schedule(unittest.TestCase):
    def test_parts_back_to_back_on_logic_edges(self):
        plan = taps.servo_schedule(taps.CLOCKS, taps.START)
        self.assertEqual([part[3] for part in plan], list(taps.CLOCKS))
        for index, (edge, begin, end, clock) in enumerate(plan):
            # the search starts on a logic edge (clock rising at half a period), the part just after
            self.assertAlmostEqual((edge / taps.LOGIC_PERIOD - 0.5) % 1, 0.0, places=6)
            self.assertAlmostEqual(begin - edge, 0.2e-9, places=15)
            self.assertGreaterEqual(edge, plan[index - 1][2] if index else taps.START)
            self.assertLess(edge - (plan[index - 1][2] if index else taps.START), taps.LOGIC_PERIOD)
            # room for the search, the servo's decisions and a sweep of the walk after them
            room = end - begin - (taps.SEARCH_CYCLES[index] + taps.SERVO_CYCLES) * taps.LOGIC_PERIOD
            self.assertGreaterEqual(room, 9 * taps.STEP_PERIODS * 2 / clock)


class Start(unittest.TestCase):
    def columns(self, tracking_at=None, error_at=None):
        time = np.arange(0, 100e-9, 0.1e-9)
        columns = {"time": time, "tracking": np.zeros(time.size), "error": np.zeros(time.size)}
        if tracking_at is not None:
            columns["tracking"][time >= tracking_at] = 1.2
        if error_at is not None:
            columns["error"][time >= error_at] = 1.2
        return columns

    def test_first_rise_in_the_part(self):
        start = taps.servo_start(self.columns(tracking_at=40.05e-9), 30e-9, 90e-9, 1.2)
        self.assertAlmostEqual(start * 1e9, 40.0, delta=0.1)

    def test_no_handover_fails(self):
        with self.assertRaises(measure.MeasureError):
            taps.servo_start(self.columns(), 30e-9, 90e-9, 1.2)
        # a rise before the part is not this part's
        with self.assertRaises(measure.MeasureError):
            taps.servo_start(self.columns(tracking_at=20e-9), 30e-9, 90e-9, 1.2)

    def test_error_fails(self):
        with self.assertRaises(measure.MeasureError):
            taps.servo_start(self.columns(tracking_at=40e-9, error_at=60e-9), 30e-9, 90e-9, 1.2)


class Clock(unittest.TestCase):
    def test_clock_edges(self):
        points = taps.clock_points([(2e-9, 10e-9, CLOCK)], 2e-9)
        times = [float(point.split()[0]) for point in points[2:]]
        levels = [point.split()[1] for point in points[2:]]
        middles = (np.array(times[0::2]) + np.array(times[1::2])) / 2
        np.testing.assert_allclose(np.diff(middles), 0.5 / CLOCK, rtol=1e-5)
        self.assertEqual(levels[:4], ["-0.3", "0", "0", "-0.3"])


if __name__ == "__main__":
    unittest.main()
