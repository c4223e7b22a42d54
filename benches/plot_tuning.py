#!/usr/bin/env python3
# =============================================================================
# plot_tuning.py      Band plan plot from tuning runs
# =============================================================================

import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build" / "signoff" / "olomark.sim.tuning" / "spec" / "tuning"

# Without arguments, the three corners of the last tuning runs go to doc/tuning.png
DEFAULT = ["doc/tuning.png",
           "tt_027C_1v80", str(RUNS / "tt_027C_1v80"),
           "ss_125C_1v71", str(RUNS / "ss_125C_1v71"),
           "ff_n40C_1v89", str(RUNS / "ff_n40C_1v89")]


def pyplot():
    try:
        import matplotlib
    except ImportError:
        raise SystemExit("plot_tuning: the Python package matplotlib is not installed "
                         "(python3 -m pip install matplotlib)") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def load(folder):
    path = Path(folder) / "tuning_bands.csv"
    if not path.is_file():
        raise SystemExit(f"plot_tuning: {path} not found")
    data = np.genfromtxt(path, delimiter=",", names=True)
    if data.size != 64 or not np.all(np.isfinite(data["low_mhz"])) or not np.all(np.isfinite(data["high_mhz"])):
        raise SystemExit(f"plot_tuning: {path} is incomplete")
    return data


def main(arguments):
    arguments = arguments or DEFAULT
    if len(arguments) < 3 or len(arguments) % 2 != 1:
        raise SystemExit("usage: plot_tuning.py [OUTPUT.png LABEL FOLDER [LABEL FOLDER ...]]")
    plt = pyplot()
    output = Path(arguments[0])
    runs = [(label, load(folder)) for label, folder in zip(arguments[1::2], arguments[2::2])]

    figure, axis = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for number, (label, data) in enumerate(runs):
        axis.vlines(data["band"], data["low_mhz"], data["high_mhz"], colors=f"C{number}",
                    linewidth=2, label=label)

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
    main(sys.argv[1:])
