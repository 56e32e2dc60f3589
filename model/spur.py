#!/usr/bin/env python3
"""Fractional spurs of the loop in its tracking gear, from the delay line's tap errors alone.

Divider cycle n ends on tap s_n = n Npi mod 8 (the accumulator's target), so its edge carries that
tap's error inl[s_n], measured through the phase mux by the taps bench. Each reference cycle n
(period T), with x_n the DCO's time error at the divider:

    e_n = x_n + inl[s_n] + w_n              divider minus reference; w_n ~ N(0, sigma), seeded
    b_n = sign(e_n)                         bang-bang decision, +1 when the divider is late
    I_n = I_(n-1) + ki b_(n-D)              integral, fine LSB; D cycles of latency
    u_n = floor16(I_n + kp b_(n-D))         control, 4 bits below the LSB
    c_n = floor(u_n + r_(n-1)),  r_n = u_n + r_(n-1) - c_n     first-order delta-sigma to the LSB
    x_(n+1) = x_n - T g c_n                 g = DCO gain, fraction of f a fine LSB

The DCO integrates a frequency held through each reference cycle, so its phase between samples
is the straight line through them, and the sideband at k/(N T) is |X_k| = |DFT_k(x)| sinc^2(k/N):

    spur_dBc = 20 log10(2 pi fout |DFT_k(x)| sinc^2(k/N))

For the bandwidth, the decision linearises as b = e sqrt(2/pi) / sigma, so the loop gain is

    A(z) = T g sqrt(2/pi) / sigma (kp + ki z/(z-1)) z^-D / (z-1)

and the jitter transfer from reference to output is A/(1+A). The model runs with the detector
jitter sigma that sets that transfer's bandwidth to BANDWIDTH, the most row track_bw allows: a
wider loop would filter the spurs less.
"""

import math
import sys

import numpy as np

FREF = 100e6
TAPS = 8
GAIN = 37.4e-6          # fine LSB, fraction of f: the dco bench's gain, pll_ctrl's LSB_PPB
KP = 4 / 16             # tracking gear, LSB: pll_ctrl's GEAR4, 94 fs a cycle
KI = KP / 64            # ki = kp / 2^6 in GEAR4
LATENCY = 2             # pd's cycle of latency and the filter's register
BANDWIDTH = 3e6         # row track_bw
SETTLE = 4096           # cycles before the record
RECORD = 8 * 8192       # cycles recorded, a whole number of tap cycles
OFFSETS = 4             # spurs at k x 12.5 MHz, k = 1..4: up to 50 MHz


class SpurError(ValueError):
    """The tap errors or settings can't give a spur."""


def check_inl(inl, fout):
    """The eight tap errors in seconds, as an array; anything else fails."""
    try:
        inl = np.asarray(inl, float)
    except (TypeError, ValueError):
        raise SpurError(f"tap errors are not numbers: {inl!r}") from None
    if inl.shape != (TAPS,) or not np.all(np.isfinite(inl)):
        raise SpurError(f"need {TAPS} finite tap errors, got {inl.tolist()}")
    if np.max(np.abs(inl)) >= 1 / (fout * TAPS / 2):
        raise SpurError(f"a tap error of {np.max(np.abs(inl)) * 1e12:.1f} ps is over a tap step: not a time in seconds")
    return inl


def tap_sequence(npi, cycles):
    """Tap that ends each divider cycle: s_n = n Npi mod 8."""
    if not (isinstance(npi, (int, np.integer)) and 0 <= npi < TAPS):
        raise SpurError(f"Npi must be 0..7, got {npi!r}")
    return (np.arange(cycles) * npi) % TAPS


def loop_gain(f, sigma, kp=KP, ki=KI, gain=GAIN, latency=LATENCY):
    """A(z) at frequency f, the bang-bang decision linearised for detector jitter sigma."""
    z = np.exp(2j * np.pi * np.asarray(f, float) / FREF)
    kbb = math.sqrt(2 / math.pi) / sigma
    return (1 / FREF) * gain * kbb * (kp + ki * z / (z - 1)) * z ** (-latency) / (z - 1)


def transfer(f, sigma, **gains):
    """Jitter transfer A/(1+A), reference to output."""
    a = loop_gain(f, sigma, **gains)
    return a / (1 + a)


def bandwidth(sigma, **gains):
    """Frequency where the jitter transfer falls to -3 dB, by bisection from 10 kHz up to fref/2."""
    low, high = 1e4, FREF / 2
    if abs(transfer(low, sigma, **gains)) < 1 / math.sqrt(2):
        raise SpurError(f"the transfer is already below -3 dB at {low:g} Hz")
    if abs(transfer(high, sigma, **gains)) >= 1 / math.sqrt(2):
        return high
    for _ in range(60):
        mid = math.sqrt(low * high)
        if abs(transfer(mid, sigma, **gains)) >= 1 / math.sqrt(2):
            low = mid
        else:
            high = mid
    return low


