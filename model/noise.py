#!/usr/bin/env python3
# =============================================================================
# noise.py      Phase-noise and jitter budget of the loop
# =============================================================================
import argparse
import math
import os
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

# Printed and written beside every figure of this module.
NOTE = ("estimate from simulated sensitivities and device noise (.noise at frozen bias points "
        "and the ring's impulse sensitivity), because ngspice has no periodic noise analysis")

# -----------------------------------------------------------------------------
# Constants
# -----------------------------------------------------------------------------
BOLTZMANN        = 1.380649e-23
OFFSET_LOW_HZ    = 10e3
OFFSET_HIGH_HZ   = 25e6
PER_DECADE       = 20
NOISE_POINTS     = (10e3, 25e6)      # two .noise points, flicker is a power law between them

# design values of the loop
DESIGN_LOOP = {
    "ratio":   24,
    "fref_hz": 50e6,
    "icp_a":   70e-6,
    "r_ohm":   14e3,
    "c1_f":    24e-12,
    "c2_f":    1e-12,
    "reset_s": 250e-12,
}
ICP_UNIT_A       = 10e-6

# ring search
BANDS            = 64
PROBE_STEPS      = 50                # steps a cycle for frequency
PROBE_START_S    = 1.5e-9
SEARCH_CYCLES    = 6
LOCK_CYCLES      = 10
LOCK_TOLERANCE   = 1e6
LOCK_LIMIT       = 5e6
SECANT_STEPS     = 4
KVCO_STEP_V      = 0.05
PB_CURRENT_A     = 5e-6              # injected into the pfet starve bias for its gain

# impulse sensitivity
KICKS            = 24
KICK_CHARGE_C    = 2e-15
KICK_WIDTH_S     = 10e-12
KICK_TOP_S       = 0.1e-12           # a pulse width of zero would mean the whole run
KICK_SPACING     = 1 + 7 / 24        # cycles; 7 and 24 are coprime, so every 24th phase is hit
LEAD_CYCLES      = 8
SETTLE_CYCLES    = 0.6
ISF_STEPS        = 200               # steps a cycle for timing
FROZEN_POINTS    = 24
STAGE_SPREAD     = 0.03              # of a cycle, allowed off a third between stages
NODE_GAIN_LEAST  = 0.01              # nd over vctrl, below it nd is not the starve bias

# divider and detector
DIVIDER_STEPS    = 50
EDGE_START_S     = 1e-9
START_LEAD_S     = 1.2e-9            # of the divider's start state before its edge
RELEASE_S        = 1e-12             # held start state released after this
REF_START_S      = 2.2e-9
RESET_WAIT_S     = 1.5e-9            # after the reference edge, longer than any reset
DIVIDER_SETTLE_S = 0.6e-9            # after a feedback edge, for its detector response
DIVIDER_TRIES    = 3
DIVIDER_STOP_S   = 28e-9

# Frozen nodes are held through noiseless resistors. 1 Ohm holds a node within
# a few millivolts and takes all but a thousandth of its noise current, and
# the operating point converges twice as fast as through a milliohm.
FORCE_OPEN       = 1e12
FORCE_SHORT      = 1.0
HOLD_TOLERANCE_V = 1e-3              # a held node is moved only by more than this

SOURCES = ("ring", "pump_bias", "filter_resistor", "divider_pfd_ref", "output_buffer")
RING_PARTS = ("ring_thermal", "ring_flicker", "ring_bias")


class NoiseError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Offsets and integration
# -----------------------------------------------------------------------------
def offset_grid(low=OFFSET_LOW_HZ, high=OFFSET_HIGH_HZ, per_decade=PER_DECADE):
    count = int(math.ceil(per_decade * math.log10(high / low))) + 1
    return np.logspace(math.log10(low), math.log10(high), count)


def integrate(frequency, density):
    """Integral of a one-sided density over frequency, exact for a power law between points."""
    f = np.asarray(frequency, dtype=float)
    y = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.shape != y.shape or f.size < 2:
        raise NoiseError("integration needs two equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(y))):
        raise NoiseError("integration over a value that is not finite")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise NoiseError("integration needs positive, increasing frequencies")
    if np.any(y < 0):
        raise NoiseError("a noise density is negative")

    f1, f2, y1, y2 = f[:-1], f[1:], y[:-1], y[1:]
    ratio = f2 / f1
    total = 0.5 * (y1 + y2) * (f2 - f1)
    positive = (y1 > 0) & (y2 > 0)
    slope = np.zeros_like(f1)
    slope[positive] = np.log(y2[positive] / y1[positive]) / np.log(ratio[positive])
    near = positive & (np.abs(slope + 1) < 1e-9)
    power = positive & ~near
    total[near] = y1[near] * f1[near] * np.log(ratio[near])
    total[power] = (y1[power] * f1[power] / (slope[power] + 1)
                    * (ratio[power] ** (slope[power] + 1) - 1))
    return float(np.sum(total))


def jitter_seconds(frequency, ssb_density, carrier_hz):
    """RMS jitter from the single-sideband density L(f), linear, in 1/Hz."""
    return math.sqrt(2 * integrate(frequency, ssb_density)) / (2 * math.pi * carrier_hz)


def power_law(low_value, high_value, frequency, points=NOISE_POINTS):
    """Densities known at the two .noise points, carried over frequency as a power law."""
    low_value = np.asarray(low_value, dtype=float)
    high_value = np.asarray(high_value, dtype=float)
    f = np.asarray(frequency, dtype=float)
    span = math.log(points[1] / points[0])
    both = (low_value > 0) & (high_value > 0)
    exponent = np.zeros_like(low_value)
    exponent[both] = np.log(high_value[both] / low_value[both]) / span
    base = np.where(both, low_value, 0.0)
    shape = (1,) * low_value.ndim + (f.size,)
    return base[..., None] * (f.reshape(shape) / points[0]) ** exponent[..., None]


# -----------------------------------------------------------------------------
# Loop transfer
# -----------------------------------------------------------------------------
def filter_impedance(frequency, r_ohm, c1_f, c2_f):
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    series = c1_f * c2_f / (c1_f + c2_f)
    return (1 + s * r_ohm * c1_f) / (s * (c1_f + c2_f) * (1 + s * r_ohm * series))


def open_loop_gain(frequency, loop):
    """Icp Z Kvco / (N s), with the half-period lag of reference sampling."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    impedance = filter_impedance(frequency, loop["r_ohm"], loop["c1_f"], loop["c2_f"])
    lag = np.exp(-s / (2 * loop["fref_hz"]))
    return loop["icp_a"] * impedance * loop["kvco_hz_per_v"] / (loop["ratio"] * s) * lag


def low_pass(gain):
    return gain / (1 + gain)


def high_pass(gain):
    return 1 / (1 + gain)


def resistor_transfer(frequency, r_ohm, c1_f, c2_f):
    """Control voltage over the filter resistor's own series noise voltage."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    series = c1_f * c2_f / (c1_f + c2_f)
    return c1_f / ((c1_f + c2_f) * (1 + s * r_ohm * series))


def tuned_phase(frequency, voltage_density, gain_hz_per_v):
    """Free-running phase density (rad^2/Hz) of a ring tuned by a noise voltage."""
    f = np.asarray(frequency, dtype=float)
    return (gain_hz_per_v / f) ** 2 * voltage_density


# -----------------------------------------------------------------------------
# Impulse sensitivity
# -----------------------------------------------------------------------------
def kick_shifts(edge_sets, kick_times, period, settle=SETTLE_CYCLES):
    """Delay that each kick leaves on the ring's later edges, in seconds.

    edge_sets holds one array of edge times for each kind of edge (node and
    direction). Every kind gets its own offset, all share the period and a
    slow quadratic drift, and an edge counts only once the last kick before it
    is settle periods old.
    """
    kicks = np.sort(np.asarray(kick_times, dtype=float))
    if kicks.size == 0 or not edge_sets:
        raise NoiseError("kick fit needs kicks and edges")
    if period <= 0:
        raise NoiseError("kick fit needs a positive period")
    start = min(float(np.min(edges)) for edges in edge_sets if len(edges))
    rows, times = [], []
    kinds = len(edge_sets)
    for kind, edges in enumerate(edge_sets):
        edges = np.sort(np.asarray(edges, dtype=float))
        if edges.size < 2:
            raise NoiseError("an edge kind has fewer than two edges")
        count = np.round((edges - edges[0]) / period)
        if np.any(np.diff(count) != 1):
            raise NoiseError("edges of one kind are not one a period")
        for cycle, edge in zip(count, edges):
            before = int(np.searchsorted(kicks, edge))
            if before and edge - kicks[before - 1] < settle * period:
                continue
            row = np.zeros(kinds + 2 + kicks.size)
            row[kind] = 1.0
            row[kinds] = cycle
            row[kinds + 1] = ((edge - start) / period) ** 2
            row[kinds + 2:kinds + 2 + before] = 1.0
            rows.append(row)
            times.append(edge)
    matrix = np.array(rows)
    times = np.array(times)
    if matrix.shape[0] <= matrix.shape[1]:
        raise NoiseError("too few settled edges for the kicks")
    scale = np.maximum(np.max(np.abs(matrix), axis=0), 1.0)
    solution, _, rank, _ = np.linalg.lstsq(matrix / scale, times - start, rcond=None)
    if rank < matrix.shape[1]:
        raise NoiseError("a kick has no settled edge after it")
    solution = solution / scale
    residual = times - start - matrix @ solution
    return solution[kinds + 2:], float(np.sqrt(np.mean(residual ** 2)))


def isf_from_kicks(kick_times, shifts, charge, period, reference_edges):
    """Phase sensitivity (rad/C) at each kick's place in the cycle (0 to 1).

    A positive sensitivity means that charge put into the node advances the
    phase. The place is measured from the last reference edge before the kick.
    """
    kicks = np.asarray(kick_times, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    reference = np.sort(np.asarray(reference_edges, dtype=float))
    if kicks.shape != shifts.shape or kicks.size < 2:
        raise NoiseError("one shift is needed for each kick")
    if charge == 0 or period <= 0:
        raise NoiseError("kick charge and period must be non-zero")
    index = np.searchsorted(reference, kicks) - 1
    if np.any(index < 0):
        raise NoiseError("a kick comes before the first reference edge")
    place = ((kicks - reference[index]) / period) % 1.0
    sensitivity = -2 * math.pi * shifts / (period * charge)
    order = np.argsort(place)
    return place[order], sensitivity[order]


def periodic_interp(places, values, new_places):
    return np.interp(np.asarray(new_places, dtype=float) % 1.0, places, values, period=1.0)


# -----------------------------------------------------------------------------
# Phase noise of the sources
# -----------------------------------------------------------------------------
def ring_phase(frequency, sensitivity, thermal, flicker_low, flicker_high, copies=1):
    """Free-running phase density (rad^2/Hz) of the ring from its frozen device noise.

    sensitivity is (node, point) in rad/C, and the densities (A^2/Hz into each
    node) are (node, point, device). Thermal noise takes the rms of the
    sensitivity, and flicker noise takes the mean of the sensitivity times
    each device's noise amplitude over the cycle. copies counts identical
    stages that the given nodes stand for.
    """
    f = np.asarray(frequency, dtype=float)
    s = np.asarray(sensitivity, dtype=float)
    thermal = np.asarray(thermal, dtype=float)
    if s.ndim != 2 or thermal.shape[:2] != s.shape:
        raise NoiseError("sensitivity and noise do not cover the same nodes and points")
    white = np.sum(np.mean(s ** 2 * np.sum(thermal, axis=2), axis=1))
    flicker = np.zeros_like(f)
    for node in range(s.shape[0]):
        amplitude = np.sqrt(power_law(flicker_low[node], flicker_high[node], f))
        flicker += np.sum(np.mean(s[node][:, None, None] * amplitude, axis=0) ** 2, axis=0)
    omega = 2 * math.pi * f
    return copies * white / omega ** 2, copies * flicker / omega ** 2


def edge_timing(frequency, current_a, slope_v_per_s, swing_v, thermal, flicker_low, flicker_high):
    """White variance (s^2 an edge) and flicker density (s^2/Hz) of one switching edge.

    The node's noise current is integrated over the half swing before the
    crossing and divided by the current that slews it.
    """
    if not (current_a > 0 and slope_v_per_s > 0 and swing_v > 0):
        raise NoiseError("an edge needs a positive slewing current, slope and swing")
    window = swing_v / (2 * slope_v_per_s)
    variance = 0.5 * float(np.sum(thermal)) * window / current_a ** 2
    flicker = np.sum(power_law(flicker_low, flicker_high, frequency), axis=0)
    return variance, flicker * (window / current_a) ** 2


def sampled_phase(variance, flicker, rate_hz):
    """One-sided phase density (rad^2/Hz) of edge timing noise at an edge rate."""
    return (2 * math.pi * rate_hz) ** 2 * (2 * variance / rate_hz + np.asarray(flicker))


def pump_current(frequency, duty, on, off):
    """Mean noise density of the pump current (A^2/Hz) over a reference period.

    on and off are (thermal, flicker_low, flicker_high) per device, with the
    switches conducting and steered to the dummy branch. White noise scales
    with the conducting share, a device's flicker with its mean amplitude.
    """
    if not 0 <= duty <= 1:
        raise NoiseError(f"pump duty {duty} lies outside 0 to 1")
    white = duty * np.sum(on[0]) + (1 - duty) * np.sum(off[0])
    amplitude = (duty * np.sqrt(power_law(on[1], on[2], frequency))
                 + (1 - duty) * np.sqrt(power_law(off[1], off[2], frequency)))
    return white + np.sum(amplitude ** 2, axis=0)


def ssb_dbc(phase_density):
    return 10 * np.log10(np.maximum(np.asarray(phase_density) / 2, 1e-300))


# -----------------------------------------------------------------------------
# Simulator output
# -----------------------------------------------------------------------------
def read_table(path, names, stop=None):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) by name, time first."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise NoiseError(f"no waveform file {path}: {error}") from error
    if len(lines) < 3:
        raise NoiseError(f"{path} holds no samples")
    header = [title.lower() for title in lines[0]]
    if header[0] != "time":
        raise NoiseError(f"{path} does not start with a time column")
    missing = [name for name in names if name.lower() not in header]
    if missing:
        raise NoiseError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise NoiseError(f"{path} line {number} has {len(row)} fields, not {len(header)}")
        try:
            rows.append([float(field) for field in row])
        except ValueError as error:
            raise NoiseError(f"{path} line {number} is not numeric") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise NoiseError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise NoiseError(f"{path}: time does not increase")
    if stop is not None and data[-1, 0] < stop * (1 - 1e-6):
        raise NoiseError(f"{path}: run ended at {data[-1, 0]:.6g} s, before {stop:.6g} s")
    table = {"time": data[:, 0]}
    for name in names:
        table[name] = data[:, header.index(name.lower())]
    return table


def read_raw(path):
    """Vectors of a rawfile written by ngspice, binary or ASCII, by name."""
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise NoiseError(f"no rawfile {path}: {error}") from error
    binary = data.find(b"\nBinary:\n")
    ascii_start = data.find(b"\nValues:\n")
    if binary < 0 and ascii_start < 0:
        raise NoiseError(f"{path} has no values")
    end = binary if binary >= 0 else ascii_start
    try:
        lines = data[:end].decode("ascii").splitlines()
    except UnicodeDecodeError as error:
        raise NoiseError(f"{path} has a garbled header") from error
    fields, names = {}, []
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            count = int(fields.get("No. Variables", "0"))
            for entry in lines[number + 1:number + 1 + count]:
                parts = entry.split()
                if len(parts) < 2:
                    raise NoiseError(f"{path}: garbled variable line '{entry}'")
                names.append(parts[1])
            break
        if ":" in line and not line.startswith("\t"):
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError) as error:
        raise NoiseError(f"{path} has no variable or point count") from error
    if "complex" in fields.get("Flags", ""):
        raise NoiseError(f"{path} holds complex values")
    if len(names) != count or points < 1:
        raise NoiseError(f"{path}: {len(names)} names for {count} vectors")

    if binary >= 0:
        body = data[binary + len(b"\nBinary:\n"):]
        if len(body) != 8 * points * count:
            raise NoiseError(f"{path}: {len(body)} bytes for {points} points of {count} vectors")
        values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    else:
        tokens = data[ascii_start + len(b"\nValues:\n"):].split()
        if len(tokens) != points * (count + 1):
            raise NoiseError(f"{path}: {len(tokens)} values for {points} points of {count} vectors")
        try:
            values = np.array(tokens, dtype=float).reshape(points, count + 1)[:, 1:]
        except ValueError as error:
            raise NoiseError(f"{path} holds a value that is not numeric") from error
    # ngspice can write -nan for a component whose device total is finite, so
    # finiteness is checked where a vector is used.
    return {name: values[:, index] for index, name in enumerate(names)}


