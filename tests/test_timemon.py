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
    assert min(timemon.COARSE_MV) <= -60 and max(timemon.COARSE_MV) >= 60
    assert np.all(np.diff(timemon.COARSE_MV) > 0)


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
    presetr = np.where(time < 75.2e-9, VDD, 0.0)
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
    assert stream[0] == step_control(decks["threshold_coarse"])[0]
    assert stream == (f"option {timemon.STREAM_OPTIONS}", f"{timemon.STREAM_STEP:.3e}")

    # the reading bench keeps its own, tighter control
    reading = step_control(timemon.packet_deck(env, timemon.packet_plan(), "data"))
    assert reading == (f"option {timemon.TRAN_OPTIONS}", f"{timemon.MAX_STEP:.3e}")


def test_reading_bench_takes_its_staircase_looser(tmp_path, monkeypatch):
    env = timemon.Environment("header.spice", "cells.spice", tmp_path, VDD)
    decks = take_decks(monkeypatch)
    with pytest.raises(DeckTaken):
        timemon.run_reading_part(env)
    coarse = step_control(decks.pop("threshold_coarse"))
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
