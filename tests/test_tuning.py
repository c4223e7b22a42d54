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
                            nearest_band, read_operating_point, run_plan,
                            steady_nodes, supply_power, sweep_window)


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
# Whole periods and run planning
# -----------------------------------------------------------------------------

def test_frequency_counts_whole_cycles_of_a_repeating_load():
    spans = [1.02e-9, 0.98e-9, 1.00e-9] * 6
    edges = np.concatenate(([0.3e-9], 0.3e-9 + np.cumsum(spans)))
    time = np.linspace(0, edges[-1] + 0.5e-9, 40001)
    value = np.zeros_like(time)
    for rise in edges:
        value[(time >= rise) & (time < rise + 0.5e-9)] = 1.8
    assert frequency(time, value, 0.9, skip=2, periods=3) == pytest.approx(1e9, rel=2e-4)
    assert frequency(time, value, 0.9, skip=2, periods=6) == pytest.approx(1e9, rel=2e-4)
    assert frequency(time, value, 0.9, skip=2, periods=2) != pytest.approx(1e9, rel=2e-3)


def test_run_plan_known():
    step, stop = run_plan(1e9, 1.2e9, 6, 50)
    assert step == pytest.approx(1 / 60e9)
    assert stop == pytest.approx(6.5e-9)


def test_run_plan_rejects_swapped_window():
    with pytest.raises(MeasureError):
        run_plan(1.2e9, 1e9, 6, 50)
    with pytest.raises(MeasureError):
        run_plan(0.0, 1e9, 6, 50)


def test_sweep_window_follows_the_last_steps():
    low = np.array([400e6, 440e6, np.nan, np.nan])
    high = np.array([560e6, 610e6, np.nan, np.nan])
    window = sweep_window(2, False, low, high, spread=1.04, range_size=16)
    assert window == pytest.approx((484e6 / 1.04, 484e6 * 1.04))
    low[2] = 480e6
    guess = 480e6 * 610 / 440
    assert sweep_window(2, True, low, high, spread=1.04, range_size=16) == pytest.approx((guess / 1.04, guess * 1.04))


def test_sweep_window_at_a_range_step_uses_the_range_below():
    low = np.array([400e6, 440e6, 600e6, 660e6, np.nan, np.nan])
    high = np.array([560e6, 610e6, 800e6, 870e6, np.nan, np.nan])
    guess = 600e6 * 660 / 440
    window = sweep_window(4, False, low, high, boundary_spread=1.1, range_size=2)
    assert window == pytest.approx((guess / 1.1, guess * 1.1))
    low[4] = 900e6
    guess = 900e6 * 800 / 600
    window = sweep_window(4, True, low, high, boundary_spread=1.1, range_size=2)
    assert window == pytest.approx((guess / 1.1, guess * 1.1))
    guess = 900e6 * 660 / 600
    window = sweep_window(5, False, low, high, spread=1.04, range_size=2)
    assert window == pytest.approx((guess / 1.04, guess * 1.04))


def test_sweep_window_spans_the_last_band_at_the_first_range_step():
    low = np.array([400e6, 440e6, np.nan])
    high = np.array([560e6, 610e6, np.nan])
    window = sweep_window(2, False, low, high, boundary_spread=1.1, range_size=2)
    assert window == pytest.approx((0.85 * 440e6, 1.1 * 610e6))


# -----------------------------------------------------------------------------
# Operating point
# -----------------------------------------------------------------------------

def test_operating_point_read(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("avdd = 1.8000000000e+00\nxbias.nup = 6.1200000000e-01\nvring#branch = -1.2e-03\n")
    assert read_operating_point(path) == {"avdd": 1.8, "xbias.nup": 0.612, "vring#branch": -1.2e-3}


def test_operating_point_garbled_or_missing_fails(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("avdd = 1.8\nxbias.nup = 0.6x\n")
    with pytest.raises(MeasureError):
        read_operating_point(path)
    path.write_text("avdd = 1.8\nxbias.nup 0.6\n")
    with pytest.raises(MeasureError):
        read_operating_point(path)
    path.write_text("\n")
    with pytest.raises(MeasureError):
        read_operating_point(path)
    with pytest.raises(MeasureError):
        read_operating_point(tmp_path / "absent.txt")


def test_steady_nodes_both_orders():
    bottom = {"a": 0.60, "b": 0.20, "c": 1.00, "m.x#body": 0.1}
    top = {"a": 0.62, "b": 1.50, "c": 1.00, "m.x#body": 0.1}
    assert steady_nodes(bottom, top, 0.05) == {"a": 0.60, "c": 1.00}
    assert steady_nodes(top, bottom, 0.05) == {"a": 0.62, "c": 1.00}


def test_steady_nodes_need_the_same_nodes():
    with pytest.raises(MeasureError):
        steady_nodes({"a": 0.6}, {"b": 0.6}, 0.05)


# -----------------------------------------------------------------------------
# Plot script
# -----------------------------------------------------------------------------

def test_plot_names_a_missing_matplotlib(monkeypatch, tmp_path):
    import plot_tuning
    monkeypatch.setitem(sys.modules, "matplotlib", None)
    with pytest.raises(SystemExit, match="matplotlib"):
        plot_tuning.main([str(tmp_path / "out.png"), "tt", str(tmp_path)])


def test_plot_rejects_a_missing_run(monkeypatch, tmp_path):
    import plot_tuning
    monkeypatch.setattr(plot_tuning, "pyplot", lambda: None)
    with pytest.raises(SystemExit, match="not found"):
        plot_tuning.main([str(tmp_path / "out.png"), "tt", str(tmp_path)])


# -----------------------------------------------------------------------------
# Loads and reading as in the loop
# -----------------------------------------------------------------------------

def test_sweep_and_detail_read_whole_pairs_of_periods():
    import tuning
    spans = [0.835e-9, 0.829e-9] * 8
    edges = np.concatenate(([0.3e-9], 0.3e-9 + np.cumsum(spans)))
    time = np.linspace(0, edges[-1] + 0.5e-9, 80001)
    value = np.zeros_like(time)
    for rise in edges:
        value[(time >= rise) & (time < rise + 0.4e-9)] = 1.8
    mean = 2 / (0.835e-9 + 0.829e-9)
    for skip, periods in ((tuning.SWEEP_SKIP, tuning.SWEEP_PERIODS),
                          (tuning.DETAIL_SKIP, tuning.DETAIL_PERIODS)):
        assert frequency(time, value, 0.9, skip=skip, periods=periods) == pytest.approx(mean, rel=1e-4)
    assert frequency(time, value, 0.9, skip=0, periods=3) != pytest.approx(mean, rel=1e-3)


def test_deck_loads_the_ring_as_the_loop_does():
    import tuning
    text = tuning.deck(Path("header.spice"), Path("cells.spice"), 1.8)
    lines = [line.split() for line in text.splitlines()]
    divider_cell = next(words for words in lines if words and words[-1] == "div23_tspc")
    assert divider_cell[1:4] == ["osc", "0", "0"]
    assert ["cw_ring", "osc", "0", "8f"] in lines
    assert ["cload", "clk", "0", "250f"] in lines
