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
from measure import WRDATA_SETTINGS, MeasureError, falling_edges, read_table, rising_edges  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent

REFERENCE_MHZ   = 50.0
RATIOS          = range(24, 11, -1)
COUNT_MHZ       = 1200.0
FAST_RATIOS     = (15, 23)
FAST_MHZ        = 2400.0
POWER_RATIO     = 24
START_UP        = 2
MEASURED        = 3
SEED            = 20261220

# Each run steps the ratio as the logic writes it, with the input clock
# running on. The ratio sweep runs at 1200 MHz, the top of the output range
# and so at or above every ratio's own N x 50 MHz. The period in which the
# bits change may hold neither count, so a later segment counts from its
# first output edge more than GUARD input periods after the change. A later
# segment starts from a chain that counts its last ratio in steady state, so
# two whole periods of the new ratio show it repeating.
LATER_MEASURED  = 2
GUARD           = 2
LATER_PERIODS   = LATER_MEASURED + 1.3
BIT_EDGE        = 100e-12

# Only edge counts and supply charge are read, so the steps a cycle are below
# the usual 50. At ff_n40C_1v89 the edges are fast enough that 16 steps a
# cycle take about ten Newton iterations a point. 24 steps took a quarter
# fewer iterations there and a quarter more at tt_027C_1v80, so the sweep
# keeps 16. At 2400 MHz the end-of-cycle window closes about 100 ps ahead of
# the next edge at ss_125C_1v71, where 8 steps a cycle gave false counts of
# N + 1 and 12 did not, so the fast run takes 25.
STEPS_PER_CYCLE      = 16
FAST_STEPS_PER_CYCLE = 25

# The ratio sweep is clocked by the ring's tap as the loop drives it: a sine
# with about the swing of the ring's last stage into a copy of the ring's
# output inverter, loaded by the buffer into 250 fF and the tap wire.
# At 1200 MHz and tt_027C_1v80 it rises in 194 ps and falls in 155 ps and is
# high 51.8 % of the period, against 192 ps, 172 ps and 51.9 % on the ring in
# the transistor loop. Two kit inverters gave 108 and 50 ps edges.
TAP_OFFSET  = 0.43          # of vdd
TAP_SWING   = 0.47          # of vdd, the sine's amplitude
TAP_COPIES  = (("vco", ("xt3p", "xt3n", "cw_out"),
                {"out": "clkin", "n3": "tap", "avdd": "avdd_ring", "avss": "0"}),
               ("buffer", ("xp1", "xn1", "xp2", "xn2", "xp3", "xn3", "cw_b1", "cw_b2", "cw_out"),
                {"in": "clkin", "b1": "buffer_b1", "b2": "buffer_b2", "out": "clk_out",
                 "avdd": "avdd_ring", "avss": "0"}),
               ("olomark", ("cw_ring",), {"ring": "clkin", "avss": "0"}))

# The detector's and monitor's feedback inputs with their wire, lumped. 35 fF
# gives the loop's feedback edges at tt_027C_1v80 (285 and 177 ps) within 5 ps.
FB_LOAD     = 35e-15

# Nets that hold state, given random initial voltages at the start of a run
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
def edge_counts(time, clock_in, clock_out, threshold, start_time, stop_time=None):
    """Input rising edges in each output period between start_time and stop_time.

    A period runs from one output rising edge up to, not including, the next.
    It is counted when its first edge lies after start_time and its last
    edge at or before stop_time.
    """
    edges_in = rising_edges(time, clock_in, threshold)
    edges_out = rising_edges(time, clock_out, threshold)
    edges_out = edges_out[edges_out > start_time]
    if stop_time is not None:
        edges_out = edges_out[edges_out <= stop_time]
    return [int(np.count_nonzero((edges_in >= first) & (edges_in < second)))
            for first, second in zip(edges_out[:-1], edges_out[1:])]


def transition_times(time, value, low, high, rising=True):
    """10-90 % time of each whole rising or falling transition from low to high.

    A transition runs from its last crossing of the level it leaves to its
    crossing of the level it reaches, so a dip that turns back early is not
    taken as an edge.
    """
    if not high > low:
        raise MeasureError(f"transition levels {low:.4g} and {high:.4g} V are not in order")
    near, far = low + 0.1 * (high - low), low + 0.9 * (high - low)
    if rising:
        starts, ends = rising_edges(time, value, near), rising_edges(time, value, far)
    else:
        starts, ends = falling_edges(time, value, far), falling_edges(time, value, near)
    durations, previous = [], -np.inf
    for end in ends:
        before = starts[(starts < end) & (starts > previous)]
        if before.size:
            durations.append(end - before[-1])
        previous = end
    return np.array(durations)


def high_times(time, value, threshold):
    """Time from each rising crossing of threshold to the next falling one."""
    rises = rising_edges(time, value, threshold)
    falls = falling_edges(time, value, threshold)
    widths = []
    for rise in rises:
        after = falls[falls > rise]
        if after.size:
            widths.append(after[0] - rise)
    return np.array(widths)


