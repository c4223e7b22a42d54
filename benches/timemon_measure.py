# =============================================================================
# timemon_measure.py   Packet tables and thresholds from monitor runs
# =============================================================================

import math

import numpy as np

from measure import MeasureError, falling_edges, rising_edges, value_at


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
# the charge ends by 7 ns, the latch fires at 10 ns and the discharge ends at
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


def pin_intervals(time, ref, fb, opens, level, window=2e-9):
    """t_fb - t_ref at the monitor's pins for the edges that open each cycle.

    Each cycle needs exactly one rising edge of each pin within window of its
    opening; a missing or doubled edge fails.
    """
    ref_edges = rising_edges(time, ref, level)
    fb_edges = rising_edges(time, fb, level)
    intervals = []
    for opening in opens:
        found = []
        for edges, name in ((ref_edges, "ref"), (fb_edges, "fb")):
            near = edges[np.abs(edges - opening) < window]
            if near.size != 1:
                raise MeasureError(f"{near.size} {name} edges near {opening * 1e9:.3f} ns")
            found.append(near[0])
        intervals.append(found[1] - found[0])
    return np.array(intervals)


def charge_delays(time, charge, fb, opens, level, window=2e-9, span=15e-9):
    """End of the charge interval after the feedback edge of each cycle, in seconds.

    Each cycle needs exactly one rising fb edge within window of its opening
    and exactly one falling charge edge in the span after it.
    """
    fb_edges = rising_edges(time, fb, level)
    charge_ends = falling_edges(time, charge, level)
    delays = []
    for opening in opens:
        edge = fb_edges[np.abs(fb_edges - opening) < window]
        if edge.size != 1:
            raise MeasureError(f"{edge.size} fb edges near {opening * 1e9:.3f} ns")
        end = charge_ends[(charge_ends > opening - window) & (charge_ends < opening + span)]
        if end.size != 1:
            raise MeasureError(f"{end.size} charge ends after {opening * 1e9:.3f} ns")
        delays.append(end[0] - edge[0])
    return np.array(delays)


def duty_cycle(time, value, level, start, stop):
    """High time over period of a clock, from its whole periods between start and stop."""
    rises = rising_edges(time, value, level)
    falls = falling_edges(time, value, level)
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise MeasureError(f"{rises.size} rising edges between {start * 1e9:.1f} and "
                           f"{stop * 1e9:.1f} ns, a duty cycle needs two")
    highs = [falls[falls > rise][0] - rise for rise in rises[:-1]]
    return float(np.sum(highs) / (rises[-1] - rises[0]))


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


def fit_discharge(v_before, step, zero, center):
    """step = (c0 + c1 x) for normal cycles, plus c2 for zero-reading cycles.

    Returns [c0, c1], the zero reading's relative change c2 / c0 and the rms
    residual. The zero term is fitted only when both kinds of cycle fired.
    """
    x = np.asarray(v_before, dtype=float) - center
    zero = np.asarray(zero, dtype=float)
    step = np.asarray(step, dtype=float)
    if zero.shape != x.shape or not set(zero.tolist()) <= {0.0, 1.0}:
        raise MeasureError("zero flags must be 0 or 1, one a packet")
    if zero.any() and not zero.all():
        (c0, c1, c2), rms = least_squares([np.ones_like(x), x, zero], step)
        return [c0, c1], c2 / c0, rms
    if zero.all():
        raise MeasureError("no normal cycle discharged")
    (c0, c1), rms = least_squares([np.ones_like(x), x], step)
    return [c0, c1], None, rms


def charge_step(coefficients, interval_ps, v, center):
    c0, c1, c2, c3, c4 = coefficients
    t = np.asarray(interval_ps, dtype=float) * 1e-3
    x = np.asarray(v, dtype=float) - center
    return c0 + c1 * t + (c2 + c3 * t) * x + c4 * x * x


def equivalent_interval(coefficients, v_before, step, center):
    """Interval in ps whose normal charge packet equals the zero packets.

    The zero packet runs through the same pump as the normal one, so only its
    length differs. Returns the mean interval and the rms of the packets about
    the charge surface at that interval, in volts.
    """
    c0, c1, c2, c3, c4 = coefficients
    x = np.asarray(v_before, dtype=float) - center
    step = np.asarray(step, dtype=float)
    if x.size < 3:
        raise MeasureError(f"{x.size} zero packets can't give an interval and its spread")
    slope = c1 + c3 * x
    if np.any(np.abs(slope) < 1e-6):
        raise MeasureError("charge packet does not follow the interval")
    t_ns = (step - c0 - c2 * x - c4 * x * x) / slope
    interval_ps = float(np.mean(t_ns)) * 1e3
    residual = step - charge_step(coefficients, interval_ps, v_before, center)
    return interval_ps, float(np.sqrt(np.mean(residual ** 2)))


def threshold(levels, bits, swap):
    """Decision level from a rising staircase: the bit is 1 above it (swap 0) or below it (swap 1)."""
    levels = np.asarray(levels, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if levels.size != bits.size or levels.size < 2 or np.any(np.diff(levels) <= 0):
        raise MeasureError("staircase levels must rise and match the bits")
    if not set(bits.tolist()) <= {0, 1}:
        raise MeasureError("staircase bits must be 0 or 1")

    above = bits if swap == 0 else 1 - bits
    if not above.any() or above.all():
        raise MeasureError(f"comparator threshold lies outside the staircase "
                           f"{levels[0]:g} to {levels[-1]:g} (swap {swap})")
    flips = np.flatnonzero(np.diff(above) != 0)
    if flips.size != 1 or above[0] != 0 or above[-1] != 1:
        raise MeasureError(f"comparator decisions are not one clean step (swap {swap})")
    index = flips[0]
    return 0.5 * (levels[index] + levels[index + 1])


class PacketModel:
    """Integrator steps on the transistor tables, in the form model/tmon.py iterates.

    Intervals are in ps at the monitor's pins. zero_interval holds, for each
    swap state, the interval whose normal packet equals the zero packet, and
    zero_discharge the relative change of the discharge packet in the zero
    reading. kick is the step that the swap adds to the state before the first
    swapped cycle.
    """

    def __init__(self, center, charge, zero_interval, discharge, thresholds, kick=0.0,
                 zero_discharge=0.0):
        self.center = center
        self.charge_coefficients = charge
        self.zero_interval = zero_interval
        self.discharge_coefficients = discharge
        self.thresholds = thresholds
        self.kick = kick
        self.zero_discharge = zero_discharge

    def charge(self, interval_ps, v, swap):
        return v + float(charge_step(self.charge_coefficients[swap], interval_ps, v, self.center))

    def charge_zero(self, interval_ps, v, swap):
        return self.charge(self.zero_interval[swap], v, swap)

    def discharge(self, v, swap):
        c0, c1 = self.discharge_coefficients[swap]
        return v + c0 + c1 * (v - self.center)

    def discharge_zero(self, v, swap):
        return v + (self.discharge(v, swap) - v) * (1.0 + self.zero_discharge)

    def decide(self, v, swap):
        if swap:
            return 1 if v < self.thresholds[1] else 0
        return 1 if v > self.thresholds[0] else 0

    def swap_map(self, v):
        return v + self.kick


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


def longest_run(bits):
    """Length of the longest run of equal bits."""
    if len(bits) == 0:
        raise MeasureError("empty bit stream")
    longest = run = 1
    for previous, bit in zip(bits, bits[1:]):
        run = run + 1 if bit == previous else 1
        longest = max(longest, run)
    return longest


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
