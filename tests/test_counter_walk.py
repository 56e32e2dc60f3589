import os
import re
import sys
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import counter_walk_clock  # noqa: E402


class Clock(unittest.TestCase):
    def test_deck_holds_the_generated_source(self):
        with open(os.path.join(ROOT, "benches", "counter_walk.sp")) as deck:
            text = deck.read()
        block = re.search(r"(?ms)^vck rck 0 pwl\(.*?^\+ \)", text)
        self.assertIsNotNone(block)
        self.assertEqual(block.group(0), counter_walk_clock.source(222e-12))

    def test_walked_period(self):
        # the walked low half stands between two rising edges 354 + 222 ps apart
        rises = [time for time, level in counter_walk_clock.points(222e-12)[1::4]]
        gaps = {round((later - earlier) * 1e12) for earlier, later in zip(rises, rises[1:])}
        self.assertEqual(gaps, {672, 576})
        widened = [time for time, level in counter_walk_clock.points(328e-12)[1::4]]
        self.assertEqual({round((b - a) * 1e12) for a, b in zip(widened, widened[1:])}, {672, 682})


if __name__ == "__main__":
    unittest.main()
