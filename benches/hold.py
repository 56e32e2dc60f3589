#!/usr/bin/env python3
"""Hold bench: the specification's two-run form of the closed loop at this corner.

The loop model is fitted to the DCO and the delay line measured here on transistors and settles
from preset codes with a phase error (lock_err_ps). Ten reference cycles of the whole transistor
loop then start in lock from the model's settled codes with a reference phase step
(count_errors, sign_errors), and the model runs from the same state and step (agree_pct), refitted
from that transistor run: the DCO's frequency and the line's stages at the held codes, the delays
along the divider, and the tap that the mux passes in the first judged cycle.
"""

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "model"))
import fitted  # noqa: E402
import loop_post  # noqa: E402
import measure  # noqa: E402
from decks import (FREF, ROOT, BenchError, dco_code, delay_code, delay_table,  # noqa: E402
                   environment, kit_cells, levels, pwl, reference_pin_replica, run, tran, whole_loop)

LOGIC_SETTLE = ROOT / "build/model/pll_cosim.so"
# started in gear 1 (make hold-model), as where the codes and phase are known to be close
LOGIC_HOLD = ROOT / "build/model/hold/pll_cosim.so"

NDIV, NPI, RATIO, FOUT = fitted.NDIV, fitted.NPI, fitted.RATIO, fitted.FOUT
PERIOD = 1 / FREF

# The transistor run starts as early as the start-up allows: the DCO is within 100 ppm by
# 40.4 ns after the supply ramp at slow. div rises at the release; the accumulator works a
# divider cycle ahead through two registers, so the next two cycles carry no fraction (14
# prescaler periods). The phase is read at the end of the first whole cycle, about 29 ns after
# release, and the run ends just after the last judged read.
RELEASE = 35e-9         # counter, accumulator and mux hold released
PAUSE = 65e-9           # divider phase read here, the reference started after it
STEP = 60e-12           # first reference edges this much after the divider's, at the IP's pin
START_TOLERANCE = 50e-12  # a transistor start further than this from -STEP fails the bench
SETTLE_CYCLES = 250
HOLD_CYCLES = 10
TAIL = 0.3              # reference periods run after the last judged edge
FIT_CYCLES = 3          # the logic is in reset for the first three edges: DCO and line read there
LAST = 16               # cycles judged for lock
CODE_CYCLES = 64        # settled codes averaged over these
# The model line's stages can't be shorter than their sections, so the model line runs in a code
# frame moved to put the delay code at mid-range: its law has the span at this code.
MODEL_DLF = 512
# The model line's law takes its coarse step from the spans at mid fine alone, so the span table
# reads that column only (4 windows, not 12: about 10 CPU minutes a corner less).
TABLE_FINES = [512]

# Judging the ten cycles. The detector resolves 1 ps with an offset up to 1.45 ps over the
# corners on its bench. A fine move of one LSB against the decision is the delta-sigma's
# dither, not a wrong sign. A count within half a tap (1/8 DCO cycle) is right.
RESOLUTION = 2e-12
DITHER = 1
TOLERANCE = 0.125
# The detector's output changes after the reference's falling edge, so it is read late in the
# cycle; the fine code changes 0.27 ns after the rising edge, so it is read 2 ns on, which lets
# the run end 3 ns after the last judged edge.
READ = 0.65             # detector read this share of a reference period after its edge
READ_FINE = 0.2         # fine code read this share of a reference period after its edge


# ---------------------------------------------------------------- measurement

def levels_at(time, value, at, threshold):
    """Logic levels (True high) of a sampled waveform at the given times."""
    time, value, at = np.asarray(time, float), np.asarray(value, float), np.atleast_1d(np.asarray(at, float))
    if time.size < 2 or time.shape != value.shape:
        raise measure.MeasureError("a level needs a waveform of two samples or more")
    if np.any(at < time[0]) or np.any(at > time[-1]):
        raise measure.MeasureError(f"a level is asked for outside {time[0]:g}..{time[-1]:g} s")
    return np.interp(at, time, value) > threshold


def code_at(time, bits, at, threshold):
    """Binary code at the given times from bit waveforms listed least significant first."""
    if not bits:
        raise measure.MeasureError("a code needs one bit or more")
    code = np.zeros(np.atleast_1d(at).size, int)
    for weight, value in enumerate(bits):
        code += levels_at(time, value, at, threshold).astype(int) << weight
    return code


