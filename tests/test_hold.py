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
        self.assertTrue(any(line.startswith("tran") for line in control))


if __name__ == "__main__":
    unittest.main()
