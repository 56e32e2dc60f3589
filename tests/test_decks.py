import math
import os
import sys
import unittest
from unittest import mock

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
sys.path.insert(0, os.path.dirname(__file__))
import decks  # noqa: E402
import measure  # noqa: E402
import nutmeg  # noqa: E402


class WindowFrequencies(unittest.TestCase):
    def test_each_window_its_own(self):
        first = np.arange(0, 10e-9, 1 / 3.0e9)
        second = 10e-9 + np.arange(0, 10e-9, 1 / 1.5e9)
        edges = np.concatenate([first, second])
        found = decks.window_frequencies(edges, [(0, 10e-9), (10e-9, 20e-9)], 1e-9)
        self.assertAlmostEqual(found[0] / 3.0e9, 1, places=9)
        self.assertAlmostEqual(found[1] / 1.5e9, 1, places=9)

    def test_settling_left_out(self):
        # a slow start inside the settling time must not pull the figure
        edges = np.concatenate([[0.0, 0.9e-9], 1e-9 + np.arange(0, 9e-9, 1 / 2.0e9)])
        found = decks.window_frequencies(edges, [(0, 10e-9)], 0.95e-9)
        self.assertAlmostEqual(found[0] / 2.0e9, 1, places=9)

    def test_empty_window_fails(self):
        edges = np.arange(0, 5e-9, 1 / 3.0e9)
        with self.assertRaises(measure.MeasureError):
            decks.window_frequencies(edges, [(0, 5e-9), (5e-9, 10e-9)], 1e-9)


class WindowSpans(unittest.TestCase):
    def test_known_span(self):
        period = 672e-12
        first = np.arange(0, 20e-9, period)
        last = first + 600e-12
        found = decks.window_spans(first, last, [(0, 10e-9), (10e-9, 20e-9)], 1e-9)
        self.assertTrue(np.allclose(found, 600e-12, atol=1e-16))

    def test_t8_before_any_t0_fails(self):
        first = np.arange(1e-9, 20e-9, 672e-12)
        last = np.arange(0.5e-9, 20e-9, 672e-12)
        with self.assertRaises(decks.BenchError):
            decks.window_spans(first, last, [(0, 10e-9)], 0.0)

    def test_a_dead_line_reads_nan(self):
        first = np.arange(0, 20e-9, 672e-12)
        found = decks.window_spans(first, np.array([1e-9, 2e-9, 15e-9]), [(0, 10e-9), (10e-9, 20e-9)], 0.0)
        # 1 ns pairs with the t0 edge at 672 ps, 2 ns with the one at 1344 ps
        self.assertAlmostEqual(found[0] * 1e12, (328 + 656) / 2, places=6)
        self.assertTrue(np.isnan(found[1]))


class ChainSpans(unittest.TestCase):
    def test_span_over_a_period(self):
        # eight stages of 150 ps make a 1200 ps span, longer than the 672 ps clock period
        first = np.arange(0, 20e-9, 672e-12)
        taps = [first + k * 150e-12 for k in range(9)]
        found = decks.chain_spans(taps, [(2e-9, 10e-9), (10e-9, 20e-9)], 0.0)
        self.assertTrue(np.allclose(np.array(found) * 1e12, 1200, atol=1e-6))

    def test_a_dead_stage_reads_nan(self):
        first = np.arange(0, 20e-9, 672e-12)
        taps = [first + k * 150e-12 for k in range(9)]
        taps[8] = np.array([3e-9])
        self.assertTrue(np.isnan(decks.chain_spans(taps, [(2e-9, 10e-9)], 0.0)[0]))


class DelayRange(unittest.TestCase):
    fines = [0, 341, 682, 1023]

    def table(self, rows):
        return np.array([[start + step * fine for fine in self.fines] for start, step in rows]) * 1e-12

    def test_widest_margin_wins_in_both_orders(self):
        # 672 ps at fine 900 on one range and at fine 500 on the other
        near_rail = (672 - 0.1 * 900, 0.1)
        middle = (672 - 0.2 * 500, 0.2)
        coarse, fine = decks.delay_range(self.table([near_rail, middle]), self.fines, 672e-12)
        self.assertEqual((coarse, fine), (1, 500))
        coarse, fine = decks.delay_range(self.table([middle, near_rail]), self.fines, 672e-12)
        self.assertEqual((coarse, fine), (0, 500))

    def test_no_range_fails(self):
        with self.assertRaises(decks.BenchError):
            decks.delay_range(self.table([(100, 0.1), (200, 0.1)]), self.fines, 672e-12)

    def test_dead_range_is_skipped(self):
        rows = self.table([(672 - 0.2 * 300, 0.2), (672 - 0.2 * 500, 0.2)])
        rows[1, 2] = np.nan
        self.assertEqual(decks.delay_range(rows, self.fines, 672e-12), (0, 300))

    def test_falling_range_is_skipped(self):
        falling = (900, -0.2)
        rising = (672 - 0.2 * 300, 0.2)
        coarse, fine = decks.delay_range(self.table([falling, rising]), self.fines, 672e-12)
        self.assertEqual((coarse, fine), (1, 300))


