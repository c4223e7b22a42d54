# =============================================================================
# tmon.py      Time-monitor bit streams and readings
# =============================================================================

import atexit
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "olomark_tmon.sv"
HARNESS_SOURCE = ROOT / "tb" / "tmon" / "harness.cpp"
BUILD_SCRIPT = ROOT / "tb" / "tmon" / "build.sh"
HARNESS_NAME = "olomark_tmon_harness"
HARNESS_VARIABLE = "OLOMARK_TMON_HARNESS"

# -----------------------------------------------------------------------------
# Reading constants (must match rtl/olomark_tmon.sv)
# -----------------------------------------------------------------------------
CYCLES       = 4096
HALF         = 2048
WEIGHT_SHIFT = 21          # two halves of triangle sum 2^20 each
SCALE        = 625         # 40000 / 64, quarter ps per unit density
SCALE_SHIFT  = 15          # 21 - 6
ZERO_LIMIT   = 419430      # 0.2 x 2^21, zero density outside 0.3 to 0.7
RUN_LIMIT    = 4
READING_MAX  = 32767
READING_MIN  = -32768

DELAY_PS     = 5000.0
DISCHARGE_PS = 10000.0

FLAG_NAMES = ("run", "zero", "strobe", "saturated")


class MonitorError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Packet iteration
# -----------------------------------------------------------------------------
def iterate(charge, discharge, decide, interval_ps, cycles, v_start,
            swap_cycle=None, swap_map=None):
    if isinstance(cycles, bool) or not isinstance(cycles, int) or cycles < 0:
        raise ValueError(f"cycles must be a non-negative integer, got {cycles!r}")
    if swap_cycle is not None and (not isinstance(swap_cycle, int) or swap_cycle < 0):
        raise ValueError(f"swap_cycle must be a non-negative integer, got {swap_cycle!r}")

    v = v_start
    bits = []
    for cycle in range(cycles):
        swap = 1 if swap_cycle is not None and cycle >= swap_cycle else 0
        if cycle == swap_cycle and swap_map is not None:
            v = swap_map(v)

        v = charge(interval_ps, v, swap)
        decision = decide(v, swap)
        if decision not in (0, 1) or isinstance(decision, float):
            raise MonitorError(f"decide returned {decision!r} at cycle {cycle}")
        bit = int(decision)
        if bit:
            v = discharge(v, swap)
        bits.append(bit)
    return bits


def ideal_bits(interval_ps, cycles, v_start, swap_cycle=None, delay_ps=DELAY_PS,
               discharge_ps=DISCHARGE_PS, ratio=1.0):
    """Ideal first-order modulator, its state in ps of charge.

    The state stays in (-discharge_ps, 0] once settled, so start states for
    quantisation studies are drawn from there. ratio is the pump's source over
    sink current, and the two exchange roles at the swap.
    """
    def charge(interval, v, swap):
        gain = 1.0 if swap else ratio
        return v + gain * (delay_ps + interval)

    def discharge(v, swap):
        gain = ratio if swap else 1.0
        return v - gain * discharge_ps

    def decide(v, swap):
        return 1 if v > 0.0 else 0

    return iterate(charge, discharge, decide, interval_ps, cycles, v_start,
                   swap_cycle=swap_cycle)


# -----------------------------------------------------------------------------
# Stream checks
# -----------------------------------------------------------------------------
def _check_stream(bits, name):
    if bits is None or isinstance(bits, (str, bytes)):
        raise ValueError(f"{name} must be a sequence of 0 and 1, got {type(bits).__name__}")
    values = list(bits)
    if len(values) != CYCLES:
        raise ValueError(f"{name} holds {len(values)} bits, expected {CYCLES}")
    for index, value in enumerate(values):
        if isinstance(value, float) or value not in (0, 1):
            raise ValueError(f"{name}[{index}] is {value!r}, expected 0 or 1")
    return [int(value) for value in values]


def _check_missing(missing, name):
    cycles = set()
    for cycle in missing:
        if isinstance(cycle, bool) or not isinstance(cycle, int) or not 0 <= cycle < CYCLES:
            raise ValueError(f"{name} holds {cycle!r}, expected a cycle in 0 to {CYCLES - 1}")
        cycles.add(cycle)
    return cycles


# -----------------------------------------------------------------------------
# Reference reading (bit-exact with the RTL)
# -----------------------------------------------------------------------------
def window_weight(cycle):
    position = cycle % HALF
    return position if position <= HALF // 2 else HALF - position


def _weighted_sum(bits, missing):
    total = 0
    run_flag = False
    strobe_flag = False
    run = 0
    last = None
    for cycle, bit in enumerate(bits):
        if cycle in missing:
            bit = 0
            strobe_flag = True

        # The swap moves the comparator offset to the other side of the
        # threshold, so a healthy stream may show one extra equal bit there.
        # The run count restarts at the swap to keep that from tripping it.
        if cycle % HALF == 0:
            run = 1
        elif bit == last:
            run += 1
        else:
            run = 1
        if run >= RUN_LIMIT:
            run_flag = True
        last = bit

        if bit:
            total += window_weight(cycle)
    return total, run_flag, strobe_flag


def _scale(difference):
    value = (difference * SCALE + (1 << (SCALE_SHIFT - 1))) >> SCALE_SHIFT
    saturated = value > READING_MAX or value < READING_MIN
    return min(max(value, READING_MIN), READING_MAX), saturated


