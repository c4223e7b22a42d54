# =============================================================================
# loopmeasure.py      Edge, phase-error and power arithmetic for loop runs
# =============================================================================


class MeasureError(Exception):
    pass


def read_table(path, names):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"no waveform file {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no samples")
    header = lines[0]
    columns = {}
    for name in names:
        matches = [i for i, title in enumerate(header) if title.lower() == name.lower()]
        if not matches:
            raise MeasureError(f"{path} has no column {name} (has {' '.join(header)})")
        columns[name] = matches[0]
    table = {name: [] for name in names}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise MeasureError(f"{path} line {number} has {len(row)} fields, not {len(header)}")
        try:
            values = [float(field) for field in row]
        except ValueError as error:
            raise MeasureError(f"{path} line {number} is not numeric") from error
        for name in names:
            table[name].append(values[columns[name]])
    return table


def rising_edges(times, values, level):
    """Times at which values cross level upwards, linearly interpolated."""
    if len(times) != len(values) or len(times) < 2:
        raise MeasureError("edge search needs two equal columns of two samples or more")
    edges = []
    for k in range(1, len(times)):
        before, after = values[k - 1], values[k]
        if before < level <= after:
            share = (level - before) / (after - before)
            edges.append(times[k - 1] + share * (times[k] - times[k - 1]))
    return edges


def phase_errors(ref_edges, fb_edges, period):
    """t_fb - t_ref for each reference edge, against the nearest feedback edge.

    A reference edge with no feedback edge within half a period is an error of
    its own: the loop is then not locked and the figure must not look small.
    """
    if not ref_edges:
        raise MeasureError("no reference edge")
    errors = []
    for ref in ref_edges:
        nearest = min(fb_edges, key=lambda fb: abs(fb - ref)) if fb_edges else None
        if nearest is None or abs(nearest - ref) > period / 2:
            errors.append(period / 2)
        else:
            errors.append(nearest - ref)
    return errors


def lock_error(ref_edges, fb_edges, period, cycles):
    """Largest |t_fb - t_ref| over the last cycles reference edges."""
    if len(ref_edges) < cycles:
        raise MeasureError(f"only {len(ref_edges)} reference edges, {cycles} needed")
    tail = ref_edges[-cycles:]
    first, last = tail[0] - period / 2, tail[-1] + period / 2
    nearby = [fb for fb in fb_edges if first <= fb <= last]
    return max(abs(error) for error in phase_errors(tail, nearby, period))


def mean_power(times, currents, vdd, start, stop):
    """Mean of vdd times the summed supply currents between start and stop (trapezoid)."""
    if stop <= start:
        raise MeasureError("power window is empty")
    if times[0] > start or times[-1] < stop:
        raise MeasureError("power window lies outside the run")
    energy = 0.0
    for k in range(1, len(times)):
        low, high = max(times[k - 1], start), min(times[k], stop)
        if high <= low:
            continue
        span = times[k] - times[k - 1]
        def at(t):
            share = (t - times[k - 1]) / span
            return currents[k - 1] + share * (currents[k] - currents[k - 1])
        energy += 0.5 * (at(low) + at(high)) * (high - low)
    return vdd * energy / (stop - start)
