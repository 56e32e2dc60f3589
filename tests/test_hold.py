import os
import re
import sys
import unittest

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import fitted  # noqa: E402
import hold  # noqa: E402
import measure  # noqa: E402

FOUT = hold.FOUT
VDDL = 1.2


class Levels(unittest.TestCase):
    def test_known_levels(self):
        time = np.array([0.0, 1.0, 2.0, 3.0])
        value = np.array([0.0, 1.2, 1.2, 0.0])
        self.assertEqual(hold.levels_at(time, value, [0.2, 1.5, 2.9], 0.6).tolist(), [False, True, False])

    def test_code_lsb_first(self):
        time = np.array([0.0, 1.0])
        bits = [np.full(2, VDDL), np.zeros(2), np.full(2, VDDL)]
        self.assertEqual(hold.code_at(time, bits, [0.5], VDDL / 2).tolist(), [5])

    def test_outside_fails(self):
        with self.assertRaises(measure.MeasureError):
            hold.levels_at([0.0, 1.0], [0.0, 1.0], [1.5], 0.5)

    def test_no_bits_fails(self):
        with self.assertRaises(measure.MeasureError):
            hold.code_at([0.0, 1.0], [], [0.5], 0.5)


class Counts(unittest.TestCase):
    def trains(self, cycles=10):
        fast = np.arange(0, 400) / FOUT
        slow = 5 / FOUT + np.arange(cycles) * hold.RATIO / FOUT
        return fast, slow

    def test_right_counts(self):
        fast, slow = self.trains()
        self.assertTrue(np.allclose(hold.cycle_counts(fast, slow), 29.75))
        self.assertEqual(hold.count_errors(fast, slow, hold.RATIO), 0)

    def test_one_cycle_lost(self):
        fast, slow = self.trains()
        slow[5:] += 1 / FOUT
        self.assertEqual(hold.count_errors(fast, slow, hold.RATIO), 1)

    def test_tap_late(self):
        fast, slow = self.trains()
        slow[4] += 0.25 / FOUT
        self.assertEqual(hold.count_errors(fast, slow, hold.RATIO), 2)

    def test_half_ratio(self):
        fast, slow = self.trains()
        self.assertEqual(hold.count_errors(fast, slow, hold.RATIO / 2), 9)

    def test_one_edge_fails(self):
        fast, slow = self.trains()
        with self.assertRaises(measure.MeasureError):
            hold.count_errors(fast, slow[:1], hold.RATIO)


class Signs(unittest.TestCase):
    errors = np.array([-60e-12, -50e-12, 40e-12, 1e-12])

    def test_right_signs(self):
        self.assertEqual(hold.sign_errors(self.errors, [True, True, False, False], [0, -22, 21, 5]), 0)

    def test_swapped_decision(self):
        self.assertEqual(hold.sign_errors(self.errors, [False, True, True, False], [0, -22, 21, 0]), 2)

    def test_swapped_move(self):
        self.assertEqual(hold.sign_errors(self.errors, [True, True, False, False], [22, -22, -21, 0]), 2)

    def test_dither_and_resolution(self):
        # a one-LSB move against the decision, and any decision within the resolution
        self.assertEqual(hold.sign_errors(self.errors, [True, True, False, True], [1, -1, -1, 9]), 0)

    def test_garbled_fails(self):
        with self.assertRaises(measure.MeasureError):
            hold.sign_errors(self.errors, [True, True, False], [0, 0, 0])
        with self.assertRaises(measure.MeasureError):
            hold.sign_errors(self.errors, [True] * 4, [0, np.nan, 0, 0])
        with self.assertRaises(measure.MeasureError):
            hold.sign_errors([], [], [])


