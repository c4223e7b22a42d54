#!/usr/bin/env python3
# =============================================================================
# divider.py    Divide-ratio count, speed and power of the divider
# =============================================================================

import os
import pathlib
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import WRDATA_SETTINGS, MeasureError, read_table, rising_edges  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

REFERENCE_MHZ   = 50.0
RATIOS          = range(12, 25)
FAST_CASES      = ((23, 2400.0), (15, 2400.0))
POWER_CASE      = (24, 1200.0)
START_UP        = 2
MEASURED        = 3
SEED            = 20261220

# Only edge counts and supply charge are read, so the steps a cycle are below
# the usual 50. At N x 50 MHz the chain has over half an input period of
# slack. At ff_n40C_1v89 the edges are fast enough that 12 steps a cycle force
# step cuts and about 15 Newton iterations a point, and 16 steps took less CPU
# time there (41 against 53 s for N = 12 and 24) for 25 % more at tt. At
# 2400 MHz the end-of-cycle window closes about 100 ps ahead of the next edge
# at ss_125C_1v71, where 8 steps a cycle gave false counts of N + 1 and 12 did
# not, so the fast cases take 25.
STEPS_PER_CYCLE      = 16
FAST_STEPS_PER_CYCLE = 25

# Nets that hold state, given random initial voltages in every case
TSPC_NETS   = ("xa", "ya", "xm", "ym", "mb")
STATIC_NETS = ("ckb", "ckd", "da", "ma1", "ma2", "sa", "dmb", "dm", "mm1", "mm2", "sm")
CHAIN_NETS  = ("clk1", "clk2", "clk3", "clk4", "mod0", "mod1", "mod2", "mod3",
               "mod4", "mod4b", "outb")
STATE_NETS  = ([f"xdiv.xcell1.{net}" for net in TSPC_NETS]
               + [f"xdiv.xcell{k}.{net}" for k in (2, 3, 4) for net in STATIC_NETS]
               + [f"xdiv.{net}" for net in CHAIN_NETS] + ["fb"])

WAVES = ("v(clkin)", "v(fb)", "i(vdd)")


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------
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
        raise MeasureError("fewer than two output edges for the power window")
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


def steps_per_cycle(f_mhz):
    return FAST_STEPS_PER_CYCLE if f_mhz > REFERENCE_MHZ * max(RATIOS) else STEPS_PER_CYCLE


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
        "* Clock through two kit inverters. The sine source has no breakpoints, so",
        "* the step is not cut at every source corner as with a pulse (1.8 times",
        "* less CPU time at N = 24), and the inverters square it into real edges.",
        "vsrc  src 0 sin({vdd/2} {vdd/2} {1/per} 0 0 -90)",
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
        *WRDATA_SETTINGS,
        "save " + " ".join(WAVES),
    ]
    for label, ratio, f_mhz in cases:
        per = 1e-6 / f_mhz
        lines += [f"alterparam per={per:.6e}", f"alterparam nb={ratio}"]
        lines += [f"alterparam ic{i}={rng.uniform():.4f}" for i in range(len(STATE_NETS))]
        lines += [
            "reset",
            f"tran {per / steps_per_cycle(f_mhz):.4e} {stop_time(ratio, f_mhz):.4e} uic",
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
        raise MeasureError(f"{deck}: ngspice failed: {bad[:3]}")
    return {label: read_table(work / f"{label}.txt", WAVES, stop=float(f"{stop_time(ratio, f_mhz):.4e}"))
            for label, ratio, f_mhz in cases}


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
        raise MeasureError(f"environment: {error}") from None
    if not cell_library.is_file():
        raise MeasureError(f"{cell_library}: missing")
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

    print(f"count_errors = {errors}")
    print(f"power_uw = {power * 1e6:.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
