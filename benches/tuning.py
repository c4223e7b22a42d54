#!/usr/bin/env python3
# =============================================================================
# tuning.py      Band plan and gain of the ring oscillator
# =============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tuning_measure import (MeasureError, band_overlaps, duty_cycle, frequency,
                            kvco_over_f, least_overlap, monotonic_errors,
                            nearest_band, read_columns, supply_power)

BANDS = 64
MARGIN = 0.45
TARGET_MHZ = 1200.0
KVCO_STEP = 0.1

# A starved ring can fall into a fast small-swing mode, so every run must
# swing at least this share of the supply.
SWING = 0.8

# Each run lasts START_NS plus PERIODS at SLOWEST of the expected frequency,
# with STEPS_PER_PERIOD at FASTEST of it. The expected frequency is
# interpolated between the two ends of the plan, and the low end of the
# window is assumed GAIN_SPAN slower than the high end.
SLOWEST = 0.8
FASTEST = 1.5
GAIN_SPAN = 1.4
PERIODS = 10
STEPS_PER_PERIOD = 50
START_NS = 1.0
GUESS_LOW_MHZ = 150.0
GUESS_HIGH_MHZ = 3000.0


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError("not set: " + ", ".join(missing))
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))


def timing(low_hz, high_hz):
    stop = START_NS * 1e-9 + PERIODS / (SLOWEST * low_hz)
    step = 1.0 / (STEPS_PER_PERIOD * FASTEST * high_hz)
    return stop, step


def expected_hz(band, bottom_hz, top_hz):
    return bottom_hz * (top_hz / bottom_hz) ** (band / (BANDS - 1))


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def deck(header, netlist, vdd, points, saves):
    lines = [
        "* tuning: ring oscillator band sweep",
        f".include {header}",
        f".include {netlist}",
        ".option method=trap",
        "",
        f"vring  avdd_ring  0  {vdd}",
        f"vbuf   avdd_buf   0  {vdd}",
        f"vdig   dvdd       0  {vdd}",
        f"vana   avdd       0  {vdd}",
        f"ven    en         0  {vdd}",
        "vctl   vctrl      0  0.45",
    ]
    lines += [f"vb{k}    band{k}      0  0" for k in range(6)]
    lines += [
        "",
        "xbias  avdd ibias_cp ibias_vco ibias_mon ibias_cmp vmid avdd 0  bias",
        "xdcp   ibias_cp  ibias_cp  0 0  sky130_fd_pr__nfet_01v8  w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xdmon  ibias_mon ibias_mon 0 0  sky130_fd_pr__nfet_01v8  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xdcmp  ibias_cmp ibias_cmp 0 0  sky130_fd_pr__nfet_01v8  w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "cmid   vmid 0 1p",
        "",
        "xvco   vctrl band0 band1 band2 band3 band4 band5 en ibias_vco osc avdd_ring 0  vco",
        "xbuffer osc clk avdd_buf 0  buffer",
        "cload  clk 0 250f",
        "xdiv   osc dvdd dvdd modout divout dvdd 0  div23_tspc",
        "cmod   modout 0 2f",
        "cdiv   divout 0 2f",
        "",
        "* Hold the ring off balance in the operating point so that it starts at",
        "* once with its bias already settled.",
        f".ic v(xvco.n1)=0 v(xvco.n2)={vdd} v(xvco.n3)=0",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "save " + " ".join(saves),
    ]
    for name, band, vctrl, stop, step in points:
        lines += [f"alter vb{k} = {vdd if band >> k & 1 else 0}" for k in range(6)]
        lines += [
            f"alter vctl = {vctrl:.4f}",
            f"tran {step:.4g} {stop:.4g} 0 {step:.4g}",
            f"wrdata {name} " + " ".join(saves),
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, name, text):
    path = folder / f"{name}.spice"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder,
                                stdout=out, stderr=subprocess.STDOUT)
    content = log.read_text(errors="replace")
    if result.returncode != 0:
        raise MeasureError(f"{path.name}: ngspice exit {result.returncode}")
    for line in content.splitlines():
        lowered = line.lower()
        if "error" in lowered or "timestep too small" in lowered or "singular" in lowered:
            raise MeasureError(f"{path.name}: {line.strip()}")


# -----------------------------------------------------------------------------
# Sweep and figures
# -----------------------------------------------------------------------------

