"""Random jitter of the locked loop, by source: an estimate from .noise and impulse sensitivity.

ngspice has no periodic noise analysis, so the figure here is an estimate built in two steps, and
says so wherever it is printed.

Sources, each measured on transistors at the corner (the decks are written into the run folder):

  dco     One transient of the DCO takes KICKS small charge kicks across stage 0,
          alternately +q and -q, each at a new phase of the cycle; the shift of the edges after
          each kick gives the impulse sensitivity h(x) (seconds per coulomb of differential charge,
          x the phase after a rising zero crossing of r0p - r0n). Then .noise, at PHASES bias
          points of the same cycle (the six ring nodes held by sources at the transient's values,
          the bias current a noiseless source), gives the one-sided PSD S(x, f) of the
          differential noise current i_p - i_n into stage 0. With tau the DCO's time error,

              S_tau'(f) = 3/4 mean_x[h(x)^2 S(x, f)],   S_tau(f) = S_tau'(f) / (2 pi f)^2

          (the three stages alike by the ring's symmetry; h is per differential charge, hence
          the (1/2)^2 on i_p - i_n). The common-mode part is left out. Stage 0's tails (main,
          band, fine) are held as well in that .noise, so their noise is not in S; it is taken
          as slow noise instead: the same transient steps a current into each tail node and reads
          the frequency's sensitivity K, and .noise gives each tail's current PSD S_t:
          S_tau' += 3 sum (K / f0)^2 S_t. The rms weighting of the remaining flicker at the
          ring nodes assumes each slow source keeps one sign over the cycle: an upper estimate.
  bias    .noise of the bias block alone gives the PSD of its DCO output current, held at the
          DCO pin's voltage; the same transient steps that current (STEPS) and gives the
          frequency's sensitivity K. S_tau = (K / f0)^2 S_I / (2 pi f)^2.
  pd      .noise of the detector at the divider input's balanced point (reference low: the latch
          transparent), at the latch's differential node and referred to the divider input; a
          short transient of a divider edge from a kit buffer gives both slopes at the crossing.
          Where the small-signal gain exceeds the edge's gain (low frequencies, at a balance the
          edge passes in a moment) the noise counts at the input over the input's slope, elsewhere
          at the latch over its slope (edge_jitter). White from one reference edge to the next.
  divider The delay line's input buffer (t0) as the path's stage: one transient at fout/2 kicks
          across t0 at a new offset from the input edge in each cycle, which gives the stage's
          sensitivity h(t) around its edge; .noise with t0 held at its crossing gives the
          current PSD S(f). Per edge (S_white/8) int h^2 dt, and slow noise moves the edge by
          int h dt (i_p - i_n)/2. The path from the DCO to the detector passes DIVIDER_STAGES
          stages (prescaler, buffer, at most seven line stages, phase mux, CML-to-CMOS), taken as
          independent and like the buffer; the faster prescaler, mux and CML-to-CMOS make this an
          upper estimate.

Loop. The bang-bang detector is linearised (Booton): a decision of +-1 on a phase error e with
Gaussian spread sigma has the mean sqrt(2/pi) e / sigma, so the gain is K_bb = sqrt(2/pi)/sigma
(1/(sqrt(2 pi) sigma) for a 0/1 decision: the same law), and what the gain does not explain is a
white residue of variance 1 - 2/pi, input-referred (pi/2 - 1) sigma^2. sigma is the rms error at
the detector, which the loop itself sets: the figures are iterated until sigma is consistent.
One reference cycle T, the tracking gear's proportional step kp and integral kp / 2^shift (LSB),
g = T lsb/f0 seconds of drift a cycle per LSB, and L cycles from the edge whose decision it is to
the first edge its code moves:

    G(z) = K_bb g (kp + ki / (1 - z^-1)) z^-L / (1 - z^-1)

DCO and bias noise reach the output through 1/(1 + G), divider, detector and the bang-bang
residue through G/(1 + G). The detector sees the DCO noise sampled once a reference cycle, so its
spectrum is folded for sigma; the output's is not. Random jitter is the output's time error
integrated from 10 kHz to 50 MHz. The limit cycle (noiseless loop, continuous code) and the
delta-sigma's dither (first order, 4 bits, reference rate) are deterministic and given apart.

Run by hand (budget() outside signoff, in the environment signoff sets) at tt, slow and fast,
2.975 GHz, the tracking gear, 283, 237 and 328 CPU seconds: the free DCO at 1 MHz -74.9, -73.7
and -74.5 dBc/Hz, nearly all the ring nodes' white noise; the linearised loop 24 to 31 kHz wide
with 22 to 24 dB of peaking, so valid is False and rj (740 to 1320 ps) only says how far the loop
is from following the DCO. The model bench (benches/model.py) runs it at every corner. The held
DCO's .noise operating points start from the node voltages of the running DCO in the impulse-
sensitivity transient (.nodeset): at fast (-40 C) ngspice finds none from its default start.
"""

import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

FREF = 100e6
T_REF = 1.0 / FREF
BAND = (10e3, 50e6)                     # rj band
NOISE_FREQUENCIES = (1e3, 10e9, 5)      # .noise sweep: from, to, points a decade
KICKS = 22                              # charge kicks in the one transient
KICK_CHARGE = 1.5e-15                   # C: about 5 % of the ring node's swing charge
KICK_WIDTH = 20e-12                     # triangle base
KICK_SPACING = 6                        # ring periods from one kick to the next: 3 to settle, 3 to read
HARMONICS = 6                           # Fourier terms of h(x) fitted to the kicks
PHASES = 12                             # bias points a cycle for .noise
KICK_START = 45e-9                      # the DCO is within 100 ppm from 41 ns at every corner
# current steps after the kicks, one after another: node, step (A), settling time (s). The
# bias pin's follower settles with about 3 ns; a tail node at once. Each frequency is read over
# STEP_READ after its settling, against the one read before the step.
STEPS = (("ibd", 1e-6, 6e-9), ("em0", 4e-6, 2e-9), ("eb0", 4e-6, 2e-9), ("et0", 1e-6, 2e-9))
STEP_READ = 4e-9
TAILS = ("em0", "eb0", "et0")           # stage 0's main, band and fine tails
DIVIDER_STAGES = 11
LINE_KICKS = 21                         # one a cycle of the line's input, each at a new offset
LINE_OFFSET_FIRST = -40e-12             # kick offsets from the input's edge
LINE_OFFSET_STEP = 10e-12
LINE_KICK_CHARGE = 0.2e-15
FIT_KEYS = ("fout_hz", "lsb_hz", "kp_lsb", "ki_shift", "latency_cycles")
FRACTION_BITS = 4                       # pi_filter's delta-sigma


