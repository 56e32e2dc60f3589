"""Acquisition gears of the bang-bang loop: a discrete-time model, one step a reference cycle.

Phase e[n] is the divider edge minus the reference edge at reference edge n (ps); the phase
detector samples its sign there (early when e < 0). The logic registers that decision at edge
n + 1 and sets the fine code c[n+1] a clock-to-output and a kit buffer later; the divider edge
at n + 2 comes from DCO cycles that ended t_div before it. So the code set at edge n moves the
next edge by a fraction 1 - a of a cycle's drift and the one after by a, with
a = (t_code + t_div) / T_ref:

    e[n+1] = e[n] - g ((1 - a) (c[n] - c*) + a (c[n-1] - c*))

where g is the drift per fine LSB (ps a cycle: LSB_PPB 1e-9 of a 10 ns cycle, 0.374 ps at
37.4 ppm) and c* the code of zero drift. The filter and the lock detector below are bit-true to
rtl/pi_filter.sv and rtl/lock_det.sv, so their testbenches can check this model's cycle counts.
"""

import argparse
import sys

import numpy as np

T_REF_PS = 10000.0
FRACTION = 12                     # integral bits below the fine LSB
WIDTH = 10 + FRACTION
TOP = (1 << WIDTH) - 1

# Gears: proportional step in 1/16 LSB and integral step kp / 2^shift; then the rule that leaves
# the gear. A gear settles once `changes` sign changes of the decision have come, each ending a
# run of at most `run` decisions (a first crossing after a long slew does not count), and, where
# `window` > 0, a window of that many decisions ends with late and early counts within `balance`
# of each other (the integral has converged: the mean code is the integral plus kp times that
# imbalance over the window). The shift then comes HOLD decisions into a run, so the old step,
# reversed for a cycle, takes back most of the crossing's overshoot. A run of `up` decisions
# steps back one gear; in the last gear, tracking, that is loss of lock.
# Sizes. Gear 0 captures the worst start after a count check (e0 1333 ps, f0 67 ps a cycle at
# 1.5 GHz) in e0/(kp - ki D) + f0^2/(2 ki (kp - ki D)) = 34 + 44 = 78 cycles for kp 41.9 ps,
# ki 1.3 ps and D = 2 (this model: 107, as a first crossing with the integral far off sends the
# loop back up from gear 1). A larger ki winds the integral up over a long phase slew. Gear 1
# takes back the +-kp0/2 left by gear 0's shift in a few cycles; gears 2 and 3 wait for a
# balanced window, so that tracking starts with the integral within about 0.1 LSB, which its
# ki of 1/256 LSB would take hundreds of cycles (and tens of ps) to remove.
GEARS = [
    # kp16  shift  changes  run  window  balance  up
    (1792,  5,     1,       4,   0,      0,       0),     # 112 LSB, 42 ps a cycle; ki 3.5 LSB
    (224,   3,     2,       6,   0,      0,       16),    # 14 LSB, 5.2 ps; ki 1.75 LSB
    (112,   4,     2,       4,   16,     4,       16),    # 7 LSB, 2.6 ps; ki 0.44 LSB
    (28,    5,     2,       4,   32,     2,       255),   # 1.75 LSB, 0.65 ps; ki 0.055 LSB
    (4,     6,     0,       0,   0,      0,       255),   # tracking: 0.25 LSB dithered, ki 1/256 LSB (R8)
]
HOLD = 2


class Filter:
    """pi_filter: integral and proportional step, first-order delta-sigma on 4 bits."""

    def __init__(self, preset):
        self.integral = preset << FRACTION
        self.residue = 0
        self.code = preset
        self.at_rail = False

    def step(self, early, kp16, shift):
        kp = kp16 << (FRACTION - 4)
        ki = kp >> shift
        total = self.integral - ki if early else self.integral + ki
        rail = total < 0 or total > TOP
        self.integral = min(max(total, 0), TOP)
        control = self.integral - kp if early else self.integral + kp
        control = 0 if control < 0 else (1 << 14) - 1 if control > TOP else control >> (FRACTION - 4)
        dither = (control & 15) + self.residue
        self.residue = dither & 15
        self.code = min((control >> 4) + (dither >> 4), 1023)
        self.at_rail |= rail
        return self.code


class LockDetect:
    """lock_det: sign changes, runs and the late-early balance of the decisions, a gear at a time."""

    def __init__(self, gears=GEARS, hold=HOLD, first=0):
        self.gears = gears
        self.hold = hold
        self.gear = first
        self.last = None
        self.run = 0
        self.clear()

    def clear(self):
        self.changes, self.count, self.balance, self.settled = 0, 0, 0, False

    def step(self, early):
        """Gear for the next cycle, after this cycle's decision."""
        _, _, need, limit, window, balance, up = self.gears[self.gear]
        if self.last is None or early == self.last:
            self.run = min(self.run + 1, 255)
        else:
            self.changes = min(self.changes + 1, 15) if self.run <= limit else 0
            self.run = 1
        self.last = early
        self.count += 1
        self.balance += -1 if early else 1
        if self.gear > 0 and self.run >= up:
            self.gear, self.run = self.gear - 1, 0
            self.clear()
        elif self.gear == len(self.gears) - 1:
            pass
        elif self.run > limit and window and self.count < window:
            self.changes = 0            # a window runs on through a long run
        elif self.run > limit:
            self.clear()
        elif window == 0:
            self.settled |= self.changes >= need
        elif self.count >= window:
            settled = self.settled or (self.changes >= need and abs(self.balance) <= balance)
            self.clear()
            self.settled = settled
        if self.settled and self.run == self.hold:
            self.gear += 1
            self.clear()
        return self.gear


