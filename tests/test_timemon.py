# =============================================================================
# test_timemon.py   Tests of the monitor packet measurements
# =============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import timemon_measure as measure          # noqa: E402
from model import tmon                     # noqa: E402

VDD = 1.8


# -----------------------------------------------------------------------------
# Helpers
# -----------------------------------------------------------------------------
def write_wrdata(path, time, *columns):
    rows = np.column_stack([x for column in columns for x in (time, column)])
    np.savetxt(path, rows)
    return path


def ideal_model(delay_ns=5.0, up=10e-3, down=10e-3, threshold=0.9):
    """Linear pump: up and down in V/ns, discharge 10 ns, sources exchange at the swap."""
    charge = {0: [up * delay_ns, up, 0.0, 0.0, 0.0],
              1: [-down * delay_ns, -down, 0.0, 0.0, 0.0]}
    zero = {0: [up * delay_ns, 0.0, 0.0], 1: [-down * delay_ns, 0.0, 0.0]}
    discharge = {0: [-10.0 * down, 0.0, 0.0], 1: [10.0 * up, 0.0, 0.0]}
    return measure.PacketModel(threshold, charge, zero, discharge, {0: threshold, 1: threshold})


def model_reading(model, interval_ps, v_start=0.9):
    swap = tmon.CYCLES // 2
    zero_bits = tmon.iterate(model.charge_zero, model.discharge, model.decide, 0,
                             tmon.CYCLES, v_start, swap_cycle=swap)
    bits = tmon.iterate(model.charge, model.discharge, model.decide, interval_ps,
                        tmon.CYCLES, v_start, swap_cycle=swap)
    quarter_ps, flags = tmon.reading_reference(zero_bits, bits)
    return quarter_ps / 4.0, flags, bits


# -----------------------------------------------------------------------------
# Waveform files
# -----------------------------------------------------------------------------
def test_read_wrdata_columns(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    path = write_wrdata(tmp_path / "a.txt", time, 2 * time, 3 * time)
    table = measure.read_wrdata(path, 2)
    assert table.shape == (11, 3)
    assert table[-1, 1] == pytest.approx(2e-9)
    assert table[-1, 2] == pytest.approx(3e-9)


def test_read_wrdata_rejects_bad_input(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    path = write_wrdata(tmp_path / "a.txt", time, time)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 2)
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "missing.txt", 1)
    garbled = tmp_path / "g.txt"
    garbled.write_text("0 0.1\n1e-9 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(garbled, 1)
    text = tmp_path / "t.txt"
    text.write_text("Error: no such vector\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(text, 1)


def test_logic_level():
    assert measure.logic_level(0.05, VDD) == 0
    assert measure.logic_level(1.75, VDD) == 1
    with pytest.raises(measure.MeasureError):
        measure.logic_level(0.9, VDD)


# -----------------------------------------------------------------------------
# Cycle samples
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


# -----------------------------------------------------------------------------
# Fits and thresholds
# -----------------------------------------------------------------------------
def test_fit_charge_recovers_surface():
    rng = np.random.default_rng(3)
    interval = rng.choice([-400, -200, 0, 200, 400], size=40)
    v = 0.9 + rng.uniform(-0.1, 0.1, size=40)
    truth = [0.05, 0.01, -0.002, 0.0005, 0.003]
    t, x = interval * 1e-3, v - 0.9
    step = truth[0] + truth[1] * t + (truth[2] + truth[3] * t) * x + truth[4] * x * x
    coefficients, rms = measure.fit_charge(interval, v, step, 0.9)
    assert np.allclose(coefficients, truth, atol=1e-9)
    assert rms < 1e-9


def test_fit_needs_enough_samples():
    with pytest.raises(measure.MeasureError):
        measure.fit_level([0.9, 0.91, 0.92], [0.1, 0.1, 0.1], 0.9)


def test_threshold_midpoint_and_sense():
    levels = [-2.0, -1.0, 0.0, 1.0, 2.0]
    assert measure.threshold(levels, [0, 0, 0, 1, 1], 0) == pytest.approx(0.5)
    assert measure.threshold(levels, [1, 1, 0, 0, 0], 1) == pytest.approx(-0.5)
    with pytest.raises(measure.MeasureError):
        measure.threshold(levels, [0, 0, 0, 1, 1], 1)


def test_threshold_rejects_garbled_staircase():
    levels = [-2.0, -1.0, 0.0, 1.0, 2.0]
    with pytest.raises(measure.MeasureError):
        measure.threshold(levels, [0, 1, 0, 1, 1], 0)
    with pytest.raises(measure.MeasureError):
        measure.threshold(levels, [0, 0, 0, 0, 0], 0)
    with pytest.raises(measure.MeasureError):
        measure.threshold([0.0, -1.0, 1.0], [0, 0, 1], 0)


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
    reading, flags, _ = model_reading(ideal_model(up=10.5e-3, down=10e-3), interval)
    assert not any(flags.values())
    assert reading == pytest.approx(interval, abs=3.0)


# -----------------------------------------------------------------------------
# Streams and readings
# -----------------------------------------------------------------------------
def test_mismatches():
    assert measure.mismatches([0, 1, 1, 0], [0, 1, 0, 0]) == 1
    with pytest.raises(measure.MeasureError):
        measure.mismatches([0, 1], [0, 1, 1])
    with pytest.raises(measure.MeasureError):
        measure.mismatches([], [])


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