class NoiseError(ValueError):
    """Input that can't give a noise figure, or a run that gave nothing to measure."""


# ------------------------------------------------------------------ loop


def check_fit(fit):
    """The loop's numbers, checked: a missing, non-finite or non-positive value fails."""
    missing = [key for key in FIT_KEYS if key not in fit]
    if missing:
        raise NoiseError(f"fit lacks {', '.join(missing)}")
    values = {key: float(fit[key]) for key in FIT_KEYS}
    for key, value in values.items():
        if not np.isfinite(value) or value < 0 or (value == 0 and key != "ki_shift"):
            raise NoiseError(f"fit {key} = {fit[key]!r} is not a positive number")
    if values["lsb_hz"] > 0.01 * values["fout_hz"]:
        raise NoiseError(f"a fine LSB of {values['lsb_hz']:g} Hz at {values['fout_hz']:g} Hz is not a fine step")
    return values


def drift_per_lsb(fit):
    """Seconds a reference cycle by which one fine LSB moves the divider edge."""
    return T_REF * fit["lsb_hz"] / fit["fout_hz"]


def bb_gain(sigma):
    """Linearised gain of a +-1 decision on a Gaussian error of rms sigma (per second)."""
    if not sigma > 0:
        raise NoiseError(f"no detector gain at an rms error of {sigma!r} s")
    return np.sqrt(2.0 / np.pi) / sigma


BB_RESIDUE = 1.0 - 2.0 / np.pi           # variance of the decision that the gain leaves


def open_loop(f, fit, kbb):
    """G at frequencies f (Hz, under FREF/2) for detector gain kbb."""
    z1 = np.exp(-2j * np.pi * np.asarray(f, float) * T_REF)
    kp = fit["kp_lsb"]
    ki = kp / 2.0 ** fit["ki_shift"]
    return kbb * drift_per_lsb(fit) * (kp + ki / (1 - z1)) * z1 ** fit["latency_cycles"] / (1 - z1)


def transfers(f, fit, kbb):
    """|1/(1+G)|^2 (DCO side) and |G/(1+G)|^2 (detector side) at frequencies f."""
    g = open_loop(f, fit, kbb)
    return np.abs(1 / (1 + g)) ** 2, np.abs(g / (1 + g)) ** 2


def integrate(f, psd, low, high):
    """Integral of a one-sided PSD over [low, high], trapezoidal in log f on the grid f."""
    f, psd = np.asarray(f, float), np.asarray(psd, float)
    if f.shape != psd.shape or f.size < 2 or np.any(np.diff(f) <= 0) or f[0] > low * (1 + 1e-9) or f[-1] < high * (1 - 1e-9):
        raise NoiseError(f"a PSD on {f.size} points from {f[0] if f.size else 0:g} Hz can't be integrated "
                         f"from {low:g} to {high:g} Hz")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise NoiseError("a PSD value is negative or not finite")
    inside = (f > low * (1 + 1e-9)) & (f < high * (1 - 1e-9))
    grid = np.concatenate(([max(low, f[0])], f[inside], [min(high, f[-1])]))
    values = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(psd, 1e-300))))
    return float(np.trapezoid(values * grid, np.log(grid)))


def folded(f, tau_psd):
    """One-sided PSD seen once a reference cycle: the continuous PSD tau_psd (a function of
    frequency) folded onto [0, FREF/2]."""
    total = np.zeros_like(np.asarray(f, float))
    for k in range(0, 60):
        total += tau_psd(np.abs(f - k * FREF)) if k else tau_psd(f)
        if k:
            total += tau_psd(f + k * FREF)
    return total


def closed_loop(fit, dco, bias, sigma_divider, sigma_pd, divider_slow=None, grid=None, tolerance=1e-5,
                strict=True):
    """Output phase noise by source with the detector gain consistent with its input.

    dco and bias are functions of frequency giving the free-running one-sided PSD of the DCO's
    time error (s^2/Hz); sigma_divider and sigma_pd the rms time noise at the detector (s, white
    from one reference edge to the next); divider_slow, where given, the divider path's slow
    (flicker) time noise as a one-sided PSD at the detector. A linearised loop that peaks over
    20 dB is no ground for an estimate and fails, unless strict is False (a hand run's look).
    Returns a dict: sigma (s), kbb, grid f, and per source
    the output's one-sided time-error PSD and its rms over BAND.
    """
    fit = check_fit(fit)
    for name, value in (("divider", sigma_divider), ("pd", sigma_pd)):
        if not (np.isfinite(value) and value >= 0):
            raise NoiseError(f"{name} jitter {value!r} s is not a number")
    f = np.logspace(np.log10(BAND[0]) - 1, np.log10(FREF / 2), 600) if grid is None else np.asarray(grid, float)
    f = f[f <= FREF / 2]
    free = {"dco": dco, "bias": bias}
    for name, source in free.items():
        probe = np.asarray(source(f), float)
        if probe.shape != f.shape or not np.all(np.isfinite(probe)) or np.any(probe < 0):
            raise NoiseError(f"the {name} PSD is not a non-negative number at every frequency")
    slow = np.zeros_like(f) if divider_slow is None else np.asarray(divider_slow(f), float)
    if slow.shape != f.shape or not np.all(np.isfinite(slow)) or np.any(slow < 0):
        raise NoiseError("the divider's slow noise is not a non-negative number at every frequency")
    white = {"divider": 2 * sigma_divider ** 2 / FREF + slow, "pd": 2 * sigma_pd ** 2 / FREF}
    sampled = folded(f, lambda x: dco(x) + bias(x))
    sigma = 1e-12
    for _ in range(200):
        kbb = bb_gain(sigma)
        s2, t2 = transfers(f, fit, kbb)
        residue = 2 * BB_RESIDUE / (kbb ** 2 * FREF)
        error = s2 * (sampled + white["divider"] + white["pd"]) + t2 * residue
        new = np.sqrt(integrate(f, error, f[0], f[-1]))
        if not np.isfinite(new) or new <= 0:
            raise NoiseError("the detector's rms error did not come out a number")
        if abs(np.log(new / sigma)) < tolerance:
            sigma = new
            break
        sigma = np.sqrt(sigma * new)                # geometric damping: sigma^2 goes as sigma
    else:
        raise NoiseError(f"the detector's rms error did not converge (last {sigma:g} s): no consistent linear"
                         " loop, as where the steps are so large that the loop limit-cycles")
    kbb = bb_gain(sigma)
    s2, t2 = transfers(f, fit, kbb)
    peaking = 10 * np.log10(np.max(s2))
    if peaking > 20 and strict:
        raise NoiseError(f"the linearised loop peaks {peaking:.0f} dB at a detector rms error of {sigma * 1e12:.3g} ps:"
                         " no estimate")
    out = {"dco": s2 * dco(f), "bias": s2 * bias(f), "divider": t2 * white["divider"], "pd": t2 * white["pd"],
           "bang_bang": t2 * 2 * BB_RESIDUE / (kbb ** 2 * FREF)}
    rms = {name: np.sqrt(integrate(f, psd, *BAND)) for name, psd in out.items()}
    bandwidth = f[np.argmax(t2 < 0.5)] if np.any(t2 < 0.5) else float("nan")
    return {"sigma": sigma, "kbb": kbb, "f": f, "psd": out, "rms": rms, "bandwidth": bandwidth, "peaking_db": peaking}


