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


def bench_log(*results, done=True, checks=None, failed=None):
    lines = ["VCD info: none", "figure cold_tt_1.50 lock_us 7.880"]
    for k, (case, result) in enumerate(results):
        lines.append(f"check {case} item_{k} {result} worst 3.2 ps (limit 15)")
    if done:
        total = len(results) if checks is None else checks
        bad = sum(result == "fail" for _, result in results) if failed is None else failed
        lines.append(f"logic_tb done checks {total} failed {bad}")
    lines.append("tb/logic_tb.sv:718: $finish called at 2543271000 (1ps)")
    return "\n".join(lines) + "\n"


class BenchLog(unittest.TestCase):
    def test_all_pass(self):
        self.assertEqual(logic.bench_failures(bench_log(("a", "pass"), ("b", "pass")))[0], 0)

    def test_failures_counted_and_listed(self):
        count, misses = logic.bench_failures(bench_log(("a", "pass"), ("b", "fail"), ("c", "fail")))
        self.assertEqual(count, 2)
        self.assertEqual([case for case, _, _ in misses], ["b", "c"])
        self.assertEqual(misses[0][2], "worst 3.2 ps (limit 15)")
        # a failure first or last counts the same
        self.assertEqual(logic.bench_failures(bench_log(("b", "fail"), ("a", "pass")))[0], 1)
        self.assertEqual(logic.bench_failures(bench_log(("a", "pass"), ("b", "fail")))[0], 1)

    def test_word_fail_in_a_detail_is_no_failure(self):
        text = "check cal flagged pass cal_error 1, fail state reached\nlogic_tb done checks 1 failed 0\n"
        self.assertEqual(logic.bench_failures(text)[0], 0)

    def test_unfinished_log_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.bench_failures(bench_log(("a", "pass"), done=False))

    def test_empty_log_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.bench_failures("")
        with self.assertRaises(logic.LogicError):
            logic.bench_failures("logic_tb done checks 0 failed 0\n")

    def test_garbled_lines_fail(self):
        with self.assertRaises(logic.LogicError):
            logic.bench_failures(bench_log(("a", "pass")).replace(" pass ", " maybe ", 1))
        with self.assertRaises(logic.LogicError):
            logic.bench_failures(bench_log(("a", "pass")) + "check cut\n")
        with self.assertRaises(logic.LogicError):
            logic.bench_failures(bench_log(("a", "pass")).replace("failed 0", "failed x"))

    def test_closing_counts_must_agree(self):
        with self.assertRaises(logic.LogicError):
            logic.bench_failures(bench_log(("a", "pass"), ("b", "fail"), checks=3))
        with self.assertRaises(logic.LogicError):
            logic.bench_failures(bench_log(("a", "pass"), ("b", "fail"), failed=0))


class Sources(unittest.TestCase):
    def test_makefile_list(self):
        names = [path.name for path in logic.rtl_sources()]
        self.assertIn("pll_ctrl.sv", names)
        self.assertIn("lock_det.sv", names)
        self.assertIn("seq.sv", names)
        self.assertIn("band_search.sv", names)

    def test_missing_tool_fails(self):
        path = os.environ.get("PATH", "")
        os.environ["PATH"] = "/nonexistent"
        self.addCleanup(os.environ.__setitem__, "PATH", path)
        with self.assertRaises(logic.LogicError):
            logic.run_tb(tempfile.mkdtemp(), "reset")

    def test_missing_testbench_fails(self):
        with self.assertRaises(logic.LogicError):
            logic.run_tb(tempfile.mkdtemp(), "no_such")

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
