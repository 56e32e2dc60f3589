import os
import re
import sys
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from textfile import TextFileCase  # noqa: E402

import numpy as np

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import loop_post  # noqa: E402
import measure  # noqa: E402


def eprint_text(names, rows):
    header = "\n**** Results Data ****\n\nTime or Step\n" + "\n".join(names) + "\n\n\n"
    body = "\n".join(f"{time:.9e}    " + "    ".join(states) for time, states in rows)
    return header + body + "\n"


class EventTable(TextFileCase):
    def test_known_table(self):
        path = self.write(eprint_text(["refd", "div"], [(0.0, ["0s", "1s"]), (1e-9, ["1s", "1s"]), (2e-9, ["1s", "Us"])]))
        time, nodes = loop_post.read_eprint(path, ["refd", "div"])
        self.assertTrue(np.allclose(time, [0.0, 1e-9, 2e-9]))
        self.assertTrue(np.array_equal(nodes["refd"], [0.0, 1.0, 1.0]))
        self.assertEqual(nodes["div"][1], 1.0)
        self.assertTrue(np.isnan(nodes["div"][2]))

    def test_missing_column(self):
        path = self.write(eprint_text(["refd"], [(0.0, ["0s"]), (1e-9, ["1s"])]))
        with self.assertRaises(measure.MeasureError):
            loop_post.read_eprint(path, ["refd", "div"])

    def test_garbled_state(self):
        path = self.write(eprint_text(["refd"], [(0.0, ["0s"]), (1e-9, ["0.6"])]))
        with self.assertRaises(measure.MeasureError):
            loop_post.read_eprint(path, ["refd"])

    def test_time_backwards(self):
        path = self.write(eprint_text(["refd"], [(2e-9, ["0s"]), (1e-9, ["1s"])]))
        with self.assertRaises(measure.MeasureError):
            loop_post.read_eprint(path, ["refd"])

    def test_missing_file(self):
        with self.assertRaises(measure.MeasureError):
            loop_post.read_eprint(os.path.join(ROOT, "build", "no_such_table.txt"), ["refd"])


class Edges(unittest.TestCase):
    def test_rising_only(self):
        time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0])
        state = np.array([0.0, 1.0, 0.0, 1.0, 1.0, 0.0])
        self.assertTrue(np.array_equal(loop_post.rising_edges(time, state), [1.0, 3.0]))
        self.assertTrue(np.array_equal(loop_post.rising_edges(time, 1.0 - state), [2.0, 5.0]))

    def test_unknown_is_no_edge(self):
        time = np.array([0.0, 1.0, 2.0])
        self.assertEqual(loop_post.rising_edges(time, [np.nan, 1.0, 1.0]).size, 0)

    def test_code_most_significant_first(self):
        time = np.array([0.0, 10.0])
        bits = [[1.0, 0.0], [0.0, 0.0], [0.0, 1.0]]
        self.assertTrue(np.array_equal(loop_post.code_at(time, bits, [5.0, 10.0]), [4.0, 1.0]))
        self.assertTrue(np.array_equal(loop_post.code_at(time, bits[::-1], [5.0, 10.0]), [1.0, 4.0]))

    def test_code_before_first_event(self):
        with self.assertRaises(measure.MeasureError):
            loop_post.code_at(np.array([1.0, 2.0]), [[0.0, 1.0]], [0.5])

    def test_code_unknown_bit(self):
        with self.assertRaises(measure.MeasureError):
            loop_post.code_at(np.array([1.0, 2.0]), [[np.nan, 1.0]], [1.5])


class Settle(unittest.TestCase):
    def test_known(self):
        reference = np.arange(6.0)
        self.assertEqual(loop_post.settle_time(reference, np.array([9, -9, 2, -1, 0, 1]) * 1e-12, 5e-12), 2.0)
        self.assertEqual(loop_post.settle_time(reference, np.array([-9, 9, -9, 1, 0, -1]) * 1e-12, 5e-12), 3.0)
        self.assertEqual(loop_post.settle_time(reference, np.zeros(6), 5e-12), 0.0)

    def test_never_settles(self):
        with self.assertRaises(measure.MeasureError):
            loop_post.settle_time(np.arange(4.0), np.array([0, 0, 0, 7]) * 1e-12, 5e-12)