def phase_noise_dbc(tau_psd, fout):
    """Single-sideband phase noise L(f), dBc/Hz, of a one-sided time-error PSD at carrier fout."""
    return 10 * np.log10(np.maximum((2 * np.pi * fout) ** 2 * np.asarray(tau_psd, float) / 2, 1e-300))


def white_fm(level_dbc, offset, fout):
    """Time-error PSD of a white-FM oscillator whose phase noise is level_dbc at offset."""
    scale = 2 * 10 ** (level_dbc / 10) * offset ** 2 / (2 * np.pi * fout) ** 2
    return lambda f: scale / np.asarray(f, float) ** 2


# ------------------------------------------------------------------ deterministic parts


def limit_cycle(fit, cycles=6000, offsets=8):
    """rms phase error (s) of the noiseless tracking gear with a continuous code, worst over
    frequency offsets across one LSB. With L = m + a, the code u[n] that the decision on e[n]
    sets moves the edges as in model/gears.py:

        e[n+1] = e[n] - g ((1 - a) u[n+1-m] + a u[n-m])
    """
    fit = check_fit(fit)
    g = drift_per_lsb(fit)
    kp = fit["kp_lsb"]
    ki = kp / 2.0 ** fit["ki_shift"]
    whole = int(np.floor(fit["latency_cycles"]))
    part = fit["latency_cycles"] - whole
    if whole < 1:
        raise NoiseError("a latency under one cycle: the decision can't move the edge it was taken on")
    worst = 0.0
    for offset in np.arange(offsets) / offsets:
        e = np.zeros(cycles)
        u = np.zeros(cycles)
        integral = offset                       # the integral starts at the code of no drift
        for n in range(cycles - 1):
            sign = 1.0 if e[n] >= 0 else -1.0
            integral += ki * sign
            u[n] = integral + kp * sign - offset
            first = u[n + 1 - whole] if n + 1 - whole >= 0 else 0.0
            second = u[n - whole] if n - whole >= 0 else 0.0
            e[n + 1] = e[n] - g * ((1 - part) * first + part * second)
        tail = e[cycles // 2:]
        worst = max(worst, float(np.std(tail)))
    return worst


def dsm_dither(fit, bits=FRACTION_BITS):
    """rms phase (s) that the first-order delta-sigma's code dither leaves, worst over the
    fractions of one LSB, open loop: its pattern repeats within 2^bits cycles, far inside the
    loop's bandwidth the other way round, so the loop does not take it out."""
    fit = check_fit(fit)
    g = drift_per_lsb(fit)
    levels = 1 << bits
    worst = 0.0
    for fraction in range(1, levels):
        residue, error = 0, []
        total = 0.0
        for _ in range(4 * levels):
            value = fraction + residue
            residue = value % levels
            total += (value // levels) - fraction / levels
            error.append(total)
        error = np.asarray(error) * g
        worst = max(worst, float(np.std(error)))
    return worst


# ------------------------------------------------------------------ impulse sensitivity


def kick_shifts(rising, falling, kicks, period, settle=3):
    """Shift of the edge train at each kick (s, later positive), and the kick's phase in [0, 1).

    rising and falling are the zero crossings of the kicked stage's differential voltage. Around
    each kick the edges from the kick before (after settle periods) and those up to the next
    kick are fitted by one line with a step at the kick: t = a + b [falling] + p n + shift
    [after], n the half-period count. The phase is from the last rising edge before the kick.
    """
    rising, falling, kicks = (np.sort(np.asarray(x, float)) for x in (rising, falling, kicks))
    if not period > 0 or kicks.size < 2 or rising.size < 4:
        raise NoiseError(f"{kicks.size} kicks and {rising.size} edges at a period of {period!r} s: nothing to fit")
    edges = np.concatenate((rising, falling))
    fall = np.concatenate((np.zeros(rising.size), np.ones(falling.size)))
    order = np.argsort(edges)
    edges, fall = edges[order], fall[order]
    shifts, phases = [], []
    bounds = np.concatenate(([kicks[0] - (kicks[1] - kicks[0])], kicks, [kicks[-1] + (kicks[-1] - kicks[-2])]))
    for j, kick in enumerate(kicks):
        before = (edges > bounds[j] + settle * period) & (edges < kick - 0.05 * period)
        after = (edges > kick + settle * period) & (edges < bounds[j + 2] - 0.05 * period)
        if np.count_nonzero(before) < 3 or np.count_nonzero(after) < 3:
            raise NoiseError(f"kick {j} at {kick:g} s has too few edges around it to fit")
        used = before | after
        t = edges[used]
        n = np.round((t - t[0]) / (period / 2))
        design = np.column_stack((np.ones(t.size), fall[used], n, after[used].astype(float)))
        solution, *_ = np.linalg.lstsq(design, t, rcond=None)
        shifts.append(solution[3])
        last = rising[rising < kick]
        if last.size == 0:
            raise NoiseError(f"kick {j} at {kick:g} s comes before the first rising edge")
        phases.append(((kick - last[-1]) / period) % 1.0)
    return np.asarray(shifts), np.asarray(phases)


def fourier_fit(phases, values, harmonics=HARMONICS):
    """Coefficients of a Fourier series in phase x (period 1) fitted to values, least squares."""
    phases, values = np.asarray(phases, float), np.asarray(values, float)
    if phases.shape != values.shape or phases.size < 2 * harmonics + 3 or not np.all(np.isfinite(values)):
        raise NoiseError(f"{phases.size} points can't give {harmonics} harmonics")
    coefficients, *_ = np.linalg.lstsq(fourier_basis(phases, harmonics), values, rcond=None)
    return coefficients


def fourier_basis(phases, harmonics):
    columns = [np.ones_like(phases)]
    for m in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * m * phases), np.sin(2 * np.pi * m * phases)]
    return np.column_stack(columns)


