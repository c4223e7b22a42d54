# =============================================================================
# timemon.py     Monitor reading error by the packet method
# =============================================================================

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np                                        # noqa: E402

import timemon_measure as measure                         # noqa: E402
from model import tmon                                    # noqa: E402

# -----------------------------------------------------------------------------
# Run settings
# -----------------------------------------------------------------------------
REF_PERIOD    = 20e-9
CYCLE         = 40e-9
PRESET_END    = 72e-9
FIRST_OPEN    = 85e-9       # the first reference edge after preset opens a cycle
EDGE          = 100e-12
GRID_PS       = (-400, -200, 0, 200, 400)
ZERO_OFFSETS  = (-60, -30, 0, 30, 60, 0)
OFFSETS_MV    = (-50, 0, 50, 0)
STREAM_PS     = 150
STREAM_CYCLES = 256
READINGS_PS   = tuple(range(-400, 401, 50)) + (-137, 37, 263)
TRAN_OPTIONS  = "reltol=3e-5"
MAX_STEP      = 200e-12
STDCELLS      = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"


class BenchError(Exception):
    pass


def environment():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff environment incomplete: {error}") from error
    for path in (header, netlist, STDCELLS):
        if not Path(path).is_file():
            raise BenchError(f"missing file {path}")
    return header, netlist, folder, vdd


# -----------------------------------------------------------------------------
# Stimulus
# -----------------------------------------------------------------------------
def opening(cycle):
    return FIRST_OPEN + CYCLE * cycle


def pwl_clock(rises, high, vdd):
    """Clock with 100 ps edges whose 50 % crossings rise at each of rises."""
    points = [(0.0, 0.0)]
    for rise in rises:
        fall = rise + high
        points += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, vdd),
                   (fall - EDGE / 2, vdd), (fall + EDGE / 2, 0.0)]
    return pwl(points)


def pwl_steps(changes, start, edge=EDGE):
    """Piecewise level: start, then (time, level) steps with the given edge."""
    points = [(0.0, start)]
    level = start
    for time, new in changes:
        if new != level:
            points += [(time, level), (time + edge, new)]
            level = new
    return pwl(points)


def pwl(points):
    body = " ".join(f"{time:.6e} {value:.6g}" for time, value in points)
    return f"pwl({body})"


def preamble(title, header, netlist, vdd):
    return f"""{title}
.include {header}
.include {netlist}
.include {STDCELLS}

* supplies and bias
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
vbdd  bdd  0 {vdd}
vcdd  cdd  0 {vdd}
ven   en   0 {vdd}
xbias en icp ivco imon_b icmp_b vmid bdd 0 bias
vimon imon_b imon 0
vicmp icmp_b icmp 0
xlcp  icp  icp  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlvco ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference through the chip's buffer
vref rs 0 pulse(0 {vdd} {5e-9 - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} {REF_PERIOD / 2 - EDGE:.6e} {REF_PERIOD:.6e})
xr1 rs 0 0 cdd cdd r1  sky130_fd_sc_hd__inv_2
xr2 r1 0 0 cdd cdd ref sky130_fd_sc_hd__inv_2
xf1 fs 0 0 cdd cdd f1  sky130_fd_sc_hd__inv_2
xf2 f1 0 0 cdd cdd fb  sky130_fd_sc_hd__inv_2
vpre preset 0 pwl(0 {vdd} {PRESET_END:.4e} {vdd} {PRESET_END + EDGE:.4e} 0)
"""


def control(data, vectors, stop):
    return f"""
.control
set num_threads=1
option {TRAN_OPTIONS}
save {' '.join(vectors)}
tran {MAX_STEP:.3e} {stop:.6e} 0 {MAX_STEP:.3e}
wrdata {data} {' '.join(vectors)}
.endc
.end
"""


