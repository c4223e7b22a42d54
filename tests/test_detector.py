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


def bisection(frequency, target, bands=64):
    low, high = 0, bands - 1
    while low < high:
        middle = (low + high) // 2
        if frequency(middle) >= target:
            high = middle
        else:
            low = middle + 1
    return low


def counted(frequency):
    calls = []

    def read(band):
        calls.append(band)
        return frequency(band)
    return read, calls


def test_band_search_of_even_bands_lands_next_to_the_answer():
    # 29.5 MHz a band from 923.3 MHz at band 31: band 41 is the first at 1200 MHz
    read, calls = counted(lambda band: 923.3e6 + 29.5e6 * (band - 31))
    assert detector.band_search(read, 1200e6) == 41
    assert calls == [31, 47, 40, 41]


def test_band_search_agrees_with_bisection_on_uneven_bands():
    def frequency(band):
        return 600e6 + 4e6 * band + 0.2e6 * band ** 2 + (3e6 if band % 8 == 7 else 0.0)
    for target in np.linspace(590e6, 1900e6, 263):
        read, calls = counted(frequency)
        assert detector.band_search(read, target) == bisection(frequency, target)
        assert len(calls) <= 8


@pytest.mark.parametrize("target, band", [(100e6, 0), (5e9, 63)])
def test_band_search_beyond_the_range_ends_at_its_edge(target, band):
    assert detector.band_search(lambda b: 600e6 + 20e6 * b, target) == band


def test_band_search_on_a_flat_stretch_splits_plainly():
    def frequency(band):
        return 1000e6 if band < 40 else 1300e6
    assert detector.band_search(frequency, 1200e6) == 40


def test_band_search_of_a_garbled_frequency_fails():
    with pytest.raises(MeasureError):
        detector.band_search(lambda band: float("nan"), 1200e6)


def test_lock_voltage_of_a_known_band():
    # 1150, 1190, 1230 MHz at 0.76, 0.86, 0.96 V: 1200 MHz at 0.885 V
    voltage = detector.lock_voltage([0.76, 0.86, 0.96], [1150e6, 1190e6, 1230e6], 1200e6)
    assert voltage == pytest.approx(0.885, abs=1e-9)


def test_slope_of_a_known_band_at_its_lock_voltage():
    # f = 1.2 GHz + 400 MHz/V (v - 0.85) - 300 MHz/V2 (v - 0.85)^2
    voltages = [0.76, 0.86, 0.96]
    frequencies = [1.2e9 + 4e8 * (v - 0.85) - 3e8 * (v - 0.85) ** 2 for v in voltages]
    assert detector.slope_at(voltages, frequencies, 0.85) == pytest.approx(4e8, rel=1e-9)
    assert detector.slope_at(voltages, frequencies, 0.95) == pytest.approx(3.4e8, rel=1e-9)


def test_slope_of_unordered_points_fails():
    with pytest.raises(MeasureError):
        detector.slope_at([0.96, 0.86, 0.76], [1.23e9, 1.19e9, 1.15e9], 0.85)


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
        detector.Pump(None, 1.8, 0.9).cycles(table, [0.0] * 6)


