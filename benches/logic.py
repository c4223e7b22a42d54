#!/usr/bin/env python3
# =============================================================================
# logic.py      Self-checking bench of the loop control logic
# =============================================================================

import math
import os
import re
import subprocess
import sys
import tempfile
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASE_FOLDER = ROOT / "tests" / "cases" / "logic"
RTL = ["olomark_logic", "olomark_seq", "olomark_band", "olomark_lock", "olomark_trim",
       "olomark_regs", "olomark_tmon"]

BANDS            = 64
LOCK_LIMIT_US    = 30.0
TRIM_LIMIT_PS    = 25.0
MONITOR_LIMIT_PS = 8.0
SWEEP_LIMIT_PS   = 400.0
CODES            = list(range(-64, 64))

# Gain count and Icp scaling
GAIN_MIN_COUNTS  = 10
GAIN_WINDOW      = 192
GAIN_REFERENCE   = 15
ICP_NOMINAL      = 9
GAIN_TOLERANCE   = 0.25
STEP_NOMINAL     = 256
STEP_TOLERANCE   = 0.1

# Status bits
LOCK, COARSE, CAL_DONE, CAL_FAIL, OUT_OF_RANGE = 0, 1, 2, 3, 4
FLAG_RUN, FLAG_ZERO, FLAG_STROBE, FLAG_SATURATED = 5, 6, 7, 8
LOSS_SEEN, SWEEP_STOPPED = 12, 15
STATE_HALT = 9

# Corner file keys
CORNER_KEYS = {
    "corner":   {"vdd": "vdd"},
    "taps":     {"low_v": "tap_low_v", "mid_v": "tap_mid_v", "high_v": "tap_high_v",
                 "mid_ohm": "hold_mid_ohm", "tap_ohm": "hold_tap_ohm"},
    "pump":     {"up_slope": "up_slope", "up_curve": "up_curve", "down_slope": "down_slope",
                 "down_curve": "down_curve", "trim_unit_na": "trim_unit_na"},
    "filter":   {"r_kohm": "r_kohm", "c1_pf": "c1_pf", "c2_pf": "c2_pf"},
    "detector": {"reset_ps": "reset_ps", "fine_late_ps": "fine_late_ps",
                 "fine_early_ps": "fine_early_ps", "coarse_late_ps": "coarse_late_ps",
                 "coarse_early_ps": "coarse_early_ps"},
    "divider":  {"delay_ps": "divider_delay_ps", "high_cycles": "divider_high_cycles"},
    "monitor":  {"delay_ns": "monitor_delay_ns", "gain": "monitor_gain",
                 "offset_ps": "monitor_offset_ps"},
}
PUMP_BITS = {"up_ua": "up{}_ua", "down_ua": "down{}_ua"}
KNOTS = {"knot_low_mhz": "knot_low", "knot_mid_mhz": "knot_mid", "knot_high_mhz": "knot_high"}

# Run length, stop and scripted action of each case kind
KINDS = {
    "lock":          {"stop": "track",  "run_us": 1500},
    "out_of_range":  {"stop": "time",   "run_us": 60},
    "offset":        {"stop": "track",  "run_us": 1500},
    "small_move":    {"stop": "track",  "run_us": 1500},
    "measured_step": {"stop": "track",  "run_us": 1500},
    "sweep":         {"stop": "track",  "run_us": 50000, "action": "sweep",   "action_after_us": 20},
    "sweep_stop":    {"stop": "track",  "run_us": 3000,  "action": "sweep",   "action_after_us": 20},
    "write_n":       {"stop": "track",  "run_us": 3000,  "action": "write_n", "action_after_us": 20},
    "monitor":       {"stop": "track",  "run_us": 1500},
    "gain":          {"stop": "coarse", "run_us": 60},
    "drift":         {"stop": "track",  "run_us": 4000,  "action": "drift",   "action_after_us": 20},
}

CASE_KEYS = {"name", "kind", "corner", "n", "seed", "offset_ps", "monitor", "ring_scale",
             "kvco_over_f", "trim_step_scale", "action_n", "drift_us", "drift_pct",
             "monitor_gain", "monitor_offset_ps", "monitor_zero_offset_ps", "jitter_ps", "about"}

