import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402
import pd_post  # noqa: E402

PERIOD = 10e-9
STEP = 5e-12


def square(time, rises, high, level=1.2):
    value = np.zeros_like(time)
    for rise in rises:
        value[(time >= rise) & (time < rise + high)] = level
    return value


def bench(errors, early_below=0.0, decide=None):
    """Waveforms of a perfect detector: it calls early when the error is below early_below,
    and the reference-clocked flop shows decision k during cycle k + 1."""
    count = len(errors)
    time = np.arange(0.0, (count + 2) * PERIOD, STEP)
    edges = PERIOD * (0.5 + np.arange(count + 1))
    ref = square(time, edges, PERIOD / 2)
    div = square(time, edges[:-1] + np.asarray(errors), PERIOD / 2)
    calls = [e < early_below for e in errors] if decide is None else decide
    seen = np.zeros_like(time)
    for k, call in enumerate(calls):
        seen[(time >= edges[k + 1]) & (time < edges[k + 1] + PERIOD)] = 1.2 * call
    early = np.zeros_like(time)
    for k, call in enumerate(calls):
        early[(time >= edges[k] + PERIOD / 2) & (time < edges[k] + 1.5 * PERIOD)] = 1.2 * call
    return time, ref, div, seen, early


class Decisions(unittest.TestCase):
    def test_known_errors_and_calls(self):
        errors = [-2e-9, -10e-12, 10e-12, 2e-9, 2e-12, -2e-12]
        time, ref, div, seen, _ = bench(errors)
        measured, early = pd_post.decisions(time, ref, div, seen)
        self.assertTrue(np.allclose(measured, errors, atol=STEP))
        self.assertEqual(list(early), [True, True, False, False, False, True])
        self.assertEqual(pd_post.wrong(measured, early, 0.0), 0)

    def test_swapped_sign_is_all_wrong(self):
        errors = [-2e-9, -10e-12, 10e-12, 2e-9]
        calls = [e > 0 for e in errors]
        time, ref, div, seen, _ = bench(errors, decide=calls)
        measured, early = pd_post.decisions(time, ref, div, seen)
        self.assertEqual(pd_post.wrong(measured, early, 0.0), 4)

    def test_floor_leaves_out_tiny_errors(self):
        self.assertEqual(pd_post.wrong([0.5e-12, -3e-12], [True, True], 0.0, 1e-12), 0)
        self.assertEqual(pd_post.wrong([0.5e-12, -3e-12], [True, True], 0.0, 0.1e-12), 1)


# the bench's sweep near zero, down then up, as at slow_cold: a clean flip at -2.5 ps
SWEEP = np.array([-5, -3, -2, -1, 0, 1, 2, 3, 5, 3, 2, 1, 0, -1, -2, -3, -5]) * 1e-12


class Offset(unittest.TestCase):
    def test_static_offset_is_no_wrong_decision(self):
        early = SWEEP < -2.5e-12
        offset, band = pd_post.threshold(SWEEP, early)
        self.assertAlmostEqual(offset * 1e12, -2.5)
        self.assertAlmostEqual(band * 1e12, 1.0)
        self.assertEqual(pd_post.wrong(SWEEP, early, offset), 0)
        self.assertEqual(pd_post.wrong(SWEEP[::-1], early[::-1], offset), 0)
        # about zero the -2 ps decisions are against the sign: the offset, not disorder
        self.assertEqual(pd_post.wrong(SWEEP, early, 0.0), 2)

    def test_offset_of_wrong_sign_is_caught(self):
        early = SWEEP < -2.5e-12
        self.assertEqual(pd_post.wrong(SWEEP, early, +2.5e-12), 8)

    def test_hysteresis_beyond_resolution(self):
        # early below -2.5 ps on the way up and below +2.5 ps on the way down: 4 ps of overlap
        half = SWEEP.size // 2
        early = np.concatenate([SWEEP[:half] < -2.5e-12, SWEEP[half:] < 2.5e-12])
        offset, band = pd_post.threshold(SWEEP, early)
        self.assertAlmostEqual(offset, 0.0)
        self.assertAlmostEqual(band * 1e12, 4.0)
        self.assertEqual(pd_post.wrong(SWEEP, early, offset), 2)
        backward = pd_post.threshold(SWEEP[::-1], early[::-1])
        self.assertEqual(pd_post.wrong(SWEEP[::-1], early[::-1], backward[0]), 2)

    def test_one_step_of_overlap_is_within_resolution(self):
        early = np.concatenate([SWEEP[:8] < -0.5e-12, SWEEP[8:] < 0.5e-12])
        offset, _ = pd_post.threshold(SWEEP, early)
        self.assertEqual(pd_post.wrong(SWEEP, early, offset), 0)

    def test_run_too_short(self):
        time, ref, div, seen, _ = bench([-1e-9, 1e-9])
        with self.assertRaises(measure.MeasureError):
            cut = int(1.2 * PERIOD / STEP)
            pd_post.decisions(time[:-cut], ref[:-cut], div[:-cut], seen[:-cut])

    def test_dead_reference(self):
        time, _, div, seen, _ = bench([-1e-9, 1e-9])
        with self.assertRaises(measure.MeasureError):
            pd_post.decisions(time, np.zeros_like(time), div, seen)