# -----------------------------------------------------------------------------
# Pump balance in one paused run
# -----------------------------------------------------------------------------
class PlannedPump(detector.Pump):
    """A pump of known gain and zero, run edge by edge from its feedback plan.

    Every cycle at an offset carries its first-cycle kicks, after enable and
    after a step of the offset, on top of gain (offset - zero). The gain is
    outer_gain beyond knee_ps from the zero and scales with the pump code.
    The zero moves by trim_ps a trim code and by drift(volts).
    """

    def __init__(self, zero_ps, gain=70e-6, enable_kicks=(0.0, 0.0), step_kicks=(0.0,),
                 outer_gain=None, knee_ps=20.0, zeros=None, drift=None, trim_ps=4.0):
        super().__init__(None, 1.8, 0.9)
        self.zero_ps = zero_ps
        self.gain = gain
        self.outer_gain = gain if outer_gain is None else outer_gain
        self.knee_ps = knee_ps
        self.zeros = zeros or {}
        self.drift = drift or (lambda volts: 0.0)
        self.trim_ps = trim_ps
        self.enable_kicks = enable_kicks
        self.step_kicks = step_kicks
        self.started = False
        self.finished = False
        self.runs = 0
        self.icp, self.trim, self.volts = detector.ICP_CODE, 0, 0.9
        self.conditions = []
        self.moves = []

    def set_code(self, code):
        self.trim = code

    def set_icp(self, code):
        self.icp = code

    def start(self, offsets_ps):
        assert not self.started
        self.started = True
        self.runs += 1
        self.plan, self.conditions, self.volts = [], [], 0.9
        return self.extend(offsets_ps)

    def carry_on(self, offsets_ps):
        assert self.started
        return self.extend(offsets_ps)

    def extend(self, offsets_ps):
        assert list(offsets_ps[:len(self.plan)]) == self.plan, "a past edge was changed"
        assert len(offsets_ps) <= detector.RUN_EDGES
        self.conditions += [(self.icp, self.trim, self.volts)] * (len(offsets_ps) - len(self.plan))
        self.plan = list(offsets_ps)
        return self.plan

    def move(self, offsets_ps, volts, cycles):
        self.moves.append((len(self.plan), volts, cycles))
        self.volts = volts

    def finish(self):
        self.finished = True
        self.started = False

    def zero_at(self, icp, trim, volts):
        return self.zeros.get(icp, self.zero_ps) - self.trim_ps * trim + self.drift(volts)

    def charge(self, offset, icp, trim, volts):
        x = offset - self.zero_at(icp, trim, volts)
        if abs(x) <= self.knee_ps:
            value = self.gain * x
        else:
            value = math.copysign(self.gain * self.knee_ps + self.outer_gain * (abs(x) - self.knee_ps), x)
        return value * PS * icp / detector.ICP_CODE

    def cycles(self, table, plan):
        assert table == plan
        live = [k for k, offset in enumerate(plan) if offset is not detector.QUIET]
        edges, intervals, charges = (np.full(len(plan), np.nan) for _ in range(3))
        since_step = 0
        for position, edge in enumerate(live):
            edges[edge] = detector.FIRST_REF + PERIOD * edge
            intervals[edge] = plan[edge] * PS
            if position == 0:
                continue
            previous = plan[live[position - 1]]
            since_step = since_step + 1 if plan[edge] == previous else 0
            kick = self.enable_kicks[position - 1] if position - 1 < len(self.enable_kicks) else 0.0
            if position > 1 and since_step < len(self.step_kicks) and plan[edge] != plan[live[0]]:
                kick += self.step_kicks[since_step]
            charges[edge] = self.charge(plan[edge], *self.conditions[edge]) + kick * FC
        return edges, intervals, charges


class RecordingSession:
    def __init__(self):
        self.lines = []

    def run(self, lines):
        self.lines += lines


def feedback_points(line):
    values = [float(v) for v in line.split("= [")[1].split("]")[0].split()]
    return values[0::2], values[1::2]


def alter_line(lines, source):
    return [line for line in lines if line.startswith(f"alter @{source}[pwl]")][-1]


def feedback_rises(line):
    times, levels = feedback_points(line)
    return [0.5 * (times[k] + times[k + 1]) for k in range(len(times) - 1)
            if levels[k] == 0 and levels[k + 1] > 0]


def high_times(times, levels):
    rises = [0.5 * (times[k] + times[k + 1]) for k in range(len(times) - 1)
             if levels[k] == 0 and levels[k + 1] > 0]
    falls = [0.5 * (times[k] + times[k + 1]) for k in range(len(times) - 1)
             if levels[k] > 0 and levels[k + 1] == 0]
    return [fall - rise for rise, fall in zip(rises, falls)]


def test_unplanned_edges_come_before_any_edge_that_may_replace_them():
    session = RecordingSession()
    detector.Pump(session, 1.8, 0.9).set_planned([-20.0, 35.0])
    rises = feedback_rises(alter_line(session.lines, "vfb"))
    assert len(rises) == 2 + detector.SPARE_EDGES
    offsets = [(rise - detector.FIRST_REF - PERIOD * k) / PS for k, rise in enumerate(rises)]
    assert offsets[:2] == pytest.approx([-20.0, 35.0], abs=1e-3)
    assert all(offset < -1000.0 for offset in offsets[2:])
    assert all(later > earlier for earlier, later in zip(rises, rises[1:]))