class Agreement(unittest.TestCase):
    def test_known_share(self):
        transistor = np.array([-60.0, -60.0, -50.0, -40.0])
        model = np.array([-60.0, -54.0, -50.0, -41.0])
        self.assertAlmostEqual(hold.agreement_pct(model, transistor), 10.0)

    def test_both_orders(self):
        transistor = np.array([-60.0, -40.0, -20.0])
        early = np.array([-48.0, -38.0, -20.0])
        late = np.array([-58.0, -40.0, -8.0])
        self.assertAlmostEqual(hold.agreement_pct(early, transistor), 20.0)
        self.assertAlmostEqual(hold.agreement_pct(late, transistor), 20.0)
        self.assertAlmostEqual(hold.agreement_pct(transistor, late), 12 / 58 * 100)

    def test_garbled_fails(self):
        with self.assertRaises(measure.MeasureError):
            hold.agreement_pct([1.0, 2.0], [1.0])
        with self.assertRaises(measure.MeasureError):
            hold.agreement_pct([0.0], [0.0])
        with self.assertRaises(measure.MeasureError):
            hold.agreement_pct([np.nan], [1.0])


class Start(unittest.TestCase):
    def test_reference_after_divider(self):
        divider = np.array([45e-9, 55e-9, 65e-9])
        first = hold.reference_start(divider, 56e-9, -60e-12)
        self.assertAlmostEqual(first, 65e-9 + 60e-12 - 1e-12, delta=1e-15)

    def test_no_divider_edge_fails(self):
        with self.assertRaises(measure.MeasureError):
            hold.reference_start(np.array([45e-9]), 56e-9, -60e-12)

    def test_too_few_reference_edges(self):
        with self.assertRaises(measure.MeasureError):
            hold.first_edges(np.arange(5) * 1e-8, 11)


class PresetFit(unittest.TestCase):
    reference = 65e-9 + np.arange(11) * 1e-8

    def test_known_frequency(self):
        dco = 60e-9 + np.arange(400) / 2.9752e9
        found = hold.preset_frequency(dco, self.reference, [645, 645, 645, 640])
        self.assertAlmostEqual(found / 2.9752e9, 1.0, delta=1e-6)

    def test_moved_code_fails(self):
        dco = 60e-9 + np.arange(400) / 2.9752e9
        with self.assertRaises(measure.MeasureError):
            hold.preset_frequency(dco, self.reference, [645, 640, 645])

    def test_too_few_edges_fails(self):
        with self.assertRaises(measure.MeasureError):
            hold.preset_frequency(60e-9 + np.arange(400) / 2.9752e9, self.reference[:2], [645, 645, 645])
        with self.assertRaises(measure.MeasureError):
            hold.preset_frequency(np.array([66e-9, 67e-9]), self.reference, [645, 645, 645])


class Stages(unittest.TestCase):
    period = 2 / FOUT

    def taps(self, stages):
        t0 = 50e-9 + np.arange(60) * self.period
        return [t0 + offset for offset in np.concatenate([[0.0], np.cumsum(stages)])]

    def test_known_stages(self):
        stages = np.array([80, 86, 84, 83, 85, 90, 78, 86]) * 1e-12
        found = hold.stage_delays(self.taps(stages), 60e-9, 80e-9, self.period / 4)
        self.assertTrue(np.allclose(found, stages, atol=1e-15))
        skews = fitted.stage_skews(found)
        self.assertAlmostEqual(sum(skews), 0.0, delta=1e-18)
        self.assertAlmostEqual(skews[5], 90e-12 - stages.mean(), delta=1e-16)

    def test_swapped_taps_fail(self):
        taps = self.taps(np.full(8, 84e-12))
        taps[3], taps[4] = taps[4], taps[3]
        with self.assertRaises(measure.MeasureError):
            hold.stage_delays(taps, 60e-9, 80e-9, self.period / 4)

    def test_missing_tap_fails(self):
        taps = self.taps(np.full(8, 84e-12))
        with self.assertRaises(measure.MeasureError):
            hold.stage_delays(taps[:8], 60e-9, 80e-9, self.period / 4)
        taps[5] = np.array([])
        with self.assertRaises(measure.MeasureError):
            hold.stage_delays(taps, 60e-9, 80e-9, self.period / 4)

    def test_garbled_skews_fail(self):
        with self.assertRaises(fitted.FitError):
            fitted.stage_skews([84e-12] * 7)
        with self.assertRaises(fitted.FitError):
            fitted.stage_skews([84e-12] * 7 + [np.nan])