def fourier_value(coefficients, phases):
    harmonics = (len(coefficients) - 1) // 2
    return fourier_basis(np.asarray(phases, float), harmonics) @ coefficients


def ring_timing_psd(h, current_psd, stages=3):
    """S_tau' (s^2/s per Hz, one-sided) from the sensitivity h at each bias point (s/C, differential
    charge) and the PSD of i_p - i_n there, current_psd[point, frequency] (A^2/Hz)."""
    h = np.asarray(h, float)
    current_psd = np.asarray(current_psd, float)
    if current_psd.ndim != 2 or current_psd.shape[0] != h.size or h.size < 4:
        raise NoiseError(f"{h.size} sensitivities for a PSD table of shape {current_psd.shape}")
    if not np.all(np.isfinite(current_psd)) or np.any(current_psd < 0) or not np.all(np.isfinite(h)):
        raise NoiseError("a sensitivity or PSD value is not finite")
    return stages * np.mean(h[:, None] ** 2 * current_psd, axis=0) / 4


def timing_from_rate(f_grid, rate_psd):
    """Function f -> S_tau(f) = S_tau'(f) / (2 pi f)^2, log-interpolated, flat past the grid's ends."""
    f_grid, rate_psd = np.asarray(f_grid, float), np.asarray(rate_psd, float)
    if f_grid.size < 2 or np.any(np.diff(f_grid) <= 0) or np.any(rate_psd <= 0) or not np.all(np.isfinite(rate_psd)):
        raise NoiseError("a timing-rate PSD needs rising frequencies and positive values")

    def psd(f):
        f = np.asarray(f, float)
        rate = np.exp(np.interp(np.log(np.maximum(f, 1e-3)), np.log(f_grid), np.log(rate_psd)))
        return rate / (2 * np.pi * np.maximum(f, 1e-3)) ** 2
    return psd


def crossing_slope(time, value, rising=True):
    """Mean slope (V/s) of value at its zero crossings in one direction, from the two samples
    either side of each."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    above = value > 0
    index = np.nonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))[0]
    if index.size == 0:
        raise NoiseError("no crossing to take a slope from")
    slopes = (value[index + 1] - value[index]) / (time[index + 1] - time[index])
    return float(np.mean(np.abs(slopes)))


def edge_jitter(f, out_density, in_density, slope_in, slope_out):
    """rms time noise (s) of an edge through a block, from its output noise density and the same
    referred to its input (units per root hertz), and the input's and output's slopes at the
    edge. Where the small-signal gain out/in exceeds the edge's gain slope_out/slope_in (the
    low frequencies, at a balanced point whose gain the edge never sees), the noise counts
    referred to the input over the input's slope; elsewhere at the output over its slope."""
    f, out_density, in_density = (np.asarray(x, float) for x in (f, out_density, in_density))
    if f.shape != out_density.shape or f.shape != in_density.shape or np.any(in_density <= 0):
        raise NoiseError("output and input noise densities must share the frequencies and be positive")
    if not (slope_in > 0 and slope_out > 0):
        raise NoiseError(f"slopes {slope_in!r} and {slope_out!r} V/s must be positive")
    gain = np.maximum(out_density / in_density, slope_out / slope_in)
    return np.sqrt(integrate(f, (out_density / gain) ** 2, f[0], f[-1])) / slope_in


def integrated_rms(f, density):
    """rms of a one-sided spectral density given in units per root hertz (ngspice's onoise)."""
    f, density = np.asarray(f, float), np.asarray(density, float)
    return np.sqrt(integrate(f, density ** 2, f[0], f[-1]))


# ------------------------------------------------------------------ decks


def probe_subckt(netlist, name, nodes):
    """The block's subcircuit from the netlist text with internal nodes brought out as ports, as
    name_probe: the same devices, so a deck can kick or hold those nodes."""
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s(.*?)^\.ends[^\n]*", netlist)
    if not match:
        raise NoiseError(f"the netlist has no subcircuit {name}")
    body = match.group(0)
    lines = body.splitlines()
    header, rest = [lines[0]], lines[1:]
    while rest and rest[0].startswith("+"):
        header.append(rest.pop(0))
    ports = " ".join([header[0].split(None, 2)[2]] + [line[1:] for line in header[1:]]).split()
    body_nodes = {token.lower() for line in rest for token in line.split()[1:]}
    for node in nodes:
        if node.lower() not in body_nodes:
            raise NoiseError(f"{name} has no node {node}")
    text = "\n".join(rest)
    text = re.sub(r"(?im)^\.ends[^\n]*", f".ends {name}_probe", text)
    return f".subckt {name}_probe {' '.join(ports + list(nodes))}\n{text}\n"


RING = ("r0p", "r0n", "r1p", "r1n", "r2p", "r2n")
UNUSED = ("ibdl", "ibdet", "ibmux", "ibc2c", "ibpd")


def subckt_nodes(netlist, name):
    """Ports and internal nodes of a subcircuit in the netlist text, from its element lines
    (x, r, c, l, d, m, v, i); another element kind fails."""
    match = re.search(rf"(?ims)^\.subckt\s+{name}\s(.*?)^\.ends", netlist)
    if not match:
        raise NoiseError(f"the netlist has no subcircuit {name}")
    lines = []
    for line in match.group(0).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    ports = lines[0].split()[2:]
    counts = {"r": 2, "c": 2, "l": 2, "d": 2, "v": 2, "i": 2, "m": 4}
    nodes = set()
    for line in lines[1:]:
        tokens = line.split()
        if not tokens or tokens[0][0] in "*.$":
            continue
        kind = tokens[0][0].lower()
        if kind == "x":
            plain = [token for token in tokens[1:] if "=" not in token]
            nodes.update(token.lower() for token in plain[:-1])
        elif kind in counts:
            nodes.update(token.lower() for token in tokens[1:1 + counts[kind]])
        else:
            raise NoiseError(f"{name}: element {tokens[0]} is of a kind whose nodes this reader does not know")
    internal = sorted(nodes - {port.lower() for port in ports} - {"0", "gnd"})
    return [port.lower() for port in ports], internal


def snapshot_lines(nodes, at):
    """meas lines that read each node's voltage at time at, as ns0, ns1, ..."""
    return [f"meas tran ns{k} find v({node}) at={at:.6e}" for k, node in enumerate(nodes)]


def snapshot_values(log, nodes):
    """The voltages that snapshot_lines() printed, by node; a node without one fails."""
    found = dict(re.findall(r"(?m)^\s*(ns\d+)\s*=\s*([-+0-9.eE]+)", log))
    values = {}
    for k, node in enumerate(nodes):
        if f"ns{k}" not in found:
            raise NoiseError(f"the transient gave no voltage for {node}")
        values[node] = float(found[f"ns{k}"])
    return values