def cycle_counts(fast, slow):
    """Fast cycles (fractional) in each interval between successive slow edges."""
    slow = np.asarray(slow, float)
    if slow.size < 2:
        raise measure.MeasureError("need two slow edges for one interval")
    return np.diff(measure.phase_at(fast, slow))


def count_errors(fast, slow, ratio, tolerance=TOLERANCE):
    """Slow cycles whose count of fast cycles differs from ratio by more than tolerance."""
    return int(np.count_nonzero(np.abs(cycle_counts(fast, slow) - ratio) > tolerance))


def sign_errors(errors, early, moves, resolution=RESOLUTION, dither=DITHER):
    """Cycles whose detector decision or fine-code move has the wrong sign for the time error.

    errors[k] is divider minus reference at reference edge k, early[k] the detector's decision
    there, moves[k] the fine code's change that the logic made on it. A divider edge before the
    reference's asks for early and a lower code. Errors within resolution are left out.
    """
    errors, early, moves = np.asarray(errors, float), np.asarray(early, bool), np.asarray(moves, float)
    if errors.size == 0 or errors.shape != early.shape or errors.shape != moves.shape:
        raise measure.MeasureError(f"{errors.size} errors, {early.size} decisions and {moves.size} moves")
    if not np.all(np.isfinite(errors)) or not np.all(np.isfinite(moves)):
        raise measure.MeasureError("an error or a move is not finite")
    judged = np.abs(errors) > resolution
    asked = errors < 0
    wrong_decision = early != asked
    wrong_move = np.where(asked, moves > dither, moves < -dither)
    return int(np.count_nonzero(judged & (wrong_decision | wrong_move)))


def agreement_pct(model, transistor):
    """Largest difference of the model's response from the transistors', as a share of the
    largest transistor error, in percent."""
    model, transistor = np.asarray(model, float), np.asarray(transistor, float)
    if model.size == 0 or model.shape != transistor.shape:
        raise measure.MeasureError(f"{model.size} model and {transistor.size} transistor errors")
    if not np.all(np.isfinite(model)) or not np.all(np.isfinite(transistor)):
        raise measure.MeasureError("a response value is not finite")
    scale = np.max(np.abs(transistor))
    if scale <= 0:
        raise measure.MeasureError("the transistor response is zero")
    return float(100 * np.max(np.abs(model - transistor)) / scale)


def first_edges(reference, count):
    """The first count edges of the reference, which must all be there."""
    reference = np.asarray(reference, float)
    if reference.size < count:
        raise measure.MeasureError(f"{reference.size} reference edges, need {count}")
    return reference[:count]


def settled_codes(time, fine_bits, delay_bits, at):
    """Fine code (mean) and delay code (median) over the given times, from event tables listed
    most significant bit first; the delay code's top two bits are the coarse code."""
    fine = loop_post.code_at(time["fine"], fine_bits, at)
    delay = loop_post.code_at(time["delay"], delay_bits, at)
    held = int(round(float(np.median(delay))))
    return {"fine": int(round(float(np.mean(fine)))), "dlc": held >> 10, "dlf": held & 1023}


def preset_frequency(dco, reference, fine, cycles=FIT_CYCLES):
    """DCO frequency over the first cycles reference periods, where the fine code (read once a
    reference period) must still be the preset."""
    dco, reference, fine = np.asarray(dco, float), np.asarray(reference, float), np.asarray(fine)
    if reference.size <= cycles or fine.size < cycles:
        raise measure.MeasureError(f"{reference.size} reference edges and {fine.size} codes for {cycles} cycles")
    if np.any(fine[:cycles] != fine[0]):
        raise measure.MeasureError(f"the fine code moved inside the preset window: {fine[:cycles].tolist()}")
    return measure.frequency(dco[(dco >= reference[0]) & (dco <= reference[cycles])])


def stage_delays(taps, start, stop, longest):
    """Delay of each stage of the line, t(k-1) to t(k), from the edges of taps t0..t8 (each
    taken between start and stop); a stage's delay is well under a period of its input."""
    if len(taps) != 9:
        raise measure.MeasureError(f"{len(taps)} taps, need t0 to t8")
    delays = []
    for first, second in zip(taps, taps[1:]):
        first, second = np.asarray(first, float), np.asarray(second, float)
        try:
            delays.append(fitted.delay_after(first[(first >= start - longest) & (first <= stop)],
                                             second[(second >= start) & (second <= stop)], longest))
        except fitted.FitError as error:
            raise measure.MeasureError(f"stage {len(delays) + 1}: {error}") from None
    return delays


