# =============================================================================
# test_loop.py      Tests of the loop bench's counts, signs and comparisons
# =============================================================================
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import loop  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 20e-9
RATIO = 24
RING = PERIOD / RATIO


def ring_and_feedback(periods, delay=0.3e-9, start=5e-9):
    """Ring edges at 1200 MHz and a feedback edge after every periods[k] ring cycles."""
    total = sum(periods) + RATIO + 2
    ring = start + RING * np.arange(total)
    launches = np.cumsum([RATIO // 2] + list(periods))
    return ring, ring[launches] + delay


# -----------------------------------------------------------------------------
# Ring cycles a feedback period, feedback edges a reference cycle
# -----------------------------------------------------------------------------
def test_periods_of_ratio_cycles_count_right():
    ring, fb = ring_and_feedback([RATIO] * 6)
    assert loop.ring_cycles_per_feedback(ring, fb) == [RATIO] * 6


def test_period_one_cycle_long_is_counted():
    ring, fb = ring_and_feedback([RATIO, RATIO + 1, RATIO])
    assert loop.ring_cycles_per_feedback(ring, fb) == [RATIO, RATIO + 1, RATIO]


def test_feedback_edge_close_to_a_ring_edge_counts_right():
    # The delay wraps through a whole ring period from edge to edge.
    ring, fb = ring_and_feedback([RATIO] * 6, delay=RING)
    fb = fb + np.array([-1, 1, -1, 1, -1, 1, -1]) * 2e-12
    assert loop.ring_cycles_per_feedback(ring, fb) == [RATIO] * 6


def test_in_lock_holds_no_count_error():
    ring, fb = ring_and_feedback([RATIO] * 6, delay=0.0)
    ref = fb - 10e-12
    assert loop.count_errors(ring, fb, ref, RATIO) == 0


def test_reference_cycle_of_23_5_ring_periods_is_no_error():
    # A -400 ps step shortens one reference cycle to 23.5 ring periods, which
    # holds 23 or 24 ring edges depending on where it falls.
    ring, fb = ring_and_feedback([RATIO] * 8, delay=0.1 * RING)
    ref = fb.copy()
    ref[5:] -= 400e-12
    shortest = np.min(np.diff(ref)) / RING
    assert shortest == pytest.approx(23.52, abs=0.01)
    edges_in_cycle = [np.count_nonzero((ring >= a) & (ring < b)) for a, b in zip(ref, ref[1:])]
    assert min(edges_in_cycle) == 23
    assert loop.count_errors(ring, fb, ref, RATIO) == 0


def test_long_feedback_period_is_a_count_error():
    ring, fb = ring_and_feedback([RATIO, RATIO + 1, RATIO, RATIO])
    ref = fb[0] - 10e-12 + PERIOD * np.arange(len(fb))
    assert loop.count_errors(ring, fb, ref, RATIO) == 1


def test_missing_feedback_edge_is_a_count_error():
    ref = 10e-9 + PERIOD * np.arange(6)
    fb = np.delete(ref + 20e-12, 3)
    assert loop.feedback_per_reference(ref, fb) == [1, 1, 1, 0, 1, 1]


def test_second_feedback_edge_in_a_cycle_is_a_count_error():
    ref = 10e-9 + PERIOD * np.arange(6)
    fb = np.sort(np.append(ref + 20e-12, ref[2] + 5e-9))
    assert loop.feedback_per_reference(ref, fb) == [1, 1, 2, 1, 1, 1]


def test_reference_windows_follow_a_step():
    ref = np.array([0.0, 20e-9, 39.6e-9, 59.6e-9])
    windows = loop.reference_windows(ref)
    assert windows[0] == pytest.approx([-10e-9, 10e-9])
    assert windows[2] == pytest.approx([29.8e-9, 49.6e-9])
    assert windows[3] == pytest.approx([49.6e-9, 69.6e-9])


def test_reference_windows_need_ordered_edges():
    with pytest.raises(MeasureError):
        loop.reference_windows([20e-9, 10e-9])


# -----------------------------------------------------------------------------
# Pump charge against phase error
# -----------------------------------------------------------------------------
def test_charge_opposing_the_error_is_no_sign_error():
    errors = np.array([-13, 187, 110, -240, -150]) * 1e-12
    charges = np.array([0.0, 18e-15, 11e-15, -20e-15, -12e-15])
    assert loop.sign_errors(errors, charges, phase=-13e-12) == 0


def test_charge_of_the_wrong_sign_is_a_sign_error():
    errors = np.array([-13, 187, 110, -240, -150]) * 1e-12
    charges = np.array([0.0, 18e-15, -11e-15, -20e-15, -12e-15])
    assert loop.sign_errors(errors, charges, phase=-13e-12) == 1


def test_reversed_pump_is_a_sign_error_in_every_judged_cycle():
    errors = np.array([-13, 187, 110, -240, -150]) * 1e-12
    charges = -np.array([0.0, 18e-15, 11e-15, -20e-15, -12e-15])
    assert loop.sign_errors(errors, charges, phase=-13e-12) == 4


def test_error_near_the_run_phase_is_not_judged():
    errors = np.array([-13, 20, -45]) * 1e-12
    charges = np.array([1e-15, -1e-15, 1e-15])
    assert loop.sign_errors(errors, charges, phase=-13e-12) == 0


def test_sign_check_counts_from_the_run_phase():
    # 40 ps is late against zero but 60 ps early against the run's phase
    assert loop.sign_errors([40e-12], [-2e-15], phase=100e-12) == 0
    assert loop.sign_errors([40e-12], [2e-15], phase=100e-12) == 1


def test_sign_check_needs_a_charge_for_each_error():
    with pytest.raises(MeasureError):
        loop.sign_errors([1e-10, 2e-10], [1e-15], phase=0.0)


def test_cycle_charge_from_filter_voltages():
    c1, c2 = 24e-12, 1e-12
    ref = 10e-9 + PERIOD * np.arange(4)
    times = np.linspace(0, 90e-9, 9001)
    # 24 fC of up charge at the third edge, settled onto C1 and C2 alike
    step = np.where(times > ref[2] + 1e-9, 24e-15 / (c1 + c2), 0.0)
    zero = 0.85 + step
    vctrl = 0.85 + step
    charges = loop.cycle_charges(times, zero, vctrl, c1, c2, ref)
    assert charges == pytest.approx([0.0, 0.0, 24e-15, 0.0], abs=1e-18)


# -----------------------------------------------------------------------------
# Corrections and model agreement
# -----------------------------------------------------------------------------
def feedback_from_periods(deviations, first=10e-9):
    return first + np.concatenate(([0.0], np.cumsum(PERIOD + np.asarray(deviations))))


def test_corrections_remove_the_drift():
    drift = 18e-12
    deviations = [drift] * 4 + [drift - 70e-12, drift - 45e-12, drift + 140e-12]
    corrections, measured = loop.corrections(feedback_from_periods(deviations), PERIOD)
    assert measured == pytest.approx(drift, abs=1e-15)
    assert corrections == pytest.approx([-70e-12, -45e-12, 140e-12], abs=1e-15)


def test_corrections_need_unstepped_cycles():
    with pytest.raises(MeasureError):
        loop.corrections(feedback_from_periods([0.0] * 4), PERIOD)


def test_correction_twice_the_model_reads_100_pct():
    model = np.array([-70, -45, -28, 140, 90]) * 1e-12
    assert loop.correction_error_pct(2 * model, model) == pytest.approx(100.0)
    assert loop.correction_error_pct(model / 2, model) == pytest.approx(50.0)
    assert loop.correction_error_pct(model, model) == 0.0


def test_worst_correction_difference_in_both_orders():
    model = np.array([-100, 50, 0]) * 1e-12
    first = model + np.array([10, 30, 0]) * 1e-12
    second = model + np.array([30, 10, 0]) * 1e-12
    assert loop.correction_error_pct(first, model) == pytest.approx(30.0)
    assert loop.correction_error_pct(second, model) == pytest.approx(30.0)


def test_correction_tracks_of_unequal_length_fail():
    with pytest.raises(MeasureError):
        loop.correction_error_pct([1e-12, 2e-12], [1e-12])


def test_track_difference_is_a_share_of_the_step():
    model = np.array([1000, 600, 200, -100]) * 1e-12
    first = model + np.array([0, 50, -120, 10]) * 1e-12
    second = model + np.array([0, -120, 50, 10]) * 1e-12
    assert loop.track_difference_pct(first, model, 1e-9) == pytest.approx(12.0)
    assert loop.track_difference_pct(second, model, 1e-9) == pytest.approx(12.0)


def test_worst_tail_in_both_orders():
    head = [900e-12] * 10
    rising = head + list(np.linspace(-5e-12, 40e-12, 20))
    falling = head + list(np.linspace(40e-12, -5e-12, 20))
    assert loop.worst_tail(rising) == pytest.approx(40e-12)
    assert loop.worst_tail(falling) == pytest.approx(40e-12)
    assert loop.worst_tail(head + [-60e-12] + [1e-12] * 19) == pytest.approx(60e-12)


def test_worst_tail_needs_twenty_cycles():
    with pytest.raises(MeasureError):
        loop.worst_tail([0.0] * 19)


# -----------------------------------------------------------------------------
# Netlists and session commands
# -----------------------------------------------------------------------------
def test_settling_top_puts_one_feedback_model_in_place_of_ring_and_divider(tmp_path):
    text = loop.settling_top(tmp_path).read_text()
    lines = [line.split() for line in text.splitlines()]
    instances = {words[0]: words for words in lines if words and words[0].lower().startswith("x")}
    cells = [words[-1] for words in instances.values()]
    assert cells.count("feedback_fitted") == 1
    assert not {"vco", "divider", "buffer", "tmon", "vco_fitted", "divider_fitted"} & set(cells)
    assert "pfd" in cells and "cp" in cells and "bias" in cells
    assert instances["xload_ibias_mon"][1:3] == ["ibias_mon", "ibias_mon"]
    assert instances["xload_ibias_cmp"][1:3] == ["ibias_cmp", "ibias_cmp"]
    assert instances["xfeedback"][1:-1] == ["vctrl", "band0", "band1", "band2", "band3", "band4",
                                            "band5", "en", "ibias_vco", "n0", "n1", "n2", "n3",
                                            "n4", "fb", "avdd", "avss"]
    assert not any(words and words[0] == "cw_ring" for words in lines)
    assert not any("ring" in words[1:-1] for words in instances.values())
    assert any(words[:2] == [".subckt", "olomark_settling"] for words in lines)


def test_enable_rises_after_the_falling_reference_edge():
    setup = {"vdd": 1.8}
    found = {"fb": 30e-9, "rise_delay": 80e-12, "fall_delay": 70e-12}
    plan = loop.place_reference(setup, {}, found, 1e-9, 3, ((2, 200e-12),))
    rises = [t for (t, v), (_, before) in zip(plan["reference"][1:], plan["reference"][:-1])
             if v > before]
    # each listed rise is the end of a 100 ps source edge
    assert rises[0] - 50e-12 + found["rise_delay"] == pytest.approx(29e-9)
    assert rises[2] - rises[1] == pytest.approx(PERIOD + 200e-12)
    falling_at_pfd = 29e-9 - PERIOD / 2
    assert falling_at_pfd < plan["enable"] < falling_at_pfd + 0.5e-9
    assert plan["release"] < falling_at_pfd


@pytest.mark.parametrize("late", [1e-9, -1e-9])
def test_first_edges_follow_the_enable(late):
    ref = 10e-9 + PERIOD * np.arange(4)
    fb = np.concatenate(([1e-9], ref + late))
    edges = loop.first_edges(ref, fb, enable=2.5e-9)
    assert list(edges) == pytest.approx([ref[0], ref[0] + late])


def test_first_edges_are_empty_without_an_edge_after_the_enable():
    ref = 10e-9 + PERIOD * np.arange(2)
    assert loop.first_edges(ref, ref, enable=1e-6).size == 0


def test_loop_saves_every_detector_flop():
    assert loop.DETECTOR == fit.detector_vectors("xchip.xpfd")
    assert "v(xchip.xpfd.refq)" in loop.DETECTOR and "v(fine_ok)" in loop.DETECTOR


# -----------------------------------------------------------------------------
# Pump charge per unit of phase error
# -----------------------------------------------------------------------------
def test_charge_slope_known_answer():
    errors = np.array([250e-12, -250e-12, 100e-12])
    charges = 2e-15 + 40e-6 * errors
    assert fit.charge_slope(errors, charges) == pytest.approx(40e-6, rel=1e-9)


def test_charge_slope_same_in_both_orders():
    errors = np.array([-250e-12, 250e-12])
    charges = np.array([-8e-15, 12e-15])
    assert fit.charge_slope(errors, charges) == pytest.approx(fit.charge_slope(errors[::-1], charges[::-1]))
    assert fit.charge_slope(errors, charges) == pytest.approx(40e-6)


def test_reversed_charge_fails():
    with pytest.raises(fit.FitError):
        fit.charge_slope([250e-12, -250e-12], [-10e-15, 10e-15])


def test_charge_slope_needs_two_errors():
    with pytest.raises(fit.FitError):
        fit.charge_slope([250e-12, 250e-12], [10e-15, 10e-15])
    with pytest.raises(fit.FitError):
        fit.charge_slope([250e-12, -250e-12], [10e-15])


def placed(steps=()):
    found = {"fb": 30e-9, "rise_delay": 80e-12, "fall_delay": 70e-12}
    return loop.place_reference({"vdd": 1.8}, {"save": ["v(ref)"], "step": 1e-9}, found, 1e-9, 3, steps)


def test_prelude_stops_at_a_rising_feedback_edge_only():
    plan = {"save": ["v(ref)", "v(fb)", "v(fb_low)", "v(fb_high)"], "step": 1e-9, "stop": 37e-9}
    order = loop.prelude_commands(plan)
    assert order[0] == "save v(ref) v(fb) v(fb_low) v(fb_high)"
    assert order[1] == "stop when v(fb_low) > 0.5"
    assert order[2].startswith("tran")
    assert order[3:] == ["delete all", "stop when v(fb_high) > 0.5", "resume"]


def test_run_clears_the_prelude_stops_before_it_starts():
    order = loop.run_commands(placed(), 1.8)
    assert order[0].startswith("alter @vsource[")
    assert order[1].startswith("alter @vpfd_en[pwl] = [ ")
    assert order[2:4] == ["delete all", "save v(ref)"]
    assert order[4].startswith("tran")


def test_run_after_a_held_prelude_releases_the_monitor():
    plan = dict(placed(), release=200e-12)
    order = loop.run_commands(plan, 1.8, held=True)
    assert order[2] == "alter @vpreset[pwl] = [ 0.000000e+00 1.8 1.500000e-10 1.8 2.500000e-10 0 ]"
    assert order[3:5] == ["delete all", "save v(ref)"]
    assert not any("vpreset" in line for line in loop.run_commands(dict(plan, release=None), 1.8,
                                                                     held=True))


def test_probe_reference_is_high_after_its_one_rise():
    points = loop.probe_points(1.8)
    times = [t for t, _ in points]
    assert times == sorted(times)
    assert points[0] == (0.0, 1.8)
    rises = [t for (t, v), (_, before) in zip(points[1:], points[:-1]) if v > before]
    assert len(rises) == 1 and rises[0] < loop.PROBE_AFTER
    assert all(v == 1.8 for t, v in points if t >= rises[0])
    assert times[-1] > loop.EARLIEST + loop.START_LATE + loop.PREDICTION


def test_continued_reference_keeps_the_probe_ahead_of_the_run():
    probe = loop.probe_points(1.8)
    run = loop.place_reference({"vdd": 1.8}, {}, {"fb": 26.6e-9, "rise_delay": 80e-12,
                                                   "fall_delay": 70e-12}, 0.0, 3)["reference"]
    points = loop.continued_reference(probe, run)
    times = [t for t, _ in points]
    assert times == sorted(times) and len(set(times)) == len(times)
    assert points[:5] == probe[:5]
    assert points[-len(run) + 1:] == run[1:]


def test_continued_run_alters_its_sources_and_resumes():
    plan = dict(placed(((2, 200e-12),)), release=12e-9)
    order = loop.continue_commands(plan, 1.8)
    assert order[0].startswith("alter @vsource[pwl] = [ ")
    assert order[1].startswith("alter @vpfd_en[pwl] = [ ")
    assert order[2].startswith("alter @vpreset[pwl] = [ ")
    assert order[3:] == ["delete all", f"stop when time > {plan['stop']:.6e}", "resume"]


# -----------------------------------------------------------------------------
# Feedback period from the ring
# -----------------------------------------------------------------------------
def alternating_ring(short, long, count=20, start=1e-9):
    periods = [short if k % 2 else long for k in range(count)]
    return start + np.concatenate(([0.0], np.cumsum(periods)))


def test_feedback_period_is_ratio_ring_periods():
    edges = 1e-9 + RING * np.arange(12)
    assert loop.feedback_period(edges, edges[-1]) == pytest.approx(PERIOD)


def test_alternating_ring_periods_average_in_pairs():
    short, long = 829.5e-12, 835.1e-12
    expected = RATIO * (short + long) / 2
    for first in (short, long):
        second = long if first == short else short
        edges = alternating_ring(first, second, count=9)
        assert loop.feedback_period(edges, edges[-1]) == pytest.approx(expected, abs=1e-15)


def test_first_ring_period_is_left_out():
    edges = alternating_ring(RING, RING, count=8)
    edges[0] -= 100e-12
    assert loop.feedback_period(edges, edges[-1]) == pytest.approx(PERIOD)


def test_ring_edges_after_the_time_are_not_read():
    edges = alternating_ring(RING, RING, count=8)
    later = edges[-1] + 2 * RING * np.arange(1, 4)
    assert loop.feedback_period(np.concatenate((edges, later)), edges[-1]) == pytest.approx(PERIOD)


def test_too_few_ring_periods_fail():
    edges = alternating_ring(RING, RING, count=4)
    with pytest.raises(MeasureError):
        loop.feedback_period(edges, edges[-1])
    with pytest.raises(MeasureError):
        loop.feedback_period([], 10e-9)


def test_unstepped_reference_pulse_has_the_placed_edges():
    plan = placed()
    words = loop.reference_command(plan, 1.8).split()
    assert words[:4] == ["alter", "@vsource[pulse]", "=", "["]
    high, low, delay, rise, fall, width, period = (float(word) for word in words[4:11])
    assert (high, low, period) == (1.8, 0.0, pytest.approx(PERIOD))
    # source rises end half an edge after each placed rise
    first_rise = delay + rise + width + fall / 2
    assert first_rise == pytest.approx(plan["rises"][0])
    assert first_rise + 80e-12 == pytest.approx(30e-9 - 1e-9)
    assert delay + rise / 2 == pytest.approx(first_rise - PERIOD / 2)


def test_stepped_reference_is_a_pwl_of_its_own_edges():
    plan = placed(((2, 200e-12),))
    command = loop.reference_command(plan, 1.8)
    assert command.startswith("alter @vsource[pwl] = [ ")
    values = [float(word) for word in command.split("[ ")[1].rstrip(" ]").split()]
    assert values[0::2] == pytest.approx([t for t, _ in plan["reference"]])
    assert values[1::2] == pytest.approx([v for _, v in plan["reference"]])


def test_reference_over_one_command_line_fails():
    plan = placed(((2, 200e-12),))
    plan = dict(plan, reference=plan["reference"] * 200)
    with pytest.raises(loop.BenchError):
        loop.reference_command(plan, 1.8)


def test_circuit_holds_the_probe_sources_and_no_control_block():
    setup = {"vdd": 1.8, "header": "h.spice", "netlist": "n.spice"}
    plan = {"title": "prelude", "includes": [], "band": 41, "icp": 5, "reference": [(0.0, 1.8)],
            "enable": None, "release": None, "top_cell": "olomark", "loads": [], "ic": {"vctrl": 0.8},
            "stop_at_fb_after": 13e-9}
    lines = loop.circuit(setup, plan).splitlines()
    assert any(line.startswith("bfb_low fb_low 0") for line in lines)
    assert any(line.startswith("bfb_high fb_high 0") for line in lines)
    assert ".ic v(vctrl)=0.8" in lines
    assert not any(line.startswith((".control", "tran", "wrdata")) for line in lines)
    assert lines[-1] == ".end"
