# =============================================================================
# test_detector.py   Tests of the detector bench measurements
# =============================================================================

import math
import stat
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import detector                            # noqa: E402
from measure import MeasureError           # noqa: E402

PERIOD = 20e-9
PS = 1e-12
FC = 1e-15


# -----------------------------------------------------------------------------
# Zero crossing of the net charge
# -----------------------------------------------------------------------------
def line(offsets_ps, gain, zero_ps):
    """Charges of a pump of gain (A) whose zero lies at zero_ps."""
    return [gain * (offset - zero_ps) * PS for offset in offsets_ps]


def test_zero_of_a_known_line():
    offsets = [-20.0, 20.0]
    crossing, slope = detector.zero_crossing([o * PS for o in offsets], line(offsets, 70e-6, -13.0))
    assert crossing == pytest.approx(-13.0 * PS, abs=1e-16)
    assert slope == pytest.approx(70e-6, rel=1e-9)


def test_zero_outside_the_points_carries_the_end_segment():
    offsets = [-20.0, 0.0, 20.0]
    crossing, _ = detector.zero_crossing([o * PS for o in offsets], line(offsets, 58e-6, 31.0))
    assert crossing == pytest.approx(31.0 * PS, abs=1e-16)


def test_gain_does_not_move_the_zero():
    offsets = [-20.0, 20.0]
    low, _ = detector.zero_crossing([o * PS for o in offsets], line(offsets, 35e-6, 7.0))
    high, _ = detector.zero_crossing([o * PS for o in offsets], line(offsets, 70e-6, 7.0))
    assert low == pytest.approx(high, abs=1e-17)
    assert low == pytest.approx(7.0 * PS, abs=1e-16)


def test_shift_moves_the_zero_by_charge_over_gain():
    # 2.8 fC of extra source charge a cycle, 70 uA of gain: 40 ps earlier
    offsets = [-20.0, 20.0]
    crossing, _ = detector.zero_crossing([o * PS for o in offsets], line(offsets, 70e-6, 0.0),
                                         shift=2.8 * FC)
    assert crossing == pytest.approx(-40.0 * PS, abs=1e-15)


def test_piecewise_zero_uses_its_own_segment():
    # 50 uA between -20 and 0 ps, 80 uA above: the zero at -10 ps
    offsets = [-20 * PS, 0.0, 20 * PS]
    charges = [-0.5 * FC, 0.5 * FC, 2.1 * FC]
    crossing, slope = detector.zero_crossing(offsets, charges)
    assert crossing == pytest.approx(-10 * PS, abs=1e-16)
    assert slope == pytest.approx(50e-6, rel=1e-9)
    crossing, slope = detector.zero_crossing(offsets, charges, shift=-1.3 * FC)
    assert crossing == pytest.approx(10 * PS, abs=1e-16)
    assert slope == pytest.approx(80e-6, rel=1e-9)


def test_order_of_points_does_not_matter():
    offsets = [20 * PS, -20 * PS, 0.0]
    charges = [2.1 * FC, -0.5 * FC, 0.5 * FC]
    crossing, _ = detector.zero_crossing(offsets, charges)
    assert crossing == pytest.approx(-10 * PS, abs=1e-16)


def test_falling_charge_fails():
    offsets = [-20.0, 20.0]
    with pytest.raises(MeasureError):
        detector.zero_crossing([o * PS for o in offsets], line(offsets, -70e-6, 5.0))


@pytest.mark.parametrize("offsets, charges", [
    ([0.0], [1.0 * FC]),
    ([1 * PS, 1 * PS], [0.0, 1.0 * FC]),
    ([0.0, 1 * PS], [0.0, float("nan")]),
    ([0.0, 1 * PS, 2 * PS], [0.0, 1.0 * FC]),
])
def test_unusable_points_fail(offsets, charges):
    with pytest.raises(MeasureError):
        detector.zero_crossing(offsets, charges)


def test_static_error_of_a_code():
    balance = ([-20 * PS, 20 * PS], line([-20.0, 20.0], 70e-6, -10.0))
    # 14 nA more source current at the code: 0.28 fC a cycle, 4 ps earlier
    crossing, _ = detector.static_error(balance, 50e-9, 64e-9)
    assert crossing == pytest.approx(-14.0 * PS, abs=1e-15)


