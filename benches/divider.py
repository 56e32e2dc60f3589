#!/usr/bin/env python3
"""Divider bench: prescaler, delay line, detector, phase mux, CML-to-CMOS, counter and accumulator.

Signoff runs it at each corner, in three ngspice runs.

The line's span moves for several ns after a code step (at slow, 2.975 GHz, 656 to 846 ps and
still rising 7 ns after a step of 512 fine LSB; after a coarse step it swings by hundreds of ps
first), so its code is found as the servo would leave it, in two runs of a few long windows, each
read t0 to t8 stage by stage over two prescaler periods. The scan reads each coarse range at fine
512 with the clock at the bottom of the range, which every range carries; for each end the range
whose span there is nearest its prescaler period is taken (ranges overlap by a third, so that
range holds the period well inside its fine codes). The local run reads fine 256, 512 and 768 of
that range at each end, with the end's own clock, each read settled to 3 ps, and a quadratic
through them gives the fine code.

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
FINES = [256, 512, 768]     # the local run's fine codes
START = 32e-9       # the first release, and the local run's first read
SCAN_START = 28e-9  # the scan's first read: ranges are picked to a few per cent
LOCAL_START = 36e-9  # the local run's first read, about when the divider run's first checked edge comes
# reset held between the ends after the first end's tail: with the second end's release and its
# cycle 0, its first checked edge comes 16.7 ns after the code step (decks.LINE_SETTLE)
SWITCH = 6e-9
TAIL = 1.5e-9       # run past an end's last scheduled div edge (the chain's edges come 0.1 ns early at tt)
# waits before a code window's reads: a scan window (coarse steps, read to a few per cent), a
# local window after a fine step of 256, and the first local window of the second end, which
# follows a step of range
SCAN_SETTLE = 6e-9
SETTLE = 9e-9
SETTLE_COARSE = 12e-9
READS = 2           # prescaler periods read in a code window; a local window's reads agree to 3 ps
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


def scan_windows(clock):
    """[(coarse, fine, settle, width)] of the scan: each range at fine 512, the first from the
    supply ramp on."""
    return [(coarse, 512, SCAN_SETTLE if coarse else 0.0, (SCAN_SETTLE if coarse else 0.0) + READS * 2 / clock)
            for coarse in range(4)]


def local_windows(clock, coarse, first):
    """[(coarse, fine, settle, width)] of one end's local read in its range: the first end's first
    window is read from the supply ramp on, the second end's first follows a step of range."""
    found = []
    for index, fine in enumerate(FINES):
        settle = (0.0 if first else SETTLE_COARSE) if index == 0 else SETTLE
        found.append((coarse, fine, settle, settle + READS * 2 / clock))
    return found


def wavefront_spans(taps, low, high):
    """Span t0 to t8 of each t8 rising edge in (low, high), stage by stage back from t8.

    Each stage's delay is under a period even where the span is over one, so each tap's edge is
    the latest edge of the tap before it that precedes the later tap's.
    """
    found = []
    for end in taps[8][(taps[8] > low) & (taps[8] < high)]:
        edge = end
        for tap in taps[7::-1]:
            before = tap[tap < edge]
            if before.size == 0:
                raise decks.BenchError(f"a t8 edge at {end:g} s has no wavefront behind it")
            edge = before[-1]
        found.append(end - edge)
    return found


def window_span(taps, low, settle, width, check=True):
    """The line's span in one code window: the mean over the reads after the settle, or with check
    off the last read; nan where the line carries fewer than READS edges (too slow for the clock)
    or, with check, the reads differ by over 3 ps (not settled)."""
    found = wavefront_spans(taps, low + settle, low + width)
    if len(found) < READS:
        return float("nan")
    if not check:
        return float(found[-1])
    if max(found) - min(found) > 3e-12:
        return float("nan")
    return float(np.mean(found))


