# =============================================================================
# test_divider.py    Tests of the divider bench measurements
# =============================================================================

import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))
import divider  # noqa: E402

VDD = 1.8
STEP = 10e-12


# -----------------------------------------------------------------------------
# Known waveforms
# -----------------------------------------------------------------------------
def square(time, period, delay=0.0, high=0.5):
    phase = np.mod(time - delay, period) / period
    return np.where((time >= delay) & (phase < high), VDD, 0.0)


def pulse_train(ratio, periods=6, period_in=1e-9):
    time = np.arange(0.0, ratio * period_in * periods, STEP)
    clock_in = square(time, period_in, delay=0.2e-9)
    clock_out = square(time, ratio * period_in, delay=0.3e-9, high=4 / ratio)
    return time, clock_in, clock_out


def write_waves(path, columns, header=("time", *divider.WAVES)):
    rows = "\n".join(" ".join(f"{x:.6e}" for x in row) for row in np.column_stack(columns))
    path.write_text(" ".join(header) + "\n" + rows + "\n")


# -----------------------------------------------------------------------------
# Edges and counts
# -----------------------------------------------------------------------------
def test_rising_edges_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    voltage = np.array([0.0, 1.8, 0.0, 0.9])
    assert divider.rising_edges(time, voltage, 0.9) == pytest.approx([0.5, 3.0])


def test_falling_edges_are_not_counted():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    voltage = np.array([1.8, 0.0, 0.0, 1.8])
    assert divider.rising_edges(time, voltage, 0.9) == pytest.approx([2.5])


@pytest.mark.parametrize("ratio", [12, 17, 24])
def test_known_ratio(ratio):
    time, clock_in, clock_out = pulse_train(ratio)
    counts = divider.edge_counts(time, clock_in, clock_out, VDD / 2, start_time=0.0)
    assert counts == [ratio] * 5
    assert divider.counts_right(counts, ratio)


def test_factor_of_two_is_caught():
    time, clock_in, _ = pulse_train(12)
    clock_out = square(time, 24e-9, delay=0.3e-9, high=0.25)
    counts = divider.edge_counts(time, clock_in, clock_out, VDD / 2, start_time=0.0)
    assert counts == [24, 24]
    assert not divider.counts_right(counts, 12)


def test_swapped_inputs_are_caught():
    time, clock_in, clock_out = pulse_train(12)
    counts = divider.edge_counts(time, clock_out, clock_in, VDD / 2, start_time=0.0)
    assert not divider.counts_right(counts, 12)


def test_start_up_periods_are_skipped():
    time, clock_in, clock_out = pulse_train(16)
    clock_out[time < 20e-9] = square(time[time < 20e-9], 5e-9)
    everything = divider.edge_counts(time, clock_in, clock_out, VDD / 2, start_time=0.0)
    settled = divider.edge_counts(time, clock_in, clock_out, VDD / 2, start_time=20e-9)
    assert not divider.counts_right(everything, 16)
    assert divider.counts_right(settled, 16)


@pytest.mark.parametrize("bad", [0, -1])
def test_one_wrong_period_fails_in_any_position(bad):
    counts = [15, 15, 15]
    counts[bad] = 16
    assert not divider.counts_right(counts, 15)


def test_too_few_periods_fail():
    assert not divider.counts_right([13, 13], 13)
    assert not divider.counts_right([], 13)


def test_missing_output_gives_no_counts():
    time, clock_in, _ = pulse_train(12)
    counts = divider.edge_counts(time, clock_in, np.zeros_like(time), VDD / 2, 0.0)
    assert counts == []
    assert not divider.counts_right(counts, 12)


# -----------------------------------------------------------------------------
# Power
# -----------------------------------------------------------------------------
def test_power_of_known_current():
    time, _, clock_out = pulse_train(12)
    current = -1e-4 * (1.0 + 0.5 * np.sin(2 * np.pi * time / 12e-9))
    power = divider.supply_power(time, current, VDD, clock_out, VDD / 2, 0.0)
    assert power == pytest.approx(1.8e-4, rel=1e-3)


def test_power_sign_follows_source_current():
    time, _, clock_out = pulse_train(12)
    power = divider.supply_power(time, np.full_like(time, 2e-4), VDD, clock_out, VDD / 2, 0.0)
    assert power == pytest.approx(-3.6e-4, rel=1e-6)


def test_power_without_output_edges_raises():
    time, _, _ = pulse_train(12)
    with pytest.raises(divider.MeasurementError):
        divider.supply_power(time, np.zeros_like(time), VDD, np.zeros_like(time), VDD / 2, 0.0)


# -----------------------------------------------------------------------------
# Waveform files
# -----------------------------------------------------------------------------
def test_read_good_file(tmp_path):
    time, clock_in, clock_out = pulse_train(12, periods=2)
    path = tmp_path / "good.txt"
    write_waves(path, [time, clock_in, clock_out, np.zeros_like(time)])
    data = divider.read_waveforms(path)
    assert data["v(fb)"] == pytest.approx(clock_out, abs=1e-5)


def test_missing_file_raises(tmp_path):
    with pytest.raises(divider.MeasurementError):
        divider.read_waveforms(tmp_path / "absent.txt")


def test_wrong_columns_raise(tmp_path):
    time = np.arange(0.0, 1e-9, STEP)
    path = tmp_path / "columns.txt"
    write_waves(path, [time, time, time, time], header=("time", "v(fb)", "v(clkin)", "i(vdd)"))
    with pytest.raises(divider.MeasurementError):
        divider.read_waveforms(path)


def test_garbled_number_raises(tmp_path):
    time = np.arange(0.0, 1e-9, STEP)
    path = tmp_path / "garbled.txt"
    write_waves(path, [time, time, time, time])
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(divider.MeasurementError):
        divider.read_waveforms(path)


def test_truncated_row_raises(tmp_path):
    time = np.arange(0.0, 1e-9, STEP)
    path = tmp_path / "short.txt"
    write_waves(path, [time, time, time, time])
    path.write_text(path.read_text() + "1e-9 0.0\n")
    with pytest.raises(divider.MeasurementError):
        divider.read_waveforms(path)


def test_time_going_back_raises(tmp_path):
    time = np.arange(0.0, 1e-9, STEP)
    time[10] = time[5]
    path = tmp_path / "back.txt"
    write_waves(path, [time, time, time, time])
    with pytest.raises(divider.MeasurementError):
        divider.read_waveforms(path)
