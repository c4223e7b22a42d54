# =============================================================================
# test_logic.py      Logic bench: input, output parsing, checks and loop model
# =============================================================================

import math
import os
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import logic  # noqa: E402

CORNER = ROOT / "tests" / "cases" / "logic" / "tt_027C_1v80.toml"


def result_line(name="lock_a", **values):
    fields = {
        "lock_us": 18.0, "relock_us": -1.0, "locked_over": 0, "locked_error_max_ps": 12.0,
        "lock_cycles": 30000, "searches": 0, "band": 40, "band_first": 40, "icp": 7,
        "trim": 3, "trim_action": 0, "n": 24, "status": 0x7, "state": 7, "gain": 22,
        "step": 256, "reading": 0, "before_trim_ps": 11.0, "after_trim_ps": -0.5,
        "kvco_over_f": 0.29, "trim_step_ps": 4.0, "vctrl_v": 0.9, "end_us": 700.0, "action": 0, "points": "none",
    }
    fields.update(values)
    return f"case {name} " + " ".join(f"{k}={v}" for k, v in fields.items())


def parsed(name="lock_a", **values):
    return logic.parse_output(result_line(name, **values), [name])[name]


def case(kind, **values):
    item = {"name": "a", "kind": kind, "corner": "tt_027C_1v80", "n": 24, "seed": 1}
    item.update(values)
    return item


def outcome(checks):
    return {name.split(".", 1)[1]: ok for name, ok, _ in checks}


# -----------------------------------------------------------------------------
# Harness output
# -----------------------------------------------------------------------------
def test_parse_output_reads_every_field():
    result = parsed(lock_us=14.25, gain=17, points="-64:1600,-63:-4")
    assert result["lock_us"] == 14.25
    assert result["gain"] == 17
    assert result["points"] == [(-64, 400.0), (-63, -1.0)]


def test_parse_output_rejects_garbled_lines():
    with pytest.raises(logic.BenchError):
        logic.parse_output("lock_a lock_us=1", ["lock_a"])
    with pytest.raises(logic.BenchError):
        logic.parse_output(result_line().replace("gain=22", "gain=x"), ["lock_a"])
    with pytest.raises(logic.BenchError):
        logic.parse_output(result_line().replace(" gain=22", ""), ["lock_a"])
    with pytest.raises(logic.BenchError):
        logic.parse_output(result_line() + " extra=1", ["lock_a"])
    with pytest.raises(logic.BenchError):
        logic.parse_output(result_line().replace("points=none", "points=3;4"), ["lock_a"])


def test_parse_output_needs_every_case_once():
    with pytest.raises(logic.BenchError):
        logic.parse_output(result_line("lock_a"), ["lock_a", "lock_b"])
    with pytest.raises(logic.BenchError):
        logic.parse_output(result_line() + "\n" + result_line(), ["lock_a"])
    with pytest.raises(logic.BenchError):
        logic.parse_output("", ["lock_a"])


def test_parse_reset():
    assert logic.parse_reset("samples = 3206\nreset_unknowns = 0\n") == 0
    assert logic.parse_reset("samples = 10\nreset_unknowns = 5\n") == 5
    with pytest.raises(logic.BenchError):
        logic.parse_reset("samples = 3206\n")
    with pytest.raises(logic.BenchError):
        logic.parse_reset("samples = 0\nreset_unknowns = 0\n")


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------
def test_corner_file_loads():
    corner = logic.load_corner(CORNER)
    assert len(corner["knot_low"]) == logic.BANDS
    assert corner["vdd"] == pytest.approx(1.8)
    assert corner["up3_ua"] > corner["up0_ua"]