class Threshold(unittest.TestCase):
    def test_offset_and_band(self):
        offset, band = pd_post.threshold([-3e-12, -1e-12, 1e-12, 3e-12], [True, True, False, False])
        self.assertAlmostEqual(offset, 0.0)
        self.assertAlmostEqual(band, 2e-12)
        offset, band = pd_post.threshold([-3e-12, 2e-12, 4e-12, 6e-12], [True, True, False, False])
        self.assertAlmostEqual(offset, 3e-12)
        self.assertAlmostEqual(band, 2e-12)

    def test_both_orders(self):
        errors, early = [4e-12, -3e-12, 6e-12, 2e-12], [False, True, False, True]
        forward = pd_post.threshold(errors, early)
        backward = pd_post.threshold(errors[::-1], early[::-1])
        self.assertAlmostEqual(forward[0], 3e-12)
        self.assertAlmostEqual(backward[0], 3e-12)

    def test_hysteresis_overlap(self):
        offset, band = pd_post.threshold([-1e-12, 1e-12, -1e-12, 1e-12], [True, True, False, False])
        self.assertAlmostEqual(offset, 0.0)
        self.assertAlmostEqual(band, 2e-12)

    def test_one_sign_only(self):
        with self.assertRaises(measure.MeasureError):
            pd_post.threshold([-1e-12, -2e-12], [True, True])


class Resolved(unittest.TestCase):
    def test_window(self):
        errors = [-4e-9, -2e-12, 0.5e-12, 2e-12, 1e-9, 3e-9]
        early = [True, True, True, False, False, False]
        low, high = pd_post.resolved(errors, early)
        self.assertAlmostEqual(low, 2e-12)
        self.assertAlmostEqual(high, 4e-9)

    def test_wide_wrong_cuts_it(self):
        errors = [-1e-9, 2e-9, -3e-9, 4e-9, 10e-12]
        early = [True, False, False, False, False]
        low, high = pd_post.resolved(errors, early)
        self.assertAlmostEqual(low, 10e-12)
        self.assertAlmostEqual(high, 2e-9)
        low, high = pd_post.resolved(errors[::-1], early[::-1])
        self.assertAlmostEqual(low, 10e-12)
        self.assertAlmostEqual(high, 2e-9)


class Regeneration(unittest.TestCase):
    def test_time_constant(self):
        tau = 8e-12
        time = np.arange(0.0, 30e-9, 0.1e-12)
        ref = square(time, [5e-9, 15e-9, 25e-9], 5e-9)
        differential = np.full_like(time, 0.3)
        start = 15e-9 + 100e-12
        growth = np.minimum((time[time > start] - start) / tau, 50.0)
        differential[time > start] = np.minimum(0.3, 1e-4 * np.exp(growth))
        differential[(time > 15e-9) & (time <= start)] = 1e-4
        found, worst, closest = pd_post.regeneration(time, ref, differential)
        self.assertAlmostEqual(found / tau, 1.0, places=2)
        self.assertAlmostEqual(closest, 1e-4, places=6)
        reach = start + tau * np.log(0.8 * 0.3 / 1e-4) - 15e-9
        self.assertAlmostEqual(worst / reach, 1.0, places=2)

    def test_never_near_metastable(self):
        time = np.arange(0.0, 30e-9, 1e-12)
        ref = square(time, [5e-9, 15e-9, 25e-9], 5e-9)
        with self.assertRaises(measure.MeasureError):
            pd_post.regeneration(time, ref, np.full_like(time, 0.3))


class Margin(unittest.TestCase):
    def test_half_period(self):
        time, ref, _, _, early = bench([-1e-9, 1e-9, -1e-9, 1e-9])
        self.assertAlmostEqual(pd_post.margin(time, ref, early) / (PERIOD / 2), 1.0, places=2)

    def test_change_at_the_edge(self):
        time, ref, _, _, early = bench([-1e-9, 1e-9, -1e-9, 1e-9])
        late = np.roll(early, int(PERIOD / 2 / STEP))
        self.assertLess(pd_post.margin(time, ref, late), 2 * STEP)


class Main(unittest.TestCase):
    def write(self, columns):
        handle = tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False)
        self.addCleanup(os.unlink, handle.name)
        with handle:
            np.savetxt(handle, np.column_stack(columns))
        return handle.name

    def test_garbled_file_fails(self):
        path = self.write([np.arange(10.0), np.ones(10)])
        self.assertEqual(pd_post.main(["pd_post", path]), 1)

    def test_missing_file_fails(self):
        self.assertEqual(pd_post.main(["pd_post", "/nonexistent/pd.txt"]), 1)

    def run_bench(self, errors, calls):
        time, ref, div, seen, early = bench(errors, decide=calls)
        # one decision near metastable after the second reference edge, tau 8 ps
        differential = np.full_like(time, 0.3)
        start = 1.5 * PERIOD + 100e-12
        after = time > start
        differential[after] = np.minimum(0.3, 1e-4 * np.exp(np.minimum((time[after] - start) / 8e-12, 50.0)))
        differential[(time > 1.5 * PERIOD) & ~after] = 1e-4
        path = self.write([time, ref, time, div, time, early, time, seen, time, differential,
                           time, np.zeros_like(time)])
        return pd_post.main(["pd_post", path])

    # the sweep ten times wider, as the waveforms' 5 ps step cannot place 1 ps errors
    def test_clean_offset_passes(self):
        errors = list(10 * SWEEP) + [-2e-9, 2e-9]
        self.assertEqual(self.run_bench(errors, [e < -25e-12 for e in errors]), 0)

    def test_out_of_order_fails(self):
        errors = list(10 * SWEEP) + [-2e-9, 2e-9]
        calls = [e < -25e-12 for e in errors]
        calls[4] = True     # 0 ps called early among lates, 25 ps past the offset
        self.assertEqual(self.run_bench(errors, calls), 1)


if __name__ == "__main__":
    unittest.main()
