import os
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure  # noqa: E402
import standby  # noqa: E402
from textfile import TextFileCase  # noqa: E402

# A shifter cell inside a block: the thin nmos's gate is an inner node of the cell, its source a
# port that the block ties to its own inner node, the pmos hangs off the block's port; a kit cell
# name in capitals, as the kit writes them, and a thick-oxide device that is not counted.
NETLIST = """* two levels
.subckt shift vcc VSS in out
xq1 vcc in g VSS npn13G2 Nx=1 selft=0
xmn out g VSS VSS sg13_lv_nmos w=1u l=0.13u
xmh g in VSS VSS sg13_hv_nmos w = 1u l=1u
.ends shift
.subckt block vcc vddl vss a y
xs vcc vddl a
+ y shift
xp y a vddl vddl sg13_lv_pmos w=1u l=0.13u
.ends block
"""
TOP = "xtop vcc vddl 0 a y block"


def raw(names, points, count=None):
    """An ASCII raw file as ngspice's write leaves it."""
    lines = ["Title: test", "Plotname: Operating Point", "Flags: real", f"No. Variables: {count or len(names)}",
             f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    for index, point in enumerate(points):
        lines.append(f" {index}\t{point[0]:.15e}")
        lines += [f"\t{value:.15e}" for value in point[1:]]
    return "\n".join(lines) + "\n"


class Expand(unittest.TestCase):
    def test_nodes_through_two_levels(self):
        devices = dict(standby.thin_devices(standby.subcircuits(NETLIST), TOP))
        self.assertEqual(set(devices), {"xtop.xs.xmn", "xtop.xp"})
        # the cell's port vss is the block's inner vddl; its gate net is the cell's own
        self.assertEqual(devices["xtop.xs.xmn"], {"d": "y", "g": "xtop.xs.g", "s": "vddl", "b": "vddl"})
        self.assertEqual(devices["xtop.xp"], {"d": "y", "g": "a", "s": "vddl", "b": "vddl"})

    def test_wrong_node_count_fails(self):
        with self.assertRaises(measure.MeasureError):
            standby.thin_devices(standby.subcircuits(NETLIST), "xtop vcc vddl 0 a block")

    def test_unclosed_subcircuit_fails(self):
        with self.assertRaises(measure.MeasureError):
            standby.subcircuits(NETLIST.replace(".ends block", ""))

    def test_bare_mosfet_fails(self):
        with self.assertRaises(measure.MeasureError):
            standby.thin_devices(standby.subcircuits(NETLIST.replace("xp y a", "mp y a")), TOP)

    def test_parameters_before_nodes_fail(self):
        with self.assertRaises(measure.MeasureError):
            standby.instance("xp y w=1u a vddl vddl sg13_lv_pmos")


class Pairs(unittest.TestCase):
    devices = [("one", {"d": "n1", "g": "n2", "s": "n5", "b": "0"}), ("two", {"d": "n3", "g": "n1", "s": "n4", "b": "0"})]

    def test_known_answer_and_order(self):
        # one: gate 2.0 over its bulk; two: drain 1.2 over its bulk
        volts = {"0": 0.0, "n1": 0.3, "n2": 2.0, "n3": 1.2, "n4": 0.2, "n5": 0.1}
        rows = standby.worst_pairs(self.devices, volts)
        self.assertEqual([(path, pair) for _, path, pair in rows], [("one", "gb"), ("two", "db")])
        self.assertAlmostEqual(rows[0][0], 2.0)
        self.assertAlmostEqual(rows[1][0], 1.2)

    def test_other_order_and_sign(self):
        # the larger figure now on the second device, from a gate 1.9 V under its drain
        volts = {"0": 0.0, "n1": -0.5, "n2": 0.4, "n3": 1.4, "n4": -0.3, "n5": 0.0}
        rows = standby.worst_pairs(self.devices, volts)
        self.assertEqual([(path, pair) for _, path, pair in rows], [("two", "gd"), ("one", "gd")])
        self.assertAlmostEqual(rows[0][0], 1.9)
        self.assertAlmostEqual(rows[1][0], 0.9)

    def test_missing_node_fails(self):
        with self.assertRaises(measure.MeasureError):
            standby.worst_pairs(self.devices, {"0": 0.0, "n1": 0.1, "n2": 0.2, "n3": 0.3, "n4": 0.0})


class Raw(TextFileCase):
    def test_points_and_names(self):
        points = standby.read_raw(self.write(raw(["v(A)", "i(v1)", "v(x1.m)"], [[1.5, -1e-3, 0.75], [1.6, -2e-3, 0.8]])))
        self.assertEqual(points, [{"0": 0.0, "a": 1.5, "x1.m": 0.75}, {"0": 0.0, "a": 1.6, "x1.m": 0.8}])

    def test_short_values_fail(self):
        text = raw(["v(a)", "v(b)"], [[1.0, 2.0]])
        with self.assertRaises(measure.MeasureError):
            standby.read_raw(self.write(text.rsplit("\t", 1)[0] + "\n"))

    def test_count_mismatch_fails(self):
        with self.assertRaises(measure.MeasureError):
            standby.read_raw(self.write(raw(["v(a)", "v(b)"], [[1.0, 2.0]], count=3)))

    def test_not_raw_fails(self):
        with self.assertRaises(measure.MeasureError):
            standby.read_raw(self.write("Circuit: nothing\n"))



class Drift(unittest.TestCase):
    def test_largest_move_either_way(self):
        before = [(2.0, "a", "gs"), (1.0, "b", "gd")]
        self.assertAlmostEqual(standby.drift(before, [(2.004, "a", "gs"), (0.99, "b", "gb")]), 0.01)
        self.assertAlmostEqual(standby.drift(before, [(1.95, "a", "gs"), (1.002, "b", "gd")]), 0.05)

    def test_a_subset_after(self):
        before = [(2.0, "a", "gs"), (1.0, "b", "gd")]
        self.assertAlmostEqual(standby.drift(before, [(2.02, "a", "gs")]), 0.02)

    def test_other_devices_or_none_fail(self):
        with self.assertRaises(measure.MeasureError):
            standby.drift([(2.0, "a", "gs")], [(2.0, "c", "gs")])
        with self.assertRaises(measure.MeasureError):
            standby.drift([(2.0, "a", "gs")], [])


if __name__ == "__main__":
    unittest.main()