def test_corner_file_faults(tmp_path):
    text = CORNER.read_text()
    broken = {
        "no_table": text.replace("[detector]", "[detectors]"),
        "short_ring": text.replace("knot_high_mhz = [", "knot_high_mhz = [1.0, ", 1),
        "not_a_number": text.replace("up_slope", "up_slope = \"x\"\nunused", 1),
        "three_bits": re.sub(r"up_ua *= \[([^,]*),", "up_ua = [", text, count=1),
        "knots_swapped": text.replace("knot_low_mhz", "knot_x", 1).replace("knot_high_mhz", "knot_low_mhz", 1)
                             .replace("knot_x", "knot_high_mhz", 1),
        "taps_swapped": text.replace("low_v ", "high_x ", 1).replace("high_v ", "low_v ", 1).replace("high_x ", "high_v ", 1),
    }
    for name, content in broken.items():
        path = tmp_path / f"{name}.toml"
        path.write_text(content)
        with pytest.raises(logic.BenchError):
            logic.load_corner(path)
    path = tmp_path / "missing.toml"
    with pytest.raises(logic.BenchError):
        logic.load_corner(path)


def test_misses_format(tmp_path):
    path = tmp_path / "misses.txt"
    path.write_text("# header\n\nlock_a.trimmed  the reason\n")
    assert logic.load_misses(path) == {"lock_a.trimmed": "the reason"}
    path.write_text("lock_a trimmed\n")
    with pytest.raises(logic.BenchError):
        logic.load_misses(path)


def test_cases_reject_unknown_keys(tmp_path):
    path = tmp_path / "cases.toml"
    path.write_text('[[case]]\nname = "a"\nkind = "lock"\ncorner = "tt_027C_1v80"\nn = 24\nseed = 1\nofset_ps = 3\n')
    with pytest.raises(logic.BenchError):
        logic.load_cases(path)
    path.write_text('[[case]]\nname = "a"\nkind = "locks"\ncorner = "tt_027C_1v80"\nn = 24\nseed = 1\n')
    with pytest.raises(logic.BenchError):
        logic.load_cases(path)


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------
def test_lock_checks():
    assert all(outcome(logic.judge(case("lock"), parsed(), {})).values())
    failed = outcome(logic.judge(case("lock"), parsed(locked_over=2), {}))
    assert not failed["lock_window"]
    for after in (30.0, -30.0):
        assert not outcome(logic.judge(case("lock"), parsed(after_trim_ps=after), {}))["trimmed"]
    assert not outcome(logic.judge(case("lock"), parsed(lock_us=31.0), {}))["lock_time"]
    assert not outcome(logic.judge(case("lock"), parsed(lock_us=-1.0), {}))["locks"]
    assert not outcome(logic.judge(case("lock"), parsed(status=0xf), {}))["calibrated"]


def test_gain_checks():
    corner = {"tap_low_v": 0.8, "tap_high_v": 1.0}
    # 15 counts over 2 x 192 cycles x 0.2 V
    assert logic.nominal_gain(corner) == pytest.approx(0.19531, abs=1e-4)
    nominal = logic.ICP_NOMINAL
    good = parsed(icp=nominal, kvco_over_f=0.195, gain=15)
    assert all(outcome(logic.judge(case("gain"), good, corner)).values())
    doubled = parsed(icp=nominal, kvco_over_f=0.39, gain=30)
    assert not outcome(logic.judge(case("gain"), doubled, corner))["icp_follows"]
    halved = parsed(icp=nominal, kvco_over_f=0.098, gain=8)
    assert not outcome(logic.judge(case("gain"), halved, corner))["icp_follows"]
    assert not outcome(logic.judge(case("gain"), parsed(gain=9), corner))["count_span"]


def test_gain_reference_matches_the_rtl():
    text = (ROOT / "rtl" / "olomark_regs.sv").read_text()
    found = re.findall(r"gain_reference\s*<=\s*10'd(\d+);", text)
    assert [int(value) for value in found] == [logic.GAIN_REFERENCE]


def test_sweep_fit_known_line_in_both_orders():
    points = [(code, 20.0 - 4.0 * code + (1.5 if code == 5 else 0.0)) for code in range(-64, 64)]
    slope, residual = logic.sweep_fit(points)
    assert slope == pytest.approx(-4.0, abs=0.01)
    assert residual == pytest.approx(1.5, abs=0.05)
    slope_reversed, residual_reversed = logic.sweep_fit(list(reversed(points)))
    assert slope_reversed == pytest.approx(slope)
    assert residual_reversed == pytest.approx(residual)
    with pytest.raises(logic.BenchError):
        logic.sweep_fit([(3, 1.0), (3, 2.0)])


