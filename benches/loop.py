#!/usr/bin/env python3
# =============================================================================
# loop.py      Closed transistor loop at one corner
# =============================================================================
import argparse
import os
import pathlib
import re
import subprocess
import sys
import time

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import MeasureError, lock_error, mean_power, phase_errors, read_table, rising_edges  # noqa: E402

ROOT = pathlib.Path.cwd()
STDCELLS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

REFERENCE_HZ = 50e6
RATIO = 24
TARGET_HZ = RATIO * REFERENCE_HZ
ICP_CODE = 7
VCTRL_OFFSET = 0.05
PHASE_START = 1e-9
LOCK_CYCLES = 20
SETTLED_WINDOW = 400e-9

STAND_INS = {
    "vco": "vco_model",
    "divider": "divider_model",
    "pfd": "pfd_model",
    "cp": "cp_model",
    "tmon": "tmon_model",
    "bias": "bias_model",
    "lpf": "lpf_model",
    "buffer": "buffer_model",
}


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Deck assembly
# -----------------------------------------------------------------------------
def top_netlist(folder, stand_ins):
    text = (ROOT / "cells/olomark.spice").read_text()
    if not stand_ins:
        return ROOT / "cells/olomark.spice"
    logical, lines = [], text.splitlines()
    for line in lines:
        if line.startswith("+") and logical:
            logical[-1] += " " + line[1:].strip()
        else:
            logical.append(line)
    rewritten = []
    for line in logical:
        words = line.split()
        if words and words[0].lower().startswith("x") and words[-1] in stand_ins:
            words[-1] = STAND_INS[words[-1]]
            line = " ".join(words)
        rewritten.append(line)
    path = folder / "olomark_stand_in.spice"
    path.write_text("\n".join(rewritten) + "\n")
    return path


def bits(value, width):
    return [(value >> k) & 1 for k in range(width)]