def sigma_for_bandwidth(target=BANDWIDTH, **gains):
    """Detector jitter that gives the jitter transfer the target bandwidth (wider as sigma falls)."""
    low, high = 1e-15, 1e-10
    for _ in range(80):
        mid = math.sqrt(low * high)
        if bandwidth(mid, **gains) > target:
            low = mid
        else:
            high = mid
    return high


def bang_bang(errors, sigma, seed, kp=KP, ki=KI, gain=GAIN, latency=LATENCY):
    """DCO time error x_n (s) of the tracking loop, cycle by cycle, for divider-edge errors (s)."""
    errors = np.asarray(errors, float)
    noise = np.random.default_rng(seed).normal(0.0, sigma, errors.size)
    period = 1 / FREF
    x = np.zeros(errors.size + 1)
    decisions = [0.0] * latency
    integral, residue = 0.0, 0.0
    for n in range(errors.size):
        decisions.append(1.0 if x[n] + errors[n] + noise[n] > 0 else -1.0)
        b = decisions[n]
        integral += ki * b
        control = math.floor((integral + kp * b) * 16) / 16
        code = math.floor(control + residue)
        residue = control + residue - code
        x[n + 1] = x[n] - period * gain * code
    return x[:-1]


def spectrum_spurs(x, fout, period=TAPS, offsets=OFFSETS):
    """Sideband in dBc at k fref/period, k = 1..offsets, of the output phase 2 pi fout x."""
    x = np.asarray(x, float)
    if x.size % period or x.size < 4 * period or not np.all(np.isfinite(x)):
        raise SpurError(f"a record of {x.size} cycles is not a whole number of {period}-cycle periods, or not finite")
    x = x - np.mean(x)
    n = x.size
    found = {}
    for k in range(1, offsets + 1):
        bin_ = k * n // period
        coefficient = np.sum(x * np.exp(-2j * np.pi * bin_ * np.arange(n) / n)) / n
        sideband = 2 * math.pi * fout * abs(coefficient) * np.sinc(bin_ / n) ** 2
        found[k * FREF / period] = 20 * math.log10(max(sideband, 1e-30))
    return found


def unfiltered(inl, npi, fout):
    """Worst sideband of the divider edges' own error sequence, no loop: the budget's unfiltered figure."""
    errors = inl[tap_sequence(npi, TAPS)]
    coefficients = np.fft.fft(errors - np.mean(errors)) / TAPS
    return max(20 * math.log10(max(2 * math.pi * fout * abs(c), 1e-30)) for c in coefficients[1:TAPS // 2 + 1])


def spurs(inl, ndiv, npi, sigma, seed=1):
    """Sidebands (offset Hz -> dBc) of one setting, from the tap errors (s) at that setting's frequency."""
    fout = 2 * (ndiv + npi / TAPS) * FREF
    inl = check_inl(inl, fout)
    taps = tap_sequence(npi, SETTLE + RECORD)
    x = bang_bang(inl[taps], sigma, seed)
    return spectrum_spurs(x[SETTLE:], fout)


def worst(settings, sigma, seed=1):
    """Worst spur over settings [(ndiv, npi, inl)], with the setting and offset it came from."""
    if not settings:
        raise SpurError("no settings to judge")
    best = None
    for ndiv, npi, inl in settings:
        for offset, level in spurs(inl, ndiv, npi, sigma, seed).items():
            if best is None or level > best[0]:
                best = (level, ndiv, npi, offset)
    return best


def main(argv):
    """spur.py NDIV NPI INL0..INL7 (ps): the spurs of one setting at the track_bw limit."""
    if len(argv) != 2 + TAPS:
        sys.exit(f"usage: spur.py NDIV NPI followed by {TAPS} tap errors in ps")
    ndiv, npi = int(argv[0]), int(argv[1])
    inl = [float(value) * 1e-12 for value in argv[2:]]
    sigma = sigma_for_bandwidth()
    print(f"sigma_ps = {sigma * 1e12:.3f}")
    print(f"bandwidth_mhz = {bandwidth(sigma) / 1e6:.2f}")
    for offset, level in spurs(inl, ndiv, npi, sigma).items():
        print(f"spur_{offset / 1e6:g}mhz_dbc = {level:.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except SpurError as error:
        sys.exit(f"spur: {error}")
