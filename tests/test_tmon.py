# =============================================================================
# test_tmon.py      Monitor reading: model, reference and RTL
# =============================================================================

import random
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import tmon  # noqa: E402

QUANTISATION_PS = 2.8
SEED = 20261220


@pytest.fixture(scope="module")
def harness(tmp_path_factory):
    return tmon.build_harness(tmp_path_factory.mktemp("tmon_harness"))


def start_states(count, seed):
    rng = random.Random(seed)
    return [rng.uniform(-tmon.DISCHARGE_PS, 0.0) for _ in range(count)]


def ideal_reading(interval_ps, zero_start, start, **options):
    zero_bits = tmon.ideal_bits(0.0, tmon.CYCLES, zero_start, swap_cycle=tmon.HALF, **options)
    bits = tmon.ideal_bits(interval_ps, tmon.CYCLES, start, swap_cycle=tmon.HALF, **options)
    return zero_bits, bits


# -----------------------------------------------------------------------------
# Packet iteration
# -----------------------------------------------------------------------------
def test_iterate_order_and_swap():
    calls = []

    def charge(interval, v, swap):
        calls.append(("charge", v, swap))
        return v + interval

    def decide(v, swap):
        calls.append(("decide", v, swap))
        return 1 if v > 0 else 0

    def discharge(v, swap):
        calls.append(("discharge", v, swap))
        return v - 10

    bits = tmon.iterate(charge, discharge, decide, 4, 3, -1, swap_cycle=2,
                        swap_map=lambda v: -v)
    assert bits == [1, 0, 1]
    assert calls == [
        ("charge", -1, 0), ("decide", 3, 0), ("discharge", 3, 0),
        ("charge", -7, 0), ("decide", -3, 0),
        ("charge", 3, 1), ("decide", 7, 1), ("discharge", 7, 1),
    ]


def test_iterate_rejects_bad_decision():
    with pytest.raises(tmon.MonitorError):
        tmon.iterate(lambda i, v, s: v, lambda v, s: v, lambda v, s: 2, 0.0, 4, 0.0)
    with pytest.raises(ValueError):
        tmon.iterate(lambda i, v, s: v, lambda v, s: v, lambda v, s: 0, 0.0, -1, 0.0)


def test_ideal_density_known():
    bits = tmon.ideal_bits(100.0, 1000, -5000.0)
    assert sum(bits) == 510
    bits = tmon.ideal_bits(-100.0, 1000, -5000.0)
    assert sum(bits) == 490


# -----------------------------------------------------------------------------
# Known intervals, both edge orders
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("interval_ps", [-400.0, -100.0, -37.0, 0.0, 37.0, 100.0, 400.0])
def test_reading_known_interval(interval_ps):
    starts = start_states(16, SEED + int(interval_ps))
    for zero_start, start in zip(starts[0::2], starts[1::2]):
        quarter_ps, flags = tmon.reading_reference(*ideal_reading(interval_ps, zero_start, start))
        assert abs(quarter_ps / 4.0 - interval_ps) <= QUANTISATION_PS
        assert not any(flags.values())


def test_reading_fine_grid_within_budget():
    rng = random.Random(SEED)
    worst = 0.0
    for step in range(41):
        interval_ps = -400.0 + 20.0 * step + rng.uniform(-5.0, 5.0)
        zero_start, start = start_states(2, SEED + step)
        quarter_ps, _ = tmon.reading_reference(*ideal_reading(interval_ps, zero_start, start))
        worst = max(worst, abs(quarter_ps / 4.0 - interval_ps))
    assert worst <= QUANTISATION_PS


def test_swap_cancels_pump_ratio():
    for ratio in (1.05, 0.95):
        for interval_ps in (400.0, -400.0):
            zero_start, start = start_states(2, SEED)
            swapped, _ = tmon.reading_reference(
                *ideal_reading(interval_ps, zero_start, start, ratio=ratio))
            assert abs(swapped / 4.0 - interval_ps) <= QUANTISATION_PS

            zero_bits = tmon.ideal_bits(0.0, tmon.CYCLES, zero_start, ratio=ratio)
            bits = tmon.ideal_bits(interval_ps, tmon.CYCLES, start, ratio=ratio)
            unswapped, _ = tmon.reading_reference(zero_bits, bits)
            assert abs(unswapped / 4.0 - interval_ps) > 10.0