RESULT_FIELDS = {
    "lock_us": float, "relock_us": float, "locked_over": int, "locked_error_max_ps": float,
    "lock_cycles": int, "searches": int, "band": int, "band_first": int, "icp": int,
    "trim": int, "trim_action": int, "n": int, "status": int, "state": int, "gain": int,
    "step": int, "reading": int, "before_trim_ps": float, "after_trim_ps": float,
    "kvco_over_f": float, "trim_step_ps": float, "vctrl_v": float, "end_us": float, "action": int,
    "points": str,
}


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Inputs
# -----------------------------------------------------------------------------
def number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def load_corner(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: {error}") from error
    flat = {}
    for table, keys in CORNER_KEYS.items():
        if table not in data:
            raise BenchError(f"{path}: no [{table}] table")
        for key, name in keys.items():
            if key not in data[table]:
                raise BenchError(f"{path}: [{table}] has no {key}")
            if not number(data[table][key]):
                raise BenchError(f"{path}: [{table}] {key} is not a number")
            flat[name] = data[table][key]

    # Pump current of each code bit
    for key, name in PUMP_BITS.items():
        values = data["pump"].get(key)
        if not isinstance(values, list) or len(values) != 4 or not all(number(v) and v > 0 for v in values):
            raise BenchError(f"{path}: [pump] {key} must hold 4 positive currents")
        for bit, value in enumerate(values):
            flat[name.format(bit)] = value

    # Ring knots
    ring = data.get("ring")
    if ring is None:
        raise BenchError(f"{path}: no [ring] table")
    for key, name in KNOTS.items():
        values = ring.get(key)
        if not isinstance(values, list) or len(values) != BANDS or not all(number(v) and v > 0 for v in values):
            raise BenchError(f"{path}: [ring] {key} must hold {BANDS} positive frequencies")
        flat[name] = values
    if any(not low < mid < high for low, mid, high in zip(flat["knot_low"], flat["knot_mid"], flat["knot_high"])):
        raise BenchError(f"{path}: a band is not faster at a higher tap")
    if not flat["tap_low_v"] < flat["tap_mid_v"] < flat["tap_high_v"]:
        raise BenchError(f"{path}: hold taps out of order")
    return flat


def load_cases(path):
    try:
        data = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"{path}: {error}") from error
    cases = data.get("case")
    if not cases:
        raise BenchError(f"{path}: no [[case]]")
    names = set()
    for case in cases:
        unknown = set(case) - CASE_KEYS
        if unknown:
            raise BenchError(f"{path}: unknown keys {sorted(unknown)} in {case.get('name')}")
        for key in ("name", "kind", "corner", "n", "seed"):
            if key not in case:
                raise BenchError(f"{path}: a case has no {key}")
        if case["kind"] not in KINDS:
            raise BenchError(f"{path}: {case['name']} has unknown kind {case['kind']}")
        if not re.fullmatch(r"[a-z0-9_]+", case["name"]) or case["name"] in names:
            raise BenchError(f"{path}: bad or repeated case name {case['name']}")
        names.add(case["name"])
    return cases


def load_misses(path):
    misses = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"{path}: {error}") from error
    for number, line in enumerate(lines, 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) != 2 or not re.fullmatch(r"[a-z0-9_]+\.[a-z0-9_]+", parts[0]):
            raise BenchError(f"{path}:{number}: expected 'case.check  reason'")
        misses[parts[0]] = parts[1]
    return misses


def harness_input(cases, corners):
    lines = []
    for case in cases:
        corner = corners[case["corner"]]
        values = dict(KINDS[case["kind"]])
        values.update({k: v for k, v in corner.items() if k not in KNOTS.values()})
        values.update({k: v for k, v in case.items() if k not in ("name", "kind", "corner", "about")})
        lines.append(f"case {case['name']}")
        for name in KNOTS.values():
            lines.append(f"{name} " + " ".join(f"{v:.8g}" for v in corner[name]))
        for key, value in values.items():
            lines.append(f"{key} {value}")
        lines.append("run")
    return "\n".join(lines) + "\n"