def nodeset_lines(values, per_line=6):
    """.nodeset cards for the given node voltages."""
    items = [f"v({node})={value:.6f}" for node, value in values.items()]
    return [".nodeset " + " ".join(items[k:k + per_line]) for k in range(0, len(items), per_line)]


def code_inputs(fit):
    import decks
    return {"pd": 0} | decks.levels("band", int(fit["band"])) | decks.levels("fine", int(fit["fine"]))


def kick_schedule(fout):
    period = 1.0 / fout
    start = KICK_START
    spacing = (KICK_SPACING + 1.0 / KICKS) * period
    times = start + spacing * np.arange(KICKS)
    charges = KICK_CHARGE * np.where(np.arange(KICKS) % 2 == 0, 1.0, -1.0)
    return times, charges


def kick_source(times, charges):
    peak = 2 * np.asarray(charges) / KICK_WIDTH
    points = ["0 0"]
    for time, current in zip(times, peak):
        points += [f"{time - KICK_WIDTH / 2:.6e} 0", f"{time:.6e} {current:.6e}", f"{time + KICK_WIDTH / 2:.6e} 0"]
    return "pwl(" + " ".join(points) + ")"


def isf_run(env, fit):
    """The transient: ring settles, KICKS kicks across stage 0, then the bias pin's step."""
    import decks
    import measure
    fout = fit["fout_hz"]
    times, charges = kick_schedule(fout)
    steps = step_times(times[-1])
    stop = steps[-1] + STEPS[-1][2] + STEP_READ
    probe = probe_subckt(Path(env["netlist"]).read_text(), "dco", RING + TAILS)
    (env["folder"] / "dco_probe.spice").write_text(probe)
    lines = decks.preamble(env, "DCO impulse sensitivity: charge kicks across stage 0, then a bias step") + [
        ".include dco_probe.spice"] + decks.drivers(code_inputs(fit)) + decks.bias_block(UNUSED + ("ibbuf", "ibpre")) + [
        "vib ibdco ibd 0",
        *[f"istep{k} 0 {node} pwl(0 0 {at:.6e} 0 {at + 0.2e-9:.6e} {size:g})"
          for k, ((node, size, _), at) in enumerate(zip(STEPS, steps))],
        f"xdco vcc vddl 0 pd ibd {decks.ports('band')} {decks.ports('fine')} dcop dcon {' '.join(RING + TAILS)}"
        " dco_probe",
        "xcwop dcop 0 cparasitic c=30f", "xcwon dcon 0 cparasitic c=30f",
        f"ik r0n r0p {kick_source(times, charges)}",
    ]
    saved = " ".join(f"v({node})" for node in RING + TAILS)
    # every other node of the DCO 1 ns before the first kick, in the clean cycles: the start of
    # the .noise decks' operating points (ring_noise)
    _, internal = subckt_nodes(probe, "dco_probe")
    snapped = [f"xdco.{node}" for node in internal] + ["dcop", "dcon"]
    log, seconds = decks.run(env, "noise_isf", lines, [f"tran 5p {stop:.6e} 0 5p",
                                                        f"wrdata noise_isf.txt {saved} v(ibd) i(vib)",
                                                        *snapshot_lines(snapped, times[0] - 1e-9)])
    columns = measure.read_wrdata(env["folder"] / "noise_isf.txt", list(RING + TAILS) + ["ib", "iib"])
    columns["snapshot"] = snapshot_values(log, snapped)
    return columns, times, charges, steps, stop, seconds


def step_times(last_kick):
    """When each of STEPS comes: the first STEP_READ after the last kick has settled (1 ns), each
    later one when the read after the step before is done."""
    at = [last_kick + 1e-9 + STEP_READ]
    for _, _, settle in STEPS[:-1]:
        at.append(at[-1] + settle + STEP_READ)
    return np.array(at)


def isf_figures(columns, times, charges, steps, stop, fout):
    """h(x) coefficients, the clean cycle's node voltages at PHASES points, the bias pin's voltage
    and current, and the frequency's sensitivity to a current into each node of STEPS (Hz/A)."""
    import measure
    t = columns["time"]
    diff = columns["r0p"] - columns["r0n"]
    rising = measure.crossings(t, diff, 0.0)
    falling = measure.crossings(t, diff, 0.0, rising=False)
    clean = rising[(rising > times[0] - 6e-9) & (rising < times[0] - 0.5 / fout)]
    if clean.size < 12:
        raise NoiseError(f"{clean.size} clean edges before the first kick")
    period = 1.0 / measure.frequency(clean)
    if abs(period * fout - 1) > 0.05:
        raise NoiseError(f"the DCO runs at {1 / period:g} Hz, over 5% from {fout:g} Hz: the codes are not the fit's")
    shifts, phases = kick_shifts(rising[rising < steps[0]], falling[falling < steps[0]], times, period)
    h = shifts / np.asarray(charges)
    coefficients = fourier_fit(phases, h)
    spread = float(np.std(h - fourier_value(coefficients, phases)) / np.sqrt(np.mean(h ** 2)))
    # the clean cycle: the last before the kicks
    start = clean[-2]
    points = start + period * np.arange(PHASES) / PHASES
    voltages = {node: np.interp(points, t, columns[node]) for node in RING + TAILS}
    window = (t > clean[0]) & (t < clean[-1])
    ib_voltage = float(np.mean(columns["ib"][window]))
    ib_current = float(np.mean(columns["iib"][window]))
    sensitivity = {}
    for (node, size, settle), at in zip(STEPS, steps):
        before = measure.frequency(rising[(rising > at - STEP_READ) & (rising < at)])
        after = measure.frequency(rising[(rising > at + settle) & (rising < at + settle + STEP_READ)])
        sensitivity[node] = (after - before) / size
    return {"coefficients": coefficients, "phases": phases, "h": h, "spread": spread, "period": period,
            "voltages": voltages, "ib_voltage": ib_voltage, "ib_current": ib_current,
            "sensitivity": sensitivity, "snapshot": columns.get("snapshot", {})}


def noise_lines(env, title):
    """Deck head for .noise: the corner and the blocks, DC supplies, and the default solver
    (KLU breaks .noise)."""
    return [f"* {title}", f'.include "{env["header"]}"', f'.include "{env["netlist"]}"', ".include kitcells.spice",
            ".options rshunt=1e12 gmin=1e-11", "vcc vcc 0 {vdd}", "vddl vddl 0 {vddl}",
            "vin din 0 dc 0 ac 1", "rin din 0 1meg"]