class Stimulus(unittest.TestCase):
    def test_pwl_drives_the_inverse(self):
        text = decks.pwl([0.0, 1e-9, 2e-9], [1, 0, 0])
        self.assertTrue(text.startswith("pwl(0 {0*vddl}"))
        self.assertIn("1.000000e-09 {0*vddl}", text)
        self.assertIn("1.050000e-09 {1*vddl}", text)
        self.assertNotIn("2.000000e-09", text)

    def test_levels_binary(self):
        self.assertEqual(decks.levels("npi", 6), {"npi0": 0, "npi1": 1, "npi2": 1})


class SteppedDecks(unittest.TestCase):
    def test_plan_reads_after_each_settle(self):
        plan = decks.stepped_plan([(1e-9, 2e-9), (1.5e-9, 3e-9)])
        self.assertEqual(plan[0], (0.0, decks.STARTED, decks.STARTED + 2e-9))
        step, low, high = plan[1]
        self.assertAlmostEqual(step, decks.STARTED + 2e-9, delta=1e-18)
        self.assertAlmostEqual(low, decks.STARTED + 3.5e-9, delta=1e-18)
        self.assertAlmostEqual(high, decks.STARTED + 6.5e-9, delta=1e-18)

    def test_step_code_sets_each_bit(self):
        # evaluate the script's bit expression for a code whose bits are neither all set nor all clear
        lines = decks.step_code("band", "code", 60e-9, 1.2)
        levels = [line for line in lines if line.startswith("let nl")]
        self.assertEqual(len(levels), 6)
        code = 0b101101
        for bit, line in enumerate(levels):
            expression = line.split("=", 1)[1].replace("floor", "np.floor").replace("code", str(code))
            self.assertAlmostEqual(eval(expression), (1 - ((code >> bit) & 1)) * 1.2)
        self.assertIn("alter @v_band5[pulse] = [ $&lv_band5 $&nl 6.000000000e-08 50p 50p 1 2 ]", lines)

    def test_sources_drive_the_inverse(self):
        sources = decks.stepped_sources({"dlc": 2}, 1.2)
        self.assertEqual(sources, {"dlc0": "pulse(1.2 1.2 1 50p 50p 1 2)", "dlc1": "pulse(0 0 1 50p 50p 1 2)"})
        self.assertEqual(decks.stepped_start({"dlc": 2}, 1.2), ["let lv_dlc0 = 1.2", "let lv_dlc1 = 0"])

    def test_windows_echoed(self):
        log = "x\ndco_window 0 16 512\nother\ndco_window 1 48 512\n"
        self.assertEqual(decks.code_windows(log, "dco_window", ["band", "fine"]),
                         [{"band": 16, "fine": 512}, {"band": 48, "fine": 512}])

    def test_missing_or_garbled_window_fails(self):
        for log in ("dco_window 0 16 512\ndco_window 2 48 512\n", "dco_window 0 16\n", "dco_window 0 16 x\n",
                    "nothing\n", "dco_window 0 16 512\ndco_window 0 16 512\n"):
            with self.assertRaises(decks.BenchError):
                decks.code_windows(log, "dco_window", ["band", "fine"])

    def test_codes_read_off_the_bit_nodes(self):
        time = np.array([0.0, 1e-9, 1.05e-9, 2e-9])
        columns = {"time": time, "dlc0": np.array([1.2, 1.2, 0.0, 0.0]), "dlc1": np.array([0.0, 0.0, 1.2, 1.2])}
        self.assertEqual(decks.read_codes(columns, "dlc", [0.5e-9, 1.5e-9], 1.2), [1, 2])
        with self.assertRaises(decks.BenchError):
            decks.read_codes(columns, "dlc", [1.025e-9], 1.2)


