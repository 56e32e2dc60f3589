import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import divider_post  # noqa: E402
import measure  # noqa: E402

STEP = 2e-12


def waves(frequency, ndiv, npi, cycles, shift=None, lost=None):
    """Clock, div and code nets for an ideal divider, with optional faults at given div cycles."""
    ratio = 2 * (ndiv + npi / 8)
    period = 1 / frequency
    stop = (cycles + 2) * ratio * period
    time = np.arange(0.0, stop, STEP)
    clock = np.where(((time - 0.3 * period) / period) % 1.0 < 0.5, 0.3, -0.3)
    rises = 0.3 * period + 0.25 * period + np.arange(cycles + 1) * ratio * period
    if shift:
        for cycle, seconds in shift.items():
            rises[cycle] += seconds
    if lost is not None:
        rises[lost:] += period
    div = np.zeros_like(time)
    for rise in rises:
        div[(time >= rise) & (time < rise + ratio * period / 2)] = 1.2
    columns = {"time": time, "clock": clock, "div": div}
    for k in range(4):
        columns[f"n{k}"] = np.full_like(time, 1.2 * ((ndiv >> k) & 1))
    for k in range(3):
        columns[f"npi{k}"] = np.full_like(time, 1.2 * ((npi >> k) & 1))
    return columns


class Ratio(unittest.TestCase):
    def test_exact_divider(self):
        errors, worst, report = divider_post.evaluate(waves(3.0e9, 14, 7, 12))
        self.assertEqual(errors, 0)
        self.assertLess(worst, 3e-12)
        self.assertEqual([(ndiv, npi) for ndiv, npi, *_ in report], [(14, 7)])

    def test_wrong_fraction_is_caught(self):
        # an Npi of 6 read as 7 drifts a quarter cycle a div cycle: all but the first two pass
        columns = waves(1.5e9, 8, 6, 12)
        columns["npi0"][:] = 1.2
        errors, worst, _ = divider_post.evaluate(columns)
        self.assertGreater(errors, 6)
        self.assertGreater(worst, 0.5 / 1.5e9)

    def test_lost_cycle(self):
        errors, worst, _ = divider_post.evaluate(waves(3.0e9, 7, 4, 12, lost=8))
        self.assertEqual(errors, 12 - 8 + 1)
        self.assertAlmostEqual(worst * 3.0e9, 1.0, places=2)

    def test_late_edge_size_and_sign(self):
        late = waves(3.0e9, 14, 3, 12, shift={9: 20e-12})
        early = waves(3.0e9, 14, 3, 12, shift={9: -20e-12})
        for columns in (late, early):
            errors, worst, _ = divider_post.evaluate(columns)
            self.assertEqual(errors, 0)
            self.assertAlmostEqual(worst * 1e12, 20.0, delta=3.0)

    def test_worst_in_both_orders(self):
        one = waves(3.0e9, 8, 1, 12, shift={5: 12e-12, 9: -30e-12})
        two = waves(3.0e9, 8, 1, 12, shift={5: -30e-12, 9: 12e-12})
        for columns in (one, two):
            self.assertAlmostEqual(divider_post.evaluate(columns)[1] * 1e12, 30.0, delta=3.0)

    def test_runs_at_their_own_frequencies(self):
        fast = waves(2.975e9, 14, 7, 10)
        slow = waves(1.575e9, 7, 7, 10)
        joined = {name: np.concatenate([fast[name], slow[name] + (fast["time"][-1] + STEP if name == "time" else 0)])
                  for name in fast}
        errors, _, report = divider_post.evaluate(joined)
        self.assertEqual(errors, 0)
        self.assertEqual([(ndiv, npi) for ndiv, npi, *_ in report], [(14, 7), (7, 7)])
        self.assertAlmostEqual(report[0][2] / 1e9, 2.975, places=2)
        self.assertAlmostEqual(report[1][2] / 1e9, 1.575, places=2)

    def test_settling_cycles_left_out(self):
        columns = waves(3.0e9, 8, 1, 12, shift={1: 60e-12})
        self.assertEqual(divider_post.evaluate(columns)[0], 0)
        self.assertGreater(divider_post.evaluate(columns, settle=0)[0], 0)


class Files(unittest.TestCase):
    def folder(self):
        handle = tempfile.TemporaryDirectory()
        self.addCleanup(handle.cleanup)
        return handle.name

    def test_missing_waves_fail(self):
        with self.assertRaises(measure.MeasureError):
            divider_post.main(self.folder())

    def test_garbled_waves_fail(self):
        folder = self.folder()
        with open(os.path.join(folder, "divider_3g0.txt"), "w") as handle:
            handle.write("0 1 0 x\n")
        with self.assertRaises(measure.MeasureError):
            divider_post.main(folder)

    def test_flat_div_fails(self):
        columns = waves(3.0e9, 8, 1, 4)
        columns["div"][:] = 0.0
        with self.assertRaises(measure.MeasureError):
            divider_post.evaluate(columns)

    def test_written_file(self):
        folder = self.folder()
        columns = waves(1.5e9, 8, 2, 6)
        table = np.column_stack(sum(([columns["time"], columns[name]] for name in divider_post.NAMES), []))
        np.savetxt(os.path.join(folder, "divider_1g5.txt"), table[::5])
        errors, worst, _ = divider_post.evaluate(measure.read_wrdata(os.path.join(folder, "divider_1g5.txt"), divider_post.NAMES))
        self.assertEqual(errors, 0)


if __name__ == "__main__":
    unittest.main()


class DelayCode(unittest.TestCase):
    def setUp(self):
        sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
        import divider
        self.divider = divider
        self.table = np.array([[290.0, 491.0, 811.0], [852.0, 891.0, 1194.0],
                               [1279.0, 1286.0, 1622.0], [1575.0, 1732.0, 1977.0]]) * 1e-12

    def test_inside_a_range(self):
        coarse, fine, exact = self.divider.delay_code(self.table, 672e-12)
        self.assertEqual((coarse, exact), (0, True))
        self.assertEqual(fine, 512 + round((672 - 491) / (811 - 491) * 511))

    def test_gap_takes_the_nearest_span(self):
        self.assertEqual(self.divider.delay_code(self.table, 1270e-12), (2, 0, False))
        self.assertEqual(self.divider.delay_code(self.table, 1230e-12), (1, 1023, False))

    def test_dead_line_fails(self):
        with self.assertRaises(Exception):
            self.divider.delay_code(np.full((4, 3), np.nan), 672e-12)
