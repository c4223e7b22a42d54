#!/usr/bin/env python3
# =============================================================================
# plot_tuning.py      Band plan plot from a tuning run
# =============================================================================

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def load(folder):
    path = Path(folder) / "tuning_bands.csv"
    if not path.is_file():
        raise SystemExit(f"plot_tuning: {path} not found")
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size != 64 or not np.all(np.isfinite(data["low_mhz"])) or not np.all(np.isfinite(data["high_mhz"])):
        raise SystemExit(f"plot_tuning: {path} is incomplete")
    return data


def main():
    if len(sys.argv) < 4 or len(sys.argv) % 2 != 0:
        raise SystemExit("usage: plot_tuning.py OUTPUT.png LABEL FOLDER [LABEL FOLDER ...]")
    output = Path(sys.argv[1])
    runs = list(zip(sys.argv[2::2], sys.argv[3::2]))

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for (label, folder), colour in zip(runs, ["tab:blue", "tab:red", "tab:green"]):
        data = load(folder)
        axis.vlines(data["band"], data["low_mhz"], data["high_mhz"], colors=colour, linewidth=2, label=label)

    # Required range
    axis.axhspan(600, 1200, color="0.9", zorder=0)
    axis.set_xlabel("band code")
    axis.set_ylabel("frequency over control window (MHz)")
    axis.set_xlim(-1, 64)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main()
