import os
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import dldet_post  # noqa: E402
import measure  # noqa: E402

STEP = 1e-12
RAMP = 40e-12
# the deck's runs: period, span in periods, error step, steps, cycles a step
RUNS = {"late672": (672e-12, 1.0, 0.25e-12, 12, 4), "glow672": (672e-12, 2 / 3, 16e-12, 6, 4),
        "ghigh672": (672e-12, 4 / 3, 16e-12, 6, 4), "late1333": (1333e-12, 1.0, 1e-12, 8, 2),
        "glow1333": (1333e-12, 2 / 3, 16e-12, 4, 2), "ghigh1333": (1333e-12, 4 / 3, 16e-12, 4, 2)}


def error(n, step, hold):
    """The deck's schedule: three settling cycles, then +1, -1, +2, -2 ... steps, each held."""
    if n < 3:
        return 0.0
    index = (n - 3) // hold
    return step * (index // 2 + 1) * (1 - 2 * (index % 2))


def square(time, rises, period):
    """A +-0.3 V differential square wave with 40 ps ramps, rising at each of rises."""
    value = -0.3 * np.ones_like(time)
    for rise in rises:
        up = np.clip((time - rise + RAMP / 2) / RAMP, 0, 1)
        down = np.clip((time - rise - period / 2 + RAMP / 2) / RAMP, 0, 1)
        value += 0.6 * (up - down)
    return value


def detector(time, data, edges, period, offset, level=1.2):
    """Outputs of a detector that samples data at each edge less offset, shown from half a period
    after the edge to a period and a half after it."""
    out = np.zeros_like(time)
    for edge in edges:
        high = np.interp(edge - offset, time, data) > 0
        out[(time >= edge + period / 2) & (time < edge + 1.5 * period)] = level * high
    return out


def run(name, late_offset=0.0, guard_offset=0.0, invert=False):
    period, a, step, count, hold = RUNS[name]
    cycles = 3 + count * hold
    time = np.arange(0.0, 100e-12 + (cycles + a + 1.2) * period, STEP)
    t0 = square(time, 100e-12 + period * np.arange(cycles + 3), period)
    t8_rises = [100e-12 + a * period + n * period + error(n, step, hold) for n in range(cycles)]
    t6_rises = [100e-12 + 0.75 * (a * period + error(n, step, hold)) + n * period for n in range(cycles)]
    t8 = square(time, t8_rises, period)
    t6 = square(time, t6_rises, period)
    late = detector(time, t0, t8_rises, period, late_offset)
    guard = detector(time, t0, t6_rises, period, guard_offset)
    if invert:
        late = 1.2 - late
    return {"time": time, "t0": t0, "t6": t6, "t8": t8, "late": late, "guard": guard,
            "vddl": 1.2 * np.ones_like(time)}


def runs(**options):
    return {name: run(name, **options) for name in RUNS}


class Figures(unittest.TestCase):
    def test_ideal_detector(self):
        values = dldet_post.figures(runs())
        self.assertLess(abs(values["late_flip_ps"]), 0.2)
        self.assertLess(abs(values["late_flip_1333_ps"]), 0.6)
        self.assertEqual(values["wrong_decisions"], 0)
        self.assertEqual(values["guard_wrong_decisions"], 0)
        self.assertGreaterEqual(values["late_decisions"], 20)

    def test_late_offset_is_found_with_its_sign(self):
        for offset in (0.8e-12, -0.8e-12):
            values = dldet_post.figures(runs(late_offset=offset))
            self.assertAlmostEqual(values["late_flip_ps"], offset * 1e12, delta=0.2)
        # an offset of 3.5 ps: no late decision of 1 in the 2.975 GHz steps, which fails, and
        # the steps of 1, 2 and 3 ps of the 1.5 GHz run wrong
        outputs = runs(late_offset=3.5e-12)
        with self.assertRaises(measure.MeasureError):
            dldet_post.figures(outputs)
        (errors, calls), _ = dldet_post.run_decisions(outputs["late1333"])
        self.assertEqual(dldet_post.wrong(errors, calls), 3)

    def test_guard_offset(self):
        values = dldet_post.figures(runs(guard_offset=18e-12))
        # low flip: t0 falls, so sampling 18 ps early sees it high 18 ps longer; steps of 12 ps
        self.assertAlmostEqual(values["guard_flip_low_ps"], -18.0, delta=6.1)
        self.assertAlmostEqual(values["guard_flip_high_ps"], 18.0, delta=6.1)
        self.assertEqual(values["guard_wrong_decisions"], 0)
        values = dldet_post.figures(runs(guard_offset=-30e-12))
        self.assertAlmostEqual(values["guard_flip_low_ps"], 30.0, delta=6.1)
        self.assertAlmostEqual(values["guard_flip_high_ps"], -30.0, delta=6.1)
        self.assertEqual(values["guard_wrong_decisions"], 0)
        # 39 ps late: past the steps, which fails; the 36 ps step of each 2.975 GHz guard run is
        # past the 30 ps floor and wrong
        outputs = runs(guard_offset=-39e-12)
        with self.assertRaises(measure.MeasureError):
            dldet_post.figures(outputs)
        for name in ("glow672", "ghigh672"):
            _, (errors, calls) = dldet_post.run_decisions(outputs[name])
            self.assertEqual(dldet_post.wrong(errors, calls, dldet_post.GUARD_FLOOR), 1)

    def test_memory_of_the_last_step(self):
        # the first edge of each step off by 1 ps, as the taps' memory makes it: still one step
        period = 672e-12
        time = np.arange(0.0, 16 * period, STEP)
        t0 = square(time, 100e-12 + period * np.arange(18), period)
        shifts = [-1.5e-12] * 4 + [0.5e-12] + [1.5e-12] * 4 + [-0.5e-12] + [-1.5e-12] * 3
        rises = [100e-12 + n * period + shift for n, shift in enumerate(shifts)]
        clock = square(time, rises, period)
        out = detector(time, t0, rises, period, 0.0)
        edges, errors, decisions, _ = dldet_post.sampled(time, t0, clock, out, 0.6, 1.0)
        # one decision a step after the settling periods, never at the +-0.5 ps first edges
        self.assertTrue(np.allclose(errors * 1e12, [1.5, -1.5], atol=0.05))
        self.assertEqual(list(decisions), [True, False])

    def test_swapped_late_fails(self):
        outputs = runs(invert=True)
        with self.assertRaises(measure.MeasureError):
            # every late decision inverted: 0 and 1 out of order over 3 ps
            dldet_post.figures(outputs)
        (errors, calls), _ = dldet_post.run_decisions(outputs["late1333"])
        self.assertEqual(dldet_post.wrong(errors, calls), np.count_nonzero(np.abs(errors) >= 1e-12))

    def test_missing_run(self):
        all_runs = runs()
        del all_runs["ghigh1333"]
        with self.assertRaises(measure.MeasureError):
            dldet_post.figures(all_runs)

    def test_dead_taps(self):
        all_runs = runs()
        all_runs["late672"]["t0"] = np.zeros_like(all_runs["late672"]["time"])
        with self.assertRaises(measure.MeasureError):
            dldet_post.figures(all_runs)

    def test_run_cut_short(self):
        all_runs = runs()
        cut = {key: value[:5000] for key, value in all_runs["late672"].items()}
        all_runs["late672"] = cut
        with self.assertRaises(measure.MeasureError):
            dldet_post.figures(all_runs)


class Threshold(unittest.TestCase):
    def test_both_orders(self):
        flip, band = dldet_post.threshold([-1e-12, 1e-12, -2e-12, 2e-12], [False, True, False, True])
        self.assertAlmostEqual(flip, 0.0)
        self.assertAlmostEqual(band, 2e-12)
        flip, band = dldet_post.threshold([2e-12, -2e-12, 1e-12, -1e-12], [True, False, True, False])
        self.assertAlmostEqual(flip, 0.0)
        flip, band = dldet_post.threshold([-1e-12, 1e-12, 3e-12, 5e-12], [False, False, True, True])
        self.assertAlmostEqual(flip, 2e-12)

    def test_out_of_order_decision_widens_the_band(self):
        flip, band = dldet_post.threshold([-3e-12, -1e-12, 1e-12, 3e-12], [False, True, False, True])
        self.assertAlmostEqual(flip, 0.0)
        self.assertAlmostEqual(band, 2e-12)

    def test_one_value_fails(self):
        with self.assertRaises(measure.MeasureError):
            dldet_post.threshold([-1e-12, 1e-12], [True, True])

    def test_wrong_floor(self):
        self.assertEqual(dldet_post.wrong([0.5e-12, -3e-12, 2e-12], [False, True, True]), 1)
        self.assertEqual(dldet_post.wrong([0.5e-12, -3e-12, 2e-12], [False, True, True], 0.1e-12), 2)


class Files(unittest.TestCase):
    def test_main_reads_the_files_and_fails_on_a_missing_one(self):
        all_runs = runs()
        with tempfile.TemporaryDirectory() as folder:
            for name, columns in all_runs.items():
                table = []
                for key in dldet_post.NAMES:
                    table += [columns["time"][::4], columns[key][::4]]
                np.savetxt(os.path.join(folder, f"dldet_{name}"), np.column_stack(table))
            self.assertEqual(dldet_post.main(["post", folder]), 0)
            os.remove(os.path.join(folder, "dldet_glow672"))
            self.assertEqual(dldet_post.main(["post", folder]), 1)


if __name__ == "__main__":
    unittest.main()