OUTPUT_VECTORS = ("onoise_spectrum", "onoise_total", "inoise_spectrum", "inoise_total")


def device_parts(vectors):
    """Total and flicker vector names of each noisy device in a noise plot.

    MOSFETs write onoise.m.PATH.DEVICE with components after a dot (.1overf,
    .id, ...). The kit's resistors write onoise_r.PATH.SEGMENT with components
    after an underscore (_1overf, _thermal).
    """
    names = [name for name in vectors if name.startswith("onoise") and name not in OUTPUT_VECTORS]
    present = set(names)
    parts = {}
    for name in names:
        if name.startswith("onoise."):
            if name.rsplit(".", 1)[0] in present:
                continue
            flicker = name + ".1overf"
        elif name.startswith("onoise_"):
            if name.endswith(("_1overf", "_thermal")) and name.rsplit("_", 1)[0] in present:
                continue
            flicker = name + "_1overf"
        else:
            continue
        parts[name] = flicker if flicker in present else None
    return parts


def device_label(name):
    parts = name[len("onoise."):].split(".")
    return ".".join(parts[1:-1]) if len(parts) > 2 else parts[-1]


def device_noise(vectors):
    """Thermal and flicker density (one-sided, squared) of each device in a noise plot.

    The device totals must add up to the plot's own output noise.
    """
    parts = device_parts(vectors)
    if not parts:
        raise NoiseError("the noise plot holds no device noise")
    names = list(parts)
    total = np.array([vectors[name] for name in names]) ** 2
    flicker = np.array([vectors[parts[name]] if parts[name] else np.zeros_like(vectors[name])
                        for name in names]) ** 2
    finite = np.all(np.isfinite(total), axis=1) & np.all(np.isfinite(flicker), axis=1)
    if not np.all(finite):
        raise NoiseError(f"noise of {names[int(np.argmin(finite))]} is not finite")
    order = {}
    rows = np.array([order.setdefault(device_label(name), len(order)) for name in names])
    thermal = np.zeros((len(order), total.shape[1]))
    slow = np.zeros_like(thermal)
    np.add.at(thermal, rows, np.clip(total - flicker, 0, None))
    np.add.at(slow, rows, flicker)
    output = vectors.get("onoise_spectrum")
    if output is None or not np.all(np.isfinite(output)):
        raise NoiseError("the noise plot has no finite output noise")
    if not np.allclose(np.sum(total, axis=0), output ** 2, rtol=0.01, atol=0):
        raise NoiseError("device noise does not add up to the output noise")
    return {label: (thermal[index], slow[index]) for index, label in enumerate(order)}


def stack(devices, labels):
    """(thermal, flicker_low, flicker_high) arrays over the given devices, at the two points."""
    thermal = np.array([devices[label][0][1] if label in devices else 0.0 for label in labels])
    low = np.array([devices[label][1][0] if label in devices else 0.0 for label in labels])
    high = np.array([devices[label][1][1] if label in devices else 0.0 for label in labels])
    return thermal, low, high


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------
def crossings(times, values, level, rising=True):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if not rising:
        values, level = -values, -level
    below = values < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + share * (times[index + 1] - times[index])


def slope_at(times, values, instant):
    times = np.asarray(times, dtype=float)
    index = int(np.searchsorted(times, instant))
    if index < 1 or index >= times.size:
        raise NoiseError("a crossing lies at the end of the run")
    return abs((values[index] - values[index - 1]) / (times[index] - times[index - 1]))


def frequency_of(times, values, vdd, start):
    """Mean frequency of the rising edges after start, or None below three edges."""
    edges = crossings(times, values, vdd / 2)
    edges = edges[edges > start]
    if edges.size < 3:
        return None
    inside = values[(times >= edges[0]) & (times <= edges[-1])]
    if inside.max() - inside.min() < 0.8 * vdd:
        raise NoiseError(f"ring swings {inside.max() - inside.min():.3g} V, a small-swing mode")
    spans = np.diff(edges)
    if spans.max() > 1.2 * spans.min():
        raise NoiseError("ring period not settled: spread over 20 %")
    return (edges.size - 1) / (edges[-1] - edges[0])


