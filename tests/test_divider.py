import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import divider_post  # noqa: E402
import measure  # noqa: E402

STEP = 2e-12


def waves(frequency, ndiv, npi, cycles, shift=None, lost=None, npis=None, jump=None, closing=False):
    """Clock, div, code and reset nets for an ideal divider, with optional faults at given div cycles.

    npis, where given, is the Npi that each div cycle walks; the first two cycles walk the reset
    state (nothing) whatever npis[0:2] say. As the accumulator does, the Npi of cycle k is read at
    div edge k - 1, so the code nets take it halfway through cycle k - 2. closing=True counts each
    cycle Ndiv + (Npi >= 5) with the Npi of the next cycle instead (the count decided at the
    cycle's end from unregistered codes), a fault wherever the direction changes. jump = (cycle,
    seconds) holds the reset for a moment inside that cycle, after which every edge moves by seconds.
    """
    period = 1 / frequency
    npis = [npi] * cycles if npis is None else list(npis)
    walked = [0, 0] + npis[2:]
    if jump is not None:
        # the accumulator restarts from its reset state after the release inside cycle jump[0]
        walked[jump[0] + 1:jump[0] + 3] = [0, 0]
    counted = walked[1:] + walked[-1:] if closing else walked
    ratios = [2 * (ndiv + (counted[k] >= 5) + (walked[k] if walked[k] <= 4 else walked[k] - 8) / 8)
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
    # the level read at edge k is npis[k + 1], set halfway through cycle k - 1
    changes = [(rises[k - 1] + rises[k]) / 2 for k in range(1, cycles)]
    level = np.minimum(np.searchsorted(np.array(changes), time) + 1, cycles - 1)
    for k in range(3):
        columns[f"npi{k}"] = 1.2 * ((np.array(npis)[level] >> k) & 1)
    return columns


class Ratio(unittest.TestCase):
    def test_exact_divider(self):
        errors, worst, report = divider_post.evaluate(waves(3.0e9, 14, 7, 12))
        self.assertEqual(errors, 0)
        self.assertLess(worst, 3e-12)
        # the first cycle kept, cycle 1, walks the reset state
        self.assertEqual([(ndiv, npi) for ndiv, npi, *_ in report], [(14, 0), (14, 7)])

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
        self.assertAlmostEqual(worst * 3.0e9, 1.0, delta=0.02)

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
        npis = [0, 0, 4, 4, 5, 5, 3, 3, 6, 6, 2, 2, 7, 7, 1, 1, 1]
        errors, worst, report = divider_post.evaluate(waves(2.975e9, 7, 0, len(npis), npis=npis))
        self.assertEqual(errors, 0)
        self.assertLess(worst, 3e-12)
        self.assertEqual([npi for _, npi, *_ in report], [0, 4, 5, 3, 6, 2, 7, 1])
        self.assertEqual([cycles for _, _, _, cycles, *_ in report], [1, 2, 2, 2, 2, 2, 2, 3])

    def test_count_from_the_closing_edge_is_caught(self):
        # a count that takes the next cycle's direction is a period off wherever the direction
        # changes, and stays off: the chain before the accumulator registered bwd did that
        npis = [0, 0, 4, 4, 5, 5, 3, 3, 6, 6, 2, 2, 7, 7, 1, 1, 1]
        errors, worst, _ = divider_post.evaluate(waves(2.975e9, 7, 0, len(npis), npis=npis, closing=True))
        self.assertGreater(errors, 3)
        self.assertAlmostEqual(worst * 2.975e9, 2.0, delta=0.1)

    def test_boundary_cycle_held_to_the_short_walk(self):
        # the cycle that walks Npi 7 counts Ndiv + 1: two clock cycles short of that is a wrong edge
        npis = [4, 4, 4, 4, 7, 7, 7, 7]
        self.assertEqual(divider_post.evaluate(waves(3.0e9, 14, 0, len(npis), npis=npis))[0], 0)
        columns = waves(3.0e9, 14, 0, len(npis), npis=npis, shift={5: -2 / 3.0e9})
        self.assertEqual(divider_post.evaluate(columns)[0], 1)

    def test_walk_both_ways(self):
        self.assertEqual(divider_post.walk([0, 1, 4, 5, 7]).tolist(), [0, 1, 4, -3, -1])
        self.assertEqual(divider_post.cycle_ratios([14, 14, 14], [4, 5, 0]).tolist(), [29.0, 29.25, 28.0])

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
        slow["rst"][slow["time"] < 0.2 / 1.575e9] = 1.2     # the second run starts from a release
        joined = {name: np.concatenate([fast[name], slow[name] + (fast["time"][-1] + STEP if name == "time" else 0)])
                  for name in fast}
        errors, _, report = divider_post.evaluate(joined)
        self.assertEqual(errors, 0)
        self.assertEqual([(ndiv, npi) for ndiv, npi, *_ in report], [(14, 0), (14, 7), (7, 0), (7, 7)])
        self.assertAlmostEqual(report[0][2] / 1e9, 2.975, places=2)
        self.assertAlmostEqual(report[2][2] / 1e9, 1.575, places=2)

    def test_settling_cycles_left_out(self):
        columns = waves(3.0e9, 8, 1, 12, shift={0: 60e-12})
        self.assertEqual(divider_post.evaluate(columns)[0], 0)
        self.assertGreater(divider_post.evaluate(columns, settle=0)[0], 0)

    def test_first_cycles_after_a_release_walk_nothing(self):
        # with no cycle left out, the first two cycles are held to the reset state's walk, 0
        npis = [3] * 8
        self.assertEqual(divider_post.evaluate(waves(3.0e9, 8, 0, len(npis), npis=npis), settle=0)[0], 0)
        for edge in (1, 2):
            wrong = waves(3.0e9, 8, 0, len(npis), npis=npis, shift={edge: 3 / 8 * 2 / 3.0e9})
            self.assertGreater(divider_post.evaluate(wrong, settle=0)[0], 0)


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



class DelayCode(unittest.TestCase):
    def setUp(self):
        sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
        import divider
        self.divider = divider

    def test_scan_takes_the_nearest_range(self):
        spans = np.array([560.0, 760.0, 1040.0, 1420.0]) * 1e-12
        self.assertEqual(self.divider.scan_range(spans, 672e-12), 1)
        self.assertEqual(self.divider.scan_range(spans, 640e-12), 0)
        self.assertEqual(self.divider.scan_range(spans, 1333e-12), 3)
        # a range the clock does not pass is never taken, in either order
        self.assertEqual(self.divider.scan_range(np.array([np.nan, 760.0, np.nan, 1420.0]) * 1e-12, 672e-12), 1)
        self.assertEqual(self.divider.scan_range(np.array([1420.0, np.nan, 760.0, np.nan]) * 1e-12, 672e-12), 2)

    def test_scan_of_a_dead_line_fails(self):
        with self.assertRaises(Exception):
            self.divider.scan_range(np.full(4, np.nan), 672e-12)

    def test_local_quadratic(self):
        # spans 400 + 0.5 f - 1e-4 f^2 at fine 256, 512, 768: 672 ps at f = 621.2
        fines = np.array(self.divider.FINES, float)
        spans = (400 + 0.5 * fines - 1e-4 * fines ** 2) * 1e-12
        self.assertEqual(self.divider.local_fine(spans, 672e-12), 621)
        # straight: 0.5 ps an LSB from 500 ps at 256
        spans = (500 + 0.5 * (fines - 256)) * 1e-12
        self.assertEqual(self.divider.local_fine(spans, 672e-12), 600)

    def test_local_read_missing_or_outside_fails(self):
        fines = np.array(self.divider.FINES, float)
        spans = (500 + 0.5 * (fines - 256)) * 1e-12
        with self.assertRaises(Exception):
            self.divider.local_fine(spans, 1000e-12)       # fine 1256
        self.assertEqual(self.divider.local_fine(spans, 420e-12), 96)   # inside the 64 LSB margin
        with self.assertRaises(Exception):
            self.divider.local_fine(spans, 400e-12)        # fine 56, past the margin
        spans_missing = spans.copy()
        spans_missing[1] = np.nan
        with self.assertRaises(Exception):
            self.divider.local_fine(spans_missing, 672e-12)
        with self.assertRaises(Exception):
            self.divider.local_fine(spans[::-1], 672e-12)

    def test_wavefront_span_longer_than_a_period(self):
        # taps 100 ps apart at a 500 ps period: 800 ps from t0 to t8
        period = 500e-12
        base = np.arange(0, 20) * period
        taps = [base + k * 100e-12 for k in range(9)]
        found = self.divider.wavefront_spans(taps, 3e-9, 4.1e-9)
        self.assertEqual(len(found), 2)
        for span in found:
            self.assertAlmostEqual(span * 1e12, 800.0, places=6)

    def test_unsettled_window_is_not_read(self):
        period = 500e-12
        base = np.arange(0, 20) * period
        taps = [base + k * 100e-12 for k in range(9)]
        taps[8] = taps[8] + np.arange(20) * 5e-12   # the span grows 5 ps a period
        self.assertTrue(np.isnan(self.divider.window_span(taps, 2e-9, 1e-9, 1e-9 + 2 * period)))
        # without the check (the scan) the last read stands
        self.assertAlmostEqual(self.divider.window_span(taps, 2e-9, 1e-9, 1e-9 + 2 * period, check=False) * 1e12,
                               800 + 5 * 6, places=6)
        taps[8] = base + 800e-12
        self.assertAlmostEqual(self.divider.window_span(taps, 2e-9, 1e-9, 1e-9 + 2 * period) * 1e12, 800.0, places=6)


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
        # forward 4 from 4 crosses, back 3 (Npi 5) from 0 crosses, back 1 (Npi 7) from 7 does not
        self.assertEqual(self.divider.crossings([4, 4]), [(4, False), (4, True)])
        self.assertEqual(self.divider.crossings([5, 5]), [(5, True), (5, False)])
        self.assertEqual(self.divider.crossings([7, 7]), [(7, True), (7, False)])

    def test_npi_set_two_cycles_ahead(self):
        # cycles of 7, 7, 7, 7.5, ... prescaler periods (Npi 4 walked from cycle 3 on): the level
        # read at edge 2 (for cycle 3) changes halfway through cycle 1
        clock = 3.0e9
        period = 2 / clock
        levels, stop = self.divider.schedule(7, clock, 10e-9, walks=[0, 0, 4, 4], settle=1)
        self.assertEqual([npi for _, npi in levels], [0, 4])
        self.assertAlmostEqual((levels[1][0] - 10e-9) / period, 1 + 7 + 3.5, places=6)
        self.assertGreater(stop, levels[-1][0] + 3 * 7 * period)

    def test_no_settle_refused(self):
        with self.assertRaises(ValueError):
            self.divider.schedule(7, 3.0e9, 10e-9, settle=0)
        # cycle 1 walks the reset state: a checked cycle 1 that walks 4 is refused
        with self.assertRaises(ValueError):
            self.divider.schedule(7, 3.0e9, 10e-9, walks=[4, 4], settle=1)

    def test_clock_phase_across_segments(self):
        # 3 GHz for 10 ns (30 cycles), then 1.5 GHz: 15 cycles more by 20 ns, with no jump
        segments = [(0.0, 3.0e9), (10e-9, 1.5e9)]
        self.assertAlmostEqual(float(self.divider.clock_phase(segments, 5e-9)), 15.0, places=9)
        self.assertAlmostEqual(float(self.divider.clock_phase(segments, 10e-9)), 30.0, places=9)
        self.assertAlmostEqual(float(self.divider.clock_phase(segments, 20e-9)), 45.0, places=9)
        # the other way round, slow then fast
        segments = [(0.0, 1.5e9), (10e-9, 3.0e9)]
        self.assertAlmostEqual(float(self.divider.clock_phase(segments, 20e-9)), 45.0, places=9)

    def test_clock_source_expression(self):
        # the written expression, evaluated as ngspice would, gives the phase's sign of sin: 0.3 V
        # apart, ckp above ckn in the first half of each cycle, held apart while the supplies ramp
        segments = [(0.0, 3.0e9), (10e-9, 1.5e9)]
        lines = self.divider.clock_sources(segments, 2e-9)
        self.assertEqual([line.split()[0] for line in lines], ["bckp", "bckn", "xrckp", "xrckn"])

        def value(line, time):
            expression = line.split("v=", 1)[1]
            return eval(expression, {"time": time, "min": min, "max": max, "tanh": np.tanh, "sin": np.sin})

        for time in (4.01e-9 + 0.25 / 3.0e9, 12.03e-9 + 0.25 / 1.5e9, 12.03e-9 + 0.75 / 1.5e9):
            phase = float(self.divider.clock_phase(segments, time)) % 1.0
            difference = value(lines[0], time) - value(lines[1], time)
            self.assertAlmostEqual(abs(difference), 0.3, delta=0.01)
            self.assertEqual(difference > 0, phase < 0.5)
        self.assertAlmostEqual(value(lines[0], 1.5e-9) - value(lines[1], 1.5e-9), -0.3 * 0.75, places=6)

    def test_code_sources_hold_the_bit(self):
        # bit 1 then 0: the source is vddl, then 0 after the step
        (line,) = self.divider.code_sources({"n0": ([0.0, 5e-9], [1, 0])}, ramp=2e-9)
        self.assertEqual(line, "v_n0 n0 0 pwl(0 0 2.000000e-09 {1*vddl} 5.000000e-09 {1*vddl} 5.050000e-09 {0*vddl})")
        (line,) = self.divider.code_sources({"n1": ([0.0, 5e-9], [0, 0])}, ramp=2e-9)
        self.assertEqual(line, "v_n1 n1 0 pwl(0 0 2.000000e-09 {0*vddl})")
        # levels and times that disagree, or a change inside the ramp, fail
        for times, bits in (([0.0, 5e-9], [1]), ([0.0, 1e-9], [1, 0])):
            with self.assertRaises(self.divider.decks.BenchError):
                self.divider.code_sources({"n0": (times, bits)}, ramp=2e-9)

    def test_saved_nodes(self):
        self.assertEqual(self.divider.saved(["v(ckp)-v(ckn)", "v(div)", "v(xpmux.tj0)", "v(div)"]),
                         "save v(ckp) v(ckn) v(div) v(xpmux.tj0)")
        with self.assertRaises(Exception):
            self.divider.saved(["i(vcc)"])

    def test_first_windows_read_from_the_start(self):
        scan = self.divider.scan_windows(1.5e9)
        self.assertEqual([coarse for coarse, *_ in scan], [0, 1, 2, 3])
        self.assertEqual(scan[0][2], 0.0)
        self.assertAlmostEqual(scan[1][3] - scan[1][2], 2 * 2 / 1.5e9, places=15)
        first = self.divider.local_windows(2.975e9, 1, True)
        second = self.divider.local_windows(1.5e9, 2, False)
        self.assertEqual([window[2] for window in first], [0.0, self.divider.SETTLE, self.divider.SETTLE])
        self.assertEqual([window[2] for window in second], [self.divider.SETTLE_COARSE, self.divider.SETTLE, self.divider.SETTLE])

    def test_coverage(self):
        ends = [("a", 7, 2.975e9), ("b", 7, 1.5e9)]
        walks = [0, 4, 4, 5, 5]
        rows = [(7, 0, 2.975e9, 1, 0, 1e-12), (7, 4, 2.975e9, 2, 0, 1e-12), (7, 5, 2.975e9, 2, 0, 1e-12),
                (7, 0, 1.5e9, 1, 0, 1e-12), (7, 4, 1.5e9, 2, 0, 1e-12), (7, 5, 1.5e9, 2, 0, 1e-12)]
        self.divider.coverage(rows, ends, walks)
        # the second end cut short by a cycle, in either order of the rows
        for short in (rows[:5] + [(7, 5, 1.5e9, 1, 0, 1e-12)], rows[3:][:2] + [(7, 5, 1.5e9, 1, 0, 1e-12)] + rows[:3]):
            with self.assertRaises(self.divider.decks.BenchError):
                self.divider.coverage(short, ends, walks)
        # an end missing, or an extra case
        with self.assertRaises(self.divider.decks.BenchError):
            self.divider.coverage(rows[:3], ends, walks)
        with self.assertRaises(self.divider.decks.BenchError):
            self.divider.coverage(rows + [(7, 7, 1.5e9, 1, 1, 30e-12)], ends, walks)


if __name__ == "__main__":
    unittest.main()
