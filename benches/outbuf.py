#!/usr/bin/env python3
"""Output buffer bench: duty cycle at 3.0 GHz into 100 fF a side, the IP's own DCO driving it.

One stepped transient from the supply ramp (decks.dco_deck): the DCO with its bias, the output
buffer and the prescaler into the delay line find the code for 3.0 GHz on this corner and mismatch
sample, then run on at that code. From the start of its last window, 2 ns after the last code
step, the duty cycle of outp - outn at the buffer's pins, and of the DCO's own dcop - dcon, are
read by their interpolated zero crossings over the whole cycles of a 30.5-period window. No trim.
"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from decks import BenchError, bench_main, dco_deck, environment, kit_cells  # noqa: E402

TARGET = 3.0e9
CYCLES = 29
# 29 whole cycles need 30 periods from the window's start; half a period to spare
WINDOW = (CYCLES + 1.5) / TARGET
# The two halves of the window must agree. Read 2 to 8 ns and 8 to 18 ns after the last code step,
# the duty agreed to 0.01 point on each tt sample; the halves to 0.005 at slow and fast.
DRIFT = 0.2
# columns of the probe file: the pins' differential, the DCO's own, the buffer's supply current
PROBES = {"out": "v(outp)-v(outn)", "dco": "v(dcod)", "ibuf": "i(vsoutbuf)"}
DIGITS = {"duty_pct": ".2f", "f_ghz": ".4f", "swing_mv": ".1f", "buffer_ma": ".3f", "dco_duty_pct": ".2f",
          "dco_offset_mv": ".1f"}


def figures(path, low, high, cycles=CYCLES):
    """The bench's figures from the probe file over the duty window from low to high."""
    columns = measure.read_wrdata(path, list(PROBES))
    time = columns["time"]
    duty, rises = measure.duty_cycle(time, columns["out"], low, high, cycles)
    middle = (low + high) / 2
    halves = [measure.duty_cycle(time, columns["out"], *span, cycles // 2)[0] for span in ((low, middle), (middle, high))]
    if not abs(halves[1] - halves[0]) <= DRIFT:
        raise measure.MeasureError(f"the duty moves from {halves[0]:.2f} to {halves[1]:.2f}% across the window: "
                                   "the DCO had not settled")
    first, last = rises[0], rises[-1]
    out = columns["out"][(time >= first) & (time <= last)]
    dco_duty, dco_rises = measure.duty_cycle(time, columns["dco"], low, high, cycles)
    return {"duty_pct": duty,
            "f_ghz": (rises.size - 1) / (last - first) / 1e9,
            "swing_mv": min(out.max(), -out.min()) * 1e3,
            "buffer_ma": measure.average(time, columns["ibuf"], first, last) * 1e3,
            "dco_duty_pct": dco_duty,
            "dco_offset_mv": measure.average(time, columns["dco"], dco_rises[0], dco_rises[-1]) * 1e3}


def main():
    env = environment()
    kit_cells(env, ["sg13g2_inv_1"])
    code, (low, end) = dco_deck(env, TARGET, "duty", WINDOW, list(PROBES.values()), buffer_sensor=True)
    high = low + WINDOW
    if end < high:
        raise BenchError(f"the run at the code ends at {end:g} s, before the duty window's {high:g} s")
    band, fine, _, seconds = code
    print(f"band = {band}")
    print(f"fine = {fine}")
    for key, value in figures(env["folder"] / "duty_probes.txt", low, high).items():
        print(f"{key} = {value:{DIGITS[key]}}")
    print(f"cpu_min = {seconds / 60:.2f}")


if __name__ == "__main__":
    bench_main("outbuf", main)
