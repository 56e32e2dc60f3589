#!/usr/bin/env python3
"""Taps bench: tap INL through the phase mux after the delay-line servo, then the spur model on those taps.

Signoff runs it at each corner and mismatch sample, with SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR set. Two transistor decks, each taking 2.975 GHz and then 1.5 GHz in one run:

1. spans of the line at each coarse range and three fine codes, with the prescaler at the rate each
   serves: the coarse range and a first fine code for a span of one prescaler period;
2. the prescaler, line, detector, phase mux and CML-to-CMOS from a CML clock source, the line's codes
   from dl_servo (RTL through d_cosim). At each frequency the servo first holds its preset while the
   control lines search the fine preset by successive approximation on late around the first code
   (the sequencer's wake re-servo, which the RTL does not have yet); then dl_servo tracks on late
   and guard. Through both, the mux target steps one tap every STEP_PERIODS prescaler periods
   through t0..t7 and on across the wrap, as the walk does, so the line carries the loads it
   tracks under (the mux's selection moves the span).

Each mux output edge read after the servo has settled (its first reversal) is a tap's phase; tap
INL is its distance from the line through t0 that rises Tpre/8 a tap, so the wrap step (t7 to the
next t0) is in it. The spur model (model/spur.py) then runs on the worst sweep's tap errors.

The logic runs on a LOGIC_PERIOD clock, faster than the product's 100 MHz reference, to fit the
servo's decisions into the run; each decision still waits the servo's SETTLE cycles, and the bench
prints how long the line's span took to settle after the last code step (span_settle_ns), which
must stay under the SETTLE_WAIT cycles' wait.
"""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import decks  # noqa: E402
import measure  # noqa: E402
import spur  # noqa: E402

LOGIC = decks.ROOT / "build/model/servo/servo_cosim.so"

CLOCKS = (2.975e9, 1.5e9)          # prescaler input; Ndiv 14 Npi 7, and Ndiv 7 Npi 4
NAMES = ("2g975", "1g5")
EDGE = 25e-12                      # clock source edges

# span table
TABLE_SETTLE = 6e-9               # a large code step takes the line over 4 ns to settle
TABLE_PERIODS = 2.5

# servo run, in logic cycles
LOGIC_PERIOD = 8e-9
SAR_STEPS = (32, 16, 8, 4, 2, 1)   # successive approximation on late around the table's code
SAR_CYCLES = 2                     # logic cycles a step: the preset loads on the first edge
SAR_READ = 4e-9                    # late averaged over the end of each step
LOAD_CYCLES = 2                    # the last preset loaded before the servo starts
SERVO_CYCLES = (18, 20)            # tracking, at each clock: two decisions and a sweep
SETTLE_WAIT = 2                    # dl_servo SETTLE: cycles a decision waits after a code step
STEP_PERIODS = 3                   # prescaler periods a mux target is held; the last one is read

# figures of each frequency: key in segment_figures, printed as FIGURE_NAME_UNIT
FIGURES = [("inl_ps", "inl", "ps", 3), ("dnl_ps", "dnl", "ps", 3), ("wrap_ps", "wrap", "ps", 3),
           ("lsb_ps", "lsb", "ps", 3), ("dither_lsb", "dither", "lsb", 0), ("span_err_ps", "span_err", "ps", 3),
           ("settle_ns", "settle", "ns", 1), ("span_settle_ns", "span_settle", "ns", 2)]

# spur settings: Ndiv 14 every Npi on the 2.975 GHz taps, Ndiv 7 Npi 4..7 on the 1.5 GHz taps
SPUR_SETTINGS = [(0, 14, npi) for npi in range(1, 8)] + [(1, 7, npi) for npi in range(4, 8)]


# ---------------------------------------------------------------- clock and schedule

def clock_points(segments, ramp, plus=True):
    """PWL points of one side of the CML clock, a swing under vcc, at each segment's frequency.

    segments: [(begin, end, frequency)], back to back from the first begin; the first runs from ramp.
    """
    low, high = ("-0.3", "0") if plus else ("0", "-0.3")
    points, state = ["0 0", f"{ramp:.6e} {low}"], False
    edge = ramp
    for begin, end, frequency in segments:
        half = 0.5 / frequency
        edge = max(edge, begin) + half
        while edge <= end:
            before, after = (high, low) if state else (low, high)
            points += [f"{edge - EDGE / 2:.6e} {before}", f"{edge + EDGE / 2:.6e} {after}"]
            state = not state
            edge += half
        edge -= half
    return points


