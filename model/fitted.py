"""The loop model fitted at one corner: its parameters from transistor runs, and its deck.

The DCO is model/dco_phase.va, the divider, line and detectors model/divider.inc, the logic
pll_ctrl through d_cosim (model/logic.inc). Only numbers come from the transistor runs: the
tuning law around the code, the line's span law, and the delays along the divider.
"""

from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

FREF = 100e6
NDIV, NPI = 14, 7
RATIO = 2 * (NDIV + NPI / 8)
FOUT = RATIO * FREF

# first cuts of divider.inc, kept where a transistor run gives no figure
DELAYS = {"prescaler": 30e-12, "input": 25e-12, "pmux": 40e-12, "c2c": 60e-12, "counter": 120e-12,
          "accum": 150e-12, "dldet": 20e-12, "pd": 40e-12}
SECTIONS = 12           # binary sections of a model line stage
SECTION = 2e-12         # fixed delay of each
SHORTEST = 1e-12        # XSPICE's least delay


class FitError(ValueError):
    """The transistor figures can't give a model parameter."""


def dco_law(fine, lsb_hz, fout=FOUT):
    """dco_phase parameters with f = fout at the fine code and lsb_hz a fine LSB there."""
    if not (0 <= fine <= 1023) or not (lsb_hz > 0) or not (fout > 0):
        raise FitError(f"no DCO law from fine {fine}, {lsb_hz:g} Hz a LSB, {fout:g} Hz")
    f_mid = fout - lsb_hz * (fine - 512)
    if f_mid <= 0:
        raise FitError(f"the DCO law gives {f_mid:g} Hz at mid fine")
    return {"f_mid": f_mid, "fine_step": lsb_hz / f_mid}


