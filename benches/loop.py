#!/usr/bin/env python3
# =============================================================================
# loop.py      Closed loop: settling run, transistor run, whole loop
# =============================================================================
import argparse
import math
import os
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import loopmodel  # noqa: E402
from measure import (MeasureError, falling_edges, mean_power, phase_errors,  # noqa: E402
                     rising_edges, value_at)

STDCELLS = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
            / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")

# -----------------------------------------------------------------------------
# Loop start
# -----------------------------------------------------------------------------
REFERENCE_HZ  = 50e6
PERIOD        = 1 / REFERENCE_HZ
RATIO         = 24
TRIM          = 0
START_LATE    = 1e-9        # first feedback edge after the first reference edge
VCTRL_OFFSET  = 0.05        # vctrl above its lock value at the start
EARLIEST      = 12e-9       # first reference edge no sooner, the ring has settled
PROBE_FALL    = 0.5e-9      # reference probe of a transistor ring's prelude
PROBE_RISE    = 1.5e-9
PROBE_AFTER   = 2e-9        # that prelude stops at the first feedback edge after this,
PREDICTION    = 5e-9        # and if the edge is too early, runs on to read the ring
LOGIC_DELAY   = 200e-12     # clock to output of the logic (pfd_en, preset)
SOURCE_EDGE   = 100e-12
CONTROL_EDGE  = 100e-12
DETECTOR      = fit.detector_vectors("xchip.xpfd")

# -----------------------------------------------------------------------------
# Run lengths and judging
# -----------------------------------------------------------------------------
SETTLE_ZEROS  = 5           # filter-zero time constants a run from the start lasts
LOCK_CYCLES   = 20
UNSTEPPED     = 4
STEPS         = ((4, 200e-12), (9, -400e-12))
STEPPED_END   = 14          # reference cycles of the transistor run
SIGN_LEAST    = 50e-12      # least distance from the run's own phase for a sign check
SETTLING_STEP = 1e-9        # feedback_fitted bounds the step at its own edges
# Tolerances of the settling run. chgtol at three times the default moves
# the first ten cycles' errors by 5 ps at most and ten times by 29 ps.
# reltol at twice the default moves the first fourteen by 3 ps and three
# times by 47 ps.
SETTLING_OPTIONS = "chgtol=3e-14 reltol=2e-3"
# Steps a ring cycle on transistors. 40 cost 11 % less CPU at tt but moved the
# run's drift by 9 ps a cycle and its corrections by up to 12 ps.
RING_STEPS    = 50
# ngspice drops a command line of about 8000 characters or more.
COMMAND_LENGTH = 7000


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Measurement
# -----------------------------------------------------------------------------
def reference_windows(ref_edges):
    """Span of each reference cycle, from midway after the edge before to midway before the next.

    The first and last edge take half of their one neighbouring interval on
    their open side.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    if ref_edges.size < 2 or np.any(np.diff(ref_edges) <= 0):
        raise MeasureError("reference windows need two or more rising edges in order")
    middle = 0.5 * (ref_edges[1:] + ref_edges[:-1])
    first = ref_edges[0] - (middle[0] - ref_edges[0])
    last = ref_edges[-1] + (ref_edges[-1] - middle[-1])
    bounds = np.concatenate(([first], middle, [last]))
    return np.column_stack((bounds[:-1], bounds[1:]))


def feedback_per_reference(ref_edges, fb_edges):
    """Feedback edges inside each reference cycle's window."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    return [int(np.count_nonzero((fb_edges >= start) & (fb_edges < stop)))
            for start, stop in reference_windows(ref_edges)]


