import os
import sys
import unittest
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from textfile import TextFileCase  # noqa: E402

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import model  # noqa: E402


def trace(locked, ppm=None, held=None, cal_error=None):
    n = len(locked)
    return {"locked": np.asarray(locked, float), "ppm": np.zeros(n) if ppm is None else np.asarray(ppm, float),
            "held": np.zeros(n) if held is None else np.asarray(held, float),
            "cal_error": np.zeros(n) if cal_error is None else np.asarray(cal_error, float)}


class LockTime(unittest.TestCase):
    def test_known_lock(self):
        locked = [0] * 745 + [1] * 300
        self.assertAlmostEqual(model.lock_time_us(trace(locked)), 7.45)

    def test_lock_lost_and_found_counts_the_last(self):
        locked = [0] * 100 + [1] * 50 + [0] * 200 + [1] * 300
        self.assertAlmostEqual(model.lock_time_us(trace(locked)), 3.5)

    def test_short_lock_is_none(self):
        self.assertIsNone(model.lock_time_us(trace([0] * 100 + [1] * 299)))

    def test_never_locked_or_lost_at_the_end(self):
        self.assertIsNone(model.lock_time_us(trace([0] * 500)))
        self.assertIsNone(model.lock_time_us(trace([0] * 10 + [1] * 400 + [0])))

    def test_calibration_error_is_no_lock(self):
        self.assertIsNone(model.lock_time_us(trace([0] * 10 + [1] * 400, cal_error=[0] * 5 + [1] + [0] * 404)))


class RelockTime(unittest.TestCase):
    def test_known_settle(self):
        ppm = np.r_[np.full(120, 5000.0), np.full(500, 150.0)]
        self.assertAlmostEqual(model.relock_time_us(trace([0] * 300 + [1] * 320, ppm)), 1.2)

    def test_late_excursion_counts_either_sign(self):
        for sign in (1, -1):
            ppm = np.full(620, 10.0)
            ppm[250] = sign * 201.0
            self.assertAlmostEqual(model.relock_time_us(trace([0] * 300 + [1] * 320, ppm)), 2.51)

    def test_divider_held_is_not_settled(self):
        held = [1] * 40 + [0] * 580
        self.assertAlmostEqual(model.relock_time_us(trace([0] * 300 + [1] * 320, np.zeros(620), held)), 0.4)

    def test_no_lock_at_the_end_is_none(self):
        self.assertIsNone(model.relock_time_us(trace([0] * 620, np.zeros(620))))

    def test_worst_in_both_orders_and_bound(self):
        self.assertEqual(model.worst([1.2, 1.9], 10.0), 1.9)
        self.assertEqual(model.worst([1.9, 1.2], 10.0), 1.9)
        self.assertEqual(model.worst([1.9, None], 10.0), 10.0)
        with self.assertRaises(model.ModelError):
            model.worst([], 10.0)


def first_order(x, a):
    y = np.zeros_like(x)
    for k in range(1, x.size):
        y[k] = y[k - 1] + a * (x[k] - y[k - 1])
    return y


def corner_hz(a):
    """Exact -3 dB frequency of y += a (x - y) at the reference rate."""
    # |H|^2 = a^2 / (1 - 2 (1 - a) cos w + (1 - a)^2) = 1/2
    cos_w = (1 + (1 - a) ** 2 - 2 * a ** 2) / (2 * (1 - a))
    return np.arccos(cos_w) / (2 * np.pi) * model.FREF


