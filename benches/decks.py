"""Deck pieces that the bench scripts share: supplies, drivers, kit cells, the divider chain, code decks.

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


def bench_main(name, main):
    """Run a bench script's main: a failed simulation or an unreadable figure ends it non-zero."""
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        sys.exit(f"{name} bench: {error}")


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

def dco_with_loads(buffer_sensor=False):
    """The DCO with its bias and its loads in the loop: the output buffer into 100 fF a side, and
    the prescaler into the delay line. The bias outputs these decks leave unused go into diodes.
    With buffer_sensor, the output buffer takes its supply through a 0 V source, vsoutbuf."""
    supply = ["vsoutbuf vcc vccoutbuf 0"] if buffer_sensor else []
    return [
        "xbias vcc 0 pd ibdco ibbuf ibpre ibdl ibdet ibmux ibc2c ibpd bias",
        *[f"xmd{k} {port} {port} 0 0 sg13_hv_nmos w=10u l=1u ng=2" for k, port in enumerate(("ibdet", "ibmux", "ibc2c", "ibpd"))],
        f"xdco vcc vddl 0 pd ibdco {ports('band')} {ports('fine')} dcop dcon dco",
        *supply,
        f"xoutbuf {'vccoutbuf' if buffer_sensor else 'vcc'} 0 pd ibbuf dcop dcon outp outn outbuf",
        "xcoutp outp 0 cap_cmim w=8.165u l=8.165u", "xcoutn outn 0 cap_cmim w=8.165u l=8.165u",
        "xprescaler vcc 0 pd ibpre dcop dcon prep pren prescaler",
        f"xdline vcc vddl 0 pd ibdl prep pren {ports('dlc')} {ports('dlf')} {TAPS} dline",
    ]


def window_frequencies(edges, reads, settle):
    """Frequency from the rising edges inside each read window, after its settling time."""
    return [measure.frequency(edges[(edges > low + settle) & (edges < high - 0.1e-9)]) for low, high in reads]


# ---------------------------------------------------------------- stepped transients
#
# A code deck is one transient from the supply ramp: the control script stops it at the end of
# each window, reads the window with meas, works out the next code, steps the code sources with
# alter and resumes. The script echoes each window's code; the bench then reads every window
# again from the waveform, and the code sources' own levels, in Python.

