import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from textfile import TextFileCase  # noqa: E402

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import measure  # noqa: E402


def square(frequency, stop, step=1e-12, delay=0.0, duty=0.5):
    time = np.arange(0.0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < duty, 1.0, 0.0)


class Edges(unittest.TestCase):
    def test_rising_and_falling(self):
        time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
        value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
        self.assertTrue(np.allclose(measure.crossings(time, value, 0.25), [0.25, 2.25]))
        self.assertTrue(np.allclose(measure.crossings(time, value, 0.25, rising=False), [1.75, 3.75]))

    def test_differential_sign(self):
        time = np.linspace(0, 1, 101)
        plus = -np.cos(2 * np.pi * time)
        rising = measure.differential_edges(time, plus, -plus)
        falling = measure.differential_edges(time, plus, -plus, rising=False)
        swapped = measure.differential_edges(time, -plus, plus)
        self.assertTrue(np.allclose(rising, [0.25], atol=1e-4))
        self.assertTrue(np.allclose(falling, [0.75], atol=1e-4))
        self.assertTrue(np.allclose(swapped, [0.75], atol=1e-4))

    def test_frequency_known(self):
        time, value = square(3.0e9, 10e-9)
        edges = measure.crossings(time, value, 0.5)
        self.assertAlmostEqual(measure.frequency(edges) / 3.0e9, 1.0, places=3)

    def test_frequency_too_few(self):
        with self.assertRaises(measure.MeasureError):
            measure.frequency([1e-9, 2e-9])

    def test_mismatched_lengths(self):
        with self.assertRaises(measure.MeasureError):
            measure.crossings([0, 1, 2], [0, 1], 0.5)


class Overlap(unittest.TestCase):
    def test_known(self):
        # spans of 1.0; the second pair shares 0.25, the first 0.5
        self.assertAlmostEqual(measure.overlap_pct([(1.0, 2.0), (1.5, 2.5), (2.25, 3.25)]), 25.0)
        self.assertAlmostEqual(measure.overlap_pct([(1.0, 2.0), (1.75, 2.75), (2.25, 3.25)]), 25.0)

    def test_gap_is_negative(self):
        self.assertLess(measure.overlap_pct([(1.0, 2.0), (2.5, 3.0)]), 0)

    def test_out_of_order(self):
        with self.assertRaises(measure.MeasureError):
            measure.overlap_pct([(2.0, 3.0), (1.0, 2.5)])
        with self.assertRaises(measure.MeasureError):
            measure.overlap_pct([(1.0, 0.5), (1.2, 2.0)])


class Lock(unittest.TestCase):
    def test_sign_and_size(self):
        reference = np.arange(20) * 10e-9
        divider = reference + 5e-12
        self.assertTrue(np.allclose(measure.time_errors(reference, divider), 5e-12))
        self.assertTrue(np.allclose(measure.time_errors(reference, reference - 7e-12), -7e-12))
        self.assertAlmostEqual(measure.lock_error(reference, divider) * 1e12, 5.0, places=6)

    def test_worst_in_both_orders(self):
        reference = np.arange(20) * 10e-9
        offsets = np.zeros(20)
        offsets[-3], offsets[-10] = 12e-12, -20e-12
        self.assertAlmostEqual(measure.lock_error(reference, reference + offsets) * 1e12, 20.0, places=6)
        offsets[-3], offsets[-10] = -20e-12, 12e-12
        self.assertAlmostEqual(measure.lock_error(reference, reference + offsets) * 1e12, 20.0, places=6)

    def test_only_last_cycles(self):
        reference = np.arange(40) * 10e-9
        offsets = np.zeros(40)
        offsets[5] = 3e-9
        self.assertEqual(measure.lock_error(reference, reference + offsets), 0.0)

    def test_unlocked_fails(self):
        reference = np.arange(20) * 10e-9
        with self.assertRaises(measure.MeasureError):
            measure.lock_error(reference, np.arange(20) * 12e-9)
        with self.assertRaises(measure.MeasureError):
            measure.lock_error(reference, np.arange(40) * 5e-9)
        with self.assertRaises(measure.MeasureError):
            measure.lock_error(reference[:5], reference[:5])