def noise_sweep(output, plot, name, source="vin"):
    """A .noise sweep of output, its spectrum into name.txt and, referred to source, name_in.txt."""
    low, high, points = NOISE_FREQUENCIES
    return [f"noise {output} {source} dec {points} {low:g} {high:g}", f"setplot {plot}",
            f"wrdata {name}.txt onoise_spectrum", f"wrdata {name}_in.txt inoise_spectrum", "setplot const"]


def read_spectrum(path):
    """Frequencies and density of an ngspice wrdata spectrum; a missing or garbled file fails."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise NoiseError(f"{path}: {error}") from None
    if table.shape[1] != 2 or table.shape[0] < 4 or not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: no noise spectrum")
    return table[:, 0], table[:, 1]


def ring_noise(env, fit, figures):
    """PSD of i_p - i_n into stage 0 at PHASES bias points of the cycle, with stage 0's tails held
    too, so that their noise is not in it (A^2/Hz, [point, frequency]); then, at the first point,
    the PSD of each tail's current into its held node (A^2/Hz)."""
    import decks
    held = RING + TAILS
    # Each .noise starts its operating point from the running DCO's node voltages (ISF transient,
    # 1 ns before the first kick) and the bias pin's: at fast (-40 C) the held DCO has none that
    # ngspice finds from its default start (gmin and source stepping and the transient op fail).
    if not figures.get("snapshot"):
        raise NoiseError("no node voltages from the DCO transient to start the held DCO's operating point")
    start = dict(figures["snapshot"]) | {"ibd": figures["ib_voltage"]}
    lines = noise_lines(env, "DCO ring noise at bias points of its cycle") + [".include dco_probe.spice"] + \
        decks.drivers(code_inputs(fit)) + nodeset_lines(start) + [
        f"iib vcc ibd dc {figures['ib_current']:.6e}",
        f"xdco vcc vddl 0 pd ibd {decks.ports('band')} {decks.ports('fine')} dcop dcon {' '.join(held)} dco_probe",
        *[f"vh{node} {node} 0 dc {figures['voltages'][node][0]:.6f}" for node in held],
        "hsp sp 0 vhr0p 1", "hsd sd sp vhr0n -1", *[f"hs{node} s{node} 0 vh{node} 1" for node in TAILS]]
    control = []
    for k in range(PHASES):
        control += [f"alter vh{node} dc = {figures['voltages'][node][k]:.6f}" for node in held]
        control += noise_sweep("v(sd)", f"noise{2 * k + 1}", f"noise_ring_{k}")
    control += [f"alter vh{node} dc = {figures['voltages'][node][0]:.6f}" for node in held]
    for j, node in enumerate(TAILS):
        control += noise_sweep(f"v(s{node})", f"noise{2 * (PHASES + j) + 1}", f"noise_tail_{node}")
    log, seconds = decks.run(env, "noise_ring", lines, control)
    spectra = [read_spectrum(env["folder"] / f"noise_ring_{k}.txt") for k in range(PHASES)]
    f = spectra[0][0]
    tails = {}
    for node in TAILS:
        f_tail, density = read_spectrum(env["folder"] / f"noise_tail_{node}.txt")
        if f_tail.shape != f.shape or np.any(f_tail != f):
            raise NoiseError(f"the {node} spectrum is not on the ring's frequencies")
        tails[node] = density ** 2
    return f, np.array([density ** 2 for _, density in spectra]), tails, seconds


def tail_rate(f, tails, sensitivity, f0, stages=3):
    """S_tau' (one-sided, per Hz) of the ring's tails: each tail's current noise moves the
    frequency by its measured sensitivity; the stages' tails are independent."""
    total = np.zeros_like(np.asarray(f, float))
    for node, psd in tails.items():
        if node not in sensitivity or not np.isfinite(sensitivity[node]):
            raise NoiseError(f"no frequency sensitivity for {node}")
        total += (sensitivity[node] / f0) ** 2 * np.asarray(psd, float)
    return stages * total


def bias_noise(env, figures):
    """PSD of the bias block's DCO output current, held at the DCO pin's voltage (A^2/Hz)."""
    import decks
    lines = noise_lines(env, "bias block: noise of the DCO's current") + [
        "vpd pd 0 dc 0",
        "xbias vcc 0 pd ibdco ibbuf ibpre ibdl ibdet ibmux ibc2c ibpd bias",
        *[f"xmd{k} {port} {port} 0 0 sg13_hv_nmos w=10u l=1u ng=2" for k, port in enumerate(("ibbuf", "ibpre") + UNUSED)],
        f"vhb ibdco 0 dc {figures['ib_voltage']:.6f}", "hsb sb 0 vhb 1"]
    control = ["op", "print i(vhb)"] + noise_sweep("v(sb)", "noise1", "noise_bias")
    log, seconds = decks.run(env, "noise_bias", lines, control)
    current = re.search(r"i\(vhb\)\s*=\s*(\S+)", log)
    if not current:
        raise NoiseError("the bias deck printed no current")
    found = abs(float(current.group(1)))
    if abs(found / abs(figures["ib_current"]) - 1) > 0.05:
        raise NoiseError(f"the bias block alone gives {found:g} A against {figures['ib_current']:g} A in the DCO run:"
                         " another operating point")
    f, density = read_spectrum(env["folder"] / "noise_bias.txt")
    return f, density ** 2, seconds


def balanced_point(log, name="vstar"):
    found = re.search(rf"{name}\s*=\s*(\S+)", log)
    if not found:
        raise NoiseError(f"the sweep found no balanced point ({name})")
    return float(found.group(1))


