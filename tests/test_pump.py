# =============================================================================
# test_pump.py      Pump bench arithmetic on stand-in cells
# =============================================================================
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "pump.sp"
VDD = 1.8
LEVELS = [0.45 + k * (VDD - 0.9) / 4 for k in range(5)]
WORDS = [0, 1, 2, 4, 8, 16, 32, 64, 127]

# The stand-in pump sets its up and down currents per code, a trim DAC with
# chosen bit weights, a fixed dummy offset and, for the memory run, two
# current pulses placed in time. The stand-in detector turns the switches on
# (upb low, dn high) at set times in the zero-error cycle, while the pump reads
# the other phases (up, dnb), so the pulses are the only charge of that run.
STAND_INS = """
.subckt bench_inv2 a y vdd vss
binv y vss v = v(vdd) * u(v(vdd) / 2 - v(a))
.ends bench_inv2

.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
rds d s 100k
.ends sky130_fd_pr__nfet_01v8

.subckt bias en ibias_cp ibias_vco ibias_mon ibias_cmp vmid avdd avss
rib ibias_cp avss 100k
vmd vmid avss {vdd / 2}
.ends bias

.subckt pfd ref fb en up upb dn dnb fine_ok coarse_ok dvdd dvss
rup   up        dvss 1k
vupb  upbsrc    dvss pwl(0 {vdd} {upon} {vdd} {upon + 20p} 0 {upoff} 0 {upoff + 20p} {vdd})
rupb  upbsrc    upb  1k
vdn   dnsrc     dvss pwl(0 0 {dnon} 0 {dnon + 20p} {vdd} {dnoff} {vdd} {dnoff + 20p} 0)
rdn   dnsrc     dn   1k
rdnb  dnb       dvdd 1k
rfo   fine_ok   dvss 1k
rco   coarse_ok dvss 1k
.ends pfd

.subckt lpf vctrl vmid hold hold_up hold_down avdd avss
r1    vctrl zero 14k
c1    zero  avss 24p
c2    vctrl avss 1p
bhold zero avss i = u(v(hold) - 0.9) * 1e-3 * (v(zero) - v(vmid)
+ - 0.1 * u(v(hold_up) - 0.9) + 0.1 * u(v(hold_down) - 0.9))
.ends lpf

.subckt cp up upb dn dnb en icp0 icp1 icp2 icp3 trim0 trim1 trim2 trim3 trim4
+ trim5 trim6 vctrl ibias avdd avss
bcode code avss v = (v(icp0) + 2 * v(icp1) + 4 * v(icp2) + 8 * v(icp3)) / {vdd}
bsel3 low  avss v = u(5.5 - v(code))
bsel5 high avss v = u(v(code) - 12.5)
bdelta delta avss v = v(low) * {d3} + v(high) * {d15} + (1 - v(low) - v(high)) * {d9}
bslope slope avss v = v(low) * {s3} + v(high) * {s15} + (1 - v(low) - v(high)) * {s9}
bmain avss vctrl i = v(code) * {iunit} * (v(up) / {vdd} * (1 + v(slope) * (v(vctrl) - {vdd / 2}))
+ - (1 - v(dnb) / {vdd}) * (1 + v(delta)))
btrim avss vctrl i = {tunit} * ({w0} * v(trim0) + {w1} * v(trim1) + {w2} * v(trim2)
+ + {w3} * v(trim3) + {w4} * v(trim4) + {w5} * v(trim5) + {w6} * ({vdd} - v(trim6))
+ + {pair} * v(trim0) * v(trim6) / {vdd} - 64 * {vdd}) / {vdd} + {tzero}
bpulse avss vctrl i = {qfirst} / 10n * u(time - 5n) * u(15n - time)
+ + {qsecond} / 10n * u(time - 25n) * u(35n - time)
vdummy dummy vctrl {offset}
.ends cp
"""

NOMINAL = dict(iunit=10e-6, d3=0.0, d9=0.0, d15=0.0, s3=0.0, s9=0.0, s15=0.0,
               tunit=16e-9, tzero=0.0, pair=0.0, offset=3e-3, qfirst=1e-12, qsecond=20e-15,
               upon=25.10e-9, upoff=25.55e-9, dnon=25.12e-9, dnoff=25.57e-9,
               **{f"w{k}": float(2 ** k) for k in range(7)})


def bench_deck(**changes):
    values = dict(NOMINAL, **changes)
    text = BENCH.read_text()
    text = re.sub(r"^\.subckt bench_inv2.*?^\.ends bench_inv2\n", "", text, flags=re.S | re.M)
    body = text.split("\n", 1)[1]
    params = "\n".join(f".param {name} = {value!r}" for name, value in values.items())
    return f"* pump bench on stand-in cells\n.param vdd = {VDD}\n{params}\n{STAND_INS}\n{body}"