def fb_rises(intervals_ps):
    """Two feedback edges a reference period apart in each cycle, plus lead-in."""
    rises = [5e-9 + REF_PERIOD * k + intervals_ps[0] * 1e-12 for k in range(4)]
    for cycle, interval in enumerate(intervals_ps):
        base = opening(cycle) + interval * 1e-12
        rises += [base, base + REF_PERIOD]
    return rises


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def packet_plan():
    """Cycle list of (swap, zero, interval_ps, comparator offset in mV)."""
    plan = []
    for swap in (0, 1):
        plan += [(swap, 1, 0, offset) for offset in ZERO_OFFSETS]
        for interval in GRID_PS:
            plan += [(swap, 0, interval, offset) for offset in OFFSETS_MV]
    return plan


def packet_deck(env, plan, data):
    header, netlist, _, vdd = env
    boundaries = [opening(cycle) - 5e-9 for cycle in range(len(plan))]
    swap = pwl_steps([(t, vdd * p[0]) for t, p in zip(boundaries, plan)], vdd * plan[0][0])
    zero = pwl_steps([(t, vdd * p[1]) for t, p in zip(boundaries, plan)], vdd * plan[0][1])
    offset = pwl_steps([(t, p[3] * 1e-3) for t, p in zip(boundaries, plan)], plan[0][3] * 1e-3, edge=1e-9)
    fb = pwl_clock(fb_rises([p[2] for p in plan]), REF_PERIOD / 2, vdd)
    stop = opening(len(plan))
    return preamble("timemon packet run", header, netlist, vdd) + f"""
vfb   fs   0 {fb}
vswap swap 0 {swap}
vzero zero 0 {zero}

* comparator reference moved around vmid to spread the integrator states
ecref cmid 0 vmid 0 1
voff  cref cmid {offset}

xedge ref fb zero bit preset idelay charge discharge strobe dvdd 0 0 tmon_edge
xpump charge discharge swap preset vint vmid imon idelay avdd 0 tmon_pump
xcomp vint cref strobe swap bit icmp avdd 0 tmon_comp
cw_charge    charge    0 2f
cw_discharge discharge 0 2f
cw_idelay    idelay    0 2f
""" + control(data, ["v(vint)", "v(bit)", "v(vmid)"], stop)


def stream_deck(env, data, cycles, interval_ps, swap_cycle):
    header, netlist, _, vdd = env
    swap = pwl_steps([(opening(swap_cycle) - 5e-9, vdd)], 0.0)
    delay = 5e-9 + interval_ps * 1e-12 - EDGE / 2
    stop = opening(cycles)
    return preamble("timemon stream run", header, netlist, vdd) + f"""
.include {ROOT / 'cells' / 'tmon.spice'}
vfb   fs   0 pulse(0 {vdd} {delay:.6e} {EDGE:.3e} {EDGE:.3e} {REF_PERIOD / 2 - EDGE:.6e} {REF_PERIOD:.6e})
vswap swap 0 {swap}
vzero zero 0 0

xmon ref fb zero swap preset bit strobe vint imon icmp vmid avdd 0 dvdd 0 tmon
""" + control(data, ["v(vint)", "v(bit)", "i(vavdd)", "i(vdvdd)", "i(vimon)", "i(vicmp)"], stop)