class DcoDeck(unittest.TestCase):
    """The DCO deck as written, ngspice left out: the read-on adds no code step."""

    def deck(self, **options):
        class Written(Exception):
            pass

        def run(env, name, lines, control):
            self.lines, self.control = lines, control
            raise Written

        env = {"header": "header.spice", "netlist": "cells.spice", "folder": None}
        with mock.patch.object(decks, "run", run), mock.patch.dict(os.environ, {"SIGNOFF_VDDL": "1.2"}):
            with self.assertRaises(Written):
                decks.dco_deck(env, 3.0e9, "duty", **options)

    def test_code_deck_ends_at_its_last_window(self):
        self.deck()
        plan, _ = decks.dco_plan()
        self.assertIn(decks.tran(plan[-1][2]), self.control)
        self.assertNotIn("resume", self.control[-3:])
        self.assertEqual([line for line in self.control if line.startswith("wrdata")], [self.control[-1]])
        self.assertIn("xoutbuf vcc 0 pd ibbuf dcop dcon outp outn outbuf", self.lines)

    def test_read_on_holds_the_code(self):
        self.deck(at_code=10e-9, probes=["v(outp)-v(outn)", "i(vsoutbuf)"], buffer_sensor=True)
        plan, _ = decks.dco_plan()
        self.assertIn(decks.tran(plan[-1][1] + 10e-9), self.control)
        last = max(index for index, line in enumerate(self.control) if line.startswith("echo dco_window"))
        self.assertEqual(self.control[last + 1:], ["resume", self.control[-2], "wrdata duty_probes.txt v(outp)-v(outn) i(vsoutbuf)"])
        self.assertIn("vsoutbuf vcc vccoutbuf 0", self.lines)
        self.assertIn("xoutbuf vccoutbuf 0 pd ibbuf dcop dcon outp outn outbuf", self.lines)


class GainAtLast(unittest.TestCase):
    def test_gain_from_the_widest_pair_in_the_last_band(self):
        windows = [(16, 512, 2.0e9), (48, 512, 3.2e9), (46, 600, 2.970e9), (46, 700, 2.980e9), (46, 650, 2.9751e9)]
        band, fine, lsb = decks.gain_at_last(windows)
        self.assertEqual((band, fine), (46, 650))
        self.assertAlmostEqual(lsb / 1e5, 1, places=9)
        # the same pair whichever comes first
        windows = [(46, 700, 2.980e9), (46, 600, 2.970e9), (46, 650, 2.9751e9)]
        self.assertAlmostEqual(decks.gain_at_last(windows)[2] / 1e5, 1, places=9)

    def test_close_or_falling_pairs_fail(self):
        with self.assertRaises(decks.BenchError):
            decks.gain_at_last([(45, 600, 2.97e9), (46, 603, 2.9703e9), (46, 600, 2.9700e9)])
        with self.assertRaises(decks.BenchError):
            decks.gain_at_last([(46, 600, 2.98e9), (46, 700, 2.97e9)])


def dco_law(ratio, bend=0.0):
    """A made-up DCO: geometric bands, each fine range 1.6 bands wide, bent by bend over it."""
    def frequency(band, fine):
        x = fine / 1023
        return 1.0e9 * ratio ** band * (1 + 1.6 * (ratio - 1) * (x + bend * x * (1 - x)))
    return frequency


def line_law(scale, tilt=0.0):
    """A made-up line: span = scale 267 ps D^1.3 with D = Dc (1 + fine/1700), each range tilt longer."""
    def span(coarse, fine):
        return scale * 267e-12 * (decks.LINE_DC[coarse] * (1 + fine / 1700)) ** 1.3 * (1 + tilt * coarse)
    return span


def run_dco_script(law, target):
    plan, _ = decks.dco_plan()

    def edges(node, rise, after, values):
        frequency = law(nutmeg.code(values, "band", 6, 1.2), nutmeg.code(values, "fine", 10, 1.2))
        return (math.floor(after * frequency) + rise) / frequency

    return nutmeg.Script(edges).run(decks.dco_script(target, plan, 1.2))


