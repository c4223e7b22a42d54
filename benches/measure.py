# =============================================================================
# measure.py      Waveform tables, edges, phase error and power
# =============================================================================
import numpy as np


class MeasureError(Exception):
    pass


# -----------------------------------------------------------------------------
# Waveform tables
# -----------------------------------------------------------------------------
# Every bench writes its waveforms with wrdata under "set wr_singlescale" and
# "set wr_vecnames": one time column, a header line of vector names.
WRDATA_SETTINGS = ("set wr_singlescale", "set wr_vecnames")


def read_table(path, names, stop=None):
    """Columns of a wrdata file by name, as float arrays, with time first.

    names lists the vectors wanted (time is always read). With stop given,
    a run that ended short of it fails.
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"no waveform file {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no samples")

    header = [title.lower() for title in lines[0]]
    if header[0] != "time":
        raise MeasureError(f"{path} does not start with a time column (has {' '.join(lines[0])})")
    if len(set(header)) != len(header):
        raise MeasureError(f"{path} repeats a column name: write it with wr_singlescale")
    wanted = ["time"] + [name for name in names if name.lower() != "time"]
    missing = [name for name in wanted if name.lower() not in header]
    if missing:
        raise MeasureError(f"{path} has no column {', '.join(missing)} (has {' '.join(lines[0])})")

    rows = []
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path} line {number} has {len(row)} fields, not {len(header)}")
        try:
            rows.append([float(field) for field in row])
        except ValueError as error:
            raise MeasureError(f"{path} line {number} is not numeric") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    if stop is not None and data[-1, 0] < stop * (1 - 1e-6):
        raise MeasureError(f"{path}: run ended at {data[-1, 0]:.6g} s, before {stop:.6g} s")
    return {name: data[:, header.index(name.lower())] for name in wanted}


def value_at(times, values, instants):
    """Linear interpolation at instants, each inside the simulated span."""
    times = np.asarray(times, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if np.any(instants < times[0]) or np.any(instants > times[-1]):
        raise MeasureError("a sample time lies outside the simulated span")
    return np.interp(instants, times, np.asarray(values, dtype=float))


# -----------------------------------------------------------------------------
# Edges
# -----------------------------------------------------------------------------
def _crossings(times, values, level):
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape or times.size < 2:
        raise MeasureError("edge search needs two equal columns of two samples or more")
    below = values < level
    index = np.nonzero(below[:-1] & ~below[1:])[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return times[index] + share * (times[index + 1] - times[index])


def rising_edges(times, values, level):
    """Times at which values rise through level, linearly interpolated."""
    return _crossings(times, values, level)


def falling_edges(times, values, level):
    """Times at which values fall through level, linearly interpolated."""
    return _crossings(times, -np.asarray(values, dtype=float), -level)


# -----------------------------------------------------------------------------
# Phase error and lock
# -----------------------------------------------------------------------------
def phase_errors(ref_edges, fb_edges, period):
    """t_fb - t_ref for each reference edge, against the nearest feedback edge.

    A reference edge with no feedback edge within half a period reads half a
    period, so that a loop out of lock never looks small.
    """
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size == 0:
        raise MeasureError("no reference edge")
    errors = np.full(ref_edges.size, period / 2)
    if fb_edges.size:
        nearest = fb_edges[np.abs(fb_edges[None, :] - ref_edges[:, None]).argmin(axis=1)]
        close = np.abs(nearest - ref_edges) <= period / 2
        errors[close] = (nearest - ref_edges)[close]
    return errors


def lock_error(ref_edges, fb_edges, period, cycles):
    """Largest |t_fb - t_ref| over the last cycles reference edges."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size < cycles:
        raise MeasureError(f"only {ref_edges.size} reference edges, {cycles} needed")
    tail = ref_edges[-cycles:]
    nearby = fb_edges[(fb_edges >= tail[0] - period / 2) & (fb_edges <= tail[-1] + period / 2)]
    return float(np.max(np.abs(phase_errors(tail, nearby, period))))


# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------
def mean_power(times, currents, vdd, start, stop):
    """vdd times the mean of the summed supply currents between start and stop."""
    times = np.asarray(times, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if stop <= start:
        raise MeasureError("power window is empty")
    if times[0] > start or times[-1] < stop:
        raise MeasureError("power window lies outside the run")
    inside = (times > start) & (times < stop)
    grid = np.concatenate(([start], times[inside], [stop]))
    sampled = np.interp(grid, times, currents)
    return vdd * float(np.trapezoid(sampled, grid)) / (stop - start)