# -----------------------------------------------------------------------------
# ngspice
# -----------------------------------------------------------------------------
FAILURES = ("error", "timestep too small", "singular matrix", "simulation interrupted",
            "aborted", "no ac value", "failed")

# ngspice reports each operating-point aid that gives up before the next one
# takes over. The run has failed only when it says so in an error line.
PASSING = ("gmin stepping failed", "source stepping failed")


def check_output(text, where, allowed=()):
    for line in text.splitlines():
        lowered = line.lower()
        if "-> " in lowered:
            lowered = lowered.split("-> ", 1)[1]
        if lowered.strip() in allowed or any(words in lowered for words in PASSING):
            continue
        if any(word in lowered for word in FAILURES):
            raise NoiseError(f"ngspice in {where}: {line.strip()}")


# A stop condition that is met pauses the run with these lines. ngspice
# prints the same pause for an interrupt, so a pause counts only beside the
# condition's own report (check_pause).
PAUSED = ("tran simulation interrupted", "simulation interrupted")


def check_pause(output, where):
    """True where a stop condition paused the run, and a failure for any other pause."""
    lowered = output.lower()
    paused = "simulation interrupted" in lowered
    met = "condition met" in lowered
    if paused != met:
        raise NoiseError(f"ngspice in '{where}': "
                         + ("paused without its stop condition" if paused
                            else "stop condition reported without a pause"))
    return paused


