# =============================================================================
# test_timemon.py   Tests of the monitor packet measurements
# =============================================================================

import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
# bench modules and the model package
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import timemon                             # noqa: E402
import timemon_measure as measure          # noqa: E402

tmon = timemon.tmon

VDD = 1.8


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
def ideal_model(delay_ns=5.0, up=10e-3, down=10e-3, threshold=0.9, kick=0.0):
    """Linear pump: up and down in V/ns, discharge 10 ns, sources exchange at the swap."""
    charge = {0: [up * delay_ns, up, 0.0, 0.0, 0.0],
              1: [-down * delay_ns, -down, 0.0, 0.0, 0.0]}
    discharge = {0: [-10.0 * down, 0.0], 1: [10.0 * up, 0.0]}
    return measure.PacketModel(threshold, charge, {0: 0.0, 1: 0.0}, discharge,
                               {0: threshold, 1: threshold}, kick)


def model_reading(model, interval_ps, v_start=0.9):
    zero_bits = timemon.reading_bits(model, 0.0, v_start, zero=True)
    bits = timemon.reading_bits(model, interval_ps, v_start)
    quarter_ps, flags = tmon.reading_reference(zero_bits, bits)
    return quarter_ps / 4.0, flags, bits


def square(edges, high, stop, step=5e-12):
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for rise in edges:
        value[(time >= rise) & (time < rise + high)] = VDD
    return time, value


def test_logic_level():
    assert measure.logic_level(0.05, VDD) == 0
    assert measure.logic_level(1.75, VDD) == 1
    with pytest.raises(measure.MeasureError):
        measure.logic_level(0.9, VDD)


# -----------------------------------------------------------------------------
# Cycle samples and pin intervals
# -----------------------------------------------------------------------------
def test_cycle_samples_known_packets():
    # charge +40 mV over 0..4 ns, discharge -100 mV over 20..30 ns when the bit is 1
    opens = [100e-9, 140e-9]
    time = np.arange(0, 200e-9, 0.05e-9)
    vint = np.full_like(time, 0.9)
    bit = np.zeros_like(time)
    level = 0.9
    for number, start in enumerate(opens):
        charging = (time > start) & (time <= start + 4e-9)
        vint[charging] = level + 0.04 * (time[charging] - start) / 4e-9
        level += 0.04
        vint[time > start + 4e-9] = level
        if number == 0:
            bit[(time > start + 10.5e-9) & (time < start + 50.5e-9)] = VDD
            falling = (time > start + 20e-9) & (time <= start + 30e-9)
            vint[falling] = level - 0.1 * (time[falling] - start - 20e-9) / 10e-9
            level -= 0.1
            vint[time > start + 30e-9] = level
    start, strobe, end, bits = measure.cycle_samples(time, vint, bit, opens, VDD)
    assert list(bits) == [1, 0]
    assert strobe[0] - start[0] == pytest.approx(0.04, abs=1e-9)
    assert end[0] - strobe[0] == pytest.approx(-0.1, abs=1e-9)
    assert end[1] - strobe[1] == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.cycle_samples(time, vint, bit, [190e-9], VDD)


def test_pin_intervals_sign_and_size():
    opens = [100e-9, 140e-9]
    time, ref = square(opens, 10e-9, 200e-9)
    _, late = square([opens[0] + 300e-12, opens[1] - 150e-12], 10e-9, 200e-9)
    intervals = measure.pin_intervals(time, ref, late, opens, VDD / 2)
    assert intervals == pytest.approx([300e-12, -150e-12], abs=6e-12)
    swapped = measure.pin_intervals(time, late, ref, opens, VDD / 2)
    assert swapped == pytest.approx([-300e-12, 150e-12], abs=6e-12)


def test_pin_intervals_missing_edge_fails():
    opens = [100e-9, 140e-9]
    time, ref = square(opens, 10e-9, 200e-9)
    _, fb = square([opens[0]], 10e-9, 200e-9)
    with pytest.raises(measure.MeasureError):
        measure.pin_intervals(time, ref, fb, opens, VDD / 2)


def ramps(pulses, edge=20e-12):
    """Breakpoints of pulses (start, stop) with linear edges centred on each time."""
    points = [(0.0, 0.0)]
    for rise, fall in pulses:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, VDD),
                   (fall - edge / 2, VDD), (fall + edge / 2, 0.0)]
    return np.array(points)


def charge_trace(opens, fb_delays_ps, charge_delays_ns, stop):
    """fb rising near each opening and the charge ending a given delay after it."""
    fb_rises = [o + d * 1e-12 for o, d in zip(opens, fb_delays_ps)]
    fb = ramps([(r, r + 3.33e-9) for r in fb_rises])
    charge = ramps([(o + 0.5e-9, r + d * 1e-9)
                    for o, r, d in zip(opens, fb_rises, charge_delays_ns)])
    time = np.union1d(np.union1d(fb[:, 0], charge[:, 0]), [stop])
    return time, np.interp(time, *fb.T), np.interp(time, *charge.T)


def test_charge_delays_known_answer_and_sign():
    opens = [100e-9, 140e-9]
    time, fb, charge = charge_trace(opens, [-400, 300], [5.0, 5.2], 200e-9)
    delays = measure.charge_delays(time, charge, fb, opens, VDD / 2)
    assert delays == pytest.approx([5.0e-9, 5.2e-9], abs=6e-12)


