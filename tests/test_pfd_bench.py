# =============================================================================
# test_pfd_bench.py      Detector bench search on stand-in cells
# =============================================================================
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "pfd.sp"
VDD = 1.8

# The stand-in inverters are linear, so ref and fb follow their sources'
# 100 ps ramps. The stand-in detector integrates ref - fb for 3.5 ns around
# each nominal reference edge, which gives the cycle's phase error exactly for
# ramps of one shape, and raises each flag while that error lies inside its
# window. Its up and dn pulses, supply current and vc ramp are set here.
STAND_INS = """
.subckt bench_inv2 a y vdd vss
binv y vss v = v(vdd) - v(a)
.ends bench_inv2

.subckt bench_monitor_inputs ref fb dvdd dvss
cref ref dvss 5f
cfb  fb  dvss 5f
.ends bench_monitor_inputs

.subckt pfd ref fb en up upb dn dnb fine_ok coarse_ok dvdd dvss
bphase phase dvss v = time - 1e-9 - 20e-9 * floor((time - 1e-9) / 20e-9) - 10e-9
cerr  err dvss 1p
rerr  err dvss 1g
berr  dvss err i = 1e-3 * (v(ref) - v(fb)) / {vdd} * u(v(phase) + 1.5e-9) * u(2e-9 - v(phase))
breset err dvss i = 0.1 * v(err) * u(v(phase) + 4e-9) * u(-2e-9 - v(phase))
bfine   fine_ok   dvss v = {vdd} * u(v(err) + {early_fine} * 1e9) * u({late_fine} * 1e9 - v(err))
bcoarse coarse_ok dvss v = {vdd} * u(v(err) + {early_coarse} * 1e9) * u({late_coarse} * 1e9 - v(err))
vup   up   dvss pulse(0 {vdd} 11.04n 20p 20p {up_width - 20p} 20n)
vdn   dn   dvss pulse(0 {vdd} 11.04n 20p 20p {down_width - 20p} 20n)
rupb  upb  dvdd 1k
rdnb  dnb  dvdd 1k
rload dvdd dvss {vdd / 250e-6}
vpg   pgate dvss 1.0
bvc   vcsrc dvss v = 1.1 + 25e3 * time
rvc   vcsrc vc 1
cvc   vc dvss 1p
.ends pfd

.subckt cp up upb dn dnb en icp0 icp1 icp2 icp3 trim0 trim1 trim2 trim3 trim4
+ trim5 trim6 vctrl ibias avdd avss
rib ibias avss 10k
.ends cp
"""

NOMINAL = dict(late_fine=83e-12, early_fine=77e-12, late_coarse=405e-12, early_coarse=447e-12,
               up_width=300e-12, down_width=450e-12)


def bench_deck(fbhigh=None, garble=None, **changes):
    values = dict(NOMINAL, **changes)
    text = BENCH.read_text()
    if garble:
        assert garble[0] in text
        text = text.replace(*garble)
    for name in ("bench_inv2", "bench_monitor_inputs"):
        text, count = re.subn(rf"^\.subckt {name}\b.*?^\.ends {name}\n", "", text,
                              flags=re.S | re.M)
        assert count == 1
    body = text.split("\n", 1)[1]
    params = "\n".join(f".param {name} = {value!r}" for name, value in values.items())
    if fbhigh is not None:
        # Placed after the deck's own value, as signoff places a swept parameter
        body = body.replace(".control", f".param fbhigh = {fbhigh!r}\n.control", 1)
    return f"* pfd bench on stand-in cells\n.param vdd = {VDD}\n{params}\n{STAND_INS}\n{body}"


def run_bench(tmp_path, fbhigh=None, garble=None, **changes):
    deck = tmp_path / "pfd.sp"
    deck.write_text(bench_deck(fbhigh, garble, **changes))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) =\s*(\S*)$", line.strip())
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                value = None
            figures.setdefault(match.group(1), []).append(value)
    return figures, result.stdout


def bisection(edge, low, high, steps):
    """Midpoint of the last bracket, the window holding at the midpoint when inside."""
    for _ in range(steps):
        middle = (low + high) / 2
        if middle < edge:
            low = middle
        else:
            high = middle
    return (low + high) / 2