def run_line_script(law, clock, table=()):
    period = 2 / clock
    start = decks.line_start(clock)

    def edges(node, rise, after, values):
        tap = int(node[1])
        span = law(nutmeg.code(values, "dlc", 2, 1.2), nutmeg.code(values, "dlf", 10, 1.2))
        offset = tap * span / 8
        return (math.floor((after - offset) / period) + rise) * period + offset

    return nutmeg.Script(edges).run(decks.line_script(clock, start, table, 1.2))


class DcoScript(unittest.TestCase):
    """The DCO deck's script run against made-up DCOs: its last window must hold the code nearest the target."""

    def check(self, law, target, within=0):
        """The last window holds the code nearest the target, or one within that many LSB of it."""
        script = run_dco_script(law, target)
        self.assertFalse([line for line in script.echoed if "Error" in line], script.echoed)
        windows = decks.code_windows("\n".join(script.echoed), "dco_window", ["band", "fine"])
        band, fine = windows[-1]["band"], windows[-1]["fine"]
        nearest = min(range(1024), key=lambda code: abs(law(band, code) / target - 1))
        self.assertLessEqual(abs(fine - nearest), within, windows)
        self.assertGreater(fine, 100)
        self.assertLess(fine, 923)
        return windows

    def test_typical_law(self):
        windows = self.check(dco_law(1.0228), 2.975e9)
        self.assertEqual(len(windows), len(decks.dco_plan()[0]))

    def test_slow_and_fast_laws_and_ends_of_the_range(self):
        for ratio in (1.020, 1.0228, 1.025):
            for target in (1.5e9, 2.975e9, 3.0e9):
                with self.subTest(ratio=ratio, target=target):
                    self.check(dco_law(ratio), target)

    def test_target_at_a_band_window(self):
        # the target where a band window at fine 512 already reads it: the gain still comes from
        # two windows of the band at least 8 LSB apart
        law = dco_law(1.0228)
        for target in (law(16, 509), law(48, 515), law(46, 512)):
            with self.subTest(target=target):
                windows = self.check(law, target)
                band, fine, gain = decks.gain_at_last([(w["band"], w["fine"], law(w["band"], w["fine"])) for w in windows])
                self.assertAlmostEqual(gain / (law(band, fine + 1) - law(band, fine)), 1, delta=0.02)

    def test_bent_fine_law(self):
        self.check(dco_law(1.0228, bend=0.6), 2.975e9, within=1)
        self.check(dco_law(1.0228, bend=-0.6), 2.975e9, within=1)

    def test_a_falling_band_law_is_an_error(self):
        script = run_dco_script(lambda band, fine: 3e9 * 0.98 ** band * (1 + 1e-4 * fine), 2.975e9)
        self.assertTrue([line for line in script.echoed if "Error" in line])


