#!/usr/bin/env python3
"""Taps bench: tap INL through the phase mux with the delay line servoed, then the spur model on those taps.

Signoff runs it at each corner and mismatch sample, with SIGNOFF_HEADER, SIGNOFF_NETLIST and
SIGNOFF_DIR set. One transistor deck: the prescaler, line, detector, phase mux and CML-to-CMOS from
a CML clock source, the line's codes from model/servo_cosim.v (rtl/dl_servo.sv behind a search
for its start) through d_cosim, at 2.975 GHz and then 1.5 GHz. At each clock:

1. the search picks the coarse range as the product's acquisition would (the first, from the
   bench's first range up, whose fine 768 reads late and not guard), then the fine code by
   successive approximation on the transistor detector's late, 256 LSB down to 1;
2. dl_servo tracks from there, one LSB a decision, on a LOGIC_PERIOD clock;
3. all the while the mux target steps one tap every STEP_PERIODS prescaler periods through
   t0..t7 and on across the wrap, as the walk does, so the line carries the loads it tracks
   under.

Each mux output edge read after the servo has settled (its first reversal) is a tap's phase; tap
INL is its distance from the line through t0 that rises Tpre/8 a tap, so the wrap step (t7 to the
next t0) is in it. The spur model (model/spur.py) then runs on the worst sweep's tap errors.

CPU goes as simulated time (about 5.6 CPU seconds a nanosecond at tt in a probe deck of this
chain), and that goes to the line's settling after each code move: in the probe a 64 LSB step
(22 ps at range 0) moved the span 1.7 ns after the move and then settled with tau 1.1 ns. The
search waits by the size of each move (see model/servo_cosim.v), not a fixed time. The logic
clock is faster than the product's 100 MHz so the servo's decisions fit the run; dl_servo's
SETTLE of two 2 ns cycles outlasts that settling for a one-LSB move (under an LSB left after
2 ns, 0.1 LSB after 4). The span's own settling is not read from this run: the walk moves the
span with the mux position (1.6 ps peak to peak at 2.975 GHz and 3.5 ps at 1.5 GHz, tt sample
1), more than an LSB.
"""

import os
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

# First coarse range the search reads at each clock. 1.5 GHz starts at 1: range 0's longest
# span (770, 983, 625 ps at fine 959 at tt, slow, fast, dline bench) is far under 1333 ps, so
# its fine 768 never reads late there and the search would step on from it anyway.
FIRST_RANGES = (0, 1)

LOGIC_PERIOD = 2e-9                # servo_cosim's waits are set for this clock
SETTLE_CYCLES = 2                  # dl_servo SETTLE: cycles a decision waits after a code step
STEP_PERIODS = 3                   # prescaler periods a mux target is held; the last one is read:
                                   # the mux takes a new position on its first or second edge after it
START = 44e-9                      # the first search starts: the bias runs within 41 ns
# Time of each clock's part: the search (range reads of 6 ns, as many as FIRST_RANGES leaves at
# fast, and the fine search's 28 cycles), four servo decisions of 6 cycles, and one sweep of
# nine mux steps with a spare step. At tt sample 1 the servo first reversed after 2 decisions
# at 2.975 GHz and after 4 at 1.5 GHz, where three decisions left room for one sweep; at tt
# without mismatch, after 3 and 2, with nine sweeps at each clock.
SEARCH_CYCLES = (2 * 3 + 28, 3 * 3 + 28)
SERVO_CYCLES = 4 * 6

# figures of each frequency: key in segment_figures, printed as FIGURE_NAME_UNIT
FIGURES = [("inl_ps", "inl", "ps", 3), ("dnl_ps", "dnl", "ps", 3), ("wrap_ps", "wrap", "ps", 3),
           ("dither_lsb", "dither", "lsb", 0), ("span_err_ps", "span_err", "ps", 3),
           ("search_ns", "search", "ns", 1), ("settle_ns", "settle", "ns", 1)]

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


# ---------------------------------------------------------------- servo and walk

