#!/usr/bin/env python3
# =============================================================================
# plot_noise.py      Phase noise by source from a noise budget run
# =============================================================================

import sys
from pathlib import Path

import numpy as np

try:
    import matplotlib
except ImportError:
    raise SystemExit("plot_noise: matplotlib is not installed (pip install matplotlib)") from None

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SOURCES = [
    ("total", "total", "0.7", "-"),
    ("ring", "ring", "tab:red", "-"),
    ("pump_bias", "pump and bias", "tab:blue", "-"),
    ("filter_resistor", "filter resistor", "tab:green", "-"),
    ("divider_pfd_ref", "divider, PFD, reference", "tab:purple", "-"),
    ("output_buffer", "tap and buffer", "tab:brown", "-"),
    ("ring_bias", "ring bias chain", "tab:red", ":"),
    ("ring_flicker", "ring core flicker", "tab:orange", ":"),
    ("ring_thermal", "ring core thermal", "tab:pink", ":"),
]


def load(path):
    path = Path(path)
    if not path.is_file():
        raise SystemExit(f"plot_noise: {path} not found")
    lines = path.read_text().splitlines()
    comments = [line[1:].strip() for line in lines if line.startswith("#")]
    rows = [line.split(",") for line in lines if line.strip() and not line.startswith("#")]
    if len(rows) < 3:
        raise SystemExit(f"plot_noise: {path} holds no table")
    header = rows[0]
    missing = [name for name, *_ in SOURCES if name not in header] + (
        [] if header[0] == "offset_hz" else ["offset_hz"])
    if missing:
        raise SystemExit(f"plot_noise: {path} has no column {', '.join(missing)}")
    try:
        values = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError:
        raise SystemExit(f"plot_noise: {path} holds a field that is not a number") from None
    if values.shape[1] != len(header) or not np.all(np.isfinite(values)):
        raise SystemExit(f"plot_noise: {path} is incomplete")
    return {name: values[:, header.index(name)] for name in header}, comments


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_noise.py noise_by_source.csv OUTPUT.png [TITLE]")
    table, comments = load(sys.argv[1])
    corner = comments[0].split()[0] if comments else ""
    title = sys.argv[3] if len(sys.argv) == 4 else f"{corner} phase noise by source (estimate)"

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, label, colour, style in SOURCES:
        width = 4.0 if name == "total" else 1.2
        axis.semilogx(table["offset_hz"], table[name], color=colour, linestyle=style,
                      linewidth=width, label=label)
    axis.set_xlabel("offset from 1200 MHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_xlim(table["offset_hz"][0], table["offset_hz"][-1])
    top = np.ceil(max(np.max(table[name]) for name, *_ in SOURCES) / 10) * 10
    axis.set_ylim(top - 100, top)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left", ncol=2)
    axis.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