def ring_cycles_per_feedback(ring_edges, fb_edges):
    """Ring cycles in each feedback period.

    Each feedback edge is tied to the ring edge that launched it, found at the
    mean delay modulo the ring period, and the count is the difference of the
    launching edges' indices. A ring edge close to the feedback edge cannot
    then fall in or out of a period by chance.
    """
    ring_edges = np.asarray(ring_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ring_edges.size < 3 or fb_edges.size < 2:
        raise MeasureError("ring count needs three ring edges and two feedback edges")
    inside = fb_edges[(fb_edges > ring_edges[0]) & (fb_edges < ring_edges[-1])]
    if inside.size < 2:
        raise MeasureError("fewer than two feedback edges inside the ring's span")
    ring_period = float(np.median(np.diff(ring_edges)))
    before = np.searchsorted(ring_edges, inside, side="right") - 1
    angle = 2 * np.pi * (inside - ring_edges[before]) / ring_period
    delay = ring_period * (np.angle(np.mean(np.exp(1j * angle))) % (2 * np.pi)) / (2 * np.pi)
    launch = np.array([int(np.argmin(np.abs(ring_edges - (t - delay)))) for t in inside])
    return [int(count) for count in np.diff(launch)]


def count_errors(ring_edges, fb_edges, ref_edges, ratio):
    """Feedback periods not of ratio ring cycles, and reference cycles without one feedback edge."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    windows = reference_windows(ref_edges)
    judged = fb_edges[(fb_edges >= windows[0, 0]) & (fb_edges < windows[-1, 1])]
    wrong_periods = 0
    if judged.size >= 2:
        wrong_periods = sum(count != ratio for count in ring_cycles_per_feedback(ring_edges, judged))
    wrong_cycles = sum(count != 1 for count in feedback_per_reference(ref_edges, fb_edges))
    return wrong_periods + wrong_cycles


def cycle_charges(times, zero, vctrl, c1, c2, ref_edges):
    """Net charge into the filter over each reference cycle's window.

    The charge on C1 and C2 is read where the pump is off, at the window
    bounds, so its share between the two capacitors does not matter.
    """
    windows = reference_windows(ref_edges)
    instants = np.concatenate((windows[:, 0], windows[-1:, 1]))
    stored = c1 * value_at(times, zero, instants) + c2 * value_at(times, vctrl, instants)
    return np.diff(stored)


def sign_errors(errors, charges, phase, least=SIGN_LEAST):
    """Cycles whose net pump charge does not oppose their phase error.

    The phase error counts from the run's own phase. A late feedback edge
    (positive error) needs positive charge, which raises vctrl and the ring's
    frequency. The pump's balance point can lie anywhere within the
    untrimmed static phase error, so cycles closer than least to the run's
    own phase are not judged.
    """
    errors = np.asarray(errors, dtype=float) - phase
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or errors.size == 0:
        raise MeasureError("sign check needs one charge for each phase error")
    judged = np.abs(errors) >= least
    return int(np.count_nonzero(judged & (np.sign(charges) != np.sign(errors))))


def corrections(fb_edges, period, unstepped=UNSTEPPED):
    """Per-cycle feedback correction: each feedback period less the drift.

    The drift is the mean deviation of the unstepped periods from the
    reference period.
    """
    fb_edges = np.asarray(fb_edges, dtype=float)
    if fb_edges.size < unstepped + 2:
        raise MeasureError(f"{fb_edges.size} feedback edges, at least {unstepped + 2} needed")
    deviation = np.diff(fb_edges) - period
    drift = float(np.mean(deviation[:unstepped]))
    return deviation[unstepped:] - drift, drift


def correction_error_pct(measured, model):
    """Largest difference of two correction tracks, as a share of the model's largest correction."""
    measured = np.asarray(measured, dtype=float)
    model = np.asarray(model, dtype=float)
    if measured.shape != model.shape or model.size == 0:
        raise MeasureError(f"correction tracks of {measured.size} and {model.size} cycles")
    scale = float(np.max(np.abs(model)))
    if scale == 0:
        raise MeasureError("the model makes no correction")
    return 100 * float(np.max(np.abs(measured - model))) / scale


def track_difference_pct(track, model, step):
    """Largest difference of two phase-error tracks, as a share of the step."""
    track = np.asarray(track, dtype=float)
    model = np.asarray(model, dtype=float)
    if track.shape != model.shape or track.size == 0:
        raise MeasureError(f"phase-error tracks of {track.size} and {model.size} cycles")
    return 100 * float(np.max(np.abs(track - model))) / abs(step)


def worst_tail(errors, cycles=LOCK_CYCLES):
    """Largest |error| over the last cycles."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < cycles:
        raise MeasureError(f"only {errors.size} cycles, {cycles} needed")
    return float(np.max(np.abs(errors[-cycles:])))


def slipped_cycles(ref_edges, fb_edges):
    """Reference cycles without exactly one feedback edge."""
    return sum(count != 1 for count in feedback_per_reference(ref_edges, fb_edges))


# -----------------------------------------------------------------------------
# Netlists
# -----------------------------------------------------------------------------
def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def settling_top(folder):
    """The top level with feedback_fitted in place of the ring and divider, less buffer and monitor.

    The ring net and its wire load go with the ring, so no 1.2 GHz signal is
    left in the deck. The monitor is held preset through the whole run and
    takes no part in the loop, so it is left out with its 1400 equations, and
    its two bias currents are taken by diodes as in the fit's fixtures.
    """
    dropped = ("vco", "divider", "buffer", "tmon")
    lines, found = [], {}
    for line in logical_lines((ROOT / "cells" / "olomark.spice").read_text()):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            words[1] = "olomark_settling"
            line = " ".join(words)
        elif words and words[0].lower().startswith("x") and words[-1] in dropped:
            found[words[-1]] = words
            continue
        elif words and words[0].lower() == "cw_ring":
            found["cw_ring"] = words
            continue
        lines.append(line)
    missing = {*dropped, "cw_ring"} - set(found)
    if missing:
        raise BenchError(f"top level has no instance of {', '.join(sorted(missing))}")

    # vco: vctrl band0..5 en ibias out avdd avss, divider: in n0..n4 out dvdd dvss
    vco, divider, monitor = found["vco"], found["divider"], found["tmon"]
    if len(vco) != 14 or len(divider) != 11 or vco[10] != divider[1] or len(monitor) != 17:
        raise BenchError("ring, divider and monitor ports are not as the settling top expects")
    nets = vco[1:10] + divider[2:8] + vco[11:13]
    added = ["xfeedback " + " ".join(nets) + " feedback_fitted"]
    # tmon: ref fb zero swap preset bit strobe vint ibias_mon ibias_cmp vmid avdd avss dvdd dvss
    for net, width in ((monitor[9], 4), (monitor[10], 2)):
        area, perimeter = 0.29 * width, 2 * width + 0.58
        added.append(f"xload_{net} {net} {net} {monitor[13]} {monitor[13]} sky130_fd_pr__nfet_01v8 "
                     f"w={width} l=1 ad={area:.3g} as={area:.3g} pd={perimeter:.3g} ps={perimeter:.3g}")
    ends = next(k for k, line in enumerate(lines) if line.lower().startswith(".ends"))
    lines[ends:ends] = added
    path = folder / "olomark_settling.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"


def reference_points(rises, vdd, high_from_zero):
    """Source shape with the given rising edges, high half a period each."""
    points = [(0.0, vdd if high_from_zero else 0.0)]
    if high_from_zero:
        fall = rises[0] - PERIOD / 2
        points += [(fall - SOURCE_EDGE / 2, vdd), (fall + SOURCE_EDGE / 2, 0.0)]
    for rise in rises:
        fall = rise + PERIOD / 2
        points += [(rise - SOURCE_EDGE / 2, 0.0), (rise + SOURCE_EDGE / 2, vdd),
                   (fall - SOURCE_EDGE / 2, vdd), (fall + SOURCE_EDGE / 2, 0.0)]
    return points


def probe_points(vdd):
    """Reference probe of a transistor ring's prelude, high from time zero and after its one rise.

    Idle corners follow every nanosecond. ngspice arms a source's next
    breakpoint only as it passes the last one, so a reference altered
    during the run gets its breakpoints from the next idle corner on.
    """
    points = [(0.0, vdd), (PROBE_FALL - SOURCE_EDGE / 2, vdd), (PROBE_FALL + SOURCE_EDGE / 2, 0.0),
              (PROBE_RISE - SOURCE_EDGE / 2, 0.0), (PROBE_RISE + SOURCE_EDGE / 2, vdd)]
    idle = np.arange(PROBE_RISE + 1e-9, EARLIEST + START_LATE + PREDICTION + 2e-9, 1e-9)
    return points + [(float(t), vdd) for t in idle]


def continued_reference(probe, reference):
    """The probe's points ahead of the run's first corner, then the run's own."""
    first = reference[1][0]
    return [point for point in probe if point[0] < first - SOURCE_EDGE] + reference[1:]


def step_points(level, when, vdd):
    """A logic level that moves from level to its inverse at when."""
    start, end = (vdd, 0.0) if level else (0.0, vdd)
    if when is None:
        return [(0.0, start)]
    return [(0.0, start), (when - CONTROL_EDGE / 2, start), (when + CONTROL_EDGE / 2, end)]


def circuit(setup, plan):
    """One closed-loop run's netlist: the chip's top level, its codes, the reference and the start."""
    vdd = setup["vdd"]
    lines = [f"* olomark loop bench, {plan['title']}",
             f".include {setup['header']}",
             f".include {setup['netlist']}",
             f".include {STDCELLS}"]
    lines += [f".include {path}" for path in plan["includes"]]
    lines += plan.get("preamble", [])

    # supplies, the reference buffer on its own
    lines += [f"vavdd avdd 0 {vdd}", f"vdvdd dvdd 0 {vdd}", f"vbuf vbuf 0 {vdd}"]

    # reference through two kit inverters
    lines += [f"vsource source_ideal 0 {pwl(plan['reference'])}",
              "rsource source_ideal source 50",
              "xrefa source 0 0 vbuf vbuf refb sky130_fd_sc_hd__inv_2",
              "xrefb refb 0 0 vbuf vbuf ref sky130_fd_sc_hd__inv_2"]

    # register codes and control levels
    # A source that drives only gates gets a series resistor, because its
    # near-zero branch current can stall the time step at a breakpoint.
    codes = {}
    for name, value, width in (("n", RATIO, 5), ("band", plan["band"], 6), ("icp", plan["icp"], 4),
                               ("trim", TRIM & 127, 7)):
        codes.update({f"{name}{k}": level for k, level in enumerate(bits(value, width))})
    codes.update(en=1, hold=0, hold_up=0, hold_down=0, zero=0, swap=0)
    for name, level in codes.items():
        lines += [f"v{name} {name}_ideal 0 {vdd * level}", f"r{name} {name}_ideal {name} 1k"]
    lines += [f"vpfd_en pfd_en_ideal 0 {pwl(step_points(0, plan['enable'], vdd))}",
              "rpfd_en pfd_en_ideal pfd_en 1k",
              f"vpreset preset_ideal 0 {pwl(step_points(1, plan['release'], vdd))}",
              "rpreset preset_ideal preset 1k"]

    ports = ("ref n0 n1 n2 n3 n4 band0 band1 band2 band3 band4 band5 icp0 icp1 icp2 icp3 "
             "trim0 trim1 trim2 trim3 trim4 trim5 trim6 en pfd_en hold hold_up hold_down zero swap "
             "preset clk_out fb bit strobe fine_ok coarse_ok vctrl avdd 0 dvdd 0")
    lines.append(f"xchip {ports} {plan['top_cell']}")
    lines += plan["loads"]

    # The prelude stops at the first rising feedback edge after a time. These
    # probe sources only read fb, and they stay in for the run.
    after = plan["stop_at_fb_after"]
    lines += [f"bfb_low fb_low 0 v = (v(fb) < {vdd / 2:.6g} && time > {after:.6e}) ? 1 : 0",
              f"bfb_high fb_high 0 v = (v(fb) > {vdd / 2:.6g} && time > {after:.6e}) ? 1 : 0"]
    if plan["ic"]:
        lines.append(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in plan["ic"].items()))

    # KLU factors this matrix about four times faster than the default
    # solver. No .noise analysis runs here, which KLU would break.
    lines += [f".option method=trap klu {plan.get('options', '')}".rstrip(), ".end", ""]
    return "\n".join(lines)