def high_cycles(time, clock_out, threshold, period_in, start_time, stop_time):
    """Input periods that each output pulse between start_time and stop_time stays high.

    Every pulse must hold the same whole number of periods, within a
    quarter of a period.
    """
    time = np.asarray(time, dtype=float)
    inside = (time >= start_time) & (time <= stop_time)
    widths = high_times(time[inside], np.asarray(clock_out, dtype=float)[inside], threshold)
    if widths.size == 0:
        raise MeasureError("no whole output pulse to time")
    cycles = widths / period_in
    whole = np.rint(cycles)
    if np.any(np.abs(cycles - whole) > 0.25) or np.ptp(whole) != 0:
        raise MeasureError(f"output pulses of {', '.join(f'{c:.2f}' for c in cycles)} input periods")
    return int(whole[0])


def counts_right(counts, ratio, measured=MEASURED):
    return len(counts) >= measured and all(count == ratio for count in counts)


def supply_power(time, current, vdd, clock_out, threshold, start_time, stop_time=None):
    """Mean supply power over whole output periods between start_time and
    stop_time, in W.

    The current is ngspice's source current, negative when the source delivers.
    """
    edges_out = rising_edges(time, clock_out, threshold)
    edges_out = edges_out[edges_out > start_time]
    if stop_time is not None:
        edges_out = edges_out[edges_out <= stop_time]
    if len(edges_out) < 2:
        raise MeasureError("fewer than two output edges for the power window")
    start, stop = edges_out[0], edges_out[-1]
    grid = np.linspace(start, stop, 20001)
    charge = np.trapezoid(np.interp(grid, time, current), grid)
    return -vdd * charge / (stop - start)


# -----------------------------------------------------------------------------
# Run plan
# -----------------------------------------------------------------------------
def plan(ratios, f_mhz):
    """Segments (ratio, start, stop, first_counted, measured) of one run at
    f_mhz, where measured is the number of whole periods that must count right.

    Every segment holds a whole number of input periods.
    """
    if not ratios or f_mhz <= 0:
        raise MeasureError(f"bad run: ratios {list(ratios)} at {f_mhz} MHz")
    period_in = 1e-6 / f_mhz
    segments = []
    start = 0.0
    for index, ratio in enumerate(ratios):
        if ratio < 2:
            raise MeasureError(f"bad ratio {ratio}")
        if index == 0:
            periods, counted, measured = (START_UP + MEASURED + 1.2,
                                          START_UP * ratio * period_in, MEASURED)
        else:
            periods, counted, measured = LATER_PERIODS, start + GUARD * period_in, LATER_MEASURED
        stop = start + int(np.ceil(periods * ratio)) * period_in
        segments.append((ratio, start, stop, counted, measured))
        start = stop
    return segments


def steps_per_cycle(f_mhz):
    return FAST_STEPS_PER_CYCLE if f_mhz > REFERENCE_MHZ * max(RATIOS) else STEPS_PER_CYCLE


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def copied_devices(text, names, nets, prefix):
    """Device lines of a cell, with prefix after the first letter and on other nets.

    Transistors (x lines) have four nets and capacitors (c lines) two. Every
    net must be mapped, so a copy never reaches a net of the cell that the
    bench does not hold.
    """
    found = {}
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() in names:
            if index + 1 < len(lines) and lines[index + 1].startswith("+"):
                raise MeasureError(f"device {words[0]} runs onto a continuation line")
            found[words[0].lower()] = words
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"cell has no device {', '.join(missing)}")
    lines = []
    for name in names:
        words = found[name]
        count = {"x": 4, "c": 2}.get(name[0])
        if count is None or len(words) < count + 2:
            raise MeasureError(f"device {name} is neither a transistor nor a capacitor")
        unmapped = [net for net in words[1:count + 1] if net not in nets]
        if unmapped:
            raise MeasureError(f"device {name} reaches unmapped nets {', '.join(unmapped)}")
        body = words[count + 1:]
        if "$" in body:
            body = body[:body.index("$")]
        label = name[0] + prefix + name[1:]
        lines.append(" ".join([label] + [nets[net] for net in words[1:count + 1]] + body))
    return lines


def tap_lines(cells=ROOT / "cells"):
    lines = []
    for cell, names, nets in TAP_COPIES:
        lines += copied_devices((cells / f"{cell}.spice").read_text(), names, nets, f"{cell}_")
    return lines


def bit_sources(segments, vdd):
    """PWL sources for n0..n4 that step at each segment's start."""
    lines = []
    for bit in range(5):
        levels = [vdd * (segment[0] >> bit & 1) for segment in segments]
        points = [f"0 {levels[0]:g}"]
        for index in range(1, len(segments)):
            start = segments[index][1]
            points.append(f"{start:.6e} {levels[index - 1]:g} {start + BIT_EDGE:.6e} {levels[index]:g}")
        lines.append(f"vn{bit}   n{bit}src 0 pwl(" + " ".join(points) + ")")
    return lines


