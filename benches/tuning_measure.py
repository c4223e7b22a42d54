# =============================================================================
# tuning_measure.py      Ring frequency and band overlap arithmetic
# =============================================================================

import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# -----------------------------------------------------------------------------
# Waveform input
# -----------------------------------------------------------------------------

def read_columns(path, count, stop):
    """One wrdata file with a single time column and `count` vectors."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no waveform written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != count + 1:
            raise MeasureError(f"{path}:{number}: expected {count + 1} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
    if len(rows) < 10:
        raise MeasureError(f"{path}: only {len(rows)} samples")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite sample")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    if data[-1, 0] < 0.999 * stop:
        raise MeasureError(f"{path}: run ended at {data[-1, 0]:.4g} s")
    return data


# -----------------------------------------------------------------------------
# Frequency from rising crossings
# -----------------------------------------------------------------------------

def rising_crossings(time, value, threshold):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    below = value[:-1] < threshold
    above = value[1:] >= threshold
    index = np.nonzero(below & above)[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def frequency(time, value, threshold, skip=2, periods=6, swing=None):
    """Mean frequency over the rising crossings left after `skip` start-up edges."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    edges = rising_crossings(time, value, threshold)[skip:]
    if len(edges) < periods + 1:
        raise MeasureError(f"{len(edges)} rising edges after start-up, need {periods + 1}")
    if swing is not None:
        inside = value[(time >= edges[0]) & (time <= edges[-1])]
        if inside.max() - inside.min() < swing:
            raise MeasureError(f"swing {inside.max() - inside.min():.3g} below {swing:.3g}")
    spans = np.diff(edges)
    if spans.max() > 1.2 * spans.min():
        raise MeasureError("period not settled: spread over 20 %")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def supply_power(time, clock, current, vdd, threshold, skip=2):
    """Mean supply power over whole clock periods, from the current drawn."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    edges = rising_crossings(time, clock, threshold)[skip:]
    if len(edges) < 2:
        raise MeasureError("too few cycles for power")
    grid = np.linspace(edges[0], edges[-1], 20 * len(time))
    sampled = np.interp(grid, time, current)
    return vdd * float(np.trapezoid(sampled, grid) / (grid[-1] - grid[0]))


def duty_cycle(time, value, threshold, skip=2):
    """High time over period, from whole cycles after `skip` start-up edges."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    rises = rising_crossings(time, value, threshold)[skip:]
    falls = rising_crossings(time, -value, -threshold)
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