def transient(plan):
    return f"tran {plan['step']:.4e} {plan['stop']:.6e} 0 {plan['step']:.4e}"


def vector(points):
    return "[ " + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + " ]"


def prelude_commands(plan):
    """Run to the first rising feedback edge after the probe time.

    The run first stops where fb is low, because fb can still be high from an
    earlier edge.
    """
    return [f"save {' '.join(plan['save'])}",
            "stop when v(fb_low) > 0.5",
            transient(plan),
            "delete all",
            "stop when v(fb_high) > 0.5",
            "resume"]


def reference_command(plan, vdd):
    """The run's reference, set on the source of the prelude.

    A run without steps gets a pulse source, because ngspice drops a command
    line of about 8000 characters, which the edge list of a long run passes.
    """
    if not plan["steps"]:
        fall = plan["rises"][0] - PERIOD / 2
        values = (vdd, 0.0, fall - SOURCE_EDGE / 2, SOURCE_EDGE, SOURCE_EDGE,
                  PERIOD / 2 - SOURCE_EDGE, PERIOD)
        return "alter @vsource[pulse] = [ " + " ".join(f"{v:.9g}" for v in values) + " ]"
    command = f"alter @vsource[pwl] = {vector(plan['reference'])}"
    if len(command) > COMMAND_LENGTH:
        raise BenchError(f"the stepped reference takes {len(command)} characters, "
                         f"more than the {COMMAND_LENGTH} of one ngspice command")
    return command