def test_feedback_is_the_dividers_pulse_at_n24():
    # high for one clk2 period, 3.33 ns, not half the reference period
    session = RecordingSession()
    detector.Pump(session, 1.8, 0.9).set_planned([0.0, 10.0])
    widths = high_times(*feedback_points(alter_line(session.lines, "vfb")))
    assert widths[:2] == pytest.approx([3.3333e-9, 3.3333e-9], abs=1e-12)


def test_pump_deck_feedback_is_the_dividers_pulse(tmp_path):
    env = detector.timemon.Environment("header.spice", "cells.spice", tmp_path, 1.8)
    line = next(line for line in detector.pump_deck(env, 41, 0.9).splitlines()
                if line.startswith("vfb "))
    values = [float(v) for v in line.split("pwl(")[1].rstrip(")").split()]
    assert high_times(values[0::2], values[1::2]) == pytest.approx([3.3333e-9], abs=1e-12)


def test_pump_deck_leaves_the_filter_open(tmp_path):
    env = detector.timemon.Environment("header.spice", "cells.spice", tmp_path, 1.8)
    deck = detector.pump_deck(env, 41, 0.9).splitlines()
    moves = [line.split() for line in deck if line.startswith("rmove")]
    assert sorted(fields[2] for fields in moves) == ["vctrl", "xlpf.zero"]
    assert all(float(fields[3]) >= 1e12 for fields in moves)


def test_alter_leaves_out_the_cycles_already_run():
    session = RecordingSession()
    pump = detector.Pump(session, 1.8, 0.9)
    pump.ran = 40
    pump.set_planned([0.0] * 40 + [12.0])
    for source in ("vref", "vfb"):
        line = alter_line(session.lines, source)
        assert len(line) < detector.LINE_LIMIT
        assert len(feedback_rises(line)) == 1 + detector.SPARE_EDGES


def test_session_refuses_a_line_that_ngspice_would_drop(tmp_path):
    session = detector.Session.__new__(detector.Session)
    with pytest.raises(detector.BenchError):
        session.run(["alter @vfb[pwl] = [ " + "1e-09 0 " * 1200 + "]"])


def test_offset_beyond_the_limit_fails():
    with pytest.raises(MeasureError):
        detector.Pump(RecordingSession(), 1.8, 0.9).set_planned([-20.0, 1600.0])


def test_move_plans_quiet_cycles_before_it_runs():
    session = RecordingSession()
    pump = detector.Pump(session, 1.8, 0.9)
    pump.plan, pump.ran = [-20.0] * 4, 4
    pump.move([-20.0] * 4 + [detector.QUIET] * 3 + [0.0] * 2, 0.45, 3)
    lines = session.lines
    planned = next(k for k, line in enumerate(lines) if line.startswith("alter @vfb"))
    resume = lines.index("resume")
    assert planned < resume
    assert "alter vmove = 0.45000" in lines[:resume]
    assert "alter rmove_zero = 10" in lines[:resume]
    assert lines[resume + 1:] == ["alter rmove_vctrl = 1e+12", "alter rmove_zero = 1e+12"]
    stop = next(line for line in lines if line.startswith("stop when"))
    # last edge run at 65 ns, three quiet cycles, released 2.5 ns before the edge at 145 ns
    assert float(stop.split(">")[1]) == pytest.approx(142.5e-9, abs=1e-15)
    for source in ("vref", "vfb"):
        rises = feedback_rises(alter_line(lines, source))
        slots = np.round((np.array(rises) - detector.FIRST_REF) / PERIOD).astype(int)
        assert list(slots) == [7, 8] + list(range(9, 9 + detector.SPARE_EDGES)), source


def test_balance_inside_the_first_offsets_reads_three_points():
    pump = PlannedPump(-12.0)
    offsets, charges = pump.balance()
    assert np.allclose(offsets, np.array([-20.0, 0.0, 20.0]) * PS)
    assert pump.plan == [-20.0] * 4 + [0.0, 20.0]
    assert not pump.finished, "the run goes on to the window grid"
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


def test_settled_point_needs_two_cycles_of_its_own():
    pump = PlannedPump(-12.0)
    with pytest.raises(MeasureError):
        pump.settled([-20.0, -20.0, 0.0], [-20.0, -20.0, 0.0], 2)


