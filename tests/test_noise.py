"""model/noise.py: the loop's noise arithmetic and the impulse-sensitivity measurement, on signals
with known answers; bad input fails."""

import math
import os
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import noise  # noqa: E402

FIT = {"fout_hz": 2.975e9, "lsb_hz": 37.3e-6 * 2.975e9, "kp_lsb": 0.25, "ki_shift": 6, "latency_cycles": 2.2}


def quiet(f):
    return np.zeros_like(np.asarray(f, float))


class Loop(unittest.TestCase):
    def test_white_fm_through_first_order_loop(self):
        # a loop with no integral and one cycle of latency is first order: the output's time error
        # is A/(f^2 + fc^2), fc = K fref/(2 pi), K = kbb g kp; its integral is closed form
        fit = dict(FIT, ki_shift=15, latency_cycles=1.0)
        for level in (-90.0, -84.0):
            dco = noise.white_fm(level, 1e6, fit["fout_hz"])
            loop = noise.closed_loop(fit, dco, quiet, 0.0, 0.0)
            k = loop["kbb"] * noise.drift_per_lsb(fit) * fit["kp_lsb"]
            fc = k * noise.FREF / (2 * math.pi)
            scale = dco(1.0)
            low, high = noise.BAND
            expected = math.sqrt(scale / fc * (math.atan(high / fc) - math.atan(low / fc)))
            self.assertLess(k, 0.05)                                    # far inside the reference rate
            self.assertAlmostEqual(loop["rms"]["dco"] / expected, 1.0, delta=0.10)

    def test_sigma_is_consistent(self):
        dco = noise.white_fm(-90.0, 1e6, FIT["fout_hz"])
        loop = noise.closed_loop(FIT, dco, quiet, 1e-12, 0.2e-12)
        s2, t2 = noise.transfers(loop["f"], noise.check_fit(FIT), loop["kbb"])
        error = s2 * (noise.folded(loop["f"], dco) + 2 * (1e-24 + 0.04e-24) / noise.FREF) \
            + t2 * 2 * noise.BB_RESIDUE / (loop["kbb"] ** 2 * noise.FREF)
        again = math.sqrt(noise.integrate(loop["f"], error, loop["f"][0], loop["f"][-1]))
        self.assertAlmostEqual(again / loop["sigma"], 1.0, delta=1e-3)
        self.assertAlmostEqual(loop["kbb"] * loop["sigma"], math.sqrt(2 / math.pi), places=9)

    def test_more_dco_noise_more_jitter_and_sources_apart(self):
        quieter = noise.closed_loop(FIT, noise.white_fm(-95.0, 1e6, 3e9), quiet, 0.0, 0.0)
        louder = noise.closed_loop(FIT, noise.white_fm(-89.0, 1e6, 3e9), quiet, 0.0, 0.0)
        self.assertGreater(louder["rms"]["dco"], 1.5 * quieter["rms"]["dco"])
        self.assertLess(louder["rms"]["bias"], 1e-20)
        # the detector's white noise passes only in band: far under its rms at the detector
        loop = noise.closed_loop(FIT, noise.white_fm(-95.0, 1e6, 3e9), quiet, 2e-12, 0.0)
        self.assertLess(loop["rms"]["divider"], 0.5 * 2e-12)
        self.assertGreater(loop["rms"]["divider"], 0.0)

    def test_bb_gain_is_the_slope_of_the_mean_decision(self):
        sigma, e = 2e-12, 1e-15
        mean = math.erf(e / (sigma * math.sqrt(2)))          # E[sign(e + n)], n ~ N(0, sigma)
        self.assertAlmostEqual(noise.bb_gain(sigma) * e / mean, 1.0, places=6)
        with self.assertRaises(noise.NoiseError):
            noise.bb_gain(0.0)

    def test_phase_noise_of_white_fm(self):
        dco = noise.white_fm(-90.0, 1e6, 3e9)
        self.assertAlmostEqual(float(noise.phase_noise_dbc(dco(1e6), 3e9)), -90.0, places=6)
        self.assertAlmostEqual(float(noise.phase_noise_dbc(dco(2e6), 3e9)), -96.0206, places=3)

    def test_integrate_known(self):
        f = np.logspace(3, 8, 400)
        self.assertAlmostEqual(noise.integrate(f, 1 / f ** 2, 1e4, 1e6) / (1e-4 - 1e-6), 1.0, delta=1e-3)
        with self.assertRaises(noise.NoiseError):
            noise.integrate(f, 1 / f ** 2, 10.0, 1e6)
        with self.assertRaises(noise.NoiseError):
            noise.integrate(f, -1 / f ** 2, 1e4, 1e6)

    def test_bad_fit_fails(self):
        for bad in ({k: v for k, v in FIT.items() if k != "lsb_hz"}, dict(FIT, kp_lsb=float("nan")),
                    dict(FIT, fout_hz=-3e9), dict(FIT, latency_cycles="two")):
            with self.assertRaises((noise.NoiseError, ValueError)):
                noise.closed_loop(bad, noise.white_fm(-90.0, 1e6, 3e9), quiet, 0.0, 0.0)
        with self.assertRaises(noise.NoiseError):
            noise.closed_loop(FIT, lambda f: -np.ones_like(f), quiet, 0.0, 0.0)
        with self.assertRaises(noise.NoiseError):
            noise.budget({"folder": Path("/nonexistent")}, FIT)       # no band and fine