class Taps(unittest.TestCase):
    period = 2 / FOUT

    def setUp(self):
        t0 = 50e-9 + np.arange(40) * self.period
        self.taps = [t0 + tap * self.period / 8 for tap in range(8)]

    def test_known_walk(self):
        # the mux passes tap 2, then 1, then 0, then 7 (one prescaler period earlier), 30 ps late
        passed = [2] * 5 + [1] * 5 + [0] * 5 + [7] * 5
        mux = np.array([self.taps[tap][10 + index - (tap == 7)] for index, tap in enumerate(passed)]) + 30e-12
        selected, lags = hold.selected_taps(mux, self.taps)
        self.assertEqual(selected.tolist(), passed)
        self.assertTrue(np.allclose(lags, 30e-12))
        # div edges 450 ps after the 1st, 6th, 11th and 16th mux edges: the steps into 1, 0 and 7
        divider = mux[[0, 5, 10, 15]] + 450e-12
        self.assertEqual(hold.cycle_steps(mux, self.taps, divider).tolist(), [1, 0, 7])
        # a step just before a div edge belongs to the cycle that the edge ends
        self.assertEqual(hold.cycle_steps(mux, self.taps, mux[[0, 4, 9]] + 450e-12).tolist(), [-1, 1])
        self.assertEqual(hold.cycle_steps(mux, self.taps, mux[[0, 5, 9]] + 450e-12).tolist(), [1, -1])

    def test_order_of_taps(self):
        mux = self.taps[3][10:12] + 30e-12
        self.assertEqual(hold.selected_taps(mux, self.taps)[0].tolist(), [3, 3])
        self.assertEqual(hold.selected_taps(mux, self.taps[::-1])[0].tolist(), [4, 4])

    def test_garbled_fails(self):
        with self.assertRaises(measure.MeasureError):
            hold.selected_taps(self.taps[0][5:6], self.taps[:7])
        with self.assertRaises(measure.MeasureError):
            hold.selected_taps(np.array([1e-9]), self.taps)
        passed = [2] * 5 + [1] * 5 + [0] * 5
        mux = np.array([self.taps[tap][10 + index] for index, tap in enumerate(passed)]) + 30e-12
        with self.assertRaises(measure.MeasureError):
            hold.cycle_steps(mux, self.taps, mux[[1, 14]] + 450e-12)
        with self.assertRaises(measure.MeasureError):
            hold.cycle_steps(mux, self.taps, mux[[1]] + 450e-12)
        with self.assertRaises(measure.MeasureError):
            hold.cycle_steps(mux, self.taps, np.array([mux[0] - 1e-9, mux[5]]))


class Positions(unittest.TestCase):
    period = 2 / FOUT

    def walk(self, offsets, lag=30e-12):
        """DCO edges, taps at eighths, and a mux walking back one tap every 15 prescaler periods,
        each tap putting the output offsets[tap] later than its eighth."""
        dco = 40e-9 + np.arange(2400) * self.period / 2
        t0 = dco[::2][:1100] + 20e-12
        taps = [t0 + tap * self.period / 8 for tap in range(8)]
        mux, tap = [], 0
        for cycle in range(20):
            for period in range(15):
                mux.append(taps[tap][10 + 15 * cycle + period] + lag + offsets[tap])
            tap = (tap - 1) % 8
        return np.array(mux), taps, dco

    def test_known_positions(self):
        offsets = np.array([0, 3, -2, 0, 5, 0, -4, 1]) * 1e-12
        positions = hold.tap_positions(*self.walk(offsets))
        expected = np.arange(8) * self.period / 8 + offsets - offsets[0]
        self.assertTrue(np.allclose(positions, expected, atol=0.05e-12))
        stages = hold.walk_stages(positions, self.period + 10e-12)
        self.assertAlmostEqual(sum(stages), self.period + 10e-12, delta=1e-16)
        self.assertAlmostEqual(stages[6], self.period / 8 + offsets[7] - offsets[6], delta=0.05e-12)
        self.assertAlmostEqual(stages[7], self.period + 10e-12 - expected[7], delta=0.05e-12)

    def test_late_tap_either_side(self):
        for tap in (3, 4):
            offsets = np.zeros(8)
            offsets[tap] = 6e-12
            stages = hold.walk_stages(hold.tap_positions(*self.walk(offsets)), self.period)
            self.assertAlmostEqual(stages[tap - 1] - stages[tap], 12e-12, delta=0.1e-12)

    def test_unvisited_tap_fails(self):
        mux, taps, dco = self.walk(np.zeros(8))
        with self.assertRaises(measure.MeasureError):
            hold.tap_positions(mux[:15 * 5], taps, dco)
        with self.assertRaises(measure.MeasureError):
            hold.tap_positions(mux, taps, dco[:1])

    def test_positions_out_of_order_fail(self):
        with self.assertRaises(measure.MeasureError):
            hold.walk_stages(np.array([0, 84, 168, 150, 336, 420, 504, 588]) * 1e-12, 672e-12)
        with self.assertRaises(measure.MeasureError):
            hold.walk_stages(np.arange(8) * 84e-12, 500e-12)