def pd_noise(env):
    """rms time noise (s) of the detector: latch-node noise at the divider input's balanced
    point over that node's slope as a divider edge from a kit buffer passes (reference low)."""
    import decks
    probe = probe_subckt(Path(env["netlist"]).read_text(), "pd", ("qp", "qn"))
    (env["folder"] / "pd_probe.spice").write_text(probe)
    common = [".include pd_probe.spice", "vpd pd 0 dc 0", "iib vcc ibp dc 100u", "vref ref 0 dc 0",
              "xpd vcc vddl 0 pd ibp ref div early qp qn pd_probe"]
    cpu = 0.0
    lines = noise_lines(env, "detector: balanced point of the divider input") + common + ["vdiv div 0 dc 0.6"]
    log, seconds = decks.run(env, "noise_pd_dc", lines, [
        "dc vdiv 0.2 1.0 0.0005", "let vd = v(qp) - v(qn)", "meas dc vstar when vd=0", "print vstar"])
    cpu += seconds
    vstar = balanced_point(log)
    lines = noise_lines(env, "detector: latch-node noise at the balanced point") + common + [
        f"vdiv div 0 dc {vstar:.6f} ac 1"]
    log, seconds = decks.run(env, "noise_pd", lines, noise_sweep("v(qp,qn)", "noise1", "noise_pd", "vdiv"))
    cpu += seconds
    f, density = read_spectrum(env["folder"] / "noise_pd.txt")
    _, referred = read_spectrum(env["folder"] / "noise_pd_in.txt")
    rms = integrated_rms(f, density)
    lines = [f"* detector: latch-node slope at a divider edge", f'.include "{env["header"]}"',
             f'.include "{env["netlist"]}"', ".include kitcells.spice", ".options rshunt=1e12 gmin=1e-11 klu",
             "vcc vcc 0 {vdd}", "vddl vddl 0 {vddl}"] + common + [
        "vdivcode divcode 0 pwl(0 0 1n 0 1.1n {vddl} 3n {vddl} 3.1n 0)",
        "xbdiv div divcode vddl 0 sg13g2_buf_2", "xcwdiv div 0 cparasitic c=20f"]
    log, seconds = decks.run(env, "noise_pd_edge", lines, ["tran 5p 5n 0 5p",
                                                           f"wrdata noise_pd_edge.txt v(qp)-v(qn) v(div)-{vstar:.6f}"])
    cpu += seconds
    import measure
    columns = measure.read_wrdata(env["folder"] / "noise_pd_edge.txt", ["q", "div"])
    keep = columns["time"] > 0.5e-9
    slope = np.mean([crossing_slope(columns["time"][keep], columns["q"][keep], True),
                     crossing_slope(columns["time"][keep], columns["q"][keep], False)])
    slope_in = np.mean([crossing_slope(columns["time"][keep], columns["div"][keep], True),
                        crossing_slope(columns["time"][keep], columns["div"][keep], False)])
    sigma = edge_jitter(f, density, referred, slope_in, slope)
    return sigma, {"pd_rms_v": rms, "pd_slope_v_per_s": slope, "pd_input_slope_v_per_s": slope_in,
                   "pd_vstar": vstar}, cpu


def divider_noise(env, fit, fout):
    """Time noise of the divider path, taking the delay line's input buffer (t0) as its stage.

    A driven stage has an impulse sensitivity around its edge as the ring has around its cycle:
    one transient at fout/2 puts a differential kick across t0 at a new offset from the input's
    edge in each of LINE_KICKS cycles, and the shift of that cycle's t0 crossing against the
    unkicked cycles gives h(t) (s/C). .noise with t0 held at its crossing voltage (5 mV apart, so
    that the line's later stages have one operating point) and the input at its value then gives
    the PSD S(f) of the differential noise current. Per edge the white part is
    (S_white/8) int h^2 dt; slow noise moves the edge by int h dt times (i_p - i_n)/2. The path
    has DIVIDER_STAGES such stages, independent and alike. Returns the white rms per reference
    edge (s), the flicker part as a function of frequency (one-sided time PSD), figures, CPU."""
    import decks
    import measure
    inputs = {"pd": 0} | decks.levels("dlc", int(fit.get("dlc", 1))) | decks.levels("dlf", int(fit.get("dlf", 512)))
    line = [f"xdline vcc vddl 0 pd ibl ckp ckn {decks.ports('dlc')} {decks.ports('dlf')} {decks.TAPS} dline",
            "iib vcc ibl dc 100u"]
    period = 2.0 / fout
    offsets = LINE_OFFSET_FIRST + LINE_OFFSET_STEP * np.arange(LINE_KICKS)
    cycles = np.arange(LINE_KICKS) + 4
    times = cycles * period + 15e-12 + offsets                   # the input's 50 % point is 15 ps in
    charges = LINE_KICK_CHARGE * np.ones(LINE_KICKS)
    stop = (LINE_KICKS + 7) * period
    half = period / 2
    plus = f"pulse(-0.3 0 0 30p 30p {half - 30e-12:.6e} {period:.6e})"
    minus = f"pulse(0 -0.3 0 30p 30p {half - 30e-12:.6e} {period:.6e})"
    lines = [f"* delay line: kicks across the input buffer's output around its edge", f'.include "{env["header"]}"',
             f'.include "{env["netlist"]}"', ".include kitcells.spice", ".options rshunt=1e12 gmin=1e-11 klu",
             "vcc vcc 0 {vdd}", "vddl vddl 0 {vddl}"] + decks.drivers(inputs) + line + decks.cml_clock(plus, minus) + [
        f"ik t0n t0p {kick_source(times, charges)}"]
    cpu = 0.0
    log, seconds = decks.run(env, "noise_line_edge", lines, [f"tran 5p {stop:.6e} 0 5p",
                                                             "wrdata noise_line_edge.txt v(t0p)-v(t0n) v(t0p) v(ckp) v(ckn)"])
    cpu += seconds
    columns = measure.read_wrdata(env["folder"] / "noise_line_edge.txt", ["t0", "t0p", "ckp", "ckn"])
    t = columns["time"]
    rising = measure.crossings(t, columns["t0"], 0.0)
    falling = measure.crossings(t, columns["t0"], 0.0, rising=False)
    edges = np.sort(np.concatenate((rising, falling)))
    # the crossing that follows the input's rising edge of each cycle
    found = {}
    for k in range(1, LINE_KICKS + 7):
        near = edges[(edges > k * period) & (edges < k * period + half)]
        if near.size != 1:
            raise NoiseError(f"cycle {k} of the line run has {near.size} t0 crossings after its input edge")
        found[k] = near[0] - k * period
    clean = [found[k] for k in (1, 2, 3, LINE_KICKS + 5, LINE_KICKS + 6)]
    if np.ptp(clean) > 0.2e-12:
        raise NoiseError(f"the line's unkicked crossings spread {np.ptp(clean) * 1e12:.2f} ps: not yet periodic")
    delay = float(np.mean(clean))
    h = np.array([(found[k] - delay) for k in cycles]) / charges
    at = offsets + 15e-12 - delay                                # kick time from the crossing
    if max(abs(h[0]), abs(h[-1])) > 0.2 * np.max(np.abs(h)):
        raise NoiseError("the kicks do not span the line's edge: its sensitivity is still large at an end")
    h2 = float(np.trapezoid(h ** 2, at))
    h1 = float(np.trapezoid(h, at))
    # the crossing's bias point
    when = 2 * period + delay
    point = {name: float(np.interp(when, t, columns[name])) for name in ("t0p", "ckp", "ckn")}
    lines = noise_lines(env, "delay line: buffer output noise at its crossing") + decks.drivers(inputs) + line + [
        f"vckp ckp 0 dc {point['ckp']:.6f}", f"vckn ckn 0 dc {point['ckn']:.6f}",
        f"vht0p t0p 0 dc {point['t0p'] + 0.0025:.6f}", f"vht0n t0n 0 dc {point['t0p'] - 0.0025:.6f}",
        "hlp lp 0 vht0p 1", "hld ld lp vht0n -1"]
    log, seconds = decks.run(env, "noise_line", lines, noise_sweep("v(ld)", "noise1", "noise_line"))
    cpu += seconds
    f, density = read_spectrum(env["folder"] / "noise_line.txt")
    current = density ** 2
    white = float(np.median(current[(f >= 1e8) & (f <= 1e9)]))
    stage = np.sqrt(white / 8 * h2)
    slow = np.maximum(current - white, 0.0) * h1 ** 2 / 4 * DIVIDER_STAGES

    def flicker(x):
        return np.interp(np.log(np.maximum(np.asarray(x, float), 1e-3)), np.log(f), slow)
    figures = {"line_delay_ps": delay * 1e12, "line_h_peak_s_per_c": float(np.max(np.abs(h))),
               "line_white_a_rthz": np.sqrt(white), "stage_ps": stage * 1e12}
    return np.sqrt(DIVIDER_STAGES) * stage, flicker, figures, cpu


