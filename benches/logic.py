#!/usr/bin/env python3
"""Logic bench: the reset test of pll_ctrl in Icarus (tb/reset_tb.sv).

Prints reset_unknown_bits, the most output bits found unknown at any check point from reset on.
Signoff runs it once (no process corner bears on RTL), in $SIGNOFF_DIR; by hand it works in
build/logic. The RTL list is the Makefile's.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CHECK = re.compile(r"^reset_check (\S+) unknown (\d+) of (\d+)$")
DONE = "reset_tb done"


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


def run_reset(folder):
    """Compile and run tb/reset_tb.sv with the RTL in folder; the log's text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"
    sources = [ROOT / "tb/reset_tb.sv"] + rtl_sources()
    missing = [str(path) for path in sources if not path.exists()]
    if missing:
        raise LogicError(f"missing sources: {missing}")
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in sources],
                           capture_output=True, text=True)
    (folder / "reset_build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0:
        raise LogicError(f"iverilog failed:\n{build.stderr[-2000:]}")
    result = subprocess.run(["vvp", "-n", str(image), "+report"], capture_output=True, text=True)
    (folder / "reset.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise LogicError(f"vvp failed (exit {result.returncode}):\n{result.stdout[-2000:]}")
    return result.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/logic"))
    log = run_reset(folder)
    print(f"reset_unknown_bits = {reset_unknown_bits(log)}")


if __name__ == "__main__":
    try:
        main()
    except LogicError as error:
        sys.exit(f"logic bench: {error}")