def clock_lines(segments):
    plus = clock_points(segments, decks.RAMP)
    minus = clock_points(segments, decks.RAMP, plus=False)
    return decks.cml_clock(f"pwl({' '.join(plus)})", f"pwl({' '.join(minus)})")


# ---------------------------------------------------------------- span table and presets

def table_schedule(clocks, start):
    """Windows (begin, end, clock, coarse, fine) of the span table, every code at each clock in turn."""
    windows, time = [], start
    for clock in clocks:
        width = TABLE_SETTLE + TABLE_PERIODS * 2 / clock
        for coarse in range(4):
            for fine in decks.DELAY_FINES:
                windows.append((time, time + width, clock, coarse, fine))
                time += width
    return windows


def span_table(env, clocks):
    """Span t0 to t8 at each coarse range and fine code in DELAY_FINES, at each clock: {clock: 4 x n}."""
    windows = table_schedule(clocks, decks.STARTED)
    times = [0.0] + [window[0] for window in windows[1:]]
    inputs = {"pd": 0, "hold": 1, "tsel0": 0, "tsel1": 0, "tsel2": 0}
    for bit in range(decks.WIDTHS["dlc"]):
        inputs[f"dlc{bit}"] = decks.pwl(times, [(window[3] >> bit) & 1 for window in windows])
    for bit in range(decks.WIDTHS["dlf"]):
        inputs[f"dlf{bit}"] = decks.pwl(times, [(window[4] >> bit) & 1 for window in windows])
    segments, first = [], decks.RAMP
    for clock in clocks:
        mine = [window for window in windows if window[2] == clock]
        segments.append((first, mine[-1][1], clock))
        first = mine[-1][1]
    lines = decks.preamble(env, "delay-line spans at both frequencies") + decks.drivers(inputs) + clock_lines(
        segments) + decks.bias_block(("ibdco", "ibbuf", "ibpd")) + decks.divider_chain(counter=False) + [
        "xcwmck mck 0 cparasitic c=20f"]
    taps = " ".join(f"v(t{k}p)-v(t{k}n)" for k in range(9))
    log, seconds = decks.run(env, "taps_table", lines, [f"tran 5p {windows[-1][1]:.6e} 0 5p",
                                                        f"wrdata taps_table.txt {taps}"])
    columns = measure.read_wrdata(env["folder"] / "taps_table.txt", [f"t{k}" for k in range(9)])
    edges = [measure.crossings(columns["time"], columns[f"t{k}"], 0.0) for k in range(9)]
    found = decks.chain_spans(edges, [(w[0], w[1]) for w in windows], TABLE_SETTLE)
    tables = {}
    for clock in clocks:
        rows = [span for span, window in zip(found, windows) if window[2] == clock]
        tables[clock] = np.array(rows).reshape(4, len(decks.DELAY_FINES))
    return tables, seconds


def preset(table, clock):
    """Coarse and fine preset for a span of one prescaler period, the fine LSB there (s), and whether a range holds it.

    Where no coarse range holds the period, the code with the nearest span stands in, as the
    servo would leave it at a rail, and the INL shows what that costs.
    """
    period = 2 / clock
    try:
        coarse, _ = decks.delay_range(table, decks.DELAY_FINES, period)
        fine, lsb = decks.fine_for(period, decks.DELAY_FINES, table[coarse])
        return coarse, fine, lsb, True
    except decks.BenchError:
        table = np.asarray(table, float)
        error = np.abs(np.nan_to_num(table, nan=np.inf) - period)
        coarse, index = np.unravel_index(int(np.argmin(error)), error.shape)
        if not np.isfinite(error[coarse, index]):
            raise
        row = table[coarse]
        lsb = np.nanmean(np.diff(row) / np.diff(decks.DELAY_FINES))
        return int(coarse), int(decks.DELAY_FINES[index]), float(lsb), False


# ---------------------------------------------------------------- servo and walk

def servo_schedule(clocks, start):
    """Per clock: (begin, release, end, clock): preset and search from begin, servo from release to end.

    begin sits just after a logic clock edge, so each search step's preset loads on the next one.
    """
    plan, time = [], start
    for clock, cycles in zip(clocks, SERVO_CYCLES):
        begin = (np.floor(time / LOGIC_PERIOD - 0.5) + 0.5) * LOGIC_PERIOD + LOGIC_PERIOD + 0.2e-9
        release = begin + (len(SAR_STEPS) * SAR_CYCLES + LOAD_CYCLES) * LOGIC_PERIOD
        end = release + cycles * LOGIC_PERIOD
        plan.append((begin, release, end, clock))
        time = end
    return plan