def run_commands(plan, vdd, held=False):
    """Reference, enable and saves of the run, then the run itself from time zero.

    held says that the prelude kept the monitor preset, so the run's own
    release is set here.
    """
    commands = [reference_command(plan, vdd),
                f"alter @vpfd_en[pwl] = {vector(step_points(0, plan['enable'], vdd))}"]
    if held and plan["release"] is not None:
        commands.append(f"alter @vpreset[pwl] = {vector(step_points(1, plan['release'], vdd))}")
    return commands + ["delete all", f"save {' '.join(plan['save'])}", transient(plan)]


def continue_commands(plan, vdd):
    """Reference, enable and preset release of a run that goes on from its prelude's pause."""
    return [f"alter @vsource[pwl] = {vector(plan['reference'])}",
            f"alter @vpfd_en[pwl] = {vector(step_points(0, plan['enable'], vdd))}",
            f"alter @vpreset[pwl] = {vector(step_points(1, plan['release'], vdd))}",
            "delete all", f"stop when time > {plan['stop']:.6e}", "resume"]


def feedback_period(ring_edges, until, ratio=RATIO, least=4):
    """Feedback period predicted from the ring's rising edges up to a time.

    The divider's first stage loads alternate ring cycles, so the periods
    alternate and are averaged in whole pairs. The ring's first period is
    left out.
    """
    ring_edges = np.asarray(ring_edges, dtype=float)
    periods = np.diff(ring_edges[ring_edges <= until])[1:]
    count = periods.size - periods.size % 2
    if count < least:
        raise MeasureError(f"{count} whole ring periods before {until * 1e9:.3g} ns, {least} needed")
    return ratio * float(np.mean(periods[-count:]))


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# -----------------------------------------------------------------------------
# Run plans
# -----------------------------------------------------------------------------
def transistor_plan(setup, settings, title):
    includes = [ROOT / "cells" / "divider.spice", ROOT / "cells" / "tmon.spice",
                ROOT / "cells" / "olomark.spice"]
    ring_nodes = {"xchip.xvco.n1": 0.0, "xchip.xvco.n2": setup["vdd"], "xchip.xvco.n3": 0.0}
    step = 1 / (RING_STEPS * RATIO * REFERENCE_HZ)
    return {"title": title, "band": settings["band"], "icp": settings["icp"],
            "includes": includes, "top_cell": "olomark", "ring": "v(xchip.ring)",
            "loads": ["cclock clk_out 0 250f"], "ic": dict(ring_nodes), "step": step}


def settling_plan(setup, settings, title):
    folder = setup["folder"]
    fitted = folder / "feedback_fitted.spice"
    fitted.write_text(loopmodel.feedback_netlist(setup["measured"]))
    includes = [fitted, settling_top(folder)]
    return {"title": title, "band": settings["band"], "icp": settings["icp"],
            "includes": includes, "preamble": loopmodel.osdi_lines(),
            "top_cell": "olomark_settling", "preset_held": True,
            # The buffer is left out, so clk_out is tied off alone.
            "loads": ["rclock clk_out 0 1meg"], "ic": {}, "step": SETTLING_STEP,
            "options": SETTLING_OPTIONS}