def test_read_never_borrows_the_last_cycle_of_the_point_before():
    # the balance ends at +20 ps, so a read there agrees with that cycle at once
    pump = PlannedPump(-12.0)
    pump.balance()
    before = len(pump.plan)
    offset, charge, _, _ = pump.read(20.0)
    assert pump.plan[before:] == [20.0, 20.0]
    assert charge == pytest.approx(70e-6 * 32.0 * PS, rel=1e-9)


def test_read_after_a_move_runs_at_the_new_voltage():
    pump = PlannedPump(-12.0, drift=lambda volts: 100.0 * (volts - 0.9))
    pump.balance()
    before = len(pump.plan)
    _, charge, _, _ = pump.read(-12.0, volts=0.45)
    assert pump.moves == [(before, 0.45, detector.MOVE_CYCLES)]
    assert pump.plan[before:] == [detector.QUIET] * detector.MOVE_CYCLES + [-12.0] * 2
    assert charge == pytest.approx(70e-6 * 45.0 * PS, rel=1e-9)


# -----------------------------------------------------------------------------
# Other pump codes and the window grid
# -----------------------------------------------------------------------------
def test_code_balance_of_a_nearby_zero():
    pump = PlannedPump(-12.0, zeros={3: -25.0})
    balance = pump.balance()
    pump.finish()
    curve = pump.code_balance(3, balance)
    # a run of its own, settled at the first offset and one cycle at the second
    assert pump.runs == 2
    assert pump.plan == [-12.0] * 4 + [-32.0]
    crossing, slope = detector.zero_crossing(*curve)
    assert crossing == pytest.approx(-25.0 * PS, abs=1e-16)
    assert slope == pytest.approx(70e-6 * 3 / 9, rel=1e-9)
    assert (pump.icp, pump.trim) == (3, 0)


def test_code_balance_of_a_far_zero_settles_its_second_offset():
    pump = PlannedPump(-12.0, zeros={15: 80.0})
    balance = pump.balance()
    pump.finish()
    curve = pump.code_balance(15, balance)
    assert pump.plan == [-12.0] * 4 + [80.0, 80.0]
    crossing, slope = detector.zero_crossing(*curve)
    assert crossing == pytest.approx(80.0 * PS, abs=1e-16)
    assert slope == pytest.approx(70e-6 * 15 / 9, rel=1e-9)


def test_grid_point_near_the_balance_reads_once():
    pump = PlannedPump(-12.0, gain=55e-6, outer_gain=75e-6,
                       drift=lambda volts: 6.0 if volts > 1.0 else 0.0)
    balance = pump.balance()
    read = pump.grid_point(balance, -12.0 * PS, volts=1.35)
    assert read.cycles == 2
    assert read.zero == pytest.approx(-6.0 * PS, abs=0.05 * PS)
    # the balance ran edges 0 to 5, then the quiet cycles, then the read
    first = 6 + detector.MOVE_CYCLES
    assert read.before == pytest.approx(detector.FIRST_REF + PERIOD * first - 1e-9, abs=1e-15)


def test_grid_point_just_beyond_the_balance_reads_once():
    # 4 ps beyond the +20 ps offset, on the balance's own end segment
    pump = PlannedPump(-12.0, drift=lambda volts: 36.0 if volts > 1.0 else 0.0)
    balance = pump.balance()
    read = pump.grid_point(balance, -12.0 * PS, volts=1.35)
    assert read.cycles == 2
    assert read.zero == pytest.approx(24.0 * PS, abs=0.01 * PS)


def test_grid_point_far_outside_the_balance_is_read_again_at_its_zero():
    # 190 ps off, where the gain is 75 uA against the balance's 55 uA
    pump = PlannedPump(-12.0, gain=55e-6, outer_gain=75e-6,
                       drift=lambda volts: -190.0 if volts < 0.5 else 0.0)
    balance = pump.balance()
    read = pump.grid_point(balance, -12.0 * PS, volts=0.45)
    assert read.cycles == 4, "two reads of two cycles"
    assert read.zero == pytest.approx(-202.0 * PS, abs=3.0 * PS)
    assert [(volts, held) for _, volts, held in pump.moves] == [
        (0.45, detector.MOVE_CYCLES), (0.45, detector.REDRIVE_CYCLES)]
    first, _ = detector.shifted_zero(balance, -12.0 * PS, pump.charge(-12.0, 9, 0, 0.45))
    assert abs(first + 202.0 * PS) > 10.0 * PS, "one read alone would be far off"