class Bandwidth(unittest.TestCase):
    def setUp(self):
        self.x = np.random.default_rng(3).normal(0.0, 1.0, 65536)

    def test_first_order_corner_within_ten_percent(self):
        for a in (0.05, 0.1):
            y = first_order(self.x, a) + np.random.default_rng(4).normal(0.0, 0.3, self.x.size)
            found = model.bandwidth_hz(*model.transfer(self.x, y))
            self.assertLess(abs(found / corner_hz(a) - 1), 0.1, f"a {a}: {found:g} against {corner_hz(a):g}")

    def test_sign_swapped_fails(self):
        y = first_order(self.x, 0.05)
        with self.assertRaises(model.ModelError):
            model.bandwidth_hz(*model.transfer(self.x, -y))

    def test_stimulus_and_response_swapped_fails(self):
        y = first_order(self.x, 0.05)
        with self.assertRaises(model.ModelError):
            model.bandwidth_hz(*model.transfer(y, self.x))

    def test_bad_input_fails(self):
        with self.assertRaises(model.ModelError):
            model.transfer(self.x[:1000], self.x[:1000])
        with self.assertRaises(model.ModelError):
            model.transfer(self.x, self.x[:-1])
        bad = self.x.copy()
        bad[10] = np.nan
        with self.assertRaises(model.ModelError):
            model.transfer(bad, self.x)

    def test_detector_jitter(self):
        self.assertAlmostEqual(model.detector_jitter_ps({"pd_sigma_ps": 0.5, "divider_sigma_ps": 1.0, "rj_ps": 9.0}),
                               np.sqrt(1.25))
        for budget in ({"pd_sigma_ps": 0.5}, {"rj_ps": 2.0}, {"pd_sigma_ps": 0.0, "divider_sigma_ps": 1.0},
                       {"pd_sigma_ps": "x", "divider_sigma_ps": 1.0}):
            with self.assertRaises(model.ModelError):
                model.detector_jitter_ps(budget)


class Trace(TextFileCase):
    def row(self, n, value="0.5"):
        return f"{n} 6 1 0 0 4 45 600 1 500 {value} -12.5 0.3\n"

    def test_known_trace(self):
        columns = model.read_trace(self.write(self.row(0) + self.row(1)))
        self.assertEqual(columns["band"].tolist(), [45, 45])
        self.assertEqual(columns["ppm"].tolist(), [-12.5, -12.5])

    def test_garbled_fails(self):
        for text in ("", self.row(0), self.row(0) + "1 6 1\n", self.row(0) + self.row(1, "nan"),
                     self.row(0) + self.row(2)):
            with self.assertRaises(model.ModelError):
                model.read_trace(self.write(text))
        with self.assertRaises(model.ModelError):
            model.read_trace("/nonexistent/trace.txt")


