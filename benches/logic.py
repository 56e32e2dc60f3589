#!/usr/bin/env python3
"""Logic bench: the self-checking bench of pll_ctrl closed around the loop model's equations
(tb/logic_tb.sv) and the reset test (tb/reset_tb.sv), both in Icarus.

Prints failures, the number of failed checks of the self-checking bench (each failed check is
listed above it as "miss CASE NAME: detail"), and reset_unknown_bits, the most output bits found
unknown at any check point from reset on. Signoff runs it once (no process corner bears on RTL),
in $SIGNOFF_DIR; by hand it works in build/logic. The RTL list is the Makefile's. A missing tool,
a build or run that fails, or a log that is cut or garbled ends the bench with no figure.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CHECK = re.compile(r"^reset_check (\S+) unknown (\d+) of (\d+)$")
DONE = "reset_tb done"
BENCH_CHECK = re.compile(r"^check (\S+) (\S+) (pass|fail)(?: (.*))?$")
BENCH_DONE = re.compile(r"^logic_tb done checks (\d+) failed (\d+)$")


class LogicError(Exception):
    pass


def rtl_sources(makefile=ROOT / "Makefile"):
    """The RTL files of the Makefile's RTL list."""
    try:
        text = Path(makefile).read_text()
    except OSError as error:
        raise LogicError(f"{makefile}: {error}") from None
    match = re.search(r"^RTL\s*:=\s*(.+)$", text, re.MULTILINE)
    if not match or not match.group(1).split():
        raise LogicError(f"{makefile}: no RTL list")
    return [ROOT / name for name in match.group(1).split()]


def reset_unknown_bits(text):
    """Most unknown output bits over the check points of a reset_tb log.

    Fails on a log without check points, without its closing line, with a garbled check line, or
    whose check points disagree on the number of output bits.
    """
    counts, totals, done = [], set(), False
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("reset_check"):
            match = CHECK.match(line)
            if not match:
                raise LogicError(f"garbled check line: {line!r}")
            unknown, total = int(match.group(2)), int(match.group(3))
            if total == 0 or unknown > total:
                raise LogicError(f"check line out of range: {line!r}")
            counts.append(unknown)
            totals.add(total)
        elif line == DONE:
            done = True
    if not counts:
        raise LogicError("no reset_check line in the log")
    if not done:
        raise LogicError(f"the log ends without {DONE!r}: the test did not finish")
    if len(totals) != 1:
        raise LogicError(f"check points count different numbers of output bits: {sorted(totals)}")
    return max(counts)


def bench_failures(text):
    """Failed checks of a logic_tb log: (count, [(case, name, detail), ...]).

    Fails on a log without checks, without its closing line, with a garbled check line, or whose
    closing counts disagree with its check lines.
    """
    checks, misses, closing = 0, [], None
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("check"):
            match = BENCH_CHECK.match(line)
            if not match:
                raise LogicError(f"garbled check line: {line!r}")
            checks += 1
            if match.group(3) == "fail":
                misses.append((match.group(1), match.group(2), match.group(4) or ""))
        elif line.startswith("logic_tb done"):
            closing = BENCH_DONE.match(line)
            if not closing:
                raise LogicError(f"garbled closing line: {line!r}")
    if checks == 0:
        raise LogicError("no check line in the log")
    if closing is None:
        raise LogicError("the log ends without its closing line: the bench did not finish")
    if (int(closing.group(1)), int(closing.group(2))) != (checks, len(misses)):
        raise LogicError(f"closing line {closing.group(0)!r} disagrees with the log: "
                         f"{checks} checks, {len(misses)} failed")
    return len(misses), misses


def run_tb(folder, name):
    """Compile and run tb/NAME_tb.sv with the RTL in folder, +report; the log's text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / f"{name}_tb.vvp"
    sources = [ROOT / f"tb/{name}_tb.sv"] + rtl_sources()
    missing = [str(path) for path in sources if not path.exists()]
    if missing:
        raise LogicError(f"missing sources: {missing}")
    try:
        build = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-o", str(image)] + [str(path) for path in sources],
                               capture_output=True, text=True)
        (folder / f"{name}_build.log").write_text(build.stdout + build.stderr)
        if build.returncode != 0:
            raise LogicError(f"iverilog failed on {name}_tb:\n{build.stderr[-2000:]}")
        result = subprocess.run(["vvp", "-n", str(image), "+report"], capture_output=True, text=True)
    except OSError as error:
        raise LogicError(f"can't run Icarus: {error}") from None
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"vvp failed on {name}_tb (exit {result.returncode}):\n{result.stdout[-2000:]}")
    return result.stdout


def run_reset(folder):
    """The reset test's log."""
    return run_tb(folder, "reset")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    bits = reset_unknown_bits(run_tb(folder, "reset"))
    count, misses = bench_failures(run_tb(folder, "logic"))
    for case, name, detail in misses:
        print(f"miss {case} {name}: {detail.replace('=', ':')}")
    print(f"failures = {count}")
    print(f"reset_unknown_bits = {bits}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        sys.exit(f"logic bench: {error}")
