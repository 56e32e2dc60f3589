import os
import sys
import unittest

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402
import outbuf  # noqa: E402
from test_measure import offset_sine, sampled, trapezoid  # noqa: E402
from textfile import TextFileCase  # noqa: E402

LOW, HIGH = 1e-9, 1e-9 + outbuf.WINDOW


def probe_text(time, out, dco, ibuf):
    """A probe file as ngspice's wrdata writes it: a time column before each vector."""
    return "\n".join(" ".join(f"{value:.12e}" for value in (t, a, t, b, t, c))
                     for t, a, b, c in zip(time, out, dco, ibuf)) + "\n"


class Figures(TextFileCase):
    def probes(self, stop=12e-9):
        time = sampled(stop)
        # the buffer's output trails the DCO's and swings 0.4 V a side; 3.9 mA of supply
        return time, trapezoid(time - 60e-12, 3.0e9, 0.4, amplitude=0.4), offset_sine(time, 3.0e9, 0.45), \
            np.full(time.size, 3.9e-3)

    def test_known_figures(self):
        found = outbuf.figures(self.write(probe_text(*self.probes())), LOW, HIGH)
        self.assertAlmostEqual(found["duty_pct"], 40.0, delta=0.05)
        self.assertAlmostEqual(found["dco_duty_pct"], 45.0, delta=0.05)
        self.assertAlmostEqual(found["f_ghz"], 3.0, places=4)
        self.assertAlmostEqual(found["swing_mv"], 400.0, delta=0.5)
        self.assertAlmostEqual(found["buffer_ma"], 3.9, places=6)
        # the sine's mean over whole cycles is its offset
        self.assertAlmostEqual(found["dco_offset_mv"], -200 * np.cos(0.45 * np.pi), delta=0.2)

    def test_inverted_output_reads_the_rest(self):
        time, out, dco, ibuf = self.probes()
        found = outbuf.figures(self.write(probe_text(time, -out, dco, ibuf)), LOW, HIGH)
        self.assertAlmostEqual(found["duty_pct"], 60.0, delta=0.05)

    def test_short_window_fails(self):
        path = self.write(probe_text(*self.probes()))
        with self.assertRaises(measure.MeasureError):
            outbuf.figures(path, LOW, LOW + 28 / 3.0e9)
        with self.assertRaises(measure.MeasureError):
            outbuf.figures(self.write(probe_text(*self.probes(stop=10e-9))), LOW, HIGH)

    def test_drifting_duty_fails(self):
        time, out, dco, ibuf = self.probes()
        later = trapezoid(time, 3.0e9, 0.45, amplitude=0.4)
        out = np.where(time < (LOW + HIGH) / 2, out, later)
        with self.assertRaisesRegex(measure.MeasureError, "moves from 40.0. to 45.0."):
            outbuf.figures(self.write(probe_text(time, out, dco, ibuf)), LOW, HIGH)

    def test_missing_and_garbled_files_fail(self):
        text = probe_text(*self.probes())
        lines = text.splitlines()
        garbled = [
            "\n".join(lines[:100] + [lines[100].replace("e", "x", 1)] + lines[101:]),
            "\n".join(" ".join(line.split()[:4]) for line in lines),
            "\n".join(lines[:100] + [lines[100].rsplit(" ", 1)[0] + " nan"] + lines[101:]),
        ]
        for bad in garbled:
            with self.subTest(text=bad[:40]):
                with self.assertRaises(measure.MeasureError):
                    outbuf.figures(self.write(bad), LOW, HIGH)
        with self.assertRaises(measure.MeasureError):
            outbuf.figures("/nonexistent/duty_probes.txt", LOW, HIGH)


if __name__ == "__main__":
    unittest.main()