def threshold_deck(env, offsets_mv, data):
    """Comparator alone, vint on a staircase about vmid, each level strobed in both swap states."""
    header, netlist, _, vdd = env
    period = REF_PERIOD
    changes = [(2e-9 + 2 * period * k, mv * 1e-3) for k, mv in enumerate(offsets_mv)]
    swaps = [(2e-9 + period * k, vdd * (k % 2)) for k in range(2 * len(offsets_mv))]
    stop = 2e-9 + 2 * period * len(offsets_mv)
    return f"""timemon threshold run
.include {header}
.include {netlist}
.include {STDCELLS}

vavdd avdd 0 {vdd}
vbdd  bdd  0 {vdd}
vcdd  cdd  0 {vdd}
ven   en   0 {vdd}
xbias en icp ivco imon icmp vmid bdd 0 bias
xlcp  icp  icp  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlvco ivco ivco 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlmon imon imon 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* strobe through the chip's buffer
vstr ss 0 pulse(0 {vdd} {10e-9 - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.6e} {period:.6e})
xs1 ss 0 0 cdd cdd s1     sky130_fd_sc_hd__inv_2
xs2 s1 0 0 cdd cdd strobe sky130_fd_sc_hd__inv_2
vswap swap 0 {pwl_steps(swaps, 0.0)}

* staircase behind the integrating capacitor's own impedance
evs   vmidc 0 vmid 0 1
voff  vstair vmidc {pwl_steps(changes, offsets_mv[0] * 1e-3, edge=1e-9)}
rst   vstair vint 1k
cint  vint 0 2p

xcomp vint vmid strobe swap bit icmp avdd 0 tmon_comp
""" + control(data, ["v(vint)", "v(bit)", "v(vmid)"], stop)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def simulate(folder, name, deck, columns):
    deck_path = folder / f"{name}.sp"
    data = folder / f"{name}.txt"
    log = folder / f"{name}.log"
    deck_path.write_text(deck.replace("@DATA@", str(data)))
    if data.exists():
        data.unlink()
    result = subprocess.run(["ngspice", "-b", str(deck_path)], capture_output=True, text=True,
                            cwd=folder)
    log.write_text(result.stdout + result.stderr)
    text = (result.stdout + result.stderr).lower()
    for marker in ("error", "aborted", "timestep too small", "singular matrix"):
        if marker in text:
            raise BenchError(f"{name}: ngspice reported '{marker}', see {log}")
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited {result.returncode}, see {log}")
    return measure.read_wrdata(data, columns)


def measure_thresholds(env):
    """Coarse staircase of 1 mV steps, then 40 uV steps about each swap state's step."""
    folder, vdd = env[2], env[3]
    coarse = list(range(-15, 16))
    table = simulate(folder, "threshold_coarse", threshold_deck(env, coarse, "@DATA@"), 3)
    centers = [measure.threshold(coarse, strobe_bits(table, len(coarse), swap, vdd), swap)
               for swap in (0, 1)]

    count = 41
    windows = [[round(center - 0.8 + 0.04 * k, 4) for k in range(count)] for center in centers]
    table = simulate(folder, "threshold_fine", threshold_deck(env, windows[0] + windows[1], "@DATA@"), 3)
    vmid = float(np.mean(table[:, 3]))
    levels = {}
    for swap in (0, 1):
        bits = strobe_bits(table, 2 * count, swap, vdd)[swap * count:(swap + 1) * count]
        levels[swap] = vmid + 1e-3 * measure.threshold(windows[swap], bits, swap)
    return levels, vmid


def strobe_bits(table, count, swap, vdd):
    instants = [2e-9 + REF_PERIOD * (2 * k + swap) + 15e-9 for k in range(count)]
    return [measure.logic_level(v, vdd) for v in measure.value_at(table[:, 0], table[:, 2], instants)]


def measure_packets(env):
    folder, vdd = env[2], env[3]
    plan = packet_plan()
    table = simulate(folder, "packets", packet_deck(env, plan, "@DATA@"), 3)
    opens = [opening(cycle) for cycle in range(len(plan))]
    start, strobe, end, bits = measure.cycle_samples(table[:, 0], table[:, 1], table[:, 2], opens, vdd)
    v_start = float(start[0])
    center = float(np.mean(table[:, 3]))

    charge, zero, discharge, residuals = {}, {}, {}, []
    for swap in (0, 1):
        rows = [k for k, p in enumerate(plan) if p[0] == swap]
        normal = [k for k in rows if not plan[k][1]]
        zeroed = [k for k in rows if plan[k][1]]
        fired = [k for k in rows if bits[k]]
        idle = [k for k in rows if not bits[k]]

        charge[swap], rms = measure.fit_charge([plan[k][2] for k in normal], start[normal],
                                               strobe[normal] - start[normal], center)
        residuals.append(rms)
        zero[swap], rms = measure.fit_level(start[zeroed], strobe[zeroed] - start[zeroed], center)
        residuals.append(rms)
        discharge[swap], rms = measure.fit_level(strobe[fired], end[fired] - strobe[fired], center)
        residuals.append(rms)
        if idle:
            residuals.append(float(np.sqrt(np.mean((end[idle] - strobe[idle]) ** 2))))
    return charge, zero, discharge, center, v_start, max(residuals)