# -----------------------------------------------------------------------------
# Cycle charge
# -----------------------------------------------------------------------------
def pulse_current(edges, width, level, idle, stop, step=1e-12):
    time = np.arange(0.0, stop, step)
    current = np.full(time.size, idle)
    for edge in edges:
        current[(time >= edge) & (time < edge + width)] += level
    return time, current


def test_cycle_charge_of_a_known_pulse():
    # 70 uA for 100 ps plus 10 nA idle over 20 ns: 7 fC + 0.2 fC
    time, current = pulse_current([25e-9, 45e-9], 100e-12, 70e-6, 10e-9, 60e-9)
    charges = detector.cycle_charges(time, current, [25e-9, 45e-9], PERIOD)
    assert charges == pytest.approx([7.2 * FC, 7.2 * FC], rel=2e-3)


def test_cycle_charge_outside_the_run_fails():
    time, current = pulse_current([25e-9], 100e-12, 70e-6, 0.0, 30e-9)
    with pytest.raises(MeasureError):
        detector.cycle_charges(time, current, [25e-9], PERIOD)


# -----------------------------------------------------------------------------
# Ripple and spur
# -----------------------------------------------------------------------------
def test_fundamental_of_a_known_ripple():
    # 200 uV at the reference, a harmonic and a drift, which must all drop out
    time = np.linspace(0.0, 60e-9, 60001)
    phase = 2 * np.pi * time / PERIOD
    values = 0.9 + 200e-6 * np.cos(phase + 0.7) + 150e-6 * np.cos(2 * phase) + 1e3 * time * 1e-3
    assert detector.fundamental(time, values, 15e-9, PERIOD) == pytest.approx(200e-6, rel=1e-3)


def test_fundamental_is_amplitude_not_peak_to_peak():
    time = np.linspace(0.0, 40e-9, 40001)
    values = 1e-3 * np.sin(2 * np.pi * time / PERIOD)
    assert detector.fundamental(time, values, 0.0, PERIOD) == pytest.approx(1e-3, rel=1e-3)


def test_fundamental_outside_the_run_fails():
    time = np.linspace(0.0, 30e-9, 301)
    with pytest.raises(MeasureError):
        detector.fundamental(time, np.zeros(time.size), 15e-9, PERIOD)


def test_spur_of_a_hand_computed_case():
    # 350 MHz/V x 200 uV / (2 x 50 MHz) = 7e-4, or -63.098 dBc
    assert detector.spur_dbc(350e6, 200e-6, 50e6) == pytest.approx(-63.0980, abs=1e-4)


def test_spur_doubles_six_db_with_the_ripple():
    low = detector.spur_dbc(350e6, 100e-6, 50e6)
    high = detector.spur_dbc(350e6, 200e-6, 50e6)
    assert high - low == pytest.approx(20 * math.log10(2), abs=1e-9)


@pytest.mark.parametrize("kvco, ripple", [(0.0, 1e-4), (350e6, 0.0), (-1.0, 1e-4)])
def test_spur_without_gain_or_ripple_fails(kvco, ripple):
    with pytest.raises(MeasureError):
        detector.spur_dbc(kvco, ripple, 50e6)


def test_worst_in_both_orders():
    assert detector.worst([150e-6, 210e-6]) == 210e-6
    assert detector.worst([210e-6, 150e-6]) == 210e-6


@pytest.mark.parametrize("values", [[], [1.0, float("nan")], [float("inf")]])
def test_worst_of_nothing_fails(values):
    with pytest.raises(MeasureError):
        detector.worst(values)


# -----------------------------------------------------------------------------
# Ring
# -----------------------------------------------------------------------------
def test_ring_frequency_of_known_edges():
    edges = 0.3e-9 + np.arange(10) / 1.2e9
    value, settled = detector.ring_frequency(edges)
    assert value == pytest.approx(1.2e9, rel=1e-9)
    assert settled


def test_ring_frequency_uses_the_last_periods():
    # two long periods at the start, then 1.2 GHz
    edges = np.concatenate(([0.0, 1.0e-9, 2.0e-9], 2.0e-9 + np.arange(1, 9) / 1.2e9))
    value, settled = detector.ring_frequency(edges)
    assert value == pytest.approx(1.2e9, rel=1e-9)
    assert settled


def test_ring_frequency_drifting_run_is_unsettled():
    periods = 1e-9 * (1 + 0.01 * np.arange(9))
    value, settled = detector.ring_frequency(np.concatenate(([0.0], np.cumsum(periods))))
    assert not settled