def prelude_edges(setup, table, name, after):
    """First feedback edge after the probe time and the reference path's delays."""
    half = setup["vdd"] / 2
    source = rising_edges(table["time"], table["v(source)"], half)
    ref = rising_edges(table["time"], table["v(ref)"], half)
    source_falls = falling_edges(table["time"], table["v(source)"], half)
    ref_falls = falling_edges(table["time"], table["v(ref)"], half)
    if len(source) != 1 or len(ref) != 1 or len(source_falls) < 1 or len(ref_falls) < 1:
        raise BenchError(f"{name}: reference probe gives {len(ref)} rises and {len(ref_falls)} falls")
    fb = rising_edges(table["time"], table["v(fb)"], half)
    fb = fb[fb > after]
    if len(fb) == 0:
        raise BenchError(f"{name}: divider gives no feedback edge after {after * 1e9:.3g} ns")
    return {"fb": float(fb[0]), "rise_delay": float(ref[0] - source[0]),
            "fall_delay": float(ref_falls[0] - source_falls[0])}


def prelude_and_run(setup, plan, name, start, late, cycles, steps=()):
    """A prelude and the run in one ngspice session, so that the netlist loads once.

    The prelude holds the detector clear and finds the first feedback edge
    after EARLIEST and the reference path's delay. The run then starts again
    from time zero with its first reference edge late ahead of that edge.

    A prelude with the transistor ring holds the monitor preset and stops at
    its first feedback edge after PROBE_AFTER. If that edge is too early, the
    prelude runs on for PREDICTION and the ring's periods give the next edge.
    The reference is placed against it, the monitor is released, and the
    same transient goes on, unless the run's reference is too long for one
    alter command, when the run starts again from time zero.
    Returns the run's table and plan, the prelude's edges and the CPU time.
    """
    vdd = setup["vdd"]
    plan = dict(plan, ic=dict(plan["ic"], **start))
    ring = plan.get("ring")
    probe = dict(plan, enable=None, save=["v(source)", "v(ref)", "v(fb)", "v(fb_low)", "v(fb_high)"])
    if ring is None:
        # The probe reference is high from time zero as in the run, so the
        # operating point is the same.
        probe.update(reference=reference_points([PERIOD / 2 + 2e-9], vdd, True),
                     release=release_time(plan), stop=EARLIEST + 1.2 * PERIOD + START_LATE,
                     stop_at_fb_after=EARLIEST + START_LATE)
    else:
        stepped = sum(abs(offset) for _, offset in steps)
        probe.update(reference=probe_points(vdd), release=None,
                     stop=EARLIEST + START_LATE + (cycles + 3) * PERIOD + stepped,
                     stop_at_fb_after=PROBE_AFTER)
        probe["save"] = list(dict.fromkeys(probe["save"] + [ring] + plan["save"]))
    cpu = child_cpu()
    session = fit.Session(setup["folder"], name, circuit(setup, probe))
    try:
        for command in prelude_commands(probe):
            session.command(command)
        found = prelude_edges(setup, session.table(f"{name}_prelude", probe["save"]), name,
                              probe["stop_at_fb_after"])
        if found["fb"] <= EARLIEST + START_LATE:
            paused = found["fb"] + PREDICTION
            for command in ("delete all", f"stop when time > {paused:.6e}", "resume"):
                session.command(command)
            table = session.table(f"{name}_prediction", [ring])
            period = feedback_period(rising_edges(table["time"], table[ring], vdd / 2), paused)
            found = dict(found, fb=found["fb"] + period, probe_fb=found["fb"], period=period)
        plan = place_reference(setup, plan, found, late, cycles, steps)
        commands = run_commands(plan, vdd, held=probe["release"] is None)
        if "period" in found and plan["enable"] - LOGIC_DELAY > paused:
            # A run too long for one alter command starts again instead.
            going_on = dict(plan, reference=continued_reference(probe["reference"], plan["reference"]),
                            release=None if plan.get("preset_held") else paused + LOGIC_DELAY)
            if len(f"alter @vsource[pwl] = {vector(going_on['reference'])}") <= COMMAND_LENGTH:
                plan, commands = going_on, continue_commands(going_on, vdd)
        for command in commands:
            session.command(command)
        table = session.table(name, plan["save"], plan["stop"])
    finally:
        session.close()
    return table, plan, found, child_cpu() - cpu


def place_reference(setup, plan, found, late, cycles, steps=()):
    """Source edges, enable and preset release for a first reference edge late ahead of fb."""
    vdd = setup["vdd"]
    first = found["fb"] - late
    offsets = dict(steps)
    rises, offset = [], 0.0
    for cycle in range(cycles + 1):
        offset += offsets.get(cycle, 0.0)
        rises.append(first + cycle * PERIOD + offset - found["rise_delay"])
    # The reference is high from time zero, so the falling edge half a period
    # ahead of the first rise exists without an earlier cycle.
    fall_at_pfd = rises[0] - PERIOD / 2 + found["fall_delay"]
    last = first + cycles * PERIOD + offset
    return dict(plan, reference=reference_points(rises, vdd, True), rises=rises, steps=list(steps),
                enable=fall_at_pfd + LOGIC_DELAY, release=release_time(plan),
                stop=last + PERIOD / 2 + 1e-9)