def reading_reference(zero_bits, bits, zero_missing=(), missing=()):
    zero_bits = _check_stream(zero_bits, "zero_bits")
    bits = _check_stream(bits, "bits")
    zero_missing = _check_missing(zero_missing, "zero_missing")
    missing = _check_missing(missing, "missing")

    zero_sum, zero_run, zero_strobe = _weighted_sum(zero_bits, zero_missing)
    total, run, strobe = _weighted_sum(bits, missing)
    quarter_ps, saturated = _scale(total - zero_sum)

    flags = {
        "run": zero_run or run,
        "zero": abs(zero_sum - (1 << (WEIGHT_SHIFT - 1))) > ZERO_LIMIT,
        "strobe": zero_strobe or strobe,
        "saturated": saturated,
    }
    return quarter_ps, flags


def density(bits):
    """Window-weighted density of one 4096-bit stream, both halves averaged."""
    total, _, _ = _weighted_sum(_check_stream(bits, "bits"), set())
    return total / float(1 << WEIGHT_SHIFT)


# -----------------------------------------------------------------------------
# Quantisation sweep
# -----------------------------------------------------------------------------
def ideal_bit_matrix(intervals_ps, v_start, delay_ps=DELAY_PS, discharge_ps=DISCHARGE_PS,
                     ratio=1.0):
    """ideal_bits for many intervals at once, one 4096-bit reading a row."""
    intervals = np.asarray(intervals_ps, dtype=float)
    v = np.array(v_start, dtype=float)
    if v.shape != intervals.shape:
        raise ValueError("v_start must hold one state per interval")

    bits = np.zeros((intervals.size, CYCLES), dtype=np.int64)
    for cycle in range(CYCLES):
        swapped = cycle >= HALF
        v = v + (1.0 if swapped else ratio) * (delay_ps + intervals)
        decided = v > 0.0
        v = np.where(decided, v - (ratio if swapped else 1.0) * discharge_ps, v)
        bits[:, cycle] = decided
    return bits


def quantisation_sweep(intervals_ps, draws, seed, ratio=1.0):
    """Worst and rms reading error in ps over random start states."""
    intervals = np.asarray(intervals_ps, dtype=float)
    weights = np.array([window_weight(cycle) for cycle in range(CYCLES)], dtype=np.int64)
    rng = np.random.default_rng(seed)
    errors = []
    for _ in range(draws):
        zero_start = rng.uniform(-DISCHARGE_PS, 0.0, intervals.size)
        start = rng.uniform(-DISCHARGE_PS, 0.0, intervals.size)
        zero_sum = ideal_bit_matrix(np.zeros_like(intervals), zero_start, ratio=ratio) @ weights
        total = ideal_bit_matrix(intervals, start, ratio=ratio) @ weights
        quarter_ps = (total - zero_sum) * SCALE + (1 << (SCALE_SHIFT - 1)) >> SCALE_SHIFT
        errors.append(quarter_ps / 4.0 - intervals)
    errors = np.concatenate(errors)
    return float(np.abs(errors).max()), float(np.sqrt(np.mean(errors ** 2)))


# -----------------------------------------------------------------------------
# Verilator harness
# -----------------------------------------------------------------------------
_harness_path = None


def build_harness(folder):
    """Build the Verilator harness in folder and return the executable's path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for source in (RTL, HARNESS_SOURCE, BUILD_SCRIPT):
        if not source.is_file():
            raise MonitorError(f"missing source {source}")
    if shutil.which("verilator") is None:
        raise MonitorError("verilator is not on PATH")

    command = ["bash", str(BUILD_SCRIPT), str(folder)]
    result = subprocess.run(command, capture_output=True, text=True)
    executable = folder / HARNESS_NAME
    if result.returncode != 0 or not executable.is_file():
        raise MonitorError("Verilator build failed:\n" + result.stdout[-4000:]
                           + result.stderr[-4000:])
    return executable


def _default_harness():
    global _harness_path
    prebuilt = os.environ.get(HARNESS_VARIABLE)
    if prebuilt:
        return Path(prebuilt)
    if _harness_path is None or not _harness_path.is_file():
        folder = tempfile.mkdtemp(prefix="olomark_tmon_")
        atexit.register(shutil.rmtree, folder, True)
        _harness_path = build_harness(folder)
    return _harness_path


def _encode(bits, missing):
    return "".join("-" if cycle in missing else str(bit) for cycle, bit in enumerate(bits))


def reading(zero_bits, bits, zero_missing=(), missing=(), harness=None):
    """Reading in quarter ps and its flags, from the RTL through Verilator."""
    zero_bits = _check_stream(zero_bits, "zero_bits")
    bits = _check_stream(bits, "bits")
    zero_missing = _check_missing(zero_missing, "zero_missing")
    missing = _check_missing(missing, "missing")

    executable = Path(harness) if harness is not None else _default_harness()
    if not executable.is_file():
        raise MonitorError(f"harness {executable} does not exist")

    line = _encode(zero_bits, zero_missing) + " " + _encode(bits, missing) + "\n"
    result = subprocess.run([str(executable)], input=line, capture_output=True,
                            text=True, timeout=120)
    if result.returncode != 0:
        raise MonitorError(f"harness failed ({result.returncode}): {result.stderr.strip()}")

    fields = result.stdout.split()
    if len(fields) != 2:
        raise MonitorError(f"harness printed {result.stdout!r}")
    try:
        quarter_ps = int(fields[0])
        flag_word = int(fields[1])
    except ValueError as error:
        raise MonitorError(f"harness printed {result.stdout!r}") from error
    if not READING_MIN <= quarter_ps <= READING_MAX or not 0 <= flag_word < 16:
        raise MonitorError(f"harness printed {result.stdout!r}")

    flags = {name: bool(flag_word >> index & 1) for index, name in enumerate(FLAG_NAMES)}
    return quarter_ps, flags