def test_zero_reading_removes_delay():
    for delay_ps in (4300.0, 5800.0):
        zero_start, start = start_states(2, SEED)
        quarter_ps, flags = tmon.reading_reference(
            *ideal_reading(-250.0, zero_start, start, delay_ps=delay_ps))
        assert abs(quarter_ps / 4.0 + 250.0) <= QUANTISATION_PS
        assert not any(flags.values())


def test_healthy_stream_never_flags_over_density_range():
    for delay_ps in (3400.0, 6600.0):
        for ratio in (1.05, 0.95):
            for interval_ps in (-400.0, -130.0, 0.0, 170.0, 400.0):
                zero_start, start = start_states(2, SEED + int(interval_ps))
                _, flags = tmon.reading_reference(*ideal_reading(
                    interval_ps, zero_start, start, delay_ps=delay_ps, ratio=ratio))
                assert not flags["run"]


def test_bit_matrix_matches_ideal_bits():
    intervals = [-400.0, 37.0]
    starts = start_states(2, SEED)
    matrix = tmon.ideal_bit_matrix(intervals, starts, ratio=1.05)
    for row, interval_ps, start in zip(matrix, intervals, starts):
        expected = tmon.ideal_bits(interval_ps, tmon.CYCLES, start, swap_cycle=tmon.HALF,
                                   ratio=1.05)
        assert row.tolist() == expected
    with pytest.raises(ValueError):
        tmon.ideal_bit_matrix(intervals, starts[:1])


def test_quantisation_sweep_within_budget():
    worst, rms = tmon.quantisation_sweep([-400.0, -123.4, 0.0, 271.3, 400.0], 2, SEED)
    assert 0.0 <= rms <= worst <= QUANTISATION_PS


# -----------------------------------------------------------------------------
# RTL against reference
# -----------------------------------------------------------------------------
def rtl_cases():
    rng = random.Random(SEED)
    cases = []
    for interval_ps in (-400.0, -37.0, 37.0, 263.5, 400.0):
        zero_start, start = start_states(2, SEED + int(interval_ps))
        cases.append(ideal_reading(interval_ps, zero_start, start) + ((), ()))
    zero_start, start = start_states(2, SEED + 1)
    cases.append(ideal_reading(180.0, zero_start, start, ratio=1.05) + ((), ()))
    random_bits = [rng.randint(0, 1) for _ in range(2 * tmon.CYCLES)]
    cases.append((random_bits[:tmon.CYCLES], random_bits[tmon.CYCLES:], (), ()))
    cases.append(([0] * tmon.CYCLES, [1] * tmon.CYCLES, (), ()))
    cases.append(([1] * tmon.CYCLES, [0] * tmon.CYCLES, (), ()))
    zero_bits, bits = ideal_reading(-90.0, -2000.0, -7000.0)
    cases.append((zero_bits, bits, (0, 2047, 2048), (1, 1000, 1001, 4095)))
    return cases


@pytest.mark.parametrize("case", range(10))
def test_rtl_matches_reference(harness, case):
    zero_bits, bits, zero_missing, missing = rtl_cases()[case]
    expected = tmon.reading_reference(zero_bits, bits, zero_missing, missing)
    assert tmon.reading(zero_bits, bits, zero_missing, missing, harness=harness) == expected


def test_rtl_known_reading(harness):
    zero_start, start = start_states(2, SEED)
    quarter_ps, flags = tmon.reading(*ideal_reading(-400.0, zero_start, start), harness=harness)
    assert abs(quarter_ps + 1600) <= 4 * QUANTISATION_PS
    assert not any(flags.values())


def test_reading_builds_on_demand():
    zero_bits, bits = ideal_reading(100.0, -5000.0, -5000.0)
    assert tmon.reading(zero_bits, bits) == tmon.reading_reference(zero_bits, bits)


# -----------------------------------------------------------------------------
# Garbled streams
# -----------------------------------------------------------------------------
def test_random_stream_flagged():
    rng = random.Random(SEED)
    for _ in range(4):
        zero_bits, _ = ideal_reading(0.0, -5000.0, -5000.0)
        bits = [rng.randint(0, 1) for _ in range(tmon.CYCLES)]
        assert tmon.reading_reference(zero_bits, bits)[1]["run"]
        assert tmon.reading_reference(bits, zero_bits)[1]["run"]


@pytest.mark.parametrize("level", [0, 1])
def test_stuck_comparator_flagged(level):
    zero_bits, _ = ideal_reading(0.0, -5000.0, -5000.0)
    stuck = [level] * tmon.CYCLES
    assert tmon.reading_reference(zero_bits, stuck)[1]["run"]
    _, flags = tmon.reading_reference(stuck, zero_bits)
    assert flags["run"] and flags["zero"]


