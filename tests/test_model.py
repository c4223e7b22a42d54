# =============================================================================
# test_model.py      Tests of the loop model's fit and loop-gain arithmetic
# =============================================================================
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import loopmodel  # noqa: E402
import monitor  # noqa: E402
import timemon  # noqa: E402

FREF = 50e6


def second_order(icp=50e-6, kvco=400e6, ratio=24, r=14e3, c1=24e-12):
    """Loop with C2 = 0, whose readings have a closed form."""
    return {"icp_a": icp, "kvco_hz_per_v": kvco, "ratio": ratio, "r_ohm": r, "c1_f": c1,
            "c2_f": 0.0, "fref_hz": FREF}


def closed_form(loop):
    gain = loop["icp_a"] * loop["kvco_hz_per_v"] / (loop["ratio"] * loop["c1_f"])
    tau = loop["r_ohm"] * loop["c1_f"]
    w_c = math.sqrt((gain ** 2 * tau ** 2 + math.sqrt(gain ** 4 * tau ** 4 + 4 * gain ** 2)) / 2)
    w_n = math.sqrt(gain)
    zeta = tau * w_n / 2
    a = 1 + 2 * zeta ** 2
    w_3db = w_n * math.sqrt(a + math.sqrt(a * a + 1))
    return w_c / (2 * math.pi), math.degrees(math.atan(w_c * tau)), w_3db / (2 * math.pi)


# -----------------------------------------------------------------------------
# Loop gain
# -----------------------------------------------------------------------------
def test_crossover_matches_closed_form():
    loop = second_order()
    f_c, _, _ = closed_form(loop)
    assert loopmodel.crossover(loop) == pytest.approx(f_c, rel=1e-6)


def test_crossover_moves_with_the_current():
    low = loopmodel.crossover(second_order(icp=25e-6))
    high = loopmodel.crossover(second_order(icp=100e-6))
    f_low, _, _ = closed_form(second_order(icp=25e-6))
    f_high, _, _ = closed_form(second_order(icp=100e-6))
    assert low == pytest.approx(f_low, rel=1e-6)
    assert high == pytest.approx(f_high, rel=1e-6)


def test_phase_margin_subtracts_the_sampling_lag():
    loop = second_order()
    f_c, margin, _ = closed_form(loop)
    expected = margin - 360 * f_c / (2 * FREF)
    assert loopmodel.phase_margin(loop) == pytest.approx(expected, abs=1e-6)
    assert loopmodel.phase_margin(loop) < margin - 5


def test_closed_loop_bandwidth_matches_closed_form():
    loop = second_order()
    _, _, f_3db = closed_form(loop)
    assert loopmodel.closed_loop_bandwidth(loop, lag=False) == pytest.approx(f_3db, rel=1e-4)


def test_sampling_lag_widens_the_peaked_closed_loop():
    loop = second_order()
    assert loopmodel.closed_loop_bandwidth(loop) > loopmodel.closed_loop_bandwidth(loop, lag=False)


def test_shunt_capacitor_costs_margin():
    loop = second_order()
    shunt = dict(loop, c2_f=loop["c1_f"] / 10)
    assert loopmodel.phase_margin(shunt) < loopmodel.phase_margin(loop) - 5
    gain = loopmodel.open_loop_gain(loopmodel.crossover(shunt), shunt)
    assert abs(gain) == pytest.approx(1.0, rel=1e-6)


def test_loop_without_crossover_fails():
    with pytest.raises(loopmodel.ModelError):
        loopmodel.crossover(second_order(icp=1e-15))


@pytest.mark.parametrize("order", [1, -1])
def test_binding_rows_in_both_orders(order):
    rows = [
        {"ratio": 12, "crossover_hz": 1.9e6, "closed_loop_hz": 3.1e6, "phase_margin_deg": 58.0},
        {"ratio": 18, "crossover_hz": 1.5e6, "closed_loop_hz": 3.9e6, "phase_margin_deg": 61.0},
        {"ratio": 24, "crossover_hz": 2.1e6, "closed_loop_hz": 3.5e6, "phase_margin_deg": 55.0},
    ][::order]
    narrow, wide, margin = loopmodel.binding_rows(rows)
    assert (narrow["ratio"], wide["ratio"], margin["ratio"]) == (18, 18, 24)


# -----------------------------------------------------------------------------
# Band search
# -----------------------------------------------------------------------------
def plan(steps):
    """Band frequencies at vmid from a list of ratios between neighbours."""
    frequencies = [400e6]
    for step in steps:
        frequencies.append(frequencies[-1] * step)
    return frequencies


def steps_with_gaps():
    steps = [1.028] * 63
    steps[15], steps[31], steps[47] = 1.09, 1.15, 1.12
    return steps


def expected_band(frequencies, ratio):
    counts = [fit.search_count(f, ratio) for f in frequencies]
    low = max((band for band, count in enumerate(counts) if count <= 32), default=0)
    if low == len(frequencies) - 1:
        return low
    return low if abs(counts[low] - 32) <= abs(counts[low + 1] - 32) else low + 1


@pytest.mark.parametrize("steps", [steps_with_gaps(), steps_with_gaps()[::-1]])
def test_search_picks_the_band_nearest_the_target(steps):
    frequencies = plan(steps)
    searches = fit.pick_bands(lambda band: frequencies[band])
    for search in searches:
        assert search.band == expected_band(frequencies, search.ratio)
        assert not search.out_of_range


def around(band, low_count, high_count, ratio=24):
    """Monotonic bands whose counts at band and band + 1 are the ones given."""
    below = ratio * FREF * low_count / 32
    above = ratio * FREF * high_count / 32
    return [below * 0.97 ** (band - k) if k <= band else above * 1.03 ** (k - band - 1)
            for k in range(64)]


def test_search_keeps_the_lower_band_on_a_tie():
    frequencies = around(30, 31, 33)
    search = fit.pick_bands(lambda band: frequencies[band], ratios=(24,))[0]
    assert search.band == 30


@pytest.mark.parametrize("counts, band", [((31.2, 34.6), 20), ((29.6, 32.8), 21)])
def test_search_takes_the_closer_of_two_neighbours(counts, band):
    frequencies = around(20, *counts)
    search = fit.pick_bands(lambda band: frequencies[band], ratios=(24,))[0]
    assert search.band == band


def test_search_flags_a_target_above_the_top_band():
    frequencies = plan([1.01] * 63)
    search = fit.pick_bands(lambda band: frequencies[band], ratios=(24,))[0]
    assert search.band == 63
    assert search.out_of_range


def test_search_visits_six_trials_and_two_counts():
    frequencies = plan(steps_with_gaps())
    search = fit.pick_bands(lambda band: frequencies[band], ratios=(20,))[0]
    assert [band for band, _ in search.path[:2]] == [32, search.path[1][0]]
    assert len(search.path) == 8


def test_finished_search_refuses_more():
    search = fit.pick_bands(lambda band: 1e9, ratios=(20,))[0]
    with pytest.raises(fit.FitError):
        search.advance(1e9)


# -----------------------------------------------------------------------------
# Gain count and current code
# -----------------------------------------------------------------------------
def test_gain_count_counts_both_edges():
    assert fit.gain_count(1230e6, 1170e6, 24) == round(384 * 60e6 / 1200e6)