def selected_taps(mux, taps):
    """For each mux edge, the tap (0 to 7) whose latest edge before it is the nearest, and that
    lag: the tap that the mux passes, where the mux is faster than a stage of the line."""
    mux = np.asarray(mux, float)
    if len(taps) != 8 or mux.size == 0:
        raise measure.MeasureError(f"{len(taps)} taps and {mux.size} mux edges, need t0 to t7 and one edge")
    lags = np.full((8, mux.size), np.inf)
    for tap, edges in enumerate(taps):
        edges = np.sort(np.asarray(edges, float))
        index = np.searchsorted(edges, mux) - 1
        found = index >= 0
        lags[tap, found] = mux[found] - edges[index[found]]
    if not np.all(np.isfinite(lags.min(axis=0))):
        raise measure.MeasureError("a mux edge comes before every tap's first edge")
    return np.argmin(lags, axis=0), lags.min(axis=0)


def cycle_steps(mux, taps, divider):
    """The tap that the walk steps into in each divider cycle (divider[k] to divider[k + 1]),
    or -1 where it takes no step. A cycle is the mux edges after the one that made its first
    div edge, up to the one that made the next, as the counter counts them."""
    mux, divider = np.sort(np.asarray(mux, float)), np.asarray(divider, float)
    if divider.size < 2:
        raise measure.MeasureError("a divider cycle needs two div edges")
    cause = np.searchsorted(mux, divider, side="right") - 1
    if np.any(cause < 0):
        raise measure.MeasureError("a div edge comes before the mux's first edge")
    selected, _ = selected_taps(mux[cause[0]:cause[-1] + 1], taps)
    stepped = np.nonzero(np.diff(selected))[0] + 1 + cause[0]
    steps = []
    for begin, end in zip(cause, cause[1:]):
        inside = stepped[(stepped > begin) & (stepped <= end)]
        if inside.size > 1:
            raise measure.MeasureError(f"{inside.size} steps in the divider cycle from {mux[begin]:g} s")
        steps.append(int(selected[inside[0] - cause[0]]) if inside.size else -1)
    return np.array(steps)


def tap_positions(mux, taps, dco, settle=2):
    """Where each tap puts the mux output in the prescaler period, relative to tap 0, from the
    mux edges at least settle periods after a step, against the DCO's edges (a prescaler
    period is two of them). The taps' spacing moves with which tap the mux loads, so the walk's
    steps are read here, at the mux output, and not off the line alone."""
    mux, dco = np.asarray(mux, float), np.asarray(dco, float)
    mux = mux[(mux > dco[0]) & (mux < dco[-1])] if dco.size >= 2 else mux[:0]
    selected, _ = selected_taps(mux, taps)
    since = np.zeros(selected.size, int)
    for index in range(1, selected.size):
        since[index] = since[index - 1] + 1 if selected[index] == selected[index - 1] else 0
    phase = np.mod(measure.phase_at(dco, mux), 2.0)
    positions = []
    for tap in range(8):
        found = phase[(selected == tap) & (since >= settle)]
        if found.size < 3:
            raise measure.MeasureError(f"tap {tap} passed settled on {found.size} mux edges, need 3")
        middle = np.median(found)
        positions.append(float(np.median(middle + np.mod(found - middle + 1, 2) - 1)))
    period = 2 / FOUT
    return np.mod((np.array(positions) - positions[0]) * period / 2, period)


def walk_stages(positions, span):
    """Stage delays of a model line whose taps 0 to 7 sit at the positions given and whose
    span is span: each of the first seven the step between two taps, the eighth the rest."""
    positions = np.asarray(positions, float)
    stages = np.append(np.diff(positions), span - positions[-1])
    if positions.shape != (8,) or np.any(stages <= 0):
        raise measure.MeasureError(f"the tap positions {np.round(positions * 1e12, 1).tolist()} ps do not rise within the span")
    return stages.tolist()


# ---------------------------------------------------------------- model