class Session:
    """One ngspice process in pipe mode, driven a command at a time."""

    def __init__(self, folder, name, deck):
        self.folder = Path(folder)
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", path.name], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.count = 0
        try:
            for setting in ("set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                            "set filetype=binary"):
                self.command(setting)
        except NoiseError:
            self.process.kill()
            self.process.wait()
            self.log.close()
            raise

    def command(self, text, allowed=()):
        """Run one command, or several given on separate lines, and return the output."""
        self.count += 1
        marker = f"@@done {self.count}@@"
        try:
            self.process.stdin.write(f"{text}\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError as error:
            raise NoiseError(f"ngspice ended before '{text}'") from error
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise NoiseError(f"ngspice ended during '{text}'")
            self.log.write(line)
            if any(part.strip() == marker for part in line.split("\r")):
                break
            lines.append(line)
        output = "".join(lines)
        check_output(output, f"'{text}'", allowed)
        return output

    def transient(self, stop, step, nodes, name, until=None, keep=False):
        """A transient that keeps only the given node voltages, written to name.txt.

        until is an ngspice stop condition that may end the run early, and keep
        leaves the plot in place for resume.
        """
        path = self.folder / f"{name}.txt"
        path.unlink(missing_ok=True)
        vectors = " ".join(f"v({node})" for node in nodes)
        self.command("delete all")
        self.command(f"save {vectors}")
        if until:
            self.command(f"stop {until}")
        stop, step = float(f"{stop:.9g}"), float(f"{step:.9g}")
        output = self.command(f"tran {step:.9g} {stop:.9g} 0 {step:.9g}", PAUSED)
        stopped = check_pause(output, "tran")
        if stopped and not until:
            raise NoiseError("the transient paused without a stop condition")
        self.command(f"wrdata {path.name} {vectors}")
        if not keep:
            self.command("destroy all")
            self.command("delete all")
            self.command("save all")
        return read_table(path, [f"v({node})" for node in nodes], stop=None if stopped else stop)

    def resume(self, until):
        """Continue a stopped transient until the next stop condition or its end.

        Returns True where the condition stopped it.
        """
        self.command("delete all")
        self.command(f"stop {until}")
        return check_pause(self.command("resume", PAUSED), "resume")

    def table(self, nodes, name):
        """The current transient plot, written to name.txt and read back."""
        path = self.folder / f"{name}.txt"
        path.unlink(missing_ok=True)
        self.command(f"wrdata {path.name} " + " ".join(f"v({node})" for node in nodes))
        return read_table(path, [f"v({node})" for node in nodes])

    def value(self, expression):
        output = self.command(f"print {expression}")
        for line in output.splitlines():
            if "=" in line and "->" not in line:
                try:
                    return float(line.split("=", 1)[1].split()[0])
                except (ValueError, IndexError):
                    break
        raise NoiseError(f"ngspice printed no value for {expression}")

    def noise(self, output, source, name, sensed=None):
        """Device noise at output, written to name.raw and read back.

        With sensed (a source name), the current of that source at the noise
        analysis' own operating point is returned as well.
        """
        path = self.folder / f"{name}.raw"
        path.unlink(missing_ok=True)
        self.command("destroy all")
        self.command(f"noise v({output}) {source} lin 2 {NOISE_POINTS[0]:g} {NOISE_POINTS[1]:g} 1")
        current = None
        if sensed is not None:
            # The decks set keepopinfo, so that the noise analysis keeps the
            # operating point it solved and no separate op is run for it.
            self.command("setplot op1")
            current = abs(self.value(f"i({sensed})"))
        self.command("setplot noise1")
        self.command(f"write {path.name}")
        # A large noise plot makes every later alter command search it, which
        # cost about a second a frozen point, so the plot goes at once.
        self.command("destroy all")
        vectors = read_raw(path)
        frequency = vectors.get("frequency")
        if frequency is None or not np.allclose(frequency, NOISE_POINTS, rtol=1e-6):
            raise NoiseError(f"{path.name} is not at the noise points")
        return vectors if sensed is None else (vectors, current)

    def close(self):
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        rest = self.process.stdout.read()
        self.log.write(rest)
        code = self.process.wait()
        self.log.close()
        if code != 0:
            raise NoiseError(f"ngspice exit {code}")


def forcing(nodes, sensed=()):
    """A voltage source held off each node by a noiseless resistor, sensed by a CCVS."""
    lines = []
    for index, node in enumerate(nodes):
        lines += [f"vforce{index} force{index} 0 dc 0",
                  f"rforce{index} {node} force{index} r={FORCE_OPEN:g} noisy=0"]
        if node in sensed:
            lines.append(f"hsense{index} sense{index} 0 vforce{index} 1")
    return lines


def freeze(session, nodes, values, hold):
    """Short each held node to its value, and open the rest."""
    state = session.__dict__.setdefault("forced", {})
    hold = set(hold)
    changes = []
    for index, node in enumerate(nodes):
        value, resistance = state.get(index, (None, FORCE_OPEN))
        if node in hold:
            if value is None or abs(values[node] - value) > HOLD_TOLERANCE_V:
                value = values[node]
                changes.append(f"alter vforce{index} = {value:.9g}")
            if resistance != FORCE_SHORT:
                resistance = FORCE_SHORT
                changes.append(f"alter rforce{index} = {resistance:g}")
        elif resistance != FORCE_OPEN:
            resistance = FORCE_OPEN
            changes.append(f"alter rforce{index} = {resistance:g}")
        state[index] = (value, resistance)
    if changes:
        session.command("\n".join(changes))


def sensed_noise(session, nodes, node, source, name):
    """Device noise at a held node, and the current that holds it."""
    index = nodes.index(node)
    vectors, current = session.noise(f"sense{index}", source, name, sensed=f"vforce{index}")
    return current, vectors


# -----------------------------------------------------------------------------
# Ring
# -----------------------------------------------------------------------------
RING_NODES = ["xvco.n1", "xvco.n2", "xvco.n3"]
RING_EDGES = ["osc", "xbuffer.b1", "xbuffer.b2", "clk"]

# Held at their transient values only to give the frozen operating points a
# start. Left free, the bias cell's start-up and the divider load's dynamic
# nodes cost up to 1500 Newton iterations a point. None of them carries
# noise into a held ring or edge node.
RING_AUX = ["xvco.nd", "xvco.pb", "xvco.pd", "xvco.sum", "ibias_vco", "ibias_cp", "vmid",
            "xbias.pgate", "xbias.ngate", "xbias.rdiode", "xbias.odrv", "xbias.omir",
            "xbias.start", "xdiv.xa", "xdiv.ya", "xdiv.xm", "xdiv.ym", "xdiv.mb", "divout", "modout"]
RING_FORCED = RING_NODES + RING_EDGES + RING_AUX
RING_CHAIN = ["xvco.nd", "xvco.pb", "xvco.pd", "xvco.sum", "ibias_vco", "ibias_cp", "vmid",
              "xbias.pgate", "xbias.ngate", "xbias.rdiode", "xbias.odrv", "xbias.omir",
              "xbias.start"]

# (name, node, rising); the ring and buffer nodes are all held at the crossing
TAP_EDGES = [
    ("tap_rise", "osc", True),
]
OUTPUT_EDGES = [
    ("tap_fall", "osc", False),
    ("buffer_b1", "xbuffer.b1", True),
    ("buffer_b2", "xbuffer.b2", False),
    ("buffer_out", "clk", True),
]

# Devices whose noise sets the ring's current through the starve gates rather
# than into one node. Those ahead of nd act as control-voltage noise, and
# xmnp and xmpb act on pb alone. Each is named by its top device, and every
# segment in series below it with the same gate counts with it (pb_devices).
PB_DEVICES = ("xvco.xmnp", "xvco.xmpb")
CORE_PREFIXES = ("xvco.xpi", "xvco.xni", "xvco.xps", "xvco.xns", "xvco.xc", "xvco.xw",
                 "xvco.xq", "xvco.xh")


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


KIT_PREFIX = "sky130_fd_pr__"
PARSED = {}                          # netlist subcircuits by file and version


def subckt_ports(paths, name):
    return subckt_body(paths, name)[0]


def netlist_subckts(path):
    """Ports and element lines of every subcircuit in one netlist, continuation lines joined."""
    path = Path(path)
    try:
        stamp = path.stat()
        key = (str(path.resolve()), stamp.st_mtime_ns, stamp.st_size)
        if key in PARSED:
            return PARSED[key]
        text = path.read_text()
    except OSError as error:
        raise NoiseError(f"cannot read netlist {path}: {error}") from error
    logical = []
    for line in text.splitlines():
        line = line.split("$", 1)[0].split(";", 1)[0].rstrip()
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:]
        else:
            logical.append(line)
    found, body = {}, None
    for line in logical:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1:
            body = ([word for word in words[2:] if "=" not in word], [])
            found.setdefault(words[1].lower(), body)
        elif body is not None and words[0].lower() == ".ends":
            body = None
        elif body is not None:
            body[1].append(words)
    PARSED[key] = found
    return found


def subckt_body(paths, name):
    """Ports and element lines of a subcircuit, from the first netlist that defines it."""
    for path in paths:
        body = netlist_subckts(path).get(name.lower())
        if body is not None:
            return body
    raise NoiseError(f"no subcircuit {name} in {', '.join(str(path) for path in paths)}")


def element_nets(words):
    """Nets of one element line, or None for a line that is not a two-terminal or instance."""
    kind = words[0][0].lower()
    nodes = [word for word in words[1:] if "=" not in word]
    if kind == "x":
        return nodes[:-1]
    if kind in "rcvil":
        return nodes[:2]
    if kind in "eh":
        return nodes[:2] + ([] if kind == "h" else nodes[2:4])
    return None


def local_nets(paths, cell, label):
    """Nets named in a cell's own body, not its ports, as seen from instance label."""
    ports, elements = subckt_body(paths, cell)
    nets = []
    for words in elements:
        for node in element_nets(words) or ():
            if node not in ports and node != "0" and node not in nets:
                nets.append(node)
    return [f"{label}.{net}" for net in nets]


def all_nets(paths, cell, label):
    """Nets of a cell's body and of every subcircuit below it.

    Only the kit's devices may be missing from the netlists. Any other
    subcircuit that cannot be found stops the run, because its nets would
    be neither held nor checked.
    """
    nets = local_nets(paths, cell, label)
    for words in subckt_body(paths, cell)[1]:
        if words[0][0].lower() != "x":
            continue
        inner = [word for word in words[1:] if "=" not in word][-1]
        if inner.lower().startswith(KIT_PREFIX):
            continue
        nets += all_nets(paths, inner, f"{label}.{words[0]}")
    return nets


def deck_devices(paths, lines):
    """Every element of a deck, flattened through the netlists' subcircuits.

    Each is (name, model or element letter, nets), named as ngspice names
    it (xpfd.xdn.x2.xn1, with nets such as xpfd.xdn.x2.m1). Subcircuits that
    the deck defines itself stay whole.
    """
    devices, local, inside = [], set(), False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            local.add(words[1].lower())
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif not inside and not words[0].startswith("."):
            flatten(paths, words, "", {}, devices, local)
    return devices


def flatten(paths, words, label, ports, devices, local):
    nets = element_nets(words)
    if nets is None:
        return
    name = f"{label}.{words[0]}" if label else words[0]
    mapped = [ports.get(net, net if not label or net == "0" else f"{label}.{net}")
              for net in nets]
    if words[0][0].lower() != "x":
        devices.append((name, words[0][0].lower(), mapped))
        return
    model = [word for word in words[1:] if "=" not in word][-1].lower()
    if model.startswith(KIT_PREFIX) or model in local:
        devices.append((name, model, mapped))
        return
    inner_ports, elements = subckt_body(paths, model)
    if len(inner_ports) != len(mapped):
        raise NoiseError(f"{name} connects {len(mapped)} nets to {model}, "
                         f"which has {len(inner_ports)} ports")
    mapping = dict(zip(inner_ports, mapped))
    for inner in elements:
        flatten(paths, inner, name, mapping, devices, local)


def stack_nets(devices, node, rails):
    """Inner nets of the series stacks that drive node.

    These are the nets reached from node through transistor channels that
    drive no gate and no capacitor but a wire load, and are no rail.
    """
    loads, channels = set(), {}
    for name, model, nets in devices:
        if "fet" in model:
            drain, gate, source = nets[:3]
            loads.add(gate)
            channels.setdefault(drain, []).append(source)
            channels.setdefault(source, []).append(drain)
        elif model == "c" and not name.rsplit(".", 1)[-1].startswith("cw_"):
            loads.update(nets)
        elif model.startswith(KIT_PREFIX + "cap"):
            loads.update(nets)
    found, todo = set(), [node]
    while todo:
        for other in channels.get(todo.pop(), ()):
            if other == node or other in rails or other in loads or other in found:
                continue
            found.add(other)
            todo.append(other)
    return found


def stack_members(devices, name, rails):
    """A transistor and every segment in series with it that shares its gate.

    A segment joins through a net that carries exactly two channels, both
    gated by the same net, and nothing else but a wire load.
    """
    fets = {device: nets for device, model, nets in devices if "fet" in model}
    if name not in fets:
        raise NoiseError(f"no transistor {name} in the netlist")
    gate = fets[name][1]
    channels, other = {}, set()
    for device, model, nets in devices:
        if "fet" in model:
            channels.setdefault(nets[0], []).append(device)
            channels.setdefault(nets[2], []).append(device)
            other.update(nets[1:2] + nets[3:])
        elif not (model == "c" and device.rsplit(".", 1)[-1].startswith("cw_")):
            other.update(nets)
    found, todo = [name], [name]
    while todo:
        drain, _, source = fets[todo.pop()][:3]
        for net in (drain, source):
            if net in rails or net in other or len(channels.get(net, ())) != 2:
                continue
            for device in channels[net]:
                if device not in found and fets[device][1] == gate:
                    found.append(device)
                    todo.append(device)
    return sorted(found)


def require_nets(names, nets, where):
    """Stop on any named net that the deck does not contain.

    ngspice would create a missing net silently where a forcing resistor or
    source names it, so a renamed net would be held or probed in the air.
    """
    missing = sorted({name for name in names if name not in nets})
    if missing:
        raise NoiseError(f"{where}: nets not in the netlist: {', '.join(missing)}")


def instance(paths, cell, label, nets):
    """An instance line with every port of cell connected by name."""
    ports = subckt_ports(paths, cell)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise NoiseError(f"{cell} has ports that the budget does not connect: {', '.join(missing)}")
    return f"{label} " + " ".join(nets[port] for port in ports) + f" {cell}"


BIAS_NETS = {"en": "avdd", "ibias_cp": "ibias_cp", "ibias_vco": "ibias_vco",
             "ibias_mon": "ibias_mon", "ibias_cmp": "ibias_cmp", "vmid": "vmid",
             "avdd": "avdd", "avss": "0"}


RING_RAILS = {"0", "avdd", "avdd_ring", "avdd_buf", "dvdd"}


def ring_deck(env, band, vctrl):
    paths = [env["netlist"]]
    lines = ring_lines(env, band, vctrl)
    check_ring(paths, lines)
    vdd = env["vdd"]
    lines += [
        "* charge kicks and pfet starve bias current, both off until altered",
        "ikick  0 xvco.n1 pulse(0 0 1 1p 1p 1p 1)",
        "ipb    0 xvco.pb dc 0",
    ]
    lines += forcing(RING_FORCED, sensed=RING_NODES + RING_EDGES)
    lines += [
        "",
        f".ic v(xvco.n1)=0 v(xvco.n2)={vdd} v(xvco.n3)=0",
        ".end",
        "",
    ]
    return "\n".join(lines)


def pb_devices(env):
    """Every device of the pb stacks, as .noise labels them."""
    devices = deck_devices([env["netlist"]], ring_lines(env, 0, env["vdd"] / 2))
    return sorted(member for name in PB_DEVICES
                  for member in stack_members(devices, name, RING_RAILS))


def ring_lines(env, band, vctrl):
    """The ring, its loads and the bias cell, without the budget's own sources."""
    vdd = env["vdd"]
    paths = [env["netlist"]]
    lines = [
        "* noise: ring with its buffer and divider loads",
        f".include {env['header']}",
        f".include {env['netlist']}",
        # The ring's operating point fails plain Newton, and source stepping
        # finishes it in less than half the iterations of gmin stepping.
        ".option sparse method=trap keepopinfo gminsteps=0",
        "",
        f"vring  avdd_ring  0  {vdd}",
        f"vbuf   avdd_buf   0  {vdd}",
        f"vdig   dvdd       0  {vdd}",
        f"vana   avdd       0  {vdd}",
        f"ven    en         0  {vdd}",
        f"vctl   vctrl      0  dc {vctrl:.6f} ac 1",
    ]
    lines += [f"vb{k}    band{k}      0  {vdd * bit}" for k, bit in enumerate(bits(band, 6))]
    lines += [
        "",
        instance(paths, "bias", "xbias", BIAS_NETS),
        "xdcp   ibias_cp  ibias_cp  0 0  sky130_fd_pr__nfet_01v8  w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xdmon  ibias_mon ibias_mon 0 0  sky130_fd_pr__nfet_01v8  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xdcmp  ibias_cmp ibias_cmp 0 0  sky130_fd_pr__nfet_01v8  w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "cmid   vmid 0 1p",
        "",
        instance(paths, "vco", "xvco", dict(
            {f"band{k}": f"band{k}" for k in range(6)},
            vctrl="vctrl", en="en", ibias="ibias_vco", out="osc", avdd="avdd_ring", avss="0")),
        "cw_ring osc 0 8f",
        instance(paths, "buffer", "xbuffer", {"in": "osc", "out": "clk", "avdd": "avdd_buf",
                                              "avss": "0"}),
        "cload  clk 0 250f",
        instance(paths, "div23_tspc", "xdiv", {"in": "osc", "p": "dvdd", "mod_in": "dvdd",
                                               "mod_out": "modout", "out": "divout",
                                               "dvdd": "dvdd", "dvss": "0"}),
        "cmod   modout 0 2f",
        "cdiv   divout 0 2f",
        "",
    ]
    return lines


def check_ring(paths, lines):
    """Stop where a net or device that the budget names is not in the ring deck."""
    devices = deck_devices(paths, lines)
    nets = {net for _, _, names in devices for net in names}
    require_nets(RING_FORCED + RING_CHAIN, nets, "ring deck")
    names = {name for name, _, _ in devices}
    missing = [device for device in PB_DEVICES if device not in names]
    missing += [f"{prefix}*" for prefix in CORE_PREFIXES
                if not any(name.startswith(prefix) for name in names)]
    if missing:
        raise NoiseError(f"ring deck: devices not in the netlist: {', '.join(missing)}")
    for name, node, _ in TAP_EDGES + OUTPUT_EDGES:
        held = sorted(stack_nets(devices, node, RING_RAILS) & set(RING_FORCED))
        if held:
            raise NoiseError(f"{name}: stack nets of {node} would be held: {', '.join(held)}")


class Ring:
    def __init__(self, session, folder, vdd, pb_labels=()):
        self.session = session
        self.folder = Path(folder)
        self.vdd = vdd
        self.pb_labels = list(pb_labels)
        self.band = None

    def set_band(self, band):
        if band != self.band:
            for k, bit in enumerate(bits(band, 6)):
                self.session.command(f"alter vb{k} = {self.vdd * bit}")
            self.band = band

    def frequency(self, band, vctrl, cycles, target):
        self.set_band(band)
        self.session.command(f"alter vctl = {vctrl:.6f}")
        stop = PROBE_START_S + cycles / target
        table = self.session.transient(stop, 1 / (PROBE_STEPS * target), ["osc"], "probe")
        return frequency_of(table["time"], table["v(osc)"], self.vdd, PROBE_START_S)


def find_lock(ring, target, band=None, vctrl=None):
    """Band nearest the target at mid-rail (unless given) and the vctrl that gives it."""
    vdd = ring.vdd
    middle = vdd / 2
    if band is None:
        seen = {}

        def at(code):
            if code not in seen:
                seen[code] = ring.frequency(code, middle, SEARCH_CYCLES, target) or 0.0
            return seen[code]

        low, high = 0, BANDS - 1
        while high - low > 1:
            probe = (low + high) // 2
            if at(probe) > target:
                high = probe
            else:
                low = probe
        band = min((low, high), key=lambda code: abs(at(code) - target))

    v0 = middle if vctrl is None else vctrl
    f0 = ring.frequency(band, v0, LOCK_CYCLES, target)
    if f0 is None:
        raise NoiseError(f"ring does not run at band {band}, vctrl {v0:.3f} V")
    if abs(f0 - target) <= LOCK_TOLERANCE:
        return band, v0, f0
    v1 = v0 + math.copysign(KVCO_STEP_V, target - f0)
    f1 = ring.frequency(band, v1, LOCK_CYCLES, target)
    for _ in range(SECANT_STEPS):
        if f1 is None or f1 == f0:
            raise NoiseError(f"band {band} does not tune near vctrl {v1:.3f} V")
        v2 = v1 + (target - f1) * (v1 - v0) / (f1 - f0)
        v2 = min(max(v2, 0.2), vdd - 0.2)
        v0, f0 = v1, f1
        v1, f1 = v2, ring.frequency(band, v2, LOCK_CYCLES, target)
        if f1 is not None and abs(f1 - target) <= LOCK_TOLERANCE:
            break
    if f1 is None or abs(f1 - target) > LOCK_LIMIT:
        reached = "nothing" if f1 is None else f"{f1 / 1e6:.1f} MHz"
        raise NoiseError(f"band {band} reaches {reached} at best, not {target / 1e6:.0f} MHz")
    return band, v1, f1


def ring_sensitivities(ring, band, vctrl, frequency):
    """Impulse sensitivity of every ring node at the frozen points, and the unkicked cycle."""
    session = ring.session
    vdd = ring.vdd
    period = 1 / frequency
    first = LEAD_CYCLES * period
    spacing = KICK_SPACING * period
    half = KICK_WIDTH_S / 2
    amplitude = KICK_CHARGE_C / (half + KICK_TOP_S)
    ring.set_band(band)
    session.command(f"alter vctl = {vctrl:.6f}")
    session.command(f"alter @ikick[pulse] = [ 0 {amplitude:.6g} {first - half:.6g} "
                    f"{half:.6g} {half:.6g} {KICK_TOP_S:.6g} {spacing:.6g} ]")
    stop = first + (KICKS - 1) * spacing + 1.2 * period
    table = session.transient(stop, period / ISF_STEPS, RING_FORCED, "isf")
    session.command("alter @ikick[pulse] = [ 0 0 1 1p 1p 1p 1 ]")
    kicks = first + spacing * np.arange(KICKS)

    times = table["time"]
    level = vdd / 2
    kinds, edges = [], {}
    for node in RING_NODES:
        for rising in (True, False):
            found = crossings(times, table[f"v({node})"], level, rising)
            found = found[found > 2 * period]
            edges[(node, rising)] = found
            kinds.append(found)
    shifts, residual = kick_shifts(kinds, kicks, period)
    reference = edges[(RING_NODES[0], True)]
    places, sensitivity = isf_from_kicks(kicks, shifts, KICK_CHARGE_C, period, reference)

    # unkicked reference cycle, the last whole one before the first kick
    early = reference[reference + period < first - KICK_WIDTH_S]
    if early.size == 0:
        raise NoiseError("no unkicked ring cycle before the first kick")
    start = early[-1]
    points = np.arange(FROZEN_POINTS) / FROZEN_POINTS
    shifts_by_node = []
    for node in RING_NODES:
        rises = edges[(node, True)]
        later = rises[rises >= start]
        if later.size == 0:
            raise NoiseError(f"{node} has no rising edge in the reference cycle")
        shifts_by_node.append(((later[0] - start) / period) % 1.0)
    # The stages are identical, so node k repeats node 1 k thirds of a cycle
    # later (two thirds for n2, one third for n3).
    expected = [0.0, 2 / 3, 1 / 3]
    if any(abs((found - want + 0.5) % 1.0 - 0.5) > STAGE_SPREAD
           for found, want in zip(shifts_by_node, expected)):
        raise NoiseError("ring stages are not a third of a cycle apart: "
                         + ", ".join(f"{offset:.3f}" for offset in shifts_by_node))
    node_sensitivity = np.array([periodic_interp(places, sensitivity, points - offset)
                                 for offset in shifts_by_node])
    states = [{node: float(np.interp(start + x * period, times, table[f"v({node})"]))
               for node in RING_FORCED} for x in points]
    return {
        "places": places,
        "sensitivity": sensitivity,
        "node_sensitivity": node_sensitivity,
        "node_offsets": shifts_by_node,
        "states": states,
        "table": table,
        "start": start,
        "period": period,
        "fit_residual_s": residual,
    }


def edge_state(table, start, period, node, rising, vdd):
    """Crossing of node in the reference cycle: its slope and every ring node's value."""
    times = table["time"]
    found = crossings(times, table[f"v({node})"], vdd / 2, rising)
    found = found[(found >= start) & (found < start + period)]
    if found.size == 0:
        raise NoiseError(f"{node} does not cross in the reference cycle")
    instant = found[0]
    values = {name: float(np.interp(instant, times, table[f"v({name})"])) for name in RING_FORCED}
    values[node] = vdd / 2
    return instant, slope_at(times, table[f"v({node})"], instant), values


def ring_noise(ring, isf):
    """Frozen device noise into n1 over its cycle, the bias chain, and the tap and buffer edges.

    n2 and n3 are n1 shifted by two and one thirds of a cycle, so n1 alone is
    read and stands for all three stages.
    """
    session = ring.session
    vdd = ring.vdd
    sense = f"sense{RING_FORCED.index(RING_NODES[0])}"
    thermal, low, high = [], [], []
    labels = None
    for point, state in enumerate(isf["states"]):
        freeze(session, RING_FORCED, state, RING_FORCED)
        devices = device_noise(session.noise(sense, "vctl", f"ring_{point:02d}"))
        if labels is None:
            labels = sorted(label for label in devices if label.startswith(CORE_PREFIXES))
            if not labels:
                raise NoiseError("no ring core device in the noise plot")
        for store, part in zip((thermal, low, high), stack(devices, labels)):
            store.append(part)
        if point == 0:
            freeze(session, RING_FORCED, state, [node for node in RING_FORCED
                                                 if node not in RING_CHAIN])
            control = session.noise("xvco.nd", "vctl", "ring_bias_nd")
            starve = session.noise("xvco.pb", "vctl", "ring_bias_pb")
    thermal, low, high = (np.array(store)[None] for store in (thermal, low, high))

    # control-voltage equivalent of the bias chain ahead of nd
    gain = (control["onoise_spectrum"] / control["inoise_spectrum"]) ** 2
    if not np.all(np.isfinite(gain) & (gain > NODE_GAIN_LEAST ** 2)):
        raise NoiseError(f"xvco.nd follows vctrl by {math.sqrt(gain[1]):.3g} only")
    chain, pb_only = split_chain(device_noise(control), device_noise(starve), gain,
                                 ring.pb_labels)

    edges = {}
    for name, node, rising in TAP_EDGES + OUTPUT_EDGES:
        instant, slope, values = edge_state(isf["table"], isf["start"], isf["period"],
                                            node, rising, vdd)
        freeze(session, RING_FORCED, values, RING_FORCED)
        current, vectors = sensed_noise(session, RING_FORCED, node, "vctl", f"edge_{name}")
        edges[name] = (current, slope, device_noise(vectors))
    freeze(session, RING_FORCED, {}, ())
    return {
        "thermal": thermal, "flicker_low": low, "flicker_high": high,
        "chain_devices": chain,
        "pb_devices": pb_only,
        "edges": edges,
    }


def split_chain(control, starve, gain, pb_labels):
    """Bias chain devices as (white, flicker at the two points), each on its own.

    control holds the device noise at nd, referred to vctrl by the squared gain
    from vctrl to nd. starve holds the noise at pb, of which only the pb
    stacks' devices count. Every segment of a stack is a device here.
    """
    pb_labels = set(pb_labels)
    chain = {label: (thermal[1] / gain[1], flicker / gain)
             for label, (thermal, flicker) in control.items()
             if label.startswith(("xvco.", "xbias.")) and not label.startswith(CORE_PREFIXES)
             and label not in pb_labels}
    pb_only = {label: (thermal[1], flicker) for label, (thermal, flicker) in starve.items()
               if label in pb_labels}
    missing = sorted(pb_labels - set(pb_only))
    if not chain or not pb_labels or missing:
        raise NoiseError("the ring's bias chain is missing from its noise plots"
                         + (f": {', '.join(missing)}" if missing else ""))
    return chain, pb_only


def carried(devices, frequency):
    """Sum over devices of white noise plus each one's own flicker power law.

    A sum of flicker densities taken before the power law would carry
    devices of unequal slopes on one line, which lies above their sum.
    """
    total = np.zeros_like(np.asarray(frequency, dtype=float))
    for white, flicker in devices.values():
        total = total + white + power_law(flicker[0], flicker[1], frequency)
    return total


def pb_gain(ring, band, vctrl, frequency, target):
    """Ring frequency over the pfet starve bias voltage (Hz/V)."""
    session = ring.session
    session.command("destroy all")
    session.command("op")
    before = session.value("v(xvco.pb)")
    session.command(f"alter ipb = {PB_CURRENT_A:g}")
    session.command("destroy all")
    session.command("op")
    after = session.value("v(xvco.pb)")
    moved = ring.frequency(band, vctrl, LOCK_CYCLES, target)
    session.command("alter ipb = 0")
    if moved is None or after == before:
        raise NoiseError("the pfet starve bias does not move the ring")
    return (moved - frequency) / (after - before)


# -----------------------------------------------------------------------------
# Divider, detector and pump
# -----------------------------------------------------------------------------
DIVIDER_CELL1 = "xdivider.xcell1"
DIVIDER_CELL2 = "xdivider.xcell2"
DIVIDER_CELL3 = "xdivider.xcell3"

# (name, node, rising, anchor, after anchor, the gate's inputs)
# Each crossing is the first after its anchor's or the last before it, within
# one ring period. Every node named here is saved, and all of them are held at
# each crossing. Cell 3's ckb is left out, because its slave opens on the nfet
# clocked by in, and sm falls before ckb does.
PATH_EDGES = [
    ("fb", "fb", True, None, True, ["xdivider.outb", "fb"]),
    ("divider_outb", "xdivider.outb", False, "fb", False, ["xdivider.mod2", "xdivider.outb"]),
    ("divider_mod2", "xdivider.mod2", True, "divider_outb", False,
     [f"{DIVIDER_CELL3}.sm", "xdivider.mod2"]),
    ("cell3_sm", f"{DIVIDER_CELL3}.sm", False, "divider_mod2", False,
     [f"{DIVIDER_CELL3}.mm2", "xdivider.clk2", f"{DIVIDER_CELL3}.ckb", "xdivider.mod2",
      f"{DIVIDER_CELL3}.sm"]),
    ("cell2_out", "xdivider.clk2", True, "cell3_sm", False,
     [f"{DIVIDER_CELL2}.sa", "xdivider.clk2"]),
    ("cell2_sa", f"{DIVIDER_CELL2}.sa", False, "cell2_out", False,
     [f"{DIVIDER_CELL2}.ma2", f"{DIVIDER_CELL2}.ckb", f"{DIVIDER_CELL2}.ckd", "xdivider.clk2",
      f"{DIVIDER_CELL2}.sa"]),
    ("cell2_ckd", f"{DIVIDER_CELL2}.ckd", True, "cell2_sa", False,
     [f"{DIVIDER_CELL2}.ckb", f"{DIVIDER_CELL2}.ckd"]),
    ("cell2_ckb", f"{DIVIDER_CELL2}.ckb", False, "cell2_ckd", False,
     ["xdivider.clk1", f"{DIVIDER_CELL2}.ckb"]),
    ("cell1_out", "xdivider.clk1", True, "cell2_ckb", False,
     ["clkin", f"{DIVIDER_CELL1}.ya", "xdivider.clk1"]),
    ("cell1_ya", f"{DIVIDER_CELL1}.ya", False, "cell1_out", False,
     ["clkin", f"{DIVIDER_CELL1}.xa", f"{DIVIDER_CELL1}.ya"]),
    ("pfd_dn_n2", "xpfd.xdn.n2", False, "fb", True,
     ["xpfd.xdn.n1", "fb", "xpfd.rstb", "xpfd.xdn.n2"]),
    ("pfd_dnq", "xpfd.dnq", True, "pfd_dn_n2", True, ["xpfd.xdn.n2", "xpfd.dnqb", "xpfd.dnq"]),
    ("pfd_dnqi", "xpfd.dnqi", False, "pfd_dnq", True, ["xpfd.dnq", "xpfd.dnqi"]),
    ("pfd_dn", "dn", True, "pfd_dnqi", True, ["xpfd.dnqi", "dn"]),
    ("ref_b1", "refb", False, None, True, ["ref_source", "refb"]),
    ("ref_b2", "ref", True, "ref_b1", True, ["refb", "ref"]),
    ("pfd_up_n2", "xpfd.xup.n2", False, "ref_b2", True,
     ["xpfd.xup.n1", "ref", "xpfd.rstb", "xpfd.xup.n2"]),
    ("pfd_upq", "xpfd.upq", True, "pfd_up_n2", True, ["xpfd.xup.n2", "xpfd.upqb", "xpfd.upq"]),
    ("pfd_upb", "upb", False, "pfd_upq", True, ["xpfd.upq", "upb"]),
]
PUMP_SWITCHES = ["up", "upb", "dn", "dnb"]

# Every net of these cells, down through their gates, is held for the edges
# only, to start their operating points (see RING_AUX). Left free, latches
# and the detector's window bias cost about 350 iterations a point at
# ff_n40C_1v89. The stack nets of the gate that drives the edge stay free
# (STACKS), so that the noise of its lower devices still reaches the node.
DIVIDER_AUX_CELLS = [("pfd", "xpfd"), ("divider", "xdivider"), ("cp", "xcp"), ("bias", "xbias")]
STACKS = {
    "cell1_ya": [f"{DIVIDER_CELL1}.sa4"],
    "cell1_out": [f"{DIVIDER_CELL1}.sa5"],
    "cell2_sa": [f"{DIVIDER_CELL2}.ka3", f"{DIVIDER_CELL2}.ka4"],
    "cell3_sm": [f"{DIVIDER_CELL3}.km3", f"{DIVIDER_CELL3}.km4"],
    "pfd_dn_n2": ["xpfd.xdn.x2.m1", "xpfd.xdn.x2.m2"],
    "pfd_dnq": ["xpfd.xdn.x5.mid"],
    "pfd_up_n2": ["xpfd.xup.x2.m1", "xpfd.xup.x2.m2"],
    "pfd_upq": ["xpfd.xup.x5.mid"],
}
DIVIDER_RAILS = {"0", "dvdd", "avdd", "vbuf", "avdd_ring"}
CLOCK_NETS = ["tap", "clkin", "buffer_b1", "buffer_b2", "clk_out"]

# Detector flop outputs and their levels (share of the supply) at the start
START_CLEAR = {"xpfd.upq": 0, "xpfd.dnq": 0, "xpfd.upqb": 1, "xpfd.dnqb": 1}

DIVIDER_AUX_NETS = ["ibias_cp", "ibias_vco", "ibias_mon", "ibias_cmp", "vmid", "fine_ok",
                    "coarse_ok"]


def divider_nodes(paths):
    nodes = []
    for case in PATH_EDGES:
        for node in [case[1]] + case[5]:
            if node not in nodes:
                nodes.append(node)
    for node in PUMP_SWITCHES + DIVIDER_AUX_NETS + CLOCK_NETS:
        if node not in nodes:
            nodes.append(node)
    for cell, label in DIVIDER_AUX_CELLS:
        nodes += [node for node in all_nets(paths, cell, label) if node not in nodes]
    return nodes


def clock_lines(env, loop, frequency):
    """Supplies, the ring's tap as the divider bench copies it, and the divide ratio."""
    vdd = env["vdd"]
    try:
        tap = fit.divider_bench.tap_clock(frequency / 1e6)
    except fit.MeasureError as error:
        raise NoiseError(f"ring tap: {error}") from error
    lines = [
        f".include {env['header']}",
        f".include {env['netlist']}",
        f".include {ROOT / 'cells' / 'divider.spice'}",
        ".option sparse method=trap keepopinfo",
        "",
        "* Transistor copy of the kit's sky130_fd_sc_hd__inv_2, so that the cell",
        "* library need not be read.",
        ".subckt ref_inv2 a y vdd vss",
        "xn0 y a vss vss sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.169 as=0.169 pd=1.82 ps=1.82",
        "xn1 y a vss vss sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.169 as=0.169 pd=1.82 ps=1.82",
        "xp0 y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.26  as=0.26  pd=2.52 ps=2.52",
        "xp1 y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.26  as=0.26  pd=2.52 ps=2.52",
        ".ends ref_inv2",
        "",
        f"vdvdd  dvdd  0  {vdd}",
        f"vbuf   vbuf  0  {vdd}",
        "",
        *tap,
        "",
    ]
    lines += [f"vn{k}    n{k}   0  {vdd * bit}" for k, bit in enumerate(bits(loop["ratio"], 5))]
    return lines


def divider_start(env, loop, frequency, folder):
    """Divider state some clock cycles before a feedback edge, from a run of the divider alone.

    The divider counts from whatever state its operating point gives, so its
    first feedback edge may come up to a whole reference period after the
    start, and the whole detector and pump would be simulated for that wait.
    The divider alone runs to its first rising feedback edge after
    START_LEAD_S, and every net of it and of the clock inverters is taken at
    the last whole clock period at least START_LEAD_S before that edge. There
    the clock source is low and about to start a rising edge, as at the
    start of the full run.
    """
    vdd = env["vdd"]
    period = 1 / frequency
    paths = [env["netlist"], ROOT / "cells" / "divider.spice"]
    nets = CLOCK_NETS + ["fb"] + all_nets(paths, "divider", "xdivider")
    lines = ["* noise: divider start state"] + clock_lines(env, loop, frequency) + [
        instance(paths, "divider", "xdivider", dict(
            {f"n{k}": f"n{k}" for k in range(5)}, out="fb", dvdd="dvdd", dvss="0",
            **{"in": "clkin"})),
        "* detector input as a plain load, in this run only",
        "cfb    fb 0 5f",
        ".end",
        "",
    ]
    session = Session(folder, "divider_start", "\n".join(lines))
    try:
        table = session.transient(DIVIDER_STOP_S, period / DIVIDER_STEPS, nets, "divider_start",
                                  until=f"when time gt {START_LEAD_S:.6g}", keep=True)
        running = table["time"][-1] < DIVIDER_STOP_S * (1 - 1e-6)
        if running and table["v(fb)"][-1] > vdd / 2:
            running = session.resume(f"when v(fb) lt {0.1 * vdd:.4g}")
        if running:
            session.resume(f"when v(fb) gt {0.9 * vdd:.4g}")
        table = session.table(nets, "divider_start")
    finally:
        session.close()
    times = table["time"]
    rising = crossings(times, table["v(fb)"], vdd / 2, True)
    rising = rising[rising > START_LEAD_S]
    if rising.size == 0:
        raise NoiseError(f"the divider alone gives no feedback edge by {times[-1] * 1e9:.1f} ns")
    instant = math.floor((rising[0] - START_LEAD_S) / period) * period
    return {net: float(np.interp(instant, times, table[f"v({net})"])) for net in nets}


def input_loads():
    try:
        return (fit.copied("tmon_edge", fit.MONITOR_INPUTS, fit.MONITOR_NETS, "monitor_")
                + fit.copied("olomark", ("cw_ref", "cw_fb"), {"ref": "ref", "fb": "fb", "dvss": "0"}, ""))
    except fit.FitError as error:
        raise NoiseError(str(error)) from error


def divider_deck(env, loop, vctrl, frequency):
    """The divider, detector, pump and bias, with the clock and reference."""
    vdd = env["vdd"]
    reference = 1 / loop["fref_hz"]
    # The pump runs at the logic's code, because icp_a carries the charge share.
    code = int(loop["icp_code"]) if "icp_code" in loop else int(round(loop["icp_a"] / ICP_UNIT_A))
    if not 1 <= code <= 15:
        raise NoiseError(f"pump current {loop['icp_a']:.3g} A has no code")
    paths = [env["netlist"], ROOT / "cells" / "divider.spice"]
    nodes = divider_nodes(paths)
    sensed = [case[1] for case in PATH_EDGES]
    lines = ["* noise: divider, detector and pump"] + clock_lines(env, loop, frequency) + [
        f"vavdd  avdd  0  {vdd}",
        f"ven    en    0  {vdd}",
        f"vctl   vctrl 0  dc {vctrl:.6f}",
        "hsvctrl svctrl 0 vctl 1",
        "vnref  nref  0  dc 0 ac 1",
        "rnref  nref  0  1k noisy=0",
        "",
        "* reference through two kit inverters",
        f"vref   ref_ideal 0 pulse(0 {vdd} {REF_START_S:.6g} 100p 100p "
        f"{reference / 2 - 100e-12:.6g} {reference:.6g})",
        "rref   ref_ideal ref_source 50",
        "xrefa  ref_source refb vbuf 0 ref_inv2",
        "xrefb  refb ref vbuf 0 ref_inv2",
        "",
        "* monitor inputs and top-level wires on ref and fb",
        *input_loads(),
        "",
    ]
    for k, bit in enumerate(bits(code, 4)):
        lines.append(f"vicp{k}  icp{k} 0  {vdd * bit}")
    for k in range(7):
        lines.append(f"vtrim{k} trim{k} 0  0")
    lines += [
        "",
        instance(paths, "divider", "xdivider", dict(
            {f"n{k}": f"n{k}" for k in range(5)}, out="fb", dvdd="dvdd", dvss="0",
            **{"in": "clkin"})),
        instance(paths, "pfd", "xpfd", {"ref": "ref", "fb": "fb", "en": "dvdd", "up": "up",
                                        "upb": "upb", "dn": "dn", "dnb": "dnb",
                                        "fine_ok": "fine_ok", "coarse_ok": "coarse_ok",
                                        "dvdd": "dvdd", "dvss": "0"}),
        instance(paths, "bias", "xbias", dict(BIAS_NETS, en="en")),
        "xdvco  ibias_vco ibias_vco 0 0  sky130_fd_pr__nfet_01v8  w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xdmon  ibias_mon ibias_mon 0 0  sky130_fd_pr__nfet_01v8  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xdcmp  ibias_cmp ibias_cmp 0 0  sky130_fd_pr__nfet_01v8  w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "cmid   vmid 0 1p",
        instance(paths, "cp", "xcp", dict(
            {name: name for name in ("up", "upb", "dn", "dnb", "en", "vctrl", "avdd")},
            **{f"icp{k}": f"icp{k}" for k in range(4)}, **{f"trim{k}": f"trim{k}" for k in range(7)},
            ibias="ibias_cp", avss="0")),
        "",
    ]
    check_divider(paths, lines)
    lines += forcing(nodes, sensed=sensed)
    lines += [
        "",
        "* Both detector flops start clear. Left to the operating point, a flop can",
        "* start half set and miss the first reference edge.",
        ".ic " + " ".join(f"v({net})={vdd * level:g}" for net, level in START_CLEAR.items()),
    ]
    lines += [".end", ""]
    return "\n".join(lines), nodes


def check_divider(paths, lines):
    """Stop where a named net is not in the divider deck, or a gate's stack is not as listed.

    A stack net left out of STACKS would be held at every crossing, and the
    noise of the devices below it would not reach the node.
    """
    devices = deck_devices(paths, lines)
    nets = {net for _, _, names in devices for net in names}
    named = [net for case in PATH_EDGES for net in [case[1]] + case[5]]
    named += PUMP_SWITCHES + DIVIDER_AUX_NETS + list(START_CLEAR)
    named += [net for stack in STACKS.values() for net in stack]
    require_nets(named, nets, "divider deck")
    unknown = sorted(set(STACKS) - {case[0] for case in PATH_EDGES})
    if unknown:
        raise NoiseError(f"stacks listed for no edge: {', '.join(unknown)}")
    for name, node, *_ in PATH_EDGES:
        found = stack_nets(devices, node, DIVIDER_RAILS)
        listed = set(STACKS.get(name, ()))
        if found != listed:
            raise NoiseError(f"{name}: the netlist's stack nets of {node} are "
                             f"{', '.join(sorted(found)) or 'none'}, the budget lists "
                             f"{', '.join(sorted(listed)) or 'none'}")


def path_states(table, vdd, period):
    """Crossing instant, slope and every saved value at each edge of the timing paths.

    The feedback edge is the first after EDGE_START_S whose whole path and
    detector response lie in the run. An earlier one can find the dn flop
    already set.
    """
    edges = crossings(table["time"], table["v(fb)"], vdd / 2, True)
    failure = NoiseError(f"fb never crosses after {EDGE_START_S * 1e9:.1f} ns")
    for edge in edges[edges > EDGE_START_S]:
        try:
            return path_crossings(table, vdd, period, edge)
        except NoiseError as error:
            failure = error
    raise failure


def path_crossings(table, vdd, period, feedback):
    times = table["time"]
    found = {}
    for name, node, rising, anchor, after, _ in PATH_EDGES:
        candidates = crossings(times, table[f"v({node})"], vdd / 2, rising)
        if anchor is None:
            limit = REF_START_S if node.startswith("ref") else feedback - period / 100
            candidates = candidates[candidates > limit]
            if candidates.size == 0:
                raise NoiseError(f"{node} never crosses after {limit * 1e9:.1f} ns")
            instant = candidates[0]
        else:
            mark = found[anchor][0]
            chosen = candidates[candidates > mark] if after else candidates[candidates < mark]
            instant = (chosen[0] if after else chosen[-1]) if chosen.size else None
            if instant is None or abs(instant - mark) > period:
                raise NoiseError(f"{node} does not cross within a ring period "
                                 f"{'after' if after else 'before'} {anchor}")
        values = {item[2:-1]: float(np.interp(instant, times, table[item]))
                  for item in table if item != "time"}
        values[node] = vdd / 2
        found[name] = (instant, slope_at(times, table[f"v({node})"], instant), values)
    return found


def divider_run(session, nodes, vdd, frequency, start):
    """Transient of the divider and detector, stopped once both paths have switched.

    The divider starts from start (divider_start), so that its feedback edge
    comes START_LEAD_S to one clock period after the start. The run stops
    after the reference path, and where the feedback edge has not yet
    switched its whole path, just after each later feedback edge until one has.
    """
    period = 1 / frequency
    first = f"when time gt {REF_START_S + RESET_WAIT_S:.6g}"

    # The start state is held through the operating point and released at the
    # first time step. As .ic on these nets the operating point took four
    # times as long at ff_n40C_1v89. Left to itself there, the operating point
    # took about 3000 iterations, which gmin stepping alone cannot finish.
    freeze(session, nodes, start, list(start))
    session.transient(DIVIDER_STOP_S, period / DIVIDER_STEPS, nodes, "divider",
                      until=f"when time gt {RELEASE_S:.6g}", keep=True)
    freeze(session, nodes, {}, ())
    if not session.resume(first):
        raise NoiseError(f"the divider run ended before {REF_START_S + RESET_WAIT_S:.3g} s")
    table = session.table(nodes, "divider")
    running = table["time"][-1] < DIVIDER_STOP_S * (1 - 1e-6)
    for _ in range(DIVIDER_TRIES):
        if not running:
            break
        try:
            path_states(table, vdd, period)
            break
        except NoiseError:
            pass
        # Each resume that runs to the end of the transient ends the search,
        # and path_states then reports the missing edge.
        if table["v(fb)"][-1] > vdd / 2:
            running = session.resume(f"when v(fb) lt {0.1 * vdd:.4g}")
        if running:
            running = session.resume(f"when v(fb) gt {0.9 * vdd:.4g}")
        if running:
            now = session.table(["fb"], "divider_fb")["time"][-1]
            running = session.resume(f"when time gt {now + DIVIDER_SETTLE_S:.6g}")
        table = session.table(nodes, "divider")
    session.command("destroy all")
    session.command("delete all")
    session.command("save all")
    return table


def divider_noise(env, loop, vctrl, frequency, folder):
    vdd = env["vdd"]
    start = divider_start(env, loop, frequency, folder)
    deck, nodes = divider_deck(env, loop, vctrl, frequency)
    session = Session(folder, "divider", deck)
    try:
        table = divider_run(session, nodes, vdd, frequency, start)
        states = path_states(table, vdd, 1 / frequency)

        # Every saved node is held at its value at the crossing, so that no flop
        # is left free to settle half set, which costs hundreds of iterations.
        # The pump's bias is released again for its own noise below.
        edges = {}
        for name, node, _, _, _, _ in PATH_EDGES:
            _, slope, values = states[name]
            freeze(session, nodes, values, [item for item in nodes
                                            if item not in STACKS.get(name, ())])
            current, vectors = sensed_noise(session, nodes, node, "vnref", f"edge_{name}")
            edges[name] = (current, slope, device_noise(vectors))

        # The divider and detector are held for the pump, which leaves its own
        # and the bias cell's nets free.
        quiet = [node for node in nodes if node in PUMP_SWITCHES or not (
            node.startswith(("xcp.", "xbias.")) or node in DIVIDER_AUX_NETS)]
        pump = {}
        for state, level in (("on", 1), ("off", 0)):
            values = {"up": vdd * level, "upb": vdd * (1 - level),
                      "dn": vdd * level, "dnb": vdd * (1 - level)}
            values = dict(states["fb"][2], **values)
            freeze(session, nodes, values, quiet)
            pump[state] = device_noise(session.noise("svctrl", "vnref", f"pump_{state}"))
        freeze(session, nodes, {}, ())
    finally:
        session.close()
    return edges, pump


# -----------------------------------------------------------------------------
# Budget
# -----------------------------------------------------------------------------
def edge_phase(frequency, edges, names, vdd):
    """White variance and flicker density summed over the named edges."""
    variance = 0.0
    flicker = np.zeros_like(frequency)
    for name in names:
        current, slope, devices = edges[name]
        labels = sorted(devices)
        thermal, low, high = stack(devices, labels)
        part_variance, part_flicker = edge_timing(frequency, current, slope, vdd, thermal, low, high)
        variance += part_variance
        flicker = flicker + part_flicker
    return variance, flicker


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def check_loop(loop):
    needed = ("ratio", "fref_hz", "icp_a", "r_ohm", "c1_f", "c2_f", "kvco_hz_per_v", "reset_s")
    missing = [key for key in needed if key not in loop]
    if missing:
        raise NoiseError("loop values missing: " + ", ".join(missing))
    for key in needed:
        value = loop[key]
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise NoiseError(f"loop value {key} = {value!r} must be positive")


def budget(env, loop):
    """Jitter at N fref, 10 kHz to 25 MHz, by source, and noise_by_source.csv in env's folder.

    Every figure is an estimate (see NOTE).
    """
    check_loop(loop)
    for key in ("header", "netlist", "folder", "vdd", "temp"):
        if key not in env:
            raise NoiseError(f"environment value {key} missing")
    folder = Path(env["folder"]) / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    vdd = float(env["vdd"])
    env = dict(env, vdd=vdd)
    target = loop["ratio"] * loop["fref_hz"]
    start_cpu = children_cpu()

    # ring: lock point, sensitivities and frozen noise
    band = loop.get("band")
    start_v = loop.get("vctrl_v", vdd / 2)
    pb_labels = pb_devices(env)
    session = Session(folder, "ring", ring_deck(env, band if band is not None else 0, start_v))
    try:
        ring = Ring(session, folder, vdd, pb_labels)
        band, vctrl, f_ring = find_lock(ring, target, band, loop.get("vctrl_v"))
        k_pb = pb_gain(ring, band, vctrl, f_ring, target)
        isf = ring_sensitivities(ring, band, vctrl, f_ring)
        frozen = ring_noise(ring, isf)
    finally:
        session.close()
    ring_cpu = children_cpu() - start_cpu
    edges_div, pump = divider_noise(env, loop, vctrl, f_ring, folder)
    divider_cpu = children_cpu() - start_cpu - ring_cpu

    frequency = offset_grid()
    gain = open_loop_gain(frequency, loop)
    hp2 = np.abs(high_pass(gain)) ** 2
    lp2 = np.abs(low_pass(gain)) ** 2
    n2 = loop["ratio"] ** 2
    fref = loop["fref_hz"]
    kvco = loop["kvco_hz_per_v"]

    # ring
    white, flicker = ring_phase(frequency, isf["node_sensitivity"][:1], frozen["thermal"],
                                frozen["flicker_low"], frozen["flicker_high"],
                                copies=len(RING_NODES))
    control = carried(frozen["chain_devices"], frequency)
    starve = carried(frozen["pb_devices"], frequency)
    bias = tuned_phase(frequency, control, kvco) + tuned_phase(frequency, starve, k_pb)
    parts = {
        "ring_thermal": white * hp2,
        "ring_flicker": flicker * hp2,
        "ring_bias": bias * hp2,
    }

    # pump and bias
    duty = loop["reset_s"] * fref
    labels = sorted(set(pump["on"]) | set(pump["off"]))
    current = pump_current(frequency, duty, stack(pump["on"], labels), stack(pump["off"], labels))
    pump_phase = n2 * lp2 * (2 * math.pi / loop["icp_a"]) ** 2 * current

    # filter resistor
    temperature = float(env["temp"]) + 273.15
    resistor = 4 * BOLTZMANN * temperature * loop["r_ohm"]
    transfer = np.abs(resistor_transfer(frequency, loop["r_ohm"], loop["c1_f"], loop["c2_f"])) ** 2
    resistor_phase = tuned_phase(frequency, resistor * transfer, kvco) * hp2

    # divider, detector and reference path, sampled once a reference period
    names = [case[0] for case in PATH_EDGES]
    variance, edge_flicker = edge_phase(frequency, edges_div, names, vdd)
    tap_variance, tap_flicker = edge_phase(frequency, frozen["edges"], ["tap_rise"], vdd)
    path_phase = n2 * lp2 * sampled_phase(variance + tap_variance, edge_flicker + tap_flicker, fref)

    # tap and buffer to the output, outside the loop
    out_variance, out_flicker = edge_phase(frequency, frozen["edges"],
                                           [case[0] for case in OUTPUT_EDGES], vdd)
    buffer_phase = sampled_phase(out_variance, out_flicker, target)

    phases = {
        "ring": parts["ring_thermal"] + parts["ring_flicker"] + parts["ring_bias"],
        "pump_bias": pump_phase,
        "filter_resistor": resistor_phase,
        "divider_pfd_ref": path_phase,
        "output_buffer": buffer_phase,
    }
    total = sum(phases.values())

    result = {"jitter_ps": 1e12 * jitter_seconds(frequency, total / 2, target)}
    for name in SOURCES:
        result[f"jitter_{name}_ps"] = 1e12 * jitter_seconds(frequency, phases[name] / 2, target)
    for name in RING_PARTS:
        result[f"jitter_{name}_ps"] = 1e12 * jitter_seconds(frequency, parts[name] / 2, target)
    result.update({
        "band": band,
        "vctrl_v": vctrl,
        "ring_mhz": f_ring / 1e6,
        "kvco_pb_mhz_per_v": k_pb / 1e6,
        "isf_rms": float(np.sqrt(np.mean(isf["sensitivity"] ** 2))),
        "isf_mean": float(np.mean(isf["sensitivity"])),
        "isf_fit_ps": isf["fit_residual_s"] * 1e12,
        "pn_1mhz_dbc": float(np.interp(6.0, np.log10(frequency), ssb_dbc(total))),
    })

    # share of each bias device, for the ring's designer
    shares = []
    for devices, gain_hz_per_v in ((frozen["chain_devices"], kvco), (frozen["pb_devices"], k_pb)):
        for label, value in devices.items():
            density = carried({label: value}, frequency)
            phase = tuned_phase(frequency, density, gain_hz_per_v) * hp2
            shares.append((1e12 * jitter_seconds(frequency, phase / 2, target), label))
    # The note closes each table, because numpy takes a first comment line for
    # the column names.
    with open(Path(env["folder"]) / "noise_ring_bias.csv", "w") as table:
        table.write("device,jitter_ps\n")
        for jitter, label in sorted(shares, reverse=True):
            table.write(f"{label},{jitter:.4g}\n")
        table.write(f"# {env.get('corner', '')} ring bias chain by device: {NOTE}\n")

    path = Path(env["folder"]) / "noise_by_source.csv"
    columns = list(SOURCES) + ["total"] + list(RING_PARTS)
    series = dict(phases, total=total, **parts)
    with open(path, "w") as table:
        table.write("offset_hz," + ",".join(columns) + "\n")
        for index, offset in enumerate(frequency):
            row = [f"{ssb_dbc(series[name][index]):.3f}" for name in columns]
            table.write(f"{offset:.6g}," + ",".join(row) + "\n")
        table.write(f"# {env.get('corner', '')} phase noise by source in dBc/Hz: {NOTE}\n")
    result["ring_cpu_s"] = ring_cpu
    result["divider_cpu_s"] = divider_cpu
    result["noise_cpu_s"] = children_cpu() - start_cpu
    result["csv"] = str(path)
    return result


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------
def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise NoiseError("not set: " + ", ".join(missing) + " (run under signoff)")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder": os.environ["SIGNOFF_DIR"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
    }


