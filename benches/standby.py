#!/usr/bin/env python3
"""Standby bench: the largest terminal-pair voltage of every thin-oxide device of the IP in power-down.

The whole IP (analog/pll.sp) with pd = 1 from a kit inverter, its supplies ramped to the corner's vdd and
vddl, read 1 ms later, when every figure has settled (ngspice finds no operating point of it). In
power-down the bias block stops every tail line, so the CML
nodes rest at vcc; each sg13_lv device's six terminal pairs (gate-source, gate-drain, gate-bulk,
drain-source, drain-bulk, source-bulk) are read off the last point's node voltages, through
the IP's subcircuits as written (this script expands them), and the largest is printed against
the kit's 1.6 V (the sg13_lv model cards' VGS_MAX to VSB_MAX).

The logic's other inputs hold what it drives in standby: the codes it keeps (the loop's codes for
2.975 GHz at tt), the counter and accumulator held (rst = 1, hold = 1), the frequency counter off
and cleared. The reference is held low: a running one moves only CMOS gates on vddl.
"""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402
from decks import (CODE_PORTS, RAMP, ROOT, BenchError, bench_main, drivers, environment, kit_cells,  # noqa: E402
                   levels, ports, run)

THIN = {"sg13_lv_nmos", "sg13_lv_pmos"}
STOP = 1e-3             # s: the transient's length
SETTLED = 5e-3          # V: a figure's largest move over the run's second half, near the limit
NEAR = 0.3              # V: figures from KIT_MAX - NEAR up are judged settled
KIT_MAX = 1.6           # V: VGS_MAX, VGD_MAX, VGB_MAX, VDS_MAX, VDB_MAX and VSB_MAX of the sg13_lv cards
PAIRS = (("g", "s"), ("g", "d"), ("g", "b"), ("d", "s"), ("d", "b"), ("s", "b"))
CODES = {"band": 46, "fine": 638, "dlc": 1, "dlf": 243, "n": 14, "npi": 7}
TOP = ("xpll vcc vddl 0 pd ref rst hold " + " ".join(CODE_PORTS) + f" {ports('n')} {ports('npi')} fcen fcclr"
       " outp outn early late guard div " + " ".join(f"fq{k}" for k in range(10)) + " pll")


