#!/usr/bin/env python3
"""Divider bench: prescaler, delay line, detector, phase mux, CML-to-CMOS, counter and accumulator.

Signoff runs it at each corner, in three ngspice runs: a line code at each end, then the divider.

Each end's line code comes from decks.delay_code at the end's clock: one stepped transient of the
line with its loads, one end after the other, each code's span within 1 ps of a prescaler period.

The divider run then holds both ends in one transient, each a segment with its own clock, Ndiv and
line code, started by a release of the reset (which also holds the mux at t0): the second segment
starts from a reset like the first, so each end is a run of its own that shares the supply ramp.
After each release Npi steps through WALKS, which from the accumulator's reset value 0 make every
Npi walk across t7/t0 once and not once. The accumulator registers Npi at each load edge and the
mux walks it in the cycle after, so each Npi is set halfway through the cycle two before the one
that walks it. The clock stays put, so a cycle is 2 (Ndiv + Npi/8) clock cycles but not 10 ns,
which the chain does not care about. benches/divider_post.py holds every div edge to a quarter
tap of where the codes put it, and coverage() fails the run unless each end checked every case
that WALKS schedules.

Cut for run time, not for checks: one supply ramp for both ends, release 32 ns after it (the bias
block is within 0.1% of final by 31 ns at every corner), Ndiv 7 at both ends (the fewest spare
prescaler periods for the walk; the counter's larger moduli have the counter bench), each case one
divider cycle, one cycle left out after a release, each end stopped 1.5 ns after its last div edge,
the second end's first checked edge 16.7 ns after its code step (decks.LINE_SETTLE), the frequency
counter replaced by the load of its clock pin, ideal sources on the code nets, a clock without
breakpoints, and only the written nodes saved. The largest step stays decks.STEP.
"""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import divider_post  # noqa: E402
import decks  # noqa: E402
import measure  # noqa: E402

# (name, Ndiv, clock): the top and the bottom of the range
ENDS = [("2g975", 7, 2.975e9), ("1g5", 7, 1.5e9)]
# Npi walked in each checked cycle: from tsel = 0 each Npi but 0 walks once across t7/t0 and once
# not (Npi 0 never walks)
WALKS = [0, 4, 4, 5, 5, 3, 3, 6, 6, 2, 2, 7, 7, 1, 1]
START = 32e-9       # the first release
# reset held between the ends after the first end's tail: with the second end's release and its
# cycle 0, its first checked edge comes 16.7 ns after the code step (decks.LINE_SETTLE)
SWITCH = 6e-9
TAIL = 1.5e-9       # run past an end's last scheduled div edge (the chain's edges come 0.1 ns early at tt)
SHARPNESS = 3.0     # the clock is tanh(3 sin): 20 to 80% of its swing in 25 ps at 2.975 GHz, 49 ps at 1.5
# the walk's own nets, written beside the checked waves to read a failure by: mux output, counter
# clock, accumulator clock, target and direction, the target's Johnson code and the position bits
PROBES = ["v(muxp)-v(muxn)", "v(mck)", "v(adv)", "v(tsel0)", "v(tsel1)", "v(tsel2)", "v(bwd)",
          *[f"v(xpmux.tj{k})" for k in range(4)], *[f"v(xpmux.bp{k})-v(xpmux.bn{k})" for k in range(4)],
          *[f"v(xpmux.mp{k})-v(xpmux.mn{k})" for k in range(4)], "v(t0p)-v(t0n)", "v(t8p)-v(t8n)"]


def walk(npi):
    return npi if npi <= 4 else npi - 8


def crossings(walks=WALKS):
    """(npi, crossed t7/t0) of each walk in turn, from tsel = 0."""
    position, found = 0, []
    for npi in walks:
        step = walk(npi)
        found.append((npi, npi != 0 and not 0 <= position + step <= 7))
        position = (position + step) % 8
    return found


def schedule(ndiv, clock, release, walks=WALKS, settle=divider_post.SETTLE, tail=TAIL):
    """Npi levels of one end, as (time, npi) from its release on, and the time to stop: tail after
    the last scheduled div edge.

    The first load edge (edge 0) comes about a prescaler period after the release. The
    accumulator registers Npi a clock period before each later edge k and the mux walks it in the
    cycle from edge k + 1, so cycles 0 and 1 walk the reset state (nothing) and the Npi that cycle
    k walks is set halfway through cycle k - 2, half a cycle from either edge. Cycles before the
    first checked one (cycle settle) walk nothing, and a checked cycle 1 must walk 0.
    """
    walked = [0] * settle + list(walks)                       # Npi walked by cycles 0, 1, ...
    if settle < 1 or walked[1] != 0:
        raise ValueError("the first two cycles after a release walk the reset state: walk 0 in cycle 1")
    period = 2 / clock
    registered = walked[1:]                                   # Npi level read at edges 0, 1, ...
    ratios = [ndiv + (npi >= 5) + walk(npi) / 8 for npi in walked]
    edges = release + period * (1 + np.concatenate([[0.0], np.cumsum(ratios)]))
    levels = [(release, registered[0])]
    for index in range(1, len(registered)):
        if registered[index] != registered[index - 1]:
            levels.append((float((edges[index - 1] + edges[index]) / 2), registered[index]))
    return levels, float(edges[len(walked)] + tail)


