#!/usr/bin/env python3
"""Plot the locked loop's phase noise by source from a run's phase_noise.txt (model/noise.py).

Usage: /usr/bin/python3 doc/plots/phase_noise.py doc/phase_noise.png RUN_FOLDER/phase_noise.txt [CORNER]
"""

import os
import sys

import matplotlib

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "model"))
import noise  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LABELS = [("free_dco", "DCO free-running (with bias)", ":"), ("dco", "DCO in the loop", "-"),
          ("bias", "bias", "-"), ("divider", "divider path", "-"), ("pd", "detector", "-"),
          ("bang_bang", "bang-bang residue", "-"), ("total", "total", "-")]


def main(target, path, corner):
    table = noise.read_table(path)
    figure, axes = plt.subplots(figsize=(6, 3.8), dpi=100)
    for name, label, style in LABELS:
        if name not in table:
            raise noise.NoiseError(f"{path}: no column {name}")
        axes.semilogx(table["offset_hz"], table[name], style, linewidth=2 if name == "total" else 1,
                      color="black" if name == "total" else None, label=label)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("phase noise (dBc/Hz)")
    axes.set_title(f"Locked phase noise by source{', ' + corner if corner else ''}\n"
                   "an estimate from .noise at bias points and impulse sensitivity (model/noise.py)", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.set_ylim(max(min(table["total"].min(), table["free_dco"].min()) - 10, -200),
                  max(table["total"].max(), table["free_dco"].max()) + 5)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__.strip().splitlines()[-1])
    try:
        main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) == 4 else "")
    except noise.NoiseError as error:
        sys.exit(f"phase_noise: {error}")