def check_gears(gears):
    """The gear table must fit the RTL's fields: kp 12 bits, shift 4, counts within their counters."""
    if len(gears) < 2 or len(gears) > 8:
        raise ValueError(f"{len(gears)} gears: 2 to 8 fit lock_det's gear register")
    for index, gear in enumerate(gears):
        if len(gear) != 7:
            raise ValueError(f"gear {index}: {gear} is not (kp16, shift, changes, run, window, balance, up)")
        kp16, shift, need, limit, window, balance, up = gear
        if not (0 <= kp16 < 4096 and 0 <= shift < 16 and 0 <= need < 16 and 0 <= limit < 256
                and 0 <= window < 64 and 0 <= balance < 64 and 0 <= up < 256):
            raise ValueError(f"gear {index}: {gear} does not fit the RTL's fields")


def run(e0, f0, cycles, gears=GEARS, lsb_ps=0.374, a=0.2, preset=512, jitter_ps=0.0, seed=1, hold=HOLD,
        first=0):
    """Loop from phase e0 (ps) and drift f0 (ps a cycle at the preset code); arrays a cycle.

    Returns phase e[n], the gear in force during cycle n, and the code c[n]. The loop starts in
    gear first (pll_ctrl's FIRST_GEAR).
    """
    check_gears(gears)
    if cycles < 2 or not lsb_ps > 0 or not 0 <= a < 1 or not 0 <= preset <= 1023 or not 0 <= first < len(gears):
        raise ValueError(f"run: cycles {cycles}, lsb_ps {lsb_ps}, a {a}, preset {preset} out of range")
    target = preset + f0 / lsb_ps
    noise = np.random.default_rng(seed).normal(0.0, jitter_ps, cycles) if jitter_ps > 0 else np.zeros(cycles)
    filt, detect = Filter(preset), LockDetect(gears, hold, first)
    e = np.zeros(cycles)
    gear = np.zeros(cycles, int)
    code = np.full(cycles, float(preset))
    e[0] = e0
    early = None
    for n in range(cycles - 1):
        gear[n] = detect.gear
        if early is not None:                       # decision of edge n - 1, registered at edge n
            kp16, shift = gears[detect.gear][:2]
            code[n] = filt.step(early, kp16, shift)
            detect.step(early)
        early = e[n] + noise[n] < 0
        previous = code[n - 1] if n > 0 else preset
        e[n + 1] = e[n] - lsb_ps * ((1 - a) * (code[n] - target) + a * (previous - target))
    gear[-1] = detect.gear
    return e, gear, code


def first_last_gear(gear):
    """Cycle from which the loop stays in the last gear it reached, or None if it leaves it."""
    last = gear.max()
    outside = np.nonzero(gear != last)[0]
    if last == 0 or (outside.size and outside[-1] == len(gear) - 1):
        return None
    return int(outside[-1] + 1) if outside.size else 0


def settle(e, limit):
    """First cycle from which |e| stays within limit (len(e) if it never does)."""
    outside = np.nonzero(np.abs(e) > limit)[0]
    return int(outside[-1] + 1) if outside.size else 0


def capture(e0, f0, cycles=600, **options):
    """Cycles to capture (|e| within 50 ps for good) and to the tracking gear for good."""
    e, gear, _ = run(e0, f0, cycles, **options)
    last = len(options.get("gears", GEARS)) - 1
    tracking = first_last_gear(gear) if gear[-1] == last else None
    return settle(e, 50.0), tracking if tracking is not None else cycles


def worst(e_span, f_span, **options):
    """Slowest capture and slowest gear-down over starting phases and drifts of both signs:
    ((capture cycles, e0, f0), (cycles to tracking, e0, f0))."""
    caught, tracked = (0, 0, 0), (0, 0, 0)
    for e0 in np.linspace(-e_span, e_span, 21):
        for f0 in np.linspace(-f_span, f_span, 9):
            c, t = capture(e0, f0, **options)
            caught = max(caught, (c, e0, f0))
            tracked = max(tracked, (t, e0, f0))
    return caught, tracked


# The loop bench: 31 reference edges, the last 16 judged; pll_cosim holds the logic in reset for
# the first three, so the loop starts at the fourth (n = 0 here) after three cycles of drift.
DECK_EDGES, DECK_JUDGED, DECK_RESET = 31, 16, 3