class LineScript(unittest.TestCase):
    """The line deck's script against made-up lines: the last code window's span within one LSB of
    the period, its windows in order with steps midway between clock edges."""

    def check(self, law, clock, table=()):
        script = run_line_script(law, clock, table)
        self.assertFalse([line for line in script.echoed if "Error" in line], script.echoed)
        windows = decks.code_windows("\n".join(script.echoed), "line_window", ["dlc", "dlf"], ["low", "high"])
        code = windows[:len(windows) - 4 * len(table)]
        coarse, fine = code[-1]["dlc"], code[-1]["dlf"]
        lsb = law(coarse, min(fine + 1, 1023)) - law(coarse, min(fine, 1022))
        self.assertLessEqual(abs(law(coarse, fine) - 2 / clock), lsb, windows)
        # the code stayed: the last window reads on at the code before it
        self.assertEqual((code[-1]["dlc"], code[-1]["dlf"]), (code[-2]["dlc"], code[-2]["dlf"]))
        self.assertAlmostEqual(code[-1]["low"], code[-2]["high"], delta=1e-15)
        for before, after in zip(windows, windows[1:]):
            self.assertGreaterEqual(after["low"], before["high"])
        for window in windows:
            self.assertAlmostEqual((window["high"] * 2 * clock) % 1, 0.5, places=5)
        for j in range(1, len(code) - 1):
            step = script.values[f"ts{j}"]
            self.assertGreater(step, code[j - 1]["high"])
            self.assertAlmostEqual((step * 2 * clock) % 1, 0.5, places=6)
            self.assertGreaterEqual(code[j]["low"] - step, decks.LINE_DEAD - 1e-15)
            self.assertLessEqual(code[j]["low"] - step, decks.line_wait(1.0) + 1e-15)
        return windows

    def test_law_as_assumed(self):
        windows = self.check(line_law(1.0), 2.975e9)
        self.assertEqual((windows[0]["dlc"], windows[0]["dlf"]), (1, 243 - decks.LINE_OFFSET))
        self.assertEqual((windows[-1]["dlc"], windows[-1]["dlf"]), (1, 243))
        self.assertAlmostEqual(windows[0]["low"], decks.STARTED, delta=1e-15)

    def test_slow_fast_and_tilted_lines(self):
        for scale in (0.8, 1.0, 1.2):
            for tilt in (-0.05, 0.0, 0.08):
                for clock in (2.975e9, 3.0e9, 1.5e9):
                    with self.subTest(scale=scale, tilt=tilt, clock=clock):
                        self.check(line_law(scale, tilt), clock)

    def test_gain_read_after_a_range_change(self):
        # a line whose law the script's guess into range 0 meets exactly: still two range-0 windows apart
        period = 2 / 2.975e9
        wanted = 1.373 * (1 + 400 / 1700)

        def law(coarse, fine):
            return period * (decks.LINE_DC[coarse] * (1 + fine / 1700) / wanted) ** 1.3

        windows = self.check(law, 2.975e9)
        self.assertEqual(windows[-1]["dlc"], 0)
        coarse, fine, gain = decks.gain_at_last([(w["dlc"], w["dlf"], law(w["dlc"], w["dlf"])) for w in windows])
        self.assertAlmostEqual(gain / (law(0, fine + 1) - law(0, fine)), 1, delta=0.05)

    def test_table_follows_the_code(self):
        for fines in (decks.DELAY_FINES, [512]):
            windows = self.check(line_law(1.1, 0.05), 2.975e9, table=fines)
            count = 4 * len(fines)
            self.assertEqual([(w["dlc"], w["dlf"]) for w in windows[-count:]], decks.table_points(fines))
            for before, after in zip(windows[-count - 1:], windows[-count:]):
                self.assertGreater(after["low"] - before["high"], decks.LINE_SETTLE)
        self.assertEqual(decks.table_points([512]), [(0, 512), (1, 512), (2, 512), (3, 512)])

    def test_a_dead_line_is_an_error(self):
        script = nutmeg.Script(lambda node, rise, after, values: None if node == "t8d" else after + 1e-12)
        try:
            script.run(decks.line_script(2.975e9, (1, 243), (), 1.2))
        except ValueError:
            pass        # the script goes on with a span of -1 s; ngspice fails the deck on the echo
        self.assertTrue([line for line in script.echoed if line.startswith("Error: tap 8")])


class Midway(unittest.TestCase):
    def test_after_and_between_edges(self):
        clock = 1.5e9
        half = 0.5 / clock
        for time in (50e-9, 54e-9, 54e-9 + 0.49 * half, 54e-9 + 0.51 * half, 54e-9 + half / 2):
            found = decks.midway(time, clock)
            self.assertGreater(found, time)
            self.assertLessEqual(found - time, half + 1e-18)
            self.assertAlmostEqual((found / half) % 1, 0.5, places=6)


class LineWait(unittest.TestCase):
    def test_wait_grows_with_the_step_and_is_held(self):
        self.assertAlmostEqual(decks.line_wait(0.0), decks.LINE_DEAD)
        self.assertAlmostEqual(decks.line_wait(decks.LINE_TOL * 10), decks.LINE_DEAD + decks.LINE_TAU * math.log(10))
        self.assertAlmostEqual(decks.line_wait(1e-9), decks.LINE_DEAD + decks.LINE_TAU * math.log(50))
        self.assertLess(decks.line_wait(2e-12), decks.line_wait(20e-12))

    def test_start_below_the_guess(self):
        self.assertEqual(decks.line_start(2.975e9), (1, 243 - decks.LINE_OFFSET))


class LineGuess(unittest.TestCase):
    def test_on_the_law(self):
        period = 2 / 2.975e9
        span = decks.LINE_SPAN_D * (1.78 * (1 + 243 / 1700)) ** 1.3
        self.assertEqual(decks.line_guess(span, 1, 243, span), (1, 243))

    def test_twice_the_period_moves_up_a_range(self):
        span = 672e-12
        wanted = 1.78 * (1 + 243 / 1700) * 2 ** (1 / 1.3)
        self.assertEqual(decks.line_guess(span, 1, 243, 2 * span), (2, round(1700 * (wanted / 2.44 - 1))))

    def test_long_read_lowers_the_code(self):
        coarse, fine = decks.line_guess(676e-12, 1, 243, 672e-12)
        self.assertEqual(coarse, 1)
        self.assertLess(fine, 243)
        coarse, fine = decks.line_guess(668e-12, 1, 243, 672e-12)
        self.assertGreater(fine, 243)




