# =============================================================================
# test_measure.py      Tests of the shared waveform measurements
# =============================================================================
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "benches"))
from measure import (MeasureError, falling_edges, lock_error, mean_power,  # noqa: E402
                     phase_errors, read_table, rising_edges, value_at)

PERIOD = 20e-9


def square(period, delay, stop, step=10e-12, high=1.8):
    times, values = [], []
    for k in range(int(round(stop / step)) + 1):
        t = k * step
        phase = ((t - delay) % period) / period
        values.append(high if t >= delay and phase < 0.5 else 0.0)
        times.append(t)
    return times, values


# edges
def test_edges_of_known_square():
    times, values = square(1e-9, 0.25e-9, 10e-9)
    edges = rising_edges(times, values, 0.9)
    assert len(edges) == 10
    spacing = [b - a for a, b in zip(edges, edges[1:])]
    assert all(abs(s - 1e-9) < 15e-12 for s in spacing)
    assert abs(edges[0] - 0.25e-9) < 15e-12


def test_edges_interpolate_a_ramp():
    edges = rising_edges([0.0, 1e-9], [0.0, 1.8], 0.45)
    assert list(edges) == [pytest.approx(0.25e-9)]


def test_falling_edges_are_not_rising_edges():
    times, values = square(1e-9, 0.25e-9, 10e-9)
    falls = falling_edges(times, values, 0.9)
    assert len(falls) == 10
    assert abs(falls[0] - 0.75e-9) < 15e-12


def test_edges_need_equal_columns():
    with pytest.raises(MeasureError):
        rising_edges([0.0, 1.0, 2.0], [0.0, 1.0], 0.5)


# phase error sign and worst case
def test_late_feedback_is_positive():
    assert list(phase_errors([100e-9], [100.3e-9], PERIOD)) == [pytest.approx(0.3e-9)]


def test_early_feedback_is_negative():
    assert list(phase_errors([100e-9], [99.7e-9], PERIOD)) == [pytest.approx(-0.3e-9)]


def test_missing_feedback_edge_reads_large():
    assert list(phase_errors([100e-9], [150e-9], PERIOD)) == [pytest.approx(PERIOD / 2)]


@pytest.mark.parametrize("errors", [[5e-12, -40e-12, 12e-12], [12e-12, 40e-12, -5e-12]])
def test_lock_error_takes_largest_magnitude(errors):
    refs = [k * PERIOD for k in range(1, 4)]
    fbs = [r + e for r, e in zip(refs, errors)]
    assert lock_error(refs, fbs, PERIOD, 3) == pytest.approx(40e-12)


def test_lock_error_reads_only_the_tail():
    refs = [k * PERIOD for k in range(1, 6)]
    fbs = [refs[0] + 2e-9] + [r + 10e-12 for r in refs[1:]]
    assert lock_error(refs, fbs, PERIOD, 4) == pytest.approx(10e-12)
    assert lock_error(refs, fbs, PERIOD, 5) == pytest.approx(2e-9)


def test_lock_error_needs_enough_cycles():
    with pytest.raises(MeasureError):
        lock_error([PERIOD], [PERIOD], PERIOD, 20)


# power
def test_power_of_constant_current():
    times = [k * 1e-9 for k in range(11)]
    assert mean_power(times, [2e-3] * 11, 1.8, 2e-9, 8e-9) == pytest.approx(3.6e-3)


def test_power_of_ramp_is_its_mean():
    times = [0.0, 10e-9]
    assert mean_power(times, [0.0, 4e-3], 1.8, 0.0, 10e-9) == pytest.approx(3.6e-3)
    assert mean_power(times, [0.0, 4e-3], 1.8, 5e-9, 10e-9) == pytest.approx(1.8 * 3e-3)


def test_power_window_outside_run_fails():
    with pytest.raises(MeasureError):
        mean_power([0.0, 1e-9], [1e-3, 1e-3], 1.8, 0.0, 2e-9)


# waveform files
def test_table_reads_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n 2e-9 5 6\n")
    table = read_table(path, ["time", "v(b)"])
    assert list(table["v(b)"]) == [2.0, 4.0, 6.0]
    assert list(table["time"]) == [0.0, 1e-9, 2e-9]


def test_table_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_table(tmp_path / "none.txt", ["time"])


def test_table_garbled_line_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-9 x\n 2e-9 5\n")
    with pytest.raises(MeasureError):
        read_table(path, ["time", "v(a)"])


def test_table_short_line_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-9\n 2e-9 5\n")
    with pytest.raises(MeasureError):
        read_table(path, ["time", "v(a)"])


def test_table_missing_column_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-9 2\n 2e-9 5\n")
    with pytest.raises(MeasureError):
        read_table(path, ["time", "v(b)"])


def test_table_run_cut_short_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-9 2\n 2e-9 5\n")
    assert read_table(path, ["v(a)"], stop=2e-9)["v(a)"][-1] == 5.0
    with pytest.raises(MeasureError):
        read_table(path, ["v(a)"], stop=4e-9)


def test_table_without_single_scale_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a) time v(b)\n 0 1 0 2\n 1e-9 2 1e-9 3\n 2e-9 5 2e-9 6\n")
    with pytest.raises(MeasureError):
        read_table(path, ["v(a)"])


def test_table_time_going_back_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0 1\n 2e-9 2\n 1e-9 5\n")
    with pytest.raises(MeasureError):
        read_table(path, ["v(a)"])


def test_value_at_interpolates_and_rejects_outside():
    assert value_at([0.0, 2.0], [0.0, 4.0], [0.5])[0] == pytest.approx(1.0)
    with pytest.raises(MeasureError):
        value_at([0.0, 2.0], [0.0, 4.0], [3.0])