# ------------------------------------------------------------------ the budget


SOURCES = ("dco", "divider", "pd", "bias")


def budget(env, fit):
    """Random jitter by source at env's corner. fit: fout_hz, lsb_hz (fine LSB at fout), kp_lsb,
    ki_shift (tracking gear), latency_cycles, and band and fine, the DCO's codes at fout (dlc
    and dlf of the line where known). Writes phase_noise.txt into env["folder"] and returns
    rj_ps, by_source (ps rms, 10 kHz to 50 MHz), limit_cycle_ps, dsm_ps and the figures behind.
    valid is False where the linearised loop peaks over 20 dB: the loop can't follow the DCO's
    noise, and the figures only say how far it is from doing so."""
    checked = check_fit(fit)
    for key in ("band", "fine"):
        if key not in fit:
            raise NoiseError(f"fit lacks {key}: the DCO's codes at fout_hz")
    if not (0 <= int(fit["band"]) <= 63 and 0 <= int(fit["fine"]) <= 1023):
        raise NoiseError(f"band {fit['band']} or fine {fit['fine']} out of range")
    fout = checked["fout_hz"]
    cpu = {}
    columns, times, charges, steps, stop, cpu["isf"] = isf_run(env, fit)
    figures = isf_figures(columns, times, charges, steps, stop, fout)
    f0 = 1.0 / figures["period"]
    h = fourier_value(figures["coefficients"], np.arange(PHASES) / PHASES)
    f_ring, table, tails, cpu["ring"] = ring_noise(env, fit, figures)
    nodes, slow = ring_timing_psd(h, table), tail_rate(f_ring, tails, figures["sensitivity"], f0)
    dco = timing_from_rate(f_ring, nodes + slow)
    f_bias, current, cpu["bias"] = bias_noise(env, figures)
    bias = timing_from_rate(f_bias, (figures["sensitivity"]["ibd"] / f0) ** 2 * current)
    sigma_pd, pd_figures, cpu["pd"] = pd_noise(env)
    sigma_div, divider_slow, div_figures, cpu["divider"] = divider_noise(env, fit, fout)
    loop = closed_loop(checked, dco, bias, sigma_div, sigma_pd, divider_slow, strict=False)
    rms = loop["rms"]
    rj = np.sqrt(sum(value ** 2 for value in rms.values()))
    write_table(env["folder"] / "phase_noise.txt", loop, dco, bias, fout)
    return {
        "rj_ps": rj * 1e12,
        "by_source": {name: rms[name] * 1e12 for name in SOURCES},
        "bang_bang_ps": rms["bang_bang"] * 1e12,
        "limit_cycle_ps": limit_cycle(checked) * 1e12,
        "dsm_ps": dsm_dither(checked) * 1e12,
        "detector_sigma_ps": loop["sigma"] * 1e12,
        "bandwidth_hz": loop["bandwidth"],
        "peaking_db": loop["peaking_db"],
        "valid": bool(loop["peaking_db"] <= 20),
        "free_dco_dbc_1mhz": float(phase_noise_dbc(dco(1e6) + bias(1e6), fout)),
        "isf_f0_hz": f0,
        "isf_fit_spread": figures["spread"],
        "sensitivity_hz_per_a": figures["sensitivity"],
        "free_dco_nodes_dbc_1mhz": float(phase_noise_dbc(timing_from_rate(f_ring, nodes)(1e6), fout)),
        "free_dco_tails_dbc_1mhz": float(phase_noise_dbc(timing_from_rate(f_ring, slow)(1e6), fout)),
        "pd_sigma_ps": sigma_pd * 1e12, "divider_sigma_ps": sigma_div * 1e12,
        **pd_figures, **div_figures,
        "cpu_s": cpu, "note": "estimate: .noise at the cycle's bias points and impulse sensitivity, no periodic noise",
    }


def write_table(path, loop, dco, bias, fout):
    """Offset, then each source's closed-loop phase noise (dBc/Hz), the total and the free DCO."""
    f = loop["f"]
    keep = (f >= BAND[0] * 0.999) & (f <= BAND[1] * 1.001)
    columns = ["dco", "divider", "pd", "bias", "bang_bang"]
    total = sum(loop["psd"][name] for name in columns)
    rows = np.column_stack([f[keep]] + [phase_noise_dbc(loop["psd"][name][keep], fout) for name in columns]
                           + [phase_noise_dbc(total[keep], fout), phase_noise_dbc(dco(f[keep]) + bias(f[keep]), fout)])
    header = [f"closed-loop phase noise at {fout:g} Hz by source, dBc/Hz (an estimate: .noise at the cycle's bias points",
              "and impulse sensitivity; ngspice has no periodic noise)",
              f"detector rms error {loop['sigma'] * 1e12:.3f} ps, bang-bang gain {loop['kbb'] * 1e-12:.4f} /ps",
              "offset_hz dco divider pd bias bang_bang total free_dco"]
    np.savetxt(path, rows, fmt="%.6e", header="\n".join(header))


def read_table(path):
    """phase_noise.txt as {column: array}; a missing or garbled file fails."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise NoiseError(f"{path}: {error}") from None
    names = [line[1:].split() for line in lines if line.startswith("#")]
    if not names or names[-1][0] != "offset_hz":
        raise NoiseError(f"{path}: no header naming the columns")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise NoiseError(f"{path}: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != len(names[-1]) or not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: {table.shape} values for columns {names[-1]}")
    return {name: table[:, k] for k, name in enumerate(names[-1])}
