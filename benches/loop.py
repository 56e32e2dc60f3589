#!/usr/bin/env python3
"""Loop bench: the codes for 2.975 GHz at this corner, then the whole transistor loop from them.

Signoff runs it at each corner with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set. Every
deck here is transistors from analog/: first the DCO and the delay line alone to find their codes,
then analog/pll.sp whole, with the logic acting through d_cosim.
"""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from decks import (FREF, ROOT, BenchError, dco_code, delay_code, environment, kit_cells,  # noqa: E402
                   levels, pwl, reference_pin_replica, run, tran, whole_loop)

LOGIC = ROOT / "build/model/loop/pll_cosim.so"

NDIV, NPI = 14, 7
RATIO = 2 * (NDIV + NPI / 8)
FOUT = RATIO * FREF
TPRE = 2 / FOUT

# loop run schedule
RELEASE = 35e-9         # counter, accumulator and mux hold released
PAUSE = 65e-9           # divider phase read here, and the reference started after it
# The accumulator works a divider cycle ahead through two registers, so the divider's first two
# cycles after release carry no fraction (14 prescaler periods, 9.41 ns at tt): its phase is read
# at the end of the first whole cycle, about 29 ns after release.
# The first reference edge reaches the IP's pin this much after the divider's edge. The source's
# delay to the pin (half its rise and the kit buffer, about 150 ps at tt) is read off a replica of
# the pin's driver and load in the same run, before the pause, and taken off where the source starts.
START_ERROR = 80e-12
START_RANGE = (50e-12, 150e-12)     # a start outside this fails the bench
CYCLES = 30             # reference cycles from the first
LAST = 16               # cycles judged

# ---------------------------------------------------------------- loop

def loop_run(env, codes):
    """The whole IP from the preset codes, the logic acting, the reference started with an error.

    The reference stays low until PAUSE, so the logic is still in reset and the codes are the
    presets. There the run stops, the divider's phase is read, and the reference is set so its
    edges come START_ERROR after the divider's; then the run resumes for CYCLES cycles.
    """
    inputs = {"pd": 0, "fcen": 0, "fcclr": 1} | levels("n", NDIV) | levels("npi", NPI)
    for port in ("rst", "hold"):
        inputs[port] = pwl([0.0, RELEASE], [1, 0])
    stop = PAUSE + (CYCLES + 1) / FREF
    lines = whole_loop(env, "whole transistor loop, 2.975 GHz, Ndiv 14, Npi 7", inputs, codes, LOGIC) + [
        f"vrefs refs 0 pulse(0 {{vddl}} 1 100p 100p {0.5 / FREF - 100e-12:.6e} {1 / FREF:.6e})",
        *reference_pin_replica(),
    ]
    vddl = float(os.environ["SIGNOFF_VDDL"])
    control = [
        f"stop when time = {PAUSE:.6e}",
        tran(stop),
        f"meas tran divlast when v(div)={vddl / 2:g} rise=last",
        f"meas tran pin_delay trig v(replica_refs) val={vddl / 2:g} rise=1 targ v(replica_ref) val={vddl / 2:g} rise=1",
        f"let period = {1 / FREF:.6e}",
        f"let first = divlast + period * ceil(({PAUSE + 1e-9:.6e} - divlast) / period) + {START_ERROR - 50e-12:.6e} - pin_delay",
        "echo pin_delay = $&pin_delay",
        "echo reference_start = $&first",
        f"alter @vrefs[pulse] = [ 0 {vddl:g} $&first 100p 100p {0.5 / FREF - 100e-12:.6e} {1 / FREF:.6e} ]",
        "resume",
        "wrdata loop.txt v(ref) v(div) i(vcc) i(vddl)",
    ]
    log, seconds = run(env, "loop", lines, control)
    return log, seconds


def loop_figures(env, log):
    columns = measure.read_wrdata(env["folder"] / "loop.txt", ["ref", "div", "icc", "iddl"])
    vddl = float(os.environ["SIGNOFF_VDDL"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    reference = measure.crossings(columns["time"], columns["ref"], vddl / 2)
    divider = measure.crossings(columns["time"], columns["div"], vddl / 2)
    if reference.size < LAST + 2:
        raise BenchError(f"{reference.size} reference edges")
    errors = measure.time_errors(reference, divider)
    lock = measure.lock_error(reference, divider, LAST)
    start, stop = reference[-LAST - 1], reference[-1]
    power = -(vdd * measure.average(columns["time"], columns["icc"], start, stop)
              + vddl * measure.average(columns["time"], columns["iddl"], start, stop))
    return {"start_err_ps": errors[0] * 1e12, "lock_err_ps": lock * 1e12, "power_mw": power * 1e3,
            "errors": errors, "reference": reference}


def main():
    env = environment()
    kit_cells(env, ["sg13g2_inv_1", "sg13g2_buf_2", "sg13g2_buf_1"])
    if not LOGIC.exists():
        raise BenchError(f"{LOGIC} is missing: make model builds it")

    # the DCO's and the line's searches are independent decks: run them side by side
    with ThreadPoolExecutor(max_workers=2) as pool:
        dco_search = pool.submit(dco_code, env, FOUT)
        delay_search = pool.submit(delay_code, env, FOUT)
        band, fine, lsb_hz, cpu_dco = dco_search.result()
        coarse, delay_fine, lsb_s, cpu_delay = delay_search.result()
    print(f"band = {band}")
    print(f"fine = {fine}")
    print(f"dco_lsb_ppm = {lsb_hz / FOUT * 1e6:.3f}")
    print(f"dlc = {coarse}")
    print(f"dlf = {delay_fine}")
    print(f"dl_lsb_ps = {lsb_s * 1e12:.3f}")
    log, cpu_loop = loop_run(env, {"band": band, "fine": fine, "dlc": coarse, "dlf": delay_fine})
    figures = loop_figures(env, log)
    np.savetxt(env["folder"] / "lock_errors.txt", np.column_stack([figures["reference"], figures["errors"]]),
               header="reference edge (s), divider minus reference (s)")
    print(f"start_err_ps = {figures['start_err_ps']:.2f}")
    measure.start_error(figures["errors"], *START_RANGE)
    print(f"lock_err_ps = {figures['lock_err_ps']:.2f}")
    print(f"power_mw = {figures['power_mw']:.2f}")
    print(f"cpu_codes_min = {(cpu_dco + cpu_delay) / 60:.1f}")
    print(f"cpu_loop_min = {cpu_loop / 60:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        sys.exit(f"loop bench: {error}")