def test_stuck_zero_and_measurement_saturate():
    high, flags = tmon.reading_reference([0] * tmon.CYCLES, [1] * tmon.CYCLES)
    assert high == 32767 and flags["saturated"] and flags["zero"] and flags["run"]
    low, flags = tmon.reading_reference([1] * tmon.CYCLES, [0] * tmon.CYCLES)
    assert low == -32768 and flags["saturated"] and flags["zero"]


def test_zero_limit_both_sides():
    for delay_ps, flagged in ((2900.0, True), (3100.0, False), (6900.0, False), (7100.0, True)):
        zero_bits = tmon.ideal_bits(0.0, tmon.CYCLES, -5000.0, swap_cycle=tmon.HALF,
                                    delay_ps=delay_ps)
        bits = tmon.ideal_bits(0.0, tmon.CYCLES, -5000.0, swap_cycle=tmon.HALF)
        assert tmon.reading_reference(zero_bits, bits)[1]["zero"] is flagged


def test_missing_strobe_flagged_in_either_reading():
    zero_bits, bits = ideal_reading(50.0, -5000.0, -5000.0)
    assert not tmon.reading_reference(zero_bits, bits)[1]["strobe"]
    assert tmon.reading_reference(zero_bits, bits, zero_missing=[3000])[1]["strobe"]
    assert tmon.reading_reference(zero_bits, bits, missing=[3000])[1]["strobe"]


def test_run_flag_from_either_reading():
    zero_bits, bits = ideal_reading(50.0, -5000.0, -5000.0)
    garbled = list(bits)
    first_one = garbled.index(1, 100)
    garbled[first_one:first_one + 4] = [1, 1, 1, 1]
    assert tmon.reading_reference(zero_bits, garbled)[1]["run"]
    assert tmon.reading_reference(garbled, zero_bits)[1]["run"]
    assert not tmon.reading_reference(zero_bits, bits)[1]["run"]


# -----------------------------------------------------------------------------
# Malformed input
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("bad", [
    None,
    "01" * 2048,
    [0, 1] * 2047,
    [0, 1] * 2049,
    [0, 2] * 2048,
    [0.0, 1.0] * 2048,
])
def test_malformed_stream_raises(bad):
    good = [0, 1] * 2048
    with pytest.raises(ValueError):
        tmon.reading_reference(good, bad)
    with pytest.raises(ValueError):
        tmon.reading_reference(bad, good)
    with pytest.raises(ValueError):
        tmon.reading(good, bad, harness="/nonexistent")


def test_bad_missing_index_raises():
    good = [0, 1] * 2048
    with pytest.raises(ValueError):
        tmon.reading_reference(good, good, missing=[4096])


def test_missing_harness_raises():
    good = [0, 1] * 2048
    with pytest.raises(tmon.MonitorError):
        tmon.reading(good, good, harness="/nonexistent/olomark_tmon_harness")


def test_harness_rejects_garbled_line(harness):
    for text in ("", "0101\n", ("0" * 4096) + " " + ("2" * 4096) + "\n"):
        result = subprocess.run([str(harness)], input=text, capture_output=True, text=True)
        assert result.returncode != 0


# -----------------------------------------------------------------------------
# Interface timing against the monitor cells
# -----------------------------------------------------------------------------
def test_swap_and_preset_follow_the_monitor_cycles(harness):
    # The cells take swap between 30 and 40 ns of a cycle. The logic must
    # therefore raise it on the edge that samples the strobe of the last
    # unswapped cycle (counted bit 2047 after two settling cycles), which
    # benches/timemon.py reproduces in its stream run.
    trace = Path(harness).parent / "trace" / "olomark_tmon_trace"
    result = subprocess.run([str(trace)], capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    events = [line.split() for line in result.stdout.splitlines()]
    settle = 2
    swaps = [int(event[2]) for event in events if event[0] == "swap_rise"]
    assert swaps == [settle + tmon.HALF - 1] * 2
    releases = [int(event[1]) for event in events if event[0] == "preset_fall"]
    assert len(releases) == 2
    ends = [int(event[2]) for event in events if event[0] == "preset_rise"]
    assert ends == [settle + tmon.CYCLES - 1] * 2
    valid = [event for event in events if event[0] == "valid"]
    assert len(valid) == 1 and int(valid[0][3]) == 0
