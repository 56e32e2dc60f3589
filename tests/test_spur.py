import math
import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "model"))
import spur  # noqa: E402

FOUT = 2.975e9


class Sequence(unittest.TestCase):
    def test_taps_of_the_accumulator(self):
        self.assertEqual(spur.tap_sequence(3, 9).tolist(), [0, 3, 6, 1, 4, 7, 2, 5, 0])
        self.assertEqual(spur.tap_sequence(7, 3).tolist(), [0, 7, 6])

    def test_bad_npi_fails(self):
        for npi in (8, -1, "3", 2.0):
            with self.assertRaises(spur.SpurError):
                spur.tap_sequence(npi, 8)

    def test_garbled_inl_fails(self):
        for inl in ([0.0] * 7, [0.0] * 7 + [float("nan")], [0.0, 1.0, 2.0, 3.0, 2.0, 1.0, 0.0, -1.0], "eight", None):
            with self.assertRaises(spur.SpurError):
                spur.check_inl(inl, FOUT)


class Spectrum(unittest.TestCase):
    def test_sine_at_12g5(self):
        amplitude = 1e-12
        x = amplitude * np.cos(2 * np.pi * np.arange(8 * 64) / 8)
        found = spur.spectrum_spurs(x, FOUT)
        expected = 20 * math.log10(2 * math.pi * FOUT * amplitude / 2 * np.sinc(1 / 8) ** 2)
        self.assertAlmostEqual(found[12.5e6], expected, places=6)
        self.assertLess(found[25e6], expected - 100)

    def test_alternation_at_50(self):
        amplitude = 1e-12
        x = amplitude * (-1.0) ** np.arange(8 * 64)
        found = spur.spectrum_spurs(x, FOUT)
        expected = 20 * math.log10(2 * math.pi * FOUT * amplitude * np.sinc(0.5) ** 2)
        self.assertAlmostEqual(found[50e6], expected, places=6)

    def test_partial_record_fails(self):
        with self.assertRaises(spur.SpurError):
            spur.spectrum_spurs(np.zeros(8 * 64 + 3), FOUT)
        with self.assertRaises(spur.SpurError):
            spur.spectrum_spurs(np.full(8 * 64, np.nan), FOUT)


class Loop(unittest.TestCase):
    def test_bandwidth_of_proportional_loop(self):
        # kp only, no latency: A/(1+A) = G/(z - 1 + G), |z - 1 + G|^2 = 2 G^2 at -3 dB
        sigma = 1e-12
        gain = (1 / spur.FREF) * 5e-5 * math.sqrt(2 / math.pi) / sigma * 0.25
        cosine = (1 + (1 - gain) ** 2 - 2 * gain ** 2) / (2 * (1 - gain))
        expected = math.acos(cosine) * spur.FREF / (2 * math.pi)
        self.assertAlmostEqual(expected / 1.59e6, 1.0, delta=0.1)
        found = spur.bandwidth(sigma, kp=0.25, ki=0.0, gain=5e-5, latency=0)
        self.assertAlmostEqual(found / expected, 1.0, delta=0.001)

    def test_sigma_for_bandwidth(self):
        sigma = spur.sigma_for_bandwidth(3e6)
        self.assertAlmostEqual(spur.bandwidth(sigma) / 3e6, 1.0, delta=0.01)
        self.assertGreater(spur.bandwidth(sigma / 2), 3e6)

    def test_loop_cancels_a_divider_offset(self):
        # a divider edge 5 ps late: the loop speeds the DCO until x = -5 ps
        x = spur.bang_bang(np.full(20000, 5e-12), 1e-12, seed=3)
        self.assertAlmostEqual(np.mean(x[-5000:]) * 1e12, -5.0, delta=0.3)

    def test_small_spur_follows_the_linear_transfer(self):
        sigma = 1e-12
        inl = 0.2e-12 * np.cos(2 * np.pi * np.arange(8) / 8)
        found = spur.spurs(inl, 14, 1, sigma, seed=5)[12.5e6]
        transfer = abs(spur.transfer(12.5e6, sigma))
        expected = 20 * math.log10(2 * math.pi * 2 * (14 + 1 / 8) * spur.FREF * 0.1e-12 * transfer * np.sinc(1 / 8) ** 2)
        self.assertAlmostEqual(found, expected, delta=2.0)

    def test_worst_in_both_orders(self):
        sigma = spur.sigma_for_bandwidth()
        small = 0.5e-12 * np.sin(2 * np.pi * np.arange(8) / 8)
        large = 4 * small
        for settings in ([(14, 7, small), (14, 1, large)], [(14, 1, large), (14, 7, small)]):
            level, ndiv, npi, offset = spur.worst(settings, sigma)
            self.assertEqual((ndiv, npi, offset), (14, 1, 12.5e6))
        with self.assertRaises(spur.SpurError):
            spur.worst([], sigma)

    def test_unfiltered_budget_figure(self):
        # the budget's 3 ps INL as a sine: -31 dBc with no loop
        inl = 3e-12 * np.sin(2 * np.pi * np.arange(8) / 8)
        self.assertAlmostEqual(spur.unfiltered(inl, 1, FOUT), -31.0, delta=0.1)


if __name__ == "__main__":
    unittest.main()