def model_parameters(fine, lsb_hz, table, coarse, dlf, lsb_s):
    return {"dco": fitted.dco_law(fine, lsb_hz), "line": fitted.line_law(table, TABLE_FINES, coarse, MODEL_DLF, lsb_s, 2 / FOUT),
            "dlf_shift": dlf - MODEL_DLF}


def model_frame(codes, shift):
    """Codes in the model line's frame (shift = dlf on transistors less dlf in the model)."""
    moved = dict(codes) | {"dlf": codes["dlf"] - shift}
    if not (0 <= moved["dlf"] <= 1023):
        raise BenchError(f"delay code {codes['dlf']} lies outside the model line's frame, shifted by {shift}")
    return moved


def model_run(env, name, parameters, codes, logic, cycles, start_error, tap=None):
    """The model from the preset codes, its first reference edge start_error after a divider
    edge (as divider minus reference at the detector), the first after PAUSE + 1 ns, or with
    tap, the first there whose cycle holds the walk's step into that tap.

    A first run without reference reads the divider's phase and the mux's taps: until the
    reference starts, the logic is in reset and the run is the same as the second. Returns
    reference and divider edges and the event tables of the codes.
    """
    vdd, vddl = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDL"])
    title = f"loop model, 2.975 GHz, Ndiv 14, Npi 7: {name}"
    codes = model_frame(codes, parameters["dlf_shift"])
    lines, control = fitted.deck(f"{name}_phase", title, parameters, codes, logic, vdd, vddl, RELEASE,
                                 PAUSE + 1e-9 + 9.5 * PERIOD)
    _, seconds = run(env, f"{name}_phase", lines, control)
    time, nodes = loop_post.read_eprint(env["folder"] / f"{name}_phase_edges.txt", ["refd", "div", "early"])
    divider = loop_post.rising_edges(time, nodes["div"])
    if tap is not None:
        names = ["muxout"] + [f"t{tap_}" for tap_ in range(8)]
        time, nodes = loop_post.read_eprint(env["folder"] / f"{name}_phase_taps.txt", names)
        divider = divider[(divider > PAUSE + 1e-9) & (divider < time[-1])]
        taps = [loop_post.rising_edges(time, nodes[f"t{tap_}"]) for tap_ in range(8)]
        divider = divider[:-1][cycle_steps(loop_post.rising_edges(time, nodes["muxout"]), taps, divider) == tap]
    first = reference_start(divider, PAUSE + 1e-9, start_error)

    stop = first + (cycles + 0.6) * PERIOD
    lines, control = fitted.deck(name, title, parameters, codes, logic, vdd, vddl, RELEASE, stop, first)
    _, more = run(env, name, lines, control)
    folder = env["folder"]
    time, nodes = loop_post.read_eprint(folder / f"{name}_edges.txt", ["refd", "div", "early"])
    fine_names = [f"fine{bit}" for bit in range(9, -1, -1)]
    delay_names = ["dlc1", "dlc0"] + [f"dlf{bit}" for bit in range(9, -1, -1)]
    fine_time, fine = loop_post.read_eprint(folder / f"{name}_fine.txt", fine_names)
    delay_time, delay = loop_post.read_eprint(folder / f"{name}_delay.txt", delay_names)
    return {"reference": loop_post.rising_edges(time, nodes["refd"]), "divider": loop_post.rising_edges(time, nodes["div"]),
            "time": {"fine": fine_time, "delay": delay_time},
            "fine": [fine[name_] for name_ in fine_names], "delay": [delay[name_] for name_ in delay_names],
            "seconds": seconds + more}


def reference_start(divider, after, start_error, bridge=1e-12):
    """Start of the model reference whose first edge reaches the detector start_error before the
    first divider edge after the time after (divider minus reference is start_error). The
    reference's bridge adds its delay."""
    divider = np.asarray(divider, float)
    later = divider[divider > after]
    if later.size == 0:
        raise measure.MeasureError(f"no divider edge after {after:g} s in the run without reference")
    return float(later[0] - start_error - bridge)


# ---------------------------------------------------------------- transistors