# -----------------------------------------------------------------------------
# Harness output
# -----------------------------------------------------------------------------
def parse_points(text):
    if text == "none":
        return []
    points = []
    for item in text.split(","):
        match = re.fullmatch(r"(-?\d+):(-?\d+)", item)
        if not match:
            raise BenchError(f"bad sweep point {item!r}")
        points.append((int(match.group(1)), int(match.group(2)) / 4.0))
    return points


def parse_output(text, names):
    results = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != "case":
            raise BenchError(f"unparsed harness line: {line!r}")
        name = words[1]
        if name in results:
            raise BenchError(f"case {name} reported twice")
        result = {}
        for word in words[2:]:
            key, _, value = word.partition("=")
            if key not in RESULT_FIELDS or not value:
                raise BenchError(f"case {name}: bad field {word!r}")
            try:
                result[key] = RESULT_FIELDS[key](value)
            except ValueError as error:
                raise BenchError(f"case {name}: bad value in {word!r}") from error
        missing = set(RESULT_FIELDS) - set(result)
        if missing:
            raise BenchError(f"case {name}: missing {sorted(missing)}")
        result["points"] = parse_points(result["points"])
        results[name] = result
    absent = [name for name in names if name not in results]
    if absent:
        raise BenchError(f"no result for {', '.join(absent)}")
    return results


# -----------------------------------------------------------------------------
# Checks
# -----------------------------------------------------------------------------
def bit(result, index):
    return bool(result["status"] >> index & 1)


def locked_checks(result):
    return [
        ("locks", result["lock_us"] > 0, f"lock flag at {result['lock_us']:.2f} us"),
        ("lock_window", result["locked_over"] == 0,
         f"{result['locked_over']} locked cycles at 100 ps or more, "
         f"largest {result['locked_error_max_ps']:.1f} ps"),
    ]


def trimmed_checks(result):
    after = result["after_trim_ps"]
    return [
        ("calibrated", bit(result, CAL_DONE) and not bit(result, CAL_FAIL),
         f"status 0x{result['status']:04x}"),
        ("trimmed", math.isfinite(after) and abs(after) <= TRIM_LIMIT_PS,
         f"static phase error {after:.2f} ps after trim, {result['before_trim_ps']:.2f} ps before"),
    ]


def sweep_fit(points):
    codes = [code for code, _ in points]
    readings = [reading for _, reading in points]
    count = len(points)
    mean_code = sum(codes) / count
    mean_reading = sum(readings) / count
    spread = sum((c - mean_code) ** 2 for c in codes)
    if spread == 0:
        raise BenchError("sweep points hold a single code")
    slope = sum((c - mean_code) * (r - mean_reading) for c, r in points) / spread
    residual = max(abs(r - mean_reading - slope * (c - mean_code)) for c, r in points)
    return slope, residual


def nominal_gain(corner):
    """Kvco/f at which the gain count equals GAIN_REFERENCE."""
    return GAIN_REFERENCE / (2 * GAIN_WINDOW * (corner["tap_high_v"] - corner["tap_low_v"]))


