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


# -----------------------------------------------------------------------------
# Edges and counts
# -----------------------------------------------------------------------------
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


def test_stop_time_leaves_out_later_periods():
    time, clock_in, clock_out = pulse_train(12, periods=8)
    clock_out[time > 50e-9] = square(time[time > 50e-9], 13e-9, delay=0.3e-9, high=4 / 13)
    counts = divider.edge_counts(time, clock_in, clock_out, VDD / 2, 0.0, stop_time=48.5e-9)
    assert counts == [12] * 4
    assert divider.counts_right(counts, 12)
    later = divider.edge_counts(time, clock_in, clock_out, VDD / 2, 0.0)
    assert not divider.counts_right(later, 12)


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
    with pytest.raises(divider.MeasureError):
        divider.supply_power(time, np.zeros_like(time), VDD, np.zeros_like(time), VDD / 2, 0.0)


def test_power_window_ends_at_stop_time():
    time, _, clock_out = pulse_train(12, periods=8)
    current = np.where(time < 48.5e-9, -1e-4, -3e-4)
    power = divider.supply_power(time, current, VDD, clock_out, VDD / 2, 0.0, stop_time=48.5e-9)
    assert power == pytest.approx(1.8e-4, rel=1e-3)


# -----------------------------------------------------------------------------
# Run plan
# -----------------------------------------------------------------------------
def test_plan_segments_hold_whole_input_periods():
    period_in = 1e-6 / divider.COUNT_MHZ
    segments = divider.plan(divider.RATIOS, divider.COUNT_MHZ)
    assert [segment[0] for segment in segments] == list(divider.RATIOS)
    assert segments[0][1] == 0.0
    for before, after in zip(segments[:-1], segments[1:]):
        assert after[1] == before[2]
    for ratio, start, stop, counted, _ in segments:
        cycles = (stop - start) / period_in
        assert cycles == pytest.approx(round(cycles), abs=1e-6)
        assert start < counted < stop


def test_plan_leaves_room_for_the_measured_periods():
    period_in = 1e-6 / divider.FAST_MHZ
    first, later = divider.plan((23, 15), divider.FAST_MHZ)
    assert first[3] == pytest.approx(divider.START_UP * 23 * period_in)
    assert first[4] == divider.MEASURED
    assert later[4] == divider.LATER_MEASURED
    assert (first[2] - first[3]) / (23 * period_in) >= first[4] + 1
    assert (later[2] - later[3]) / (15 * period_in) >= later[4] + 1


def test_plan_refuses_bad_runs():
    with pytest.raises(divider.MeasureError):
        divider.plan((), 1200.0)
    with pytest.raises(divider.MeasureError):
        divider.plan((12,), 0.0)
    with pytest.raises(divider.MeasureError):
        divider.plan((1,), 1200.0)


def test_ratio_bits_step_at_each_segment():
    segments = divider.plan((24, 13), divider.COUNT_MHZ)
    lines = divider.bit_sources(segments, VDD)
    start = f"{segments[1][1]:.6e}"
    assert lines[0] == f"vn0   n0src 0 pwl(0 0 {start} 0 {segments[1][1] + divider.BIT_EDGE:.6e} 1.8)"
    assert lines[3].startswith("vn3   n3src 0 pwl(0 1.8 ")
    assert lines[4].endswith(" 1.8 " + f"{segments[1][1] + divider.BIT_EDGE:.6e} 0)")


# -----------------------------------------------------------------------------
# Time step
# -----------------------------------------------------------------------------
def test_fast_cases_get_the_fine_step():
    assert divider.steps_per_cycle(24 * divider.REFERENCE_MHZ) == divider.STEPS_PER_CYCLE
    assert divider.steps_per_cycle(2400.0) == divider.FAST_STEPS_PER_CYCLE
    assert divider.FAST_STEPS_PER_CYCLE > divider.STEPS_PER_CYCLE