class Fit(unittest.TestCase):
    def dco(self, band, fine):
        return 1.03e9 * np.exp(0.0237 * band + 37e-6 * (fine - 512) * (1 + 0.004 * band))

    def test_dco_law_recovers_a_known_law(self):
        found = [self.dco(point[0], point[1]) for point in model.LAW_POINTS]
        law = model.dco_law(model.LAW_POINTS, found)
        for band in (0, 18, 30, 45, 63):
            for knot, fine in enumerate((0, 512, 1023)):
                self.assertAlmostEqual(law[band, knot], np.log(self.dco(band, fine) / 1e9), delta=2e-4)
        lsb = model.fine_lsb_hz(law, 29.75)
        self.assertAlmostEqual(lsb / 2.975e9, 37e-6 * (1 + 0.004 * model.end_band(law, 29.75)), delta=1e-6)

    def test_codes_for_a_known_law(self):
        found = [self.dco(point[0], point[1]) for point in model.LAW_POINTS]
        law = model.dco_law(model.LAW_POINTS, found)
        line = np.array([[400 * 1.4 ** c, 400 * 1.4 ** c * 1.45, 400 * 1.4 ** c * 1.9] for c in range(4)])
        codes = model.codes_for(law, line, 29.75)
        self.assertAlmostEqual(np.log(self.dco(codes["band"], codes["fine"]) / 2.975e9), 0.0, delta=40e-6)
        span = np.interp(codes["dlf"], [0, 512, 1023], line[codes["dlc"]])
        self.assertAlmostEqual(span, 2e12 / 2.975e9, delta=0.5)
        self.assertEqual(codes["dlc"], 0)        # 672 ps: fine 773 of coarse 0, against 227 of coarse 1


        found = [self.dco(point[0], point[1]) for point in model.LAW_POINTS]
        swapped = list(found)
        swapped[0], swapped[1] = swapped[1], swapped[0]          # bands 45 and 63 swapped
        for bad in (swapped, found[:-1], found[:-1] + [np.nan]):
            with self.assertRaises(model.BenchError):
                model.dco_law(model.LAW_POINTS, bad)
        flat = list(found)
        for index, point in enumerate(model.LAW_POINTS):
            if point[1] == 1023:
                flat[index] = self.dco(point[0], 0)              # fine law falls
        with self.assertRaises(model.BenchError):
            model.dco_law(model.LAW_POINTS, flat)

    def spans(self):
        return [(400 * 1.4 ** p[2] * (1 + 0.9 * p[3] / 1023)) * 1e-12 if p[4] else np.nan for p in model.LAW_POINTS]

    def test_line_law_known(self):
        law = model.line_law(model.LAW_POINTS, self.spans())
        self.assertAlmostEqual(law[2, 0], 400 * 1.96, places=6)
        self.assertAlmostEqual(law[3, 2], 400 * 1.4 ** 3 * 1.9, places=6)
        self.assertAlmostEqual(law[1, 1], 400 * 1.4 * (1 + 0.9 * 512 / 1023), places=6)     # read
        self.assertAlmostEqual(law[0, 1], 400 * 1.45, places=6)                             # straight

    def test_line_law_bad_input_fails(self):
        spans = self.spans()
        missing = list(spans)
        missing[model.LAW_POINTS.index((45, 1023, 1, 0, True))] = np.nan
        backwards = list(spans)
        low, high = model.LAW_POINTS.index((48, 512, 0, 0, True)), model.LAW_POINTS.index((45, 0, 0, 1023, True))
        backwards[low], backwards[high] = spans[high], spans[low]            # coarse 0 rails swapped
        for bad in (missing, backwards):
            with self.assertRaises(model.BenchError):
                model.line_law(model.LAW_POINTS, bad)

    def test_schedule(self):
        changes, dco, line = model.schedule(model.LAW_POINTS)
        self.assertEqual(len(changes), len(model.LAW_POINTS))
        self.assertEqual(changes[0], 0.0)
        self.assertEqual(dco[0][0], model.START)
        since = 0.0
        for index, point in enumerate(model.LAW_POINTS):
            self.assertEqual(line[index] is not None, point[4])
            if index:
                self.assertEqual(dco[index][0], changes[index])
                self.assertEqual(dco[index][0], dco[index - 1][1])
                if point[2:4] != model.LAW_POINTS[index - 1][2:4]:
                    since = changes[index]
            self.assertGreaterEqual(dco[index][1] - dco[index][0] + 1e-15, model.dco_width(point[0]))
            if point[4]:
                self.assertEqual(line[index][1], dco[index][1])
                # the line read starts at least 10 ns after its code last changed (the first: at the
                # end of the first window after the ramp)
                if index == 0:
                    self.assertAlmostEqual(line[0][0], model.START + model.FAST_WIDTH - model.LINE_READ, delta=1e-15)
                else:
                    self.assertGreaterEqual(line[index][0] - since + 1e-15, 10e-9)
        # the three DCO-alone windows sit in the line's waits: the deck is shorter than its windows
        # laid end to end at their own widths
        alone = sum(model.WIDTH for point in model.LAW_POINTS[1:] if not point[4])
        reading = sum(1 for point in model.LAW_POINTS[1:] if point[4])
        whole = model.START + model.FAST_WIDTH + alone + reading * model.LINE_WIDTH
        self.assertLess(dco[-1][1], whole - 2 * model.WIDTH)

    def test_dco_width_by_band(self):
        self.assertEqual(model.dco_width(0), model.WIDTH)
        self.assertEqual(model.dco_width(11), model.WIDTH)
        self.assertEqual(model.dco_width(12), model.FAST_WIDTH)
        self.assertLess(model.FAST_WIDTH, model.WIDTH)

    def test_schedule_without_a_lead_keeps_the_whole_wait(self):
        points = [(45, 512, 1, 512, True), (0, 512, 1, 512, False), (48, 512, 0, 0, True)]
        _, dco, line = model.schedule(points)
        self.assertAlmostEqual(dco[2][1] - dco[2][0], model.LINE_WIDTH, delta=1e-15)
        _, dco, line = model.schedule([points[0], (0, 512, 0, 0, False), points[2]])
        # the line settled during the DCO-alone window: the next window is only as long as the
        # rest of the line's wait, but never shorter than WIDTH while the line settles
        self.assertAlmostEqual(dco[2][1] - dco[2][0], max(model.WIDTH, model.LINE_WIDTH - model.WIDTH), delta=1e-15)
        self.assertAlmostEqual(line[2][0] - dco[1][0], max(model.LINE_WIDTH, 2 * model.WIDTH) - model.LINE_READ,
                               delta=1e-15)

    def test_windows_away_from_a_line_step_are_short(self):
        _, dco, line = model.schedule(model.DRIFT_POINTS)
        self.assertAlmostEqual(dco[0][1] - dco[0][0], model.FAST_WIDTH, delta=1e-15)
        self.assertAlmostEqual(dco[1][1] - dco[1][0], model.FAST_WIDTH, delta=1e-15)
        _, dco, _ = model.schedule([(45, 512, 1, 512, True), (12, 512, 2, 0, False), (0, 512, 2, 0, False)])
        self.assertAlmostEqual(dco[1][1] - dco[1][0], model.WIDTH, delta=1e-15)          # carries a line step
        self.assertAlmostEqual(dco[2][1] - dco[2][0], model.WIDTH, delta=1e-15)          # band 0

    def test_drifts(self):
        found = [self.dco(p[0], p[1]) for p in model.LAW_POINTS]
        law = model.dco_law(model.LAW_POINTS, found)
        spans = np.array(self.spans())
        here = {(p[0], p[1]): f for p, f in zip(model.LAW_POINTS, found)}
        after = [here[(p[0], p[1])] * (0.98 if p[0] == 45 else 0.99) for p in model.DRIFT_POINTS]
        read = [s for p, s in zip(model.LAW_POINTS, spans) if p[4] and p[2:4] == model.DRIFT_POINTS[0][2:4]][0]
        spans_after = [read * 1.02, np.nan]
        dco, line = model.drifts(law, model.LAW_POINTS, found, after, spans, spans_after)
        self.assertAlmostEqual(dco["lo"], 0.99)                   # band 16: held at band 18's
        self.assertAlmostEqual(dco["hi"], 0.98, delta=0.0005)     # band 46: held at band 45's
        self.assertAlmostEqual(line["hi"], 1.02)
        self.assertAlmostEqual(line["lo"], 1.02)
        with self.assertRaises(model.BenchError):
            model.drifts(law, model.LAW_POINTS, found, [np.nan, 1e9], spans, spans_after)
        with self.assertRaises(model.BenchError):
            model.drifts(law, model.LAW_POINTS, found, after, spans, [np.nan, np.nan])