def test_charge_delays_missing_or_doubled_edge_fails():
    opens = [100e-9, 140e-9]
    time, fb, charge = charge_trace(opens, [0, 0], [5.0, 5.0], 200e-9)
    with pytest.raises(measure.MeasureError, match="fb edges"):
        measure.charge_delays(time, charge, np.zeros_like(fb), opens, VDD / 2)
    with pytest.raises(measure.MeasureError, match="charge ends"):
        measure.charge_delays(time, np.zeros_like(charge), fb, opens, VDD / 2)

    # a charge that stops and starts again within the cycle
    doubled = ramps([(100.5e-9, 102e-9), (102.5e-9, 105e-9), (140.5e-9, 145e-9)])
    with pytest.raises(measure.MeasureError, match="2 charge ends"):
        grid = np.union1d(time, doubled[:, 0])
        measure.charge_delays(grid, np.interp(grid, *doubled.T), np.interp(grid, time, fb), opens,
                              VDD / 2)


def test_duty_cycle_known_answer():
    # high 10.2 ns of 20 ns, and the inverse clock low for as long
    clock = ramps([(5e-9 + 20e-9 * k, 15.2e-9 + 20e-9 * k) for k in range(6)])
    time = clock[:, 0]
    duty = measure.duty_cycle(time, clock[:, 1], VDD / 2, 0.0, 120e-9)
    assert duty == pytest.approx(0.51, abs=1e-6)
    inverse = measure.duty_cycle(time, VDD - clock[:, 1], VDD / 2, 10e-9, 110e-9)
    assert inverse == pytest.approx(0.49, abs=1e-6)


def test_duty_cycle_needs_whole_periods():
    clock = ramps([(5e-9, 15e-9)])
    with pytest.raises(measure.MeasureError, match="needs two"):
        measure.duty_cycle(clock[:, 0], clock[:, 1], VDD / 2, 0.0, 40e-9)
    stuck = np.array([[0.0, 0.0], [4.99e-9, 0.0], [5.01e-9, VDD], [60e-9, VDD]])
    with pytest.raises(measure.MeasureError, match="needs two"):
        measure.duty_cycle(stuck[:, 0], stuck[:, 1], VDD / 2, 0.0, 60e-9)


# -----------------------------------------------------------------------------
# Fits and thresholds
# -----------------------------------------------------------------------------
def test_fit_charge_recovers_surface():
    rng = np.random.default_rng(3)
    interval = rng.choice([-400, 0, 400], size=18)
    v = 0.9 + rng.uniform(-0.1, 0.1, size=18)
    truth = [0.05, 0.01, -0.002, 0.0005, 0.003]
    step = measure.charge_step(truth, interval, v, 0.9)
    coefficients, rms = measure.fit_charge(interval, v, step, 0.9)
    assert np.allclose(coefficients, truth, atol=1e-9)
    assert rms < 1e-9


def test_fit_needs_enough_samples():
    with pytest.raises(measure.MeasureError):
        measure.fit_discharge([0.9, 0.91, 0.92], [0.1, 0.1, 0.1], [0, 0, 0], 0.9)


@pytest.mark.parametrize("ratio", [-0.002, 0.003])
def test_fit_discharge_finds_zero_reading_change(ratio):
    v = np.array([0.86, 0.88, 0.9, 0.92, 0.94, 0.87, 0.93])
    zero = np.array([0, 0, 0, 0, 0, 1, 1])
    step = -0.096 - 0.005 * (v - 0.9) - 0.096 * ratio * zero
    coefficients, found, rms = measure.fit_discharge(v, step, zero, 0.9)
    assert coefficients == pytest.approx([-0.096, -0.005], abs=2e-6)
    assert found == pytest.approx(ratio, abs=1e-4)
    assert rms < 1e-5