def test_grid_point_follows_the_sign_of_the_drift():
    for drift in (-35.0, 35.0):
        pump = PlannedPump(0.0, drift=lambda volts, drift=drift: drift if volts < 0.5 else 0.0)
        balance = pump.balance()
        read = pump.grid_point(balance, 0.0, volts=0.45)
        assert read.zero == pytest.approx(drift * PS, abs=0.01 * PS)


class FakeGridPump:
    """Returns a known error for each voltage and a flat vctrl at that voltage."""

    def __init__(self, errors_ps, vctrl_error=0.0):
        self.errors_ps = errors_ps
        self.vctrl_error = vctrl_error
        self.volts = 0.9
        self.trim = None
        self.moves = []

    def set_code(self, code):
        self.trim = code

    def grid_point(self, curve, target, volts=None):
        if volts is not None:
            self.moves.append(volts)
            self.volts = volts
        time = np.linspace(0.0, 200e-9, 2001)
        level = self.volts + self.vctrl_error + 200e-6 * np.sin(2 * np.pi * time / PERIOD)
        zero = self.errors_ps[self.volts] * PS
        return detector.Read(zero, 70e-6, target, 0.0, {"time": time, "v(vctrl)": level},
                             np.array([105e-9, 125e-9]), 95e-9, 2)


def fake_trim():
    result = detector.Trim(5, 1, 0, 0, 0, 2, 256)
    return detector.Trimmed(result, [0, 5], {}, lambda trim: (-1e-12, 70e-6))


def test_window_points_read_every_voltage_at_the_trimmed_code():
    window = detector.window_voltages(1.8, 0.864)
    errors = {0.45: -41.0, 0.864: 2.0, 1.35: 24.5}
    pump = FakeGridPump(errors)
    points = detector.window_points(pump, 15, None, fake_trim(), window)
    assert pump.moves == [0.45, 0.864, 1.35]
    assert pump.trim == 5
    assert [(point.code, point.position) for point in points] == [
        (15, "low"), (15, "mid"), (15, "high")]
    assert [point.error / PS for point in points] == pytest.approx([-41.0, 2.0, 24.5])
    worst = detector.worst_error(points)
    assert (worst.position, worst.error) == ("low", pytest.approx(-41.0 * PS))


def test_window_points_fail_when_the_filter_is_not_at_its_point():
    pump = FakeGridPump({0.45: 0.0, 0.864: 0.0, 1.35: 0.0}, vctrl_error=2e-3)
    with pytest.raises(MeasureError):
        detector.window_points(pump, 9, None, fake_trim(), detector.window_voltages(1.8, 0.864))


def test_lock_point_reads_the_ripple_at_the_trimmed_code():
    pump = FakeGridPump({0.9: -2.5})
    predicted, zero, ripple = detector.lock_point(pump, None, fake_trim())
    assert (predicted, zero) == (pytest.approx(-1e-12), pytest.approx(-2.5e-12))
    assert ripple == pytest.approx(200e-6, rel=1e-2)
    assert pump.trim == 5


# -----------------------------------------------------------------------------
# Grid conversions
# -----------------------------------------------------------------------------
def test_curve_at_a_known_line_and_beyond_its_ends():
    offsets, charges = [-20 * PS, 0.0, 20 * PS], [-0.5 * FC, 0.5 * FC, 2.1 * FC]
    assert detector.curve_at(offsets, charges, -10 * PS) == pytest.approx(0.0, abs=1e-21)
    assert detector.curve_at(offsets, charges, 30 * PS) == pytest.approx(2.9 * FC, rel=1e-9)
    assert detector.curve_at(offsets, charges, -40 * PS) == pytest.approx(-1.5 * FC, rel=1e-9)
    assert detector.curve_at(offsets[::-1], charges[::-1], 30 * PS) == pytest.approx(2.9 * FC)


@pytest.mark.parametrize("offsets, charges", [([0.0], [1.0 * FC]), ([PS, PS], [0.0, FC]),
                                              ([0.0, PS], [FC])])
def test_curve_of_unusable_points_fails(offsets, charges):
    with pytest.raises(MeasureError):
        detector.curve_at(offsets, charges, 0.0)