def line_taps(points, changes, spans_ps, tau, period=1.0e-9, stop=None):
    """Nine taps of a line clocked at period whose span moves to spans_ps[k] at changes[k] with time
    constant tau, the span shared equally by its eight stages (seconds)."""
    stop = stop or changes[-1] + 20e-9
    starts = np.arange(0.3e-9, stop, period)
    span = np.empty(starts.size)
    for k, start in enumerate(starts):
        value = spans_ps[0]
        for change, before, after in zip(changes[1:], spans_ps, spans_ps[1:]):
            if start >= change:
                value = after + (value - after) * np.exp(-(start - change) / tau)
        span[k] = value * 1e-12
    return [starts + span * stage / 8 for stage in range(9)]


class LineSettle(unittest.TestCase):
    points = [(45, 512, 1, 512, True), (48, 512, 0, 0, True), (45, 0, 1, 0, True)]

    def settle(self, spans_ps, tau, period=1.0e-9):
        changes, _, line = model.schedule(self.points)
        return model.coarse_settle(line_taps(self.points, changes, spans_ps, tau, period), self.points, changes, line)

    def expected(self, step_ps, tau, final_ps):
        # the last edge launched off by more than 2 ps, then the span's own latency to t8; the read's
        # mean still holds a fraction of a ps of the step, so the answer comes up to 0.3 ns earlier
        return tau * np.log(abs(step_ps) / 2.0) + final_ps * 1e-12

    def test_known_settle_either_sign(self):
        # 300 ps down then 300 ps up, 1 ns time constant: 5.01 ns, then the span to t8; t0 every 0.1 ns
        found = self.settle([1300.0, 1000.0, 1300.0], 1e-9, period=0.1e-9)
        self.assertEqual([index for index, _ in found], [1, 2])
        for (_, seconds), final in zip(found, (1000.0, 1300.0)):
            self.assertAlmostEqual(seconds, self.expected(300.0, 1e-9, final), delta=0.3e-9)

    def test_unequal_steps_in_both_orders(self):
        for spans in ([1300.0, 1000.0, 1600.0], [1300.0, 1600.0, 1000.0]):
            found = self.settle(spans, 1.2e-9, period=0.1e-9)
            for (_, seconds), before, after in zip(found, spans, spans[1:]):
                self.assertAlmostEqual(seconds, self.expected(after - before, 1.2e-9, after), delta=0.3e-9)

    def test_fast_line_settles_at_its_first_edge(self):
        found = self.settle([1300.0, 1000.0, 1300.0], 0.01e-9)
        for (_, seconds), final in zip(found, (1000.0, 1300.0)):
            self.assertLess(seconds, 1.0e-9 + final * 1e-12)

    def test_step_made_in_a_dco_alone_window_counts_from_there(self):
        points = [(45, 512, 1, 512, True), (0, 512, 0, 0, False), (48, 512, 0, 0, True), (45, 0, 0, 1023, True)]
        changes, _, line = model.schedule(points)
        taps = line_taps(points, changes, [1300.0, 1000.0, 1000.0, 1600.0], 1e-9, period=0.1e-9)
        found = model.coarse_settle(taps, points, changes, line)
        self.assertEqual([index for index, _ in found], [2])                 # a fine step alone is not counted
        self.assertAlmostEqual(found[0][1], self.expected(300.0, 1e-9, 1000.0), delta=0.3e-9)

    def test_not_settled_in_its_read_fails(self):
        with self.assertRaises(model.BenchError):
            self.settle([1300.0, 1000.0, 1300.0], 8e-9)

    def test_no_edges_or_no_coarse_step_fails(self):
        changes, _, line = model.schedule(self.points)
        taps = line_taps(self.points, changes, [1300.0, 1000.0, 1300.0], 1e-9, stop=60e-9)
        with self.assertRaises(model.BenchError):
            model.coarse_settle(taps, self.points, changes, line)
        same = [(45, 512, 1, 512, True), (48, 512, 1, 0, True)]
        changes, _, line = model.schedule(same)
        with self.assertRaises(model.BenchError):
            model.coarse_settle(line_taps(same, changes, [1300.0, 1000.0], 1e-9), same, changes, line)

    def test_edge_spans_follow_the_chain(self):
        taps = [np.array([0.0, 1.0, 2.0]) + 0.1 * k for k in range(9)]
        times, spans = model.edge_spans(taps)
        np.testing.assert_allclose(spans, [0.8, 0.8, 0.8])
        taps[8] = taps[8] + 0.5                                  # t8 late by half a period
        _, spans = model.edge_spans(taps)
        np.testing.assert_allclose(spans, [1.3, 1.3, 1.3])