class Frame(unittest.TestCase):
    def test_there_and_back(self):
        codes = {"band": 46, "fine": 338, "dlc": 0, "dlf": 859}
        moved = hold.model_frame(codes, 859 - hold.MODEL_DLF)
        self.assertEqual(moved["dlf"], hold.MODEL_DLF)
        self.assertEqual(moved["fine"], 338)
        self.assertEqual(hold.model_frame(moved, -(859 - hold.MODEL_DLF)), codes)

    def test_outside_fails(self):
        with self.assertRaises(hold.BenchError):
            hold.model_frame({"dlf": 100}, 347)


class Settled(unittest.TestCase):
    def test_mean_fine_and_median_delay(self):
        time = np.array([0.0, 1.0, 2.0, 3.0])
        fine = [np.array(column, float) for column in ([1, 1, 1, 1], [0, 0, 0, 0], [0, 0, 0, 0],
                                                      [0, 0, 0, 0], [0, 0, 0, 0], [0, 0, 0, 0],
                                                      [0, 0, 0, 0], [0, 1, 1, 1], [0, 0, 0, 0], [1, 1, 0, 1])]
        # fine 513, 517, 516, 517
        delay = [np.zeros(4), np.ones(4)] + [np.zeros(4)] * 9 + [np.array([1.0, 0.0, 1.0, 1.0])]
        codes = hold.settled_codes({"fine": time, "delay": time}, fine, delay, np.array([0.5, 1.5, 2.5, 3.5]))
        self.assertEqual(codes, {"fine": 516, "dlc": 1, "dlf": 1})


class DcoLaw(unittest.TestCase):
    def test_known_law(self):
        law = fitted.dco_law(612, 100e3, 3e9)
        self.assertAlmostEqual(law["f_mid"], 3e9 - 10e6)
        self.assertAlmostEqual(law["fine_step"], 100e3 / (3e9 - 10e6))
        # f at the code is fout
        self.assertAlmostEqual(law["f_mid"] * (1 + law["fine_step"] * 100), 3e9, delta=1)

    def test_garbled_fails(self):
        with self.assertRaises(fitted.FitError):
            fitted.dco_law(600, -1e5, 3e9)
        with self.assertRaises(fitted.FitError):
            fitted.dco_law(1100, 1e5, 3e9)