def line_law(table, fines, coarse, fine, lsb_s, period):
    """Span law of the model line from the span table: the span is period at (coarse, fine).

    The fine step is the local gain lsb_s; the coarse step is the mean step between adjacent
    coarse rows at the middle fine code, over the rows that carry the clock.
    """
    table = np.asarray(table, float)
    if table.ndim != 2 or table.shape[1] != len(fines) or not (0 <= coarse < table.shape[0]):
        raise FitError(f"a span table of shape {table.shape} for {len(fines)} fine codes and coarse {coarse}")
    if not (lsb_s > 0) or not (period > 0):
        raise FitError(f"no line law from {lsb_s:g} s a LSB and period {period:g} s")
    middle = table[:, len(fines) // 2]
    steps = np.diff(middle)
    steps = steps[np.isfinite(steps)]
    if steps.size == 0 or np.any(steps <= 0):
        raise FitError(f"no coarse step from the spans at mid fine: {middle.tolist()}")
    coarse_step = float(np.mean(steps))
    shortest = period - coarse * coarse_step - fine * lsb_s
    return {"span_shortest": shortest, "coarse_step": coarse_step, "fine_step": lsb_s}


def line_offset(law):
    """Amount by which the model line's span exceeds the law: its stages can't be shorter than
    their sections, so a base delay under SHORTEST is held there."""
    skews = law.get("skews", [0.0] * 8)
    return float(sum(max(SHORTEST - (law["span_shortest"] / 8 - SECTIONS * SECTION + skew), 0.0) for skew in skews))


def stage_skews(stages):
    """Skews of the model line's eight stages from the stage delays measured on transistors: each
    stage's delay less an eighth of their sum, so that the skews add to zero."""
    stages = np.asarray(stages, float)
    if stages.shape != (8,) or not np.all(np.isfinite(stages)) or np.any(stages <= 0):
        raise FitError(f"eight positive stage delays are needed, not {stages.tolist()}")
    return (stages - stages.mean()).tolist()


def delay_after(first, second, longest):
    """Median time from each edge of second back to the latest edge of first before it.

    Each second edge must have a first edge within longest before it; this holds where the
    block's delay is shorter than the period of its input.
    """
    first, second = np.sort(np.asarray(first, float)), np.asarray(second, float)
    if first.size == 0 or second.size == 0:
        raise FitError("no edges to take a delay from")
    index = np.searchsorted(first, second) - 1
    kept = index >= 0
    if np.count_nonzero(kept) < 2:
        raise FitError("fewer than two edges follow an edge of the input")
    delays = second[kept] - first[index[kept]]
    if np.any(delays > longest):
        raise FitError(f"a delay of {delays.max() * 1e12:.1f} ps is over the {longest * 1e12:.1f} ps allowed")
    return float(np.median(delays))


def deck(name, title, parameters, codes, logic, vdd, vddl, release, stop, first=None):
    """Lines and control lines of the model deck from the preset codes.

    The reference's first rising edge comes at first, and none without it. The events of the
    reference, divider and detector go to name_edges.txt, the codes to name_fine.txt and
    name_delay.txt, the mux output and the taps to name_taps.txt.
    """
    delays = DELAYS | parameters.get("delays", {})
    law = parameters["line"]
    dco = parameters["dco"]
    preset = " ".join(f"preset_{name}={int(codes[name])}" for name in ("band", "fine", "dlc", "dlf"))
    bits = {name: " ".join(f"{name}{bit}" for bit in range(width))
            for name, width in (("band", 6), ("fine", 10), ("dlc", 2), ("dlf", 10))}
    analog = {name: " ".join(f"{bit}a" for bit in value.split()) for name, value in bits.items()}
    fine_msb = " ".join(f"fine{bit}" for bit in range(9, -1, -1))
    delay_msb = "dlc1 dlc0 " + " ".join(f"dlf{bit}" for bit in range(9, -1, -1))
    start = 1.0 if first is None else first - 0.25 / FREF
    lines = [
        f"* {title}",
        f'.include "{ROOT}/model/divider.inc"',
        f'.include "{ROOT}/model/logic.inc"',
        f'.model pll_logic d_cosim simulation="{logic}" delay=150p',
        f"vcc vcc 0 {vdd:g}",
        f"vddl vddl 0 {vddl:g}",
        "",
        "* reference into the detector's bridge, low until a quarter period before its first edge",
        "nref ref 0 reference",
        f".model reference ref_clock period={1 / FREF:.6e} delay={0.0 if first is None else first:.9e} rise=50p"
        f" high={vddl:g} start={start:.9e}",
        "aref [ref] [refd] ref_level",
        f".model ref_level adc_bridge in_low={vddl / 2:g} in_high={vddl / 2:g} rise_delay=1p fall_delay=1p",
        "",
        "* DCO on the tuning law fitted around the code",
        f"ndco vcc vddl 0 pd ib {analog['band']} {analog['fine']} outp outn dco",
        f".model dco dco_phase f_mid={dco['f_mid']:.9e} band_mid={int(codes['band'])} fine_step={dco['fine_step']:.6e}",
        "vpd pd 0 0",
        f"acodes [{bits['band']} {bits['fine']}] [{analog['band']} {analog['fine']}] code_level",
        f".model code_level dac_bridge out_low=0 out_high={vddl:g} out_undef={vddl / 2:g} input_load=1f t_rise=50p t_fall=50p",
        "adco [%vd(outp outn)] [dco] dco_level",
        ".model dco_level adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p",
        "",
        "* divider and detectors",
        f"xprescaler dco pre prescaler_model delay={delays['prescaler']:.4e}",
        f"xdline pre {bits['dlc']} {bits['dlf']} t0 t1 t2 t3 t4 t5 t6 t7 t8 dline_model input_delay={delays['input']:.4e}",
        f"+ span_shortest={law['span_shortest']:.6e} coarse_step={law['coarse_step']:.6e} fine_step={law['fine_step']:.6e}",
        "+ " + " ".join(f"skew{stage + 1}={skew:.4e}" for stage, skew in enumerate(law.get("skews", [0.0] * 8))),
        f"xdldet t0 t6 t8 late guard dldet_model delay={delays['dldet']:.4e}",
        f"xpmux hold tsel0 tsel1 tsel2 bwd t0 t1 t2 t3 t4 t5 t6 t7 muxout pmux_model delay={delays['pmux']:.4e}"
        f" retime={0.5 / FOUT:.6e}",
        f"xc2c muxout clock c2c_model delay={delays['c2c']:.4e}",
        f"xcounter clock rst n0 n1 n2 n3 bwd div counter_model delay={delays['counter']:.4e}",
        f"xaccum div rst npi0 npi1 npi2 tsel0 tsel1 tsel2 bwd accum_model delay={delays['accum']:.4e}",
        f"xpd refd div early pd_model delay={delays['pd']:.4e}",
        "",
        "* ratio; counter, accumulator and mux hold released as on transistors",
        *[f"vn{bit} n{bit}a 0 {(NDIV >> bit) & 1}" for bit in range(4)],
        *[f"vnpi{bit} npi{bit}a 0 {(NPI >> bit) & 1}" for bit in range(3)],
        f"vrelease releasea 0 pwl(0 1 {release:.6e} 1 {release + 50e-12:.6e} 0)",
        "aconstants [n0a n1a n2a n3a npi0a npi1a npi2a releasea releasea] [n0 n1 n2 n3 npi0 npi1 npi2 hold rst] constant_level",
        ".model constant_level adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p",
        "",
        f"xlogic refd early late guard {bits['band']} {bits['fine']} {bits['dlc']} {bits['dlf']}",
        f"+ tracking servo_tracking servo_error fine_rail logic_core {preset}",
    ]
    control = [
        f"pre_osdi {ROOT}/build/model/dco_phase.osdi",
        f"pre_osdi {ROOT}/build/model/ref_clock.osdi",
        f"tran 20p {stop:.6e}",
        "rusage time",
        f"eprint refd div early > {name}_edges.txt",
        f"eprint {fine_msb} > {name}_fine.txt",
        f"eprint {delay_msb} > {name}_delay.txt",
        f"eprint muxout {' '.join(f't{tap}' for tap in range(8))} > {name}_taps.txt",
    ]
    return lines, control