class StartSettled(unittest.TestCase):
    window = (model.START, model.START + model.FAST_WIDTH)
    read = (model.START + model.FAST_WIDTH - model.LINE_READ, model.START + model.FAST_WIDTH)

    def case(self, ppm_per_ns=0.0, ps_per_ns=0.0, period=0.43e-9):
        """DCO edges whose frequency moves ppm_per_ns, and taps whose span moves ps_per_ns."""
        edges, t = [], 1e-9
        while t < 60e-9:
            edges.append(t)
            t += period / (1 + ppm_per_ns * 1e-6 * (t - model.START) * 1e9)
        starts = np.arange(0.1e-9, 60e-9, 0.86e-9)
        spans = 700e-12 + ps_per_ns * 1e-12 * (starts - model.START) * 1e9
        taps = [starts + spans * stage / 8 for stage in range(9)]
        return np.array(edges), taps

    def test_settled_passes_with_known_figures(self):
        ppm, ps = model.start_settled(*self.case(2.0, 0.05), self.window, self.read)
        # halves 2.25 ns apart in the DCO, 2 ns in the line
        self.assertAlmostEqual(ppm, 2.0 * 2.25, delta=1.5)
        self.assertAlmostEqual(ps, 0.05 * 2, delta=0.05)

    def test_moving_dco_or_line_fails_either_sign(self):
        for sign in (1, -1):
            with self.assertRaises(model.BenchError):
                model.start_settled(*self.case(sign * 25.0, 0.0), self.window, self.read)
            with self.assertRaises(model.BenchError):
                model.start_settled(*self.case(0.0, sign * 0.5), self.window, self.read)

    def test_too_few_edges_fails(self):
        edges, taps = self.case()
        with self.assertRaises(model.BenchError):
            model.start_settled(edges[:10], taps, self.window, self.read)
        with self.assertRaises(model.BenchError):
            model.start_settled(edges, [tap[:5] for tap in taps], self.window, self.read)


