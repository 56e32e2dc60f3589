import os
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import logic  # noqa: E402


def log(*counts, done=True, total=48):
    lines = ["VCD info: none"] + [f"reset_check point_{k} unknown {n} of {total}" for k, n in enumerate(counts)]
    if done:
        lines.append("reset_tb done")
    lines.append("tb/reset_tb.sv:72: $finish called at 3030000 (1ps)")
    return "\n".join(lines) + "\n"


class ResetLog(unittest.TestCase):
    def test_all_known(self):
        self.assertEqual(logic.reset_unknown_bits(log(0, 0, 0)), 0)

    def test_worst_point_in_either_order(self):
        self.assertEqual(logic.reset_unknown_bits(log(0, 5, 1)), 5)
        self.assertEqual(logic.reset_unknown_bits(log(1, 5, 0)), 5)
        self.assertEqual(logic.reset_unknown_bits(log(7, 2)), 7)
        self.assertEqual(logic.reset_unknown_bits(log(2, 7)), 7)

    def test_unfinished_log_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.reset_unknown_bits(log(0, 0, done=False))

    def test_empty_log_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.reset_unknown_bits("")
        with self.assertRaises(logic.LogicError):
            logic.reset_unknown_bits("reset_tb done\n")

    def test_garbled_line_fails(self):
        text = log(0, 0).replace("unknown 0 of 48", "unknown x of 48", 1)
        with self.assertRaises(logic.LogicError):
            logic.reset_unknown_bits(text)
        with self.assertRaises(logic.LogicError):
            logic.reset_unknown_bits(log(0) + "reset_check cut off\n")

    def test_out_of_range_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.reset_unknown_bits(log(49))
        with self.assertRaises(logic.LogicError):
            logic.reset_unknown_bits(log(0, total=0))

    def test_mixed_totals_fail(self):
        with self.assertRaises(logic.LogicError):
            logic.reset_unknown_bits(log(0) + "reset_check other unknown 0 of 40\nreset_tb done\n")


class Sources(unittest.TestCase):
    def test_makefile_list(self):
        names = [path.name for path in logic.rtl_sources()]
        self.assertIn("pll_ctrl.sv", names)
        self.assertIn("lock_det.sv", names)

    def test_missing_makefile_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.rtl_sources(os.path.join(ROOT, "build", "no_such_makefile"))

    def test_makefile_without_list_fails(self):
        handle = tempfile.NamedTemporaryFile("w", suffix=".mk", delete=False)
        handle.write("all:\n\techo\n")
        handle.close()
        self.addCleanup(os.unlink, handle.name)
        with self.assertRaises(logic.LogicError):
            logic.rtl_sources(handle.name)


if __name__ == "__main__":
    unittest.main()