def servo_schedule(clocks, start):
    """Per clock: (edge, begin, end, clock). The search starts on the logic edge at edge, and
    the clock and the walk change to this segment at begin, just after it."""
    plan, time = [], start
    for index, clock in enumerate(clocks):
        edge = (np.ceil(time / LOGIC_PERIOD - 0.5) + 0.5) * LOGIC_PERIOD
        begin = edge + 0.2e-9
        end = begin + (SEARCH_CYCLES[index] + SERVO_CYCLES) * LOGIC_PERIOD + 10 * STEP_PERIODS * 2 / clock
        plan.append((edge, begin, end, clock))
        time = end
    return plan


def walk_schedule(start, end, clock):
    """Mux target changes from start: (change, read_from, read_to, tap) each.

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


def servo_lines(env, plan, vddl):
    """Deck of the divider path from a CML clock, the line's codes from servo_cosim through d_cosim."""
    # load: high from the start to the first search's edge, then across each later one
    load_points = ["0 1", f"{plan[0][0] + 0.4 * LOGIC_PERIOD:.6e} 1", f"{plan[0][0] + 0.4 * LOGIC_PERIOD + 50e-12:.6e} 0"]
    for edge, *_ in plan[1:]:
        load_points += [f"{edge - 0.4 * LOGIC_PERIOD:.6e} 0", f"{edge - 0.4 * LOGIC_PERIOD + 50e-12:.6e} 1",
                        f"{edge + 0.4 * LOGIC_PERIOD:.6e} 1", f"{edge + 0.4 * LOGIC_PERIOD + 50e-12:.6e} 0"]
    # first range of each search, changed half a cycle before its edge
    first = {}
    for bit in range(2):
        points = [f"0 {(FIRST_RANGES[0] >> bit) & 1}"]
        for index, (edge, *_) in enumerate(plan[1:], 1):
            before, after = (FIRST_RANGES[index - 1] >> bit) & 1, (FIRST_RANGES[index] >> bit) & 1
            points += [f"{edge - 0.5 * LOGIC_PERIOD:.6e} {before}", f"{edge - 0.5 * LOGIC_PERIOD + 50e-12:.6e} {after}"]
        first[f"pc{bit}"] = f"pwl({' '.join(points)})"
    # mux: held at t0 until the first search, and across each change of clock; walking from t0
    # through each part
    hold_times, hold_bits, select_times, select_taps = [0.0], [1], [0.0], [0]
    for index, (edge, begin, end, clock) in enumerate(plan):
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
        # logic: servo_cosim through d_cosim on its own clock; detector outputs into bridges
        f".model servo_logic d_cosim simulation=\"{LOGIC}\" delay=150p",
        f"vlck lck 0 pulse(0 1 {LOGIC_PERIOD / 2 - 25e-12:.6e} 50p 50p {LOGIC_PERIOD / 2 - 50e-12:.6e} {LOGIC_PERIOD:.6e})",
        f"vload loada 0 pwl({' '.join(load_points)})",
        *[f"v{name} {name}a 0 {source}" for name, source in first.items()],
        *[f"vpf{bit} pf{bit}a 0 0" for bit in range(10)],
        "xcwlate late 0 cparasitic c=5f", "xcwguard guard 0 cparasitic c=5f",
        "ainputs [late guard] [lated guardd] detector_level",
        f".model detector_level adc_bridge in_low={vddl / 2} in_high={vddl / 2} rise_delay=1p fall_delay=1p",
        f"acontrols [lck loada {' '.join(f'{name}a' for name in preset_order)}]"
        f" [lckd loadd {' '.join(f'{name}d' for name in preset_order)}] control_level",
        ".model control_level adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p",
        f"aservo [lckd lated guardd loadd {' '.join(f'{name}d' for name in preset_order)}]"
        f" [{' '.join(f'{name}d' for name in code_order)} trackingd errord] servo_logic",
        f"aoutputs [{' '.join(f'{name}d' for name in code_order)} trackingd errord]"
        f" [{' '.join(f'{name}b' for name in code_order)} tracking error] code_level",
        ".model code_level dac_bridge out_low=0 out_high={vddl} out_undef={vddl / 2} input_load=1f t_rise=50p t_fall=50p",
        *[f"xb{name} {name} {name}b vddl 0 sg13g2_buf_1" for name in code_order],
        *[f"xcw{name} {name} 0 cparasitic c=5f" for name in code_order],
    ]
    return lines, code_order