class ModelTb(unittest.TestCase):
    """model_tb.sv on a synthetic law: it runs only with the line's settling given."""

    def setUp(self):
        import tempfile
        self.folder = Path(tempfile.mkdtemp())
        fit = Fit()
        dco = model.dco_law(model.LAW_POINTS, [fit.dco(p[0], p[1]) for p in model.LAW_POINTS])
        line = model.line_law(model.LAW_POINTS, fit.spans())
        (self.folder / "law.svh").write_text(model.law_text(dco, line, {"lo": 1.0, "hi": 1.0}, {"lo": 1.0, "hi": 1.0}))
        self.image = model.build(self.folder)

    def tearDown(self):
        import shutil
        shutil.rmtree(self.folder)

    def vvp(self, *extra):
        import subprocess
        arguments = ["+mode=cold", "+ratio4=60", "+cycles=40", f"+trace={self.folder / 'trace.txt'}", *extra]
        return subprocess.run(["vvp", "-n", str(self.image), *arguments], capture_output=True, text=True).stdout

    def test_runs_with_the_settling(self):
        trace, _ = model.run_case(self.folder, self.image, "cold", "cold", 15.0, 40, 10.0)
        self.assertGreaterEqual(trace["n"].size, 40)

    def test_missing_or_zero_settling_fails(self):
        self.assertIn("+line_settle_ns are needed", self.vvp())
        self.assertIn("must be positive", self.vvp("+line_settle_ns=0"))
        self.assertNotIn("model_tb done", self.vvp())


class WidenedReads(unittest.TestCase):
    windows = [(50e-9, 64e-9), (64e-9, 72e-9)]
    reads = [(60e-9, 64e-9), None]

    def test_fast_clock_keeps_the_read(self):
        t0 = np.arange(40e-9, 80e-9, 1.5e-9)
        self.assertEqual(model.widened_reads(t0, self.windows, self.reads), self.reads)

    def test_slow_clock_lengthens_it_to_two_periods(self):
        t0 = np.arange(40e-9, 80e-9, 2.2e-9)
        found = model.widened_reads(t0, self.windows, self.reads)
        self.assertAlmostEqual(found[0][0], 64e-9 - 4.5e-9, delta=1e-12)
        self.assertEqual(found[0][1], 64e-9)
        self.assertIsNone(found[1])

    def test_window_too_short_keeps_the_read(self):
        t0 = np.arange(40e-9, 80e-9, 8e-9)                 # two periods are past the window's start
        self.assertEqual(model.widened_reads(t0, self.windows, self.reads), self.reads)


class Reaches(unittest.TestCase):
    def test_reaches_and_misses(self):
        fit = Fit()
        law = model.dco_law(model.LAW_POINTS, [fit.dco(p[0], p[1]) for p in model.LAW_POINTS])
        self.assertTrue(model.reaches(law, 29.75))
        self.assertTrue(model.reaches(law, 15.0))
        self.assertFalse(model.reaches(law - 0.5, 29.75))     # 40% slower: band 63 tops out below 2.975 GHz
        self.assertFalse(model.reaches(law + 0.5, 15.0))


class Temperature(unittest.TestCase):
    def test_other_temperature_stays_in_range(self):
        self.assertEqual(model.other_temperature(27.0), 57.0)
        self.assertEqual(model.other_temperature(-40.0), -10.0)
        self.assertEqual(model.other_temperature(125.0), 95.0)

    def test_header_temperature(self):
        self.assertEqual(model.header_temperature("* tt\n.option seed=1\n.temp 27\n.param vdd=2.5\n"), 27.0)
        for text in ("* tt\n.param vdd=2.5\n", ".temp 27\n.temp 57\n"):
            with self.assertRaises(model.BenchError):
                model.header_temperature(text)


if __name__ == "__main__":
    unittest.main()