def search_control(plan, estimates, vddl):
    """Control lines: at each clock, successive approximation of the fine preset on late.

    The servo holds its codes at the preset while load is high, so the line follows each step's
    preset one logic edge later. Each step reads late, averaged over the last SAR_READ of the step
    while the mux walks: late means the span is over a period, and the code steps down. The
    sequencer's wake re-servo does the same around a held code.
    """
    lines = [f"stop when time = {plan[0][0]:.6e}", f"tran 5p {plan[-1][2]:.6e} 0 5p"]
    for index, ((begin, release, _, _), (coarse, fine)) in enumerate(zip(plan, estimates)):
        if index:
            lines += [f"stop when time = {begin:.6e}", "resume"]
        lines += [f"alter vpc{bit} dc = {(coarse >> bit) & 1}" for bit in range(2)]
        lines += [f"let code = {fine}"]
        lines += set_fine()
        for step_index, step in enumerate(SAR_STEPS):
            read = begin + (step_index + 1) * SAR_CYCLES * LOGIC_PERIOD - 0.3e-9
            lines += [f"stop when time = {read:.6e}", "resume",
                      f"meas tran late_now avg v(late) from={read - SAR_READ:.6e} to={read:.6e}",
                      f"if late_now gt {vddl / 2:g}", f"let code = code - {step}", "else", f"let code = code + {step}", "end",
                      "if code lt 0", "let code = 0", "end",
                      "if code gt 1023", "let code = 1023", "end"]
            lines += set_fine()
        lines += [f"echo search_{index} = $&code"]
    lines += ["resume"] if len(plan) else []
    return lines


def set_fine():
    """Control lines that set the fine preset sources to the vector code."""
    lines = []
    for bit in range(10):
        lines += [f"let bit = floor(code / {2 ** bit}) - 2 * floor(code / {2 ** (bit + 1)})", f"alter vpf{bit} dc = $&bit"]
    return lines


def walk_schedule(start, end, clock):
    """Mux target changes from the mux hold's release: (change, read_from, read_to, tap) each.

    The target steps one tap every STEP_PERIODS prescaler periods, on across t7 to t0; the last
    period of each is read.
    """
    period = 2 / clock
    steps, change, tap = [], start, 0
    while change + STEP_PERIODS * period <= end:
        steps.append((change, change + (STEP_PERIODS - 1) * period, change + STEP_PERIODS * period, tap))
        change += STEP_PERIODS * period
        tap = (tap + 1) % 8
    return steps