def hold_run(env, codes):
    """The whole IP from the settled codes, the reference started STEP after the divider, for
    HOLD_CYCLES cycles. The reference stays low until PAUSE, where the divider's phase is read."""
    inputs = {"pd": 0, "fcen": 0, "fcclr": 1} | levels("n", NDIV) | levels("npi", NPI)
    for port in ("rst", "hold"):
        inputs[port] = pwl([0.0, RELEASE], [1, 0])
    stop = PAUSE + 1e-9 + STEP + (HOLD_CYCLES + 1 + TAIL) * PERIOD
    lines = whole_loop(env, "whole transistor loop held in lock, 2.975 GHz, Ndiv 14, Npi 7", inputs, codes,
                       LOGIC_HOLD) + [
        f"vrefs refs 0 pulse(0 {{vddl}} 1 100p 100p {0.5 / FREF - 100e-12:.6e} {PERIOD:.6e})",
        *reference_pin_replica(),
    ]
    vddl = float(os.environ["SIGNOFF_VDDL"])
    # the source crosses half vddl 50 ps into its rise, and reaches the pin pin_delay later
    control = [
        f"stop when time = {PAUSE:.6e}",
        tran(stop),
        f"meas tran divlast when v(div)={vddl / 2:g} rise=last",
        f"meas tran pin_delay trig v(replica_refs) val={vddl / 2:g} rise=1 targ v(replica_ref) val={vddl / 2:g} rise=1",
        f"let period = {PERIOD:.6e}",
        f"let first = divlast + period * ceil(({PAUSE + 1e-9:.6e} - divlast) / period) + {STEP - 50e-12:.6e} - pin_delay",
        "echo pin_delay = $&pin_delay",
        "echo divider_last = $&divlast",
        "echo reference_start = $&first",
        f"alter @vrefs[pulse] = [ 0 {vddl:g} $&first 100p 100p {0.5 / FREF - 100e-12:.6e} {PERIOD:.6e} ]",
        f"let last = first + {(HOLD_CYCLES + TAIL) * PERIOD:.6e}",
        "stop when time = $&last",
        "resume",
        "wrdata hold.txt v(ref) v(div) v(xpll.dcop)-v(xpll.dcon) v(early) v(xpll.muxp)-v(xpll.muxn) v(xpll.mck) "
        + " ".join(f"v(fine{bit})" for bit in range(10)) + " "
        + " ".join(f"v(xpll.t{tap}p)-v(xpll.t{tap}n)" for tap in range(9)),
    ]
    _, seconds = run(env, "hold", lines, control)
    names = ["ref", "div", "dco", "early", "mux", "mck"] + [f"fine{bit}" for bit in range(10)] + [f"t{tap}" for tap in range(9)]
    return measure.read_wrdata(env["folder"] / "hold.txt", names), seconds


def hold_figures(columns, vddl):
    """Errors at the first HOLD_CYCLES + 1 reference edges, count and sign errors."""
    time = columns["time"]
    reference = first_edges(measure.crossings(time, columns["ref"], vddl / 2), HOLD_CYCLES + 1)
    divider = measure.crossings(time, columns["div"], vddl / 2)
    dco = measure.crossings(time, columns["dco"], 0.0)
    errors = measure.time_errors(reference, divider)
    early = levels_at(time, columns["early"], reference[:-1] + READ * PERIOD, vddl / 2)
    fine = code_at(time, [columns[f"fine{bit}"] for bit in range(10)], reference + READ_FINE * PERIOD, vddl / 2)
    judged = divider[(divider > reference[0] - PERIOD / 2) & (divider < reference[-1] + PERIOD / 2)]
    return {"errors": errors, "count_errors": count_errors(dco, judged, RATIO),
            "sign_errors": sign_errors(errors[:-1], early, np.diff(fine)), "fine": fine}


def chain_delays(columns, vddl):
    """Delays of the divider's blocks in the transistor run, taken after the reference starts,
    for the model: DCO to t0 (prescaler and line input), mux output to mck (c2c), mck to div
    (counter), reference edge to a change of the detector's output (pd; its first cut stays
    where the decision changes fewer than twice). The mux keeps its first cut: which tap it
    passes is not probed."""
    time = columns["time"]
    ref = measure.crossings(time, columns["ref"], vddl / 2)
    if ref.size == 0:
        raise measure.MeasureError("no reference edge in the transistor run")

    def edges(name, level, rising=True):
        found = measure.crossings(time, columns[name], level, rising)
        return found[found > ref[0]]

    early = np.sort(np.concatenate([edges("early", vddl / 2), edges("early", vddl / 2, rising=False)]))
    input_delay = fitted.DELAYS["input"]
    delays = {"prescaler": fitted.delay_after(edges("dco", 0.0), edges("t0", 0.0), 1 / FOUT) - input_delay,
              "c2c": fitted.delay_after(edges("mux", 0.0), edges("mck", vddl / 2), 2 / FOUT),
              "counter": fitted.delay_after(edges("mck", vddl / 2), edges("div", vddl / 2), 2 / FOUT),
              "pd": fitted.delay_after(ref, early, PERIOD) if early.size >= 2 else fitted.DELAYS["pd"]}
    for name, value in delays.items():
        if not (2e-12 <= value):
            raise measure.MeasureError(f"the {name} delay fitted is {value * 1e12:.1f} ps, under the model's 2 ps")
    return delays


