import os
import sys
import unittest

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
import gears  # noqa: E402

ONE_GEAR = [(1792, 5, 1, 4, 0, 0, 0), (4, 6, 0, 0, 0, 0, 255)]


class Filter(unittest.TestCase):
    def test_first_gear_step(self):
        # 512 - 112 - 3.5 = 396.5: the code is 396 with half an LSB in the dsm
        filt = gears.Filter(512)
        self.assertEqual(filt.step(True, 1792, 5), 396)
        self.assertEqual(filt.integral, 508.5 * 4096)
        late = gears.Filter(512)
        self.assertEqual(late.step(False, 1792, 5), 627)     # 512 + 112 + 3.5, dsm carry on the half
        self.assertEqual(late.integral, 515.5 * 4096)

    def test_dsm_mean_is_exact(self):
        # kp 4/16 LSB with no integral step (shift 15 leaves ki 0 at kp 4): mean code 512.25 when late
        filt = gears.Filter(512)
        codes = [filt.step(False, 4, 15) for _ in range(64)]
        self.assertAlmostEqual(np.mean(codes), 512.25, places=9)
        filt = gears.Filter(512)
        codes = [filt.step(True, 4, 15) for _ in range(64)]
        self.assertAlmostEqual(np.mean(codes), 511.75, places=9)

    def test_rails_hold(self):
        filt = gears.Filter(20)
        for _ in range(40):
            code = filt.step(True, 1792, 5)
        self.assertEqual(code, 0)
        self.assertTrue(filt.at_rail)
        filt = gears.Filter(1000)
        for _ in range(40):
            code = filt.step(False, 1792, 5)
        self.assertEqual(code, 1023)
        self.assertTrue(filt.at_rail)


class LockDetect(unittest.TestCase):
    def feed(self, detect, pattern):
        return [detect.step(bool(bit)) for bit in pattern]

    def test_constant_sign_stays(self):
        self.assertEqual(set(self.feed(gears.LockDetect(), [1] * 300)), {0})

    def test_first_gear_leaves_after_short_run(self):
        # run of 4 early, then late: gear 1 from HOLD = 2 decisions into the late run
        gear = self.feed(gears.LockDetect(), [1, 1, 1, 1, 0, 0])
        self.assertEqual(gear, [0, 0, 0, 0, 0, 1])

    def test_change_after_long_run_does_not_count(self):
        gear = self.feed(gears.LockDetect(), [1] * 5 + [0, 0])
        self.assertEqual(gear[-1], 0)

    def test_step_back_on_long_run(self):
        detect = gears.LockDetect()
        self.feed(detect, [1, 1, 1, 1, 0, 0])            # gear 1
        gear = self.feed(detect, [0] * 14)                # run of 16 with the two before
        self.assertEqual(gear[-2:], [1, 0])

    def test_balance_window(self):
        detect = gears.LockDetect()
        self.feed(detect, [1, 1, 1, 1, 0, 0])             # gear 1
        self.feed(detect, [0, 0, 1, 1, 1, 1, 0, 0])       # two changes: gear 2
        self.assertEqual(detect.gear, 2)
        # late three of four: imbalance 8 of 16, never settles
        self.assertEqual(set(self.feed(detect, [1, 0, 0, 0] * 16)), {2})
        # balanced: leaves within a window and the HOLD
        gear = self.feed(detect, [1, 1, 0, 0] * 5)
        self.assertIn(3, gear)
        self.assertLessEqual(gear.index(3), 17)


class Loop(unittest.TestCase):
    def test_first_step_direction(self):
        # the divider 60 ps early: the code falls by kp + ki and the phase comes back towards zero
        e, gear, code = gears.run(-60.0, 0.0, 4, gears=ONE_GEAR)
        self.assertEqual(code[1], 396)
        self.assertAlmostEqual(e[1], -60.0, places=9)
        self.assertAlmostEqual(e[2], -60.0 + 0.374 * 0.8 * 116.0, places=6)

    def test_drift_sign(self):
        # drift f0 > 0 (the DCO slow at the preset): the loop settles above the preset
        _, _, code = gears.run(0.0, 3.0, 600)
        self.assertAlmostEqual(np.mean(code[-256:]), 512 + 3.0 / 0.374, delta=0.3)
        _, _, code = gears.run(0.0, -3.0, 600)
        self.assertAlmostEqual(np.mean(code[-256:]), 512 - 3.0 / 0.374, delta=0.3)

    def test_deck_start(self):
        reach, judged = gears.deck_start()
        self.assertLess(judged, 20.0)
        self.assertLessEqual(reach, 30)

    def test_worst_capture(self):
        caught, tracked = gears.capture(1333.0, 67.0)
        self.assertLessEqual(caught, 120)
        self.assertLess(tracked, 600)

    def test_first_last_gear(self):
        self.assertEqual(gears.first_last_gear(np.array([0, 1, 2, 2, 2])), 2)
        self.assertEqual(gears.first_last_gear(np.array([0, 2, 1, 2, 2])), 3)
        self.assertIsNone(gears.first_last_gear(np.array([0, 1, 2, 1])))
        self.assertIsNone(gears.first_last_gear(np.array([0, 0, 0])))

    def test_settle(self):
        self.assertEqual(gears.settle(np.array([100.0, -60.0, 10.0, -5.0]), 50.0), 2)
        self.assertEqual(gears.settle(np.array([1.0, 2.0]), 50.0), 0)

    def test_bad_gears_fail(self):
        with self.assertRaises(ValueError):
            gears.run(0.0, 0.0, 10, gears=[(1792, 5, 1, 4, 0, 0)])
        with self.assertRaises(ValueError):
            gears.run(0.0, 0.0, 10, gears=[(5000, 5, 1, 4, 0, 0, 0), (4, 6, 0, 0, 0, 0, 255)])
        with self.assertRaises(ValueError):
            gears.run(0.0, 0.0, 10, gears=[(4, 6, 0, 0, 0, 0, 255)])

    def test_first_gear(self):
        _, gear, _ = gears.run(0.0, 0.0, 100, first=4)
        self.assertEqual(set(gear), {4})
        _, gear, _ = gears.run(-60.0, 0.0, 10, first=2)
        self.assertEqual(gear[0], 2)
        with self.assertRaises(ValueError):
            gears.run(0.0, 0.0, 10, first=5)

    def test_bad_options_fail(self):
        with self.assertRaises(ValueError):
            gears.run(0.0, 0.0, 1)
        with self.assertRaises(ValueError):
            gears.run(0.0, 0.0, 10, lsb_ps=0.0)
        with self.assertRaises(ValueError):
            gears.run(0.0, 0.0, 10, lsb_ps=float("nan"))


if __name__ == "__main__":
    unittest.main()