def run_stream(env, model, v_start):
    folder, vdd = env[2], env[3]
    swap_cycle = STREAM_CYCLES // 2
    table = simulate(folder, "stream", stream_deck(env, "@DATA@", STREAM_CYCLES, STREAM_PS, swap_cycle), 6)
    opens = [opening(cycle) for cycle in range(STREAM_CYCLES)]
    _, _, _, bits = measure.cycle_samples(table[:, 0], table[:, 1], table[:, 2], opens, vdd)
    predicted = tmon.iterate(model.charge, model.discharge, model.decide, STREAM_PS,
                             STREAM_CYCLES, v_start, swap_cycle=swap_cycle)

    # monitor supply power over whole cycles, bias currents included
    time = table[:, 0]
    span = (time >= opens[0]) & (time <= opening(STREAM_CYCLES))
    current = -(table[:, 3] + table[:, 4]) + table[:, 5] + table[:, 6]
    power = vdd * np.trapezoid(current[span], time[span]) / (time[span][-1] - time[span][0])
    return (measure.mismatches(list(bits), predicted),
            measure.count_divergence(list(bits), predicted), power)


def run_readings(model, v_start):
    swap_cycle = tmon.CYCLES // 2
    zero_bits = tmon.iterate(model.charge_zero, model.discharge, model.decide, 0,
                             tmon.CYCLES, v_start, swap_cycle=swap_cycle)
    readings, flagged, densities = [], 0, []
    for interval in READINGS_PS:
        bits = tmon.iterate(model.charge, model.discharge, model.decide, interval,
                            tmon.CYCLES, v_start, swap_cycle=swap_cycle)
        quarter_ps, flags = tmon.reading(zero_bits, bits)
        flagged += any(flags.values())
        readings.append((float(interval), quarter_ps / 4.0))
        densities.append(measure.density(bits))
    return readings, flagged, measure.density(zero_bits), densities


def main():
    env = environment()
    thresholds, vmid = measure_thresholds(env)
    charge, zero, discharge, center, v_start, residual = measure_packets(env)
    model = measure.PacketModel(center, charge, zero, discharge, thresholds)

    stream_mismatches, count_divergence, power = run_stream(env, model, v_start)
    readings, flagged, zero_density, densities = run_readings(model, v_start)
    error, _ = measure.worst_error(readings)

    print(f"error_ps = {error:.3f}")
    print(f"stream_mismatches = {stream_mismatches}")
    print(f"stream_count_divergence = {count_divergence}")
    print(f"flagged_readings = {flagged}")
    print(f"gain_error_pct = {measure.gain_error_pct(readings):.4f}")
    print(f"zero_density = {zero_density:.4f}")
    print(f"density_min = {min(densities):.4f}")
    print(f"density_max = {max(densities):.4f}")
    print(f"threshold_mv = {1e3 * (thresholds[0] - vmid):.4f}")
    print(f"threshold_swap_mv = {1e3 * (thresholds[1] - vmid):.4f}")
    print(f"packet_residual_uv = {1e6 * residual:.3f}")
    print(f"power_uw = {1e6 * power:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, tmon.MonitorError, ValueError) as error:
        print(f"timemon: {error}", file=sys.stderr)
        sys.exit(1)