@pytest.mark.parametrize("count, reference, code", [(22, 22, 7), (44, 22, 4), (11, 22, 14), (6, 22, 15),
                                                     (4, 22, 7), (15, 15, 7), (30, 15, 4), (3, 15, 15),
                                                     (2, 15, 7)])
def test_icp_code(count, reference, code):
    assert fit.icp_code(count, nominal=7, reference=reference) == code


@pytest.mark.parametrize("count, code", [(15, 9), (29, 5), (31, 4), (30, 5), (8, 15), (2, 9)])
def test_icp_code_at_nine(count, code):
    assert fit.icp_code(count, nominal=9, reference=15) == code


def test_icp_code_takes_the_reset_reference():
    assert fit.icp_code(fit.GAIN_REFERENCE) == fit.ICP_NOMINAL


def held_reference(frequency, taps, ratio, r, c1, c2, r_tap, steps=40000):
    """The same count by a plain step-by-step integration of the held filter."""
    period = 1 / FREF
    state = np.array([taps["mid"], taps["mid"]])
    means = []
    for target in (taps["low"], taps["high"]):
        total = 0.0
        span = (fit.GAIN_SETTLE + fit.GAIN_WINDOW) * period
        dt = span / steps
        for step in range(steps):
            vctrl, zero = state
            through = (vctrl - zero) / r
            state = state + dt * np.array([(-through - (vctrl - target) / r_tap) / c2,
                                           (through - (zero - target) / r_tap) / c1])
            if step * dt >= fit.GAIN_SETTLE * period:
                total += frequency(state[0]) * dt
        means.append(total / (fit.GAIN_WINDOW * period))
    return 2 * fit.GAIN_WINDOW * (means[1] - means[0]) / (ratio * FREF)


def test_held_gain_count_settled_is_the_plain_count():
    taps = {"low": 0.77, "mid": 0.87, "high": 0.97}
    line = lambda v: 1.2e9 * (1 + 0.3 * (v - 0.87))
    count = fit.held_gain_count(line, taps, 24, 14e3, 24e-12, 1e-12, 100.0)
    assert count == fit.gain_count(line(0.97), line(0.77), 24)


def test_held_gain_count_follows_a_slow_hold():
    taps = {"low": 0.77, "mid": 0.87, "high": 0.97}
    line = lambda v: 1.2e9 * (1 + 0.3 * (v - 0.87))
    settled = fit.gain_count(line(0.97), line(0.77), 24)
    count = fit.held_gain_count(line, taps, 24, 14e3, 24e-12, 1e-12, 80e3)
    reference = held_reference(line, taps, 24, 14e3, 24e-12, 1e-12, 80e3)
    assert count <= settled - 3
    assert count == round(reference)


# -----------------------------------------------------------------------------
# Tuning curve, pump and detector parameters
# -----------------------------------------------------------------------------
TAPS = {"low": 0.78, "mid": 0.87, "high": 0.97}
KNOTS = (1100e6, 1200e6, 1290e6)


def test_tuning_passes_through_the_knots():
    for key, value in zip(("low", "mid", "high"), KNOTS):
        assert loopmodel.tuning(KNOTS, TAPS, TAPS[key]) == pytest.approx(value, rel=1e-12)


def test_tuning_continues_straight_and_smooth():
    for edge in (TAPS["low"], TAPS["high"]):
        inside = loopmodel.tuning_gain(KNOTS, TAPS, edge - 1e-3 if edge == TAPS["high"] else edge + 1e-3)
        outside = loopmodel.tuning_gain(KNOTS, TAPS, edge + 1e-3 if edge == TAPS["high"] else edge - 1e-3)
        assert outside == pytest.approx(inside, rel=2e-2)
    far = [loopmodel.tuning_gain(KNOTS, TAPS, v) for v in (0.2, 0.4)]
    assert far[0] == pytest.approx(far[1], rel=1e-6)


def test_lock_voltage_inverts_the_tuning():
    vctrl = loopmodel.lock_voltage(KNOTS, TAPS, 1250e6)
    assert loopmodel.tuning(KNOTS, TAPS, vctrl) == pytest.approx(1250e6, rel=1e-9)
    with pytest.raises(loopmodel.ModelError):
        loopmodel.lock_voltage(KNOTS, TAPS, 50e9)


def test_pump_current_follows_the_code_bits():
    window = np.linspace(0.45, 1.35, 9)
    currents = {}
    for side, scale in (("up", 1.0), ("dn", 0.96)):
        for code in (1, 2, 4, 8, fit.ICP_NOMINAL):
            currents[(side, code)] = scale * 10e-6 * code * (1 + 0.02 * (window - 0.9))
    parameters = loopmodel.pump_parameters({"pump": {"window": window, "currents": currents,
                                                     "centre": 0.9, "trim_unit": 1e-9}})
    assert loopmodel.pump_current(parameters, 7, 0.9) == pytest.approx(0.98 * 70e-6, rel=1e-9)
    assert loopmodel.pump_current(parameters, 5, 1.0) == pytest.approx(0.98 * 50e-6 * 1.002, rel=1e-6)


def test_detector_delays_rebuild_the_fitted_timing():
    pfd = {"ref_to_up": 214e-12, "fb_to_dn": 252e-12, "up_width": 468e-12, "dn_width": 457e-12,
           "fine_late": 84e-12, "fine_early": 85e-12, "coarse_late": 448e-12, "coarse_early": 450e-12}
    edge = 30e-12
    result = loopmodel.pfd_parameters({"pfd": pfd}, edge=edge)
    up_on = 2e-12 + result["up_rise"] + edge / 2
    up_off = 2e-12 + result["reset"] + 2e-12 + result["up_fall"] + edge / 2
    dn_on = 2e-12 + result["dn_rise"] + edge / 2
    dn_off = 2e-12 + result["reset"] + 2e-12 + result["dn_fall"] + edge / 2
    assert up_on == pytest.approx(pfd["ref_to_up"], abs=1e-15)
    assert up_off - up_on == pytest.approx(pfd["up_width"], abs=1e-15)
    assert dn_on == pytest.approx(pfd["fb_to_dn"], abs=1e-15)
    assert dn_off - dn_on == pytest.approx(pfd["dn_width"], abs=1e-15)


def test_detector_timing_that_cannot_be_met_fails():
    pfd = {"ref_to_up": 5e-12, "fb_to_dn": 250e-12, "up_width": 460e-12, "dn_width": 460e-12,
           "fine_late": 84e-12, "fine_early": 84e-12, "coarse_late": 448e-12, "coarse_early": 448e-12}
    with pytest.raises(loopmodel.ModelError):
        loopmodel.pfd_parameters({"pfd": pfd})


def test_hold_resistance_gives_the_measured_one():
    r, thevenin = 14e3, 7e3
    held = loopmodel.hold_resistance(thevenin, r)
    assert held * (r + held) / (r + 2 * held) == pytest.approx(thevenin, rel=1e-9)


# -----------------------------------------------------------------------------
# Detector start state
# -----------------------------------------------------------------------------
VDD = 1.8