def deck(setup, band, ref_delay, vctrl_force, vctrl_start, stop, step, save, wrdata):
    vdd = setup["vdd"]
    lines = [
        "olomark loop",
        f".include {setup['header']}",
        f".include {setup['netlist']}",
        f".include {STDCELLS}",
    ]
    for parent in ("divider", "tmon"):
        if parent not in setup["stand_ins"]:
            lines.append(f".include {ROOT / 'cells' / parent}.spice")
    if setup["stand_ins"]:
        lines.append(f".include {ROOT / 'model/standins.spice'}")
    lines.append(f".include {setup['top']}")

    # supplies, the reference buffer on its own supply
    lines += [
        f"vavdd avdd 0 {vdd}",
        f"vdvdd dvdd 0 {vdd}",
        f"vbuf vbuf 0 {vdd}",
    ]

    # reference through two kit inverters
    period = 1 / REFERENCE_HZ
    lines += [
        f"vsource source_ideal 0 pulse(0 {vdd} {ref_delay} 100p 100p {period / 2 - 100e-12} {period})",
        "rsource source_ideal source 50",
        "xrefa source 0 0 vbuf vbuf refb sky130_fd_sc_hd__inv_2",
        "xrefb refb 0 0 vbuf vbuf ref sky130_fd_sc_hd__inv_2",
    ]

    # register codes
    codes = {}
    for k, value in enumerate(bits(RATIO, 5)):
        codes[f"n{k}"] = value
    for k, value in enumerate(bits(band, 6)):
        codes[f"band{k}"] = value
    for k, value in enumerate(bits(ICP_CODE, 4)):
        codes[f"icp{k}"] = value
    for k in range(7):
        codes[f"trim{k}"] = 0
    codes.update(en=1, pfd_en=1, hold=0, hold_up=0, hold_down=0, zero=0, swap=0)
    # a source that drives only gates gets a series resistor, because its
    # near-zero branch current can stall the time step at a breakpoint
    for name, value in codes.items():
        lines.append(f"v{name} {name}_ideal 0 {vdd * value}")
        lines.append(f"r{name} {name}_ideal {name} 1k")
    lines.append(f"vpreset preset_ideal 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)")
    lines.append("rpreset preset_ideal preset 1k")

    ports = ("ref n0 n1 n2 n3 n4 band0 band1 band2 band3 band4 band5 icp0 icp1 icp2 icp3 "
             "trim0 trim1 trim2 trim3 trim4 trim5 trim6 en pfd_en hold hold_up hold_down zero swap "
             "preset clk_out fb bit strobe fine_ok coarse_ok vctrl avdd 0 dvdd 0")
    lines.append(f"xchip {ports} olomark")
    lines.append("cclock clk_out 0 250f")

    if vctrl_force is not None:
        lines.append(f"vforce vctrl 0 {vctrl_force}")
    else:
        lines.append(f".ic v(vctrl)={vctrl_start}")

    lines += [
        ".option method=trap",
        f".save {' '.join(save)}",
        f".tran {step} {stop} 0 {step}",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {wrdata} {' '.join(save)}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(setup, name, text):
    path = setup["folder"] / f"{name}.sp"
    path.write_text(text)
    start = time.time()
    result = subprocess.run(["ngspice", "-b", path.name], cwd=setup["folder"],
                            capture_output=True, text=True)
    (setup["folder"] / f"{name}.out").write_text(result.stdout + result.stderr)
    elapsed = time.time() - start
    setup["cpu"] += elapsed
    if result.returncode != 0 or re.search(r"^\s*Error|simulation interrupted|aborted", result.stdout + result.stderr, re.M | re.I):
        raise BenchError(f"ngspice failed in {name}, see {path.with_suffix('.out')}")
    return elapsed


# -----------------------------------------------------------------------------
# Band and control voltage for the target frequency
# -----------------------------------------------------------------------------
def ring_frequency(setup, band, vctrl):
    key = (band, round(vctrl, 4))
    if key not in setup["frequencies"]:
        setup["frequencies"][key] = measure_ring(setup, band, vctrl)
    return setup["frequencies"][key]


def measure_ring(setup, band, vctrl):
    name = f"tune_b{band:02d}_{int(round(vctrl * 1000))}"
    wave = setup["folder"] / f"{name}.txt"
    text = deck(setup, band, 1e-3, vctrl, None, 30e-9, 20e-12, ["v(xchip.ring)"], wave.name)
    simulate(setup, name, text)
    table = read_table(wave, ["time", "v(xchip.ring)"])
    edges = [t for t in rising_edges(table["time"], table["v(xchip.ring)"], setup["vdd"] / 2) if t > 12e-9]
    if len(edges) < 4:
        raise BenchError(f"ring gives {len(edges)} edges at band {band}, vctrl {vctrl:.3f} V")
    return (len(edges) - 1) / (edges[-1] - edges[0])


def lock_point(setup):
    if "vco" in setup["stand_ins"]:
        return 0, setup["vdd"] / 2
    middle = setup["vdd"] / 2
    low, high = 0, 63
    while high - low > 1:
        probe = (low + high) // 2
        if ring_frequency(setup, probe, middle) > TARGET_HZ:
            high = probe
        else:
            low = probe
    errors = {code: abs(ring_frequency(setup, code, middle) - TARGET_HZ) for code in (low, high)}
    band = min(errors, key=errors.get)

    # secant on vctrl
    v0, v1 = middle - 0.1, middle + 0.1
    f0, f1 = ring_frequency(setup, band, v0), ring_frequency(setup, band, v1)
    for _ in range(3):
        if f1 == f0:
            raise BenchError(f"band {band} does not tune")
        v2 = v1 + (TARGET_HZ - f1) * (v1 - v0) / (f1 - f0)
        v2 = min(max(v2, 0.2), setup["vdd"] - 0.2)
        v0, f0 = v1, f1
        v1, f1 = v2, ring_frequency(setup, band, v2)
        if abs(f1 - TARGET_HZ) < 1e6:
            break
    if abs(f1 - TARGET_HZ) > 5e6:
        raise BenchError(f"band {band} reaches {f1 / 1e6:.1f} MHz at best, not {TARGET_HZ / 1e6:.0f}")
    setup["kvco"] = (f1 - f0) / (v1 - v0)
    return band, v1


# -----------------------------------------------------------------------------
# Closed loop
# -----------------------------------------------------------------------------
def first_feedback_edge(setup, band, vstart):
    wave = setup["folder"] / "prelude.txt"
    text = deck(setup, band, 1e-3, None, vstart, 60e-9, 20e-12, ["v(fb)", "v(ref)"], wave.name)
    simulate(setup, "prelude", text)
    table = read_table(wave, ["time", "v(fb)"])
    edges = [t for t in rising_edges(table["time"], table["v(fb)"], setup["vdd"] / 2) if t > 5e-9]
    if not edges:
        raise BenchError("divider gives no edge in the prelude")
    return edges[0]


def closed_loop(setup, band, vlock, stop):
    vstart = vlock + VCTRL_OFFSET
    fb_first = first_feedback_edge(setup, band, vstart)
    ref_delay = fb_first - PHASE_START - setup["ref_path"]
    if ref_delay <= 1e-9:
        ref_delay += 1 / REFERENCE_HZ
    wave = setup["folder"] / "loop.txt"
    save = ["v(ref)", "v(fb)", "v(vctrl)", "i(vavdd)", "i(vdvdd)"]
    text = deck(setup, band, ref_delay, None, vstart, stop, 20e-12, save, wave.name)
    setup["loop_seconds"] = simulate(setup, "loop", text)
    table = read_table(wave, ["time"] + save)
    half = setup["vdd"] / 2
    ref_edges = rising_edges(table["time"], table["v(ref)"], half)
    fb_edges = rising_edges(table["time"], table["v(fb)"], half)
    period = 1 / REFERENCE_HZ
    start_error = phase_errors(ref_edges[:1], fb_edges, period)[0]
    error = lock_error(ref_edges, fb_edges, period, LOCK_CYCLES)
    currents = [-(a + d) for a, d in zip(table["i(vavdd)"], table["i(vdvdd)"])]
    power = mean_power(table["time"], currents, setup["vdd"], stop - SETTLED_WINDOW, stop)
    return {
        "start_error_ps": start_error * 1e12,
        "lock_error_ps": error * 1e12,
        "power_mw": power * 1e3,
        "vctrl_end_v": table["v(vctrl)"][-1],
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--stand-in", default="", help="blocks replaced by behavioural stand-ins")
    parser.add_argument("--stop", type=float, default=2e-6, help="length of the closed-loop run")
    args = parser.parse_args()
    stand_ins = [name for name in args.stand_in.split(",") if name]
    unknown = [name for name in stand_ins if name not in STAND_INS]
    if unknown:
        raise BenchError(f"no stand-in for {', '.join(unknown)}")

    environment = os.environ
    try:
        folder = pathlib.Path(environment["SIGNOFF_DIR"])
        setup = {
            "header": environment["SIGNOFF_HEADER"],
            "netlist": environment["SIGNOFF_NETLIST"],
            "vdd": float(environment["SIGNOFF_VDD"]),
            "folder": folder,
        }
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run under signoff") from missing
    setup.update(stand_ins=stand_ins, cpu=0.0, ref_path=60e-12, frequencies={})
    setup["top"] = top_netlist(folder, stand_ins)

    band, vlock = lock_point(setup)
    figures = closed_loop(setup, band, vlock, args.stop)

    print(f"band_code = {band}")
    print(f"vctrl_lock_v = {vlock:.4f}")
    if "kvco" in setup:
        print(f"kvco_mhz_per_v = {setup['kvco'] / 1e6:.1f}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    print(f"loop_run_s = {setup['loop_seconds']:.0f}")
    print(f"bench_run_s = {setup['cpu']:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, OSError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