def release_time(plan):
    """Monitor preset release of a run from time zero, while the reference is high.

    The monitor's latch passes the release on the next falling reference
    edge, so its first cycle opens on the first rising edge. A run that
    holds the monitor preset, as the logic does until a reading starts,
    has none.
    """
    return None if plan.get("preset_held") else LOGIC_DELAY


def first_edges(ref_edges, fb_edges, enable):
    """The first rising reference and feedback edges after the detector's enable."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    return np.concatenate((ref_edges[ref_edges > enable][:1], fb_edges[fb_edges > enable][:1]))


def loop_edges(setup, table, first_ref):
    """Rising reference and feedback edges from the first reference edge on."""
    half = setup["vdd"] / 2
    ref = rising_edges(table["time"], table["v(ref)"], half)
    ref = ref[ref > first_ref - PERIOD / 4]
    fb = rising_edges(table["time"], table["v(fb)"], half)
    return ref, fb


# -----------------------------------------------------------------------------
# Loop settings from the fit
# -----------------------------------------------------------------------------
def loop_settings(measured):
    """Band, current code and lock voltages at N = 24 as the fit finds them.

    The fitted ring's own lock voltage starts the settling run. The
    transistor ring's is taken from the points measured beside it where the
    fit has them.
    """
    rows = {row["ratio"]: row for row in loopmodel.loop_table(measured)}
    if RATIO not in rows:
        raise BenchError(f"the fit has no loop at N = {RATIO}")
    row = rows[RATIO]
    if row["out_of_range"]:
        raise BenchError(f"the band search sets out_of_range at N = {RATIO}")
    knots = fit.knot_table(measured["ring"])[row["band"]]
    taps = measured["ring"]["taps"]
    return {"band": row["band"], "icp": row["icp_code"], "knots": knots, "taps": taps,
            "model_lock_v": loopmodel.lock_voltage(knots, taps, RATIO * REFERENCE_HZ),
            "ring_lock_v": row["vctrl_v"], "kvco": row["kvco_hz_per_v"],
            "zero_tau": measured["filter"]["r"] * measured["filter"]["c1"]}


def settling_cycles(settings):
    """Reference cycles of a run from the 1 ns start, the judged ones at its end."""
    return max(int(math.ceil(SETTLE_ZEROS * settings["zero_tau"] / PERIOD)), LOCK_CYCLES)


# -----------------------------------------------------------------------------
# Settling run
# -----------------------------------------------------------------------------
def late_start_run(setup, settings, plan, name, vstart, save):
    """A run from the 1 ns start, with vctrl and C1 at vstart, until settled.

    Returns the table, the reference and feedback edges, the cycle count and
    the CPU time with the prelude.
    """
    start = {"vctrl": vstart, "xchip.xlpf.zero": vstart}
    cycles = settling_cycles(settings)
    plan = dict(plan, save=["v(ref)", "v(fb)", "v(vctrl)", "v(xchip.xlpf.zero)"] + save + DETECTOR)
    table, plan, found, cpu = prelude_and_run(setup, plan, name, start, START_LATE, cycles)
    ref, fb = loop_edges(setup, table, found["fb"] - START_LATE)
    if len(ref) != cycles + 1:
        raise BenchError(f"{plan['title']} has {len(ref)} reference edges, not {cycles + 1}")
    fit.check_detector_start(table, DETECTOR, first_edges(ref, fb, plan["enable"]), setup["vdd"],
                             plan["title"])
    return table, ref, fb, cycles, cpu


def settling_run(setup, settings):
    """Fitted ring and divider, bias, detector, pump and filter on transistors, from the 1 ns start."""
    vstart = settings["model_lock_v"] + VCTRL_OFFSET
    plan = settling_plan(setup, settings, "settling run")
    table, ref, fb, cycles, cpu = late_start_run(setup, settings, plan, "settling", vstart, [])
    errors = phase_errors(ref, fb, PERIOD)
    return {"errors": errors, "ref": ref, "fb": fb, "cycles": cycles, "cpu_s": cpu,
            "vstart": vstart, "vctrl_end": float(table["v(vctrl)"][-1]),
            "zero_end": float(table["v(xchip.xlpf.zero)"][-1]),
            "slips": slipped_cycles(ref, fb)}


def model_start(settings, vctrl, zero, late, cycles, steps=()):
    return {"ratio": RATIO, "band": settings["band"], "icp": settings["icp"], "trim": TRIM,
            "vctrl": vctrl, "zero": zero, "late": late, "cycles": cycles, "steps": list(steps)}


def write_track(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{v:.9e}" for v in row) for row in rows)
                    + "\n")


# -----------------------------------------------------------------------------
# Transistor run
# -----------------------------------------------------------------------------
def transistor_run(setup, settings, settled):
    """Every block on transistors, started in lock, the reference stepped."""
    start = {"vctrl": settled["vctrl_end"], "xchip.xlpf.zero": settled["zero_end"]}
    plan = transistor_plan(setup, settings, "transistor run")
    plan["save"] = ["v(ref)", "v(fb)", "v(xchip.ring)", "v(vctrl)", "v(xchip.xlpf.zero)",
                    "i(vavdd)", "i(vdvdd)"] + DETECTOR
    table, plan, found, cpu = prelude_and_run(setup, plan, "transistor", start, settled["static"],
                                              STEPPED_END, STEPS)
    ref, fb = loop_edges(setup, table, found["fb"] - settled["static"])
    if len(ref) != STEPPED_END + 1:
        raise BenchError(f"transistor run has {len(ref)} reference edges, not {STEPPED_END + 1}")
    fit.check_detector_start(table, DETECTOR, first_edges(ref, fb, plan["enable"]), setup["vdd"],
                             "transistor run")
    ring = rising_edges(table["time"], table["v(xchip.ring)"], setup["vdd"] / 2)
    windows = reference_windows(ref)
    judged = fb[(fb >= windows[0, 0]) & (fb < windows[-1, 1])]
    errors = phase_errors(ref, fb, PERIOD)
    filt = setup["measured"]["filter"]
    charges = cycle_charges(table["time"], table["v(xchip.xlpf.zero)"], table["v(vctrl)"],
                            filt["c1"], filt["c2"], ref)
    currents = -(table["i(vavdd)"] + table["i(vdvdd)"])
    return {"ref": ref, "fb": judged, "errors": errors, "cpu_s": cpu,
            "count_errors": count_errors(ring, fb, ref, RATIO),
            "sign_errors": sign_errors(errors, charges, float(np.mean(errors[:UNSTEPPED]))),
            "charges": charges,
            "power": mean_power(table["time"], currents, setup["vdd"], ref[0], ref[-1]),
            "ring_mhz": 1e-6 / float(np.median(np.diff(ring[ring > ref[0]])))}


def transistor_model(setup, settings, settled, run):
    """The model from the transistor run's measured phase and drift, with the same steps."""
    fb = run["fb"]
    if len(fb) != STEPPED_END + 1:
        raise BenchError(f"transistor run has {len(fb)} feedback edges in its cycles, "
                         f"not {STEPPED_END + 1}")
    measured_corrections, drift = corrections(fb, PERIOD)
    target = RATIO / (PERIOD + drift)
    zero = loopmodel.lock_voltage(settings["knots"], settings["taps"], target)
    vctrl = zero + settled["vctrl_end"] - settled["zero_end"]
    start = model_start(settings, vctrl, zero, run["errors"][0], STEPPED_END, STEPS)
    result = loopmodel.run_loop(setup["env"], setup["measured"], start, name="model_transistor")
    model_fb = result["fb_edges"]
    model_fb = model_fb[model_fb > result["first_ref"] - PERIOD / 2][:STEPPED_END + 1]
    model_corrections, model_drift = corrections(model_fb, PERIOD)
    return {"corrections": measured_corrections, "drift": drift,
            "model_corrections": model_corrections, "model_drift": model_drift,
            "error_pct": correction_error_pct(measured_corrections, model_corrections)}