def test_shifted_zero_converts_with_the_balance_gain():
    # 50 uA of gain: 1 fC more at the zero moves it 20 ps earlier
    curve = ([-20 * PS, 20 * PS], line([-20.0, 20.0], 50e-6, 0.0))
    zero, slope = detector.shifted_zero(curve, 0.0, 1.0 * FC)
    assert zero == pytest.approx(-20.0 * PS, abs=1e-16)
    assert slope == pytest.approx(50e-6)
    zero, _ = detector.shifted_zero(curve, 10 * PS, 0.0)
    assert zero == pytest.approx(10.0 * PS, abs=1e-16)


def test_shifted_zero_of_a_garbled_read_fails():
    curve = ([-20 * PS, 20 * PS], line([-20.0, 20.0], 50e-6, 0.0))
    with pytest.raises(MeasureError):
        detector.shifted_zero(curve, 0.0, float("nan"))


def test_outside_on_both_sides():
    curve = ([-20 * PS, 0.0, 20 * PS], [0.0, 1.0, 2.0])
    assert detector.outside(curve, -21 * PS) and detector.outside(curve, 21 * PS)
    assert not detector.outside(curve, 19 * PS)
    assert not detector.outside(curve, -39 * PS, 20 * PS)
    assert detector.outside(curve, 41 * PS, 20 * PS)


def test_scaled_curve_keeps_its_zero_and_scales_its_gain():
    curve = ([-20 * PS, 20 * PS], line([-20.0, 20.0], 90e-6, 4.0))
    zero, slope = detector.zero_crossing(*detector.scaled(curve, 3 / 9))
    assert zero == pytest.approx(4.0 * PS, abs=1e-16)
    assert slope == pytest.approx(30e-6, rel=1e-9)
    with pytest.raises(MeasureError):
        detector.scaled(curve, 0.0)


@pytest.mark.parametrize("first, step, second", [(-12.0, 3.2, 8.0), (-12.0, -3.2, -32.0),
                                                 (-12.0, 0.0, 8.0), (-12.0, -85.4, -97.0),
                                                 (5.0, 41.6, 47.0)])
def test_second_offset(first, step, second):
    assert detector.second_offset(first, step) == second


def test_second_offset_of_a_garbled_step_fails():
    with pytest.raises(MeasureError):
        detector.second_offset(0.0, float("nan"))


def test_window_voltages():
    assert detector.window_voltages(1.71, 0.80) == pytest.approx({"low": 0.45, "mid": 0.80,
                                                                  "high": 1.26})
    with pytest.raises(MeasureError):
        detector.window_voltages(1.8, 1.4)


def test_worst_error_in_both_orders():
    low = detector.Point(3, "low", 0.45, 0.45, -31e-12, 0.0, 2)
    high = detector.Point(15, "high", 1.35, 1.35, 24e-12, 0.0, 2)
    assert detector.worst_error([low, high]) is low
    assert detector.worst_error([high, low]) is low


@pytest.mark.parametrize("errors", [[], [1e-12, float("nan")]])
def test_worst_error_of_nothing_fails(errors):
    points = [detector.Point(9, "mid", 0.9, 0.9, error, 0.0, 2) for error in errors]
    with pytest.raises(MeasureError):
        detector.worst_error(points)


# -----------------------------------------------------------------------------
# Ring floor and idle currents
# -----------------------------------------------------------------------------
def test_floor_at_its_dc_value():
    table = {"v(xvco.floor)": np.array([1.13294, 1.0]), "v(ivco)": np.array([1.13293, 1.2])}
    assert detector.floor_offset(table) == pytest.approx(1e-5, abs=1e-9)


@pytest.mark.parametrize("floor", [0.8976, 1.1346, 1.1312])
def test_unsettled_floor_fails(floor):
    table = {"v(xvco.floor)": np.array([floor]), "v(ivco)": np.array([1.1329])}
    with pytest.raises(MeasureError):
        detector.floor_offset(table)


def test_ring_run_without_its_floor_fails():
    with pytest.raises(MeasureError):
        detector.floor_offset({"v(ivco)": np.array([1.1329])})