def deck_start(drifts=np.linspace(-3.0, 3.0, 13), error=-60.0, **options):
    """The transistor loop bench: the divider 60 ps early, drifts (ps a cycle) within 300 ppm.
    Worst over drifts of (cycles to gear 2, largest |e| over the judged edges)."""
    cycles = DECK_EDGES - DECK_RESET
    reach, judged = 0, 0.0
    for f0 in drifts:
        e, gear, _ = run(error + DECK_RESET * f0, f0, 4 * cycles, **options)
        second = np.nonzero(gear >= 2)[0]
        reach = max(reach, int(second[0]) if second.size else 4 * cycles)
        judged = max(judged, float(np.max(np.abs(e[cycles - DECK_JUDGED:cycles]))))
    return reach, judged


# cases that tb/gears_tb.sv runs through the RTL, which must give the same cycle counts
CASES = [(-60.0, -3.0), (-60.0, 0.0), (-60.0, 3.0), (1333.0, 67.0), (-1333.0, -67.0), (672.0, -34.0)]


def case_figures(e0, f0, cycles=600, **options):
    """Cycles to gear 2, to capture and to tracking, and the largest |e| over cycles 12..27."""
    e, gear, _ = run(e0, f0, cycles, **options)
    second = np.nonzero(gear >= 2)[0]
    tracking = first_last_gear(gear) if gear[-1] == len(options.get("gears", GEARS)) - 1 else None
    return (int(second[0]) if second.size else cycles, settle(e, 50.0),
            tracking if tracking is not None else cycles,
            float(np.max(np.abs(e[DECK_EDGES - DECK_RESET - DECK_JUDGED:DECK_EDGES - DECK_RESET]))))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--lsb-ppb", type=float, default=37400.0)
    parser.add_argument("--a", type=float, default=0.2, help="fraction of a cycle before a code acts")
    parser.add_argument("--cases", action="store_true", help="figures of the testbench's cases only")
    args = parser.parse_args(argv)
    lsb_ps = args.lsb_ppb * 1e-9 * T_REF_PS
    options = {"lsb_ps": lsb_ps, "a": args.a}
    if args.cases:
        for e0, f0 in CASES:
            second, caught, tracking, judged = case_figures(e0, f0, **options)
            print(f"e0 {e0:g} ps, f0 {f0:g} ps: gear 2 at {second}, capture {caught}, tracking {tracking},"
                  f" judged {judged:.3f} ps")
        return 0
    print(f"lsb_ps = {lsb_ps:.4f}")
    last = len(GEARS) - 1
    for index, (kp16, shift, need, limit, window, balance, up) in enumerate(GEARS):
        kp = kp16 / 16
        rule = (f"{need} changes ending runs <= {limit}" + (f", window {window} within {balance}" if window else "")
                if index < last else "loss of lock")
        print(f"gear {index}: kp {kp:g} LSB ({kp * lsb_ps:.3f} ps), ki {kp / 2 ** shift:.4g} LSB; leave on {rule}"
              + (f"; back a gear on a run of {up}" if index > 0 else ""))
    reach, judged = deck_start(**options)
    print(f"deck_cycles_to_gear2 = {reach}")
    print(f"deck_judged_err_ps = {judged:.2f}")
    spread = [deck_start(error=-60.0 + shift, lsb_ps=lsb_ps * scale, a=a)[1]
              for scale in np.linspace(0.8, 1.2, 6) for a in (0.1, 0.2, 0.3) for shift in (-10.0, 0.0, 10.0)]
    print(f"deck_judged_err_ps_spread = {max(spread):.2f} (gain 0.8..1.2, a 0.1..0.3, start 50..70 ps)")
    reach_ppm = []
    for sign in (-1, 1):
        f0 = 0.0
        while abs(f0) < 20 and deck_start(drifts=[f0], **options)[1] < 30:
            f0 += sign * 0.25
        reach_ppm.append((f0 - sign * 0.25) / T_REF_PS * 1e6)
    print(f"deck_preset_range_ppm = {reach_ppm[0]:.0f}..{reach_ppm[1]:+.0f} (judged error under 30 ps)")
    judged, left = 0.0, 0
    for seed in range(5):
        for f0 in (-3.0, 0.0, 3.0):
            e, gear, _ = run(-60.0 + DECK_RESET * f0, f0, 3000, jitter_ps=1.0, seed=seed, **options)
            judged = max(judged, float(np.max(np.abs(e[DECK_EDGES - DECK_RESET - DECK_JUDGED:DECK_EDGES - DECK_RESET]))))
            reached = np.nonzero(gear == last)[0]
            left += int(reached.size == 0 or np.any(gear[reached[0]:] != last))
    print(f"deck_judged_err_ps_jitter1ps = {judged:.2f} (15 runs of 3000 cycles, {left} left tracking)")
    for name, e_span, f_span in (("1g5", 1333.0, 67.0), ("2g975", 672.0, 34.0)):
        caught, tracked = worst(e_span, f_span, **options)
        print(f"worst_{name}_capture = {caught[0]} (e0 {caught[1]:.0f} ps, f0 {caught[2]:.1f} ps)")
        print(f"worst_{name}_tracking = {tracked[0]} (e0 {tracked[1]:.0f} ps, f0 {tracked[2]:.1f} ps)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
