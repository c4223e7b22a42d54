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


# -----------------------------------------------------------------------------
# Edge times and pulse widths
# -----------------------------------------------------------------------------
def trapezoid(time, rises, high, rise, fall, low_level=0.0, high_level=VDD):
    """Pulses whose 50 % crossings rise at rises and fall high later, with linear edges."""
    value = np.full_like(time, low_level)
    swing = high_level - low_level
    for start in rises:
        up = np.clip((time - start + rise / 2) / rise, 0.0, 1.0)
        down = np.clip((time - start - high + fall / 2) / fall, 0.0, 1.0)
        value += swing * (up - down)
    return value


def test_transition_times_of_known_edges():
    time = np.arange(0.0, 40e-9, 1e-12)
    value = trapezoid(time, [5e-9, 25e-9], 3.33e-9, rise=250e-12, fall=125e-12)
    rises = divider.transition_times(time, value, 0.0, VDD, rising=True)
    falls = divider.transition_times(time, value, 0.0, VDD, rising=False)
    assert rises == pytest.approx([200e-12, 200e-12], abs=2e-12)
    assert falls == pytest.approx([100e-12, 100e-12], abs=2e-12)


def test_transition_times_follow_the_levels():
    time = np.arange(0.0, 20e-9, 1e-12)
    value = trapezoid(time, [5e-9], 2e-9, rise=300e-12, fall=300e-12, low_level=0.03, high_level=1.75)
    assert divider.transition_times(time, value, 0.03, 1.75) == pytest.approx([240e-12], abs=2e-12)


def test_a_dip_is_not_an_edge():
    time = np.arange(0.0, 20e-9, 1e-12)
    value = trapezoid(time, [5e-9], 6e-9, rise=200e-12, fall=200e-12)
    dip = (time > 8e-9) & (time < 8.3e-9)
    value[dip] = 1.0
    assert divider.transition_times(time, value, 0.0, VDD, rising=False).size == 1
    assert divider.transition_times(time, value, 0.0, VDD, rising=True).size == 1


def test_transition_levels_out_of_order_fail():
    time = np.arange(0.0, 20e-9, 1e-12)
    value = trapezoid(time, [5e-9], 2e-9, rise=200e-12, fall=200e-12)
    with pytest.raises(divider.MeasureError):
        divider.transition_times(time, value, VDD, 0.0)


def test_high_times_of_known_pulses():
    time = np.arange(0.0, 60e-9, 2e-12)
    value = trapezoid(time, [5e-9, 25e-9, 45e-9], 3.366e-9, rise=285e-12, fall=177e-12)
    assert divider.high_times(time, value, VDD / 2) == pytest.approx([3.366e-9] * 3, abs=4e-12)
    assert divider.high_times(time, VDD - value, VDD / 2) == pytest.approx([20e-9 - 3.366e-9] * 2,
                                                                         abs=4e-12)


@pytest.mark.parametrize("periods", [4, 7])
def test_high_cycles_of_known_pulses(periods):
    period_in = 1 / 1.2e9
    time = np.arange(0.0, 70e-9, 2e-12)
    value = trapezoid(time, [5e-9, 25e-9, 45e-9], periods * period_in + 30e-12, rise=285e-12, fall=177e-12)
    assert divider.high_cycles(time, value, VDD / 2, period_in, 0.0, 70e-9) == periods
    assert divider.high_cycles(time, value, VDD / 2, period_in / 2, 0.0, 70e-9) == 2 * periods


@pytest.mark.parametrize("widths", [(4, 5), (5, 4)])
def test_unequal_pulses_fail_in_either_order(widths):
    period_in = 1 / 1.2e9
    time = np.arange(0.0, 50e-9, 2e-12)
    value = (trapezoid(time, [5e-9], widths[0] * period_in, 200e-12, 200e-12)
             + trapezoid(time, [25e-9], widths[1] * period_in, 200e-12, 200e-12))
    with pytest.raises(divider.MeasureError):
        divider.high_cycles(time, value, VDD / 2, period_in, 0.0, 50e-9)