def test_ring_frequency_short_run_is_unsettled():
    value, settled = detector.ring_frequency(np.arange(6) * 2e-9)
    assert value == pytest.approx(0.5e9, rel=1e-9)
    assert not settled


def test_lock_voltage_of_a_known_band():
    # 1150, 1190, 1230 MHz at 0.76, 0.86, 0.96 V: 1200 MHz at 0.885 V
    voltage = detector.lock_voltage([0.76, 0.86, 0.96], [1150e6, 1190e6, 1230e6], 1200e6)
    assert voltage == pytest.approx(0.885, abs=1e-9)


def test_lock_voltage_of_a_falling_band_fails():
    with pytest.raises(MeasureError):
        detector.lock_voltage([0.76, 0.86, 0.96], [1230e6, 1190e6, 1150e6], 1200e6)


# -----------------------------------------------------------------------------
# Simulator output
# -----------------------------------------------------------------------------
class FakeSession:
    """Stands in for the ngspice session and writes a given waveform file."""

    def __init__(self, folder, text):
        self.folder = folder
        self.text = text

    def run(self, lines):
        name = next(line.split()[1] for line in lines if line.startswith("wrdata"))
        if self.text is not None:
            (self.folder / name).write_text(self.text)


def test_missing_output_fails(tmp_path):
    with pytest.raises(MeasureError):
        detector.transient(FakeSession(tmp_path, None), "run.txt", ["v(vctrl)"], 1e-9, 1e-12, 1e-12)


@pytest.mark.parametrize("text", [
    "time v(vctrl)\n0 0.9\n1e-10 0.9\n",
    "time v(vctrl)\n0 0.9\n5e-10 x\n1e-9 0.9\n",
    "time v(ref)\n0 0.9\n5e-10 0.9\n1e-9 0.9\n",
    "time v(vctrl)\n0 0.9\n5e-10\n1e-9 0.9\n",
])
def test_garbled_output_fails(tmp_path, text):
    with pytest.raises(MeasureError):
        detector.transient(FakeSession(tmp_path, text), "run.txt", ["v(vctrl)"], 1e-9, 1e-12, 1e-12)


def test_run_with_a_missing_reference_edge_fails():
    time = np.arange(0.0, 100e-9, 10e-12)
    ref = np.where((time % PERIOD) < PERIOD / 2, 1.8, 0.0)
    table = {"time": time, "v(ref)": ref, "v(fb)": ref, "i(vsense)": np.zeros(time.size)}
    with pytest.raises(MeasureError):
        detector.Pump(None, 1.8).cycles(table, 6)


# -----------------------------------------------------------------------------
# Pump balance in one paused run
# -----------------------------------------------------------------------------
class PlannedPump(detector.Pump):
    """A pump of known gain and zero, run edge by edge from its feedback plan.

    Every cycle at an offset carries its first-cycle kicks, after enable and
    after a step of the offset, on top of gain (offset - zero).
    """

    def __init__(self, zero_ps, gain=70e-6, enable_kicks=(0.0, 0.0), step_kicks=(0.0,)):
        super().__init__(None, 1.8)
        self.zero_ps = zero_ps
        self.gain = gain
        self.enable_kicks = enable_kicks
        self.step_kicks = step_kicks
        self.plan = None
        self.finished = False

    def set_code(self, code):
        assert code == 0

    def start(self, offsets_ps):
        assert self.plan is None
        self.plan = list(offsets_ps)
        return self.plan

    def carry_on(self, offsets_ps):
        assert list(offsets_ps[:len(self.plan)]) == self.plan, "a past edge was changed"
        assert len(offsets_ps) <= detector.BALANCE_EDGES
        self.plan = list(offsets_ps)
        return self.plan

    def finish(self):
        self.finished = True

    def cycles(self, table, count):
        assert len(table) == count
        charges = [float("nan")]
        since_step = 0
        for edge in range(1, count):
            since_step = since_step + 1 if table[edge] == table[edge - 1] else 0
            kick = self.enable_kicks[edge - 1] if edge - 1 < len(self.enable_kicks) else 0.0
            if edge > 1 and since_step < len(self.step_kicks) and table[edge] != table[0]:
                kick += self.step_kicks[since_step]
            charges.append(self.gain * (table[edge] - self.zero_ps) * PS + kick * FC)
        return None, np.array(table) * PS, np.array(charges)