def test_sweep_checks():
    corner = {}
    text = ",".join(f"{code}:{int(4 * (20 - 4 * code))}" for code in range(-64, 64))
    good = parsed(points=text, trim=3, trim_action=3)
    assert all(outcome(logic.judge(case("sweep"), good, corner)).values())
    steep = ",".join(f"{code}:{int(4 * (20 - 8 * code))}" for code in range(-64, 64))
    assert not outcome(logic.judge(case("sweep"), parsed(points=steep, trim=3, trim_action=3), corner))["slope"]
    rising = ",".join(f"{code}:{int(4 * (20 + 4 * code))}" for code in range(-64, 64))
    assert not outcome(logic.judge(case("sweep"), parsed(points=rising, trim=3, trim_action=3), corner))["slope"]
    short = ",".join(f"{code}:0" for code in range(-64, 60))
    assert not outcome(logic.judge(case("sweep"), parsed(points=short), corner))["every_code"]


def test_monitor_and_range_checks():
    frozen = parsed(status=0x23, trim=0)
    assert all(outcome(logic.judge(case("monitor"), frozen, {})).values())
    moved = parsed(status=0x27, trim=5)
    assert not outcome(logic.judge(case("monitor"), moved, {}))["frozen"]
    flagged = parsed(status=0x10, lock_cycles=0, state=9)
    assert all(outcome(logic.judge(case("out_of_range"), flagged, {})).values())
    false_lock = parsed(status=0x3, lock_cycles=40, state=7)
    assert not any(outcome(logic.judge(case("out_of_range"), false_lock, {})).values())


# -----------------------------------------------------------------------------
# Loop model through the harness
# -----------------------------------------------------------------------------
@pytest.fixture(scope="module")
def harness(tmp_path_factory):
    built = os.environ.get("OLOMARK_LOGIC_HARNESS")
    if built:
        return Path(built)
    return logic.build_harness(tmp_path_factory.mktemp("logic_harness"))


def balanced_corner():
    """The tt corner with the down currents made equal to the up currents."""
    corner = logic.load_corner(CORNER)
    for bit in range(4):
        corner[f"down{bit}_ua"] = corner[f"up{bit}_ua"]
    corner["down_slope"] = corner["up_slope"]
    corner["down_curve"] = corner["up_curve"]
    return corner


def run_cases(harness, cases, corner=None):
    corner = balanced_corner() if corner is None else corner
    text = logic.harness_input(cases, {"tt_027C_1v80": corner})
    return logic.parse_output(logic.run_harness(harness, text), [c["name"] for c in cases])


def test_static_error_follows_offset_and_trim(harness):
    cases = [case("lock", name="plus", offset_ps=40.0), case("lock", name="minus", seed=2, offset_ps=-40.0)]
    results = run_cases(harness, cases)
    step = results["plus"]["trim_step_ps"]
    assert 3.0 < step < 5.0
    assert results["plus"]["before_trim_ps"] == pytest.approx(40.0, abs=1.0)
    assert results["minus"]["before_trim_ps"] == pytest.approx(-40.0, abs=1.0)
    assert results["plus"]["trim"] == pytest.approx(40.0 / step, abs=1.5)
    assert results["minus"]["trim"] == pytest.approx(-40.0 / step, abs=1.5)
    assert abs(results["plus"]["after_trim_ps"]) < 3.0


def test_gain_count_known_answer(harness):
    corner = balanced_corner()
    span = corner["tap_high_v"] - corner["tap_low_v"]
    results = run_cases(harness, [case("gain", name="g", n=12, kvco_over_f=0.29)])
    # 2 edges x 192 cycles x 0.29 per volt x the tap span
    assert results["g"]["gain"] == pytest.approx(2 * 192 * 0.29 * span, abs=2.0)
    assert results["g"]["kvco_over_f"] == pytest.approx(0.29, rel=0.02)


