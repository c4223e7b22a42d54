#!/usr/bin/env python3
# =============================================================================
# plot_lock.py      Lock transient of the settling run against the model
# =============================================================================
import argparse
import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import MeasureError, phase_errors, read_table, rising_edges  # noqa: E402

try:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
except ImportError:
    print("plot_lock.py needs the Python package matplotlib (pip install matplotlib)", file=sys.stderr)
    sys.exit(1)

PERIOD = 20e-9


def read_track(path):
    """Columns time, run and model of the bench's phase-error track."""
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"no track file {path}: {error}") from error
    if not rows or rows[0] != ["time", "run", "model"] or len(rows) < 2:
        raise MeasureError(f"{path} is not a track of time, run and model")
    try:
        data = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError as error:
        raise MeasureError(f"{path} holds a field that is not a number") from error
    if data.shape[1] != 3:
        raise MeasureError(f"{path} has ragged rows")
    return data[:, 0], data[:, 1], data[:, 2]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="run folder of the loop bench")
    parser.add_argument("--output", default="doc/lock.png")
    args = parser.parse_args()
    folder = pathlib.Path(args.folder)
    corner = folder.name

    table = read_table(folder / "settling.txt", ["time", "v(ref)", "v(fb)", "v(vctrl)"])
    # half the settled high level, as the bench takes vdd / 2
    ref = table["v(ref)"]
    half = float(np.median(ref[ref > ref.max() / 2])) / 2
    fb = rising_edges(table["time"], table["v(fb)"], half)
    times, run, model = read_track(folder / "model_settling_track.txt")
    if not np.allclose(phase_errors(times, fb, PERIOD), run, rtol=0, atol=0.5e-12):
        raise MeasureError("the track file does not belong to the settling run's waveforms")

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.8), sharex=True, dpi=90)
    upper.plot(table["time"] * 1e6, table["v(vctrl)"], linewidth=0.8)
    upper.set_ylabel("vctrl (V)")
    upper.set_title(f"Settling run, fitted ring and divider, bias, pfd, cp and lpf on transistors\n"
                    f"(schematic), {corner}, N = 24, 1 ns start", fontsize=9)
    upper.grid(True, linewidth=0.3)
    lower.plot(times * 1e6, run * 1e12, ".", markersize=3, label="settling run")
    lower.plot(times * 1e6, model * 1e12, linewidth=0.8, label="model, same start")
    lower.set_ylabel("t_fb - t_ref (ps)")
    lower.set_xlabel("time (us)")
    lower.grid(True, linewidth=0.3)
    lower.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(args.output)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"plot_lock.py failed: {error}", file=sys.stderr)
        sys.exit(1)
