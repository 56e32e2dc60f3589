"""Figures of the behavioural loop run, from the event tables that model/loop.sp wrote with eprint."""

import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402

STATE = re.compile(r"^([01UuZz])[srzu]$")


def read_eprint(path, names):
    """Event table of digital nodes as (time, {name: array}), 1.0, 0.0 or nan (unknown) per row."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"{path}: {error}") from None
    listed = [line.strip() for line in lines]
    missing = [name for name in names if name not in listed]
    if missing:
        raise measure.MeasureError(f"{path}: no column for {missing}")
    times, rows = [], []
    for line in lines:
        fields = line.split()
        if len(fields) != len(names) + 1:
            continue
        try:
            time = float(fields[0])
        except ValueError:
            continue
        values = []
        for field in fields[1:]:
            match = STATE.match(field)
            if not match:
                raise measure.MeasureError(f"{path}: {field!r} is not a digital state")
            values.append({"0": 0.0, "1": 1.0}.get(match.group(1), np.nan))
        times.append(time)
        rows.append(values)
    if len(times) < 2:
        raise measure.MeasureError(f"{path}: {len(times)} events, too few")
    time = np.array(times)
    if np.any(np.diff(time) < 0):
        raise measure.MeasureError(f"{path}: time runs backwards")
    table = np.array(rows)
    return time, {name: table[:, index] for index, name in enumerate(names)}


def rising_edges(time, state):
    """Times at which a digital node goes from 0 to 1."""
    state = np.asarray(state, float)
    index = np.nonzero((state[:-1] == 0.0) & (state[1:] == 1.0))[0] + 1
    return np.asarray(time, float)[index]


def code_at(time, bits, at):
    """Binary code at the given times from bit columns listed most significant first."""
    bits = np.asarray(bits, float)
    if np.any(np.isnan(bits)):
        raise measure.MeasureError("a code bit is unknown")
    weights = 2.0 ** np.arange(len(bits) - 1, -1, -1)
    codes = weights @ bits
    index = np.searchsorted(time, at, side="right") - 1
    if np.any(index < 0):
        raise measure.MeasureError("a time lies before the first event")
    return codes[index]


def settle_time(reference, errors, limit):
    """First reference edge after which every time error stays within limit."""
    outside = np.nonzero(np.abs(errors) > limit)[0]
    if outside.size == 0:
        return float(reference[0])
    if outside[-1] + 1 >= len(reference):
        raise measure.MeasureError(f"the error is still over {limit:g} at the last edge")
    return float(reference[outside[-1] + 1])


def main(directory, ratio):
    time, nodes = read_eprint(os.path.join(directory, "loop_edges.txt"), ["refd", "div"])
    reference = rising_edges(time, nodes["refd"])
    divider = rising_edges(time, nodes["div"])
    reference = reference[reference > divider[0]]
    errors = measure.time_errors(reference, divider)

    fine_names = [f"fine{bit}" for bit in range(9, -1, -1)]
    code_time, codes = read_eprint(os.path.join(directory, "loop_codes.txt"),
                                   ["tracking", "servo_tracking", "servo_error", "fine_rail"] + fine_names)
    last = reference[-64:]
    fine = code_at(code_time, [codes[name] for name in fine_names], last)
    status = {name: codes[name][-1] for name in ("tracking", "servo_tracking", "servo_error", "fine_rail")}

    delay_names = ["dlc1", "dlc0"] + [f"dlf{bit}" for bit in range(9, -1, -1)]
    delay_time, delay_bits = read_eprint(os.path.join(directory, "loop_delay.txt"), delay_names)
    delay_code = code_at(delay_time, [delay_bits[name] for name in delay_names], last)

    print(f"start_err_ps = {errors[0] * 1e12:.1f}")
    print(f"lock_err_ps = {measure.lock_error(reference, divider, 16) * 1e12:.2f}")
    print(f"settle_us = {settle_time(reference, errors, 5e-12) * 1e6:.3f}")
    print(f"fout_ghz = {ratio * measure.frequency(divider[divider > reference[-17]]) / 1e9:.6f}")
    print(f"fine_mean = {np.mean(fine):.3f}")
    print(f"delay_code_min = {delay_code.min():.0f}")
    print(f"delay_code_max = {delay_code.max():.0f}")
    print(f"tracking = {status['tracking']:.0f}")
    print(f"servo_tracking = {status['servo_tracking']:.0f}")
    print(f"servo_error = {status['servo_error']:.0f}")
    print(f"fine_rail = {status['fine_rail']:.0f}")

    with open(os.path.join(directory, "loop.log")) as handle:
        cpu = re.findall(r"Total analysis time \(seconds\) = ([0-9.eE+-]+)", handle.read())
    if not cpu:
        raise measure.MeasureError("no analysis time in loop.log")
    print(f"cpu_s = {float(cpu[-1]):.1f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "model"),
             float(sys.argv[2]) if len(sys.argv) > 2 else 29.75)
    except measure.MeasureError as error:
        sys.exit(f"loop_post: {error}")
