#!/usr/bin/env python3
# =============================================================================
# divider.py    Divide-ratio count, speed and power of the divider
# =============================================================================

import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent

REFERENCE_MHZ   = 50.0
RATIOS          = range(12, 25)
FAST_CASES      = ((23, 2400.0), (15, 2400.0))
POWER_CASE      = (24, 1200.0)
FMAX_UP_MHZ     = (2800.0, 3200.0, 3600.0, 4000.0)
FMAX_DOWN_MHZ   = (2000.0, 1600.0, 1200.0)
START_UP        = 2
MEASURED        = 3
SEED            = 20261220

# Half the usual 50 steps a cycle. Only edge counts and supply charge are read,
# and at N = 24 the power moved by under 0.1 % for 20 % less CPU time.
STEPS_PER_CYCLE = 25

# Nets that hold state, given random initial voltages in every case
TSPC_NETS   = ("xa", "ya", "xm", "ym", "mb")
STATIC_NETS = ("ckb", "ckd", "da", "ma1", "ma2", "sa", "dmb", "dm", "mm1", "mm2", "sm")
CHAIN_NETS  = ("clk1", "clk2", "clk3", "clk4", "mod0", "mod1", "mod2", "mod3",
               "mod4", "mod4b", "outb")
STATE_NETS  = ([f"xdiv.xcell1.{net}" for net in TSPC_NETS]
               + [f"xdiv.xcell{k}.{net}" for k in (2, 3, 4) for net in STATIC_NETS]
               + [f"xdiv.{net}" for net in CHAIN_NETS] + ["fb"])

WAVES = ("v(clkin)", "v(fb)", "i(vdd)")


class MeasurementError(Exception):
    pass


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------
def read_waveforms(path, names=WAVES):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no waveform file")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasurementError(f"{path}: too few lines")
    header = lines[0].split()
    wanted = ["time", *names]
    if header != wanted:
        raise MeasurementError(f"{path}: columns {header}, expected {wanted}")
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable number ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(wanted):
        raise MeasurementError(f"{path}: ragged rows")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path}: non-finite value")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasurementError(f"{path}: time does not increase")
    return {name: data[:, i] for i, name in enumerate(wanted)}