class Ratio(unittest.TestCase):
    def test_exact_fraction(self):
        fast = np.arange(4000) / 3.0e9
        slow = 1e-12 + np.arange(100) * 29.75 / 3.0e9
        self.assertEqual(measure.ratio_errors(fast, slow, 29.75), 0)
        self.assertEqual(measure.ratio_errors(fast, slow, 29.5), 99)

    def test_lost_cycle_and_late_tap(self):
        fast = np.arange(4000) / 3.0e9
        slow = 1e-12 + np.arange(100) * 29.75 / 3.0e9
        lost = slow.copy()
        lost[50:] += 1 / 3.0e9
        self.assertEqual(measure.ratio_errors(fast, lost, 29.75), 50)
        late = slow.copy()
        late[30] += 0.25 / 3.0e9  # one tap (a quarter of a DCO cycle) late, for one cycle
        self.assertEqual(measure.ratio_errors(fast, late, 29.75), 1)

    def test_outside_train_fails(self):
        fast = np.arange(100) / 3.0e9
        with self.assertRaises(measure.MeasureError):
            measure.ratio_errors(fast, [0.0, 1e-6], 30)


class Files(TextFileCase):
    def test_read(self):
        path = self.write("0 1 0 2\n1e-9 3 1e-9 4\n")
        columns = measure.read_wrdata(path, ["a", "b"])
        self.assertEqual(list(columns["b"]), [2.0, 4.0])
        self.assertEqual(list(columns["time"]), [0.0, 1e-9])

    def test_garbled_and_missing(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata(self.write("0 1 0\n1 x 1\n"), ["a", "b"])
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata(self.write("0 1\n1 2\n"), ["a", "b"])
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata(self.write("0 nan 0 1\n1 2 1 3\n"), ["a", "b"])
        with self.assertRaises(measure.MeasureError):
            measure.read_wrdata("/nonexistent/wave.txt", ["a"])

    def test_average(self):
        time = np.linspace(0, 1e-6, 1001)
        self.assertAlmostEqual(measure.average(time, 2.0 + 0 * time, 0.1e-6, 0.9e-6), 2.0)
        self.assertAlmostEqual(measure.average(time, time * 1e6, 0.0, 1e-6), 0.5)
        with self.assertRaises(measure.MeasureError):
            measure.average(time, time, 0.5e-6, 2e-6)


class StartError(unittest.TestCase):
    def test_errors_from_edges(self):
        # reference 80 ps after the divider: divider minus reference is -80 ps
        reference = np.array([10e-9, 20e-9, 30e-9])
        divider = reference - 80e-12
        errors = measure.time_errors(reference, divider)
        self.assertAlmostEqual(measure.start_error(errors, 50e-12, 150e-12) * 1e12, -80.0, places=6)

    def test_either_sign_inside(self):
        self.assertAlmostEqual(measure.start_error([120e-12, 5e-12], 50e-12, 150e-12), 120e-12)
        self.assertAlmostEqual(measure.start_error([-60e-12], 50e-12, 150e-12), -60e-12)

    def test_outside_fails(self):
        for first in (40e-12, -40e-12, 160e-12, -210e-12, 5.133e-9):
            with self.assertRaises(measure.MeasureError):
                measure.start_error([first, 0.0], 50e-12, 150e-12)

    def test_missing_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.start_error([], 50e-12, 150e-12)
        with self.assertRaises(measure.MeasureError):
            measure.start_error([float("nan")], 50e-12, 150e-12)


class StartOffset(unittest.TestCase):
    def test_inside(self):
        self.assertAlmostEqual(measure.start_offset([-70e-12, 1e-12], -60e-12, 50e-12), -70e-12)
        self.assertAlmostEqual(measure.start_offset([-15e-12], -60e-12, 50e-12), -15e-12)

    def test_sign_and_distance(self):
        # the right size with the wrong sign, and the half-period start seen at slow
        for first in (60e-12, -120e-12, 5.133e-9, -187e-12):
            with self.assertRaises(measure.MeasureError):
                measure.start_offset([first], -60e-12, 50e-12)

    def test_missing_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.start_offset([], -60e-12, 50e-12)


def sampled(stop, step=6e-12):
    """Irregular time points up to stop, steps from a sixth of step to step, as a transient gives."""
    steps = np.random.default_rng(1).uniform(step / 6, step, int(2 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def offset_sine(time, frequency, duty, amplitude=0.2):
    """A sine offset so that it lies above zero for duty of each cycle."""
    return amplitude * (np.sin(2 * np.pi * frequency * time) - np.cos(np.pi * duty))


def trapezoid(time, frequency, duty, edge=30e-12, amplitude=0.2):
    """Rising through zero at whole periods and falling at duty periods, linear edges of edge."""
    period = 1 / frequency
    starts = np.arange(-1, time[-1] * frequency + 1) * period
    corners = np.column_stack([starts - edge / 2, starts + edge / 2, starts + duty * period - edge / 2,
                               starts + duty * period + edge / 2]).ravel()
    levels = np.tile([-amplitude, amplitude, amplitude, -amplitude], starts.size)
    return np.interp(time, corners, levels)


class DutyCycle(unittest.TestCase):
    def test_known_duty(self):
        time = sampled(12e-9)
        for wave in (offset_sine, trapezoid):
            with self.subTest(wave=wave.__name__):
                duty, rises = measure.duty_cycle(time, wave(time, 3.0e9, 0.4), 0.5e-9, 11e-9, 29)
                self.assertAlmostEqual(duty, 40.0, delta=0.05)
                self.assertAlmostEqual((rises.size - 1) / (rises[-1] - rises[0]) / 3.0e9, 1, places=4)
                self.assertGreaterEqual(rises[0], 0.5e-9)
                self.assertLessEqual(rises[-1], 11e-9)

    def test_inverted_reads_the_rest(self):
        time = sampled(12e-9)
        duty, _ = measure.duty_cycle(time, -offset_sine(time, 3.0e9, 0.4), 0.5e-9, 11e-9, 29)
        self.assertAlmostEqual(duty, 60.0, delta=0.05)

    def test_whole_cycles_only(self):
        # a window that ends inside a high phase must not count it
        time = sampled(12e-9)
        for stop in (10.1e-9, 10.2e-9, 10.3e-9):
            duty, _ = measure.duty_cycle(time, trapezoid(time, 3.0e9, 0.4), 0.1e-9, stop, 29)
            self.assertAlmostEqual(duty, 40.0, delta=0.05)

    def test_fewer_cycles_than_asked_fail(self):
        time = sampled(12e-9)
        with self.assertRaises(measure.MeasureError):
            measure.duty_cycle(time, trapezoid(time, 3.0e9, 0.4), 0.5e-9, 9.9e-9, 29)
        with self.assertRaises(measure.MeasureError):
            measure.duty_cycle(time, np.full(time.size, 0.1), 0.5e-9, 11e-9, 29)

    def test_window_outside_the_wave_fails(self):
        time = sampled(12e-9)
        with self.assertRaises(measure.MeasureError):
            measure.duty_cycle(time, trapezoid(time, 3.0e9, 0.4), 0.5e-9, 13e-9, 29)

    def test_glitch_and_missed_edge_fail(self):
        time = sampled(12e-9)
        glitch = trapezoid(time, 3.0e9, 0.4)
        glitch[(time > 5.1e-9) & (time < 5.12e-9)] = -0.1
        missed = trapezoid(time, 3.0e9, 0.4)
        missed[(time > 5.0e-9) & (time < 5.4e-9)] = 0.2
        for value in (glitch, missed):
            with self.assertRaises(measure.MeasureError):
                measure.duty_cycle(time, value, 0.5e-9, 11e-9, 29)


if __name__ == "__main__":
    unittest.main()
