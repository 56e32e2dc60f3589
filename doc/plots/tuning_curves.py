#!/usr/bin/env python3
"""Plot the DCO's band edges at each corner from the dco bench's wave files.

Usage: python3 doc/plots/tuning_curves.py doc/tuning_curves.png CORNER=RUN_FOLDER [CORNER=RUN_FOLDER ...]
(a RUN_FOLDER is spec/dco/CORNER under the --out folder of signoff sim ... dco)
"""

import glob
import os
import sys

import matplotlib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "benches"))
import dco_post  # noqa: E402
import measure  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def corner_table(folder):
    found = {}
    files = sorted(glob.glob(os.path.join(folder, "dco_*.txt")))
    if not files:
        raise measure.MeasureError(f"{folder}: no wave files")
    for path in files:
        found |= {key: value for key, value in dco_post.windows(measure.read_wrdata(path, dco_post.NAMES)).items()}
    return dco_post.band_table(found)


def main(target, runs):
    figure, axes = plt.subplots(figsize=(6, 3.5), dpi=100)
    for run in runs:
        corner, folder = run.split("=", 1)
        table = corner_table(folder)
        bands = range(len(table))
        line, = axes.plot(bands, [low / 1e9 for low, _ in table], "-", linewidth=1, label=f"{corner}, fine 0")
        axes.plot(bands, [high / 1e9 for _, high in table], "--", linewidth=1, color=line.get_color(),
                  label=f"{corner}, fine 1023")
    axes.axhspan(1.5, 3.0, color="0.92", zorder=0, label="1.5 to 3.0 GHz")
    axes.set_xlabel("band")
    axes.set_ylabel("DCO frequency (GHz)")
    axes.set_title("DCO bands at the fine code's ends, schematic (dco bench)")
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) < 3 or any("=" not in run for run in sys.argv[2:]):
        sys.exit(__doc__.strip().splitlines()[-2])
    try:
        main(sys.argv[1], sys.argv[2:])
    except measure.MeasureError as error:
        sys.exit(f"tuning_curves: {error}")