class Deterministic(unittest.TestCase):
    def test_limit_cycle_of_a_plain_bang_bang(self):
        # a vanishing integral and one cycle of latency: e runs 0, -g kp, 0-, +g kp (the tiny integral
        # tips the tie at zero), an rms of g kp / sqrt(2)
        fit = dict(FIT, ki_shift=15, latency_cycles=1.0)
        g = noise.drift_per_lsb(noise.check_fit(fit))
        self.assertAlmostEqual(noise.limit_cycle(fit) / (g * fit["kp_lsb"] / math.sqrt(2)), 1.0, delta=0.01)
        # more latency, a longer cycle
        self.assertGreater(noise.limit_cycle(dict(fit, latency_cycles=3.0)), 1.5 * noise.limit_cycle(fit))

    def test_dsm_worst_fraction(self):
        # fraction 1/16 walks the residue through all 16 values: rms sqrt(255/12)/16 of g
        g = noise.drift_per_lsb(noise.check_fit(FIT))
        self.assertAlmostEqual(noise.dsm_dither(FIT) / g, math.sqrt(255 / 12) / 16, places=6)


class Sensitivity(unittest.TestCase):
    period = 1 / 2.975e9

    def train(self, kicks, shifts, stop):
        rising, falling, offset = [], [], 0.0
        t = 10e-9
        k = 0
        while t < stop:
            while k < len(kicks) and kicks[k] < t:
                offset += shifts[k]
                k += 1
            rising.append(t + offset)
            falling.append(t + 0.47 * self.period + offset)
            t += self.period
        return np.array(rising), np.array(falling)

    def test_shifts_and_phases(self):
        phases = (np.arange(24) * 0.37) % 1.0
        shifts = 1e-12 * np.cos(2 * np.pi * phases) + 0.3e-12 * np.sin(4 * np.pi * phases) - 0.1e-12
        # the kicks ride on the edges that the kicks before have moved
        moved = np.concatenate(([0.0], np.cumsum(shifts)[:-1]))
        kicks = 10e-9 + (7 * np.arange(24) + 6) * self.period + phases * self.period + moved
        rising, falling = self.train(kicks, shifts, kicks[-1] + 8 * self.period)
        found, at = noise.kick_shifts(rising, falling, kicks, self.period)
        np.testing.assert_allclose(found, shifts, atol=1e-16)
        np.testing.assert_allclose(at, phases, atol=1e-6)
        # a kick of the other sign reads the other sign
        back, _ = noise.kick_shifts(*self.train(kicks, -shifts, kicks[-1] + 8 * self.period), kicks, self.period)
        np.testing.assert_allclose(back, -shifts, atol=1e-16)
        coefficients = noise.fourier_fit(at, found / 3e-15, harmonics=3)
        np.testing.assert_allclose(noise.fourier_value(coefficients, [0.25]), (0.0 - 0.1e-12) / 3e-15, rtol=1e-6)
        np.testing.assert_allclose(noise.fourier_value(coefficients, [0.0]), 0.9e-12 / 3e-15, rtol=1e-6)

    def test_too_few_edges_fails(self):
        kicks = 12e-9 + np.arange(4) * 2 * self.period
        rising, falling = self.train(kicks, np.zeros(4), kicks[-1] + 8 * self.period)
        with self.assertRaises(noise.NoiseError):
            noise.kick_shifts(rising, falling, kicks, self.period)

    def test_ring_timing_psd(self):
        h = np.full(8, 2e8)
        table = np.full((8, 3), 1e-22)
        np.testing.assert_allclose(noise.ring_timing_psd(h, table), 3 * 4e16 * 1e-22 / 4)
        # the weighting follows h where the noise is: noise only where h is zero gives nothing
        h = np.array([0, 0, 0, 0, 1e9, 1e9, 1e9, 1e9])
        table = np.array([[1e-22]] * 4 + [[0.0]] * 4)
        self.assertEqual(float(noise.ring_timing_psd(h, table)[0]), 0.0)
        with self.assertRaises(noise.NoiseError):
            noise.ring_timing_psd(np.ones(8), np.ones((7, 3)))

    def test_edge_jitter(self):
        f = np.logspace(3, 10, 200)
        out = np.full(f.size, 1e-9)                         # V/rtHz at the output
        # the small-signal gain equals the edge's: output noise over the output's slope
        found = noise.edge_jitter(f, out, out / 2.0, 1e9, 2e9)
        expected = math.sqrt(1e-18 * (f[-1] - f[0])) / 2e9
        self.assertAlmostEqual(found / expected, 1.0, delta=1e-3)
        # a gain far over the edge's (a balance the edge only passes): input noise over input slope
        found = noise.edge_jitter(f, out, out / 1000.0, 1e9, 2e9)
        expected = math.sqrt(1e-24 * (f[-1] - f[0])) / 1e9
        self.assertAlmostEqual(found / expected, 1.0, delta=1e-3)
        with self.assertRaises(noise.NoiseError):
            noise.edge_jitter(f, out, out, 0.0, 2e9)
        with self.assertRaises(noise.NoiseError):
            noise.edge_jitter(f, out, out[:-1], 1e9, 2e9)

    def test_tail_rate(self):
        f = np.array([1e3, 1e6])
        rate = noise.tail_rate(f, {"em0": np.array([4e-22, 1e-22])}, {"em0": -3e12}, 3e9)
        np.testing.assert_allclose(rate, 3 * 1e6 * np.array([4e-22, 1e-22]))
        with self.assertRaises(noise.NoiseError):
            noise.tail_rate(f, {"eb0": np.ones(2)}, {"em0": 1.0}, 3e9)

    def test_crossing_slope(self):
        t = np.linspace(0, 1e-9, 2001)
        v = 0.3 * np.sin(2 * np.pi * 2e9 * t + 0.1)
        self.assertAlmostEqual(noise.crossing_slope(t, v) / (0.3 * 2 * np.pi * 2e9), 1.0, delta=1e-3)
        with self.assertRaises(noise.NoiseError):
            noise.crossing_slope(t, np.ones_like(t))

    def test_probe_subckt(self):
        text = ".subckt blk a b\n+ c\nr1 a x 1k\nr2 x b 1k\n.ends blk\n"
        probe = noise.probe_subckt(text, "blk", ("x",))
        self.assertTrue(probe.startswith(".subckt blk_probe a b c x\n"))
        self.assertIn(".ends blk_probe", probe)
        with self.assertRaises(noise.NoiseError):
            noise.probe_subckt(text, "blk", ("y",))
        with self.assertRaises(noise.NoiseError):
            noise.probe_subckt(text, "other", ("x",))

    def test_subckt_nodes(self):
        text = (".subckt blk a b\n+ c\n* x9 not a device\nxq1 a m e 0 npn13G2 Nx=1 selft=0\n"
                "xr1 m b 0 rppd w=1u\n+ l=2u\nr2 e 0 1k\nc1 m\n+ c 1f\nxi1 y a vdd 0 inv_1\n.ends blk\n")
        ports, internal = noise.subckt_nodes(text, "blk")
        self.assertEqual(ports, ["a", "b", "c"])
        self.assertEqual(internal, ["e", "m", "vdd", "y"])
        with self.assertRaises(noise.NoiseError):
            noise.subckt_nodes(text.replace("r2 e 0 1k", "q2 e 0 m npn"), "blk")
        with self.assertRaises(noise.NoiseError):
            noise.subckt_nodes(text, "other")

    def test_snapshot_round_trip(self):
        nodes = ["xdco.ie", "xdco.ig", "dcop"]
        lines = noise.snapshot_lines(nodes, 44e-9)
        self.assertEqual(lines[1], "meas tran ns1 find v(xdco.ig) at=4.400000e-08")
        log = "ns0                 =  8.50000e-01\nns1                 =  8.4e-01\nns2 = 2.5e+00\n"
        values = noise.snapshot_values(log, nodes)
        self.assertEqual(values, {"xdco.ie": 0.85, "xdco.ig": 0.84, "dcop": 2.5})
        with self.assertRaises(noise.NoiseError):
            noise.snapshot_values(log.replace("ns1 ", "nsx "), nodes)         # a node without a value
        cards = noise.nodeset_lines(values, per_line=2)
        self.assertEqual(cards, [".nodeset v(xdco.ie)=0.850000 v(xdco.ig)=0.840000", ".nodeset v(dcop)=2.500000"])


