import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import divider_post  # noqa: E402
import measure  # noqa: E402

STEP = 2e-12


def waves(frequency, ndiv, npi, cycles, shift=None, lost=None, npis=None, jump=None):
    """Clock, div, code and reset nets for an ideal divider, with optional faults at given div cycles.

    npis, where given, is the Npi of each div cycle, switched halfway through the cycle before,
    with the cycles timed as the short walk makes them. jump = (cycle, seconds) holds the reset
    for a moment inside that cycle, after which every edge moves by seconds.
    """
    period = 1 / frequency
    npis = [npi] * cycles if npis is None else list(npis)
    codes = npis + [npis[-1]]
    ratios = [2 * (ndiv + (codes[k + 1] >= 5) + (codes[k] if codes[k] <= 4 else codes[k] - 8) / 8)
              for k in range(cycles)]
    rises = 0.3 * period + 0.25 * period + np.concatenate([[0.0], np.cumsum(ratios)]) * period
    stop = rises[-1] + 2 * ratios[-1] * period
    time = np.arange(0.0, stop, STEP)
    clock = np.where(((time - 0.3 * period) / period) % 1.0 < 0.5, 0.3, -0.3)
    if shift:
        for cycle, seconds in shift.items():
            rises[cycle] += seconds
    if lost is not None:
        rises[lost:] += period
    rst = np.zeros_like(time)
    if jump is not None:
        cycle, seconds = jump
        middle = (rises[cycle] + rises[cycle + 1]) / 2
        rst[(time > middle - 1e-9) & (time < middle)] = 1.2
        rises[cycle + 1:] += seconds
    div = np.zeros_like(time)
    for rise, ratio in zip(rises, ratios + [ratios[-1]]):
        div[(time >= rise) & (time < rise + ratio * period / 2)] = 1.2
    columns = {"time": time, "clock": clock, "div": div, "rst": rst}
    for k in range(4):
        columns[f"n{k}"] = np.full_like(time, 1.2 * ((ndiv >> k) & 1))
    changes = [(rises[k] + rises[k + 1]) / 2 for k in range(cycles - 1)]
    level = np.searchsorted(np.array(changes), time)
    for k in range(3):
        columns[f"npi{k}"] = 1.2 * ((np.array(npis)[np.clip(level, 0, cycles - 1)] >> k) & 1)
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
        late = waves(3.0e9, 14, 3, 12, shift={9: 15e-12})
        early = waves(3.0e9, 14, 3, 12, shift={9: -15e-12})
        for columns in (late, early):
            errors, worst, _ = divider_post.evaluate(columns)
            self.assertEqual(errors, 0)
            self.assertAlmostEqual(worst * 1e12, 15.0, delta=2.0)

    def test_edge_past_a_quarter_tap_is_wrong(self):
        # a quarter tap at 3.0 GHz is 20.8 ps: one edge 26 ps off either way is one wrong edge
        for seconds in (26e-12, -26e-12):
            errors, worst, _ = divider_post.evaluate(waves(3.0e9, 14, 3, 12, shift={9: seconds}))
            self.assertEqual(errors, 1)
            self.assertAlmostEqual(worst * 1e12, 26.0, delta=2.0)

    def test_npi_changes_inside_a_run(self):
        npis = [0, 0, 0, 0, 4, 4, 5, 5, 3, 3, 6, 6, 2, 2, 7, 7, 1, 1]
        errors, worst, report = divider_post.evaluate(waves(2.975e9, 14, 0, len(npis), npis=npis))
        self.assertEqual(errors, 0)
        self.assertLess(worst, 3e-12)
        self.assertEqual([npi for _, npi, *_ in report], [0, 4, 5, 3, 6, 2, 7, 1])
        self.assertEqual([cycles for _, _, _, cycles, *_ in report], [2, 2, 2, 2, 2, 2, 2, 2])

    def test_boundary_cycle_held_to_the_short_walk(self):
        # the cycle that walks 4 forward and ends on Npi 7 counts Ndiv + 1: two clock cycles short
        # of that is a wrong edge
        npis = [4, 4, 4, 4, 7, 7, 7, 7]
        self.assertEqual(divider_post.evaluate(waves(3.0e9, 14, 0, len(npis), npis=npis))[0], 0)
        columns = waves(3.0e9, 14, 0, len(npis), npis=npis, shift={4: -2 / 3.0e9})
        self.assertEqual(divider_post.evaluate(columns)[0], 1)

    def test_walk_both_ways(self):
        self.assertEqual(divider_post.walk([0, 1, 4, 5, 7]).tolist(), [0, 1, 4, -3, -1])
        self.assertEqual(divider_post.cycle_ratios([14, 14, 14], [4, 5, 5]).tolist(), [31.0, 29.25])

    def test_reset_starts_a_new_segment(self):
        # a phase jump inside a reset is left out; without the reset it is a wrong edge
        columns = waves(3.0e9, 8, 1, 12, jump=(5, 100e-12))
        self.assertEqual(divider_post.evaluate(columns)[0], 0)
        columns["rst"][:] = 0.0
        self.assertGreater(divider_post.evaluate(columns)[0], 0)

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

    def test_missing_reset_fails(self):
        columns = waves(3.0e9, 8, 1, 4)
        del columns["rst"]
        with self.assertRaises(measure.MeasureError):
            divider_post.evaluate(columns)

    def test_reset_held_throughout_fails(self):
        columns = waves(3.0e9, 8, 1, 4)
        columns["rst"][:] = 1.2
        with self.assertRaises(measure.MeasureError):
            divider_post.evaluate(columns)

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


class Schedule(unittest.TestCase):
    def setUp(self):
        sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
        import divider
        self.divider = divider

    def test_every_npi_crosses_once(self):
        found = self.divider.crossings()
        for npi in range(1, 8):
            self.assertEqual(sorted(crossed for value, crossed in found if value == npi), [False, True])
        self.assertEqual(sorted(set(value for value, _ in found)), list(range(8)))

    def test_crossings_both_ways(self):
        # forward 4 from 6 crosses, back 3 (Npi 5) from 1 crosses, back 1 (Npi 7) from 3 does not
        self.assertEqual(self.divider.crossings([4], 2), [(4, False), (4, True)])
        self.assertEqual(self.divider.crossings([5], 2), [(5, True), (5, False)])
        self.assertEqual(self.divider.crossings([7], 1), [(7, True)])

    def test_changes_halfway_through_the_cycle_before(self):
        npis = [0, 0, 0, 4, 4, 7, 7]
        period = 1 / 3.0e9
        changes, stop = self.divider.schedule(14, 3.0e9, 10e-9, npis)
        self.assertEqual([index for index, _ in changes], [0, 3, 5])
        # cycles of 28, 28, 28, 29 clock cycles: the change to Npi 4 is 1.5 cycles after the first edge
        self.assertAlmostEqual((changes[1][1] - 10e-9) / period, 28 * 2.5, places=6)
        self.assertAlmostEqual((changes[2][1] - 10e-9) / period, 28 * 3 + 29 * 1.5, places=6)
        self.assertGreater(stop, changes[-1][1])