# -----------------------------------------------------------------------------
# Window search
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("late, early", [(83e-12, 77e-12), (77e-12, 83e-12)])
def test_fine_window_sides_in_either_order(tmp_path, late, early):
    figures, _ = run_bench(tmp_path, late_fine=late, early_fine=early)
    want = [bisection(1e12 * early, 60, 100, 4), bisection(1e12 * late, 60, 100, 4)]
    assert figures["fine_window_ps"] == pytest.approx(want)
    assert figures["fine_window_ps"][0] != figures["fine_window_ps"][1]


@pytest.mark.parametrize("late, early", [(405e-12, 447e-12), (447e-12, 405e-12)])
def test_coarse_window_sides_in_either_order(tmp_path, late, early):
    figures, _ = run_bench(tmp_path, late_coarse=late, early_coarse=early)
    want = [bisection(1e12 * early, 320, 480, 3), bisection(1e12 * late, 320, 480, 3)]
    assert figures["coarse_window_ps"] == pytest.approx(want)


def test_narrow_window_reads_below_the_row(tmp_path):
    figures, _ = run_bench(tmp_path, late_fine=40e-12, early_coarse=200e-12)
    assert figures["fine_window_ps"][1] == pytest.approx(61.25)
    assert figures["coarse_window_ps"][0] == pytest.approx(330)


def test_long_feedback_pulse_reads_the_same_windows(tmp_path):
    short, _ = run_bench(tmp_path)
    long, _ = run_bench(tmp_path, fbhigh=9.37e-9)
    assert long["fb_high_ns"] == pytest.approx([9.37], abs=1e-3)
    assert long["fine_window_ps"] == short["fine_window_ps"]
    assert long["coarse_window_ps"] == short["coarse_window_ps"]


# -----------------------------------------------------------------------------
# Inputs and settling figures
# -----------------------------------------------------------------------------
def test_inputs_are_read_at_the_detector(tmp_path):
    figures, _ = run_bench(tmp_path)
    assert figures["fb_high_ns"] == pytest.approx([3.41], abs=1e-3)
    assert figures["ref_rise_ps"] == pytest.approx([80], abs=0.5)
    assert figures["fb_rise_ps"] == pytest.approx([80], abs=0.5)
    assert figures["edge_error_ps"][0] < 0.5


def test_settling_figures(tmp_path):
    figures, _ = run_bench(tmp_path, up_width=450e-12, down_width=300e-12)
    assert figures["min_pulse_ps"] == pytest.approx([300], abs=0.5)
    assert figures["power_uw"] == pytest.approx([450], rel=1e-3)
    assert figures["servo_step_mv"] == pytest.approx([1.0], rel=1e-2)


# -----------------------------------------------------------------------------
# Garbled inputs
# -----------------------------------------------------------------------------
def test_feedback_edge_off_its_offset_withholds_the_windows(tmp_path):
    # Each pulse is placed at 1.2 times the offset that the search records
    garble = ("offsets[floor(point / 8)]\n", "1.2 * offsets[floor(point / 8)]\n")
    figures, output = run_bench(tmp_path, garble=garble)
    assert figures["edge_error_ps"][0] > 10
    assert "fine_window_ps" not in figures
    assert "coarse_window_ps" not in figures
    assert "no windows" in output


def test_missing_feedback_withholds_the_windows(tmp_path):
    garble = ("alterparam fbsearch = $vsupplyv", "alterparam fbsearch = 0")
    figures, output = run_bench(tmp_path, garble=garble)
    assert figures["edge_error_ps"][0] > 1e9
    assert "fine_window_ps" not in figures
    assert "no windows" in output


def test_flag_that_never_rises_reads_the_bottom_of_each_range(tmp_path):
    figures, _ = run_bench(tmp_path, late_fine=-1e-9, early_fine=-1e-9,
                           late_coarse=-1e-9, early_coarse=-1e-9)
    assert figures["fine_window_ps"] == pytest.approx([61.25, 61.25])
    assert figures["coarse_window_ps"] == pytest.approx([330, 330])