def spans_run(env, name, plans, clocks, first, check):
    """One transient from the supply ramp that reads the line at each plan's windows in turn, the
    first from time first, the clock at that plan's frequency: [[span of each window] for each
    plan], CPU seconds."""
    times, points, windows = [0.0], [], []
    segments, start = [], first
    for clock, plan in zip(clocks, plans):
        segments.append((0.0 if start == first else start, clock))
        for coarse, fine, settle, width in plan:
            if start > first:
                times.append(start)
            points.append((coarse, fine))
            windows.append((start, settle, width))
            start += width
    stop = start
    codes = {f"tsel{bit}": ([0.0], [0]) for bit in range(3)}
    for index, code in ((0, "dlc"), (1, "dlf")):
        for bit in range(decks.WIDTHS[code]):
            codes[f"{code}{bit}"] = (times, [(point[index] >> bit) & 1 for point in points])
    lines = decks.preamble(env, f"divider bench: delay-line span, {name}") + \
        decks.drivers({"pd": 0, "hold": 1}) + code_sources(codes) + clock_sources(segments, decks.RAMP) + \
        decks.bias_block(("ibdco", "ibbuf", "ibpd")) + decks.divider_chain(counter=False)
    taps = [f"v(t{k}p)-v(t{k}n)" for k in range(9)]
    _, seconds = decks.run(env, name, lines, [saved(taps), decks.tran(stop), f"wrdata {name}.txt {' '.join(taps)}"])
    columns = measure.read_wrdata(env["folder"] / f"{name}.txt", [f"t{k}" for k in range(9)])
    if columns["time"][-1] < stop * 0.999:
        raise decks.BenchError(f"{name} ended at {columns['time'][-1]:g} s of {stop:g} s")
    edges = [measure.crossings(columns["time"], columns[f"t{k}"], 0.0) for k in range(9)]
    spans = [window_span(edges, low, settle, width, check) for low, settle, width in windows]
    found, index = [], 0
    for plan in plans:
        found.append(spans[index:index + len(plan)])
        index += len(plan)
    return found, seconds


def scan_range(spans, period):
    """The range whose span at fine 512 lies nearest the period; none read fails."""
    spans = np.asarray(spans, float)
    if not np.any(np.isfinite(spans)):
        raise decks.BenchError(f"no range carries the clock at fine 512: {np.round(spans * 1e12, 1).tolist()} ps")
    return int(np.nanargmin(np.abs(spans - period)))


def local_fine(spans, period, fines=FINES, margin=64):
    """Fine code whose span is the period: the quadratic through the local reads, on its rising
    branch, between margin and 1023 - margin; a read missing, or no such code, fails."""
    spans, codes = np.asarray(spans, float), np.asarray(fines, float)
    if spans.size != codes.size or not np.all(np.isfinite(spans)) or np.any(np.diff(spans) <= 0):
        raise decks.BenchError(f"the local spans are not read or do not rise with the fine code: "
                               f"{np.round(spans * 1e12, 1).tolist()} ps")
    a, b, c = np.polyfit(codes, spans, 2)
    roots = np.roots([a, b, c - period])
    roots = np.real(roots[np.abs(np.imag(roots)) < 1e-9])
    roots = roots[(roots >= margin) & (roots <= 1023 - margin) & (2 * a * roots + b > 0)]
    if roots.size != 1:
        raise decks.BenchError(f"no fine code {margin} LSB inside the rails gives {period * 1e12:.1f} ps: "
                               f"{np.round(spans * 1e12, 1).tolist()} ps at {list(fines)}")
    return int(round(roots[0]))


def line_codes(env):
    """Each end's line code (coarse, fine), the scan's spans, the local spans, and the CPU seconds
    of both runs. The scan runs at the slowest end's clock, which every range carries."""
    slowest = min(clock for _, _, clock in ENDS)
    (scan,), seconds = spans_run(env, "line_scan", [scan_windows(slowest)], [slowest], SCAN_START, check=False)
    ranges = [scan_range(scan, 2 / clock) for _, _, clock in ENDS]
    plans = [local_windows(clock, coarse, number == 0)
             for number, ((_, _, clock), coarse) in enumerate(zip(ENDS, ranges))]
    found, more = spans_run(env, "line_local", plans, [clock for _, _, clock in ENDS], LOCAL_START, check=True)
    codes = [(coarse, local_fine(spans, 2 / clock)) for coarse, spans, (_, _, clock) in zip(ranges, found, ENDS)]
    return codes, scan, found, seconds + more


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
    codes, scan, found, cpu = line_codes(env)
    print(f"# spans (ps) at fine 512 of each range, {min(clock for _, _, clock in ENDS) / 1e9:.3f} GHz clock: "
          f"{np.round(np.array(scan) * 1e12, 1).tolist()}")
    for (_, ndiv, clock), code, local in zip(ENDS, codes, found):
        print(f"# {clock / 1e9:.3f} GHz, Ndiv {ndiv}: line code {code[0]}/{code[1]}; spans (ps) at fine {FINES} of range {code[0]} "
              f"{np.round(np.array(local) * 1e12, 1).tolist()}")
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