def servo_lines(env, plan, codes):
    """Deck of the divider path from a CML clock, the line's codes from dl_servo through d_cosim."""
    # load while the preset is searched, per segment; presets start at the first clock's code and
    # the control lines set them from there
    load_points = ["0 0"]
    for begin, release, *_ in plan:
        load_points += [f"{begin - 0.1e-9:.6e} 0", f"{begin - 0.05e-9:.6e} 1", f"{release:.6e} 1", f"{release + 50e-12:.6e} 0"]
    preset_bits = {f"pc{bit}": f"dc {(codes[0][0] >> bit) & 1}" for bit in range(2)}
    preset_bits |= {f"pf{bit}": f"dc {(codes[0][1] >> bit) & 1}" for bit in range(10)}
    # mux: set to t0 before each frequency, then walking through the search and the servo, so the
    # line carries the same loads in both
    hold_times, hold_bits, select_times, select_taps = [0.0], [1], [0.0], [0]
    for index, (begin, release, end, clock) in enumerate(plan):
        if index:
            hold_times.append(plan[index - 1][2])
            hold_bits.append(1)
            select_times.append(plan[index - 1][2])
            select_taps.append(0)
        hold_times.append(begin)
        hold_bits.append(0)
        for change, _, _, tap in walk_schedule(begin, end, clock)[1:]:
            select_times.append(change)
            select_taps.append(tap)
    inputs = {"pd": 0, "hold": decks.pwl(hold_times, hold_bits)}
    for bit in range(3):
        inputs[f"tsel{bit}"] = decks.pwl(select_times, [(tap >> bit) & 1 for tap in select_taps])
    segments = [(decks.RAMP if k == 0 else plan[k - 1][2], end, clock) for k, (_, _, end, clock) in enumerate(plan)]
    preset_order = ["pc1", "pc0"] + [f"pf{bit}" for bit in range(9, -1, -1)]
    code_order = ["dlc1", "dlc0"] + [f"dlf{bit}" for bit in range(9, -1, -1)]
    lines = decks.preamble(env, "delay-line servo and tap walk at both frequencies") + decks.drivers(inputs) + [
        *clock_lines(segments),
        *decks.bias_block(("ibdco", "ibbuf", "ibpd")),
        *decks.divider_chain(counter=False),
        "xcwmck mck 0 cparasitic c=20f",
        # logic: dl_servo through d_cosim on its own clock; detector outputs into bridges
        f".model servo_logic d_cosim simulation=\"{LOGIC}\" delay=150p",
        f"vlck lck 0 pulse(0 1 {LOGIC_PERIOD / 2:.6e} 50p 50p {LOGIC_PERIOD / 2 - 50e-12:.6e} {LOGIC_PERIOD:.6e})",
        f"vload loada 0 pwl({' '.join(load_points)})",
        *[f"v{name} {name}a 0 {source}" for name, source in preset_bits.items()],
        "xcwlate late 0 cparasitic c=5f", "xcwguard guard 0 cparasitic c=5f",
        "ainputs [late guard] [lated guardd] detector_level",
        ".model detector_level adc_bridge in_low={vddl / 2} in_high={vddl / 2} rise_delay=1p fall_delay=1p",
        f"acontrols [lck loada {' '.join(f'{name}a' for name in preset_order)}]"
        f" [lckd loadd {' '.join(f'{name}d' for name in preset_order)}] control_level",
        ".model control_level adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p",
        f"aservo [lckd lated guardd loadd {' '.join(f'{name}d' for name in preset_order)}]"
        f" [{' '.join(f'{name}d' for name in code_order)} trackingd errord] servo_logic",
        f"aoutputs [{' '.join(f'{name}d' for name in code_order)}] [{' '.join(f'{name}b' for name in code_order)}]"
        " code_level",
        ".model code_level dac_bridge out_low=0 out_high={vddl} out_undef={vddl / 2} input_load=1f t_rise=50p t_fall=50p",
        *[f"xb{name} {name} {name}b vddl 0 sg13g2_buf_1" for name in code_order],
        *[f"xcw{name} {name} 0 cparasitic c=5f" for name in code_order],
    ]
    return lines, code_order


def servo_run(env, clocks, codes):
    plan = servo_schedule(clocks, decks.STARTED)
    lines, code_order = servo_lines(env, plan, codes)
    names = ["mux", "t0", "t8", "late", "guard"] + code_order
    vectors = ["v(muxp)-v(muxn)", "v(t0p)-v(t0n)", "v(t8p)-v(t8n)", "v(late)", "v(guard)"] + [f"v({name})" for name in code_order]
    vddl = float(os.environ["SIGNOFF_VDDL"])
    log, seconds = decks.run(env, "taps_servo", lines, search_control(plan, codes, vddl) + [
        f"wrdata taps_servo.txt {' '.join(vectors)}"])
    searched = [re.search(rf"(?m)^search_{index} = ([0-9.]+)", log) for index in range(len(plan))]
    if not all(searched):
        raise decks.BenchError("the preset search printed no code")
    columns = measure.read_wrdata(env["folder"] / "taps_servo.txt", names)
    return plan, columns, [int(float(match.group(1))) for match in searched], seconds


# ---------------------------------------------------------------- measurement

def codes_at(columns, times, vddl):
    """(coarse, fine) on the code nodes at each time."""
    coarse = np.zeros(len(times), int)
    fine = np.zeros(len(times), int)
    for bit in range(2):
        coarse += (np.interp(times, columns["time"], columns[f"dlc{bit}"]) > vddl / 2).astype(int) << bit
    for bit in range(10):
        fine += (np.interp(times, columns["time"], columns[f"dlf{bit}"]) > vddl / 2).astype(int) << bit
    return coarse, fine