class LineReads(unittest.TestCase):
    """The line deck's figures from its windows and tap edges, on taps with known spans."""

    period = 2 / 2.975e9

    def taps(self, pieces):
        """Tap edges for pieces (start, stop, span), and the echoed windows reading each piece
        from 1 ns after its start (the codes stand in as the span in 0.1 ps)."""
        edges = [[] for _ in range(9)]
        for begin, end, span in pieces:
            for time in np.arange(begin, end, self.period):
                for tap in range(9):
                    edges[tap].append(time + tap * span / 8)
        return [np.array(sorted(tap)) for tap in edges]

    def windows(self, pieces, codes):
        return [{"dlc": coarse, "dlf": fine, "low": begin + 1e-9, "high": end - 1e-9}
                for (begin, end, _), (coarse, fine) in zip(pieces, codes)]

    def test_code_span_gain_and_error(self):
        spans = [650e-12, 671e-12, 672.4e-12, 672.4e-12]
        pieces = [(k * 10e-9, (k + 1) * 10e-9, span) for k, span in enumerate(spans)]
        codes = [(1, 200), (1, 240), (1, 243), (1, 243)]
        table, code = decks.line_reads(self.windows(pieces, codes), self.taps(pieces), self.period, ())
        self.assertIsNone(table)
        self.assertEqual(code[:2], (1, 243))
        self.assertAlmostEqual(code[2] * 1e12, (672.4 - 650) / 43, places=6)
        self.assertAlmostEqual(code.error * 1e12, 672.4 - self.period * 1e12, places=6)
        self.assertAlmostEqual(code.drift, 0.0, delta=1e-16)

    def test_off_the_period_or_unsettled_fails(self):
        pieces = [(0, 10e-9, 650e-12), (10e-9, 20e-9, 674e-12)]
        with self.assertRaises(decks.BenchError):
            decks.line_reads(self.windows(pieces, [(1, 200), (1, 250)]), self.taps(pieces), self.period, ())
        # the last window's second half 2 ps longer than its first
        pieces = [(0, 10e-9, 650e-12), (10e-9, 15e-9, 671.4e-12), (15e-9, 21e-9, 673.4e-12)]
        windows = self.windows(pieces[:2], [(1, 200), (1, 243)])
        windows[1]["high"] = 20e-9
        with self.assertRaises(decks.BenchError):
            decks.line_reads(windows, self.taps(pieces), self.period, ())

    def test_table_rows_in_order(self):
        points = decks.table_points()
        spans = {point: (400 + 100 * point[0] + 0.3 * point[1]) * 1e-12 for point in points}
        pieces = [(0, 10e-9, 650e-12), (10e-9, 20e-9, 672.4e-12), (20e-9, 30e-9, 672.4e-12)]
        pieces += [(30e-9 + k * 10e-9, 40e-9 + k * 10e-9, spans[point]) for k, point in enumerate(points)]
        codes = [(1, 200), (1, 243), (1, 243)] + points
        table, code = decks.line_reads(self.windows(pieces, codes), self.taps(pieces), self.period, decks.DELAY_FINES)
        self.assertEqual(code[:2], (1, 243))
        for coarse in range(4):
            for index, fine in enumerate(decks.DELAY_FINES):
                self.assertAlmostEqual(table[coarse][index], spans[(coarse, fine)], delta=1e-16)

    def test_table_missing_a_point_fails(self):
        points = decks.table_points()
        pieces = [(0, 10e-9, 650e-12), (10e-9, 20e-9, 672.4e-12), (20e-9, 30e-9, 672.4e-12)]
        pieces += [(30e-9 + k * 10e-9, 40e-9 + k * 10e-9, 500e-12) for k in range(12)]
        codes = [(1, 200), (1, 243), (1, 243)] + points[:11] + [points[0]]
        with self.assertRaises(decks.BenchError):
            decks.line_reads(self.windows(pieces, codes), self.taps(pieces), self.period, decks.DELAY_FINES)


if __name__ == "__main__":
    unittest.main()