class Table(unittest.TestCase):
    def test_round_trip_and_garbled(self):
        dco = noise.white_fm(-90.0, 1e6, 3e9)
        loop = noise.closed_loop(FIT, dco, quiet, 1e-12, 0.1e-12)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "phase_noise.txt"
            noise.write_table(path, loop, dco, quiet, 3e9)
            table = noise.read_table(path)
            self.assertEqual(list(table)[0], "offset_hz")
            self.assertAlmostEqual(table["offset_hz"][0], noise.BAND[0], delta=noise.BAND[0] * 0.01)
            at = np.argmin(np.abs(table["offset_hz"] - 1e6))
            self.assertAlmostEqual(table["free_dco"][at], -90.0, delta=0.1)
            self.assertLess(table["dco"][0], table["free_dco"][0] - 20)      # the loop takes it out in band
            path.write_text("# offset_hz dco\n1 2 3\n")
            with self.assertRaises(noise.NoiseError):
                noise.read_table(path)
            with self.assertRaises(noise.NoiseError):
                noise.read_table(Path(folder) / "missing.txt")
            spectrum = Path(folder) / "spectrum.txt"
            spectrum.write_text("1e3 2e-9\n1e4 nan\n")
            with self.assertRaises(noise.NoiseError):
                noise.read_spectrum(spectrum)
            spectrum.write_text("1e3 2e-9\nnoise simulation(s) aborted\n")
            with self.assertRaises(noise.NoiseError):
                noise.read_spectrum(spectrum)
            with self.assertRaises(noise.NoiseError):
                noise.read_spectrum(Path(folder) / "none.txt")


if __name__ == "__main__":
    unittest.main()