def transistor_fit(columns, vddl, fine):
    """DCO frequency at the held codes, over the first FIT_CYCLES reference periods of the
    transistor run, where the codes are still the presets; the line's span there, and the
    stages of a model line that puts the mux output where each transistor tap does."""
    time = columns["time"]
    reference = first_edges(measure.crossings(time, columns["ref"], vddl / 2), FIT_CYCLES + 1)
    dco = measure.crossings(time, columns["dco"], 0.0)
    frequency = preset_frequency(dco, reference, fine)
    taps = [measure.crossings(time, columns[f"t{tap}"], 0.0) for tap in range(9)]
    span = sum(stage_delays(taps, reference[0], reference[FIT_CYCLES], 0.5 / FOUT))
    mux = measure.crossings(time, columns["mux"], 0.0)
    positions = tap_positions(mux[mux > reference[0] - PERIOD], taps[:8], dco)
    return frequency, walk_stages(positions, span)


def model_step(env, columns, held, parameters, codes, lsb_hz, lsb_s, table):
    """The model refitted at the held codes from the transistor run (DCO frequency, line span,
    where each tap puts the mux output, the chain's delays), from the same state, step and step
    of the walk: prints its agreement and returns its CPU seconds."""
    vddl = float(os.environ["SIGNOFF_VDDL"])
    parameters = dict(parameters)
    frequency, stages = transistor_fit(columns, vddl, held["fine"])
    law = parameters["dco"]
    searched = law["f_mid"] * (1 + law["fine_step"] * (codes["fine"] - 512))
    print(f"held_fout_ppm = {(frequency / FOUT - 1) * 1e6:.1f}")
    print(f"held_search_ppm = {(frequency / searched - 1) * 1e6:.1f}")
    print(f"held_span_ps = {sum(stages) * 1e12:.2f}")
    print(f"held_span_err_ps = {(sum(stages) - 2 / frequency) * 1e12:.2f}")
    print(f"held_walk_steps_ps = {' '.join(f'{stage * 1e12:.1f}' for stage in stages)}")
    moved = model_frame(codes, parameters["dlf_shift"])
    parameters["dco"] = fitted.dco_law(codes["fine"], lsb_hz, frequency)
    parameters["line"] = fitted.line_law(table, TABLE_FINES, moved["dlc"], moved["dlf"], lsb_s, sum(stages)) | {
        "skews": fitted.stage_skews(stages)}
    print(f"step_span_offset_ps = {fitted.line_offset(parameters['line']) * 1e12:.2f}")
    parameters["delays"] = chain_delays(columns, vddl)
    for name, value in parameters["delays"].items():
        print(f"model_{name}_ps = {value * 1e12:.1f}")

    # the model's first judged cycle holds the same step of the walk as the transistors'
    time = columns["time"]
    taps = [measure.crossings(time, columns[f"t{tap}"], 0.0) for tap in range(8)]
    mux = measure.crossings(time, columns["mux"], 0.0)
    reference = measure.crossings(time, columns["ref"], vddl / 2)
    divider = measure.crossings(time, columns["div"], vddl / 2)
    divider = divider[divider > reference[0] + held["errors"][0] - PERIOD / 2][:2]
    tap = int(cycle_steps(mux, taps, divider)[0])
    if tap < 0:
        raise measure.MeasureError("the walk takes no step in the first judged transistor cycle")
    _, lags = selected_taps(mux[mux > reference[0]], taps)
    print(f"held_step_tap = {tap}")
    print(f"held_mux_lag_ps = {np.median(lags) * 1e12:.1f} to {np.max(lags) * 1e12:.1f}")
    step = model_run(env, "step", parameters, codes, LOGIC_HOLD, HOLD_CYCLES, held["errors"][0], tap)
    response = measure.time_errors(first_edges(step["reference"], HOLD_CYCLES + 1), step["divider"])
    np.savetxt(env["folder"] / "step_errors.txt", np.column_stack([np.arange(HOLD_CYCLES + 1), response * 1e12]),
               header="reference edge, divider minus reference (ps), model", fmt="%.3f")
    print(f"agree_pct = {agreement_pct(response, held['errors']):.1f}")
    return step["seconds"]


