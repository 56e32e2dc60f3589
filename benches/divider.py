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
import loop  # noqa: E402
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
        frequency = 2 * (ndiv + npi / 8) * loop.FREF
        length = HOLD + (divider_post.SETTLE + STATES[npi] + SPARE) / loop.FREF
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
        inputs[f"n{bit}"] = loop.pwl(times, [(segment[3] >> bit) & 1 for segment in segments])
    for bit in range(3):
        inputs[f"npi{bit}"] = loop.pwl(times, [(segment[4] >> bit) & 1 for segment in segments])
    for bit in range(2):
        inputs[f"dlc{bit}"] = loop.pwl(times, [(code[0] >> bit) & 1 for code in codes])
    for bit in range(10):
        inputs[f"dlf{bit}"] = loop.pwl(times, [(code[1] >> bit) & 1 for code in codes])
    plus, minus = clock_points(segments, loop.RAMP), clock_points(segments, loop.RAMP, plus=False)
    return loop.preamble(env, "divider chain at its product frequencies") + loop.drivers(inputs) + [
        f"vckp ckps vcc pwl({' '.join(plus)})",
        f"vckn ckns vcc pwl({' '.join(minus)})",
        "xrckp ckps ckp 0 rppd w=2u l=1.5u b=0", "xrckn ckns ckn 0 rppd w=2u l=1.5u b=0",
        "xbias vcc 0 pd ibdco ibbuf ibpre ibdl ibdet ibmux ibc2c ibpd bias",
        *[f"xmd{k} {port} {port} 0 0 sg13_hv_nmos w=10u l=1u ng=2" for k, port in enumerate(("ibdco", "ibbuf", "ibpd"))],
        "xprescaler vcc 0 pd ibpre ckp ckn prep pren prescaler",
        f"xdline vcc vddl 0 pd ibdl prep pren {loop.ports('dlc')} {loop.ports('dlf')} {loop.TAPS} dline",
        "xdldet vcc vddl 0 pd ibdet t0p t0n t6p t6n t8p t8n late guard dldet",
        "xpmux vcc vddl 0 pd ibmux hold tsel0 tsel1 tsel2 " + " ".join(f"t{k}p t{k}n" for k in range(8)) + " muxp muxn pmux",
        "xc2c vcc vddl 0 ibc2c muxp muxn mck c2c",
        f"xcounter vddl 0 mck rst {loop.ports('n')} cout div adv counter",
        f"xaccum vddl 0 adv rst {loop.ports('npi')} tsel0 tsel1 tsel2 cout accum",
        "xfcount vddl 0 mck 0 rst fq0 fq1 fq2 fq3 fq4 fq5 fq6 fq7 fq8 fq9 fcount",
        "xcwdiv div 0 cparasitic c=20f",
    ]


def delay_code(table, period):
    """Delay code for a span of one period, and whether one exists.

    Where no coarse range holds the period, the code with the nearest span stands in, as the
    servo would leave it at a rail, and the divider's edges show what that costs.
    """
    try:
        coarse, _ = loop.delay_range(table, loop.DELAY_FINES, period)
        fine, _ = loop.fine_for(period, loop.DELAY_FINES, table[coarse])
        return coarse, fine, True
    except loop.BenchError:
        error = np.abs(np.nan_to_num(np.asarray(table, float), nan=np.inf) - period)
        coarse, index = np.unravel_index(int(np.argmin(error)), error.shape)
        if not np.isfinite(error[coarse, index]):
            raise
        return int(coarse), int(loop.DELAY_FINES[index]), False


def main():
    env = loop.environment()
    loop.kit_cells(env, ["sg13g2_inv_1", "sg13g2_buf_1"])
    codes, cpu = [], 0.0
    for ndiv, npi in SETTINGS:
        clock = 2 * (ndiv + npi / 8) * loop.FREF
        table, seconds = loop.delay_table(env, clock)
        cpu += seconds
        coarse, fine, exact = delay_code(table, 2 / clock)
        codes.append((coarse, fine))
        print(f"# Ndiv {ndiv} Npi {npi}: delay code {coarse}, {fine}" + ("" if exact else
              f"; no code spans {2e12 / clock:.0f} ps, spans (ps) {np.round(table * 1e12).tolist()}"))
    segments = schedule(SETTINGS, loop.STARTED)
    stop = segments[-1][2]
    names = " ".join(["v(ckp)-v(ckn)", "v(div)"] + [f"v({name})" for name in divider_post.NAMES[2:]])
    _, seconds = loop.run(env, "divider", deck_lines(env, segments, codes),
                          [f"tran 5p {stop:.6e} 0 5p", f"wrdata divider_run.txt {names}"])
    cpu += seconds
    divider_post.main(str(env["folder"]))
    print(f"cpu_min = {cpu / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (loop.BenchError, measure.MeasureError) as error:
        sys.exit(f"divider bench: {error}")