def tap_clock(f_mhz):
    """The ring's tap, copied from the cells, behind a sine of the last stage's swing."""
    return [
        "* Ring tap. The sine source has no breakpoints, so the step is not cut at",
        "* every source corner as with a pulse (1.8 times less CPU time at N = 24).",
        "vring avdd_ring 0 {vdd}",
        f"vsrc  src 0 sin({{{TAP_OFFSET}*vdd}} {{{TAP_SWING}*vdd}} {f_mhz * 1e6:.6e} 0 0 -90)",
        "rsrc  src tap 1k",
        *tap_lines(),
        "cclock clk_out 0 250f",
    ]


def inverter_clock(f_mhz, cell_library):
    """A full-swing clock through two kit inverters."""
    return [
        f".include {cell_library}",
        "* clock through two kit inverters",
        "vdrv  vdrv 0 {vdd}",
        f"vsrc  src 0 sin({{vdd/2}} {{vdd/2}} {f_mhz * 1e6:.6e} 0 0 -90)",
        "xin1  src  0 0 vdrv vdrv src1  sky130_fd_sc_hd__inv_2",
        "xin2  src1 0 0 vdrv vdrv clkin sky130_fd_sc_hd__inv_2",
    ]


def deck_text(name, segments, f_mhz, header, netlist, vdd, rng, clock):
    ic_lines = [f".ic v({net})={rng.uniform() * vdd:.4f}" for net in STATE_NETS]
    period_in = 1e-6 / f_mhz
    lines = [
        "divider count bench",
        f".include {header}",
        f".include {netlist}",
        f".include {ROOT / 'cells' / 'divider.spice'}",
        "",
        "* supplies, divider on its own source",
        "vdd   dvdd 0 {vdd}",
        "",
        *clock,
        "",
        "* divide ratio, n4..n0, through the resistance of a register output",
        *bit_sources(segments, vdd),
        *[f"rn{bit}   n{bit}src n{bit} 1k" for bit in range(5)],
        "",
        "xdiv  clkin n0 n1 n2 n3 n4 fb dvdd 0 divider",
        "",
        "* detector and monitor inputs",
        f"cload fb 0 {FB_LOAD:.3g}",
        "",
        *ic_lines,
        "",
        ".control",
        "set num_threads=1",
        *WRDATA_SETTINGS,
        "save " + " ".join(WAVES),
        f"tran {period_in / steps_per_cycle(f_mhz):.4e} {segments[-1][2]:.4e} uic",
        f"wrdata {name}.txt {' '.join(WAVES)}",
        "rusage all",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run_deck(name, segments, f_mhz, work, header, netlist, vdd, rng, clock):
    (work / f"{name}.txt").unlink(missing_ok=True)
    deck = work / f"{name}.sp"
    deck.write_text(deck_text(name, segments, f_mhz, header, netlist, vdd, rng, clock))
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
    return read_table(work / f"{name}.txt", WAVES, stop=float(f"{segments[-1][2]:.4e}"))


def segment_counts(data, segment, vdd):
    ratio, _, stop, counted, measured = segment
    counts = edge_counts(data["time"], data["v(clkin)"], data["v(fb)"], vdd / 2, counted, stop)
    return counts_right(counts, ratio, measured), counts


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
    rng = np.random.default_rng(SEED)

    # Ratio sweep on the ring's tap, then the fast cases. No band reaches
    # 2400 MHz at tt or ss, and the tap's own inverter cannot swing at that
    # rate there, so the fast cases take a full-swing clock as a speed margin.
    errors = 0
    power = None
    highs = {}
    runs = (("count", RATIOS, COUNT_MHZ, tap_clock(COUNT_MHZ)),
            ("fast", FAST_RATIOS, FAST_MHZ, inverter_clock(FAST_MHZ, cell_library)))
    for name, ratios, f_mhz, clock in runs:
        segments = plan(ratios, f_mhz)
        data = run_deck(name, segments, f_mhz, work, header, netlist, vdd, rng, clock)
        for segment in segments:
            ratio, _, stop, counted, _ = segment
            right, counts = segment_counts(data, segment, vdd)
            high = None
            if right:
                high = high_cycles(data["time"], data["v(fb)"], vdd / 2, 1e-6 / f_mhz, counted, stop)
                if name == "count":
                    highs[ratio] = high
            print(f"# {name} n{ratio}: counts {counts}, high for {high} input periods", file=sys.stderr)
            errors += not right
            if name == "count" and ratio == POWER_RATIO:
                power = supply_power(data["time"], data["i(vdd)"], vdd, data["v(fb)"], vdd / 2,
                                     counted, stop)
    if power is None:
        raise MeasureError("no segment at the power case")

    # feedback pulse width in ring periods, which the monitor benches take
    with open(work / "divider_high.csv", "w") as table:
        table.write("ratio,high_periods,high_ns_at_ratio\n")
        for ratio, high in sorted(highs.items()):
            table.write(f"{ratio},{high},{1e3 * high / (ratio * REFERENCE_MHZ):.4f}\n")

    print(f"count_errors = {errors}")
    print(f"power_uw = {power * 1e6:.1f}")
    if highs:
        print(f"high_periods_min = {min(highs.values())}")
        print(f"high_periods_max = {max(highs.values())}")


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, OSError) as error:
        print(f"divider bench failed: {error}", file=sys.stderr)
        sys.exit(1)