def measured_gain(env, loop):
    """Band, lock voltage and Kvco of the ring at the corner, for a run without fitted values."""
    folder = Path(env["folder"]) / "noise"
    folder.mkdir(parents=True, exist_ok=True)
    target = loop["ratio"] * loop["fref_hz"]
    session = Session(folder, "gain", ring_deck(env, 0, env["vdd"] / 2))
    try:
        ring = Ring(session, folder, env["vdd"])
        band, vctrl, _ = find_lock(ring, target)
        below = ring.frequency(band, vctrl - KVCO_STEP_V, LOCK_CYCLES, target)
        above = ring.frequency(band, vctrl + KVCO_STEP_V, LOCK_CYCLES, target)
    finally:
        session.close()
    if below is None or above is None:
        raise NoiseError("ring stops within the Kvco step")
    return band, vctrl, (above - below) / (2 * KVCO_STEP_V)


def main():
    parser = argparse.ArgumentParser(description="jitter budget at one corner")
    for key, value in DESIGN_LOOP.items():
        parser.add_argument(f"--{key.replace('_', '-')}", type=float, default=value)
    parser.add_argument("--kvco-hz-per-v", type=float)
    parser.add_argument("--band", type=int)
    parser.add_argument("--vctrl-v", type=float)
    args = parser.parse_args()

    env = environment()
    loop = {key: getattr(args, key) for key in DESIGN_LOOP}
    loop["ratio"] = int(loop["ratio"])
    start_cpu = children_cpu()
    if args.kvco_hz_per_v is None or args.band is None or args.vctrl_v is None:
        band, vctrl, kvco = measured_gain(env, loop)
        loop.update(band=band, vctrl_v=vctrl, kvco_hz_per_v=kvco)
    else:
        loop.update(band=args.band, vctrl_v=args.vctrl_v, kvco_hz_per_v=args.kvco_hz_per_v)
    result = budget(env, loop)

    print(f"jitter estimate: {NOTE}")
    print(f"jitter_ps = {result['jitter_ps']:.4g}")
    for name in SOURCES + RING_PARTS:
        print(f"jitter_{name}_ps = {result[f'jitter_{name}_ps']:.4g}")
    for name in ("band", "vctrl_v", "ring_mhz", "kvco_pb_mhz_per_v", "isf_rms", "isf_mean",
                 "isf_fit_ps", "pn_1mhz_dbc", "ring_cpu_s", "divider_cpu_s", "noise_cpu_s"):
        print(f"{name} = {result[name]:.6g}")
    print(f"kvco_mhz_per_v = {loop['kvco_hz_per_v'] / 1e6:.6g}")
    print(f"bench_cpu_s = {children_cpu() - start_cpu:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (NoiseError, OSError, ValueError) as failure:
        print(f"noise: {failure}", file=sys.stderr)
        sys.exit(1)
