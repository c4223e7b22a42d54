# =============================================================================
# timemon_measure.py   Packet tables and thresholds from monitor runs
# =============================================================================

import math

import numpy as np


class MeasureError(Exception):
    pass


# -----------------------------------------------------------------------------
# Waveform files
# -----------------------------------------------------------------------------
def read_wrdata(path, columns):
    """Rows of (time, value 1 .. value N) from an ngspice wrdata file."""
    try:
        table = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"can't read {path}: {error}") from error
    if table.shape[0] < 2 or table.shape[1] != 2 * columns:
        raise MeasureError(f"{path} has shape {table.shape}, expected {2 * columns} columns")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")

    time = table[:, 0]
    if np.any(np.diff(time) < 0) or any(np.any(table[:, 2 * k] != time) for k in range(columns)):
        raise MeasureError(f"{path} has an unordered or inconsistent time column")
    return np.column_stack([time] + [table[:, 2 * k + 1] for k in range(columns)])


def value_at(time, values, instants):
    instants = np.asarray(instants, dtype=float)
    if np.any(instants < time[0]) or np.any(instants > time[-1]):
        raise MeasureError("a sample time lies outside the simulated span")
    return np.interp(instants, time, values)


def logic_level(voltage, vdd):
    """0 or 1 from a settled logic voltage; an intermediate level fails."""
    if voltage < 0.1 * vdd:
        return 0
    if voltage > 0.9 * vdd:
        return 1
    raise MeasureError(f"logic level {voltage:.3f} V is neither low nor high")


# -----------------------------------------------------------------------------
# Cycle samples
# -----------------------------------------------------------------------------
# Offsets from the reference edge that opens a cycle. vint is flat at each one:
# the charge ends by 7 ns, the strobe rises at 10 ns and the discharge ends at
# 30 ns. Bench stimulus changes at 35 ns, so the end sample comes before it.
START_OFFSET  = -1e-9
STROBE_OFFSET = 9e-9
BIT_OFFSET    = 15e-9
END_OFFSET    = 34e-9


def cycle_samples(time, vint, bit, opens, vdd):
    """vint at start, strobe and end of each cycle, and the latched bit."""
    opens = np.asarray(opens, dtype=float)
    start = value_at(time, vint, opens + START_OFFSET)
    strobe = value_at(time, vint, opens + STROBE_OFFSET)
    end = value_at(time, vint, opens + END_OFFSET)
    bits = [logic_level(level, vdd) for level in value_at(time, bit, opens + BIT_OFFSET)]
    return start, strobe, end, np.array(bits, dtype=int)


# -----------------------------------------------------------------------------
# Packet fits
# -----------------------------------------------------------------------------
def least_squares(columns, target):
    matrix = np.column_stack(columns)
    if matrix.shape[0] < matrix.shape[1] + 2:
        raise MeasureError(f"{matrix.shape[0]} samples can't fit {matrix.shape[1]} terms")
    coefficients, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < matrix.shape[1]:
        raise MeasureError("packet samples don't span the fit")
    residual = target - matrix @ coefficients
    return coefficients, float(np.sqrt(np.mean(residual ** 2)))


def fit_charge(interval_ps, v_before, step, center):
    """step = c0 + c1 t + (c2 + c3 t) x + c4 x^2, t in ns, x = v - center."""
    t = np.asarray(interval_ps, dtype=float) * 1e-3
    x = np.asarray(v_before, dtype=float) - center
    return least_squares([np.ones_like(x), t, x, t * x, x * x], np.asarray(step, dtype=float))


def fit_level(v_before, step, center):
    """step = c0 + c1 x + c2 x^2, for the zero reading and the discharge."""
    x = np.asarray(v_before, dtype=float) - center
    return least_squares([np.ones_like(x), x, x * x], np.asarray(step, dtype=float))


def threshold(levels, bits, swap):
    """Decision level from a rising staircase: the bit is 1 above it (swap 0) or below it (swap 1)."""
    levels = np.asarray(levels, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if levels.size != bits.size or levels.size < 2 or np.any(np.diff(levels) <= 0):
        raise MeasureError("staircase levels must rise and match the bits")
    if not set(bits.tolist()) <= {0, 1}:
        raise MeasureError("staircase bits must be 0 or 1")

    above = bits if swap == 0 else 1 - bits
    flips = np.flatnonzero(np.diff(above) != 0)
    if flips.size != 1 or above[0] != 0 or above[-1] != 1:
        raise MeasureError(f"comparator decisions are not one clean step (swap {swap})")
    index = flips[0]
    return 0.5 * (levels[index] + levels[index + 1])


class PacketModel:
    """Integrator steps on the transistor tables, in the form model/tmon.py iterates."""

    def __init__(self, center, charge, zero, discharge, thresholds):
        self.center = center
        self.charge_coefficients = charge
        self.zero_coefficients = zero
        self.discharge_coefficients = discharge
        self.thresholds = thresholds

    def charge(self, interval_ps, v, swap):
        c0, c1, c2, c3, c4 = self.charge_coefficients[swap]
        t = interval_ps * 1e-3
        x = v - self.center
        return v + c0 + c1 * t + (c2 + c3 * t) * x + c4 * x * x

    def charge_zero(self, interval_ps, v, swap):
        c0, c1, c2 = self.zero_coefficients[swap]
        x = v - self.center
        return v + c0 + c1 * x + c2 * x * x

    def discharge(self, v, swap):
        c0, c1, c2 = self.discharge_coefficients[swap]
        x = v - self.center
        return v + c0 + c1 * x + c2 * x * x

    def decide(self, v, swap):
        if swap:
            return 1 if v < self.thresholds[1] else 0
        return 1 if v > self.thresholds[0] else 0


# -----------------------------------------------------------------------------
# Streams and readings
# -----------------------------------------------------------------------------
def mismatches(first, second):
    if len(first) != len(second) or len(first) == 0:
        raise MeasureError(f"streams of {len(first)} and {len(second)} bits can't be compared")
    return int(sum(1 for a, b in zip(first, second) if a != b))


def count_divergence(first, second):
    """Largest difference of the running bit counts of two streams."""
    mismatches(first, second)
    running = np.cumsum(np.asarray(first, dtype=int) - np.asarray(second, dtype=int))
    return int(np.max(np.abs(running)))


def density(bits):
    if len(bits) == 0:
        raise MeasureError("empty bit stream")
    return sum(bits) / len(bits)


def worst_error(readings):
    """Largest |reading - applied| over (applied_ps, reading_ps) pairs, and where it is."""
    if not readings:
        raise MeasureError("no readings")
    worst, where = -1.0, None
    for applied, measured in readings:
        if not (math.isfinite(applied) and math.isfinite(measured)):
            raise MeasureError(f"reading {measured!r} at {applied!r} ps is not finite")
        error = abs(measured - applied)
        if error > worst:
            worst, where = error, applied
    return worst, where


def gain_error_pct(readings):
    """Slope of reading against applied interval, less one, in percent."""
    applied = np.array([a for a, _ in readings], dtype=float)
    measured = np.array([m for _, m in readings], dtype=float)
    if applied.size < 2 or np.ptp(applied) == 0:
        raise MeasureError("a gain needs two distinct intervals")
    slope = np.polyfit(applied, measured, 1)[0]
    return 100.0 * (slope - 1.0)