class DividerTables(unittest.TestCase):
    """The lookup tables in model/divider.inc against the functions that they stand for."""

    @classmethod
    def setUpClass(cls):
        with open(os.path.join(ROOT, "model", "divider.inc")) as handle:
            text = handle.read().replace("\n+", " ")
        cls.tables = dict(re.findall(r"\.model (\w+) d_(?:gen)?lut .*?table_values=\"([01]+)\"", text))

    def lookup(self, name, inputs, outputs=1):
        table = self.tables[name]
        self.assertEqual(len(table), outputs * 2 ** inputs)
        size = 2 ** inputs
        return lambda index, output=0: int(table[output * size + index])

    def walk_step(self, select, target, backward):
        walk = self.lookup("walk", 7, 3)
        index = select + 8 * target + 64 * backward
        return sum(walk(index, bit) << bit for bit in range(3))

    def test_walk_one_tap_toward_target(self):
        for backward in (0, 1):
            for select in range(8):
                for target in range(8):
                    step = (self.walk_step(select, target, backward) - select) % 8
                    expected = 0 if select == target else (7 if backward else 1)
                    self.assertEqual(step, expected, f"select {select} target {target} backward {backward}")

    def test_walk_wraps_the_short_way(self):
        # Npi 7 steps back from 0 to 7, Npi 1 forward from 7 to 0: an ordinary step either way
        self.assertEqual(self.walk_step(0, 7, 1), 7)
        self.assertEqual(self.walk_step(7, 0, 0), 0)
        self.assertEqual(self.walk_step(7, 0, 1), 6)
        self.assertEqual(self.walk_step(0, 7, 0), 1)

    def test_walk_reaches_target_in_short_steps(self):
        # from every start, Npi steps forward when Npi <= 4 and 8 - Npi back when Npi >= 5
        for npi in range(8):
            backward = int(npi >= 5)
            for start in range(8):
                select, target, steps = start, (start + npi) % 8, 0
                while select != target and steps < 8:
                    select, steps = self.walk_step(select, target, backward), steps + 1
                self.assertEqual(steps, (8 - npi) % 8 if backward else npi, f"Npi {npi} from {start}")

    def test_direction(self):
        direction = self.lookup("direction", 3)
        self.assertEqual([direction(npi) for npi in range(8)], [0, 0, 0, 0, 0, 1, 1, 1])

    def test_decode_one_hot(self):
        decode = self.lookup("decode", 3, 8)
        for select in range(8):
            self.assertEqual([decode(select, line) for line in range(8)], [int(line == select) for line in range(8)])

    def test_small_gates(self):
        mux = self.lookup("gate_mux", 3)
        majority = self.lookup("gate_majority", 3)
        hold = self.lookup("div_hold", 3)
        for index in range(8):
            first, second, third = index & 1, index >> 1 & 1, index >> 2
            self.assertEqual(mux(index), second if third else first)
            self.assertEqual(majority(index), int(first + second + third >= 2))
            # inputs [half div zero]: set entering Ndiv/2, held until the reload
            self.assertEqual(hold(index), int(first or (second and not third)))


class AccumModel(unittest.TestCase):
    """model/divider.inc's accum_model, read gate by gate and clocked here: the sum register a
    divider cycle ahead, the output register with the target and direction for the cycle that the
    edge opens, as analog/accum.sp."""

    GATES = {"gate_xor": lambda v: sum(v) % 2, "gate_and": lambda v: int(all(v)),
             "gate_majority": lambda v: int(sum(v) >= 2)}

    @classmethod
    def setUpClass(cls):
        with open(os.path.join(ROOT, "model", "divider.inc")) as handle:
            text = handle.read().replace("\n+", " ")
        body = re.search(r"(?ms)^\.subckt accum_model .*?^\.ends", text).group(0)
        cls.luts = dict(re.findall(r"\.model (\w+) d_lut .*?table_values=\"([01]+)\"", body))
        cls.registers = set(re.findall(r"\.model (\w+) d_dff", body))
        cls.combinational, cls.flops = [], []
        for line in body.splitlines():
            gate = re.match(r"^a\w+ \[([\w ]+)\] (\w+) (\w+)$", line)
            flop = re.match(r"^a\w+ (\w+) clk null rst (\w+) \w+ (\w+)$", line)
            if gate:
                cls.combinational.append((gate.group(1).split(), gate.group(2), gate.group(3)))
            elif flop and flop.group(3) in cls.registers:
                cls.flops.append((flop.group(1), flop.group(2)))
            elif line.startswith("a"):
                raise AssertionError(f"accum_model line not read: {line}")

    def settle(self, nodes):
        for _ in range(len(self.combinational) + 1):
            for inputs, output, model in self.combinational:
                values = [nodes[name] for name in inputs]
                if model in self.GATES:
                    nodes[output] = self.GATES[model](values)
                else:
                    table = self.luts[model]
                    nodes[output] = int(table[sum(value << bit for bit, value in enumerate(values))])
        return nodes

    def clocked(self, npis):
        """(tsel, bwd) after each clock edge, Npi set before each edge, from the reset."""
        nodes = {q: 0 for _, q in self.flops}
        found = []
        for npi in npis:
            nodes.update({f"npi{bit}": (npi >> bit) & 1 for bit in range(3)})
            self.settle(nodes)
            sampled = {q: nodes[d] for d, q in self.flops}
            nodes.update(sampled)
            self.settle(nodes)
            found.append((nodes["tsel0"] + 2 * nodes["tsel1"] + 4 * nodes["tsel2"], nodes["bwd"]))
        return found

    def test_two_registers(self):
        self.assertEqual(len(self.flops), 8)
        self.assertEqual(sorted(q for _, q in self.flops), ["bwd", "s0", "s1", "s2", "sb", "tsel0", "tsel1", "tsel2"])

    def test_target_and_direction_a_cycle_late_together(self):
        # the edge that reads Npi puts it in the sum; the next edge hands the sum to the mux
        npis = [3, 5, 7, 2, 6, 1, 4, 0, 0]
        sums, total = [], 0
        for npi in npis:
            total = (total + npi) % 8
            sums.append(total)
        expected = [(0, 0)] + [(total, int(npi >= 5)) for total, npi in zip(sums[:-1], npis[:-1])]
        self.assertEqual(self.clocked(npis), expected)

    def test_unequal_steps_in_both_orders(self):
        self.assertEqual(self.clocked([1, 6, 0]), [(0, 0), (1, 0), (7, 1)])
        self.assertEqual(self.clocked([6, 1, 0]), [(0, 0), (6, 1), (7, 0)])

    def test_wraps_mod_eight(self):
        self.assertEqual(self.clocked([7, 7, 7, 0])[-1], (5, 1))


if __name__ == "__main__":
    unittest.main()
