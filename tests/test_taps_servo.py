"""The taps bench's logic (model/servo_cosim.v around rtl/dl_servo.sv) on a line model, in Icarus.

The line model: span = BASE[coarse] (1 + fine/1700) ps, as analog/dline.sp's law, the detector
late when the span is over the period plus an offset, guard outside (2/3, 4/3) of the period.
Each case prints the codes at every logic edge; the test reads them.
"""

import os
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

BENCH = """
module servo_cosim_tb;
    logic clk = 0, load = 1;
    logic [1:0] first = FIRST;
    real period = PERIOD, offset = OFFSET;
    real base [4] = '{BASES};
    logic late, guard;
    logic [13:0] outputs;
    logic [1:0] coarse;
    logic [9:0] fine;
    real span;
    assign {coarse, fine} = outputs[13:2];
    always_comb begin
        span  = base[coarse] * (1.0 + fine / 1700.0);
        // beyond 4/3 of the period late means nothing: read it low there, so only guard can tell
        late  = span > period + offset && span < period * 4.0 / 3.0;
        guard = span < period * 2.0 / 3.0 || span > period * 4.0 / 3.0;
    end
    servo_cosim dut (.inputs({clk, late, guard, load, first, 10'd0}), .outputs);
    always #2 clk = ~clk;
    initial begin
        repeat (4) @(posedge clk);
        #1 load = 0;
        repeat (CYCLES) begin
            @(posedge clk);
            #1 $display("%0d %0d %0d %0d", coarse, fine, outputs[1], outputs[0]);
        end
        $finish;
    end
endmodule
"""


def run_bench(period, bases, first=0, offset=0.0, cycles=220):
    if shutil.which("iverilog") is None:
        raise RuntimeError("iverilog is not installed: the servo test can't run")
    text = (BENCH.replace("FIRST", f"2'd{first}").replace("PERIOD", repr(period)).replace("OFFSET", repr(offset))
            .replace("BASES", ", ".join(repr(b) for b in bases)).replace("CYCLES", str(cycles)))
    with tempfile.TemporaryDirectory() as folder:
        bench = Path(folder) / "tb.sv"
        bench.write_text(text)
        image = Path(folder) / "tb.vvp"
        subprocess.run(["iverilog", "-g2012", "-o", str(image), str(bench), str(ROOT / "model/servo_cosim.v"),
                        str(ROOT / "rtl/dl_servo.sv")], check=True, capture_output=True, text=True)
        output = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True).stdout
    rows = [tuple(int(x) for x in line.split()) for line in output.splitlines() if line and line[0].isdigit()]
    if len(rows) != cycles:
        raise RuntimeError(f"{len(rows)} rows printed for {cycles} cycles")
    return rows


def flip_code(period, base, offset=0.0):
    """The least fine code whose span is over the period plus the offset."""
    return next(fine for fine in range(1024) if base * (1 + fine / 1700) > period + offset)


# spans of fine 0 in each range, ps: steps of x1.37 as in the line
BASES = [470.0, 644.0, 882.0, 1208.0]


class Search(unittest.TestCase):
    def check(self, period, coarse, first=0, offset=0.0):
        rows = run_bench(period, BASES, first, offset)
        tracking = [row for row in rows if row[2]]
        self.assertTrue(tracking, "the servo never started")
        self.assertTrue(all(row[0] == coarse for row in tracking), f"ranges {set(row[0] for row in tracking)}")
        flip = flip_code(period, BASES[coarse], offset)
        fines = [row[1] for row in tracking]
        # the search leaves the servo at the flip, and it dithers across it
        self.assertIn(fines[0], (flip - 1, flip))
        self.assertLessEqual(max(fines) - min(fines), 2)
        self.assertTrue(all(flip - 2 <= fine <= flip + 1 for fine in fines), fines)
        self.assertGreater(len(set(fines)), 1, "no dither: the servo made no decision")
        self.assertFalse(any(row[3] for row in rows))
        return tracking

    def test_first_range(self):
        self.check(672.0, 0)

    def test_range_above_the_move_point(self):
        # 672 ps lies over range 0's fine 768 here, so the search moves on to range 1
        bases = [380.0, 520.0, 712.0, 975.0]
        rows = run_bench(672.0, bases)
        tracking = [row for row in rows if row[2]]
        self.assertEqual({row[0] for row in tracking}, {1})
        self.assertIn(tracking[0][1], (flip_code(672.0, bases[1]) - 1, flip_code(672.0, bases[1])))

    def test_guard_after_a_short_range(self):
        # range 0's fine 768 is short (639 ps), range 1's is past 4/3 of the period (929 ps):
        # guard there, after a short read, means long, and range 1 holds the period
        bases = [440.0, 640.0, 877.0, 1201.0]
        rows = run_bench(672.0, bases)
        tracking = [row for row in rows if row[2]]
        self.assertEqual({row[0] for row in tracking}, {1})
        self.assertIn(tracking[0][1], (flip_code(672.0, bases[1]) - 1, flip_code(672.0, bases[1])))

    def test_from_a_later_range(self):
        self.check(1250.0, 2, first=1)

    def test_offset_moves_the_code(self):
        # a detector 3 ps late sets the code 3 ps longer: a factor of 2 or a sign would show
        plain = self.check(672.0, 0)[0][1]
        later = self.check(672.0, 0, offset=3.0)[0][1]
        lsb = BASES[0] / 1700
        self.assertAlmostEqual((later - plain) * lsb, 3.0, delta=2 * lsb)

    def test_no_range_fails(self):
        rows = run_bench(2400.0, BASES)
        self.assertTrue(rows[-1][3], "a period over every range must set error")
        self.assertFalse(any(row[2] for row in rows))


if __name__ == "__main__":
    unittest.main()
