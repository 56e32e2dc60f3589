#!/usr/bin/env python3
"""Divider bench: prescaler, delay line, detector, phase mux, CML-to-CMOS, counter and accumulator.

Signoff runs it at each corner. One transient at each end of the range, each from a CML clock
source through a real source impedance at one fixed frequency, with the delay line at the code
whose span is one prescaler period at this corner (found first, as the servo would: from the
table of every range, then read again 64 fine LSB either side, where a code exists). After the
reset, Npi steps through every value, two divider cycles each, in an order that makes every Npi
walk across t7/t0 in one cycle and not in the other, from the accumulator's reset value 0.
Npi changes halfway through a divider cycle, as the logic may change it; the clock stays put, so
a cycle is 2 (Ndiv + Npi/8) clock cycles but not 10 ns, which the chain does not care about.
benches/divider_post.py holds every div edge to a quarter tap of where the codes put it.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import divider_post  # noqa: E402
import decks  # noqa: E402
import measure  # noqa: E402

# (name, Ndiv, clock): 2.975 GHz is the top of the range; 1.5 GHz, its bottom, lies inside a coarse
# range of the delay line at every corner, where 1.575 GHz (1270 ps) fell in a gap
ENDS = [("2g975", 14, 2.975e9), ("1g5", 7, 1.5e9)]
# from tsel = 0, each Npi in turn walks once across t7/t0 and once not (Npi 0 never walks)
ORDER = [0, 4, 5, 3, 6, 2, 7, 1]
CYCLES = 2
HOLD = 3e-9      # hold and reset at the start, the clock running
EDGE = 25e-12


def walk(npi):
    return npi if npi <= 4 else npi - 8


def crossings(order=ORDER, cycles=CYCLES):
    """(npi, crossed t7/t0) of each walk in the order, from tsel = 0."""
    position, found = 0, []
    for npi in order:
        for _ in range(cycles):
            step = walk(npi)
            found.append((npi, npi != 0 and not 0 <= position + step <= 7))
            position = (position + step) % 8
    return found


def cycle_npis(order=ORDER, cycles=CYCLES, settle=divider_post.SETTLE):
    """Npi of each divider cycle from the release: the first Npi also covers the settling cycles
    and the first, part cycle."""
    return [order[0]] * (settle + 1) + [npi for npi in order for _ in range(cycles)]


def schedule(ndiv, clock, release, npis):
    """(cycle, time) at which Npi changes, halfway through the cycle before each new value; the stop.

    npis[0] is the part cycle from the release to the first div edge, which comes about one cycle
    after it; cycle k ends about k + 1 cycles after it, so halfway leaves half a cycle of margin
    either way. The target for a cycle is set just before the edge that opens it, and the count
    of a cycle is decided near its end, so both see the new Npi.
    """
    period = 1 / clock
    ratios = [2 * (ndiv + walk(npi) / 8 + (npi >= 5)) for npi in npis]
    edges = release + np.cumsum(ratios) * period
    changes = [(index, (edges[index - 2] + edges[index - 1]) / 2 if index else release)
               for index in range(len(npis)) if index == 0 or npis[index] != npis[index - 1]]
    return changes, float(edges[-1] + ratios[-1] * period)


def clock_points(clock, stop, ramp, plus=True):
    """PWL points of one side of the clock, as a swing under vcc, at one frequency."""
    low, high = ("-0.3", "0") if plus else ("0", "-0.3")
    points, state = ["0 0", f"{ramp:.6e} {low}"], False
    half = 0.5 / clock
    edge = 2 * ramp + half
    while edge <= stop:
        before, after = (high, low) if state else (low, high)
        points += [f"{edge - EDGE / 2:.6e} {before}", f"{edge + EDGE / 2:.6e} {after}"]
        state = not state
        edge += half
    return points


def deck_lines(env, ndiv, clock, code, release, changes, stop):
    held = f"pwl(0 0 {release:.6e} 0 {release + 50e-12:.6e} {{vddl}})"
    inputs = {"pd": 0, "rst": held, "hold": held}
    inputs |= decks.levels("n", ndiv) | decks.levels("dlc", code[0]) | decks.levels("dlf", code[1])
    times = [0.0] + [time for _, time, _ in changes[1:]]
    values = [npi for _, _, npi in changes]
    for bit in range(3):
        inputs[f"npi{bit}"] = decks.pwl(times, [(value >> bit) & 1 for value in values])
    plus = clock_points(clock, stop, decks.RAMP)
    minus = clock_points(clock, stop, decks.RAMP, plus=False)
    return decks.preamble(env, f"divider chain at {clock / 1e9:.3f} GHz, Ndiv {ndiv}, Npi {' '.join(map(str, values))}") + \
        decks.drivers(inputs) + [
            *decks.cml_clock(f"pwl({' '.join(plus)})", f"pwl({' '.join(minus)})"),
            *decks.bias_block(("ibdco", "ibbuf", "ibpd")),
            *decks.divider_chain(),
        ]


def delay_code(table, period):
    """Delay code for a span of one period, and whether one exists.

    Where no coarse range holds the period, the code with the nearest span stands in, as the
    servo would leave it at a rail, and the divider's edges show what that costs.
    """
    try:
        coarse, _ = decks.delay_range(table, decks.DELAY_FINES, period)
        fine, _ = decks.fine_for(period, decks.DELAY_FINES, table[coarse])
        return coarse, fine, True
    except decks.BenchError:
        error = np.abs(np.nan_to_num(np.asarray(table, float), nan=np.inf) - period)
        coarse, index = np.unravel_index(int(np.argmin(error)), error.shape)
        if not np.isfinite(error[coarse, index]):
            raise
        return int(coarse), int(decks.DELAY_FINES[index]), False


def main():
    env = decks.environment()
    decks.kit_cells(env, ["sg13g2_inv_1", "sg13g2_buf_1"])
    cpu = 0.0
    npis = cycle_npis()
    names = " ".join(["v(ckp)-v(ckn)", "v(div)"] + [f"v({name})" for name in divider_post.NAMES[2:]])
    for name, ndiv, clock in ENDS:
        table, seconds = decks.delay_table(env, clock)
        cpu += seconds
        coarse, fine, exact = delay_code(table, 2 / clock)
        if exact:
            points = decks.refine_points(coarse, fine)
            found, seconds = decks.spans(env, f"spans_local_{name}", points, clock)
            cpu += seconds
            fine = decks.refined_fine(points, found, 2 / clock, table[coarse])
        print(f"# {clock / 1e9:.3f} GHz, Ndiv {ndiv}: delay code {coarse}, {fine}" + ("" if exact else
              f"; no code spans {2e12 / clock:.0f} ps, spans (ps) {np.round(table * 1e12).tolist()}"))
        release = decks.STARTED + HOLD
        changes, stop = schedule(ndiv, clock, release, npis)
        changes = [(index, time, npis[index]) for index, time in changes]
        _, seconds = decks.run(env, f"divider_{name}", deck_lines(env, ndiv, clock, (coarse, fine), release, changes, stop),
                               [f"tran 5p {stop:.6e} 0 5p", f"wrdata divider_{name}.txt {names}"])
        cpu += seconds
    divider_post.main(str(env["folder"]))
    print(f"cpu_min = {cpu / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (decks.BenchError, measure.MeasureError) as error:
        sys.exit(f"divider bench: {error}")