class LineLaw(unittest.TestCase):
    table = [[300e-12, 560e-12, 820e-12], [600e-12, 860e-12, np.nan], [np.nan] * 3, [np.nan] * 3]

    def test_known_law(self):
        law = fitted.line_law(self.table, [0, 512, 1023], 0, 700, 0.5e-12, 650e-12)
        self.assertAlmostEqual(law["coarse_step"], 300e-12)
        self.assertAlmostEqual(law["span_shortest"], 300e-12)
        self.assertAlmostEqual(law["fine_step"], 0.5e-12)
        law = fitted.line_law(self.table, [0, 512, 1023], 1, 100, 0.5e-12, 650e-12)
        self.assertAlmostEqual(law["span_shortest"], 650e-12 - 300e-12 - 50e-12)

    def test_offset(self):
        self.assertEqual(fitted.line_offset({"span_shortest": 300e-12}), 0.0)
        self.assertAlmostEqual(fitted.line_offset({"span_shortest": 8 * 20e-12}), 8 * 5e-12)
        # a skew that takes one stage's base under 1 ps, in either place
        skews = [-30e-12, 30e-12] + [0.0] * 6
        law = {"span_shortest": 8 * 30e-12, "skews": skews}
        self.assertAlmostEqual(fitted.line_offset(law), 25e-12)
        self.assertAlmostEqual(fitted.line_offset(law | {"skews": skews[::-1]}), 25e-12)

    def test_garbled_fails(self):
        with self.assertRaises(fitted.FitError):
            fitted.line_law([[300e-12, 560e-12, 820e-12]], [0, 512, 1023], 0, 700, 0.5e-12, 650e-12)
        with self.assertRaises(fitted.FitError):
            fitted.line_law([[600e-12] * 3, [300e-12] * 3], [0, 512, 1023], 0, 700, 0.5e-12, 650e-12)
        with self.assertRaises(fitted.FitError):
            fitted.line_law(self.table, [0, 1023], 0, 700, 0.5e-12, 650e-12)


class Delays(unittest.TestCase):
    def test_known_delay(self):
        first = np.arange(10) * 672e-12
        self.assertAlmostEqual(fitted.delay_after(first, first + 60e-12, 336e-12), 60e-12)

    def test_long_delay_fails(self):
        first = np.arange(10) * 672e-12
        with self.assertRaises(fitted.FitError):
            fitted.delay_after(first, first + 400e-12, 336e-12)

    def test_no_edges_fails(self):
        with self.assertRaises(fitted.FitError):
            fitted.delay_after([], [1e-9], 1e-9)
        with self.assertRaises(fitted.FitError):
            fitted.delay_after([2e-9], [1e-9, 3e-9], 2e-9)


class ModelDeck(unittest.TestCase):
    def test_every_digital_delay_set(self):
        digital = re.compile(r"(?im)^\.model\s+\S+\s+(d_\w+|adc_bridge|dac_bridge)\b(.*)$")
        for name in ("divider.inc", "logic.inc"):
            with open(os.path.join(ROOT, "model", name)) as handle:
                text = handle.read().replace("\n+", " ")
            for kind, rest in digital.findall(text):
                if kind == "d_pullup":
                    continue
                self.assertRegex(rest, r"delay|t_rise", f"{name}: {kind} {rest}")

    def test_deck_carries_fit(self):
        parameters = {"dco": fitted.dco_law(518, 111e3), "line": fitted.line_law(LineLaw.table, [0, 512, 1023], 0, 700,
                                                                                  0.5e-12, 672e-12),
                      "delays": {"counter": 90e-12}}
        lines, control = fitted.deck("step", "test", parameters, {"band": 40, "fine": 518, "dlc": 0, "dlf": 700},
                                     "logic.so", 2.5, 1.2, 45e-9, 100e-9, 60e-9)
        text = "\n".join(lines)
        self.assertIn("band_mid=40", text)
        self.assertIn("counter_model delay=9.0000e-11", text)
        self.assertIn("delay=6.000000000e-08", text)
        self.assertIn("preset_fine=518", text)
        self.assertIn("skew8=0.0000e+00", text)
        parameters["line"] = parameters["line"] | {"skews": [0.0] * 7 + [-3e-12]}
        lines, _ = fitted.deck("step", "test", parameters, {"band": 40, "fine": 518, "dlc": 0, "dlf": 700},
                               "logic.so", 2.5, 1.2, 45e-9, 100e-9, 60e-9)
        self.assertIn("skew8=-3.0000e-12", "\n".join(lines))
        self.assertIn("bwd div counter_model", "\n".join(lines))
        self.assertTrue(any(line.startswith("tran") for line in control))


if __name__ == "__main__":
    unittest.main()
