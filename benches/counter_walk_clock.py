#!/usr/bin/env python3
"""Writes the clock source of benches/counter_walk.sp: python3 benches/counter_walk_clock.py 222 > clock.inc

mck as the hold bench saw it at slow, 2.975 GHz: 672 ps periods (344 ps high, 328 ps low, 40 ps
edges), three before the first load edge, two fractionless cycles of 14, then four cycles of 15
whose second period is walked (354 ps high, the low half given in ps).
"""

import sys

RISE = 40e-12
PLAIN = (344e-12, 328e-12)


def points(walked_low):
    periods = [PLAIN] * 31
    for _ in range(4):
        periods += [PLAIN, (354e-12, walked_low)] + [PLAIN] * 13
    found, time = [(0.0, 0)], 0.2e-9
    for high, low in periods:
        found += [(time, 0), (time + RISE, 1), (time + high, 1), (time + high + RISE, 0)]
        time += high + low
    return found


def source(walked_low):
    pairs = [f"{time:.4e} {'{vddl}' if level else '0'}" for time, level in points(walked_low)]
    lines = ["vck rck 0 pwl("]
    lines += ["+ " + "  ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return "\n".join(lines + ["+ )"])


if __name__ == "__main__":
    print(source(float(sys.argv[1]) * 1e-12))