def run_bench(tmp_path, **changes):
    deck = tmp_path / "pump.sp"
    deck.write_text(bench_deck(**changes))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True,
                            text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^(\w+) =\s*(\S*)$", line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                figures[match.group(1)] = None
    return figures


# -----------------------------------------------------------------------------
# Expected figures, worked the way the bench defines them
# -----------------------------------------------------------------------------
def expected_match(values):
    worst, change = {}, {}
    for code, d, s in ((9, "d9", "s9"), (3, "d3", "s3"), (15, "d15", "s15")):
        current = code * values["iunit"]
        diff = [current * (values[s] * (v - VDD / 2) - values[d]) for v in LEVELS]
        icp = current - diff[2] / 2
        match = [100 * x / icp for x in diff]
        worst[code] = max(abs(x) for x in match)
        change[code] = max(match) - min(match)
    return worst, change


def trim_current(values, word):
    bits = [(word >> k) & 1 for k in range(7)]
    units = sum(values[f"w{k}"] * bits[k] for k in range(6)) + values["w6"] * (1 - bits[6])
    units += values["pair"] * bits[0] * bits[6] - 64
    return values["tunit"] * units + values["tzero"]


def expected_trim(values):
    reads = {word: trim_current(values, word) for word in WORDS}
    bits = [reads[2 ** k] - reads[0] for k in range(7)]
    codes = []
    for code in range(-64, 64):
        word = code & 127
        codes.append(reads[0] + sum(bits[k] for k in range(7) if word >> k & 1))
    unit = (codes[-1] - codes[0]) / 127
    return {"unit": unit, "zero": reads[0], "bits": [b / unit for b in bits],
            "monotonic": sum(1 for a, b in zip(codes, codes[1:]) if b <= a),
            "sum": abs(reads[127] - codes[63]) / unit}


# -----------------------------------------------------------------------------
# Current match
# -----------------------------------------------------------------------------
def test_match_and_its_change_follow_the_currents(tmp_path):
    values = dict(NOMINAL, d9=0.02, s9=0.03, d3=-0.01, s3=0.01, d15=0.015, s15=-0.02)
    figures = run_bench(tmp_path, **values)
    worst, change = expected_match(values)
    assert figures["mismatch_pct"] == pytest.approx(worst[9], rel=1e-3)
    assert figures["mismatch_code3_pct"] == pytest.approx(worst[3], rel=1e-3)
    assert figures["mismatch_code15_pct"] == pytest.approx(worst[15], rel=1e-3)
    assert figures["match_change_pct"] == pytest.approx(max(change.values()), rel=1e-3)
    assert figures["icp_ua"] == pytest.approx(90 * (1 + 0.02 / 2), rel=1e-3)
    assert figures["buffer_error_mv"] == pytest.approx(3.0, rel=1e-3)


@pytest.mark.parametrize("steep", ["s3", "s15"])
def test_change_is_the_worst_code_in_either_order(tmp_path, steep):
    values = dict(NOMINAL, s9=0.01, s3=0.01, s15=0.01)
    values[steep] = 0.05
    figures = run_bench(tmp_path, **values)
    _, change = expected_match(values)
    assert figures["match_change_pct"] == pytest.approx(5 * 0.9, rel=1e-3)
    assert figures["match_change_pct"] == pytest.approx(max(change.values()), rel=1e-3)
    code = 3 if steep == "s3" else 15
    other = 15 if code == 3 else 3
    assert figures[f"mismatch_code{code}_pct"] > 2 * figures[f"mismatch_code{other}_pct"]


def test_match_sign_follows_the_larger_branch(tmp_path):
    up_high = run_bench(tmp_path, d9=-0.03)
    down_high = run_bench(tmp_path, d9=0.03)
    assert up_high["mismatch_pct"] == pytest.approx(down_high["mismatch_pct"], rel=0.05)
    assert up_high["spe_ps"] * down_high["spe_ps"] < 0


# -----------------------------------------------------------------------------
# Offset trim
# -----------------------------------------------------------------------------
def test_trim_reads_unit_zero_and_weights(tmp_path):
    values = dict(NOMINAL, tzero=0.5e-9, w2=4.2)
    figures = run_bench(tmp_path, **values)
    want = expected_trim(values)
    assert figures["trim_unit_na"] == pytest.approx(1e9 * want["unit"], rel=1e-4)
    assert figures["trim_zero_na"] == pytest.approx(0.5, rel=1e-3)
    assert figures["trim_bit2_u"] == pytest.approx(want["bits"][2], rel=1e-4)
    assert figures["trim_bit6_u"] == pytest.approx(-want["bits"][6], rel=1e-4)
    assert figures["trim_weight_error_u"] == pytest.approx(abs(want["bits"][2] - 4), rel=1e-3)
    assert figures["trim_monotonic_errors"] == 0
    assert figures["trim_sum_error_u"] < 1e-6


