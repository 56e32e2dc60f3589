#!/usr/bin/env python3
"""Plot the lock transient of the transistor loop from the loop bench's lock_errors.txt.

Usage: python3 doc/plots/lock_transient.py RUN_FOLDER/lock_errors.txt doc/lock_transient.png
"""

import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(source, target):
    table = np.loadtxt(source, ndmin=2)
    if table.shape[0] < 2 or table.shape[1] != 2:
        sys.exit(f"{source}: expected two columns of reference edges and errors")
    time_ns = (table[:, 0] - table[0, 0]) * 1e9
    error_ps = table[:, 1] * 1e12
    figure, axes = plt.subplots(figsize=(6, 3), dpi=100)
    axes.plot(time_ns, error_ps, "o-", markersize=3)
    axes.axhspan(-30, 30, color="0.9", zorder=0, label="limit, last 16 cycles")
    axes.axvline(time_ns[-16], color="0.5", linestyle=":")
    axes.set_xlabel("time from the first reference edge (ns)")
    axes.set_ylabel("divider minus reference (ps)")
    axes.set_title("transistor loop, tt, 2.975 GHz (Ndiv 14, Npi 7), schematic")
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__.strip().splitlines()[-1])
    main(sys.argv[1], sys.argv[2])
