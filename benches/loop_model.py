#!/usr/bin/env python3
# =============================================================================
# loop_model.py      Loop model bench: bandwidth, margin, lock time, jitter
# =============================================================================
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import loopmodel  # noqa: E402
import monitor  # noqa: E402
import noise  # noqa: E402
from measure import MeasureError  # noqa: E402

LOCK_RATIOS  = (12, 24)
JITTER_RATIO = 24
TRIM_RATIO   = 12
NO_LOCK_US   = 999.0         # printed where the run ends without a settled lock flag


def write_rows(folder, rows):
    keys = ["ratio", "band", "out_of_range", "gain_count", "icp_code", "icp_a", "vctrl_v",
            "kvco_hz_per_v", "crossover_hz", "phase_margin_deg", "closed_loop_hz"]
    with open(Path(folder) / "loop_by_ratio.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(keys)
        for row in rows:
            writer.writerow([row[key] for key in keys])


def main():
    env = fit.environment()
    start = fit.child_cpu()
    print(f"model: behavioural loop fitted to the schematic cells at {env['corner']}")

    # fit and loop gain at every ratio
    measured = fit.fit_all(env)
    rows = loopmodel.loop_table(measured)
    write_rows(env["folder"], rows)
    narrow, wide, margin = loopmodel.binding_rows(rows)
    print(f"bw_min_mhz = {narrow['crossover_hz'] / 1e6:.4g}")
    print(f"bw_min_ratio = {narrow['ratio']}")
    print(f"bw_max_mhz = {wide['closed_loop_hz'] / 1e6:.4g}")
    print(f"bw_max_ratio = {wide['ratio']}")
    print(f"pm_min_deg = {margin['phase_margin_deg']:.4g}")
    print(f"pm_min_ratio = {margin['ratio']}")
    print(f"out_of_range_ratios = {sum(row['out_of_range'] for row in rows)}")
    pump = measured["pump"]
    print(f"pump_share_near = {pump['share_near']:.4g}")
    print(f"pump_share_far = {pump['share_far']:.4g}")
    print(f"pump_knee_ps = {pump['knee_s'] * 1e12:.4g}")
    print(f"pump_charge_rms_fc = {pump['charge_rms'] * 1e15:.3g}")
    for name, seconds in measured["cpu_by_fixture"].items():
        print(f"fit_{name}_cpu_s = {seconds:.0f}")
    print(f"fit_cpu_s = {measured['cpu_s']:.0f}")

    # The logic reads the monitor only from the lock flag on, and its first
    # reading ends after these runs stop, so an ideal monitor stands in.
    measured["monitor"] = monitor.ideal(env["vdd"])

    # lock from reset through the logic
    clock = fit.child_cpu()
    times = []
    for ratio in LOCK_RATIOS:
        result = loopmodel.run_lock(env, measured, ratio)
        value = result["lock_us"]
        if value is None:
            print(f"model: N = {ratio} has no settled lock flag in its run", file=sys.stderr)
            value = NO_LOCK_US
        times.append(value)
        print(f"lock_us_{ratio} = {value:.4g}")
        print(f"lock_band_{ratio} = {result['band']}")
        print(f"lock_icp_code_{ratio} = {result['icp_code']}")
    print(f"lock_us = {max(times):.4g}")
    print(f"lock_cpu_s = {fit.child_cpu() - clock:.0f}")

    # jitter estimate at 1200 MHz
    clock = fit.child_cpu()
    row = next(row for row in rows if row["ratio"] == JITTER_RATIO)
    loop = {key: row[key] for key in ("ratio", "fref_hz", "icp_a", "icp_code", "r_ohm", "c1_f", "c2_f",
                                      "kvco_hz_per_v", "band", "vctrl_v", "reset_s")}
    jitter = noise.budget(dict(env), loop)
    print(f"jitter estimate: {noise.NOTE}")
    print(f"jitter_ps = {jitter['jitter_ps']:.4g}")
    for name in noise.SOURCES + noise.RING_PARTS:
        print(f"jitter_{name}_ps = {jitter[f'jitter_{name}_ps']:.4g}")
    print(f"noise_cpu_s = {fit.child_cpu() - clock:.0f}")
    print(f"bench_cpu_s = {fit.child_cpu() - start:.0f}")


def trim_main():
    """The logic's trim closed around the model from lock, a long run outside CI."""
    env = fit.environment()
    start = fit.child_cpu()
    print(f"model: trim from lock at N = {TRIM_RATIO}, fitted to the schematic cells at {env['corner']}")
    measured = fit.fit_all(env, ratios=(TRIM_RATIO,))
    measured["monitor"] = monitor.fit_monitor(env)
    figures = monitor.figures(measured["monitor"])
    print(f"monitor_gain = {figures['gain']:.5g}")
    print(f"monitor_delay_ps = {figures['delay_ps']:.5g}")
    print(f"fit_cpu_s = {fit.child_cpu() - start:.0f}")

    clock = fit.child_cpu()
    result = loopmodel.run_trim(env, measured, TRIM_RATIO)
    print(f"trim_lock_us = {result['lock_us']:.4g}")
    for number, reading in enumerate(result["readings"], start=1):
        print(f"trim_reading_{number}_ps = {reading['reading_ps']:.4g}")
        print(f"trim_reading_{number}_flags = {reading['flags']}")
        print(f"trim_error_{number}_ps = {reading['error_ps']:.4g}")
    for number, code in enumerate(result["trims"]):
        print(f"trim_code_{number} = {code}")
    print(f"trim_final_error_ps = {result['final_error_ps']:.4g}")
    print(f"trim_cal_done = {result['cal_done']}")
    print(f"trim_cal_fail = {result['cal_fail']}")
    print(f"trim_cpu_s = {fit.child_cpu() - clock:.0f}")
    print(f"bench_cpu_s = {fit.child_cpu() - start:.0f}")


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["--trim"]:
            trim_main()
        elif sys.argv[1:]:
            raise ValueError(f"unknown arguments {' '.join(sys.argv[1:])}, expected none or --trim")
        else:
            main()
    except (fit.FitError, loopmodel.ModelError, monitor.MonitorError, noise.NoiseError, MeasureError,
            OSError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