# -----------------------------------------------------------------------------
# Whole transistor loop
# -----------------------------------------------------------------------------
def whole_run(setup, settings):
    """Every block on transistors from the 1 ns start until settled."""
    vstart = settings["ring_lock_v"] + VCTRL_OFFSET
    plan = transistor_plan(setup, settings, "whole transistor loop")
    table, ref, fb, cycles, cpu = late_start_run(setup, settings, plan, "whole", vstart,
                                                 ["i(vavdd)", "i(vdvdd)"])
    currents = -(table["i(vavdd)"] + table["i(vdvdd)"])
    return {"errors": phase_errors(ref, fb, PERIOD), "ref": ref, "fb": fb, "cycles": cycles,
            "cpu_s": cpu, "vstart": vstart, "slips": slipped_cycles(ref, fb),
            "power": mean_power(table["time"], currents, setup["vdd"], ref[-LOCK_CYCLES - 1], ref[-1])}


# -----------------------------------------------------------------------------
# Bench
# -----------------------------------------------------------------------------
def figure(name, value, digits=4):
    print(f"{name} = {value:.{digits}g}")


def compare_with_model(setup, settings, run, name):
    """The model from the run's own start, its track against the run's, and the other sign.

    The model starts as far above its own lock voltage as the run does.
    """
    late = float(run["errors"][0])
    vstart = settings["model_lock_v"] + VCTRL_OFFSET
    start = model_start(settings, vstart, vstart, late, run["cycles"])
    model = loopmodel.run_loop(setup["env"], setup["measured"], start, name=name)
    if len(model["errors"]) != len(run["errors"]):
        raise BenchError(f"{name}: model gives {len(model['errors'])} cycles, "
                         f"the run {len(run['errors'])}")
    early = loopmodel.run_loop(setup["env"], setup["measured"], dict(start, late=-late),
                               name=f"{name}_early")
    write_track(setup["folder"] / f"{name}_track.txt",
                {"time": run["ref"], "run": run["errors"], "model": model["errors"]})
    return {"late": model["errors"], "early": early["errors"],
            "step_error_pct": track_difference_pct(run["errors"], model["errors"], START_LATE)}