class RecordingSession:
    def __init__(self):
        self.lines = []

    def run(self, lines):
        self.lines += lines


def feedback_rises(line):
    values = [float(v) for v in line.split("= [")[1].split("]")[0].split()]
    times, levels = values[0::2], values[1::2]
    return [0.5 * (times[k] + times[k + 1]) for k in range(len(times) - 1)
            if levels[k] == 0 and levels[k + 1] > 0]


def test_unplanned_edges_come_before_any_edge_that_may_replace_them():
    session = RecordingSession()
    detector.Pump(session, 1.8).set_planned([-20.0, 35.0])
    rises = feedback_rises(session.lines[-1])
    assert len(rises) == detector.BALANCE_EDGES
    offsets = [(rise - detector.FIRST_REF - PERIOD * k) / PS for k, rise in enumerate(rises)]
    assert offsets[:2] == pytest.approx([-20.0, 35.0], abs=1e-3)
    assert all(offset < -1000.0 for offset in offsets[2:])
    assert all(later > earlier for earlier, later in zip(rises, rises[1:]))


def test_balance_inside_the_first_offsets_reads_three_points():
    pump = PlannedPump(-12.0)
    offsets, charges = pump.balance()
    assert np.allclose(offsets, np.array([-20.0, 0.0, 20.0]) * PS)
    assert pump.plan == [-20.0] * 4 + [0.0, 20.0]
    assert pump.finished
    crossing, slope = detector.zero_crossing(offsets, charges)
    assert crossing == pytest.approx(-12.0 * PS, abs=1e-16)
    assert slope == pytest.approx(70e-6, rel=1e-9)


def test_balance_outside_widens_in_the_same_run():
    pump = PlannedPump(-57.4)
    offsets, charges = pump.balance()
    assert pump.plan == [-20.0] * 4 + [0.0, 20.0] + [-69.0] * 2 + [-45.0]
    assert sorted(np.round(np.array(offsets) / PS, 6)) == [-69.0, -45.0, -20.0, 0.0, 20.0]
    crossing, _ = detector.zero_crossing(offsets, charges)
    assert crossing == pytest.approx(-57.4 * PS, abs=1e-16)


def test_balance_on_the_positive_side():
    pump = PlannedPump(43.0)
    offsets, charges = pump.balance()
    assert pump.plan[-3:] == [31.0, 31.0, 55.0]
    crossing, _ = detector.zero_crossing(offsets, charges)
    assert crossing == pytest.approx(43.0 * PS, abs=1e-16)


def test_kick_after_a_step_adds_a_cycle_at_the_widened_offset():
    # 0.3 fC on the first cycle after each step, read on the first cycle at 0 and 20 ps
    pump = PlannedPump(-57.4, step_kicks=(0.3,))
    pump.balance()
    widened = pump.plan[6:]
    assert widened[:-1] == [widened[0]] * 3
    assert widened[-1] == widened[0] + 2 * detector.BALANCE_WIDEN


def test_slow_start_adds_cycles_before_the_first_read():
    # 0.3 fC and 0.15 fC on the second and third cycles after enable
    pump = PlannedPump(-5.0, enable_kicks=(0.6, 0.3, 0.15, 0.02))
    offsets, charges = pump.balance()
    assert pump.plan[:6] == [-20.0] * 6
    assert charges[0] == pytest.approx((70e-6 * -15.0 * PS), abs=1e-19)


def test_alternating_cycles_are_read_as_their_mean():
    pump = PlannedPump(-12.0, enable_kicks=(0.15, -0.15, 0.15))
    offsets, charges = pump.balance()
    assert pump.plan == [-20.0] * 4 + [0.0, 20.0]
    assert charges[0] == pytest.approx(70e-6 * -8.0 * PS, abs=1e-20)
    crossing, _ = detector.zero_crossing(offsets, charges)
    assert crossing == pytest.approx(-12.0 * PS, abs=1e-16)


def test_pump_that_never_settles_fails():
    kicks = tuple(1.6 - 0.2 * k for k in range(8))
    pump = PlannedPump(0.0, enable_kicks=kicks)
    with pytest.raises(MeasureError):
        pump.balance()
    assert pump.plan == [-20.0] * (4 + detector.SETTLE_EXTRA), "a cycle run but never read"


