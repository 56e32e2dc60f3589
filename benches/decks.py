"""Deck pieces that the bench scripts share: supplies, drivers, kit cells, the divider chain, code searches.

Every piece here is transistors from analog/ or a kit cell; the scripts that import it run the decks
under signoff, which sets SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR at each corner.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

FREF = 100e6

# Every deck starts from its supplies ramping up: the whole IP has no DC operating point that
# ngspice finds, and from zero supplies the bias block is running within 41 ns at every corner.
RAMP = 2e-9
STARTED = 50e-9         # code decks read their first window here

WIDTHS = {"band": 6, "fine": 10, "dlc": 2, "dlf": 10, "n": 4, "npi": 3}
CODE_PORTS = [f"{name}{bit}" for name in ("band", "fine", "dlc", "dlf") for bit in range(WIDTHS[name])]
TAPS = " ".join(f"t{k}p t{k}n" for k in range(9))


# Largest time step of the transistor decks: 56 steps a cycle at 2.975 GHz (Known on these
# machines, ngspice: 50 a cycle for frequency), and no longer than the dco bench's 6 ps, past which
# the prescaler and output buffer stall at fast. Trapezoidal integration slows the ring by about
# 14 ppm per ps^2 of step (DCO at band 46, fine 645, tt: 2.974953 GHz at 5 ps, 2.974220 at 6.5 ps),
# alike in every deck, so codes found at this step serve the loop run at it.
STEP = 6e-12


def tran(stop):
    """The transient command of a transistor deck that runs to stop."""
    return f"tran 5p {stop:.6e} 0 {STEP * 1e12:g}p"


class BenchError(RuntimeError):
    """A simulation failed or gave nothing to measure."""


def environment():
    try:
        return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
                "folder": Path(os.environ["SIGNOFF_DIR"])}
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: the loop bench runs under signoff") from None


def ports(name):
    return " ".join(f"{name}{bit}" for bit in range(WIDTHS[name]))


def levels(name, value):
    return {f"{name}{bit}": (value >> bit) & 1 for bit in range(WIDTHS[name])}


def kit_cells(env, wanted):
    """The kit's standard cells that the decks use and the netlist lacks, into kitcells.spice."""
    netlist = Path(env["netlist"]).read_text()
    library = (Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice").read_text()
    parts = []
    for name in sorted(set(wanted) | set(re.findall(r"\b(sg13g2_[a-z0-9]+_[0-9]+)\b", netlist))):
        if re.search(rf"(?im)^\.subckt\s+{name}\s", netlist):
            continue
        match = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends", library)
        if not match:
            raise BenchError(f"the kit has no cell {name}")
        parts.append(match.group(0))
    (env["folder"] / "kitcells.spice").write_text("\n".join(parts) + "\n")


def pwl(times, bits, ramp=50e-12):
    """Source text for the inverse of a bit that holds bits[k] from times[k] on (times[0] = 0)."""
    points = [f"0 {{{1 - bits[0]}*vddl}}"]
    for time, before, after in zip(times[1:], bits, bits[1:]):
        if before != after:
            points += [f"{time:.6e} {{{1 - before}*vddl}}", f"{time + ramp:.6e} {{{1 - after}*vddl}}"]
    return f"pwl({' '.join(points)})"


def drivers(inputs):
    """A kit inverter on vddl in front of each control input, fed the inverse of a level or PWL."""
    lines = []
    for port, level in inputs.items():
        source = level if isinstance(level, str) else f"{{{1 - level}*vddl}}"
        lines += [f"v_{port} {port}_n 0 {source}", f"xi_{port} {port} {port}_n vddl 0 sg13g2_inv_1",
                  f"xcw_{port} {port} 0 cparasitic c=5f"]
    return lines


def preamble(env, title):
    return [f"* {title}", f'.include "{env["header"]}"', f'.include "{env["netlist"]}"', ".include kitcells.spice",
            ".options rshunt=1e12 gmin=1e-11 klu",
            f"vcc vcc 0 pwl(0 0 {RAMP:g} {{vdd}})", f"vddl vddl 0 pwl(0 0 {RAMP:g} {{vddl}})"]


def run(env, name, lines, control):
    """Run one deck in the bench's folder. Returns its log and the CPU seconds it took.

    The CPU time is the deck's own (wait4), so decks may run side by side from threads.
    """
    deck = env["folder"] / f"{name}.sp"
    deck.write_text("\n".join(lines + [".control", "set num_threads=1", *control, "quit", ".endc", ".end", ""]))
    path = env["folder"] / f"{name}.log"
    with open(path, "w") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=env["folder"], stdout=output,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime
    log = path.read_text()
    bad = re.search(r"(?m)^.*(\bError\b|\bERROR\b|aborted|[Tt]imestep too small|could not be simulated).*$", log)
    if process.returncode != 0 or bad:
        raise BenchError(f"ngspice failed on {deck.name}: {bad.group(0).strip() if bad else process.returncode}")
    return log, seconds


def windows(count, start, width):
    """Change times of a schedule of count windows, the first from time zero, and where each is read."""
    changes = [0.0] + [start + k * width for k in range(1, count)]
    reads = [(start + k * width, start + (k + 1) * width) for k in range(count)]
    return changes, reads


# ---------------------------------------------------------------- codes

def dco_with_loads():
    """The DCO with its bias and its loads in the loop: the output buffer into 100 fF a side, and
    the prescaler into the delay line. The bias outputs these decks leave unused go into diodes."""
    return [
        "xbias vcc 0 pd ibdco ibbuf ibpre ibdl ibdet ibmux ibc2c ibpd bias",
        *[f"xmd{k} {port} {port} 0 0 sg13_hv_nmos w=10u l=1u ng=2" for k, port in enumerate(("ibdet", "ibmux", "ibc2c", "ibpd"))],
        f"xdco vcc vddl 0 pd ibdco {ports('band')} {ports('fine')} dcop dcon dco",
        "xoutbuf vcc 0 pd ibbuf dcop dcon outp outn outbuf",
        "xcoutp outp 0 cap_cmim w=8.165u l=8.165u", "xcoutn outn 0 cap_cmim w=8.165u l=8.165u",
        "xprescaler vcc 0 pd ibpre dcop dcon prep pren prescaler",
        f"xdline vcc vddl 0 pd ibdl prep pren {ports('dlc')} {ports('dlf')} {TAPS} dline",
    ]


def dco_frequencies(env, name, points, width=4.5e-9, settle=1.5e-9):
    """DCO frequency at each (band, fine), one window each in one transient.

    The oscillator drives its loads in the loop: the output buffer into 100 fF a side, and the
    prescaler into the delay line.
    """
    start = STARTED
    changes, reads = windows(len(points), start, width)
    inputs = {"pd": 0} | levels("dlc", 1) | levels("dlf", 512)
    for index, name_ in ((0, "band"), (1, "fine")):
        for bit in range(WIDTHS[name_]):
            inputs[f"{name_}{bit}"] = pwl(changes, [(point[index] >> bit) & 1 for point in points])
    lines = preamble(env, "DCO at band and fine codes") + drivers(inputs) + dco_with_loads()
    stop = reads[-1][1]
    log, seconds = run(env, name, lines, [tran(stop), f"wrdata {name}.txt v(dcop)-v(dcon)"])
    columns = measure.read_wrdata(env["folder"] / f"{name}.txt", ["dco"])
    edges = measure.crossings(columns["time"], columns["dco"], 0.0)
    return window_frequencies(edges, reads, settle), seconds


def window_frequencies(edges, reads, settle):
    """Frequency from the rising edges inside each read window, after its settling time."""
    return [measure.frequency(edges[(edges > low + settle) & (edges < high - 0.1e-9)]) for low, high in reads]


def dco_code(env, target):
    """Band and fine code for the target frequency: the band from a scan at mid fine, then fine by interpolation."""
    cpu = 0.0
    bands = list(range(4, 64, 8))
    found, seconds = dco_frequencies(env, "dco_bands", [(band, 512) for band in bands])
    cpu += seconds
    band = band_for(target, bands, found)
    fines = [0, 256, 512, 768, 1023]
    for attempt in range(3):
        found, seconds = dco_frequencies(env, f"dco_fine_{band}", [(band, fine) for fine in fines])
        cpu += seconds
        if found[0] > target and band > 0:
            band -= 1
        elif found[-1] < target and band < 63:
            band += 1
        else:
            break
    fine, lsb = fine_for(target, fines, found)

    # local read round the code: the fine law bends over the band, and the loop bench needs its
    # preset within a few hundred ppm
    local = [min(max(fine, 32), 991) + offset for offset in (-32, 0, 32)]
    found, seconds = dco_frequencies(env, f"dco_local_{band}", [(band, code) for code in local])
    cpu += seconds
    fine, lsb = fine_for(target, local, found) if found[0] < target < found[-1] else (fine, lsb)
    return band, fine, lsb, cpu


def band_for(target, bands, found):
    """Band whose mid-fine frequency lies nearest the target, interpolating log f between bands."""
    found = np.asarray(found, float)
    if len(bands) != found.size or found.size < 2 or np.any(np.diff(found) <= 0):
        raise BenchError(f"band frequencies do not rise with the band: {found.tolist()}")
    if not (found[0] <= target <= found[-1]):
        raise BenchError(f"{target:g} Hz lies outside the bands scanned: {found[0]:g} to {found[-1]:g} Hz")
    return int(round(np.interp(np.log(target), np.log(found), bands)))


def fine_for(target, fines, found):
    """Fine code for the target by interpolation in one band, and the gain per LSB there."""
    found = np.asarray(found, float)
    if len(fines) != found.size or found.size < 2:
        raise BenchError(f"{found.size} frequencies for {len(fines)} fine codes")
    if np.any(np.diff(found) <= 0) or not (found[0] < target < found[-1]):
        raise BenchError(f"the band does not bracket {target:g} Hz monotonically: {found.tolist()}")
    fine = int(round(np.interp(target, found, fines)))
    slopes = np.diff(found) / np.diff(fines)
    segment = min(int(np.searchsorted(fines, fine, side="right")) - 1, slopes.size - 1)
    return fine, float(slopes[max(segment, 0)])


def spans(env, name, points, clock, settle=2e-9, periods=5, check=True):
    """Span from t0 to t8 at each (coarse, fine) delay code, with the prescaler clocked at clock.

    The clock comes from a CML source under vcc through 200 ohm a side; the taps carry their loads in the
    loop (phase mux, detector). settle is the wait after each code change, one for all windows or
    one a window (the first window is read from STARTED). Each window is then read over periods
    prescaler periods, in two halves; with check, halves more than 1 ps apart mean the line had
    not settled, and raise. A window where t8 carries too few edges reads nan.
    """
    waits = list(settle) if np.ndim(settle) else [settle] * len(points)
    if len(waits) != len(points):
        raise BenchError(f"{len(waits)} settle times for {len(points)} codes")
    # code steps kept 13 ps off the clock edges: a step on an edge stopped ngspice
    changes, halves, begin = [0.0], [], 0.0
    for index, wait in enumerate(waits):
        if index:
            changes.append(begin + 13e-12)
        low = STARTED if index == 0 else begin + wait
        high = low + periods * 2 / clock
        halves += [(low, (low + high) / 2), ((low + high) / 2, high)]
        begin = high
    inputs = {"pd": 0, "hold": 1, "tsel0": 0, "tsel1": 0, "tsel2": 0}
    for index, name_ in ((0, "dlc"), (1, "dlf")):
        for bit in range(WIDTHS[name_]):
            inputs[f"{name_}{bit}"] = pwl(changes, [(point[index] >> bit) & 1 for point in points])
    half = 0.5 / clock
    plus = f"pulse(-0.3 0 0 30p 30p {half - 30e-12:.6e} {2 * half:.6e})"
    minus = f"pulse(0 -0.3 0 30p 30p {half - 30e-12:.6e} {2 * half:.6e})"
    lines = preamble(env, "delay-line span at delay codes") + drivers(inputs) + cml_clock(plus, minus) + bias_block(
        ("ibdco", "ibbuf", "ibpd")) + divider_chain(counter=False)
    stop = halves[-1][1]
    taps = " ".join(f"v(t{k}p)-v(t{k}n)" for k in range(9))
    log, seconds = run(env, name, lines, [tran(stop), f"wrdata {name}.txt {taps}"])
    columns = measure.read_wrdata(env["folder"] / f"{name}.txt", [f"t{k}" for k in range(9)])
    if columns["time"][-1] < stop * 0.999:
        raise BenchError(f"{name} ended at {columns['time'][-1]:g} s of {stop:g} s")
    edges = [measure.crossings(columns["time"], columns[f"t{k}"], 0.0) for k in range(9)]
    whole = chain_spans(edges, [(first[0], second[1]) for first, second in zip(halves[::2], halves[1::2])], 0.0)
    if check:
        pairs = np.array(chain_spans(edges, halves, 0.0)).reshape(-1, 2)
        for point, (first, second) in zip(points, pairs):
            if np.isfinite(first) and np.isfinite(second) and abs(first - second) > 1e-12:
                raise BenchError(f"{name}: the span at coarse {point[0]} fine {point[1]} moves from {first * 1e12:.2f} "
                                 f"to {second * 1e12:.2f} ps across its window: the line had not settled")
    return whole, seconds


def cml_clock(plus, minus):
    """A CML clock into ckp/ckn: a 300 mV swing under vcc through 200 ohm of rppd a side."""
    return [f"vckp ckps vcc {plus}", f"vckn ckns vcc {minus}",
            "xrckp ckps ckp 0 rppd w=2u l=1.5u b=0", "xrckn ckns ckn 0 rppd w=2u l=1.5u b=0"]


def bias_block(unused):
    """The bias block, its unused outputs each into a diode of the size a block's mirror has."""
    return ["xbias vcc 0 pd ibdco ibbuf ibpre ibdl ibdet ibmux ibc2c ibpd bias",
            *[f"xmd{k} {port} {port} 0 0 sg13_hv_nmos w=10u l=1u ng=2" for k, port in enumerate(unused)]]


def divider_chain(counter=True):
    """Prescaler, delay line, detector, phase mux and CML-to-CMOS from the clock ckp/ckn, as in the loop.

    With counter, the counter, accumulator and frequency counter follow, reset by rst; the
    delay codes, hold and the ratio inputs are nodes of the same names. Without, the mux's
    direction input is driven low (a forward walk) and tsel is the caller's.
    """
    lines = [
        "xprescaler vcc 0 pd ibpre ckp ckn prep pren prescaler",
        f"xdline vcc vddl 0 pd ibdl prep pren {ports('dlc')} {ports('dlf')} {TAPS} dline",
        "xdldet vcc vddl 0 pd ibdet t0p t0n t6p t6n t8p t8n late guard dldet",
        "xpmux vcc vddl 0 pd ibmux hold tsel0 tsel1 tsel2 bwd " + " ".join(f"t{k}p t{k}n" for k in range(9)) + " muxp muxn pmux",
        "xc2c vcc vddl 0 ibc2c muxp muxn mck c2c",
    ]
    if counter:
        lines += [
            f"xcounter vddl 0 mck rst {ports('n')} bwd div adv counter",
            f"xaccum vddl 0 adv rst {ports('npi')} tsel0 tsel1 tsel2 bwd accum",
            "xfcount vddl 0 mck 0 rst fq0 fq1 fq2 fq3 fq4 fq5 fq6 fq7 fq8 fq9 fcount",
            "xcwdiv div 0 cparasitic c=20f",
        ]
    else:
        lines += drivers({"bwd": 0})
    return lines


def whole_loop(env, title, inputs, codes, logic):
    """Deck of the whole IP (analog/pll.sp) with the logic through d_cosim, from the preset codes.

    inputs are the control levels or PWL sources of drivers(); the deck that includes this adds
    its reference source vrefs on node refs, which a kit buffer drives into the IP.
    """
    preset = " ".join(f"preset_{name}={codes[name]}" for name in ("band", "fine", "dlc", "dlf"))
    lines = preamble(env, title) + drivers(inputs) + [
        f'.include "{ROOT}/analog/pll.sp"',
        f'.include "{ROOT}/model/logic.inc"',
        f'.model pll_logic d_cosim simulation="{logic}" delay=150p',
        "xbref ref refs vddl 0 sg13g2_buf_2",
        "xcwref ref 0 cparasitic c=10f",
        "xcoutp outp 0 cap_cmim w=8.165u l=8.165u", "xcoutn outn 0 cap_cmim w=8.165u l=8.165u",
        f"xlogic vddl 0 ref early late guard {' '.join(CODE_PORTS)} logic {preset}",
        f"xpll vcc vddl 0 pd ref rst hold {' '.join(CODE_PORTS)} {ports('n')} {ports('npi')} fcen fcclr"
        f" outp outn early late guard div {' '.join(f'fq{k}' for k in range(10))} pll",
    ]
    return lines


def reference_pin_replica():
    """A copy of the reference's path to the IP's pin, toggled before the pause: the kit buffer,
    the deck's 10 fF and the pin's own load in pd (its 5 fF of wire, the inv_2 that starts the
    CML conversion with its output's load, and the retiming clock's inv_1)."""
    return [
        f"vreplica replica_refs 0 pulse(0 {{vddl}} 5n 100p 100p {0.5 / FREF - 100e-12:.6e} {1 / FREF:.6e})",
        "xbreplica replica_ref replica_refs vddl 0 sg13g2_buf_2",
        "xcwreplica replica_ref 0 cparasitic c=15f",
        "xireplica1 replica_refb replica_ref vddl 0 sg13g2_inv_2",
        "xireplica2 replica_reft replica_refb vddl 0 sg13g2_inv_2",
        "xireplica3 replica_ck replica_ref vddl 0 sg13g2_inv_1",
        "xcwreplicab replica_refb 0 cparasitic c=2f",
    ]


def chain_spans(taps, reads, settle):
    """Span from the first tap to the last in each read window, as the sum of the stage delays.

    A stage's delay is under a clock period even where the whole span is over it, so the sum
    needs no knowledge of how many periods the span holds.
    """
    total = np.zeros(len(reads))
    for first, last in zip(taps, taps[1:]):
        total += np.array(window_spans(first, last, reads, settle))
    return total.tolist()


def window_spans(first, last, reads, settle):
    """Mean time from a t0 edge to the next t8 edge, t8 edges taken inside each read window.

    A span is at most one t0 period, so each t8 edge pairs with the latest t0 edge before it.
    A window where t8 has fewer than two edges gives nan: at long spans the line's stages are
    too slow to carry a fast clock.
    """
    found = []
    for low, high in reads:
        ends = last[(last > low + settle) & (last < high)]
        if ends.size < 2:
            found.append(float("nan"))
            continue
        index = np.searchsorted(first, ends) - 1
        if np.any(index < 0):
            raise BenchError(f"a t8 edge in the window from {low:g} s has no t0 edge before it")
        found.append(float(np.mean(ends - first[index])))
    return found


DELAY_FINES = [0, 512, 1023]
# Wait after every code step of delay_table and delay_code before a window is read. After a fine
# step of 512 LSB (D x 1.3, as large as a coarse step) the span at slow still rose 19 ps at 8 ns,
# 2.9 ps at 11.2 ns and 0.54 ps at 13.9 ns, a tail of about 1.6 ns (scratch chain deck, coarse 0,
# fine 0 to 512, 2.975 GHz): an 8 ns wait left the two halves of the window 7 ps apart and stopped
# the hold bench. 16 ns leaves about 0.2 ps after such a step, and a coarse step, 2 ps at 12.2 ns
# (dline bench), about as little; a 64 LSB step at 8 ns would still leave about 2 ps.
LINE_SETTLE = 16e-9


def delay_table(env, clock):
    """Span at each coarse code and at fine codes DELAY_FINES, a row a coarse code.

    Spans are read at the clock they serve: at long spans a fast clock no longer passes, and
    those points read nan. The fine codes run up and down in turn (three coarse steps), each
    window read LINE_SETTLE after its step, coarse or fine, and checked to have settled to 1 ps.
    """
    points = [(coarse, fine) for coarse in range(4) for fine in (DELAY_FINES if coarse % 2 == 0 else DELAY_FINES[::-1])]
    waits = [0.0] + [LINE_SETTLE] * (len(points) - 1)
    found, seconds = spans(env, f"spans_{clock / 1e9:.3f}", points, clock, waits)
    table = dict(zip(points, found))
    return np.array([[table[(coarse, fine)] for fine in DELAY_FINES] for coarse in range(4)]), seconds


def delay_code(env, clock, table=None):
    """Coarse and fine delay code whose span is one prescaler period, away from both fine rails.

    Without a table, each coarse range is read at fine 512 alone, 2 periods after a 5 ns wait
    (a few per cent is enough to pick the range); the line's law (analog/dline.sp: D = Dc (1 +
    fine/1700), Dc = 1.30, 1.78, 2.44, 3.34 and a span a + b D) fitted to those spans gives the
    range and a first fine code. With a table from delay_table() at the same clock, the range
    and first code come from it. The fine code is then read at 64 and 128 LSB either side in one
    transient (LINE_SETTLE after each step), settled windows checked to 1 ps, and interpolated
    there: the servo, one LSB at a time, would take hundreds of cycles to remove what a first
    estimate leaves.
    """
    period = 2 / clock
    seconds = 0.0
    row = None
    if table is None:
        bottoms, divisor = np.array([1.30, 1.78, 2.44, 3.34]), 1700
        points = [(coarse, 512) for coarse in range(4)]
        found, seconds = spans(env, f"spans_{clock / 1e9:.3f}_scan", points, clock, [0.0] + [5e-9] * 3, periods=2,
                               check=False)
        found = np.array(found)
        ratios = bottoms * (1 + 512 / divisor)
        live = np.isfinite(found)
        if np.count_nonzero(live) < 2:
            raise BenchError(f"{np.count_nonzero(live)} coarse ranges carry {clock / 1e9:.3f} GHz at fine 512: "
                             f"{np.round(found * 1e12, 1).tolist()} ps")
        slope, offset = np.polyfit(ratios[live], found[live], 1)
        if not slope > 0:
            raise BenchError(f"the spans at fine 512 do not rise with the coarse code: {np.round(found * 1e12, 1).tolist()} ps")
        law = offset + slope * bottoms[:, None] * (1 + np.array(DELAY_FINES) / divisor)[None, :]
        coarse, fine = delay_range(law, DELAY_FINES, period)
    else:
        coarse, _ = delay_range(table, DELAY_FINES, period)
        fine, _ = fine_for(period, DELAY_FINES, table[coarse])
        row = table[coarse]
    wide = refine_points(coarse, fine, 128)
    near = refine_points(coarse, wide[1][1], 64)
    # centre first, then down and up: steps of 64 and one of 192
    ordered = [near[1], near[0], wide[0], near[2], wide[2]]
    found, more = spans(env, f"spans_{clock / 1e9:.3f}_{coarse}_local", ordered, clock, [0.0] + [LINE_SETTLE] * 4)
    seconds += more
    read = sorted(zip(ordered, found), key=lambda item: item[0][1])
    points, found = [point for point, _ in read], [span for _, span in read]
    fine = refined_fine(points, found, period, row)
    index = int(np.clip(np.searchsorted([point[1] for point in points], fine), 1, len(points) - 1))
    lsb = (found[index] - found[index - 1]) / (points[index][1] - points[index - 1][1])
    return coarse, fine, lsb, seconds


def refine_points(coarse, fine, step=64):
    """Three fine codes round the given one, inside the rails, for a local read of the span."""
    centre = min(max(fine, step), 1023 - step)
    return [(coarse, centre - step), (coarse, centre), (coarse, centre + step)]


def refined_fine(points, found, period, row=None):
    """Fine code whose span is the period, from the local read and the range's table row.

    The local read and the row's points, merged in order of fine code, are interpolated
    piecewise; outside them the nearer pair is extrapolated, and the code is held to the rails.
    """
    fines = [fine for _, fine in points]
    found = np.asarray(found, float)
    if found.size != len(fines) or np.any(np.isnan(found)) or np.any(np.diff(found) <= 0):
        raise BenchError(f"the local spans do not rise with the fine code: {np.round(found * 1e12, 1).tolist()}")
    merged = dict(zip(fines, found))
    if row is not None:
        for fine, span in zip(DELAY_FINES, np.asarray(row, float)):
            if np.isfinite(span) and fine not in merged:
                merged[fine] = span
    fines = np.array(sorted(merged), float)
    spans_ = np.array([merged[fine] for fine in sorted(merged)])
    if np.any(np.diff(spans_) <= 0):
        fines, spans_ = np.array([fine for _, fine in points], float), found
    index = int(np.clip(np.searchsorted(spans_, period), 1, spans_.size - 1))
    pair = slice(index - 1, index + 1)
    slope = (spans_[pair][1] - spans_[pair][0]) / (fines[pair][1] - fines[pair][0])
    fine = fines[pair][0] + (period - spans_[pair][0]) / slope
    return int(round(min(max(fine, 0), 1023)))


def delay_range(table, fines, target):
    """Coarse range whose fine code for the target span lies furthest from both rails, and that code.

    table holds a row of spans for each coarse code, at the fine codes given.
    """
    best = None
    for coarse, row in enumerate(np.asarray(table, float)):
        if np.any(np.isnan(row)) or np.any(np.diff(row) <= 0) or not (row[0] < target < row[-1]):
            continue
        fine = float(np.interp(target, row, fines))
        margin = min(fine - fines[0], fines[-1] - fine)
        if best is None or margin > best[2]:
            best = (coarse, fine, margin)
    if best is None:
        raise BenchError(f"no coarse range spans {target * 1e12:.1f} ps: {np.round(np.asarray(table) * 1e12, 1).tolist()}")
    return best[0], int(round(best[1]))