def flop_table(rises, stop=10e-9, points=1001):
    """Every detector flop output low, and each one in rises set from its time on."""
    time = np.linspace(0.0, stop, points)
    table = {"time": time}
    for name in fit.detector_vectors():
        table[name] = np.where(time >= rises.get(name, np.inf), VDD, 0.0)
    return table


def test_detector_vectors_name_every_flop():
    assert fit.detector_vectors() == ["v(xpfd.upq)", "v(xpfd.dnq)", "v(xpfd.refq)", "v(xpfd.fbq)",
                                      "v(xpfd.tq)", "v(xpfd.hq)", "v(fine_ok)", "v(coarse_ok)"]
    assert fit.detector_vectors("xchip.xpfd")[2] == "v(xchip.xpfd.refq)"


def test_clear_detector_passes():
    table = flop_table({})
    assert fit.flops_not_clear(table, fit.detector_vectors(), 2e-9, VDD) == []
    fit.check_detector_start(table, fit.detector_vectors(), [2e-9, 2e-9], VDD, "fixture")


def test_set_edge_flop_is_found():
    table = flop_table({"v(xpfd.refq)": 0.0, "v(xpfd.fbq)": 0.0})
    assert fit.flops_not_clear(table, fit.detector_vectors(), 2e-9, VDD) == ["v(xpfd.refq)",
                                                                              "v(xpfd.fbq)"]
    with pytest.raises(fit.FitError, match="refq"):
        fit.check_detector_start(table, fit.detector_vectors(), [2e-9, 2e-9], VDD, "fixture")


@pytest.mark.parametrize("level, stuck", [(0.1 * VDD, False), (0.3 * VDD, True), (0.5 * VDD, True)])
def test_half_way_flop_is_not_clear(level, stuck):
    table = flop_table({})
    table["v(xpfd.hq)"] = np.full_like(table["time"], level)
    assert (fit.flops_not_clear(table, fit.detector_vectors(), 2e-9, VDD) == ["v(xpfd.hq)"]) == stuck


def test_flop_set_by_the_first_edge_is_a_clear_start():
    # the flop rises 10 ps after the edge, so it is read before the edge
    table = flop_table({"v(xpfd.upq)": 2.01e-9})
    fit.check_detector_start(table, fit.detector_vectors(), [2e-9], VDD, "fixture")


def test_flop_set_before_the_first_edge_fails():
    table = flop_table({"v(xpfd.upq)": 1.9e-9})
    with pytest.raises(fit.FitError, match="upq"):
        fit.check_detector_start(table, fit.detector_vectors(), [2e-9], VDD, "fixture")


@pytest.mark.parametrize("edges", [(2e-9, 4e-9), (4e-9, 2e-9)])
def test_start_is_read_ahead_of_the_earlier_edge(edges):
    # fb leads and sets its flops at 2.1 ns, before the reference edge at 4 ns
    table = flop_table({"v(xpfd.dnq)": 2.1e-9, "v(xpfd.fbq)": 2.1e-9})
    fit.check_detector_start(table, fit.detector_vectors(), list(edges), VDD, "fixture")
    late = flop_table({"v(xpfd.dnq)": 1.5e-9})
    with pytest.raises(fit.FitError):
        fit.check_detector_start(late, fit.detector_vectors(), list(edges), VDD, "fixture")


def test_detector_start_without_a_flop_vector_fails():
    table = flop_table({})
    del table["v(xpfd.tq)"]
    with pytest.raises(fit.FitError, match="tq"):
        fit.check_detector_start(table, fit.detector_vectors(), [2e-9], VDD, "fixture")
    with pytest.raises(fit.FitError):
        fit.flops_not_clear(table, [], 2e-9, VDD)


def test_detector_start_without_time_or_edge_fails():
    table = flop_table({})
    with pytest.raises(fit.FitError, match="no input edge"):
        fit.check_detector_start(table, fit.detector_vectors(), [], VDD, "fixture")
    with pytest.raises(fit.FitError):
        fit.check_detector_start(table, fit.detector_vectors(), [20e-12], VDD, "fixture")
    del table["time"]
    with pytest.raises(fit.FitError, match="time"):
        fit.check_detector_start(table, fit.detector_vectors(), [2e-9], VDD, "fixture")


# -----------------------------------------------------------------------------
# Fixture inputs as the loop drives them
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("ratio, periods, high", [(24, 4, 3.333e-9), (15, 7, 9.333e-9), (21, 5, 4.762e-9),
                                                  (12, 4, 6.667e-9)])
def test_feedback_pulse_is_one_clk2_period(ratio, periods, high):
    assert fit.divider_high_periods(ratio) == periods
    assert fit.feedback_high(ratio) == pytest.approx(high, abs=1e-12)


def divider_waves(ratio=24, period=1 / 1.2e9, delay=600e-12, high=4, cycles=2.2, step=5e-12):
    """Square ring clock and a feedback pulse that rises delay after every ratio-th rising edge."""
    time = np.arange(0.0, cycles * ratio * period, step)
    clock = np.where((time % period) < period / 2, VDD, 0.0)
    since = (time - delay) % (ratio * period)
    feedback = np.where((time >= delay) & (since < high * period), VDD, 0.0)
    return time, clock, feedback


def test_divider_timing_of_a_known_pulse():
    period = 1 / 1.2e9
    result = fit.divider_timing(*divider_waves(delay=600e-12), VDD / 2, 24, period)
    assert result["delay"] == pytest.approx(600e-12, abs=10e-12)
    assert result["high_cycles"] == 4
    assert result["high_s"] == pytest.approx(4 * period, abs=10e-12)
    at_15 = fit.divider_timing(*divider_waves(ratio=15, high=7, delay=300e-12), VDD / 2, 15, period)
    assert at_15["delay"] == pytest.approx(300e-12, abs=10e-12)
    assert at_15["high_cycles"] == 7


def test_divider_timing_takes_the_rising_edges():
    period = 1 / 1.2e9
    time, clock, feedback = divider_waves(delay=600e-12)
    # An inverted feedback pulse is high for all but four periods, and the
    # inverted clock rises half a period after the clock.
    with pytest.raises(fit.FitError):
        fit.divider_timing(time, clock, VDD - feedback, VDD / 2, 24, period)
    shifted = fit.divider_timing(time, VDD - clock, feedback, VDD / 2, 24, period)
    assert shifted["delay"] == pytest.approx(600e-12 - period / 2, abs=10e-12)


@pytest.mark.parametrize("ratio, high", [(24, 5), (24, 8), (15, 4)])
def test_divider_pulse_off_the_rule_fails(ratio, high):
    period = 1 / 1.2e9
    with pytest.raises(fit.FitError, match="high for"):
        fit.divider_timing(*divider_waves(ratio=ratio, high=high), VDD / 2, ratio, period)


def test_divider_timing_with_a_missing_or_wrong_count_fails():
    period = 1 / 1.2e9
    time, clock, feedback = divider_waves()
    with pytest.raises(fit.FitError, match="feedback edges"):
        fit.divider_timing(time, clock, np.zeros_like(time), VDD / 2, 24, period)
    with pytest.raises(fit.FitError, match="counts 24"):
        fit.divider_timing(time, clock, feedback, VDD / 2, 23, period)