def phase_terms(segments):
    """(start, change of frequency) of each clock segment (start, frequency): the clock's phase in
    cycles is the sum of change * max(time - start, 0), continuous where the frequency changes."""
    terms, before = [], 0.0
    for start, frequency in segments:
        terms.append((start, frequency - before))
        before = frequency
    return terms


def clock_phase(segments, time):
    """The clock's phase in cycles at time (s), as the sources of clock_sources() give it."""
    return sum(change * np.maximum(np.asarray(time, float) - start, 0.0) for start, change in phase_terms(segments))


def clock_sources(segments, ramp, sharpness=SHARPNESS):
    """The CML clock into ckp/ckn: tanh(sharpness sin) of the phase, 300 mV a side under vcc, as
    decks.cml_clock's sources, held low on ckp while the supplies ramp and starting over the next
    ramp time. Behavioural sources of time set no breakpoints, where a PWL clock's corners cut the
    step at every edge (203 time points a ns at 2.975 GHz against 167 at decks.STEP)."""
    phase = " + ".join(f"{change:.9e}*max(time-{start:.9e},0)" for start, change in phase_terms(segments))
    shape = f"tanh({sharpness:g}*sin(6.283185307179586*({phase})))/tanh({sharpness:g})"
    supply = f"min(time/{ramp:g},1)"
    swing = f"min(max((time-{ramp:g})/{ramp:g},0),1)"
    mix = f"({swing}*{shape}+{swing}-1)"
    resistors = [line for line in decks.cml_clock("0", "0") if line.startswith("xr")]
    if len(resistors) != 2:
        raise decks.BenchError("decks.cml_clock no longer has its two series resistors")
    return [f"bckp ckps vcc v=-0.15*{supply}+0.15*{supply}*{mix}",
            f"bckn ckns vcc v=-0.15*{supply}-0.15*{supply}*{mix}", *resistors]


def code_sources(codes, ramp=decks.RAMP, edge=50e-12):
    """An ideal source on each code net, {port: (times, bits)}: the level bit * vddl from each
    time on, rising with vddl over the supply ramp. The code nets are gate inputs, so a kit
    inverter in front of each (decks.drivers) only adds devices to every time point (19 inverters
    here, 4% of the deck's transistors)."""
    lines = []
    for port, (times, bits) in codes.items():
        if len(times) != len(bits) or times[0] != 0.0 or any(time <= ramp for time in times[1:]):
            raise decks.BenchError(f"code {port}: levels {bits} at {times} do not start at 0 and change after the ramp")
        points = ["0 0", f"{ramp:.6e} {{{bits[0]}*vddl}}"]
        for time, before, after in zip(times[1:], bits, bits[1:]):
            if before != after:
                points += [f"{time:.6e} {{{before}*vddl}}", f"{time + edge:.6e} {{{after}*vddl}}"]
        lines.append(f"v_{port} {port} 0 pwl({' '.join(points)})")
    return lines


def saved(expressions):
    """A save line for the nodes that the written expressions read: the run keeps no other vectors."""
    nodes = []
    for expression in expressions:
        for node in re.findall(r"v\(([^)]+)\)", expression):
            if node not in nodes:
                nodes.append(node)
    if not nodes:
        raise decks.BenchError("nothing to save")
    return "save " + " ".join(f"v({node})" for node in nodes)


def line_codes(env):
    """Each end's line code (decks.delay_code at the end's clock, one deck after the other) and the
    CPU seconds of both."""
    found = [decks.delay_code(env, clock) for _, _, clock in ENDS]
    return found, sum(code[3] for code in found)


def span_errors(probes, stop):
    """Span t0 to t8 less the prescaler period, for each end, from the divider run's probes (the
    last two columns), read over the last half of each end."""
    t0 = measure.crossings(probes["time"], probes[f"p{len(PROBES) - 2}"], 0.0)
    t8 = measure.crossings(probes["time"], probes[f"p{len(PROBES) - 1}"], 0.0)
    found, release = [], START
    for _, ndiv, clock in ENDS:
        _, end = schedule(ndiv, clock, release)
        mine = t8[(t8 > (release + end) / 2) & (t8 < end)]
        if mine.size < 2 or t0.size < 2:
            raise decks.BenchError(f"the line carries no edges at {clock / 1e9:.3f} GHz in the divider run")
        nearest = t0[np.clip(np.searchsorted(t0, mine), 1, t0.size - 1) - 1]
        later = t0[np.clip(np.searchsorted(t0, mine), 0, t0.size - 1)]
        offset = np.where(np.abs(mine - later) < np.abs(mine - nearest), mine - later, mine - nearest)
        found.append(float(np.median(offset)))
        release = end + SWITCH
    return found