def settle_index(coarse, fine):
    """Index of the first code step against the one before it: the servo dithers from there.

    A coarse change (guard restarting acquisition) or no reversal at all fails.
    """
    coarse, fine = np.asarray(coarse), np.asarray(fine)
    if coarse.size < 2:
        raise measure.MeasureError("too few servo cycles")
    if np.any(coarse != coarse[0]):
        raise measure.MeasureError(f"the servo left coarse range {coarse[0]}: codes {list(zip(coarse, fine))}")
    last = 0
    for index in range(1, fine.size):
        step = int(np.sign(fine[index] - fine[index - 1]))
        if step == 0:
            continue
        if last and step != last:
            return index
        last = step
    raise measure.MeasureError(f"the servo did not settle: fine codes {fine.tolist()}")


def tap_phases(edges, steps, origin, clock):
    """Phase of the mux output in each step's read period, less the ideal k Tpre/8, in [0, Tpre).

    Each read period must hold exactly one rising edge.
    """
    period = 2 / clock
    edges = np.asarray(edges, float)
    found = []
    for _, low, high, tap in steps:
        inside = edges[(edges >= low) & (edges < high)]
        if inside.size != 1:
            raise measure.MeasureError(f"{inside.size} mux edges from {low:.4e} s to {high:.4e} s, tap {tap}: need one")
        found.append((tap, float(np.mod(inside[0] - origin - tap * period / 8, period))))
    return found


def wrap(value, period):
    """value into [-period/2, period/2)."""
    return (np.asarray(value, float) + period / 2) % period - period / 2


def sweep_inl(phases, clock):
    """Tap INL of each run of 8 steps that visits every tap: each tap's phase less t0's, in s, t0..t7.

    phases is [(tap, phase)] in walk order. A tap further than a sixteenth of Tpre from its place
    means the mux sat on another tap, and fails.
    """
    period = 2 / clock
    rows = []
    for start in range(len(phases) - 7):
        window = phases[start:start + 8]
        if sorted(tap for tap, _ in window) != list(range(8)):
            continue
        values = np.array([phase for _, phase in sorted(window)])
        inl = wrap(values - values[0], period)
        if np.max(np.abs(inl)) >= period / 16:
            raise measure.MeasureError(f"taps {np.round(inl * 1e12, 1).tolist()} ps off their places: the mux is on the wrong tap")
        rows.append(inl)
    if not rows:
        raise measure.MeasureError("no run of steps through all eight taps to read")
    return np.array(rows)


def worst_row(rows):
    """The sweep whose largest |INL| is largest."""
    rows = np.asarray(rows, float)
    if rows.ndim != 2 or rows.shape[0] == 0 or rows.shape[1] != 8 or not np.all(np.isfinite(rows)):
        raise measure.MeasureError(f"need sweeps of 8 finite tap errors, got shape {rows.shape}")
    return rows[int(np.argmax(np.max(np.abs(rows), axis=1)))]


def dnl(inl):
    """Steps between neighbouring taps less Tpre/8, the wrap step t7 to t0 last (s)."""
    inl = np.asarray(inl, float)
    if inl.shape != (8,):
        raise measure.MeasureError("need the INL of 8 taps")
    return np.diff(np.append(inl, inl[0]))


def span_errors(t0, t8, low, high, clock):
    """t0-to-t8 span less Tpre for the t8 edges in [low, high), each paired with the nearest t0 edge a period before."""
    period = 2 / clock
    t0, t8 = np.asarray(t0, float), np.asarray(t8, float)
    ends = t8[(t8 >= low) & (t8 < high)]
    if ends.size == 0 or t0.size == 0:
        raise measure.MeasureError("no t8 edges to read the span from")
    starts = ends - period
    index = np.clip(np.searchsorted(t0, starts), 1, t0.size - 1)
    nearest = np.where(np.abs(t0[index - 1] - starts) <= np.abs(t0[index] - starts), t0[index - 1], t0[index])
    return (ends - nearest) - period


def settle_time(errors, times, tolerance=0.3e-12):
    """Time of the last span error further than tolerance from the final one (the last value)."""
    errors, times = np.asarray(errors, float), np.asarray(times, float)
    far = np.nonzero(np.abs(errors - errors[-1]) > tolerance)[0]
    return times[0] if far.size == 0 else times[far[-1] + 1] if far[-1] + 1 < times.size else times[-1]