class IdleSession(RecordingSession):
    """Writes an operating point whose pump current is 16 nA a trim code and 1 nA a pump code."""

    def __init__(self, folder):
        super().__init__()
        self.folder = folder
        self.runs = 0

    def run(self, lines):
        super().run(lines)
        name = next((line.split()[1] for line in lines if line.startswith("wrdata")), None)
        if name is None:
            return
        self.runs += 1
        levels = {line.split()[1]: float(line.split()[3]) for line in self.lines
                  if line.startswith("alter v")}
        trim = sum(1 << k for k in range(7) if levels.get(f"vtrim{k}", 0) > 0.9)
        trim = trim - 128 if trim >= 64 else trim
        icp = sum(1 << k for k in range(4) if levels.get(f"vicp{k}", 0) > 0.9)
        current = 16e-9 * trim + 1e-9 * icp
        rows = "".join(f"{t:g} {current:g} 0.9 0 0 0.86\n" for t in (0.0, 1e-12, 2e-12))
        (self.folder / name).write_text("time i(vsense) v(vctrl) v(ref) v(fb) v(vmid)\n" + rows)


def test_idle_current_of_each_code_read_once(tmp_path):
    session = IdleSession(tmp_path)
    idle = detector.IdleCurrents(session, 1.8)
    assert idle.current(9, -3) == pytest.approx(-48e-9 + 9e-9)
    assert idle.current(3, 5) == pytest.approx(80e-9 + 3e-9)
    assert idle.current(9, -3) == pytest.approx(-39e-9)
    assert session.runs == 2


def test_unknown_arguments_fail():
    with pytest.raises(detector.BenchError):
        detector.main(["--window"])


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


# -----------------------------------------------------------------------------
# Planned edges
# -----------------------------------------------------------------------------
def pwl_pairs(text):
    values = [float(v) for v in text[len("pwl("):-1].split()]
    return values[0::2], values[1::2]


def test_reference_has_no_edge_in_a_quiet_cycle():
    plan = [0.0, 0.0, detector.QUIET, detector.QUIET, 15.0]
    times, levels = pwl_pairs(detector.reference_pwl(plan, 1.8))
    rises = [0.5 * (times[k] + times[k + 1]) for k in range(len(times) - 1)
             if levels[k] == 0 and levels[k + 1] > 0]
    assert rises == pytest.approx([5e-9, 25e-9, 85e-9], abs=1e-15)
    assert high_times(times, levels) == pytest.approx([10e-9] * 3, abs=1e-15)


def test_feedback_follows_its_offsets_both_ways():
    plan = [-20.0, detector.QUIET, 35.0]
    times, levels = pwl_pairs(detector.feedback_pwl(plan, 1.8))
    rises = [0.5 * (times[k] + times[k + 1]) for k in range(len(times) - 1)
             if levels[k] == 0 and levels[k + 1] > 0]
    assert rises == pytest.approx([5e-9 - 20e-12, 45e-9 + 35e-12], abs=1e-16)


def test_settled_far_point_within_its_share():
    # 18.76 and 18.06 fC agree within 5 % but not within 0.1 fC
    lengths = []
    for share in (detector.GRID_SHARE, 0.0):
        pump = PlannedPump(0.0, drift=lambda volts: -258.0 if volts < 0.5 else 0.0,
                           enable_kicks=(0.0, 0.0, 0.0, 0.7))
        plan = [0.0] * 4
        pump.start(plan)
        pump.volts = 0.45
        plan = pump.extend(plan + [0.0] * 2)
        _, charge, _, _ = pump.settled(plan, plan, 4, share=share)
        assert charge == pytest.approx(70e-6 * 258.0 * PS, rel=1e-9)
        lengths.append(len(pump.plan))
    assert lengths == [6, 7]


# -----------------------------------------------------------------------------
# Operating points
# -----------------------------------------------------------------------------
def test_operating_point_of_the_circuit_passes():
    detector.check_operating_point({"v(ref)": [1e-8], "v(fb)": [-2e-6], "i(vsense)": [-57e-9]})


@pytest.mark.parametrize("ref, fb, current", [(0.863, 0.0, 0.0), (0.0, 0.861, 0.0),
                                              (0.0, 0.0, 2.7e-3), (0.0, 0.0, -2.7e-3),
                                              (float("nan"), 0.0, 0.0)])
def test_operating_point_off_the_circuit_fails(ref, fb, current):
    with pytest.raises(MeasureError):
        detector.check_operating_point({"v(ref)": [ref], "v(fb)": [fb], "i(vsense)": [current]})