def judge(case, result, corner):
    kind = case["kind"]
    checks = []

    if kind == "lock":
        checks += locked_checks(result)
        checks.append(("lock_time", 0 < result["lock_us"] <= LOCK_LIMIT_US,
                       f"lock flag {result['lock_us']:.2f} us from reset"))
        checks += trimmed_checks(result)

    elif kind == "out_of_range":
        checks.append(("flagged", bit(result, OUT_OF_RANGE), f"status 0x{result['status']:04x}"))
        checks.append(("no_false_lock",
                       result["lock_cycles"] == 0 and not bit(result, COARSE) and result["state"] == STATE_HALT,
                       f"{result['lock_cycles']} locked cycles, state {result['state']}"))

    elif kind == "offset":
        if case.get("offset_ps", 0) > 250:
            checks.append(("cal_fail", bit(result, CAL_FAIL), f"status 0x{result['status']:04x}"))
            checks.append(("lock_window", result["locked_over"] == 0,
                           f"{result['locked_over']} locked cycles at 100 ps or more"))
        else:
            checks += locked_checks(result)
            checks += trimmed_checks(result)

    elif kind in ("small_move", "measured_step"):
        checks += trimmed_checks(result)
        true_step = 64 * result["trim_step_ps"]
        if kind == "small_move":
            checks.append(("nominal_step", result["step"] == STEP_NOMINAL,
                           f"step {result['step'] / 64:.2f} ps a code"))
        else:
            checks.append(("measured_step", abs(result["step"] - true_step) <= STEP_TOLERANCE * true_step,
                           f"step {result['step'] / 64:.2f} ps a code against {true_step / 64:.2f}"))

    elif kind == "sweep":
        points = result["points"]
        codes = [code for code, _ in points]
        checks.append(("every_code", codes == CODES, f"{len(points)} readings"))
        checks.append(("no_loss", result["searches"] == 0 and not bit(result, LOSS_SEEN),
                       f"{result['searches']} searches, status 0x{result['status']:04x}"))
        checks.append(("restored", result["trim"] == result["trim_action"],
                       f"trim {result['trim']} after, {result['trim_action']} before"))
        if len(points) >= 2:
            slope, residual = sweep_fit(points)
            true_slope = -result["trim_step_ps"]
            checks.append(("slope", abs(slope - true_slope) <= STEP_TOLERANCE * abs(true_slope),
                           f"{slope:.3f} ps a code against {true_slope:.3f}"))
            checks.append(("residual", residual <= MONITOR_LIMIT_PS, f"{residual:.2f} ps"))
        else:
            checks.append(("slope", False, "fewer than two readings"))

    elif kind == "sweep_stop":
        points = result["points"]
        last = points[-1][1] if points else 0.0
        checks.append(("stopped", bit(result, SWEEP_STOPPED) and abs(last) > SWEEP_LIMIT_PS
                       and len(points) < len(CODES), f"{len(points)} readings, last {last:.1f} ps"))
        checks.append(("restored", result["trim"] == result["trim_action"],
                       f"trim {result['trim']} after, {result['trim_action']} before"))

    elif kind == "write_n":
        checks.append(("relocks", 0 < result["relock_us"] <= LOCK_LIMIT_US,
                       f"lock flag {result['relock_us']:.2f} us after the write"))
        checks.append(("lock_window", result["locked_over"] == 0,
                       f"{result['locked_over']} locked cycles at 100 ps or more"))
        checks.append(("new_ratio", result["n"] == case["action_n"] and bit(result, LOCK),
                       f"N {result['n']}, status 0x{result['status']:04x}"))

    elif kind == "monitor":
        flags = result["status"] >> FLAG_RUN & 0xf
        checks.append(("flagged", flags != 0, f"monitor flags 0x{flags:x}"))
        checks.append(("frozen", result["trim"] == 0 and not bit(result, CAL_DONE),
                       f"trim {result['trim']}, status 0x{result['status']:04x}"))

    elif kind == "gain":
        ratio = result["icp"] * result["kvco_over_f"] / (ICP_NOMINAL * nominal_gain(corner))
        checks.append(("count_span", result["gain"] >= GAIN_MIN_COUNTS, f"{result['gain']} counts"))
        checks.append(("icp_follows", abs(ratio - 1.0) <= GAIN_TOLERANCE,
                       f"Icp code {result['icp']} at Kvco/f {result['kvco_over_f']:.3f} per volt, "
                       f"loop gain {ratio:.3f} of nominal"))

    elif kind == "drift":
        checks.append(("loss_seen", bit(result, LOSS_SEEN) and result["searches"] >= 1,
                       f"{result['searches']} searches, status 0x{result['status']:04x}"))
        checks.append(("relocks", 0 < result["relock_us"] <= LOCK_LIMIT_US and bit(result, LOCK),
                       f"lock flag {result['relock_us']:.2f} us after the loss"))
        checks.append(("new_band", result["band"] != result["band_first"],
                       f"band {result['band_first']} then {result['band']}, vctrl {result['vctrl_v']:.3f} V at the end"))
        checks.append(("lock_window", result["locked_over"] == 0,
                       f"{result['locked_over']} locked cycles at 100 ps or more"))

    return [(f"{case['name']}.{name}", ok, detail) for name, ok, detail in checks]