def test_widened_offset_that_never_settles_fails():
    with pytest.raises(MeasureError):
        PlannedPump(-50.0, step_kicks=(0.0, 0.5, 1.0, 1.5, 2.0, 2.5)).balance()


@pytest.mark.parametrize("plan, count", [
    ([-20.0] * 4, 3),
    ([-20.0] * 4 + [0.0, 20.0, -62.0], 1),
    ([-20.0] * 4 + [0.0, 20.0, -62.0, -62.0, -62.0], 3),
])
def test_cycles_at_the_last_offset(plan, count):
    assert detector.repeats(plan) == count


# -----------------------------------------------------------------------------
# Trim through olomark_trim
# -----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def harness(tmp_path_factory):
    return detector.trim_harness(tmp_path_factory.mktemp("trim_harness"))


def plant(before_ps, step_ps, monitor_error_ps=0.0):
    """Static error against code and the monitor's reading of it, in quarter ps."""
    def error(code):
        return before_ps - step_ps * code

    def reading(code):
        return int(round(4 * (error(code) + monitor_error_ps))), 0

    return error, reading


def test_trim_of_a_small_error(harness):
    error, reading = plant(37.0, 4.2)
    result, codes, _ = detector.run_trim(harness, reading)
    assert codes == [0, 9]
    assert (result.code, result.readings, result.cal_done, result.cal_fail) == (9, 2, 1, 0)
    assert abs(error(result.code)) < 4.2


def test_trim_follows_a_reading_that_is_high(harness):
    # +37 ps untrimmed, the monitor 7 ps high: code 11 with -7 ps left
    error, reading = plant(37.0, 4.0, monitor_error_ps=7.0)
    result, _, _ = detector.run_trim(harness, reading)
    assert result.code == 11
    assert error(result.code) == pytest.approx(-7.0)


def test_trim_measures_the_step_after_a_large_move(harness):
    error, reading = plant(100.0, 5.0)
    result, codes, _ = detector.run_trim(harness, reading)
    assert codes == [0, 25]
    assert result.code == 20
    assert result.step == 320


def test_trim_of_a_negative_error(harness):
    error, reading = plant(-30.0, 4.0)
    result, _, _ = detector.run_trim(harness, reading)
    assert result.code < 0
    assert abs(error(result.code)) <= 2.0


def test_trim_stops_on_a_monitor_flag(harness):
    result, codes, _ = detector.run_trim(harness, lambda code: (40, 1))
    assert codes == [0]
    assert (result.code, result.flags, result.cal_done) == (0, 1, 0)


def test_trim_fails_at_the_end_of_its_range(harness):
    result, _, _ = detector.run_trim(harness, plant(400.0, 4.0)[1])
    assert result.cal_fail == 1
    assert result.code == 63


def test_garbled_reading_fails(harness):
    with pytest.raises(MeasureError):
        detector.run_trim(harness, lambda code: ("x", 0))


@pytest.mark.parametrize("text", ["", "request\n", "request 70\n", "done 1 2\n", "request 3\nrequest 4\n",
                                  "finished 3 1 0 0 0 2 256\n"])
def test_garbled_harness_output_fails(text):
    with pytest.raises(MeasureError):
        detector.parse_trim(text)


def test_harness_that_prints_garbage_fails(tmp_path):
    fake = tmp_path / "fake_harness"
    fake.write_text("#!/bin/sh\necho trim ok\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    with pytest.raises(MeasureError):
        detector.run_trim(fake, lambda code: (0, 0))


def test_flag_word_follows_the_rtl_order():
    flags = {"run": True, "zero": False, "strobe": True, "saturated": False}
    assert detector.flag_word(flags) == 0b0101


# -----------------------------------------------------------------------------
# Mismatch draw order
# -----------------------------------------------------------------------------
def instances(deck):
    return [line.split()[0].lower() for line in deck.splitlines()
            if line[:1].lower() == "x"]


def test_pump_deck_draws_the_monitor_as_its_packet_deck_does(tmp_path):
    env = detector.timemon.Environment("header.spice", "cells.spice", tmp_path, 1.8)
    packets = instances(detector.timemon.packet_deck(env, detector.timemon.packet_plan(), "out.txt"))
    pump = instances(detector.pump_deck(env, 41, 0.9))
    shared = packets.index("xmon") + 1
    assert pump[:shared] == packets[:shared]
    assert {"xpfd", "xcp", "xlpf", "xvco"} <= set(pump[shared:])