def test_ring_pair_of_unequal_periods_gives_the_mean():
    # The first divider cell at even N loads alternate periods differently.
    short, long = 820e-12, 846e-12
    edges = np.cumsum([0.2e-9] + [short, long] * 6)
    frequency = fit.segment_frequency(edges, 0.0, edges[-1])
    assert frequency == pytest.approx(2 / (short + long), rel=1e-12)
    swapped = fit.segment_frequency(np.cumsum([0.2e-9] + [long, short] * 6), 0.0, edges[-1] + 1e-9)
    assert swapped == pytest.approx(frequency, rel=1e-12)


def test_ring_segment_too_short_gives_none():
    edges = np.cumsum([0.2e-9] + [833e-12] * (fit.RING_SKIP + fit.RING_PERIODS - 1))
    assert fit.segment_frequency(edges, 0.0, edges[-1] + 1e-9) is None
    longer = np.append(edges, edges[-1] + 833e-12)
    assert fit.segment_frequency(longer, 0.0, longer[-1]) == pytest.approx(1 / 833e-12, rel=1e-9)
    assert fit.segment_frequency(longer, 0.0, longer[-1] - 1e-12) is None
    assert fit.segment_frequency(longer, 0.19e-9, longer[-1]) is None


def test_detector_inputs_carry_the_monitor_and_the_wires():
    env = {"vdd": VDD}
    points = fit.clock_points([2e-9], 1e-9, VDD)
    lines = fit.detector_inputs(env, points, points)
    gates = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("xmonitor_") and "fet" in words[5]:
            for net in words[1:4]:
                gates.setdefault(net, []).append(words[0])
    # one conducting leg and one inverter on each input, as in tmon_edge
    assert sorted(gates["ref"]) == ["xmonitor_rb1_n", "xmonitor_rb1_p", "xmonitor_tdr_n", "xmonitor_tdr_p",
                                    "xmonitor_tref_n", "xmonitor_tref_p"]
    assert sorted(gates["fb"]) == ["xmonitor_fbdum_n", "xmonitor_fbdum_p", "xmonitor_tdf_n",
                                   "xmonitor_tdf_p", "xmonitor_tfb_n", "xmonitor_tfb_p"]
    assert "cw_ref ref 0 5f" in lines and "cw_fb fb 0 5f" in lines


def test_detector_inputs_with_a_missing_monitor_device_fail(monkeypatch):
    monkeypatch.setattr(fit, "MONITOR_INPUTS", fit.MONITOR_INPUTS + ("xtref_q",))
    points = fit.clock_points([2e-9], 1e-9, VDD)
    with pytest.raises(fit.FitError, match="xtref_q"):
        fit.detector_inputs({"vdd": VDD}, points, points)
    monkeypatch.setattr(fit, "MONITOR_INPUTS", ("xtref_n",))
    monkeypatch.setattr(fit, "MONITOR_NETS", {"ref": "ref", "zeroi": "0", "dvss": "0"})
    with pytest.raises(fit.FitError, match="unmapped"):
        fit.detector_inputs({"vdd": VDD}, points, points)


# -----------------------------------------------------------------------------
# Filter elements from an admittance
# -----------------------------------------------------------------------------
def admittance(frequency, r, c1, c2, conductance=0.0):
    s = 2j * np.pi * frequency
    return conductance + s * c2 + s * c1 / (1 + s * r * c1)


def test_filter_elements_are_recovered():
    frequency = np.geomspace(1e3, 3e7, 20)
    r, c1, c2, g = fit.filter_elements(frequency, admittance(frequency, 14e3, 24e-12, 1e-12, 7e-8))
    assert (r, c1, c2, g) == pytest.approx((14e3, 24e-12, 1e-12, 7e-8), rel=1e-6)


def test_filter_elements_tell_c1_from_c2():
    frequency = np.geomspace(1e3, 3e7, 20)
    r, c1, c2, _ = fit.filter_elements(frequency, admittance(frequency, 7e3, 12e-12, 2e-12))
    assert (r, c1, c2) == pytest.approx((7e3, 12e-12, 2e-12), rel=1e-6)


def test_filter_elements_reject_a_resistor():
    frequency = np.geomspace(1e3, 3e7, 20)
    with pytest.raises(fit.FitError):
        fit.filter_elements(frequency, np.full(frequency.shape, 1e-4 + 0j))


# -----------------------------------------------------------------------------
# Knot table
# -----------------------------------------------------------------------------
def test_knot_table_keeps_measured_points_and_borrows_shapes():
    taps = {"low": 0.77, "mid": 0.87, "high": 0.97}
    points = {(20, 0.87): 900e6, (20, 0.77): 850e6, (20, 0.97): 945e6,
              (40, 0.87): 1200e6, (40, 0.77): 1140e6, (40, 0.97): 1250e6, (30, 0.87): 1050e6}
    table = fit.knot_table({"taps": taps, "points": points})
    assert table[20] == pytest.approx((850e6, 900e6, 945e6))
    assert table[30][1] == pytest.approx(1050e6)
    assert table[30][0] / table[30][1] == pytest.approx(850 / 900)
    assert table[35][1] == pytest.approx(math.sqrt(1050e6 * 1200e6), rel=1e-9)
    assert table[63][1] > table[40][1]


def test_knot_table_needs_a_whole_curve():
    taps = {"low": 0.77, "mid": 0.87, "high": 0.97}
    with pytest.raises(fit.FitError):
        fit.knot_table({"taps": taps, "points": {(20, 0.87): 900e6}})