def test_weak_top_bit_breaks_monotonicity(tmp_path):
    values = dict(NOMINAL, w6=62.0)
    figures = run_bench(tmp_path, **values)
    want = expected_trim(values)
    assert want["monotonic"] == 1
    assert figures["trim_monotonic_errors"] == 1
    assert figures["trim_weight_error_u"] == pytest.approx(abs(62 * 16e-9 / want["unit"] - 64),
                                                           rel=1e-3)


def test_bits_that_do_not_add_are_caught(tmp_path):
    values = dict(NOMINAL, pair=0.5)
    figures = run_bench(tmp_path, **values)
    want = expected_trim(values)
    assert figures["trim_sum_error_u"] == pytest.approx(want["sum"], rel=1e-3)
    assert figures["trim_sum_error_u"] > 0.05


# -----------------------------------------------------------------------------
# Memory after a one-sided pulse
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("second", [20e-15, -20e-15])
def test_memory_is_the_next_cycle_over_the_pulse(tmp_path, second):
    figures = run_bench(tmp_path, qsecond=second)
    assert figures["memory_pulse_fc"] == pytest.approx(1000, rel=0.02)
    assert figures["memory_next_fc"] == pytest.approx(1e15 * second, rel=0.02)
    assert figures["memory_pct"] == pytest.approx(2.0, rel=0.02)


def test_pulse_in_the_wrong_cycle_reads_large(tmp_path):
    figures = run_bench(tmp_path, qfirst=20e-15, qsecond=1e-12)
    assert figures["memory_pct"] > 1000


def test_missing_pulse_leaves_no_figure(tmp_path):
    figures = run_bench(tmp_path, qfirst=0.0)
    assert "memory_pct" in figures
    assert figures["memory_pct"] is None


def test_pulse_of_the_wrong_sign_reads_negative(tmp_path):
    figures = run_bench(tmp_path, qfirst=-1e-12)
    assert figures["memory_pct"] < 0


# -----------------------------------------------------------------------------
# Static error
# -----------------------------------------------------------------------------
def expected_spe(values, overlap):
    miss = -9 * values["iunit"] * values["d9"]
    icp = 9 * values["iunit"] - miss / 2
    return -1e12 * (values["tzero"] * 20e-9 + miss * overlap) / icp


@pytest.mark.parametrize("times, overlap", [
    (dict(upon=25.10e-9, upoff=25.55e-9, dnon=25.12e-9, dnoff=25.57e-9), 430e-12),
    (dict(upon=25.12e-9, upoff=25.57e-9, dnon=25.10e-9, dnoff=25.55e-9), 430e-12),
    (dict(upon=25.10e-9, upoff=25.60e-9, dnon=25.20e-9, dnoff=25.45e-9), 250e-12),
    (dict(upon=25.20e-9, upoff=25.45e-9, dnon=25.10e-9, dnoff=25.60e-9), 250e-12),
])
def test_overlap_is_the_time_both_switches_are_on(tmp_path, times, overlap):
    figures = run_bench(tmp_path, **times)
    assert figures["overlap_ps"] == pytest.approx(1e12 * overlap, abs=0.5)


def test_static_error_follows_the_match_over_the_overlap(tmp_path):
    values = dict(NOMINAL, d9=0.02, tzero=0.5e-9)
    figures = run_bench(tmp_path, **values)
    assert figures["spe_ps"] == pytest.approx(expected_spe(values, 430e-12), rel=2e-3)


def test_static_error_doubles_with_the_overlap(tmp_path):
    short = run_bench(tmp_path, d9=0.03, upoff=25.35e-9, dnoff=25.37e-9)
    long = run_bench(tmp_path, d9=0.03, upoff=25.55e-9, dnoff=25.57e-9)
    assert short["overlap_ps"] == pytest.approx(230, abs=0.5)
    assert long["overlap_ps"] == pytest.approx(430, abs=0.5)
    assert long["spe_ps"] / short["spe_ps"] == pytest.approx(430 / 230, rel=2e-3)
    assert long["spe_ps"] > 0


def test_missing_switch_pulse_leaves_no_static_error(tmp_path):
    figures = run_bench(tmp_path, dnon=50e-9, dnoff=51e-9)
    assert figures.get("spe_ps") is None
    assert figures.get("overlap_ps") is None
