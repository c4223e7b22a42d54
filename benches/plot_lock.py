#!/usr/bin/env python3
# =============================================================================
# plot_lock.py      Lock transient picture from a loop run
# =============================================================================
import argparse
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import phase_errors, read_table, rising_edges  # noqa: E402

import matplotlib  # noqa: E402
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

PERIOD = 20e-9


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="run folder of the loop bench, holding loop.txt")
    parser.add_argument("--output", default="doc/lock.png")
    parser.add_argument("--title", default="Transistor loop, tt_027C_1v80, schematic")
    args = parser.parse_args()

    table = read_table(pathlib.Path(args.folder) / "loop.txt", ["time", "v(ref)", "v(fb)", "v(vctrl)"])
    vdd_half = max(table["v(ref)"]) / 2
    ref = rising_edges(table["time"], table["v(ref)"], vdd_half)
    fb = rising_edges(table["time"], table["v(fb)"], vdd_half)
    errors = phase_errors(ref, fb, PERIOD)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, dpi=90)
    upper.plot([t * 1e6 for t in table["time"]], table["v(vctrl)"], linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    upper.set_title(args.title, fontsize=10)
    upper.grid(True, linewidth=0.3)
    lower.plot([t * 1e6 for t in ref], [e * 1e12 for e in errors], ".", markersize=3)
    lower.set_ylabel("t_fb - t_ref (ps)")
    lower.set_xlabel("time (us)")
    lower.set_yscale("symlog", linthresh=100)
    lower.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    main()