# -----------------------------------------------------------------------------
# Missing or garbled simulator output
# -----------------------------------------------------------------------------
def test_sweep_reader_reads_complex_columns(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency i(vctl) i(vctl)\n 1e3 -1e-9 -2e-7\n 1e6 -3e-6 -4e-5\n")
    table = fit.read_sweep(path, "frequency", ["i(vctl)"], complex_values=True)
    assert table["i(vctl)"][1] == pytest.approx(-3e-6 - 4e-5j)


@pytest.mark.parametrize("text", [
    "",
    " v-sweep i(vctl)\n",
    " time i(vctl)\n 0 1\n 1 2\n",
    " v-sweep i(vctl)\n 0.5 1e-6\n 0.6 abc\n",
    " v-sweep i(vctl)\n 0.5 1e-6\n 0.6\n",
    " v-sweep i(vctl)\n 0.5 nan\n",
])
def test_sweep_reader_rejects_garbled_files(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(fit.FitError):
        fit.read_sweep(path, "v-sweep", ["i(vctl)"])


def test_sweep_reader_rejects_a_missing_file(tmp_path):
    with pytest.raises(fit.FitError):
        fit.read_sweep(tmp_path / "none.txt", "v-sweep", ["i(vctl)"])


EVENTS = """
**** Results Data ****

Time or Step
fb_d


0.000000000000000e+00    0s
1.933619877891505e-08    1s
2.259912343643430e-08    0s
3.900000000000000e-08    1s



**** Messages ****

Operating point load calls:                 113
"""


def test_event_listing_gives_the_rising_edges(tmp_path):
    path = tmp_path / "fb_d.events"
    path.write_text(EVENTS)
    assert list(loopmodel.rises(loopmodel.read_events(path))) == pytest.approx([1.933619877891505e-08,
                                                                              3.9e-08])


@pytest.mark.parametrize("bad", [
    EVENTS.replace("    1s\n2.25", "    1x\n2.25"),
    EVENTS.replace("3.900000000000000e-08", "1.000000000000000e-08"),
    EVENTS.replace("2.259912343643430e-08    0s", "2.259912343643430e-08"),
    "**** Results Data ****\n\n**** Messages ****\n",
])
def test_event_listing_rejects_garbled_text(tmp_path, bad):
    path = tmp_path / "fb_d.events"
    path.write_text(bad)
    with pytest.raises(loopmodel.ModelError):
        loopmodel.read_events(path)


def test_event_listing_rejects_a_missing_file(tmp_path):
    with pytest.raises(loopmodel.ModelError):
        loopmodel.read_events(tmp_path / "none.events")


@pytest.mark.parametrize("text", ["Error: no such vector v(osc)", "doAnalyses: TRAN:  Timestep too small",
                                  "Warning: singular matrix:  check node x"])
def test_simulator_errors_fail(text):
    with pytest.raises(fit.FitError):
        fit.check_log("Circuit: x\n" + text + "\n", "run")


def test_session_fails_on_a_bad_command(tmp_path):
    session = fit.Session(tmp_path, "bad", "* bad deck\nr1 a 0 1k\nv1 a 0 1\n.end\n")
    try:
        with pytest.raises(fit.FitError):
            session.command("let x = nowhere(3)")
        with pytest.raises(fit.FitError):
            session.command("print v(nowhere)")
    finally:
        session.close()


def test_ports_are_read_from_the_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt lpf vctrl vmid hold\n+ hold_up hold_down avdd avss\nr1 vctrl vmid 1k\n.ends\n")
    assert fit.subckt_ports(path, "lpf") == ["vctrl", "vmid", "hold", "hold_up", "hold_down", "avdd",
                                              "avss"]
    with pytest.raises(fit.FitError):
        fit.subckt_ports(path, "vco")
    with pytest.raises(fit.FitError):
        fit.instance("x1", path, "lpf", {"vctrl": "a"})


# -----------------------------------------------------------------------------
# Ring fit and loop table on a synthetic ring
# -----------------------------------------------------------------------------
class TableRing:
    """Ring of known tuning: f = f_mid(band) (1 + gain (v - 0.87)), counted by call."""

    def __init__(self, gain=0.3):
        self.known = {}
        self.runs = 0
        self.gain = gain
        self.frequencies = plan(steps_with_gaps())

    def measure(self, points):
        self.runs += 1
        for band, vctrl in points:
            self.known[(band, vctrl)] = self.frequencies[band] * (1 + self.gain * (vctrl - 0.87))
        return [self.known[point] for point in points]

    def close(self):
        pass


def test_ring_fit_follows_the_search_and_measures_far_lock_points():
    ring = TableRing()
    result = fit.fit_ring({}, {"low": 0.77, "mid": 0.87, "high": 0.97}, ring=ring)
    frequencies = ring.frequencies
    for ratio, search in result["searches"].items():
        assert search["band"] == expected_band(frequencies, ratio)
        band = search["band"]
        assert (band, 0.77) in result["points"] and (band, 0.97) in result["points"]
        offset = (ratio * FREF / frequencies[band] - 1) / ring.gain
        assert (ratio in result["lock_points"]) == (abs(offset) > 0.1 + fit.LOCK_REACH)
    assert ring.runs <= 9


def test_ring_runs_hold_one_control_voltage_and_range():
    ring = fit.Ring.__new__(fit.Ring)
    ring.known, ring.runs, groups = {}, 0, []

    def run(points, slow=1.0):
        groups.append(list(points))
        for band, vctrl in points:
            ring.known[(band, vctrl)] = ring.guess(band) * (1 + 0.3 * (vctrl - 0.9))

    ring.run = run
    points = [(band, vctrl) for band in (47, 12, 15, 16, 31, 32, 33, 50) for vctrl in (0.97, 0.77)]
    values = ring.measure(points)
    assert values == [ring.known[point] for point in points]
    assert sorted(point for group in groups for point in group) == sorted(points)
    for group in groups:
        assert len({vctrl for _, vctrl in group}) == 1
        assert len({band // fit.RANGE_BANDS for band, _ in group}) == 1
    # 15 and 16, 31 and 32 lie in different ranges
    assert not any({15, 16} <= {band for band, _ in group} for group in groups)
    assert not any({31, 32} <= {band for band, _ in group} for group in groups)


def synthetic_fit(gain=0.3):
    ring = TableRing(gain)
    taps = {"low": 0.77, "mid": 0.87, "high": 0.97}
    window = np.linspace(0.45, 1.35, 9)
    currents = {(side, code): 10e-6 * code * np.ones(9) for side in ("up", "dn")
                for code in (1, 2, 4, 8, fit.ICP_NOMINAL)}
    return {"ring": fit.fit_ring({}, taps, ring=ring),
            "pump": {"window": window, "currents": currents, "centre": 0.87, "trim_unit": 1e-9},
            "filter": {"r": 14e3, "c1": 24e-12, "c2": 1e-12},
            "hold_ohm": {"mid": 500.0, "high": 500.0, "low": 500.0},
            "pfd": {"reset": 460e-12}}


def test_loop_table_takes_gain_and_code_of_each_ratio():
    measured = synthetic_fit()
    rows = loopmodel.loop_table(measured)
    assert [row["ratio"] for row in rows] == list(fit.RATIOS)
    for row in rows:
        target = row["ratio"] * FREF
        band_hz = measured["ring"]["points"][(row["band"], 0.87)]
        assert row["kvco_hz_per_v"] == pytest.approx(0.3 * band_hz, rel=1e-6)
        assert row["vctrl_v"] == pytest.approx(0.87 + (target / band_hz - 1) / 0.3, abs=1e-6)
        count = fit.gain_count(band_hz * 1.03, band_hz * 0.97, row["ratio"])
        assert row["icp_code"] == fit.icp_code(count)
        assert row["icp_a"] == pytest.approx(10e-6 * row["icp_code"], rel=1e-9)
        assert row["crossover_hz"] == pytest.approx(loopmodel.crossover(row), rel=1e-9)


def test_fitted_blocks_have_the_ports_of_their_cells(tmp_path):
    measured = synthetic_fit()
    measured.update(vdd=1.8, corner="tt_027C_1v80",
                    divider={"delay": 570e-12},
                    pfd={"ref_to_up": 214e-12, "fb_to_dn": 252e-12, "up_width": 468e-12,
                         "dn_width": 457e-12, "reset": 462e-12, "fine_late": 84e-12,
                         "fine_early": 84e-12, "coarse_late": 448e-12, "coarse_early": 448e-12})
    path = tmp_path / "fitted.spice"
    path.write_text(loopmodel.fitted_netlist(measured))
    for cell, fitted in (("vco", "vco_fitted"), ("divider", "divider_fitted"), ("lpf", "lpf_fitted"),
                         ("cp", "cp_fitted"), ("pfd", "pfd_fitted")):
        assert fit.subckt_ports(path, fitted) == fit.subckt_ports(ROOT / "cells" / f"{cell}.spice", cell)
    text = path.read_text()
    assert text.count("table {v(code, avss)}") == 3
    assert "delay=5.7e-10" in text


# -----------------------------------------------------------------------------
# Model runs on a synthetic fit (needs make build)
# -----------------------------------------------------------------------------
def runnable_fit():
    measured = synthetic_fit()
    measured.update(vdd=1.8, corner="tt_027C_1v80", monitor=MONITOR,
                    divider={"delay": 570e-12},
                    pfd={"ref_to_up": 214e-12, "fb_to_dn": 214e-12, "up_width": 460e-12,
                         "dn_width": 460e-12, "reset": 460e-12, "fine_late": 84e-12,
                         "fine_early": 84e-12, "coarse_late": 448e-12, "coarse_early": 448e-12})
    return measured


def start_of(measured, ratio=24, late=1e-9, cycles=60, steps=()):
    return loopmodel.start_state(measured, ratio, late, cycles, steps=steps)


def test_start_state_sets_the_drift():
    measured = runnable_fit()
    start = loopmodel.start_state(measured, 24, 0.0, 10, drift=20e-12)
    band = fit.knot_table(measured["ring"])[start["band"]]
    ring = loopmodel.tuning(band, measured["ring"]["taps"], start["vctrl"])
    assert 24 / ring - 1 / FREF == pytest.approx(20e-12, abs=1e-15)
    assert start["zero"] == start["vctrl"]


@pytest.mark.parametrize("late", [1e-9, -1e-9])
def test_model_loop_starts_from_the_stated_error_and_pulls_it_in(tmp_path, late):
    measured = runnable_fit()
    result = loopmodel.run_loop({"folder": tmp_path}, measured, start_of(measured, late=late))
    errors = result["errors"]
    assert errors[0] == pytest.approx(late, abs=2e-12)
    assert abs(errors[1]) < abs(errors[0]) - 100e-12
    assert np.sign(errors[1]) == np.sign(late)
    assert np.max(np.abs(errors[-10:])) < 20e-12


def test_model_loop_reference_step_moves_the_error(tmp_path):
    measured = runnable_fit()
    start = start_of(measured, late=0.0, cycles=40, steps=[(30, 200e-12)])
    errors = loopmodel.run_loop({"folder": tmp_path}, measured, start)["errors"]
    assert errors[30] - errors[29] == pytest.approx(-200e-12, abs=10e-12)


def test_logic_locks_the_model_from_reset(tmp_path):
    measured = runnable_fit()
    result = loopmodel.run_lock({"folder": tmp_path}, measured, 24)
    assert result["lock_us"] is not None and 5 < result["lock_us"] < 30
    assert abs(result["band"] - measured["ring"]["searches"][24]["band"]) <= 1
    assert np.max(np.abs(result["errors"][-20:])) < 100e-12


# -----------------------------------------------------------------------------
# Search and code constants against the logic
# -----------------------------------------------------------------------------
def rtl_value(name, pattern):
    text = (ROOT / "rtl" / name).read_text()
    match = re.search(pattern, text)
    assert match, f"{pattern} not found in rtl/{name}"
    return int(match.group(1))


def test_search_constants_are_the_logic_values():
    assert fit.SEARCH_WINDOW == rtl_value("olomark_band.sv", r"SEARCH_WINDOW\s*=\s*(\d+)")
    assert fit.GAIN_WINDOW == rtl_value("olomark_band.sv", r"GAIN_WINDOW\s*=\s*(\d+)")
    assert fit.RANGE_LIMIT == rtl_value("olomark_band.sv", r"RANGE_LIMIT\s*=\s*(\d+)")
    assert fit.GAIN_REFERENCE == rtl_value("olomark_regs.sv", r"gain_reference\s*<=\s*10'd(\d+)")
    assert fit.ICP_NOMINAL == rtl_value("olomark_regs.sv", r"icp_table\[i\]\s*<=\s*4'd(\d+)")


# -----------------------------------------------------------------------------
# Behavioural monitor
# -----------------------------------------------------------------------------
# Packets near the schematic monitor's at tt, each swap state its own
MONITOR = {"center": 0.8644, "preset": 0.8642, "kick": 0.0938,
           "charge": {0: (0.0456, 9.27e-6, -0.0011), 1: (-0.0463, -9.63e-6, -0.0031)},
           "discharge": {0: -0.0961, 1: 0.0938},
           "threshold": {0: 0.8646, 1: 0.8641}}


def packet_table(truth, plan, vdd=1.8, edge=10e-12):
    """Waveforms of a packet run whose monitor follows truth exactly."""
    center = truth["center"]
    signals = {name: [] for name in ("v(vint)", "v(bit)", "v(ref)", "v(fb)")}
    v, last, swapped = truth["preset"], 0, False
    for cycle, (swap, _, interval, offset) in enumerate(plan):
        opening = timemon.opening(cycle)
        if swap and not swapped:
            v += truth["kick"]
            swapped = True
        signals["v(vint)"] += [(opening - 0.9e-9, v)]
        v = monitor.charge(truth, interval, v, swap)
        level = truth["threshold"][swap] + 1e-3 * offset
        bit = int(v < level) if swap else int(v > level)
        signals["v(vint)"] += [(opening + 8e-9, v), (opening + 20e-9, v)]
        if bit:
            v = monitor.discharge(truth, v, swap)
        signals["v(vint)"] += [(opening + 30e-9, v)]
        signals["v(bit)"] += [(opening + 11e-9, vdd * last), (opening + 11e-9 + edge, vdd * bit)]
        last = bit
        for rise, name in ((opening, "v(ref)"), (opening + 1e-12 * interval, "v(fb)")):
            for start in (rise, rise + 20e-9):
                signals[name] += [(start - edge, 0.0), (start, vdd), (start + 10e-9, vdd),
                                  (start + 10e-9 + edge, 0.0)]
    stop = timemon.opening(len(plan))
    times = np.unique(np.concatenate([[0.0, stop]] + [[t for t, _ in points]
                                                      for points in signals.values()]))
    table = {"time": times, "v(vmid)": np.full(times.size, center)}
    for name, points in signals.items():
        points = sorted(points)
        table[name] = np.interp(times, [t for t, _ in points], [value for _, value in points])
    return table


def test_monitor_fit_recovers_its_packets():
    table = packet_table(MONITOR, monitor.PLAN)
    found = monitor.fit_cycles(table, monitor.PLAN, 1.8)
    for swap in (0, 1):
        assert found["charge"][swap] == pytest.approx(MONITOR["charge"][swap], rel=1e-6)
        assert found["discharge"][swap] == pytest.approx(MONITOR["discharge"][swap], rel=1e-9)
        low, high = found["bracket"][swap]
        assert low < MONITOR["threshold"][swap] - MONITOR["center"] < high
        assert low <= found["threshold"][swap] - found["center"] <= high
    assert found["kick"] == pytest.approx(MONITOR["kick"], rel=1e-6)
    assert found["preset"] == pytest.approx(MONITOR["preset"], abs=1e-12)


def test_monitor_fit_tells_the_swap_states_apart():
    swapped = dict(MONITOR, charge={0: MONITOR["charge"][0], 1: (-0.0463, -2 * 9.63e-6, -0.0031)})
    found = monitor.fit_cycles(packet_table(swapped, monitor.PLAN), monitor.PLAN, 1.8)
    assert found["charge"][1][1] == pytest.approx(-2 * 9.63e-6, rel=1e-6)
    assert found["charge"][0][1] == pytest.approx(9.27e-6, rel=1e-6)


def test_monitor_fit_needs_a_discharge_in_each_state():
    held = [(swap, zero, interval, 60 if swap == 0 else -60)
            for swap, zero, interval, _ in monitor.PLAN]
    with pytest.raises(monitor.MonitorError):
        monitor.fit_cycles(packet_table(MONITOR, held), held, 1.8)


def test_monitor_fit_rejects_a_garbled_run():
    table = packet_table(MONITOR, monitor.PLAN)
    table["v(fb)"] = np.zeros_like(table["v(fb)"])
    with pytest.raises(monitor.MonitorError):
        monitor.fit_cycles(table, monitor.PLAN, 1.8)
    table = packet_table(MONITOR, monitor.PLAN)
    table["v(bit)"] = np.full_like(table["v(bit)"], 0.9)
    with pytest.raises(monitor.MonitorError):
        monitor.fit_cycles(table, monitor.PLAN, 1.8)


@pytest.mark.parametrize("order", [1, -1])
def test_decision_range_in_both_orders_and_senses(order):
    levels, bits = [-0.02, 0.01, 0.03, -0.05][::order], [0, 1, 1, 0][::order]
    assert monitor.decision_range(levels, bits, 0) == pytest.approx((-0.02, 0.01))
    assert monitor.decision_range(levels, [1 - bit for bit in bits], 1) == pytest.approx((-0.02, 0.01))
    with pytest.raises(monitor.MonitorError):
        monitor.decision_range(levels, bits, 1)


def test_monitor_figures_follow_the_packets():
    figures = monitor.figures(MONITOR)
    gains = [MONITOR["charge"][s][1] * 1e4 / -MONITOR["discharge"][s] for s in (0, 1)]
    assert figures["gain"] == pytest.approx(np.mean(gains), rel=1e-12)
    assert figures["delay_ps"] == pytest.approx(np.mean([0.0456 / 9.27e-6, 0.0463 / 9.63e-6]), rel=1e-12)
    halved = dict(MONITOR, discharge={0: -0.1922, 1: 0.1876})
    assert monitor.figures(halved)["gain"] == pytest.approx(figures["gain"] / 2, rel=1e-12)


def test_monitor_stream_density_follows_the_interval():
    for interval in (-400.0, 400.0):
        bits = monitor.stream(MONITOR, interval, 2000)
        offset, gain, _ = MONITOR["charge"][0]
        expected = (offset + gain * interval) / -MONITOR["discharge"][0]
        assert np.mean(bits) == pytest.approx(expected, abs=0.01)


def test_ideal_monitor_reads_the_interval_and_its_delay():
    ideal = monitor.ideal(1.8)
    figures = monitor.figures(ideal)
    assert figures["gain"] == pytest.approx(1.0, rel=1e-12)
    assert figures["delay_ps"] == pytest.approx(5000.0, rel=1e-12)
    for interval in (-2500.0, 1000.0):
        for swap_cycle in (None, 0):
            bits = monitor.stream(ideal, interval, 4000, swap_cycle=swap_cycle)
            expected = (interval + 5000.0) / monitor.DISCHARGE_PS
            assert np.mean(bits) == pytest.approx(expected, abs=0.002)


@pytest.mark.parametrize("vdd, gain", [(0.0, 5e-6), (1.8, -5e-6), (float("nan"), 5e-6)])
def test_ideal_monitor_needs_a_supply_and_gain(vdd, gain):
    with pytest.raises(monitor.MonitorError):
        monitor.ideal(vdd, gain)


def test_monitor_parameter_file_lists_every_value(tmp_path):
    path = monitor.write_parameters(MONITOR, tmp_path / "monitor.txt")
    lines = [line.split() for line in path.read_text().splitlines()]
    assert [name for name, _ in lines] == list(monitor.PARAMETERS)
    values = {name: float(value) for name, value in lines}
    assert values["charge_gain_1"] == pytest.approx(-9.63e-6, rel=1e-9)
    assert values["threshold_0"] == pytest.approx(0.8646, rel=1e-9)


@pytest.fixture(scope="module")
def monitor_bench(tmp_path_factory):
    """The behavioural monitor under Verilator in its own testbench."""
    if shutil.which("verilator") is None:
        pytest.fail("verilator is not installed")
    folder = tmp_path_factory.mktemp("tmon_model")
    result = subprocess.run(["verilator", "--binary", "--timing", "--no-sched-zero-delay",
                             "--timescale", "1ns/1fs", "--top-module", "tmon_model_tb",
                             "-Mdir", str(folder / "obj"),
                             "-o", "tb", str(ROOT / "model" / "tmon_model_tb.sv"),
                             str(ROOT / "model" / "tmon_model.sv")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "obj" / "tb"


def bench_bits(binary, folder, interval, cycles, swap, zero=0):
    result = subprocess.run([str(binary), f"+interval={interval}", f"+cycles={cycles}", f"+swap={swap}",
                             f"+zero={zero}"], cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(result.stdout + result.stderr)
    return [int(line.split()[1]) for line in result.stdout.splitlines() if line.startswith("bit ")]


@pytest.mark.parametrize("interval, zero", [(-400.0, 0), (-137.0, 0), (263.0, 0), (400.0, 0), (263.0, 1)])
def test_monitor_model_gives_the_packet_stream(monitor_bench, tmp_path, interval, zero):
    monitor.write_parameters(MONITOR, tmp_path / "monitor.txt")
    bits = bench_bits(monitor_bench, tmp_path, interval, 64, 32, zero)
    assert bits == monitor.stream(MONITOR, interval, 64, swap_cycle=32, zero=bool(zero))
    assert bits != monitor.stream(MONITOR, interval, 64, zero=bool(zero))


def test_monitor_model_reads_its_own_file(monitor_bench, tmp_path):
    with pytest.raises(RuntimeError):
        bench_bits(monitor_bench, tmp_path, 0.0, 8, 4)
    path = monitor.write_parameters(MONITOR, tmp_path / "monitor.txt")
    path.write_text(path.read_text().replace("kick", "kicks"))
    with pytest.raises(RuntimeError):
        bench_bits(monitor_bench, tmp_path, 0.0, 8, 4)


LOGIC_LOG = """Circuit: * model loop from reset, logic through d_cosim
olomark_cosim: 0.000 ns trim 0
olomark_cosim: 346120.500 ns reading -68 flags 0
olomark_cosim: 346140.700 ns trim 4
olomark_cosim: 684460.500 ns cal_done 1 cal_fail 0
"""


def test_logic_report_reads_the_wrapper_lines():
    report = loopmodel.logic_report(LOGIC_LOG)
    assert report["reading"] == [(pytest.approx(346.1205e-6), (-68, 0))]
    assert [code for _, (code,) in report["trim"]] == [0, 4]
    assert report["calibration"] == [(pytest.approx(684.4605e-6), (1, 0))]


@pytest.mark.parametrize("bad", [LOGIC_LOG.replace("flags 0", "flags x"),
                                 LOGIC_LOG.replace("346120.500 ns", "soon ns")])
def test_logic_report_rejects_garbled_lines(bad):
    with pytest.raises(loopmodel.ModelError):
        loopmodel.logic_report(bad)


# -----------------------------------------------------------------------------
# Pump charge curve
# -----------------------------------------------------------------------------
def charge_of(errors, near=0.9, far=0.72, knee=150e-12, current=70e-6, offset=1.5e-15):
    errors = np.asarray(errors, dtype=float)
    return offset + current * (far * errors + (near - far) * knee * np.tanh(errors / knee))


CHARGE_ERRORS = np.array([25, 50, 100, 200, 400, 700, 1000, 1500, -25, -50, -100, -200, -400, -700,
                          -1000, -1500]) * 1e-12


def test_charge_curve_recovers_its_shares():
    curve = fit.charge_curve(CHARGE_ERRORS, charge_of(CHARGE_ERRORS), 70e-6)
    assert curve["share_near"] == pytest.approx(0.9, rel=0.01)
    assert curve["share_far"] == pytest.approx(0.72, rel=0.01)
    assert curve["knee_s"] == pytest.approx(150e-12, rel=0.05)
    assert curve["charge_offset"] == pytest.approx(1.5e-15, rel=0.01)


def test_charge_curve_same_in_both_orders():
    forward = fit.charge_curve(CHARGE_ERRORS, charge_of(CHARGE_ERRORS), 70e-6)
    backward = fit.charge_curve(CHARGE_ERRORS[::-1], charge_of(CHARGE_ERRORS)[::-1], 70e-6)
    assert forward["share_near"] == pytest.approx(backward["share_near"], rel=1e-9)
    assert forward["share_far"] == pytest.approx(backward["share_far"], rel=1e-9)


def test_charge_curve_is_a_share_of_the_current():
    curve = fit.charge_curve(CHARGE_ERRORS, charge_of(CHARGE_ERRORS), 140e-6)
    assert curve["share_near"] == pytest.approx(0.45, rel=0.01)


def test_charge_curve_tells_near_from_far():
    curve = fit.charge_curve(CHARGE_ERRORS, charge_of(CHARGE_ERRORS, near=0.7, far=0.9), 70e-6)
    assert curve["share_near"] == pytest.approx(0.7, rel=0.01)
    assert curve["share_far"] == pytest.approx(0.9, rel=0.01)


def test_charge_curve_rejects_a_swapped_sign():
    with pytest.raises(fit.FitError):
        fit.charge_curve(CHARGE_ERRORS, -charge_of(CHARGE_ERRORS), 70e-6)


@pytest.mark.parametrize("errors, charges", [
    (CHARGE_ERRORS[:8], charge_of(CHARGE_ERRORS[:8])),
    (CHARGE_ERRORS, charge_of(CHARGE_ERRORS)[:-1]),
    (CHARGE_ERRORS[:3], charge_of(CHARGE_ERRORS[:3])),
    (CHARGE_ERRORS, np.where(CHARGE_ERRORS > 0, np.nan, charge_of(CHARGE_ERRORS))),
])
def test_charge_curve_rejects_missing_cycles(errors, charges):
    with pytest.raises(fit.FitError):
        fit.charge_curve(errors, charges, 70e-6)


def test_charge_cycles_follow_one_of_their_own_sign():
    lates = fit.charge_lates()
    assert lates[0] == 0.0 and lates.count(0.0) == 2
    for before, after in zip(lates, lates[1:]):
        if after != 0.0:
            assert before == 0.0 or np.sign(before) == np.sign(after)
            assert abs(before) < abs(after)
    assert max(lates) >= 1.5e-9 and min(lates) <= -1.5e-9


def test_pump_current_takes_the_near_share():
    measured = synthetic_fit()
    measured["pump"].update(share_near=0.8, share_far=0.7, knee_s=150e-12)
    parameters = loopmodel.pump_parameters(measured)
    assert parameters["up0"] == pytest.approx(10e-6, rel=1e-9)
    assert loopmodel.pump_current(parameters, 7, 0.87) == pytest.approx(0.8 * 70e-6, rel=1e-9)


def test_model_pump_delivers_its_share_of_charge(tmp_path):
    corrections = {}
    for share in (1.0, 0.5):
        measured = runnable_fit()
        measured["pump"].update(share_near=share, share_far=share, knee_s=150e-12)
        start = start_of(measured, late=1e-9, cycles=2)
        errors = loopmodel.run_loop({"folder": tmp_path / f"share_{share}"}, measured, start)["errors"]
        corrections[share] = errors[0] - errors[1]
    assert corrections[0.5] == pytest.approx(0.5 * corrections[1.0], rel=0.05)


def test_model_pump_bends_with_the_excess_time(tmp_path):
    corrections = {}
    for near, far in ((0.9, 0.9), (0.9, 0.6)):
        measured = runnable_fit()
        measured["pump"].update(share_near=near, share_far=far, knee_s=100e-12)
        start = start_of(measured, late=1e-9, cycles=2)
        errors = loopmodel.run_loop({"folder": tmp_path / f"far_{far}"}, measured, start)["errors"]
        corrections[far] = errors[0] - errors[1]
    expected = (0.6 * 1e-9 + 0.3 * 100e-12 * math.tanh(10)) / 0.9e-9
    assert corrections[0.6] / corrections[0.9] == pytest.approx(expected, rel=0.05)


# -----------------------------------------------------------------------------
# The model's divider core in ngspice
# -----------------------------------------------------------------------------
DIVIDER_DECK = """* divider core at N = 24 on a 1.25 GHz clock
.include {loop}
vin in 0 pulse(0 1 0.2n 10p 10p 0.39n 0.8n)
abridge [in] [in_d] in_bridge
.model in_bridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
aone one high
azero zero low
.model high d_pullup
.model low d_pulldown
xdivider in_d zero zero zero one one out_d olomark_divider_core delay={delay}
aout [out_d] [out] out_bridge
.model out_bridge dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)
.control
tran 5p 100n
meas tran first when v(out)=0.5 rise=2
meas tran second when v(out)=0.5 rise=3
meas tran fall when v(out)=0.5 fall=2
print first second fall
quit
.endc
.end
"""


def divider_core_edges(tmp_path, delay):
    deck = tmp_path / "divider.sp"
    deck.write_text(DIVIDER_DECK.format(loop=ROOT / "model" / "loop.spice", delay=delay))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    edges = dict(re.findall(r"^(first|second|fall) = (\S+)$", result.stdout, re.M))
    assert set(edges) == {"first", "second", "fall"}, result.stdout + result.stderr
    return {name: float(value) for name, value in edges.items()}


@pytest.mark.parametrize("delay", [300e-12, 900e-12])
def test_divider_core_counts_with_any_delay(tmp_path, delay):
    """Period N clocks, high four clocks, and the delay after the clock edge, also past one clock."""
    edges = divider_core_edges(tmp_path, delay)
    assert edges["second"] - edges["first"] == pytest.approx(24 * 0.8e-9, abs=2e-12)
    assert edges["fall"] - edges["first"] == pytest.approx(4 * 0.8e-9, abs=2e-12)
    # The clock's rising edges cross 0.5 at 0.205 ns + k 0.8 ns, and the
    # second pulse follows the 48th of them (k = 47).
    assert edges["first"] == pytest.approx(0.205e-9 + 47 * 0.8e-9 + delay, abs=10e-12)