def deck_lines(env, codes):
    """The divider run: the ends one after the other, each from a release. (lines, stop)"""
    rst_times, rst_bits, code_times = [0.0], [1], [0.0]
    npi_times, npi_values, segments = [0.0], [], []
    release = START
    for number, (_, ndiv, clock) in enumerate(ENDS):
        levels, stop = schedule(ndiv, clock, release)
        if number:
            rst_times.append(release - SWITCH)
            rst_bits.append(1)
            code_times.append(release - SWITCH)
            npi_times.append(release - SWITCH)
        segments.append((release - SWITCH if number else 0.0, clock))
        rst_times.append(release)
        rst_bits.append(0)
        npi_values += [npi for _, npi in levels]
        npi_times += [time for time, _ in levels[1:]]
        release = stop + SWITCH
    stop = release - SWITCH
    inputs = {"pd": 0, "rst": decks.pwl(rst_times, rst_bits), "hold": decks.pwl(rst_times, rst_bits)}
    sources = {f"n{bit}": (code_times, [(ndiv >> bit) & 1 for _, ndiv, _ in ENDS]) for bit in range(decks.WIDTHS["n"])}
    for index, name in ((0, "dlc"), (1, "dlf")):
        for bit in range(decks.WIDTHS[name]):
            sources[f"{name}{bit}"] = (code_times, [(code[index] >> bit) & 1 for code in codes])
    for bit in range(3):
        sources[f"npi{bit}"] = (npi_times, [(value >> bit) & 1 for value in npi_values])
    chain = [line for line in decks.divider_chain() if not line.startswith("xfcount")]
    if len(chain) != len(decks.divider_chain()) - 1:
        raise decks.BenchError("the divider chain has no frequency counter to replace")
    title = "divider chain, " + "; ".join(f"{clock / 1e9:.3f} GHz, Ndiv {ndiv}, line {code[0]}/{code[1]}"
                                          for (_, ndiv, clock), code in zip(ENDS, codes))
    return decks.preamble(env, title) + decks.drivers(inputs) + code_sources(sources) + [
        *clock_sources(segments, decks.RAMP),
        *decks.bias_block(("ibdco", "ibbuf", "ibpd")),
        *chain,
        "* the frequency counter, disabled in this bench, as the load of its clock pin: a nand2_1",
        "* input (about 2 fF) and its 3 fF of wire",
        "xcwfc mck 0 cparasitic c=5f",
    ], stop


def coverage(report, ends=ENDS, walks=WALKS):
    """Each end's checked cycles by the Npi they walk, from divider_post's report, against the
    schedule's (cycle 1 walks 0, then each Npi in walks): a case missing, short or extra fails, so a
    run cut short can't pass on fewer edges."""
    wanted = {npi: walks.count(npi) for npi in sorted(set(walks))}
    for _, ndiv, clock in ends:
        found = {}
        for row_ndiv, npi, frequency, cycles, _, _ in report:
            if row_ndiv == ndiv and abs(frequency / clock - 1) < 0.01:
                found[npi] = found.get(npi, 0) + cycles
        if dict(sorted(found.items())) != wanted:
            raise decks.BenchError(f"at {clock / 1e9:.3f} GHz, Ndiv {ndiv} the run checked cycles by Npi {found}, "
                                   f"where the schedule walks {wanted}")


def main():
    env = decks.environment()
    decks.kit_cells(env, ["sg13g2_inv_1", "sg13g2_buf_1"])
    found, cpu = line_codes(env)
    for (_, ndiv, clock), code in zip(ENDS, found):
        print(f"# {clock / 1e9:.3f} GHz, Ndiv {ndiv}: line code {code[0]}/{code[1]}, {code.error * 1e12:+.2f} ps from a "
              f"prescaler period, {code[2] * 1e12:.3f} ps a fine LSB (decks.delay_code)")
    codes = [(int(code[0]), int(code[1])) for code in found]
    lines, stop = deck_lines(env, codes)
    names = ["v(ckp)-v(ckn)", "v(div)"] + [f"v({name})" for name in divider_post.NAMES[2:]]
    _, seconds = decks.run(env, "divider_ends", lines, [saved(names + PROBES), decks.tran(stop),
                                                         f"wrdata divider_ends.txt {' '.join(names)}",
                                                         f"wrdata walk_probes.txt {' '.join(PROBES)}"])
    print(f"# CPU minutes: line codes {cpu / 60:.1f}, divider run {seconds / 60:.1f} ({stop * 1e9:.1f} ns)")
    cpu += seconds
    probes = measure.read_wrdata(env["folder"] / "walk_probes.txt", [f"p{k}" for k in range(len(PROBES))])
    for (_, _, clock), error in zip(ENDS, span_errors(probes, stop)):
        print(f"# {clock / 1e9:.3f} GHz: the line's span in the divider run is {error * 1e12:+.1f} ps off a prescaler period "
              f"(a uniform error e moves the edge at tap p by p e / 8)")
    coverage(divider_post.main(str(env["folder"])))
    print(f"cpu_min = {cpu / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (decks.BenchError, measure.MeasureError) as error:
        sys.exit(f"divider bench: {error}")
