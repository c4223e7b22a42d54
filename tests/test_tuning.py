# =============================================================================
# test_tuning.py      Tests of the tuning bench arithmetic
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
from tuning_measure import (MeasureError, band_overlaps, duty_cycle, frequency,
                            kvco_over_f, least_overlap, monotonic_errors,
                            nearest_band, read_columns, supply_power)


def square(freq, duty=0.5, cycles=20, points=400, high=1.8, delay=0.0):
    time = np.linspace(0, cycles / freq, cycles * points + 1)
    phase = ((time - delay) * freq) % 1.0
    return time, np.where(phase < duty, high, 0.0)


# -----------------------------------------------------------------------------
# Frequency and duty cycle
# -----------------------------------------------------------------------------

def test_sine_frequency():
    time = np.linspace(0, 40e-9, 20001)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * 500e6 * time)
    assert frequency(time, value, 0.9) == pytest.approx(500e6, rel=1e-3)


def test_square_frequency_not_doubled():
    time, value = square(1.2e9, delay=0.1e-9)
    assert frequency(time, value, 0.9) == pytest.approx(1.2e9, rel=1e-3)


def test_too_few_edges_fail():
    time, value = square(1e9, cycles=5)
    with pytest.raises(MeasureError):
        frequency(time, value, 0.9)


def test_flat_signal_fails():
    time = np.linspace(0, 10e-9, 1001)
    with pytest.raises(MeasureError):
        frequency(time, np.full_like(time, 0.2), 0.9)


def test_small_swing_fails():
    time = np.linspace(0, 20e-9, 20001)
    value = 0.9 + 0.2 * np.sin(2 * np.pi * 2e9 * time)
    assert frequency(time, value, 0.9) == pytest.approx(2e9, rel=1e-3)
    with pytest.raises(MeasureError):
        frequency(time, value, 0.9, swing=1.44)


def test_drifting_period_fails():
    time = np.linspace(0, 20e-9, 40001)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * (300e6 * time + 3e16 * time ** 2))
    with pytest.raises(MeasureError):
        frequency(time, value, 0.9)


def test_duty_cycle_edges_not_swapped():
    time, value = square(1e9, duty=0.3)
    assert duty_cycle(time, value, 0.9) == pytest.approx(0.3, abs=0.005)
    time, value = square(1e9, duty=0.7)
    assert duty_cycle(time, value, 0.9) == pytest.approx(0.7, abs=0.005)


def test_supply_power():
    time, clock = square(1e9)
    current = np.full_like(time, 1e-3)
    assert supply_power(time, clock, current, 1.8, 0.9) == pytest.approx(1.8e-3, rel=1e-6)
    assert supply_power(time, clock, -current, 1.8, 0.9) < 0


# -----------------------------------------------------------------------------
# Band arithmetic
# -----------------------------------------------------------------------------

def test_overlap_known():
    low = [100.0, 110.0]
    high = [120.0, 135.0]
    assert band_overlaps(low, high) == pytest.approx([50.0])


def test_least_overlap_both_orders():
    low = [100.0, 110.0, 125.0, 140.0]
    high = [120.0, 135.0, 150.0, 170.0]
    value, worst = least_overlap(low, high)
    assert (value, worst) == (pytest.approx(40.0), 1)
    reverse_low = [100.0, 115.0, 125.0, 140.0]
    reverse_high = [120.0, 135.0, 160.0, 170.0]
    value, worst = least_overlap(reverse_low, reverse_high)
    assert (value, worst) == (pytest.approx(25.0), 0)


def test_gap_is_negative():
    assert band_overlaps([100.0, 130.0], [120.0, 150.0]) == pytest.approx([-50.0])


def test_overlap_rejects_bad_input():
    with pytest.raises(MeasureError):
        band_overlaps([100.0], [120.0])
    with pytest.raises(MeasureError):
        band_overlaps([100.0, 110.0], [120.0])
    with pytest.raises(MeasureError):
        band_overlaps([100.0, 110.0], [90.0, 130.0])
    with pytest.raises(MeasureError):
        band_overlaps([100.0, float("nan")], [120.0, 130.0])


def test_monotonic_errors():
    assert monotonic_errors([1.0, 2.0, 3.0]) == 0
    assert monotonic_errors([1.0, 3.0, 2.0, 4.0, 4.0]) == 2


def test_nearest_band_both_orders():
    assert nearest_band([900.0, 1150.0, 1300.0], 1200.0) == 1
    assert nearest_band([1300.0, 1150.0, 900.0], 1200.0) == 1
    assert nearest_band([900.0, 1230.0, 1180.0], 1200.0) == 2


def test_kvco_over_f():
    ratio = kvco_over_f([1000.0, 2000.0], [1180.0, 2400.0], [1090.0, 2200.0], 0.9)
    assert ratio == pytest.approx([180 / 0.9 / 1090, 400 / 0.9 / 2200])


# -----------------------------------------------------------------------------
# ngspice output
# -----------------------------------------------------------------------------

def write_wave(path, rows):
    path.write_text("".join(" ".join(f"{x:.6e}" for x in row) + "\n" for row in rows))


def test_read_columns(tmp_path):
    rows = [(k * 1e-10, 0.1 * k, 1e-3) for k in range(20)]
    write_wave(tmp_path / "ok.txt", rows)
    data = read_columns(tmp_path / "ok.txt", 2, 1.9e-9)
    assert data.shape == (20, 3)


def test_missing_output_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "absent.txt", 1, 1e-9)


def test_garbled_output_fails(tmp_path):
    rows = [(k * 1e-10, 0.1 * k) for k in range(20)]
    write_wave(tmp_path / "bad.txt", rows)
    text = (tmp_path / "bad.txt").read_text().replace("5.000000e-01", "5.0e-01x", 1)
    (tmp_path / "bad.txt").write_text(text)
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "bad.txt", 1, 1.9e-9)
    lines = (tmp_path / "bad.txt").read_text().splitlines()
    lines[3] = lines[3].split()[0]
    (tmp_path / "cut.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "cut.txt", 1, 1.9e-9)


def test_wrong_columns_fail(tmp_path):
    write_wave(tmp_path / "wide.txt", [(k * 1e-10, 0.1, 0.2) for k in range(20)])
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "wide.txt", 1, 1.9e-9)


def test_short_run_fails(tmp_path):
    write_wave(tmp_path / "short.txt", [(k * 1e-10, 0.1) for k in range(20)])
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "short.txt", 1, 5e-9)


def test_time_must_increase(tmp_path):
    rows = [(k * 1e-10, 0.1) for k in range(20)]
    rows[5] = (rows[4][0], 0.1)
    write_wave(tmp_path / "repeat.txt", rows)
    with pytest.raises(MeasureError):
        read_columns(tmp_path / "repeat.txt", 1, 1.9e-9)
