# =============================================================================
# tuning_measure.py      Ring frequency, band overlap and run planning
# =============================================================================

import math
from pathlib import Path

import numpy as np

from measure import MeasureError, falling_edges, rising_edges


# -----------------------------------------------------------------------------
# Frequency, power and duty cycle
# -----------------------------------------------------------------------------

def frequency(time, value, threshold, skip=2, periods=6, swing=None):
    """Mean frequency over `periods` whole periods after `skip` start-up edges.

    The count is exact, so a load that repeats every few periods (the 2/3
    cell dividing by 3) cancels when periods is a multiple of its cycle.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    edges = rising_edges(time, value, threshold)[skip:]
    if len(edges) < periods + 1:
        raise MeasureError(f"{len(edges)} rising edges after start-up, need {periods + 1}")
    edges = edges[:periods + 1]
    if swing is not None:
        inside = value[(time >= edges[0]) & (time <= edges[-1])]
        if inside.max() - inside.min() < swing:
            raise MeasureError(f"swing {inside.max() - inside.min():.3g} below {swing:.3g}")
    spans = np.diff(edges)
    if spans.max() > 1.2 * spans.min():
        raise MeasureError("period not settled: spread over 20 %")
    return periods / (edges[-1] - edges[0])


def supply_power(time, clock, current, vdd, threshold, skip=2):
    """Mean supply power over whole clock periods, from the current drawn."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    edges = rising_edges(time, clock, threshold)[skip:]
    if len(edges) < 2:
        raise MeasureError("too few cycles for power")
    grid = np.linspace(edges[0], edges[-1], 20 * len(time))
    sampled = np.interp(grid, time, current)
    return vdd * float(np.trapezoid(sampled, grid) / (grid[-1] - grid[0]))


def duty_cycle(time, value, threshold, skip=2):
    """High time over period, from whole cycles after `skip` start-up edges."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    rises = rising_edges(time, value, threshold)[skip:]
    falls = falling_edges(time, value, threshold)
    if len(rises) < 3:
        raise MeasureError("too few cycles for duty cycle")
    highs = []
    for start, stop in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < stop)]
        if len(inside) != 1:
            raise MeasureError("not one falling edge per cycle")
        highs.append((inside[0] - start) / (stop - start))
    return float(np.mean(highs))


# -----------------------------------------------------------------------------
# Run length and step
# -----------------------------------------------------------------------------
# The ring is released from an unbalanced state at t = 0 and its first rising
# output edge comes about 1.2 periods later, so a run holds FIRST_EDGE periods
# ahead of the edges that it needs.
FIRST_EDGE = 1.5


def run_plan(f_low, f_high, edges, steps_per_period):
    """(step, stop) that give `edges` rising edges at f_low or faster, and
    steps_per_period steps a period at f_high or slower."""
    if not (0 < f_low <= f_high) or not math.isfinite(f_high):
        raise MeasureError(f"bad frequency window {f_low:.4g} to {f_high:.4g}")
    return 1.0 / (steps_per_period * f_high), (edges - 1 + FIRST_EDGE) / f_low


def sweep_window(band, at_high, low, high, spread=1.04, boundary_spread=1.1,
                 first=(150e6, 900e6), range_size=16):
    """Frequency window expected for the next point of a sweep in band order.

    The sweep runs band 0 low, band 0 high, band 1 low and so on. Within a
    range the low end follows the last capacitor step and the high end the
    last band's ratio. Where the range bits change, the same step of the range
    below is taken, and the window is widened. The first two bands of the
    first range have no such history.
    """
    position = band % range_size
    if at_high:
        if band == 0:
            guess, widen = low[0] * 1.45, boundary_spread ** 3
        elif position == 0:
            guess, widen = low[band] * high[band - range_size] / low[band - range_size], boundary_spread
        else:
            guess, widen = low[band] * high[band - 1] / low[band - 1], spread
        return guess / widen, guess * widen
    if band == 0:
        return first
    if band < 2 or band == range_size:
        return 0.85 * low[band - 1], boundary_spread * high[band - 1]
    if position == 0:
        guess, widen = low[band - range_size] * low[band - 1] / low[band - range_size - 1], boundary_spread
    elif position == 1:
        guess, widen = low[band - 1] * low[band - range_size] / low[band - range_size - 1], spread
    else:
        guess, widen = low[band - 1] ** 2 / low[band - 2], spread
    return guess / widen, guess * widen


# -----------------------------------------------------------------------------
# Operating point
# -----------------------------------------------------------------------------

def read_operating_point(path):
    """Node voltages from an ngspice 'print all' listing of an operating point."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"no operating point {path}: {error}") from error
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or fields[1] != "=":
            raise MeasureError(f"{path}:{number}: not 'name = value'")
        try:
            value = float(fields[2])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: not finite")
        values[fields[0]] = value
    if not values:
        raise MeasureError(f"{path} lists no node")
    return values


def steady_nodes(first, second, tolerance):
    """Nodes of `first` that move less than tolerance in `second`.

    Device-internal nodes and branch currents (names with #) are left out.
    """
    if set(first) != set(second):
        raise MeasureError("the two operating points list different nodes")
    return {name: value for name, value in first.items()
            if "#" not in name and abs(value - second[name]) < tolerance}


# -----------------------------------------------------------------------------
# Band arithmetic
# -----------------------------------------------------------------------------

def _checked(values, name):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or len(array) < 2:
        raise MeasureError(f"{name}: need at least two bands")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name}: non-finite value")
    return array


def band_overlaps(low, high):
    """Overlap of each band with the next, as a share of the lower band's span (%)."""
    low = _checked(low, "low")
    high = _checked(high, "high")
    if len(low) != len(high):
        raise MeasureError("low and high differ in length")
    span = high - low
    if np.any(span <= 0):
        raise MeasureError("a band's span is not positive")
    return (high[:-1] - low[1:]) / span[:-1] * 100.0


def least_overlap(low, high):
    overlaps = band_overlaps(low, high)
    worst = int(np.argmin(overlaps))
    return float(overlaps[worst]), worst


def monotonic_errors(centre):
    centre = _checked(centre, "centre")
    return int(np.count_nonzero(np.diff(centre) <= 0))


def kvco_over_f(low, high, centre, window):
    """Mean gain over the window, normalised to the band centre (1/V)."""
    low = _checked(low, "low")
    high = _checked(high, "high")
    centre = _checked(centre, "centre")
    if window <= 0 or not math.isfinite(window):
        raise MeasureError("window must be positive")
    return (high - low) / window / centre


def nearest_band(centre, target):
    centre = _checked(centre, "centre")
    return int(np.argmin(np.abs(centre - target)))