def test_fit_discharge_without_zero_cycles():
    v = np.array([0.86, 0.88, 0.9, 0.92])
    coefficients, found, _ = measure.fit_discharge(v, -0.096 + 0.01 * (v - 0.9), [0] * 4, 0.9)
    assert coefficients == pytest.approx([-0.096, 0.01])
    assert found is None
    with pytest.raises(measure.MeasureError):
        measure.fit_discharge(v, -0.096 + 0 * v, [1] * 4, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.fit_discharge(v, -0.096 + 0 * v, [0, 2, 0, 0], 0.9)


@pytest.mark.parametrize("interval_ps", [-37.0, 12.5])
def test_equivalent_interval_of_zero_packets(interval_ps):
    # 10 mV/ns with a state term: the zero packets sit at a known interval
    truth = [0.05, 0.01, -0.002, 0.0, 0.0]
    v = np.array([0.86, 0.9, 0.94])
    step = measure.charge_step(truth, interval_ps, v, 0.9)
    found, rms = measure.equivalent_interval(truth, v, step, 0.9)
    assert found == pytest.approx(interval_ps, abs=1e-6)
    assert rms < 1e-12
    noisy, rms = measure.equivalent_interval(truth, v, step + [10e-6, -10e-6, 0.0], 0.9)
    assert rms > 5e-6


def test_equivalent_interval_needs_packets_and_slope():
    with pytest.raises(measure.MeasureError):
        measure.equivalent_interval([0.05, 0.01, 0, 0, 0], [0.9, 0.9], [0.05, 0.05], 0.9)
    with pytest.raises(measure.MeasureError):
        measure.equivalent_interval([0.05, 0.0, 0, 0, 0], [0.9] * 3, [0.05] * 3, 0.9)


def test_threshold_midpoint_and_sense():
    levels = [-2.0, -1.0, 0.0, 1.0, 2.0]
    assert measure.threshold(levels, [0, 0, 0, 1, 1], 0) == pytest.approx(0.5)
    assert measure.threshold(levels, [1, 1, 0, 0, 0], 1) == pytest.approx(-0.5)
    with pytest.raises(measure.MeasureError):
        measure.threshold(levels, [0, 0, 0, 1, 1], 1)


def test_threshold_rejects_garbled_staircase():
    levels = [-2.0, -1.0, 0.0, 1.0, 2.0]
    with pytest.raises(measure.MeasureError, match="clean step"):
        measure.threshold(levels, [0, 1, 0, 1, 1], 0)
    with pytest.raises(measure.MeasureError):
        measure.threshold([0.0, -1.0, 1.0], [0, 0, 1], 0)


@pytest.mark.parametrize("bits", [[0] * 5, [1] * 5])
def test_threshold_outside_staircase_fails_loudly(bits):
    with pytest.raises(measure.MeasureError, match="outside the staircase"):
        measure.threshold([-2.0, -1.0, 0.0, 1.0, 2.0], bits, 0)


def test_coarse_staircase_is_wide():
    # the thresholds of every corner, sample and crossing lie within +-8 mV
    assert min(timemon.COARSE_MV) <= -30 and max(timemon.COARSE_MV) >= 30
    assert np.diff(timemon.COARSE_MV) == pytest.approx(5.0)


# -----------------------------------------------------------------------------
# Packet model through the reading
# -----------------------------------------------------------------------------
def test_model_density_follows_interval():
    model = ideal_model()
    bits = tmon.iterate(model.charge, model.discharge, model.decide, 400, 4000, 0.9)
    assert measure.density(bits) == pytest.approx(0.54, abs=2e-3)
    bits = tmon.iterate(model.charge, model.discharge, model.decide, -400, 4000, 0.9)
    assert measure.density(bits) == pytest.approx(0.46, abs=2e-3)


@pytest.mark.parametrize("interval", [-300.0, 250.0])
def test_model_reading_both_edge_orders(interval):
    # 5 % pump mismatch cancels through the swap to well under the 8 ps limit
    reading, flags, _ = model_reading(ideal_model(up=10.5e-3, down=10e-3, kick=0.1), interval)
    assert not any(flags.values())
    assert reading == pytest.approx(interval, abs=3.0)


def test_zero_interval_offsets_reading():
    model = ideal_model(kick=0.1)
    model.zero_interval = {0: 20.0, 1: 20.0}
    reading, _, _ = model_reading(model, 200.0)
    assert reading == pytest.approx(180.0, abs=3.0)


def test_kick_keeps_run_flag_clear_at_the_swap():
    # without the kick the state lies a packet below its swapped range
    flagged = []
    for kick in (0.0, 0.095):
        model = ideal_model(delay_ns=6.6, kick=kick)
        runs = [measure.longest_run(model_reading(model, interval)[2][2040:2060])
                for interval in (-400.0, -250.0, 37.0, 400.0)]
        flagged.append(max(runs))
    assert flagged[0] >= 4
    assert flagged[1] <= 3


# -----------------------------------------------------------------------------
# Streams and readings
# -----------------------------------------------------------------------------
def test_mismatches():
    assert measure.mismatches([0, 1, 1, 0], [0, 1, 0, 0]) == 1
    with pytest.raises(measure.MeasureError):
        measure.mismatches([0, 1], [0, 1, 1])
    with pytest.raises(measure.MeasureError):
        measure.mismatches([], [])


def test_longest_run():
    assert measure.longest_run([0, 1, 1, 1, 0, 0]) == 3
    assert measure.longest_run([1, 0, 0, 0, 0, 1]) == 4
    assert measure.longest_run([1]) == 1
    with pytest.raises(measure.MeasureError):
        measure.longest_run([])


def test_worst_error_either_order():
    readings = [(0.0, 3.0), (100.0, 95.0)]
    assert measure.worst_error(readings) == (5.0, 100.0)
    assert measure.worst_error(readings[::-1]) == (5.0, 100.0)
    assert measure.worst_error([(-400.0, -391.0), (400.0, 398.0)]) == (9.0, -400.0)
    with pytest.raises(measure.MeasureError):
        measure.worst_error([])
    with pytest.raises(measure.MeasureError):
        measure.worst_error([(0.0, float("nan"))])


def test_gain_error_sign():
    readings = [(-400.0, -404.0), (0.0, 0.0), (400.0, 404.0)]
    assert measure.gain_error_pct(readings) == pytest.approx(1.0)
    low = [(applied, 0.5 * applied) for applied, _ in readings]
    assert measure.gain_error_pct(low) == pytest.approx(-50.0)
    with pytest.raises(measure.MeasureError):
        measure.gain_error_pct([(0.0, 1.0)])


def test_count_divergence():
    # one slipped bit keeps the counts within one, a lost bit does not
    assert measure.count_divergence([1, 0, 1, 0], [0, 1, 1, 0]) == 1
    assert measure.count_divergence([1, 1, 1, 0], [0, 0, 1, 0]) == 2
    assert measure.count_divergence([0, 0, 1, 0], [1, 1, 1, 0]) == 2
    with pytest.raises(measure.MeasureError):
        measure.count_divergence([1, 0], [1])


# -----------------------------------------------------------------------------
# Interface timing of the whole-monitor stream
# -----------------------------------------------------------------------------
def interface_table(swap_phase_ns=30.6, strobe_fall_ns=30.3, first_open_ns=0.5):
    cycles, swap_cycle = 6, 3
    stop = timemon.opening(cycles) + 1e-9
    opens = [timemon.opening(cycle) for cycle in range(cycles)]
    refs = [timemon.FIRST_REF + timemon.REF_PERIOD * k
            for k in range(int(stop / timemon.REF_PERIOD) + 1)]
    time, ref = square(refs, 10e-9, stop, 20e-12)
    _, half = square([o + first_open_ns * 1e-9 for o in opens], 20e-9, stop, 20e-12)
    _, strobe = square([o + 10.3e-9 for o in opens], (strobe_fall_ns - 10.3) * 1e-9, stop, 20e-12)
    swapr = np.where(time > timemon.opening(swap_cycle - 1) + swap_phase_ns * 1e-9, VDD, 0.0)
    presetr = np.where(time < timemon.FIRST_OPEN - 9.8e-9, VDD, 0.0)
    table = {"time": time, "v(ref)": ref, "v(strobe)": strobe, "v(xmon.swapr)": swapr,
             "v(xmon.presetr)": presetr, "v(xmon.xedge.half)": half}
    return table, cycles, swap_cycle


def test_interface_timing_of_retimed_cells():
    timing = timemon.interface_timing(*interface_table(), VDD)
    assert timing["swap_phase_ns"] == pytest.approx(30.6, abs=0.05)
    assert timing["strobe_margin_ns"] == pytest.approx(9.7, abs=0.05)
    assert timing["preset_margin_ns"] == pytest.approx(9.8, abs=0.1)
    assert timemon.interface_errors(timing) == 0


@pytest.mark.parametrize("options", [{"swap_phase_ns": 20.4}, {"strobe_fall_ns": 20.2},
                                     {"first_open_ns": 20.5}])
def test_interface_timing_catches_each_fault(options):
    timing = timemon.interface_timing(*interface_table(**options), VDD)
    assert timemon.interface_errors(timing) >= 1


# -----------------------------------------------------------------------------
# Divider feedback pulse
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("ratio, high_ns", [(24, 3.3333), (20, 4.0), (21, 4.7619), (15, 9.3333),
                                            (12, 6.6667), (23, 6.0870)])
def test_feedback_high_is_one_clk2_period(ratio, high_ns):
    assert timemon.feedback_high(ratio) == pytest.approx(high_ns * 1e-9, abs=1e-13)


def test_feedback_pulses_span_the_divider():
    highs = {ratio: timemon.feedback_high(ratio) for ratio in range(12, 25)}
    assert min(highs, key=highs.get) == timemon.FEEDBACK_RATIO == 24
    assert max(highs, key=highs.get) == timemon.LONG_RATIO == 15
    assert timemon.FEEDBACK_HIGH == pytest.approx(3.3333e-9, abs=1e-13)
    assert timemon.LONG_HIGH == pytest.approx(9.3333e-9, abs=1e-13)


@pytest.mark.parametrize("ratio", [11, 25, 24.0, True, "24"])
def test_feedback_high_rejects_other_ratios(ratio):
    with pytest.raises(ValueError):
        timemon.feedback_high(ratio)


def pwl_points(source):
    body = source[source.index("(") + 1:source.rindex(")")].split()
    values = [float(word) for word in body]
    return np.array(values[0::2]), np.array(values[1::2])


def high_times(source, vdd=VDD):
    time, value = pwl_points(source)
    return measure.falling_edges(time, value, vdd / 2) - measure.rising_edges(time, value, vdd / 2)


def test_pwl_clock_takes_one_high_time_or_one_for_each_edge():
    rises = [10e-9, 30e-9, 50e-9]
    assert high_times(timemon.pwl_clock(rises, 3.33e-9, VDD)) == pytest.approx([3.33e-9] * 3,
                                                                               abs=1e-15)
    highs = [3.33e-9, 9.33e-9, 4.76e-9]
    assert high_times(timemon.pwl_clock(rises, highs, VDD)) == pytest.approx(highs, abs=1e-15)
    with pytest.raises(ValueError, match="high times for"):
        timemon.pwl_clock(rises, highs[:2], VDD)
    with pytest.raises(ValueError, match="no room"):
        timemon.pwl_clock(rises, 19.95e-9, VDD)
    with pytest.raises(ValueError, match="no room"):
        timemon.pwl_clock(rises, 0.05e-9, VDD)


def test_long_pulses_meet_every_interval_and_offset():
    plan = timemon.packet_plan()
    chosen = timemon.long_pulse_cycles(plan)
    for swap in (0, 1):
        cycles = [plan[k] for k in chosen if plan[k][0] == swap]
        assert not any(cycle[1] for cycle in cycles)
        assert sorted(cycle[2] for cycle in cycles) == sorted(timemon.GRID_PS)
        assert sorted(cycle[3] for cycle in cycles) == sorted(timemon.OFFSETS_MV)


def test_packet_deck_drives_fb_with_the_divider_pulses(tmp_path):
    env = timemon.Environment("header.spice", "cells.spice", tmp_path, VDD)
    plan = timemon.packet_plan()
    chosen = timemon.long_pulse_cycles(plan)
    deck = timemon.packet_deck(env, plan, "data", long_cycles=chosen)
    source = next(line for line in deck.splitlines() if line.startswith("vfb")).split(None, 3)[3]
    highs = high_times(source)
    expected = timemon.fb_highs(len(plan), chosen)
    assert highs == pytest.approx(expected, abs=1e-12)
    assert highs.size == timemon.LEAD_IN + 2 * len(plan)
    assert sum(high > 5e-9 for high in highs) == 2 * len(chosen)

    # without long cycles every edge is N = 24's pulse
    deck = timemon.packet_deck(env, plan, "data")
    source = next(line for line in deck.splitlines() if line.startswith("vfb")).split(None, 3)[3]
    assert high_times(source) == pytest.approx([timemon.FEEDBACK_HIGH] * highs.size, abs=1e-12)
    with pytest.raises(ValueError, match="outside"):
        timemon.fb_highs(len(plan), [len(plan)])


def test_stream_deck_drives_fb_with_n24_pulse(tmp_path):
    env = timemon.Environment("header.spice", "cells.spice", tmp_path, VDD)
    deck = timemon.stream_deck(env, "data", 8, 150, 4)
    words = next(line for line in deck.splitlines() if line.startswith("vfb")).split()
    # pulse(v1 v2 delay rise fall width period)
    rise, width, period = float(words[6]), float(words[8]), float(words[9].rstrip(")"))
    assert width + rise == pytest.approx(timemon.FEEDBACK_HIGH, abs=1e-15)
    assert period == pytest.approx(timemon.REF_PERIOD)


def test_whole_reading_drives_fb_with_n24_pulse(tmp_path, monkeypatch):
    import tmon_whole
    env = timemon.Environment("header.spice", "cells.spice", tmp_path, VDD)
    decks = take_decks(monkeypatch)
    for part, zero in (("zero", True), ("reading", False)):
        with pytest.raises(DeckTaken):
            tmon_whole.stream(env, part, 8, 0 if zero else tmon_whole.INTERVAL_PS, zero)
        words = next(line for line in decks[part].splitlines() if line.startswith("vfb")).split()
        assert float(words[6]) + float(words[8]) == pytest.approx(timemon.FEEDBACK_HIGH, abs=1e-15)
        assert "xld_ref_switch" in decks[part] and "xld_fb_switch" in decks[part]


def delay_table(short_ns, long_ns, long_cycles, plan):
    """Charge and fb waveforms of a packet run with the given charge delays."""
    cycles = len(plan)
    opens = [timemon.opening(k) for k in range(cycles)]
    delays = [long_ns[plan[k][0]] if k in long_cycles else short_ns[plan[k][0]]
              for k in range(cycles)]
    time, fb, charge = charge_trace(opens, [p[2] for p in plan], delays, timemon.opening(cycles))
    return {"time": time, "v(fb)": fb, "v(xmon.charge)": charge}


def test_pulse_shift_known_answer_and_sign():
    plan = timemon.packet_plan()
    chosen = timemon.long_pulse_cycles(plan)

    # swap 0 shifts by +0.2 ps and swap 1 by -0.8 ps, and a reading moves by their mean
    table = delay_table({0: 5.0, 1: 5.1}, {0: 5.0002, 1: 5.0992}, chosen, plan)
    delay, shift = timemon.pulse_delays(table, plan, chosen, VDD)
    assert delay == pytest.approx(5050.0, abs=0.5)
    assert shift == pytest.approx(-0.3, abs=0.05)

    # the same shifts in the other swap states, and long pulses that end the charge early
    table = delay_table({0: 5.0, 1: 5.1}, {0: 4.9992, 1: 5.1002}, chosen, plan)
    assert timemon.pulse_delays(table, plan, chosen, VDD)[1] == pytest.approx(-0.3, abs=0.05)
    table = delay_table({0: 5.0, 1: 5.0}, {0: 4.998, 1: 4.998}, chosen, plan)
    assert timemon.pulse_delays(table, plan, chosen, VDD)[1] == pytest.approx(-2.0, abs=0.05)

    # a long pulse that lets the charge run on shows as a shift of nanoseconds
    table = delay_table({0: 5.0, 1: 5.0}, {0: 12.26, 1: 12.26}, chosen, plan)
    assert timemon.pulse_delays(table, plan, chosen, VDD)[1] == pytest.approx(7260.0, abs=1.0)


def test_pulse_shift_needs_both_pulses_and_the_charge():
    plan = timemon.packet_plan()
    chosen = timemon.long_pulse_cycles(plan)
    table = delay_table({0: 5.0, 1: 5.0}, {0: 5.0, 1: 5.0}, chosen, plan)
    with pytest.raises(timemon.BenchError, match="both pulses"):
        timemon.pulse_delays(table, plan, [], VDD)
    del table["v(xmon.charge)"]
    with pytest.raises(KeyError):
        timemon.pulse_delays(table, plan, chosen, VDD)


# -----------------------------------------------------------------------------
# Detector inputs as loads of ref and fb
# -----------------------------------------------------------------------------
def subckt_instances(path, name):
    """(instance, ports, cell) of each subcircuit instance of one subcircuit."""
    ports, lines = timemon.cell_devices(path, name)
    found = []
    for line in lines:
        words = line.split()
        words = [word for word in words if "=" not in word]
        found.append((words[0], words[1:-1], words[-1]))
    return ports, found


def gate_inputs(path, cell, pin):
    """Gate inputs that pin of cell reaches, pfd_dff expanded, as 'cell.port' counts."""
    _, instances = subckt_instances(path, cell)
    counts = {}
    for _, nodes, child in instances:
        # a kit device is counted by its terminal number
        if child.startswith("sky130_"):
            child_ports = [f"terminal{k}" for k in range(len(nodes))]
        else:
            child_ports = timemon.cell_devices(path, child)[0]
        for node, child_port in zip(nodes, child_ports):
            if node != pin:
                continue
            if child == "pfd_dff":
                for key, count in gate_inputs(path, child, child_port).items():
                    counts[key] = counts.get(key, 0) + count
            else:
                key = f"{child}.{child_port}"
                counts[key] = counts.get(key, 0) + 1
    return counts


@pytest.mark.parametrize("pin", ["ref", "fb"])
def test_load_stands_for_every_detector_gate_on_the_pin(pin):
    # the detector drives the clocks of two flops and one inverter from each input
    expected = {"pfd_nand3.b": 4, "pfd_inv.a": 1}
    assert gate_inputs(timemon.PFD_CELL, "pfd", pin) == expected

    # the load holds them as two double gates on input b and one inverter
    lines = timemon.detector_input(pin).splitlines()
    gates = [line.split() for line in lines if line.startswith("xld_")]
    assert sorted(words[-1] for words in gates) == ["load_inv", "load_nand3", "load_nand3"]
    assert all(words[2] == pin for words in gates if words[-1] == "load_nand3")
    assert next(words for words in gates if words[-1] == "load_inv")[1] == pin
    wire = [line.split() for line in lines if line.startswith(f"cw_{pin} ")]
    assert wire == [[f"cw_{pin}", pin, "0", "5f"]]


def test_switching_and_held_gates_take_their_lock_levels():
    gates = {words[0]: words[1:4] for words in
             (line.split() for line in timemon.detector_input("ref").splitlines())
             if words[0].startswith("xld_")}
    assert gates["xld_ref_switch"] == ["dvdd", "ref", "dvdd"]
    assert gates["xld_ref_held"] == ["0", "ref", "dvdd"]


def test_detector_gate_widens_every_device_but_its_length():
    text = timemon.detector_gate("pfd_nand3", "load_nand3", factor=2)
    lines = text.splitlines()
    assert lines[0] == ".subckt load_nand3 a b c y dvdd dvss"
    assert lines[-1] == ".ends load_nand3"
    devices = [dict(word.split("=") for word in line.split() if "=" in word)
               for line in lines[1:-1]]
    assert len(devices) == 6
    pfets = [d for d in devices if float(d["w"]) == pytest.approx(2.52)]
    nfets = [d for d in devices if float(d["w"]) == pytest.approx(3.8)]
    assert len(pfets) == 3 and len(nfets) == 3
    assert all(d["l"] == "0.15" for d in devices)
    assert [float(d["ad"]) for d in pfets] == pytest.approx([0.73] * 3)
    assert [float(d["pd"]) for d in nfets] == pytest.approx([8.76] * 3)
    assert "$" not in text

    # the inverter is taken as drawn
    inverter = timemon.detector_gate("pfd_inv", "load_inv")
    assert "w=1.26" in inverter and "w=0.64" in inverter


def test_missing_or_garbled_detector_cell_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(timemon, "PFD_CELL", tmp_path / "missing.spice")
    with pytest.raises(timemon.BenchError, match="can't read"):
        timemon.input_loads()

    cell = tmp_path / "pfd.spice"
    cell.write_text(".subckt pfd_inv a y dvdd dvss\nxp y a dvdd dvdd pfet w=1\n.ends pfd_inv\n")
    monkeypatch.setattr(timemon, "PFD_CELL", cell)
    with pytest.raises(timemon.BenchError, match="no subcircuit pfd_nand3"):
        timemon.input_loads()

    cell.write_text(".subckt pfd_nand3 a b c y dvdd dvss\n* no devices\n.ends pfd_nand3\n")
    with pytest.raises(timemon.BenchError, match="holds no devices"):
        timemon.detector_gate("pfd_nand3", "load_nand3")


def test_monitor_decks_load_ref_and_fb_after_the_monitor(tmp_path):
    env = timemon.Environment("header.spice", "cells.spice", tmp_path, VDD)
    decks = {"packets": timemon.packet_deck(env, timemon.packet_plan(), "data"),
             "stream": timemon.stream_deck(env, "data", 8, 150, 4)}
    for name, deck in decks.items():
        lines = deck.splitlines()
        monitor = lines.index(timemon.MONITOR.strip())
        for pin in ("ref", "fb"):
            loads = [k for k, line in enumerate(lines) if line.startswith(f"xld_{pin}_")]
            assert len(loads) == 3, name
            assert min(loads) > monitor, name
        # names of their own, so a netlist with the detector can hold them too
        assert ".subckt load_nand3 " in deck and ".subckt pfd_" not in deck

        # each nand3 stands for two of the detector's, the inverter for one
        for cell, widths in (("load_nand3", [2.52] * 3 + [3.8] * 3), ("load_inv", [1.26, 0.64])):
            block = deck[deck.index(f".subckt {cell} "):deck.index(f".ends {cell}")]
            found = [float(word[2:]) for word in block.split() if word.startswith("w=")]
            assert found == pytest.approx(widths), cell

    # the staircase holds ref and fb low, so it takes no load
    staircase = timemon.threshold_deck(env, [0.0, 1.0], [0, 0], "data")
    assert "xld_" not in staircase


# -----------------------------------------------------------------------------
# Decks and run settings
# -----------------------------------------------------------------------------
def instances_before_monitor(deck):
    """Subcircuit instances in netlist order up to the monitor, tmon expanded."""
    inside = [line.split()[0] for line in (ROOT / "cells" / "tmon.spice").read_text().splitlines()
              if line.lower().startswith("x")]
    names = []
    for line in deck.splitlines():
        if not line.lower().startswith("x"):
            continue
        name = line.split()[0].lower()
        names += inside if name == "xmon" else [name]
        if names[-1] == "xcomp":
            return names
    raise AssertionError("deck holds no monitor")


def test_every_deck_draws_the_same_mismatch(tmp_path):
    env = timemon.Environment("header.spice", "cells.spice", tmp_path, VDD)
    plan = timemon.packet_plan()
    decks = [timemon.packet_deck(env, plan, "data"),
             timemon.stream_deck(env, "data", 8, 150, 4),
             timemon.threshold_deck(env, [0.0, 1.0], [0, 0], "data")]
    orders = [instances_before_monitor(deck) for deck in decks]
    assert orders[0] == orders[1] == orders[2]
    assert orders[0][-3:] == ["xedge", "xpump", "xcomp"]


class DeckTaken(Exception):
    pass


def take_decks(monkeypatch):
    """Decks that timemon.simulate is given, each stopping its run by DeckTaken."""
    decks = {}

    def take(folder, name, deck, vectors, stop):
        decks[name] = deck
        raise DeckTaken(name)

    monkeypatch.setattr(timemon, "simulate", take)
    return decks


def step_control(deck):
    lines = deck.splitlines()
    option = next(line for line in lines if line.startswith("option "))
    tran = next(line for line in lines if line.startswith("tran ")).split()
    return option, tran[-1]


def test_stream_bench_runs_every_deck_on_one_step_control(tmp_path, monkeypatch):
    env = timemon.Environment("header.spice", "cells.spice", tmp_path, VDD)
    decks = take_decks(monkeypatch)
    with pytest.raises(DeckTaken):
        timemon.run_stream_part(env)
    monkeypatch.setattr(timemon, "measure_thresholds", lambda *args, **kwargs: ({}, 0.9))
    with pytest.raises(DeckTaken):
        timemon.run_stream_part(env)
    with pytest.raises(DeckTaken):
        timemon.run_stream(env, ideal_model(), 0.9)

    stream = step_control(decks["stream"])
    assert stream == step_control(decks["packets"])
    assert stream[0] == step_control(decks["threshold_near"])[0]
    assert stream == (f"option {timemon.STREAM_OPTIONS}", f"{timemon.STREAM_STEP:.3e}")

    # the reading bench keeps its own, tighter control
    reading = step_control(timemon.packet_deck(env, timemon.packet_plan(), "data"))
    assert reading == (f"option {timemon.TRAN_OPTIONS}", f"{timemon.MAX_STEP:.3e}")


def test_reading_bench_takes_its_staircase_looser(tmp_path, monkeypatch):
    env = timemon.Environment("header.spice", "cells.spice", tmp_path, VDD)
    decks = take_decks(monkeypatch)
    with pytest.raises(DeckTaken):
        timemon.run_reading_part(env)
    coarse = step_control(decks.pop("threshold_near"))
    assert coarse[0] == f"option {timemon.COARSE_OPTIONS}"
    assert timemon.COARSE_OPTIONS != timemon.TRAN_OPTIONS

    # other benches keep one control for both runs unless they ask
    with pytest.raises(DeckTaken):
        timemon.measure_packets(env, fine=False)
    assert step_control(decks.pop("threshold_coarse"))[0] == f"option {timemon.TRAN_OPTIONS}"

    monkeypatch.setattr(timemon, "measure_thresholds", lambda *args, **kwargs: ({}, 0.9))
    with pytest.raises(DeckTaken):
        timemon.run_reading_part(env)
    assert step_control(decks["packets"]) == (f"option {timemon.TRAN_OPTIONS}",
                                               f"{timemon.MAX_STEP:.3e}")
    assert "threshold_fine" not in decks


# -----------------------------------------------------------------------------
# Staircases about the likely step
# -----------------------------------------------------------------------------
def comparator(threshold_mv, swap_threshold_mv=None, vmid=0.864):
    """Stands in for run_staircase: a clean comparator, and the names of the runs."""
    swap_threshold_mv = threshold_mv if swap_threshold_mv is None else swap_threshold_mv
    runs = []

    def run(env, name, levels_mv, swaps, extra, options):
        runs.append((name, list(levels_mv)))
        bits = [int(level < swap_threshold_mv) if swap else int(level > threshold_mv)
                for level, swap in zip(levels_mv, swaps)]
        return bits, vmid

    return run, runs


def test_near_levels_sit_on_the_coarse_grid():
    assert set(timemon.NEAR_MV) <= set(timemon.COARSE_MV)
    middle = len(timemon.NEAR_MV) // 2
    assert timemon.LIKELY_MV == pytest.approx(
        0.5 * (timemon.NEAR_MV[middle - 1] + timemon.NEAR_MV[middle]))
    assert 2 * timemon.FINE_SPAN_MV == pytest.approx(np.diff(timemon.COARSE_MV)[0])


@pytest.mark.parametrize("threshold_mv, center_mv, names", [
    (2.2, 2.5, ["threshold_near"]),
    (-3.9, -2.5, ["threshold_near"]),
    (8.0, 7.5, ["threshold_near"]),
    (17.0, 17.5, ["threshold_near", "threshold_coarse"]),
    (-21.0, -22.5, ["threshold_near", "threshold_coarse"]),
])
def test_coarse_step_found_near_or_on_the_whole_staircase(tmp_path, monkeypatch, threshold_mv,
                                                          center_mv, names):
    env = timemon.Environment("header.spice", "cells.spice", tmp_path, VDD)
    run, runs = comparator(threshold_mv)
    monkeypatch.setattr(timemon, "run_staircase", run)
    levels, vmid = timemon.measure_thresholds(env, fine=False, likely=True)
    assert [name for name, _ in runs] == names
    assert levels[0] == levels[1] == pytest.approx(vmid + 1e-3 * center_mv)

    # without likely the whole staircase alone gives the same step
    run, runs = comparator(threshold_mv)
    monkeypatch.setattr(timemon, "run_staircase", run)
    assert timemon.measure_thresholds(env, fine=False)[0] == levels
    assert [name for name, _ in runs] == ["threshold_coarse"]


@pytest.mark.parametrize("thresholds_mv, names", [
    ((1.13, 1.37), ["threshold_near"]),
    ((4.9, 0.1), ["threshold_near"]),
    ((12.3, 12.1), ["threshold_near", "threshold_coarse", "threshold_fine"]),
    ((-0.4, -0.3), ["threshold_near", "threshold_coarse", "threshold_fine"]),
])
def test_fine_thresholds_near_or_after_the_coarse_step(tmp_path, monkeypatch, thresholds_mv, names):
    env = timemon.Environment("header.spice", "cells.spice", tmp_path, VDD)
    run, runs = comparator(*thresholds_mv)
    monkeypatch.setattr(timemon, "run_staircase", run)
    levels, vmid = timemon.measure_thresholds(env, fine=True, likely=True)
    assert [name for name, _ in runs] == names
    for swap in (0, 1):
        assert abs(1e3 * (levels[swap] - vmid) - thresholds_mv[swap]) <= 0.125 + 1e-9
    assert 1e3 * (levels[1] - levels[0]) == pytest.approx(thresholds_mv[1] - thresholds_mv[0],
                                                          abs=0.25)

    run, runs = comparator(*thresholds_mv)
    monkeypatch.setattr(timemon, "run_staircase", run)
    assert timemon.measure_thresholds(env, fine=True)[0] == levels


def test_threshold_outside_every_staircase_fails(tmp_path, monkeypatch):
    env = timemon.Environment("header.spice", "cells.spice", tmp_path, VDD)
    for fine in (False, True):
        run, runs = comparator(45.0)
        monkeypatch.setattr(timemon, "run_staircase", run)
        with pytest.raises(timemon.measure.MeasureError, match="outside the staircase"):
            timemon.measure_thresholds(env, fine=fine, likely=True)
        assert [name for name, _ in runs] == ["threshold_near", "threshold_coarse"]

    # one swap state beyond the fine staircase of its coarse step
    run, runs = comparator(2.2, 6.0)
    monkeypatch.setattr(timemon, "run_staircase", run)
    with pytest.raises(timemon.measure.MeasureError, match="fine staircase"):
        timemon.measure_thresholds(env, fine=True, likely=True)


def test_garbled_near_staircase_fails_without_falling_back(tmp_path, monkeypatch):
    env = timemon.Environment("header.spice", "cells.spice", tmp_path, VDD)
    runs = []

    def garbled(env, name, levels_mv, swaps, extra, options):
        runs.append(name)
        return [1, 0] * (len(levels_mv) // 2), 0.864

    monkeypatch.setattr(timemon, "run_staircase", garbled)
    for fine in (False, True):
        with pytest.raises(timemon.measure.MeasureError, match="clean step"):
            timemon.measure_thresholds(env, fine=fine, likely=True)
    assert runs == ["threshold_near", "threshold_near"]


def test_failed_near_run_is_not_read_as_a_miss(tmp_path, monkeypatch):
    env = timemon.Environment("header.spice", "cells.spice", tmp_path, VDD)
    names = []

    def broken(folder, name, deck, vectors, stop):
        names.append(name)
        raise timemon.BenchError(f"{name}: no waveform file")

    monkeypatch.setattr(timemon, "simulate", broken)
    for fine in (False, True):
        with pytest.raises(timemon.BenchError, match="threshold_near"):
            timemon.measure_thresholds(env, fine=fine, likely=True)
    assert names == ["threshold_near", "threshold_near"]

    # a bit caught between levels is a garbled run, not a miss
    def halfway(folder, name, deck, vectors, stop):
        time = np.linspace(0.0, stop, 400)
        return {"time": time, "v(vstair)": np.zeros_like(time),
                "v(bit)": np.full_like(time, 0.5 * VDD), "v(vmid)": np.full_like(time, 0.864)}

    monkeypatch.setattr(timemon, "simulate", halfway)
    with pytest.raises(timemon.measure.MeasureError, match="neither low nor high"):
        timemon.measure_thresholds(env, fine=False, likely=True)


def test_first_cycle_follows_one_whole_preset_period():
    # preset is released after a rising reference edge that follows at least
    # one whole preset ramp, and the first cycle opens one period later
    edges = [timemon.FIRST_REF + timemon.REF_PERIOD * k for k in range(8)]
    assert timemon.PRESET_EDGE in edges
    assert timemon.PRESET_EDGE >= timemon.FIRST_REF + timemon.REF_PERIOD
    assert timemon.FIRST_OPEN == pytest.approx(timemon.PRESET_EDGE + timemon.REF_PERIOD)
    assert timemon.LEAD_IN == sum(edge < timemon.FIRST_OPEN for edge in edges)
    rises = timemon.fb_rises([0, 0])
    assert rises[timemon.LEAD_IN] == pytest.approx(timemon.FIRST_OPEN)


def test_swap_is_raised_after_the_strobe_sample():
    plan = timemon.packet_plan()
    (time, level), = timemon.swap_changes(plan, VDD)
    first = next(k for k, p in enumerate(plan) if p[0] == 1)
    phase = time - timemon.opening(first - 1)
    assert level == VDD
    assert 20e-9 < phase < 30e-9


def test_mismatch_sample_from_seed(monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", "")
    assert not timemon.mismatch_sample()
    monkeypatch.setenv("SIGNOFF_SEED", "3")
    assert timemon.mismatch_sample()
    monkeypatch.delenv("SIGNOFF_SEED")
    assert not timemon.mismatch_sample()


def test_environment_incomplete_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(timemon.BenchError):
        timemon.environment()


@pytest.mark.parametrize("arguments", [["--streams"], ["--stream", "--stream"], ["stream"]])
def test_unknown_arguments_fail(arguments):
    with pytest.raises(timemon.BenchError, match="unknown arguments"):
        timemon.main(arguments)


def test_shorter_zero_discharge_offsets_reading():
    # a zero-reading discharge 0.2 % short raises the zero density by 0.2 %
    model = ideal_model(kick=0.1)
    model.zero_discharge = -0.002
    reading, _, _ = model_reading(model, 100.0)
    assert reading == pytest.approx(100.0 - 0.5 * 0.002 * 10000.0, abs=3.0)


def test_harness_freshness(tmp_path):
    source = tmp_path / "source.sv"
    executable = tmp_path / "harness"
    source.write_text("module m; endmodule\n")
    assert not timemon.fresh(executable, [source])

    executable.write_text("")
    os.utime(source, (1000, 1000))
    os.utime(executable, (2000, 2000))
    assert timemon.fresh(executable, [source])

    # a source edited after the build makes the harness stale
    os.utime(source, (3000, 3000))
    assert not timemon.fresh(executable, [source])


def test_missing_harness_source_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(timemon, "HARNESS_SOURCES", [tmp_path / "missing.sv"])
    monkeypatch.setattr(timemon, "ROOT", tmp_path)
    monkeypatch.setattr(timemon.tmon, "RTL", tmp_path / "missing.sv")
    with pytest.raises(tmon.MonitorError, match="missing source"):
        timemon.monitor_harness(tmp_path)