def test_pulse_between_whole_periods_or_missing_fails():
    period_in = 1 / 1.2e9
    time = np.arange(0.0, 50e-9, 2e-12)
    value = trapezoid(time, [5e-9, 25e-9], 4.5 * period_in, 200e-12, 200e-12)
    with pytest.raises(divider.MeasureError):
        divider.high_cycles(time, value, VDD / 2, period_in, 0.0, 50e-9)
    with pytest.raises(divider.MeasureError):
        divider.high_cycles(time, np.zeros_like(time), VDD / 2, period_in, 0.0, 50e-9)


# -----------------------------------------------------------------------------
# Clock and load
# -----------------------------------------------------------------------------
CELL = """* a cell
xt3p     out    n3     avdd   avdd  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58  $ restores full swing
xt3n     out    n3     avss   avss  sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_out   out    avss   4f   $ wire
"""
NETS = {"out": "clkin", "n3": "tap", "avdd": "avdd_ring", "avss": "0"}


def test_copied_devices_move_onto_bench_nets():
    lines = divider.copied_devices(CELL, ("xt3p", "cw_out"), NETS, "vco_")
    assert lines == ["xvco_t3p clkin tap avdd_ring avdd_ring sky130_fd_pr__pfet_01v8 w=2 l=0.15 "
                     "ad=0.58 as=0.58 pd=4.58 ps=4.58",
                     "cvco_w_out clkin 0 4f"]


def test_copied_devices_refuse_missing_or_unmapped():
    with pytest.raises(divider.MeasureError):
        divider.copied_devices(CELL, ("xt3p", "xt9p"), NETS, "vco_")
    with pytest.raises(divider.MeasureError):
        divider.copied_devices(CELL, ("xt3n",), {"out": "clkin", "n3": "tap", "avdd": "avdd_ring"}, "vco_")
    with pytest.raises(divider.MeasureError):
        divider.copied_devices("rw_out out avss 100\n", ("rw_out",), NETS, "vco_")
    with pytest.raises(divider.MeasureError):
        divider.copied_devices("xt3p out n3 avdd avdd sky130_fd_pr__pfet_01v8\n+ w=2 l=0.15\n", ("xt3p",),
                               NETS, "vco_")


def test_tap_copies_match_the_cells():
    lines = divider.tap_lines()
    names = [line.split()[0] for line in lines]
    assert names == ["xvco_t3p", "xvco_t3n", "cvco_w_out", "xbuffer_p1", "xbuffer_n1", "xbuffer_p2",
                     "xbuffer_n2", "xbuffer_p3", "xbuffer_n3", "cbuffer_w_b1", "cbuffer_w_b2",
                     "cbuffer_w_out", "colomark_w_ring"]
    bench_nets = {"clkin", "tap", "avdd_ring", "0", "buffer_b1", "buffer_b2", "clk_out"}
    for line in lines:
        words = line.split()
        count = 4 if words[0].startswith("x") else 2
        assert set(words[1:count + 1]) <= bench_nets


def test_count_deck_takes_the_tap_and_fast_deck_the_inverters():
    rng = np.random.default_rng(1)
    segments = divider.plan((24, 12), divider.COUNT_MHZ)
    count = divider.deck_text("count", segments, divider.COUNT_MHZ, "h.spice", "n.spice", VDD, rng,
                              divider.tap_clock(divider.COUNT_MHZ))
    assert "xvco_t3p clkin tap" in count and "sky130_fd_sc_hd__inv_2" not in count
    assert "cload fb 0 3.5e-14" in count
    fast = divider.deck_text("fast", divider.plan((15,), divider.FAST_MHZ), divider.FAST_MHZ, "h.spice",
                             "n.spice", VDD, rng, divider.inverter_clock(divider.FAST_MHZ, "cells.spice"))
    assert "xin2  src1 0 0 vdrv vdrv clkin sky130_fd_sc_hd__inv_2" in fast