# -----------------------------------------------------------------------------
# Tools
# -----------------------------------------------------------------------------
def build_harness(folder):
    result = subprocess.run(["bash", str(ROOT / "tb" / "logic" / "build.sh"), str(folder)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"harness build failed:\n{result.stderr[-2000:]}")
    harness = Path(result.stdout.strip().splitlines()[-1])
    if not harness.is_file():
        raise BenchError(f"harness not found at {harness}")
    return harness


def run_harness(harness, text):
    result = subprocess.run([str(harness)], input=text, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"harness exit {result.returncode}: {result.stderr.strip()}")
    return result.stdout


def reset_test(folder):
    sources = [str(ROOT / "rtl" / f"{name}.sv") for name in RTL]
    image = folder / "reset.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb", *sources,
                            str(ROOT / "tb" / "logic" / "reset_tb.sv")],
                           capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"iverilog failed:\n{build.stderr[-2000:]}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    if run.returncode != 0:
        raise BenchError(f"vvp exit {run.returncode}: {run.stderr.strip()}")
    return parse_reset(run.stdout)


def parse_reset(text):
    found = re.findall(r"^reset_unknowns = (\d+)$", text, re.MULTILINE)
    samples = re.findall(r"^samples = (\d+)$", text, re.MULTILINE)
    if len(found) != 1 or len(samples) != 1 or int(samples[0]) == 0:
        raise BenchError("reset test printed no complete result")
    return int(found[0])


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main():
    start = time.process_time()
    folder = Path(os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_"))
    folder.mkdir(parents=True, exist_ok=True)

    cases = load_cases(CASE_FOLDER / "cases.toml")
    corners = {name: load_corner(CASE_FOLDER / f"{name}.toml")
               for name in sorted({case["corner"] for case in cases})}
    misses = load_misses(CASE_FOLDER / "misses.txt")

    harness = build_harness(folder / "harness")
    text = harness_input(cases, corners)
    (folder / "cases.txt").write_text(text)
    output = run_harness(harness, text)
    (folder / "results.txt").write_text(output)
    results = parse_output(output, [case["name"] for case in cases])

    checks = []
    for case in cases:
        outcome = judge(case, results[case["name"]], corners[case["corner"]])
        passed = all(ok for _, ok, _ in outcome)
        print(f"case {case['name']}: {'pass' if passed else 'fail'}")
        for name, ok, detail in outcome:
            listed = " (listed miss)" if not ok and name in misses else ""
            print(f"  {name}: {'pass' if ok else 'fail'}{listed}, {detail}")
        checks += outcome

    known = {name for name, _, _ in checks}
    stale = sorted(set(misses) - known)
    if stale:
        raise BenchError(f"misses.txt names checks that do not exist: {', '.join(stale)}")
    failed = [name for name, ok, _ in checks if not ok]
    unlisted = [name for name in failed if name not in misses]
    for name in failed:
        if name in misses:
            print(f"listed miss: {name}: {misses[name]}")
    for name in sorted(set(misses) - set(failed)):
        print(f"listed miss now passing: {name}")

    unknowns = reset_test(folder)

    lock_time = {}
    for n in (12, 24):
        name = f"lock_tt_n{n}"
        if name not in results:
            raise BenchError(f"the lock time case {name} is missing")
        lock_time[n] = results[name]["lock_us"]
    gains = [results[case["name"]]["gain"] for case in cases if case["kind"] == "gain"]

    print(f"checks = {len(checks)}")
    print(f"misses = {len(failed) - len(unlisted)}")
    for n, value in lock_time.items():
        print(f"lock_us_n{n} = {value:.3f}")
    if gains:
        print(f"gain_count_min = {min(gains)}")
    print(f"reset_unknowns = {unknowns}")
    print(f"failures = {len(unlisted)}")
    print(f"bench_cpu_s = {time.process_time() - start + child_cpu():.1f}")


def child_cpu():
    usage = os.times()
    return usage.children_user + usage.children_system


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