def vddl_level():
    try:
        return float(os.environ["SIGNOFF_VDDL"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_VDDL is not set: code decks run under signoff") from None


def stepped_sources(codes, vddl):
    """Driver sources for codes {name: value} that the script can step: a held pulse a bit."""
    sources = {}
    for name, value in codes.items():
        for port, bit in levels(name, value).items():
            level = (1 - bit) * vddl
            sources[port] = f"pulse({level:g} {level:g} 1 50p 50p 1 2)"
    return sources


def stepped_start(codes, vddl):
    """Script lines that record each code bit's source level as the deck starts."""
    return [f"let lv_{port} = {(1 - bit) * vddl:g}" for name, value in codes.items()
            for port, bit in levels(name, value).items()]


def step_code(name, variable, when, vddl):
    """Script lines that set code name to the script's variable at time when, a bit at a time.

    Each bit's source, the inverse of the bit, ramps from its level to the new one in 50 ps.
    """
    lines = []
    for bit in range(WIDTHS[name]):
        port = f"{name}{bit}"
        lines += [f"let nl = (1 - floor({variable} / {2 ** bit}) + 2 * floor({variable} / {2 ** (bit + 1)})) * {vddl:g}",
                  f"alter @v_{port}[pulse] = [ $&lv_{port} $&nl {when if isinstance(when, str) else f'{when:.9e}'} 50p 50p 1 2 ]",
                  f"let lv_{port} = nl"]
    return lines


def script_round(variable, expression, low, high):
    """Script lines that set variable to expression rounded to an integer and held to [low, high]."""
    return [f"let {variable} = floor({expression} + 0.5)",
            f"if {variable} < {low}", f"let {variable} = {low}", "end",
            f"if {variable} > {high}", f"let {variable} = {high}", "end"]


def script_frequency(index, low, high):
    """Script lines that read the frequency of v(dcod) from low to high into f{index} and lf{index}.

    The count of whole cycles comes from the first period, with half a period to spare, so a
    meas that finds no edge stops the deck (ngspice prints an error) rather than keep an old value.
    """
    j = index
    return [f"meas tran fa{j} when v(dcod)=0 rise=1 td={low:.9e}",
            f"meas tran fb{j} when v(dcod)=0 rise=2 td={low:.9e}",
            f"let fn{j} = floor(({high:.9e} - fa{j}) / (fb{j} - fa{j}) - 0.5)",
            f"if fn{j} < 2", f"echo Error: window {j} holds under three edges", f"let fn{j} = 2", "end",
            f"let fk{j} = fn{j} + 1",
            f"meas tran fc{j} when v(dcod)=0 rise=$&fk{j} td={low:.9e}",
            f"let f{j} = fn{j} / (fc{j} - fa{j})",
            f"let lf{j} = ln(f{j})"]


def code_windows(log, prefix, names, times=()):
    """Codes echoed by a stepped deck, one line 'prefix index code... time...' a window, in order:
    dicts of the names (integers) and times (seconds)."""
    found = {}
    fields = list(names) + list(times)
    for match in re.finditer(rf"(?m)^{prefix} (\S+)((?: \S+)*)\s*$", log):
        try:
            index = int(match.group(1))
            values = [float(value) for value in match.group(2).split()]
        except ValueError:
            raise BenchError(f"garbled window line: {match.group(0).strip()}") from None
        if len(values) != len(fields) or index in found or not all(np.isfinite(values)) or any(
                value != int(value) for value in values[:len(names)]):
            raise BenchError(f"garbled window line: {match.group(0).strip()}")
        found[index] = {field: (int(value) if field in names else value) for field, value in zip(fields, values)}
    if sorted(found) != list(range(len(found))) or not found:
        raise BenchError(f"windows echoed: {sorted(found)}, expected 0 to {len(found) - 1}")
    return [found[index] for index in range(len(found))]


def read_codes(columns, name, times, vddl):
    """Code name as the deck's sources held it at each time, from its bit nodes' levels."""
    codes = []
    for time in times:
        value = 0
        for bit in range(WIDTHS[name]):
            level = float(np.interp(time, columns["time"], columns[f"{name}{bit}"]))
            if 0.2 * vddl < level < 0.8 * vddl:
                raise BenchError(f"{name}{bit} sits at {level:.3f} V at {time:g} s, neither level")
            value |= int(level > vddl / 2) << bit
        codes.append(value)
    return codes


# DCO code deck: four band windows at fine 512, then fine windows in the chosen band, the last
# one at the code. The first two bands give the band law's slope; the band for the target is
# interpolated or extrapolated in log frequency from them, then by secant. After a step from
# band 30 to band 46 fine 649 the DCO was within 100 ppm in 1 ns and 17 ppm in 2 ns (scratch
# deck, tt): the settle times below, then the read.
DCO_BANDS = (16, 48)
DCO_BAND_WINDOW = (1.0e-9, 3.0e-9)      # settle, read: 2.7 cycles at 0.9 GHz
DCO_FINE_WINDOW = (1.5e-9, 3.0e-9)
DCO_LAST_WINDOW = (2.0e-9, 6.0e-9)
# the fine code's whole swing spans about 1.6 band steps (analog/dco.sp): the first fine step's gain
DCO_FINE_BANDS = 1.6
DCO_OFFSET = 32
DCO_AIM = 200e-6


def dco_plan():
    """Windows of the DCO code deck as (code step, read from, read to), and their kinds."""
    kinds = ["band"] * 4 + ["fine"] * 2 + ["last"]
    shapes = {"band": DCO_BAND_WINDOW, "fine": DCO_FINE_WINDOW, "last": DCO_LAST_WINDOW}
    return stepped_plan([shapes[kind] for kind in kinds]), kinds


def stepped_plan(shapes):
    """Windows (code step, read from, read to) for (settle, read) shapes, the first read at STARTED."""
    plan, end = [], 0.0
    for index, (settle, width) in enumerate(shapes):
        low = STARTED if index == 0 else end + settle
        plan.append((0.0 if index == 0 else end, low, low + width))
        end = low + width
    return plan


def dco_script(target, plan, vddl):
    """Control lines that step band and fine through the plan's windows towards the target."""
    lines = [f"let lnt = {np.log(target):.12g}", *stepped_start({"band": DCO_BANDS[0], "fine": 512}, vddl),
             "let wb0 = " + str(DCO_BANDS[0]), "let wf0 = 512"]
    for index, (begin, low, high) in enumerate(plan):
        j = index
        if index:
            lines += [f"stop when time = {high:.9e}", "resume"]
        lines += script_frequency(j, low, high)
        lines += [f"echo dco_window {j} $&wb{j} $&wf{j}"]
        if index + 1 == len(plan):
            break
        n = j + 1
        if j == 0:
            lines += [f"let wb1 = {DCO_BANDS[1]}", "let wf1 = 512"]
        elif j == 1:
            lines += [f"let sb = (lf1 - lf0) / {DCO_BANDS[1] - DCO_BANDS[0]}",
                      "if sb <= 0", "echo Error: the DCO does not rise with the band", "let sb = 0.02", "end",
                      *script_round("wb2", "wb1 + (lnt - lf1) / sb", 0, 63), "let wf2 = 512"]
        elif j == 2:
            # secant to the first-window band farther from this one, at least 16 bands away
            lines += [f"if abs(wb2 - {DCO_BANDS[0]}) >= abs(wb2 - {DCO_BANDS[1]})",
                      f"let sb = (lf2 - lf0) / (wb2 - {DCO_BANDS[0]})", "else",
                      f"let sb = (lf2 - lf1) / (wb2 - {DCO_BANDS[1]})", "end",
                      "if sb <= 0", "echo Error: the DCO does not rise with the band", "let sb = 0.02", "end",
                      *script_round("wb3", "wb2 + (lnt - lf2) / sb", 0, 63), "let wf3 = 512"]
        elif j == 3:
            lines += ["if wb3 <> wb2", "let sb = (lf3 - lf2) / (wb3 - wb2)", "end",
                      "if sb <= 0", "echo Error: the DCO does not rise with the band", "let sb = 0.02", "end",
                      *script_round("wb4", "wb3 + (lnt - lf3) / sb", 0, 63),
                      f"let sf = sb * {DCO_FINE_BANDS} / 1023",
                      *script_round("wf4", "512 + (lnt - lf3 - (wb4 - wb3) * sb) / sf", 0, 1023),
                      # DCO_OFFSET off the guess, so that the next step also gives the gain
                      f"if wf4 >= {DCO_OFFSET}", f"let wf4 = wf4 - {DCO_OFFSET}", "else",
                      f"let wf4 = wf4 + {DCO_OFFSET}", "end"]
        else:
            # Newton steps in the band, the gain from the last two reads once they lie 8 LSB apart
            lines += [f"if abs(wf{j} - wf{j - 1}) >= 8", f"if wb{j} = wb{j - 1}",
                      f"let sl = (lf{j} - lf{j - 1}) / (wf{j} - wf{j - 1})", "if sl > 0", "let sf = sl", "end",
                      "end", "end",
                      f"let wb{n} = wb{j}",
                      *script_round(f"wf{n}", f"wf{j} + (lnt - lf{j}) / sf", 0, 1023)]
        lines += [f"let code = wb{n}", *step_code("band", "code", high + 10e-12, vddl),
                  f"let code = wf{n}", *step_code("fine", "code", high + 10e-12, vddl)]
    return lines


class Codes(tuple):
    """A code function's return tuple, with what its last window read as attributes."""

    def carrying(self, other):
        """This tuple with the other's error, windows and drift."""
        for key in ("error", "windows", "drift"):
            if hasattr(other, key):
                setattr(self, key, getattr(other, key))
        return self


def dco_code(env, target, name="dco_code"):
    """Band and fine code for the target frequency, from one stepped transient of the DCO.

    Returns (band, fine, Hz a fine LSB there, CPU seconds); .error is the last window's
    frequency at the code over the target, less one, and .windows the codes and frequencies
    read. The band comes from windows at fine 512 (log frequency interpolated between bands),
    the fine code from Newton steps in that band, and a last window reads the code itself,
    which must lie within DCO_AIM of the target. The gain is read between the windows of the
    band furthest apart in fine code.
    """
    return dco_deck(env, target, name)[0]


def dco_deck(env, target, name, at_code=0.0, probes=(), buffer_sensor=False):
    """dco_code's transient, run on at the code past its last window until at_code seconds after
    that window's start (DCO_LAST_WINDOW's settle after the last code step).

    Returns dco_code's result and the span at the code (from the last window's start to the run's
    end). With probes (ngspice vectors), the deck also writes them over the whole run into
    {name}_probes.txt; with buffer_sensor the output buffer's supply runs through vsoutbuf. The
    code must hold through the read-on past the last window.
    """
    vddl = vddl_level()
    plan, kinds = dco_plan()
    start = {"band": DCO_BANDS[0], "fine": 512}
    inputs = {"pd": 0} | levels("dlc", 1) | levels("dlf", 512) | stepped_sources(start, vddl)
    lines = preamble(env, f"DCO code for {target / 1e9:.4f} GHz") + drivers(inputs) + dco_with_loads(buffer_sensor) + [
        "edco dcod 0 dcop dcon 1"]
    stop = max(plan[-1][2], plan[-1][1] + at_code)
    read_on = stop - plan[-1][2]
    bits = " ".join(f"v({name_}{bit})" for name_ in ("band", "fine") for bit in range(WIDTHS[name_]))
    control = [f"stop when time = {plan[0][2]:.9e}", tran(stop), *dco_script(target, plan, vddl),
               *(["resume"] if read_on else []), f"wrdata {name}.txt v(dcod) {bits}",
               *([f"wrdata {name}_probes.txt {' '.join(probes)}"] if probes else [])]
    log, seconds = run(env, name, lines, control)
    names = ["dco"] + [f"{name_}{bit}" for name_ in ("band", "fine") for bit in range(WIDTHS[name_])]
    columns = measure.read_wrdata(env["folder"] / f"{name}.txt", names)
    if columns["time"][-1] < stop * 0.999:
        raise BenchError(f"{name} ended at {columns['time'][-1]:g} s of {stop:g} s")
    echoed = code_windows(log, "dco_window", ["band", "fine"])
    if len(echoed) != len(plan):
        raise BenchError(f"{name}: {len(echoed)} windows echoed of {len(plan)}")
    middles = [(low + high) / 2 for _, low, high in plan] + ([plan[-1][2] + read_on / 2] if read_on else [])
    for key in ("band", "fine"):
        held = read_codes(columns, key, middles, vddl)
        if held != [window[key] for window in echoed] + ([echoed[-1][key]] if read_on else []):
            raise BenchError(f"{name}: the {key} sources held {held}, the script set {[w[key] for w in echoed]}"
                             + (" and kept the last through the read-on" if read_on else ""))
    edges = measure.crossings(columns["time"], columns["dco"], 0.0)
    found = window_frequencies(edges, [(low, high) for _, low, high in plan], 0.0)
    windows = [(window["band"], window["fine"], frequency) for window, frequency in zip(echoed, found)]
    band, fine, lsb = gain_at_last(windows)
    result = Codes((band, fine, lsb, seconds))
    result.error = windows[-1][2] / target - 1
    result.windows = windows
    if not abs(result.error) <= DCO_AIM:
        raise BenchError(f"{name}: band {band} fine {fine} reads {windows[-1][2] / 1e9:.6f} GHz, "
                         f"{result.error * 1e6:.0f} ppm from {target / 1e9:.6f} GHz")
    return result, (plan[-1][1], stop)


def gain_at_last(windows):
    """Code of the last window and the gain a fine LSB there, from the windows of its range.

    windows holds (band or coarse code, fine code, value) in order. The gain is the slope between
    the two windows of the last one's range whose fine codes lie furthest apart, at least 8 LSB.
    """
    group, fine, _ = windows[-1]
    same = [(code, value) for group_, code, value in windows if group_ == group]
    best = None
    for first in range(len(same)):
        for second in range(first + 1, len(same)):
            spread = abs(same[second][0] - same[first][0])
            if spread >= 8 and (best is None or spread > best[0]):
                best = (spread, same[first], same[second])
    if best is None:
        raise BenchError(f"no two windows in range {group} lie 8 fine LSB apart: {windows}")
    (code0, value0), (code1, value1) = best[1], best[2]
    gain = (value1 - value0) / (code1 - code0)
    if not gain > 0:
        raise BenchError(f"the figure does not rise with the fine code in range {group}: {windows}")
    return group, fine, gain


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


# Line code deck: the code first, then (for delay_table) the table, in one transient whose
# windows the script places as it goes. The deck starts LINE_OFFSET LSB below a code guessed off
# the line's law, held since the supply ramp, so that the first Newton step also gives the gain;
# it steps until the code stays, then reads on at it for LINE_LAST_READ periods in two halves.
# The wait after a step of d ps is LINE_DEAD + LINE_TAU ln(d / LINE_TOL), held to [LINE_TOL,
# LINE_SHARE d] (a read after a large step only steers the next, smaller one): after a fine step
# of 512 LSB (about 250 ps) the span at slow was still 19 ps off at 8 ns, 2.9 at 11.2 ns and 0.54
# at 13.9 ns (see LINE_SETTLE), about 250 ps exp(-(t - 3.7 ns) / 1.65 ns); at tt it settles
# faster (233 ps down: 12.8 ps at 6 ns, 2.9 at 8, 0.4 at 10; scratch deck). A range change
# counts as a step of a whole period.
LINE_READ = 3           # prescaler periods, one wavefront read by the script
LINE_LAST_READ = 6
LINE_TABLE_READ = 4
LINE_DEAD = 3.7e-9
LINE_TAU = 1.65e-9
LINE_TOL = 0.3e-12
LINE_SHARE = 0.05
LINE_STEPS = 5
LINE_OFFSET = 32
# The line's law for the guesses: D = Dc (1 + fine/1700) (analog/dline.sp) and a span of
# LINE_SPAN_D D^1.3, fitted to the tt code for 2.975 GHz (coarse 1, fine 243: 672.4 ps) and to
# 905.7 ps at fine 755 in the same range (scratch deck, tt). Coarse 0 fine 1023 read 743.8 ps
# there, as from Dc 1.373 where the design has 1.30: the first Newton step into range 0 at slow
# landed 172 LSB off its code with 1.30.
LINE_DC = (1.373, 1.78, 2.44, 3.34)
LINE_SPAN_D = 267e-12
LINE_POWER = 1.3
LINE_AIM = 1e-12


def line_guess(span, coarse, fine, period):
    """Range whose fine code for the period, scaled by the line's law from a span read at
    (coarse, fine), lies furthest from both rails, and that code held to the rails."""
    wanted = LINE_DC[coarse] * (1 + fine / 1700) * (period / span) ** (1 / LINE_POWER)
    best = None
    for range_, dc in enumerate(LINE_DC):
        guess = 1700 * (wanted / dc - 1)
        margin = min(guess, 1023 - guess)
        if best is None or margin > best[2]:
            best = (range_, guess, margin)
    return best[0], int(min(max(np.floor(best[1] + 0.5), 0), 1023))


def line_start(clock):
    """The deck's first code: LINE_OFFSET LSB below the law's guess for the clock (above, near 0)."""
    coarse, fine = line_guess(LINE_SPAN_D * LINE_DC[0] ** LINE_POWER, 0, 0, 2 / clock)
    return coarse, fine - LINE_OFFSET if fine >= LINE_OFFSET else fine + LINE_OFFSET


def line_wait(step):
    """Wait after a step of the span by step seconds before a read (the script's rule, in Python)."""
    return LINE_DEAD + LINE_TAU * np.log(min(max(step / LINE_TOL, 1.0), 1 / LINE_SHARE))


def table_points(fines=DELAY_FINES):
    """(coarse, fine) of the table's windows: the fine codes run up and down in turn."""
    fines = list(fines)
    return [(coarse, fine) for coarse in range(4) for fine in (fines if coarse % 2 == 0 else fines[::-1])]


def script_span(index, low, waves=1):
    """Script lines that read the span t0 to t8 of waves wavefronts from low into sp{index}.

    Each tap's edge is the first after the tap before it, so the span may pass a period. A meas
    that finds no edge (the line too slow to carry the clock) keeps its -1 and stops the deck.
    """
    j = index
    lines = [f"let sp{j} = 0"]
    for wave in range(1, waves + 1):
        for k in range(9):
            since = low if k == 0 else f"$&q{k - 1}"
            rise = wave if k == 0 else 1
            lines += [f"let q{k} = -1", f"meas tran q{k} when v(t{k}d)=0 rise={rise} td={since}",
                      f"if q{k} < 0", f"echo Error: tap {k} carries no edge in window {j}", "end"]
        lines.append(f"let sp{j} = sp{j} + (q8 - q0) / {waves}")
    return lines


def midway(time, clock):
    """The first time after the given one midway between two edges of the clock's pulse source
    (its edges fall every half period): a code step or a stop on an edge stopped ngspice
    (timestep too small at 1.5 GHz, where a window ended on one)."""
    half = 0.5 / clock
    return float(np.floor(time / half - 0.5 + 1e-6) + 1.5) * half


def script_midway(variable, expression, clock):
    """Script lines that set variable to midway() of expression."""
    half = 0.5 / clock
    return [f"let {variable} = (floor(({expression}) / {half:.12g} - 0.5 + 1e-6) + 1.5) * {half:.12g}"]


def step_at(index, clock, vddl):
    """Script lines that step the line to (wc{index}, wf{index}) midway between clock edges after
    the last window's end th{index - 1}, into ts{index}."""
    half = 0.5 / clock
    j = index
    return [*script_midway(f"ts{j}", f"th{j - 1}", clock),
            "let code = wc" + str(j), *step_code("dlc", "code", f"$&ts{j}", vddl),
            "let code = wf" + str(j), *step_code("dlf", "code", f"$&ts{j}", vddl)]


def line_script(clock, start, table, vddl):
    """Control lines of the line deck: the code's windows, placed and stepped as the reads come,
    then the table's at each coarse code and at the fine codes table (none if empty). Each window echoes 'line_window index coarse fine from to'.

    After the start window the range and fine code come from the line's law scaled to the read
    (line_guess in the script); then Newton steps in that range, the gain from the last two reads
    once they lie 8 LSB apart, else from the law (the span grows as (1700 + fine)^1.3). A code
    that stays is read on at once, and ends the code's windows.
    """
    period = 2 / clock
    lines = [f"let per = {period:.12g}", *stepped_start({"dlc": start[0], "dlf": start[1]}, vddl),
             f"let wc0 = {start[0]}", f"let wf0 = {start[1]}", "let done = 0",
             f"let tl0 = {STARTED:.9e}", f"let th0 = {midway(STARTED + LINE_READ * period, clock):.12g}",
             *script_span(0, "$&tl0"), "echo line_window 0 $&wc0 $&wf0 $&tl0 $&th0", *guess_lines(start)]
    for j in range(1, LINE_STEPS + 1):
        read = LINE_LAST_READ if j == LINE_STEPS else LINE_READ
        lines += ["if done = 0",
                  f"let dw = abs(wf{j} - wf{j - 1}) * gain", "let same = 0",
                  f"if wc{j} <> wc{j - 1}", "let dw = per", "end",
                  f"if wc{j} = wc{j - 1}", f"if wf{j} = wf{j - 1}", "let same = 1", "end", "end",
                  "if same = 1",
                  f"let tl{j} = th{j - 1}", *script_midway(f"th{j}", f"tl{j} + {LINE_LAST_READ} * per", clock),
                  "let done = 1",
                  "else",
                  *step_at(j, clock, vddl),
                  f"let ratio = dw / {LINE_TOL:g}", "if ratio < 1", "let ratio = 1", "end",
                  f"if ratio > {1 / LINE_SHARE:g}", f"let ratio = {1 / LINE_SHARE:g}", "end",
                  f"let tl{j} = ts{j} + {LINE_DEAD:g} + {LINE_TAU:g} * ln(ratio)",
                  *script_midway(f"th{j}", f"tl{j} + {read} * per", clock),
                  "end",
                  f"stop when time = $&th{j}", "resume",
                  *script_span(j, f"$&tl{j}"),
                  f"echo line_window {j} $&wc{j} $&wf{j} $&tl{j} $&th{j}",
                  f"let last = {j}",
                  f"let wc{j + 1} = wc{j}", f"let gain = {LINE_POWER} * sp{j} / (1700 + wf{j})",
                  f"if abs(wf{j} - wf{j - 1}) >= 8", f"if wc{j} = wc{j - 1}",
                  f"let gs = (sp{j} - sp{j - 1}) / (wf{j} - wf{j - 1})", "if gs > 0", "let gain = gs", "end",
                  "end", "end",
                  *script_round(f"wf{j + 1}", f"wf{j} + (per - sp{j}) / gain", 0, 1023),
                  "end"]
    if table:
        lines += ["let tq = th$&last"]
        for index, (coarse, fine) in enumerate(table_points(table)):
            k = LINE_STEPS + 1 + index
            lines += [f"let th{k - 1} = tq", f"let wc{k} = {coarse}", f"let wf{k} = {fine}", *step_at(k, clock, vddl),
                      f"let tl{k} = ts{k} + {LINE_SETTLE:g}",
                      *script_midway(f"th{k}", f"tl{k} + {LINE_TABLE_READ} * per", clock),
                      f"stop when time = $&th{k}", "resume",
                      f"let wi = last + {index + 1}", f"echo line_window $&wi $&wc{k} $&wf{k} $&tl{k} $&th{k}",
                      f"let tq = th{k}"]
    return lines


def line_stop(clock, table=()):
    """The longest the line deck can run: every code step a full wait, then the table."""
    period = 2 / clock
    stop = STARTED + LINE_READ * period + LINE_STEPS * (line_wait(1.0) + LINE_LAST_READ * period + period)
    if table:
        stop += len(table_points(table)) * (LINE_SETTLE + (LINE_TABLE_READ + 1) * period)
    return stop


def guess_lines(start):
    """Script lines of line_guess from the start window's span sp0 into wc1 and wf1, and the
    law's gain at the start code."""
    coarse, fine = start
    lines = ["let best = -1e9", f"let wanted = {LINE_DC[coarse] * (1 + fine / 1700):.12g} * exp(ln(per / sp0) / {LINE_POWER})",
             f"let gain = {LINE_POWER} * sp0 / {1700 + fine}"]
    for range_, dc in enumerate(LINE_DC):
        lines += [f"let guess = 1700 * (wanted / {dc} - 1)",
                  "let margin = guess", "if 1023 - guess < margin", "let margin = 1023 - guess", "end",
                  "if margin > best", "let best = margin", f"let wc1 = {range_}", "let pick = guess", "end"]
    # into another range, LINE_OFFSET off the guess, so that the next step also gives the gain
    return lines + [*script_round("wf1", "pick", 0, 1023), f"if wc1 <> {coarse}",
                    f"if wf1 >= {LINE_OFFSET}", f"let wf1 = wf1 - {LINE_OFFSET}", "else",
                    f"let wf1 = wf1 + {LINE_OFFSET}", "end", "end"]


class LineTable(np.ndarray):
    """delay_table's spans, a row a coarse code; .code holds the code read in the same transient."""


def line_deck(env, clock, table, name):
    """One stepped transient of the line: the code, then the table at the fine codes table (if
    any). Returns the table (or None) and the code as Codes, whose .error is the span at the code
    less the period."""
    vddl = vddl_level()
    period = 2 / clock
    start = line_start(clock)
    inputs = {"pd": 0, "hold": 1, "tsel0": 0, "tsel1": 0, "tsel2": 0} | stepped_sources(
        {"dlc": start[0], "dlf": start[1]}, vddl)
    half = 0.5 / clock
    plus = f"pulse(-0.3 0 0 30p 30p {half - 30e-12:.6e} {2 * half:.6e})"
    minus = f"pulse(0 -0.3 0 30p 30p {half - 30e-12:.6e} {2 * half:.6e})"
    lines = preamble(env, f"delay-line code for {clock / 1e9:.4f} GHz") + drivers(inputs) + cml_clock(plus, minus) + \
        bias_block(("ibdco", "ibbuf", "ibpd")) + divider_chain(counter=False) + \
        [f"et{k} t{k}d 0 t{k}p t{k}n 1" for k in range(9)]
    bits = " ".join(f"v({code}{bit})" for code in ("dlc", "dlf") for bit in range(WIDTHS[code]))
    control = [f"stop when time = {midway(STARTED + LINE_READ * period, clock):.12g}", tran(line_stop(clock, table)),
               *line_script(clock, start, table, vddl),
               f"wrdata {name}.txt {' '.join(f'v(t{k}d)' for k in range(9))} {bits}"]
    log, seconds = run(env, name, lines, control)
    names = [f"t{k}" for k in range(9)] + [f"{code}{bit}" for code in ("dlc", "dlf") for bit in range(WIDTHS[code])]
    columns = measure.read_wrdata(env["folder"] / f"{name}.txt", names)
    echoed = code_windows(log, "line_window", ["dlc", "dlf"], ["low", "high"])
    reads = [(window["low"], window["high"]) for window in echoed]
    if columns["time"][-1] < reads[-1][1] * 0.999 or any(high <= low for low, high in reads) or any(
            low < high for (_, high), (low, _) in zip(reads, reads[1:])):
        raise BenchError(f"{name}: windows out of order or past the run's end: {reads}")
    middles = [(low + high) / 2 for low, high in reads]
    for key in ("dlc", "dlf"):
        held = read_codes(columns, key, middles, vddl)
        if held != [window[key] for window in echoed]:
            raise BenchError(f"{name}: the {key} sources held {held}, the script set {[w[key] for w in echoed]}")
    edges = [measure.crossings(columns["time"], columns[f"t{k}"], 0.0) for k in range(9)]
    rows, code = line_reads(echoed, edges, period, table, name)
    result = Codes(tuple(code[:3]) + (seconds,)).carrying(code)
    if rows is not None:
        rows.code = result
    return rows, result


def line_reads(echoed, edges, period, table, name="line"):
    """The line deck's figures from its echoed windows and tap edges: the table at the fine codes
    table, a row a coarse code (None if table is empty), and the code as Codes (coarse, fine,
    s a fine LSB, 0), with .error, .drift and .windows.

    The code's last window is the one before the table's twelve, read in two halves that must
    agree within LINE_AIM, as must its span and the period; each table window's halves too.
    """
    last = len(echoed) - (len(table_points(table)) if table else 0) - 1
    if last < 1:
        raise BenchError(f"{name}: {len(echoed)} windows echoed")
    reads = [(window["low"], window["high"]) for window in echoed]
    found = chain_spans(edges, reads, 0.0)
    windows = [(window["dlc"], window["dlf"], span) for window, span in zip(echoed, found)]
    low, high = reads[last]
    halves = chain_spans(edges, [(low, (low + high) / 2), ((low + high) / 2, high)], 0.0)
    coarse, fine, lsb = gain_at_last(windows[:last + 1])
    result = Codes((coarse, fine, lsb, 0.0))
    result.error = windows[last][2] - period
    result.windows = windows[:last + 1]
    result.drift = halves[1] - halves[0]
    if not abs(result.drift) <= LINE_AIM:
        raise BenchError(f"{name}: the span at coarse {coarse} fine {fine} moves from {halves[0] * 1e12:.2f} to "
                         f"{halves[1] * 1e12:.2f} ps across its window: the line had not settled")
    if not abs(result.error) <= LINE_AIM:
        raise BenchError(f"{name}: coarse {coarse} fine {fine} gives {windows[last][2] * 1e12:.2f} ps, "
                         f"{result.error * 1e12:.2f} ps from the period")
    if not table:
        return None, result
    read = {(window["dlc"], window["dlf"]): span for window, span in zip(echoed[last + 1:], found[last + 1:])}
    if sorted(read) != sorted(table_points(table)):
        raise BenchError(f"{name}: the table windows held {sorted(read)}")
    for (low, high), window in zip(reads[last + 1:], echoed[last + 1:]):
        first, second = chain_spans(edges, [(low, (low + high) / 2), ((low + high) / 2, high)], 0.0)
        if np.isfinite(first) and np.isfinite(second) and abs(first - second) > LINE_AIM:
            raise BenchError(f"{name}: the span at coarse {window['dlc']} fine {window['dlf']} moves from "
                             f"{first * 1e12:.2f} to {second * 1e12:.2f} ps across its window: the line had not settled")
    rows = np.array([[read[(coarse_, fine_)] for fine_ in table] for coarse_ in range(4)]).view(LineTable)
    return rows, result


def delay_table(env, clock, fines=DELAY_FINES):
    """Span at each coarse code and at the fine codes given, a row a coarse code, and CPU seconds.

    Spans are read at the clock they serve: at long spans a fast clock no longer passes, and
    those points read nan. The fine codes run up and down in turn (three coarse steps), each
    window read LINE_SETTLE after its step, coarse or fine, and checked to have settled to
    LINE_AIM. The transient finds the code first (as delay_code), and the table carries it as .code.
    """
    if not fines:
        raise BenchError("a span table needs a fine code")
    table, _ = line_deck(env, clock, tuple(fines), f"line_table_{clock / 1e9:.3f}")
    return table, table.code[3]


def delay_code(env, clock, table=None):
    """Coarse and fine delay code whose span is one prescaler period, Codes (coarse, fine, s a
    fine LSB, CPU seconds), from one stepped transient of the line with its loads.

    With a table from delay_table() at the same clock, the code it carries is returned, at no
    further CPU. Without, the deck reads line_start() settled from the supply ramp, takes the
    range and code from the line's law scaled to that read, and steps the fine code by Newton's
    rule until it stays; the window read on at the code gives the span's error (.error), which
    must lie within LINE_AIM, as must the drift between its halves (.drift).
    """
    if table is not None:
        code = getattr(table, "code", None)
        if code is None:
            raise BenchError("the table carries no code: delay_table() reads both in one transient")
        return Codes(tuple(code[:3]) + (0.0,)).carrying(code)
    return line_deck(env, clock, (), f"line_code_{clock / 1e9:.3f}")[1]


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
