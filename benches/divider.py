#!/usr/bin/env python3
"""Divider bench: prescaler, delay line, phase mux, CML-to-CMOS, counter and accumulator.

Signoff runs it at each corner. Each setting runs at its product frequency 2 (Ndiv + Npi/8)
x 100 MHz, from a CML clock source through a real source impedance, with the delay line at the
code whose span is one prescaler period at this corner (found first, as the servo would).
benches/divider_post.py counts the divider cycles whose DCO-cycle count strays.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import divider_post  # noqa: E402
import decks  # noqa: E402
import measure  # noqa: E402

# Npi 7 at the 3.0 GHz and the 1.5 GHz ends: seven forward steps in a count of seven at 1.575 GHz
SETTINGS = [(14, 7), (7, 7)]
STATES = {0: 1, 1: 8, 2: 4, 3: 8, 4: 2, 5: 8, 6: 4, 7: 8}
SPARE = 1
HOLD = 3e-9      # hold and reset after each code change, the clock running
EDGE = 25e-12


def schedule(settings, start):
    """(begin, release, end, ndiv, npi, frequency) of each segment, back to back from start."""
    segments, time = [], start
    for ndiv, npi in settings:
        frequency = 2 * (ndiv + npi / 8) * decks.FREF
        length = HOLD + (divider_post.SETTLE + STATES[npi] + SPARE) / decks.FREF
        segments.append((time, time + HOLD, time + length, ndiv, npi, frequency))
        time += length
    return segments


def clock_points(segments, ramp, plus=True):
    """PWL points of one side of the clock, as a swing under vcc, each segment at its frequency."""
    low, high = ("-0.3", "0") if plus else ("0", "-0.3")
    points, state = ["0 0", f"{ramp:.6e} {low}"], False
    for begin, _, end, _, _, frequency in segments:
        half = 0.5 / frequency
        edge = begin + half
        while edge <= end:
            before, after = (high, low) if state else (low, high)
            points += [f"{edge - EDGE / 2:.6e} {before}", f"{edge + EDGE / 2:.6e} {after}"]
            state = not state
            edge += half
    return points


def held(segments):
    """Inverse of a control that is high from each segment's start to its release (driver input)."""
    points = ["0 0"]
    for begin, release, *_ in segments:
        if begin > 0:
            points += [f"{begin:.6e} {{vddl}}", f"{begin + 50e-12:.6e} 0"]
        points += [f"{release:.6e} 0", f"{release + 50e-12:.6e} {{vddl}}"]
    return f"pwl({' '.join(points)})"


def deck_lines(env, segments, codes):
    times = [0.0] + [segment[0] for segment in segments[1:]]
    inputs = {"pd": 0, "rst": held(segments), "hold": held(segments)}
    for bit in range(4):
        inputs[f"n{bit}"] = decks.pwl(times, [(segment[3] >> bit) & 1 for segment in segments])
    for bit in range(3):
        inputs[f"npi{bit}"] = decks.pwl(times, [(segment[4] >> bit) & 1 for segment in segments])
    for bit in range(2):
        inputs[f"dlc{bit}"] = decks.pwl(times, [(code[0] >> bit) & 1 for code in codes])
    for bit in range(10):
        inputs[f"dlf{bit}"] = decks.pwl(times, [(code[1] >> bit) & 1 for code in codes])
    plus, minus = clock_points(segments, decks.RAMP), clock_points(segments, decks.RAMP, plus=False)
    return decks.preamble(env, "divider chain at its product frequencies") + decks.drivers(inputs) + [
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
    codes, cpu = [], 0.0
    for ndiv, npi in SETTINGS:
        clock = 2 * (ndiv + npi / 8) * decks.FREF
        table, seconds = decks.delay_table(env, clock)
        cpu += seconds
        coarse, fine, exact = delay_code(table, 2 / clock)
        codes.append((coarse, fine))
        print(f"# Ndiv {ndiv} Npi {npi}: delay code {coarse}, {fine}" + ("" if exact else
              f"; no code spans {2e12 / clock:.0f} ps, spans (ps) {np.round(table * 1e12).tolist()}"))
    segments = schedule(SETTINGS, decks.STARTED)
    stop = segments[-1][2]
    names = " ".join(["v(ckp)-v(ckn)", "v(div)"] + [f"v({name})" for name in divider_post.NAMES[2:]])
    _, seconds = decks.run(env, "divider", deck_lines(env, segments, codes),
                          [f"tran 5p {stop:.6e} 0 5p", f"wrdata divider_run.txt {names}"])
    cpu += seconds
    divider_post.main(str(env["folder"]))
    print(f"cpu_min = {cpu / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (decks.BenchError, measure.MeasureError) as error:
        sys.exit(f"divider bench: {error}")