class OperatingPointSession(RecordingSession):
    """Writes a pump table whose first point is false until reset has been run, or always."""

    def __init__(self, folder, stay_false=False):
        super().__init__()
        self.folder = folder
        self.stay_false = stay_false

    def run(self, lines):
        super().run(lines)
        for line in lines:
            if line.startswith("wrdata"):
                name = line.split()[1]
                false = self.stay_false or "reset" not in self.lines
                ref, current = (0.834, 3.75e-3) if false else (1e-8, -1e-9)
                rows = "".join(f"{t:g} {current:g} 0.84 {ref:g} {ref:g} 0.9\n"
                               for t in (0.0, 5e-8, 1e-7))
                (self.folder / name).write_text("time i(vsense) v(vctrl) v(ref) v(fb) v(vmid)\n"
                                                + rows)


def test_false_operating_point_is_taken_again_from_a_fresh_deck(tmp_path):
    session = OperatingPointSession(tmp_path)
    pump = detector.Pump(session, 1.89, 0.84)
    pump.set_icp(15)
    pump.set_code(-3)
    table = pump.start([0.0] * 4)
    assert detector.own_state(table)
    after = session.lines[session.lines.index("reset"):]
    assert "alter vicp0 = 1.89" in after and "alter vtrim6 = 1.89" in after
    assert any(line.startswith("tran") for line in after)


def test_run_keeps_the_idle_current_of_its_own_operating_point(tmp_path):
    session = OperatingPointSession(tmp_path)
    pump = detector.Pump(session, 1.89, 0.84)
    pump.set_icp(15)
    pump.set_code(-3)
    pump.start([0.0] * 4)
    assert pump.idle_point == (15, -3, pytest.approx(-1e-9))
    idle = detector.IdleCurrents(session, 1.89)
    idle.add(pump.idle_point)
    before = list(session.lines)
    assert idle.current(15, -3) == pytest.approx(-1e-9)
    assert session.lines == before, "no operating point solved again"


def test_run_on_a_false_operating_point_keeps_no_idle_current(tmp_path):
    pump = detector.Pump(OperatingPointSession(tmp_path, stay_false=True), 1.89, 0.84)
    with pytest.raises(MeasureError):
        pump.start([0.0] * 4)
    assert pump.idle_point is None


def test_idle_current_that_is_not_finite_fails(tmp_path):
    idle = detector.IdleCurrents(IdleSession(tmp_path), 1.8)
    with pytest.raises(MeasureError):
        idle.add((9, 0, float("nan")))


def test_operating_point_false_after_a_fresh_deck_fails(tmp_path):
    pump = detector.Pump(OperatingPointSession(tmp_path, stay_false=True), 1.89, 0.84)
    with pytest.raises(MeasureError):
        pump.start([0.0] * 4)


def test_node_voltages_of_the_first_row(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text(" time ref xcp.dummy vsense#branch v(1)\n 0 1.2e-08 0.9012 1e-9 3\n 2e-16 0 0 0 0\n")
    assert detector.node_voltages(path) == {"ref": 1.2e-08, "xcp.dummy": 0.9012}


@pytest.mark.parametrize("text", ["", "time ref\n", "time ref xcp.dummy\n0 0.1\n",
                                  "time ref\n0 x\n", "step ref\n0 0.1\n", "time ref\n0 nan\n"])
def test_garbled_node_voltages_fail(tmp_path, text):
    path = tmp_path / "nodes.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        detector.node_voltages(path)


def test_missing_node_voltages_fail(tmp_path):
    with pytest.raises(MeasureError):
        detector.node_voltages(tmp_path / "none.txt")


def test_nodesets_come_before_the_options():
    deck = "title\nr1 a 0 1k\n\n.options reltol=1e-4\n.end\n"
    voltages = {f"n{k}": 0.1 * k for k in range(8)}
    lines = detector.with_nodesets(deck, voltages).splitlines()
    options = lines.index(".options reltol=1e-4")
    nodesets = [line for line in lines if line.startswith(".nodeset")]
    assert len(nodesets) == 2 and all(lines.index(line) < options for line in nodesets)
    assert "v(n7)=0.7" in nodesets[1]
    with pytest.raises(detector.BenchError):
        detector.with_nodesets("title\n.end\n", voltages)