def segment_figures(columns, segment, lsb, vddl):
    """Figures of one frequency from the servo run: INL, DNL, dither, span error, settling."""
    begin, release, end, clock = segment
    period = 2 / clock
    cycles = np.arange(release, end, LOGIC_PERIOD) + 0.75 * LOGIC_PERIOD
    coarse, fine = codes_at(columns, cycles, vddl)
    index = settle_index(coarse, fine)
    settled = cycles[index] - 0.75 * LOGIC_PERIOD
    mux = measure.crossings(columns["time"], columns["mux"], 0.0)
    steps = [step for step in walk_schedule(begin, end, clock) if step[1] >= settled]
    rows = sweep_inl(tap_phases(mux, steps, begin, clock), clock)
    worst = worst_row(rows)
    t0 = measure.crossings(columns["time"], columns["t0"], 0.0)
    t8 = measure.crossings(columns["time"], columns["t8"], 0.0)
    errors = span_errors(t0, t8, settled, end, clock)
    # the line's settling after each code step: last step before the end
    moves = np.nonzero(np.diff(fine))[0]
    moves = moves[cycles[moves + 1] < end - 4 * LOGIC_PERIOD]
    settle_ns = float("nan")
    if moves.size:
        step_time = cycles[moves[-1] + 1] - 0.75 * LOGIC_PERIOD
        after = span_errors(t0, t8, step_time, end, clock)
        ends = t8[(t8 >= step_time) & (t8 < end)]
        settle_ns = (settle_time(after, ends) - step_time) * 1e9
    return {
        "inl_ps": float(np.max(np.abs(rows))) * 1e12,
        "dnl_ps": float(np.max(np.abs(dnl(worst)))) * 1e12,
        "wrap_ps": float(dnl(worst)[-1]) * 1e12,
        "lsb_ps": lsb * 1e12,
        "dither_lsb": int(np.max(fine[index:]) - np.min(fine[index:])),
        "span_err_ps": float(np.mean(errors)) * 1e12,
        "settle_ns": (settled - release) * 1e9,
        "span_settle_ns": settle_ns,
        "sweeps": rows.shape[0],
        "inl": worst,
        "code": (int(coarse[-1]), int(fine[-1])),
    }


def main():
    env = decks.environment()
    if not LOGIC.exists():
        raise decks.BenchError(f"{LOGIC} is missing: make taps-model builds it")
    vddl = float(os.environ["SIGNOFF_VDDL"])
    decks.kit_cells(env, ["sg13g2_inv_1", "sg13g2_buf_1"])
    tables, cpu = span_table(env, CLOCKS)
    codes, lsbs = [], []
    for clock, name in zip(CLOCKS, NAMES):
        coarse, fine, lsb, exact = preset(tables[clock], clock)
        codes.append((coarse, fine))
        lsbs.append(lsb)
        print(f"# {name}: spans (ps) {np.round(tables[clock] * 1e12, 1).tolist()}; preset {coarse}, {fine}"
              + ("" if exact else f"; no range holds {2e12 / clock:.1f} ps, the nearest span's code stands in"))
    plan, columns, searched, seconds = servo_run(env, CLOCKS, codes)
    cpu += seconds
    settings = []
    for segment, name, lsb, code, found_code in zip(plan, NAMES, lsbs, codes, searched):
        found = segment_figures(columns, segment, lsb, vddl)
        print(f"# {name}: search from {code[1]} to {found_code}; servo ends at {found['code']};"
              f" {found['sweeps']} sweeps after settling; worst tap INL (ps) {np.round(found['inl'] * 1e12, 2).tolist()}")
        for key, figure, unit, digits in FIGURES:
            if np.isfinite(found[key]):
                print(f"{figure}_{name}_{unit} = {found[key]:.{digits}f}")
        settings.append(found["inl"])
    sigma = spur.sigma_for_bandwidth()
    print(f"spur_sigma_ps = {sigma * 1e12:.3f}")
    print(f"spur_bandwidth_mhz = {spur.bandwidth(sigma) / 1e6:.2f}")
    for index, ndiv, npi in SPUR_SETTINGS:
        fout = 2 * (ndiv + npi / 8) * decks.FREF
        print(f"# Ndiv {ndiv} Npi {npi}: unfiltered {spur.unfiltered(settings[index], npi, fout):.1f} dBc")
    level, ndiv, npi, offset = spur.worst([(ndiv, npi, settings[index]) for index, ndiv, npi in SPUR_SETTINGS], sigma)
    print(f"# worst spur at Ndiv {ndiv} Npi {npi}, {offset / 1e6:g} MHz")
    print(f"spur_dbc = {level:.2f}")
    print(f"cpu_min = {cpu / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (decks.BenchError, measure.MeasureError, spur.SpurError) as error:
        sys.exit(f"taps bench: {error}")