def rising_edges(time, voltage, threshold):
    """Interpolated times at which the voltage rises through the threshold."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.shape != voltage.shape or time.size < 2:
        raise MeasurementError("time and voltage differ in length or are empty")
    below = voltage < threshold
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    fraction = (threshold - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_counts(time, clock_in, clock_out, threshold, start_time):
    """Input rising edges in each output period that starts after start_time.

    A period runs from one output rising edge up to, not including, the next.
    """
    edges_in = rising_edges(time, clock_in, threshold)
    edges_out = rising_edges(time, clock_out, threshold)
    edges_out = edges_out[edges_out > start_time]
    return [int(np.count_nonzero((edges_in >= first) & (edges_in < second)))
            for first, second in zip(edges_out[:-1], edges_out[1:])]


def counts_right(counts, ratio, measured=MEASURED):
    return len(counts) >= measured and all(count == ratio for count in counts)


def supply_power(time, current, vdd, clock_out, threshold, start_time):
    """Mean supply power over whole output periods after start_time, in W.

    The current is ngspice's source current, negative when the source delivers.
    """
    edges_out = rising_edges(time, clock_out, threshold)
    edges_out = edges_out[edges_out > start_time]
    if len(edges_out) < 2:
        raise MeasurementError("fewer than two output edges for the power window")
    start, stop = edges_out[0], edges_out[-1]
    grid = np.linspace(start, stop, 20001)
    charge = np.trapezoid(np.interp(grid, time, current), grid)
    return -vdd * charge / (stop - start)


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def output_period(ratio, f_mhz):
    return ratio / (f_mhz * 1e6)


def stop_time(ratio, f_mhz):
    return (START_UP + MEASURED + 1.2) * output_period(ratio, f_mhz)


def deck_text(cases, header, netlist, cell_library, vdd):
    rng = np.random.default_rng(SEED)
    ic_lines = [f".ic v({net})={{ic{i}*vdd}}" for i, net in enumerate(STATE_NETS)]
    params = " ".join(f"ic{i}=0" for i in range(len(STATE_NETS)))
    lines = [
        "divider count bench",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells' / 'divider.spice'}",
        f".include {cell_library}",
        "",
        f".param per=1n nb=24 {params}",
        "",
        "* supplies, divider on its own source",
        "vdd   dvdd 0 {vdd}",
        "vdrv  vdrv 0 {vdd}",
        "",
        "* reference-style clock path, 100 ps source edges",
        "vsrc  src 0 pulse(0 {vdd} 0.2n 100p 100p {per/2-100p} {per})",
        "xin1  src  0 0 vdrv vdrv src1  sky130_fd_sc_hd__inv_2",
        "xin2  src1 0 0 vdrv vdrv clkin sky130_fd_sc_hd__inv_2",
        "",
        "* divide ratio, n4..n0",
        "vn0   n0 0 {vdd*(nb%2)}",
        "vn1   n1 0 {vdd*(floor(nb/2)%2)}",
        "vn2   n2 0 {vdd*(floor(nb/4)%2)}",
        "vn3   n3 0 {vdd*(floor(nb/8)%2)}",
        "vn4   n4 0 {vdd*(floor(nb/16)%2)}",
        "",
        "xdiv  clkin n0 n1 n2 n3 n4 fb dvdd 0 divider",
        "",
        "* detector input",
        "xload fb 0 0 vdrv vdrv fbb sky130_fd_sc_hd__inv_2",
        "",
        *ic_lines,
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for label, ratio, f_mhz in cases:
        per = 1e-6 / f_mhz
        lines += [f"alterparam per={per:.6e}", f"alterparam nb={ratio}"]
        lines += [f"alterparam ic{i}={rng.uniform():.4f}" for i in range(len(STATE_NETS))]
        lines += [
            "reset",
            f"tran {per / STEPS_PER_CYCLE:.4e} {stop_time(ratio, f_mhz):.4e} uic",
            f"wrdata {label}.txt {' '.join(WAVES)}",
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def run_cases(cases, name, work, header, netlist, cell_library, vdd):
    for label, _, _ in cases:
        (work / f"{label}.txt").unlink(missing_ok=True)
    deck = work / f"{name}.sp"
    deck.write_text(deck_text(cases, header, netlist, cell_library, vdd))
    log = work / f"{name}.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=work,
                                stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text()
    bad = [line for line in text.splitlines()
           if line.lower().startswith("error") or "aborted" in line.lower()
           or "timestep too small" in line.lower() or "non-existent" in line.lower()]
    if result.returncode != 0 or bad:
        raise MeasurementError(f"{deck}: ngspice failed: {bad[:3]}")
    waves = {}
    for label, ratio, f_mhz in cases:
        data = read_waveforms(work / f"{label}.txt")
        if data["time"][-1] < 0.999 * stop_time(ratio, f_mhz):
            raise MeasurementError(f"{label}: transient ended early")
        waves[label] = data
    return waves


def case_right(data, ratio, f_mhz, vdd):
    start = START_UP * output_period(ratio, f_mhz)
    counts = edge_counts(data["time"], data["v(clkin)"], data["v(fb)"], vdd / 2, start)
    return counts_right(counts, ratio), counts


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        work = pathlib.Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        cell_library = (pathlib.Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref"
                        / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice")
    except (KeyError, ValueError) as error:
        raise MeasurementError(f"environment: {error}") from None
    if not cell_library.is_file():
        raise MeasurementError(f"{cell_library}: missing")
    setup = (work, header, netlist, cell_library, vdd)

    # every ratio at 50 MHz out, then the fast cases
    cases = [(f"n{ratio}", ratio, ratio * REFERENCE_MHZ) for ratio in RATIOS]
    cases += [(f"n{ratio}_f{f_mhz:.0f}", ratio, f_mhz) for ratio, f_mhz in FAST_CASES]
    waves = run_cases(cases, "count", *setup)
    errors = 0
    for label, ratio, f_mhz in cases:
        right, counts = case_right(waves[label], ratio, f_mhz, vdd)
        print(f"# {label}: counts {counts}", file=sys.stderr)
        errors += not right

    # power at the top ratio
    ratio, f_mhz = POWER_CASE
    data = waves[f"n{ratio}"]
    start = START_UP * output_period(ratio, f_mhz)
    power = supply_power(data["time"], data["i(vdd)"], vdd, data["v(fb)"], vdd / 2, start)

    # coarse fmax for N = 23, one point a run so that the search can stop early
    passed = {2400.0: case_right(waves["n23_f2400"], 23, 2400.0, vdd)[0]}
    steps = FMAX_UP_MHZ if passed[2400.0] else FMAX_DOWN_MHZ
    for f_mhz in steps:
        label = f"fmax_{f_mhz:.0f}"
        data = run_cases([(label, 23, f_mhz)], label, *setup)[label]
        passed[f_mhz] = case_right(data, 23, f_mhz, vdd)[0]
        if passed[f_mhz] != passed[2400.0]:
            break
    fmax = 0.0
    for f_mhz in sorted(passed):
        if not passed[f_mhz]:
            break
        fmax = f_mhz

    print(f"count_errors = {errors}")
    print(f"fmax_n23_mhz = {fmax:.0f}")
    print(f"power_uw = {power * 1e6:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