def subcircuits(text):
    """{name: (ports, [instance lines])} of the .subckt definitions in a netlist's text.

    Continuation lines are joined and comments dropped; a definition left open fails."""
    lines = []
    for raw in re.sub(r"\s*=\s*", "=", text.lower()).splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise measure.MeasureError(f"a continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line.strip())
    found, current = {}, None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise measure.MeasureError(f"subcircuit {current} holds another: {line!r}")
            current = words[1]
            found[current] = ([w for w in words[2:] if "=" not in w and w != "params:"], [])
        elif head == ".ends":
            if current is None:
                raise measure.MeasureError(f".ends with no subcircuit open: {line!r}")
            current = None
        elif current is not None:
            found[current][1].append(line)
    if current is not None:
        raise measure.MeasureError(f"subcircuit {current} has no .ends")
    return found


def instance(line):
    """(name, nodes, subcircuit) of an x line: the subcircuit is the last word before the parameters."""
    words = re.sub(r"\s*=\s*", "=", line.lower()).split()
    plain = [w for w in words if "=" not in w]
    if len(plain) < 3 or words[:len(plain)] != plain:
        raise measure.MeasureError(f"an instance line that does not read as name, nodes, subcircuit, parameters: {line!r}")
    return plain[0], plain[1:-1], plain[-1]


def thin_devices(cells, top):
    """[(path, {d, g, s, b: node})] of every sg13_lv device under the instance line top, with ngspice's
    names for the nodes (x1.x2.net inside, the caller's own names at the top)."""
    devices = []

    def expand(line, path, outer):
        name, nodes, cell = instance(line)
        here = f"{path}.{name}" if path else name
        mapped = [outer(node) for node in nodes]
        if cell in THIN:
            if len(mapped) != 4:
                raise measure.MeasureError(f"{here}: a thin-oxide device with {len(mapped)} terminals")
            devices.append((here, dict(zip("dgsb", mapped))))
            return
        if cell not in cells:
            return                      # a kit device that is not thin-oxide: HBT, resistor, capacitor
        formal, body = cells[cell]
        if len(formal) != len(mapped):
            raise measure.MeasureError(f"{here}: {len(mapped)} nodes for {cell}'s {len(formal)} ports")
        table = dict(zip(formal, mapped))

        def inner(node):
            return "0" if node == "0" else table.get(node, f"{here}.{node}")

        for child in body:
            if child[0] in "xX":
                expand(child, here, inner)
            elif child[0] in "mM":
                raise measure.MeasureError(f"{here}: a bare MOSFET line, which this script does not read: {child!r}")

    expand(top, "", lambda node: node)
    if not devices:
        raise measure.MeasureError("no thin-oxide device was found under the top instance")
    return devices


def read_raw(path):
    """{node: volts} of each point of an ASCII raw file, in order; node 0 is 0 at every point."""
    text = Path(path).read_text()
    found = re.search(r"(?ms)^No\. Variables:\s*(\d+)\s*$.*?^Variables:\s*\n(.*?)^Values:\s*\n(.*)", text)
    if not found:
        raise measure.MeasureError(f"{path} is not an ASCII raw file")
    names = [line.split()[1] for line in found.group(2).splitlines() if line.strip()]
    numbers = found.group(3).split()
    if len(names) != int(found.group(1)) or not numbers or len(numbers) % (len(names) + 1):
        raise measure.MeasureError(f"{path}: {len(numbers)} values for {len(names)} variables")
    points = []
    for start in range(0, len(numbers), len(names) + 1):
        if int(numbers[start]) != len(points):
            raise measure.MeasureError(f"{path}: point {numbers[start]} where {len(points)} was due")
        volts = {"0": 0.0}
        for name, value in zip(names, numbers[start + 1:start + 1 + len(names)]):
            node = re.fullmatch(r"v\((.+)\)", name)
            if node:
                volts[node.group(1).lower()] = float(value)
        points.append(volts)
    return points


def drift(before, after):
    """The largest change of a device's figure from the list before to the list after, each from
    worst_pairs; a device of after that before lacks fails."""
    first = {path: value for value, path, _ in before}
    if not after or not {path for _, path, _ in after} <= set(first):
        raise measure.MeasureError("the later point names a device that the earlier lacks, or none")
    return max(abs(value - first[path]) for value, path, _ in after)


def worst_pairs(devices, volts):
    """[(volts, device, pair)] of each device's largest terminal-pair voltage, the largest first.

    A node with no voltage fails."""
    rows = []
    for path, nodes in devices:
        level = {}
        for terminal, node in nodes.items():
            if node.lower() not in volts:
                raise measure.MeasureError(f"{path}: no voltage for its {terminal} node {node}")
            level[terminal] = volts[node.lower()]
        value, pair = max((abs(level[a] - level[b]), a + b) for a, b in PAIRS)
        rows.append((value, path, pair))
    return sorted(rows, reverse=True)


def main():
    env = environment()
    kit_cells(env, ["sg13g2_inv_1", "sg13g2_buf_2"])
    inputs = {"pd": 1, "rst": 1, "hold": 1, "fcen": 0, "fcclr": 1}
    for name, value in CODES.items():
        inputs |= levels(name, value)

    def deck(supplies):
        return [
            "* standby: the whole IP in power-down",
            f'.include "{env["header"]}"', f'.include "{env["netlist"]}"', ".include kitcells.spice",
            ".options rshunt=1e12 gmin=1e-11 klu method=gear", *supplies,
            *drivers(inputs),
            f'.include "{ROOT}/analog/pll.sp"',
            "vrefs refs 0 0", "xbref ref refs vddl 0 sg13g2_buf_2", "xcwref ref 0 cparasitic c=10f",
            "xcoutp outp 0 cap_cmim w=8.165u l=8.165u", "xcoutn outn 0 cap_cmim w=8.165u l=8.165u",
            TOP,
        ]

    # ngspice finds no operating point of the whole IP in power-down (at slow not even from a
    # transient's last point as nodesets), so the state is read at the end of a 1 ms transient from
    # the supply ramp, by gear: by trap the bias block's first HBT, held off by pd, stops the ramp
    # at slow (time step too small at 1.5 ns). Nodes that only leakage moves settle slowly: every
    # device within NEAR of the kit's limit must move by under SETTLED between half the run and its
    # end. Further down, CMOS inputs that float in power-down (phase detector, counter) still drift,
    # by up to 0.3 V at slow_cold, within about 0.05 V of vddl's rails.
    ramp = [f"vcc vcc 0 pwl(0 0 {RAMP:g} {{vdd}})", f"vddl vddl 0 pwl(0 0 {RAMP:g} {{vddl}})"]
    _, seconds = run(env, "standby", deck(ramp), [f"tran {STOP / 100:g} {STOP:g} {STOP / 2:g}",
                                                  "set filetype=ascii", "write standby.raw all"])
    points = read_raw(env["folder"] / "standby.raw")
    if len(points) < 2:
        raise BenchError(f"the transient's raw file holds {len(points)} points from half the run on")
    text = "\n".join(Path(path).read_text() for path in
                     (env["netlist"], ROOT / "analog/pll.sp", env["folder"] / "kitcells.spice"))
    devices = thin_devices(subcircuits(text), TOP)
    rows = worst_pairs(devices, points[-1])
    near = [row for row in rows if row[0] >= KIT_MAX - NEAR]
    moved = drift(worst_pairs(devices, points[0]), near or rows[:1])
    if near and moved > SETTLED:
        raise BenchError(f"a device near the limit moved {moved * 1e3:.1f} mV in the second half of the run: not settled")
    for value, path, pair in rows[:8]:
        print(f"device {path}: {pair} {value:.3f} V")
    print(f"lv_devices = {len(devices)}")
    print(f"lv_over = {sum(value > KIT_MAX for value, _, _ in rows)}")
    print(f"lv_max_v = {rows[0][0]:.3f}")
    print(f"lv_near = {len(near)}")
    print(f"lv_drift_mv = {moved * 1e3:.2f}")   # of the devices near the limit, or else of the worst
    print(f"cpu_min = {seconds / 60:.2f}")


if __name__ == "__main__":
    bench_main("standby", main)