def servo_run(env, clocks):
    plan = servo_schedule(clocks, START)
    vddl = float(os.environ["SIGNOFF_VDDL"])
    lines, code_order = servo_lines(env, plan, vddl)
    names = ["mux", "t0", "t8", "late", "guard", "tracking", "error"] + code_order
    vectors = (["v(muxp)-v(muxn)", "v(t0p)-v(t0n)", "v(t8p)-v(t8n)", "v(late)", "v(guard)", "v(tracking)", "v(error)"]
               + [f"v({name})" for name in code_order])
    log, seconds = decks.run(env, "taps_servo", lines, [decks.tran(plan[-1][2]), f"wrdata taps_servo.txt {' '.join(vectors)}"])
    columns = measure.read_wrdata(env["folder"] / "taps_servo.txt", names)
    if columns["time"][-1] < plan[-1][2] * 0.999:
        raise decks.BenchError(f"taps_servo ended at {columns['time'][-1]:g} s of {plan[-1][2]:g} s")
    return plan, columns, seconds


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


def servo_start(columns, begin, end, vddl):
    """Time the search hands over to dl_servo: tracking's first rise in the part; error fails."""
    time = columns["time"]
    inside = (time >= begin) & (time < end)
    if np.any(columns["error"][inside] > vddl / 2):
        raise measure.MeasureError(f"the servo or its search set error from {begin:.4e} s (no range holds the period, or a rail)")
    rises = measure.crossings(time[inside], columns["tracking"][inside], vddl / 2)
    if rises.size == 0:
        raise measure.MeasureError(f"the search from {begin:.4e} s did not hand over to the servo by {end:.4e} s")
    return float(rises[0])


def segment_figures(columns, segment, vddl):
    """Figures of one frequency from the servo run: INL, DNL, dither, span error, search and settling."""
    edge, begin, end, clock = segment
    start = servo_start(columns, begin, end, vddl)
    # codes read three quarters of a cycle after each logic edge from the servo's start
    first = np.ceil((start - LOGIC_PERIOD / 2) / LOGIC_PERIOD) + 0.5
    cycles = np.arange(first * LOGIC_PERIOD, end, LOGIC_PERIOD) + 0.75 * LOGIC_PERIOD
    cycles = cycles[cycles < end]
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
    return {
        "inl_ps": float(np.max(np.abs(rows))) * 1e12,
        "dnl_ps": float(np.max(np.abs(dnl(worst)))) * 1e12,
        "wrap_ps": float(dnl(worst)[-1]) * 1e12,
        "dither_lsb": int(np.max(fine[index:]) - np.min(fine[index:])),
        "span_err_ps": float(np.mean(errors)) * 1e12,
        "search_ns": (start - begin) * 1e9,
        "settle_ns": (settled - start) * 1e9,
        "sweeps": rows.shape[0],
        "inl": worst,
        "codes": sorted(set(zip(coarse[index:].tolist(), fine[index:].tolist()))),
    }


def main():
    env = decks.environment()
    if not LOGIC.exists():
        raise decks.BenchError(f"{LOGIC} is missing: make taps-model builds it")
    vddl = float(os.environ["SIGNOFF_VDDL"])
    decks.kit_cells(env, ["sg13g2_inv_1", "sg13g2_buf_1"])
    plan, columns, cpu = servo_run(env, CLOCKS)
    settings = []
    for segment, name in zip(plan, NAMES):
        found = segment_figures(columns, segment, vddl)
        print(f"# {name}: servo from {found['search_ns']:.1f} ns into the part, settled codes {found['codes']};"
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