def print_model(compared):
    figure("model_lock_error_ps", 1e12 * worst_tail(compared["late"]))
    figure("model_early_start_error_ps", 1e12 * compared["early"][0])
    figure("model_early_peak_error_ps", 1e12 * float(np.max(np.abs(compared["early"]))))
    figure("model_early_lock_error_ps", 1e12 * worst_tail(compared["early"]))


def two_runs(setup, settings):
    corner = setup["env"]["corner"]

    # settling run
    settled = settling_run(setup, settings)
    settled["static"] = float(np.mean(settled["errors"][-LOCK_CYCLES:]))
    compared = compare_with_model(setup, settings, settled, "model_settling")
    print(f"settling run: fitted ring and divider (feedback_fitted), bias, pfd, cp and lpf on "
          f"transistors (schematic), buffer and preset monitor left out, {corner}")
    figure("lock_error_ps", 1e12 * worst_tail(settled["errors"]))
    figure("step_error_pct", compared["step_error_pct"])
    figure("settling_start_error_ps", 1e12 * settled["errors"][0])
    figure("settling_peak_error_ps", 1e12 * float(np.max(np.abs(settled["errors"]))))
    figure("settling_slip_cycles", settled["slips"])
    figure("settling_static_error_ps", 1e12 * settled["static"])
    figure("settling_cycles", settled["cycles"])
    figure("settling_vctrl_start_v", settled["vstart"])
    figure("settling_vctrl_end_v", settled["vctrl_end"])
    figure("settling_cpu_s", settled["cpu_s"])
    print(f"model from the settling run's start, both signs: behavioural loop fitted at {corner}")
    print_model(compared)

    # transistor run
    run = transistor_run(setup, settings, settled)
    compared = transistor_model(setup, settings, settled, run)
    print(f"transistor run: every block on transistors (schematic), {corner}")
    figure("count_errors", run["count_errors"])
    figure("sign_errors", run["sign_errors"])
    figure("correction_error_pct", compared["error_pct"])
    figure("power_mw", 1e3 * run["power"])
    figure("transistor_start_error_ps", 1e12 * run["errors"][0])
    figure("transistor_phase_ps", 1e12 * float(np.mean(run["errors"][:UNSTEPPED])))
    figure("transistor_drift_ps", 1e12 * compared["drift"])
    figure("transistor_model_drift_ps", 1e12 * compared["model_drift"])
    figure("transistor_ring_mhz", run["ring_mhz"], 6)
    figure("transistor_cpu_s", run["cpu_s"])
    write_track(setup["folder"] / "transistor_track.txt",
                {"cycle": np.arange(UNSTEPPED, STEPPED_END),
                 "run": compared["corrections"], "model": compared["model_corrections"],
                 "error": run["errors"][UNSTEPPED:STEPPED_END],
                 "charge": run["charges"][UNSTEPPED:STEPPED_END]})


def whole_loop(setup, settings):
    corner = setup["env"]["corner"]
    run = whole_run(setup, settings)
    compared = compare_with_model(setup, settings, run, "model_whole")
    print(f"whole transistor loop: every block on transistors (schematic), {corner}")
    figure("lock_error_ps", 1e12 * worst_tail(run["errors"]))
    figure("step_error_pct", compared["step_error_pct"])
    figure("power_mw", 1e3 * run["power"])
    figure("whole_start_error_ps", 1e12 * run["errors"][0])
    figure("whole_peak_error_ps", 1e12 * float(np.max(np.abs(run["errors"]))))
    figure("whole_slip_cycles", run["slips"])
    figure("whole_cycles", run["cycles"])
    figure("whole_vctrl_start_v", run["vstart"])
    figure("whole_cpu_s", run["cpu_s"])
    print(f"model from the whole loop's start, both signs: behavioural loop fitted at {corner}")
    print_model(compared)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--whole", action="store_true",
                        help="run the whole transistor loop in place of the two runs")
    args = parser.parse_args()

    env = fit.environment()
    setup = {"env": env, "header": env["header"], "netlist": env["netlist"], "vdd": env["vdd"],
             "folder": env["folder"]}
    start = child_cpu()
    setup["measured"] = fit.fit_all(env, ratios=(RATIO,))
    settings = loop_settings(setup["measured"])
    print(f"fit: blocks measured on the schematic at {env['corner']}")
    figure("band_code", settings["band"])
    figure("icp_code", settings["icp"])
    figure("vctrl_lock_v", settings["model_lock_v"])
    figure("kvco_mhz_per_v", settings["kvco"] / 1e6)
    figure("pump_charge_share", setup["measured"]["pump"]["charge_factor"])
    figure("fit_cpu_s", setup["measured"]["cpu_s"])

    if args.whole:
        whole_loop(setup, settings)
    else:
        two_runs(setup, settings)
    figure("bench_cpu_s", child_cpu() - start)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, fit.FitError, loopmodel.ModelError, OSError, ValueError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