# ---------------------------------------------------------------- bench

def main():
    env = environment()
    kit_cells(env, ["sg13g2_inv_1", "sg13g2_buf_2", "sg13g2_buf_1"])
    for library in (LOGIC_SETTLE, LOGIC_HOLD, ROOT / "build/model/dco_phase.osdi"):
        if not library.exists():
            raise BenchError(f"{library} is missing: make model hold-model builds it")
    vddl = float(os.environ["SIGNOFF_VDDL"])
    cpu = {}

    # blocks on transistors
    band, fine, lsb_hz, cpu["dco"] = dco_code(env, FOUT)
    table, cpu["line"] = delay_table(env, FOUT, TABLE_FINES)
    coarse, dlf, lsb_s, seconds = delay_code(env, FOUT, table)
    cpu["line"] += seconds
    print(f"band = {band}")
    print(f"fine = {fine}")
    print(f"dco_lsb_ppm = {lsb_hz / FOUT * 1e6:.3f}")
    print(f"dlc = {coarse}")
    print(f"dlf = {dlf}")
    print(f"dl_lsb_ps = {lsb_s * 1e12:.3f}")
    parameters = model_parameters(fine, lsb_hz, table, coarse, dlf, lsb_s)
    print(f"model_span_offset_ps = {fitted.line_offset(parameters['line']) * 1e12:.2f}")

    # settling run on the model
    preset = {"band": band, "fine": fine, "dlc": coarse, "dlf": dlf}
    settle = model_run(env, "settle", parameters, preset, LOGIC_SETTLE, SETTLE_CYCLES, -STEP)
    cpu["settle"] = settle["seconds"]
    reference = settle["reference"]
    errors = measure.time_errors(reference, settle["divider"])
    print(f"settle_start_err_ps = {errors[0] * 1e12:.2f}")
    if abs(errors[0]) < 50e-12:
        raise BenchError(f"the settling run starts {errors[0] * 1e12:.1f} ps from lock, under 50 ps")
    print(f"lock_err_ps = {measure.lock_error(reference, settle['divider'], LAST) * 1e12:.2f}")
    outside = np.nonzero(np.abs(errors) > 5e-12)[0]
    if outside.size and outside[-1] + 1 >= reference.size:
        print("note: the model's error is still over 5 ps at the last edge")
    else:
        print(f"settle_us = {loop_post.settle_time(reference, errors, 5e-12) * 1e6:.3f}")
    codes = {"band": band} | settled_codes(settle["time"], settle["fine"], settle["delay"], reference[-CODE_CYCLES:])
    codes = model_frame(codes, -parameters["dlf_shift"])
    print(f"settled_fine = {codes['fine']}")
    print(f"settled_dlc = {codes['dlc']}")
    print(f"settled_dlf = {codes['dlf']}")

    # ten cycles on transistors, then the model from the same state and step
    columns, cpu["transistors"] = hold_run(env, codes)
    held = hold_figures(columns, vddl)
    np.savetxt(env["folder"] / "hold_errors.txt", np.column_stack([np.arange(HOLD_CYCLES + 1), held["errors"] * 1e12]),
               header="reference edge, divider minus reference (ps), transistors", fmt="%.3f")
    print(f"hold_start_err_ps = {held['errors'][0] * 1e12:.2f}")
    measure.start_offset(held["errors"], -STEP, START_TOLERANCE)
    print(f"count_errors = {held['count_errors']}")
    print(f"sign_errors = {held['sign_errors']}")

    cpu["step"] = model_step(env, columns, held, parameters, codes, lsb_hz, lsb_s, table)
    for name, seconds in cpu.items():
        print(f"cpu_{name}_min = {seconds / 60:.1f}")
    print(f"cpu_min = {sum(cpu.values()) / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, fitted.FitError) as error:
        sys.exit(f"hold bench: {error}")