def test_gain_count_does_not_follow_the_feedback_pulse_width(harness):
    # fb is high for 4 + (N mod 4) ring periods, 4 to 7, and the count takes
    # both of its edges. A falling edge near a window's end moves one count.
    seeds = range(1, 9)
    counts = {}
    for high in (4, 7):
        corner = balanced_corner()
        corner["divider_high_cycles"] = high
        cases = [case("gain", name=f"s{seed}", n=24, seed=seed, kvco_over_f=0.29) for seed in seeds]
        results = run_cases(harness, cases, corner)
        counts[high] = [results[f"s{seed}"]["gain"] for seed in seeds]
    assert all(abs(short - long) <= 1 for short, long in zip(counts[4], counts[7]))
    assert abs(sum(counts[4]) - sum(counts[7])) <= 2


def test_icp_scaling_follows_the_model_rule(harness):
    ratios = (0.035, 0.10, 0.13, 0.17, 0.21, 0.26, 0.31, 0.37, 0.44, 0.52)
    cases = [case("gain", name=f"g{index}", n=24, seed=50 + index, kvco_over_f=ratio)
             for index, ratio in enumerate(ratios)]
    results = run_cases(harness, cases)
    counts = [results[f"g{index}"]["gain"] for index in range(len(ratios))]
    assert min(counts) < logic.GAIN_REFERENCE // 4 and max(counts) > 35
    for index, count in enumerate(counts):
        expected = fit.icp_code(count, nominal=fit.ICP_NOMINAL, reference=logic.GAIN_REFERENCE)
        assert results[f"g{index}"]["icp"] == expected, f"gain count {count}"
    # the rule by hand, with a half rounded up
    assert fit.icp_code(15, nominal=7, reference=15) == 7
    assert fit.icp_code(30, nominal=7, reference=15) == math.floor(7 * 15 / 30 + 0.5) == 4


def test_harness_rejects_bad_input(harness):
    for text in ("", "case a\nvdd 1.8\n", "case a\nband_low 1 2 3\nrun\n", "case a\nvdd x\nrun\n"):
        with pytest.raises(logic.BenchError):
            logic.run_harness(harness, text)
    corner = logic.load_corner(CORNER)
    good = logic.harness_input([case("gain", name="g")], {"tt_027C_1v80": corner})
    with pytest.raises(logic.BenchError):
        logic.run_harness(harness, good.replace("vdd ", "vddx "))
    with pytest.raises(logic.BenchError):
        logic.run_harness(harness, good.replace("knot_mid ", "knot_middle "))
    swapped = good.replace("tap_low_v ", "tap_x ").replace("tap_high_v ", "tap_low_v ").replace("tap_x ", "tap_high_v ")
    with pytest.raises(logic.BenchError):
        logic.run_harness(harness, swapped)


def test_divider_delay_moves_no_lock_point(harness):
    late = balanced_corner()
    late["divider_delay_ps"] = 3 * late["divider_delay_ps"]
    cases = [case("lock", name="d", offset_ps=30.0)]
    plain = run_cases(harness, cases)["d"]
    delayed = run_cases(harness, cases, late)["d"]
    assert delayed["before_trim_ps"] == pytest.approx(plain["before_trim_ps"], abs=1.0)


def test_drift_moves_the_ring_both_ways(harness):
    cases = [case("drift", name=name, drift_us=100.0, drift_pct=percent)
             for name, percent in (("up", 40.0), ("down", -40.0))]
    results = run_cases(harness, cases)
    assert results["up"]["band"] < results["up"]["band_first"]
    assert results["down"]["band"] > results["down"]["band_first"]


def test_jittered_ring_keeps_its_edges(harness):
    results = run_cases(harness, [case("lock", name="j", offset_ps=40.0, jitter_ps=3.0)])
    assert results["j"]["locked_over"] == 0
    assert results["j"]["locked_error_max_ps"] < 100.0
    assert results["j"]["before_trim_ps"] == pytest.approx(40.0, abs=2.0)