def main():
    header, netlist, folder, vdd = environment()
    folder.mkdir(parents=True, exist_ok=True)
    low_v, high_v = MARGIN, vdd - MARGIN
    middle_v = 0.5 * (low_v + high_v)
    half = vdd / 2

    probe = [
        ("probe_bottom.txt", 0, low_v, *timing(GUESS_LOW_MHZ * 1e6, GUESS_HIGH_MHZ * 0.4e6)),
        ("probe_top.txt", BANDS - 1, high_v, *timing(GUESS_LOW_MHZ * 4e6, GUESS_HIGH_MHZ * 1e6)),
    ]
    simulate(folder, "tuning_probe", deck(header, netlist, vdd, probe, ["v(osc)"]))
    ends = []
    for name, _, _, stop, _ in probe:
        data = read_columns(folder / name, 1, stop)
        ends.append(frequency(data[:, 0], data[:, 1], half, swing=SWING * vdd))

    points = []
    for band in range(BANDS):
        expected = expected_hz(band, *ends)
        stop, step = timing(expected / GAIN_SPAN, expected / GAIN_SPAN)
        points.append((f"sweep_{band}_low.txt", band, low_v, stop, step))
        stop, step = timing(expected, expected)
        points.append((f"sweep_{band}_high.txt", band, high_v, stop, step))
    simulate(folder, "tuning_sweep", deck(header, netlist, vdd, points, ["v(osc)"]))

    low = np.zeros(BANDS)
    high = np.zeros(BANDS)
    for name, band, vctrl, stop, _ in points:
        data = read_columns(folder / name, 1, stop)
        value = frequency(data[:, 0], data[:, 1], half, swing=SWING * vdd) / 1e6
        if vctrl == low_v:
            low[band] = value
        else:
            high[band] = value
    centre = 0.5 * (low + high)
    window = high_v - low_v

    chosen = nearest_band(centre, TARGET_MHZ)
    stop, step = timing(low[chosen] * 1e6, high[chosen] * 1e6)
    detail = [
        ("detail_minus.txt", chosen, middle_v - KVCO_STEP, stop, step),
        ("detail_plus.txt", chosen, middle_v + KVCO_STEP, stop, step),
        ("detail_mid.txt", chosen, middle_v, stop, step),
    ]
    saves = ["v(osc)", "v(clk)", "i(vring)", "i(vbuf)"]
    simulate(folder, "tuning_detail", deck(header, netlist, vdd, detail, saves))

    found = {}
    for name, _, _, stop, _ in detail:
        found[name] = read_columns(folder / name, len(saves), stop)
    f_minus = frequency(*found["detail_minus.txt"][:, :2].T, half, swing=SWING * vdd)
    f_plus = frequency(*found["detail_plus.txt"][:, :2].T, half, swing=SWING * vdd)
    mid = found["detail_mid.txt"]
    time = mid[:, 0]
    f_mid = frequency(time, mid[:, 1], half, swing=SWING * vdd)
    kvco = (f_plus - f_minus) / (2 * KVCO_STEP)

    ratio = kvco_over_f(low, high, centre, window)
    overlap, worst = least_overlap(low, high)
    figures = [
        ("fmin_mhz", low[0]),
        ("fmax_mhz", high[-1]),
        ("overlap_pct", overlap),
        ("overlap_worst_band", worst),
        ("monotonic_errors", monotonic_errors(centre)),
        ("kvco_over_f_min", ratio.min()),
        ("kvco_over_f_max", ratio.max()),
        ("band_1200", chosen),
        ("f_1200_mhz", f_mid / 1e6),
        ("kvco_mhz_per_v_1200", kvco / 1e6),
        ("duty_pct_1200", 100 * duty_cycle(time, mid[:, 2], half)),
        ("power_ring_mw_1200", 1e3 * supply_power(time, mid[:, 1], -mid[:, 3], vdd, half)),
        ("power_buffer_mw_1200", 1e3 * supply_power(time, mid[:, 1], -mid[:, 4], vdd, half)),
    ]
    with open(folder / "tuning_bands.csv", "w") as table:
        table.write("band,low_mhz,high_mhz,overlap_pct\n")
        overlaps = list(band_overlaps(low, high)) + [float("nan")]
        for band in range(BANDS):
            table.write(f"{band},{low[band]:.2f},{high[band]:.2f},{overlaps[band]:.2f}\n")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as failure:
        print(f"tuning: {failure}", file=sys.stderr)
        sys.exit(1)
