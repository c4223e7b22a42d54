# =============================================================================
# timemon.py     Monitor reading error by the packet method
# =============================================================================

import importlib.util
import os
import re
import resource
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

# OpenBLAS starts a thread for every core when numpy loads, which costs about
# 0.6 CPU s a run and nothing here needs, so it is held to one.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import numpy as np                                        # noqa: E402

import measure                                            # noqa: E402
import timemon_measure as packets                         # noqa: E402


def _load_reading_model():
    # Loaded by path, so that a script started from benches/ needs no
    # package path for the reading model.
    spec = importlib.util.spec_from_file_location("olomark_model_tmon", ROOT / "model" / "tmon.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


tmon = _load_reading_model()

# -----------------------------------------------------------------------------
# Run settings
# -----------------------------------------------------------------------------
REF_PERIOD     = 20e-9
CYCLE          = 40e-9
EDGE           = 100e-12
FIRST_REF      = 5e-9        # first rising reference edge at the source
PRESET_EDGE    = 25e-9       # the logic releases preset after this edge
FIRST_OPEN     = 45e-9       # so the monitor's first cycle opens here
LEAD_IN        = 2           # feedback edges before the first cycle
LOGIC_DELAY    = 0.5e-9      # reading logic, reference edge to output

# The divider's feedback pulse is high for one clk2 period. N = 24 gives the
# shortest (4 ring periods, 3.33 ns) and N = 15 the longest (7 periods, 9.33 ns).
FEEDBACK_RATIO = 24
LONG_RATIO     = 15

GRID_PS        = (-400, 0, 400)
OFFSETS_MV     = (-40, 0, 40)
ZERO_OFFSETS   = (0, 40, 0, -40)
STREAM_PS      = 150
STREAM_CYCLES  = 256
READINGS_PS    = tuple(range(-400, 401, 50)) + (-137, 37, 263)
SETTLE_BITS    = 2           # dropped by the logic after each preset

COARSE_MV      = tuple(-30 + 5.0 * k for k in range(13))
FINE_SPAN_MV   = 2.5
FINE_STEPS     = 21

# Every corner and sample has found its coarse step at 0 to 5 mV or one step
# beside it. The benches look there first and run the whole coarse staircase
# only when that first staircase never crosses.
NEAR_MV        = (-5.0, 0.0, 5.0, 10.0)
LIKELY_MV      = 2.5

TRAN_OPTIONS   = "reltol=3e-5 klu bypass=1"
MAX_STEP       = 200e-12

# The stream bench runs all its decks looser, to fit its run limit. A step
# longer than 400 ps can span the delay crossing and set the charge stop early.
STREAM_OPTIONS = "reltol=1e-4 klu bypass=1"
STREAM_STEP    = 400e-12

# The reading bench's 5 mV staircase finds the same step at reltol 1e-4 as at
# 3e-5, with 30 % fewer time points.
COARSE_OPTIONS = STREAM_OPTIONS

STDCELLS       = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
    "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# Interface margins the reading logic needs, in ns
STROBE_MARGIN  = 2.0
PRESET_MARGIN  = 2.0
SWAP_WINDOW    = (30.2, 39.0)

Environment = namedtuple("Environment", "header netlist folder vdd")
Packets = namedtuple("Packets", "model v_start residual vmid delay_ps pulse_shift_ps ref_duty")
Reading = namedtuple("Reading", "reading_ps flags density zero_density")


class BenchError(Exception):
    pass


def environment():
    """Run environment from the variables that signoff sets."""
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
    return Environment(header, netlist, folder, vdd)


def cpu_seconds():
    """CPU time of this process and of the simulations it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


def mismatch_sample():
    """signoff sets SIGNOFF_SEED for a mismatch sample and leaves it empty otherwise."""
    return os.environ.get("SIGNOFF_SEED", "").strip() != ""


# -----------------------------------------------------------------------------
# Reading harness
# -----------------------------------------------------------------------------
HARNESS_SOURCES = [ROOT / "rtl" / "olomark_tmon.sv", ROOT / "tb" / "tmon" / "harness.cpp",
                   ROOT / "tb" / "tmon" / "build.sh"]


def fresh(executable, sources):
    """True if executable exists and is no older than any of its sources."""
    if not executable.is_file():
        return False
    return all(executable.stat().st_mtime >= source.stat().st_mtime for source in sources)


def monitor_harness(folder):
    """The harness from make build if it is current, else one built in folder.

    A build costs about 38 CPU seconds, more than the readings themselves.
    """
    built = ROOT / "build" / "tmon" / tmon.HARNESS_NAME
    if fresh(built, HARNESS_SOURCES):
        return built
    return tmon.build_harness(Path(folder) / "tmon_harness")


# -----------------------------------------------------------------------------
# Stimulus
# -----------------------------------------------------------------------------
def feedback_high(ratio, reference_period=REF_PERIOD):
    """High time of the divider's feedback pulse at ratio N, in seconds.

    The pulse is one clk2 period, 4 + 2 n1 + n0 ring periods for N = 12 to 24.
    """
    if isinstance(ratio, bool) or not isinstance(ratio, int) or not 12 <= ratio <= 24:
        raise ValueError(f"divide ratio must be an integer from 12 to 24, got {ratio!r}")
    periods = 4 + 2 * ((ratio >> 1) & 1) + (ratio & 1)
    return periods * reference_period / ratio


FEEDBACK_HIGH = feedback_high(FEEDBACK_RATIO)
LONG_HIGH     = feedback_high(LONG_RATIO)


def opening(cycle):
    return FIRST_OPEN + CYCLE * cycle


def logic_change(cycle):
    """When the logic changes an output after the strobe of cycle is sampled."""
    return opening(cycle) + REF_PERIOD + LOGIC_DELAY


def pwl_clock(rises, high, vdd):
    """Clock with 100 ps edges whose 50 % crossings rise at each of rises.

    high is one high time for every pulse, or a sequence with one for each rise.
    """
    highs = list(high) if np.ndim(high) else [high] * len(rises)
    if len(highs) != len(rises):
        raise ValueError(f"{len(highs)} high times for {len(rises)} rising edges")
    nexts = list(rises[1:]) + [np.inf]
    points = [(0.0, 0.0)]
    for rise, high, following in zip(rises, highs, nexts):
        if not EDGE < high < following - rise - EDGE:
            raise ValueError(f"high time {high * 1e9:.3f} ns leaves no room for the edges")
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
            points += [(time - edge / 2, level), (time + edge / 2, new)]
            level = new
    return pwl(points)


def pwl(points):
    body = " ".join(f"{time:.6e} {value:.6g}" for time, value in points)
    return f"pwl({body})"


def fb_rises(intervals_ps):
    """Two feedback edges a reference period apart in each cycle, plus lead-in."""
    rises = [FIRST_REF + REF_PERIOD * k + intervals_ps[0] * 1e-12 for k in range(LEAD_IN)]
    for cycle, interval in enumerate(intervals_ps):
        base = opening(cycle) + interval * 1e-12
        rises += [base, base + REF_PERIOD]
    return rises


def fb_highs(cycles, long_cycles=()):
    """High time of each edge of fb_rises: N = 24's pulse, N = 15's in long_cycles."""
    long_cycles = set(long_cycles)
    if not long_cycles <= set(range(cycles)):
        raise ValueError(f"long-pulse cycles {sorted(long_cycles)} outside 0 to {cycles - 1}")
    highs = [FEEDBACK_HIGH] * LEAD_IN
    for cycle in range(cycles):
        highs += [LONG_HIGH if cycle in long_cycles else FEEDBACK_HIGH] * 2
    return highs


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
# Mismatch is drawn device by device in netlist order, so every deck of a run
# holds the same instances in the same order up to the monitor, and adds its
# own instances only after it. extra is a bench's own netlist placed before
# the monitor in every deck, to match the order of its other decks.
def preamble(title, env, reference, extra=""):
    vdd = env.vdd
    return f"""{title}
.include {env.header}
.include {env.netlist}
.include {STDCELLS}
.include {ROOT / 'cells' / 'tmon.spice'}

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

* reference and feedback through the chip's buffers
vref rs 0 {reference}
xr1 rs 0 0 cdd cdd r1  sky130_fd_sc_hd__inv_2
xr2 r1 0 0 cdd cdd ref sky130_fd_sc_hd__inv_2
xf1 fs 0 0 cdd cdd f1  sky130_fd_sc_hd__inv_2
xf2 f1 0 0 cdd cdd fb  sky130_fd_sc_hd__inv_2
{extra}
"""


def reference_clock(vdd):
    return (f"pulse(0 {vdd} {FIRST_REF - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} "
            f"{REF_PERIOD / 2 - EDGE:.6e} {REF_PERIOD:.6e})")


def preset_release(vdd):
    release = PRESET_EDGE + LOGIC_DELAY
    return pwl([(0.0, vdd), (release - EDGE / 2, vdd), (release + EDGE / 2, 0.0)])


def control(data, vectors, stop, options=TRAN_OPTIONS, step=MAX_STEP):
    return f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option {options}
save {' '.join(vectors)}
tran {step:.3e} {stop:.6e} 0 {step:.3e}
wrdata {data} {' '.join(vectors)}
rusage totiter accept rejected trantime
.endc
.end
"""


MONITOR = "xmon ref fb zero swap preset bit strobe vint imon icmp vmon avdd 0 dvdd 0 tmon\n"


# -----------------------------------------------------------------------------
# Detector inputs as loads
# -----------------------------------------------------------------------------
PFD_CELL = ROOT / "cells" / "pfd.spice"


def cell_devices(path, subckt):
    """Device lines of one subcircuit of a cell file, without comments or wire loads."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"can't read {path}: {error}") from error
    match = re.search(rf"^\.subckt\s+{subckt}\s+(.*?)$(.*?)^\.ends\b", text, re.M | re.S | re.I)
    if match is None:
        raise BenchError(f"{path} holds no subcircuit {subckt}")
    header = match.group(1).split("$")[0].split()
    lines = []
    for line in match.group(2).splitlines():
        line = line.split("$")[0].rstrip()
        if line.lower().startswith("x"):
            lines.append(line)
    if not lines:
        raise BenchError(f"subcircuit {subckt} of {path} holds no devices")
    return header, lines


def detector_gate(subckt, name, factor=1):
    """A gate of the detector's cell as a subcircuit of its own, every device widened by factor.

    The new name lets the load sit in a netlist that holds the detector too.
    """
    ports, lines = cell_devices(PFD_CELL, subckt)
    widened = [re.sub(r"\b(w|ad|as|pd|ps)=([0-9.eE+-]+)",
                      lambda match: f"{match.group(1)}={float(match.group(2)) * factor:.4g}", line)
               for line in lines]
    return "\n".join([f".subckt {name} {' '.join(ports)}"] + widened + [f".ends {name}"])


def detector_input(pin):
    """The detector's gates on pin as they stand in lock, with the top-level wire.

    pin clocks two gates of each of two flops and drives one inverter. On
    every edge two of the clocked gates switch with inputs a and c high, and
    two hold their outputs high, so each pair is one gate of twice the width.
    """
    rows = [(f"xld_{pin}_switch", "dvdd", pin, "dvdd", f"{pin}_on", "dvdd", "0", "load_nand3"),
            (f"xld_{pin}_held", "0", pin, "dvdd", f"{pin}_off", "dvdd", "0", "load_nand3"),
            (f"xld_{pin}_inv", pin, f"{pin}_b", "dvdd", "0", "load_inv"),
            (f"cw_{pin}_b", f"{pin}_b", "0", "0.5f"),
            (f"cw_{pin}", pin, "0", "5f")]
    return "".join(f"{row[0]:<14} " + " ".join(f"{field:<7}" for field in row[1:]).rstrip() + "\n"
                   for row in rows)


# fb takes the same load as ref. A rise time that differs between the two
# inputs reads as an offset that the zero reading cannot remove, 41 ps with
# ref loaded alone.
def input_loads():
    """ref and fb loaded as in the loop, by the detector's inputs and 5 fF of wire each."""
    return "\n".join(["", "* detector inputs on ref and fb",
                      detector_gate("pfd_nand3", "load_nand3", factor=2),
                      detector_gate("pfd_inv", "load_inv"),
                      detector_input("ref") + detector_input("fb")])


def packet_plan():
    """Cycle list of (swap, zero, interval_ps, offset_mv).

    The offsets run back and forth, so that the state moves by one offset step
    at a time and about half of the cycles discharge.
    """
    plan = []
    for swap in (0, 1):
        plan += [(swap, 1, 0, offset) for offset in ZERO_OFFSETS]
        for number, interval in enumerate(GRID_PS):
            offsets = OFFSETS_MV if number % 2 == 0 else OFFSETS_MV[::-1]
            plan += [(swap, 0, interval, offset) for offset in offsets]
    return plan


def swap_changes(plan, vdd):
    """Swap raised the way the logic does, after the strobe before the first swapped cycle."""
    changes = []
    for cycle in range(1, len(plan)):
        if plan[cycle][0] != plan[cycle - 1][0]:
            changes.append((logic_change(cycle - 1), vdd * plan[cycle][0]))
    return changes


def long_pulse_cycles(plan):
    """Normal cycles that take N = 15's feedback pulse.

    In each swap state these are the diagonal of the interval and offset
    grid, so that the long pulses meet every interval and every state.
    """
    return [k for k, p in enumerate(plan)
            if not p[1] and GRID_PS.index(p[2]) == OFFSETS_MV.index(p[3])]


def packet_deck(env, plan, data, extra="", options=TRAN_OPTIONS, step=MAX_STEP, long_cycles=()):
    vdd = env.vdd
    boundaries = [opening(cycle) - 5e-9 for cycle in range(len(plan))]
    swap = pwl_steps(swap_changes(plan, vdd), vdd * plan[0][0])
    zero = pwl_steps([(t, vdd * p[1]) for t, p in zip(boundaries, plan)], vdd * plan[0][1])
    offset = pwl_steps([(t, p[3] * 1e-3) for t, p in zip(boundaries, plan)], plan[0][3] * 1e-3,
                       edge=1e-9)
    fb = pwl_clock(fb_rises([p[2] for p in plan]), fb_highs(len(plan), long_cycles), vdd)
    stop = opening(len(plan))
    head = preamble("timemon packet run", env, reference_clock(vdd), extra) + MONITOR
    return head + input_loads() + f"""
vpre  preset 0 {preset_release(vdd)}
vfb   fs   0 {fb}
vswap swap 0 {swap}
vzero zero 0 {zero}

* monitor mid-rail moved about vmid to spread the integrator states
voff  vmon vmid {offset}
""" + control(data, PACKET_VECTORS, stop, options, step)


PACKET_VECTORS = ["v(vint)", "v(bit)", "v(vmid)", "v(ref)", "v(fb)", "v(xmon.charge)"]
STREAM_VECTORS = ["v(vint)", "v(bit)", "v(ref)", "v(fb)", "v(strobe)", "v(xmon.swapr)",
                  "v(xmon.presetr)", "v(xmon.xedge.half)",
                  "i(vavdd)", "i(vdvdd)", "i(vimon)", "i(vicmp)"]


def stream_deck(env, data, cycles, interval_ps, swap_cycle, zero=False, extra="",
                options=TRAN_OPTIONS, step=MAX_STEP):
    vdd = env.vdd
    swap = pwl_steps([(logic_change(swap_cycle - 1), vdd)], 0.0)
    delay = FIRST_REF + interval_ps * 1e-12 - EDGE / 2
    stop = opening(cycles)
    head = preamble("timemon stream run", env, reference_clock(vdd), extra) + MONITOR
    return head + input_loads() + f"""
vpre  preset 0 {preset_release(vdd)}
vfb   fs   0 pulse(0 {vdd} {delay:.6e} {EDGE:.3e} {EDGE:.3e} {FEEDBACK_HIGH - EDGE:.6e} {REF_PERIOD:.6e})
vswap swap 0 {swap}
vzero zero 0 {vdd if zero else 0}
voff  vmon vmid 0
""" + control(data, STREAM_VECTORS, stop, options, step)


# The staircase has no slow ramp to time, so it takes a longer step.
STAIR_START   = 2e-9
STAIR_STEP    = 1e-9
STAIR_VECTORS = ["v(vstair)", "v(bit)", "v(vmid)"]


def threshold_deck(env, levels_mv, swaps, data, extra="", options=TRAN_OPTIONS):
    """Comparator on a staircase about vmid, one latch strobe a level, rest of the monitor idle."""
    vdd = env.vdd
    period = REF_PERIOD
    changes = [(STAIR_START + period * k, mv * 1e-3) for k, mv in enumerate(levels_mv)]
    swap_steps = [(STAIR_START + period * k, vdd * s) for k, s in enumerate(swaps)]
    stop = STAIR_START + period * len(levels_mv)
    return preamble("timemon threshold run", env, "0", extra) + f"""
* the cells in the order of tmon.spice, with the comparator on the staircase
xedge ref fb zero swap preset bit idelay charge discharge idle_latch idle_strobe idle_swapr
+ idle_presetr dvdd 0 0 tmon_edge
xpump charge discharge idle_swapr idle_presetr vint vmid imon idelay avdd 0 tmon_pump
xcomp vstair vmid latch swapc bit icmp avdd 0 tmon_comp
vpre  preset 0 {vdd}
vfb   fs   0 0
vswap swap 0 0
vzero zero 0 0

* latch strobe through two kit inverters, 8 ns after each level
vstr  ss 0 pulse(0 {vdd} {STAIR_START + 8e-9 - EDGE / 2:.6e} {EDGE:.3e} {EDGE:.3e} {period / 2 - EDGE:.6e} {period:.6e})
xs1   ss 0 0 cdd cdd s1    sky130_fd_sc_hd__inv_2
xs2   s1 0 0 cdd cdd latch sky130_fd_sc_hd__inv_2
vswc  swapc 0 {pwl_steps(swap_steps, vdd * swaps[0])}

* staircase behind the integrating capacitor's own value
evs   vmidc 0 vmid 0 1
vlev  vlevel vmidc {pwl_steps(changes, levels_mv[0] * 1e-3, edge=1e-9)}
rst   vlevel vstair 200
cst   vstair 0 2p
""" + control(data, STAIR_VECTORS, stop, options, STAIR_STEP)


# -----------------------------------------------------------------------------
# Runs
# -----------------------------------------------------------------------------
def simulate(folder, name, deck, vectors, stop):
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
    return measure.read_table(data, vectors, stop=stop)


def stair_bits(table, count, vdd):
    instants = [STAIR_START + REF_PERIOD * k + 15e-9 for k in range(count)]
    return [packets.logic_level(v, vdd)
            for v in measure.value_at(table["time"], table["v(bit)"], instants)]


def run_staircase(env, name, levels_mv, swaps, extra, options):
    """Comparator decisions on a staircase, and vmid's mean over the run."""
    deck = threshold_deck(env, levels_mv, swaps, "@DATA@", extra, options)
    table = simulate(env.folder, name, deck, STAIR_VECTORS,
                     STAIR_START + REF_PERIOD * len(levels_mv))
    return stair_bits(table, len(levels_mv), env.vdd), float(np.mean(table["v(vmid)"]))


def crossed(bits):
    return 0 < sum(bits) < len(bits)


def coarse_step(env, levels_mv, extra, options, name):
    """Middle of the staircase step in mV (None if the bits never change), and vmid."""
    levels_mv = list(levels_mv)
    bits, vmid = run_staircase(env, name, levels_mv, [0] * len(levels_mv), extra, options)
    if not crossed(bits):
        return None, vmid
    return packets.threshold(levels_mv, bits, 0), vmid


def fine_steps(env, center_mv, extra, options, name):
    """Threshold in mV of each swap state on 250 uV steps about center_mv, and vmid.

    The thresholds are None when either swap state never changes its bit.
    """
    step = 2 * FINE_SPAN_MV / (FINE_STEPS - 1)
    window = [round(center_mv - FINE_SPAN_MV + step * k, 5) for k in range(FINE_STEPS)]
    bits, vmid = run_staircase(env, name, window + window,
                               [0] * FINE_STEPS + [1] * FINE_STEPS, extra, options)
    halves = {0: bits[:FINE_STEPS], 1: bits[FINE_STEPS:]}
    if not all(crossed(half) for half in halves.values()):
        return None, vmid
    return {swap: packets.threshold(window, half, swap) for swap, half in halves.items()}, vmid


def measure_thresholds(env, fine=True, extra="", options=TRAN_OPTIONS, levels=COARSE_MV,
                       likely=False):
    """Comparator threshold in each swap state, volts, and vmid.

    A coarse staircase (levels in mV, 5 mV over +-30 mV unless given) finds
    the step, and with fine set a staircase of 250 uV about it refines each
    swap state. A threshold outside the coarse staircase fails the run. With
    likely set, the fine staircase is first run about LIKELY_MV, or the coarse
    one over NEAR_MV, and the whole coarse staircase follows only if that
    first run never crosses.
    """
    if likely and fine:
        found, vmid = fine_steps(env, LIKELY_MV, extra, options, "threshold_near")
        if found is not None:
            return {swap: vmid + 1e-3 * mv for swap, mv in found.items()}, vmid
    elif likely:
        center, vmid = coarse_step(env, NEAR_MV, extra, options, "threshold_near")
        if center is not None:
            return {0: vmid + 1e-3 * center, 1: vmid + 1e-3 * center}, vmid

    center, vmid = coarse_step(env, levels, extra, options, "threshold_coarse")
    if center is None:
        raise measure.MeasureError(f"comparator threshold lies outside the staircase "
                                   f"{min(levels):g} to {max(levels):g} mV")
    if not fine:
        return {0: vmid + 1e-3 * center, 1: vmid + 1e-3 * center}, vmid

    found, vmid = fine_steps(env, center, extra, options, "threshold_fine")
    if found is None:
        raise measure.MeasureError(f"a swap state's threshold lies outside the fine "
                                   f"staircase about {center:g} mV")
    return {swap: vmid + 1e-3 * mv for swap, mv in found.items()}, vmid


def measure_packets(env, fine=True, extra="", options=TRAN_OPTIONS, step=MAX_STEP,
                    threshold_options=None, levels=COARSE_MV, likely=False):
    """Packet model of the monitor at the run's corner and sample.

    env is an Environment whose netlist holds tmon_edge, tmon_pump, tmon_comp
    and bias. fine refines the comparator threshold, which only the bit-exact
    stream comparison needs. The threshold runs take threshold_options when
    given, else options, and likely looks for the step where the monitor
    benches have found it first. Intervals of the model are taken at the pins.
    """
    thresholds, _ = measure_thresholds(env, fine, extra, threshold_options or options, levels,
                                       likely)
    plan = packet_plan()
    long_cycles = long_pulse_cycles(plan)
    table = simulate(env.folder, "packets",
                     packet_deck(env, plan, "@DATA@", extra, options, step, long_cycles),
                     PACKET_VECTORS, opening(len(plan)))
    return fit_packets(table, plan, thresholds, env.vdd, long_cycles)


def pulse_delays(table, plan, long_cycles, vdd):
    """Charge delay after the feedback edge at N = 24's pulse, and its shift at N = 15's, in ps.

    Each swap state's shift is the mean delay of its long-pulse cycles less
    that of its other normal cycles. A reading weights the two swap states
    alike, so the shift returned is the mean of the two.
    """
    time = table["time"]
    long_cycles = set(long_cycles)
    short_delays, shifts = [], []
    for swap in (0, 1):
        rows = [k for k, p in enumerate(plan) if p[0] == swap and not p[1]]
        long_rows = [k for k in rows if k in long_cycles]
        short_rows = [k for k in rows if k not in long_cycles]
        if not long_rows or not short_rows:
            raise BenchError(f"swap {swap}: the packet run needs normal cycles at both pulses")
        delays = 1e12 * packets.charge_delays(time, table["v(xmon.charge)"], table["v(fb)"],
                                              [opening(k) for k in rows], vdd / 2)
        by_cycle = dict(zip(rows, delays))
        short = [by_cycle[k] for k in short_rows]
        short_delays += short
        shifts.append(float(np.mean([by_cycle[k] for k in long_rows]) - np.mean(short)))
    return float(np.mean(short_delays)), float(np.mean(shifts))


def fit_packets(table, plan, thresholds, vdd, long_cycles=()):
    """Packet model from the packet run's waveforms.

    With long_cycles given, the run's charge delays at the two feedback
    pulses are returned as well.
    """
    time = table["time"]
    opens = [opening(cycle) for cycle in range(len(plan))]
    start, strobe, end, bits = packets.cycle_samples(time, table["v(vint)"], table["v(bit)"],
                                                     opens, vdd)
    pins = 1e12 * packets.pin_intervals(time, table["v(ref)"], table["v(fb)"], opens, vdd / 2)
    center = float(np.mean(table["v(vmid)"]))
    delay_ps, pulse_shift_ps = (pulse_delays(table, plan, long_cycles, vdd) if long_cycles
                                else (None, None))

    # the kick runs across the end of the last unswapped cycle and the start
    # of the first swapped one, so those samples are kept out of the fits
    first_swapped = next(k for k, p in enumerate(plan) if p[0] == 1)
    last_unswapped = first_swapped - 1

    charge, zero, discharge, zero_discharge, residuals = {}, {}, {}, [], []
    for swap in (0, 1):
        rows = [k for k, p in enumerate(plan) if p[0] == swap]
        normal = [k for k in rows if not plan[k][1] and k != first_swapped]
        zeroed = [k for k in rows if plan[k][1] and k != first_swapped]
        fired = [k for k in rows if bits[k] and k != last_unswapped]
        idle = [k for k in rows if not bits[k] and k != last_unswapped]

        charge[swap], rms = packets.fit_charge(pins[normal], start[normal],
                                               strobe[normal] - start[normal], center)
        residuals.append(rms)
        zero[swap], rms = packets.equivalent_interval(charge[swap], start[zeroed],
                                                      strobe[zeroed] - start[zeroed], center)
        residuals.append(rms)
        discharge[swap], ratio, rms = packets.fit_discharge(
            strobe[fired], end[fired] - strobe[fired], [plan[k][1] for k in fired], center)
        residuals.append(rms)
        if ratio is not None:
            zero_discharge.append(ratio)
        if idle:
            residuals.append(float(np.sqrt(np.mean((end[idle] - strobe[idle]) ** 2))))

    if not zero_discharge:
        raise BenchError("no zero cycle discharged, so the zero reading's discharge is unknown")
    model = packets.PacketModel(center, charge, zero, discharge, thresholds,
                                zero_discharge=float(np.mean(zero_discharge)))
    after = strobe[last_unswapped]
    if bits[last_unswapped]:
        after = model.discharge(after, 0)
    swapped_charge = model.charge_zero if plan[first_swapped][1] else model.charge
    kick = 0.0
    for _ in range(3):
        kick += strobe[first_swapped] - swapped_charge(pins[first_swapped], after + kick, 1)
    model.kick = kick
    duty = packets.duty_cycle(time, table["v(ref)"], vdd / 2, opens[0] - 1e-9, opens[-1] + 1e-9)
    return Packets(model, float(start[0]), max(residuals), float(table["v(vmid)"][0]), delay_ps,
                   pulse_shift_ps, duty)


def reading_bits(model, interval_ps, v_start, zero=False):
    """Bits that the logic counts in one reading, settling bits dropped."""
    charge = model.charge_zero if zero else model.charge
    discharge = model.discharge_zero if zero else model.discharge
    bits = tmon.iterate(charge, discharge, model.decide, interval_ps,
                        tmon.CYCLES + SETTLE_BITS, v_start, swap_cycle=tmon.HALF + SETTLE_BITS,
                        swap_map=model.swap_map)
    return bits[SETTLE_BITS:]


def read(model, interval_ps, v_start, harness=None, zero_bits=None):
    """Zero reading and reading of interval_ps through olomark_tmon.

    zero_bits may hold the zero reading's bits from an earlier call with the
    same model and start state.
    """
    if zero_bits is None:
        zero_bits = reading_bits(model, 0.0, v_start, zero=True)
    bits = reading_bits(model, interval_ps, v_start)
    quarter_ps, flags = tmon.reading(zero_bits, bits, harness=harness)
    return Reading(quarter_ps / 4.0, flags, tmon.density(bits), tmon.density(zero_bits))


# -----------------------------------------------------------------------------
# Whole-monitor stream
# -----------------------------------------------------------------------------
def edges_near(edges, instants, window, name):
    found = []
    for instant in instants:
        near = edges[np.abs(edges - instant) < window]
        if near.size != 1:
            raise BenchError(f"{near.size} {name} edges near {instant * 1e9:.3f} ns")
        found.append(near[0])
    return np.array(found)


def interface_timing(table, cycles, swap_cycle, vdd):
    """Margins of strobe, swap and preset against the reference edges, in ns."""
    time = table["time"]
    level = vdd / 2
    opens = np.array([opening(cycle) for cycle in range(cycles)])
    ref_rises = measure.rising_edges(time, table["v(ref)"], level)

    releases = measure.falling_edges(time, table["v(xmon.presetr)"], level)
    if releases.size != 1:
        raise BenchError(f"presetr fell {releases.size} times, expected once")
    preset_margin = np.min(np.abs(ref_rises - releases[0]))

    # a cycle that opens on the wrong reference edge is 20 ns off
    half = measure.rising_edges(time, table["v(xmon.xedge.half)"], level)
    if half.size == 0:
        raise BenchError("the monitor never opened a cycle")
    first_open_ns = 1e9 * (half[0] - opens[0])
    if abs(first_open_ns) > 5.0:
        return {"first_open_ns": first_open_ns, "strobe_margin_ns": float("nan"),
                "swap_phase_ns": float("nan"), "preset_margin_ns": 1e9 * preset_margin}

    # the logic samples strobe on the reference edge in the middle of a cycle
    # and must find it low on the edges that open cycles
    starts = edges_near(ref_rises, opens, 2e-9, "reference")
    samples = edges_near(ref_rises, opens + REF_PERIOD, 2e-9, "reference")
    rises = measure.rising_edges(time, table["v(strobe)"], level)
    falls = measure.falling_edges(time, table["v(strobe)"], level)
    strobe_margin = np.inf
    for start, sample in zip(starts, samples):
        rise = rises[(rises > start) & (rises < start + CYCLE)]
        fall = falls[falls > start]
        if rise.size != 1 or fall.size == 0 or fall[0] < rise[0]:
            strobe_margin = np.nan
            break
        strobe_margin = min(strobe_margin, rise[0] - start, sample - rise[0],
                            fall[0] - sample, start + CYCLE - fall[0])

    swaps = measure.rising_edges(time, table["v(xmon.swapr)"], level)
    if swaps.size != 1:
        raise BenchError(f"swapr rose {swaps.size} times, expected once")
    swap_phase = swaps[0] - opening(swap_cycle - 1)

    return {
        "first_open_ns": first_open_ns,
        "strobe_margin_ns": 1e9 * strobe_margin,
        "swap_phase_ns": 1e9 * swap_phase,
        "preset_margin_ns": 1e9 * preset_margin,
    }


def interface_errors(timing):
    """Count of interface checks missed; a check without a value counts as missed."""
    errors = 0
    errors += abs(timing["first_open_ns"]) > 5.0
    errors += not timing["strobe_margin_ns"] >= STROBE_MARGIN
    errors += not SWAP_WINDOW[0] <= timing["swap_phase_ns"] <= SWAP_WINDOW[1]
    errors += timing["preset_margin_ns"] < PRESET_MARGIN
    return int(errors)


def run_stream(env, model, v_start, extra=""):
    vdd = env.vdd
    swap_cycle = STREAM_CYCLES // 2
    stop = opening(STREAM_CYCLES)
    table = simulate(env.folder, "stream",
                     stream_deck(env, "@DATA@", STREAM_CYCLES, STREAM_PS, swap_cycle, extra=extra,
                                 options=STREAM_OPTIONS, step=STREAM_STEP),
                     STREAM_VECTORS, stop)
    time = table["time"]
    opens = [opening(cycle) for cycle in range(STREAM_CYCLES)]
    _, _, _, bits = packets.cycle_samples(time, table["v(vint)"], table["v(bit)"], opens, vdd)
    interval = float(np.mean(1e12 * packets.pin_intervals(time, table["v(ref)"], table["v(fb)"],
                                                          opens, vdd / 2)))
    predicted = tmon.iterate(model.charge, model.discharge, model.decide, interval,
                             STREAM_CYCLES, v_start, swap_cycle=swap_cycle,
                             swap_map=model.swap_map)
    bits = [int(bit) for bit in bits]

    # monitor supply power over whole cycles, bias currents included
    current = -(table["i(vavdd)"] + table["i(vdvdd)"]) + table["i(vimon)"] + table["i(vicmp)"]
    power = measure.mean_power(time, current, vdd, opens[0], opens[-1])

    timing = interface_timing(table, STREAM_CYCLES, swap_cycle, vdd)
    return {
        "stream_mismatches": packets.mismatches(bits, predicted),
        "stream_count_divergence": packets.count_divergence(bits, predicted),
        "stream_longest_run": packets.longest_run(bits[SETTLE_BITS:]),
        "stream_interval_ps": interval,
        "power_uw": 1e6 * power,
        "interface_errors": interface_errors(timing),
        **timing,
    }


# -----------------------------------------------------------------------------
# Readings
# -----------------------------------------------------------------------------
def run_readings(model, v_start, harness=None):
    results, flagged = [], 0
    zero_bits = reading_bits(model, 0.0, v_start, zero=True)
    for interval in READINGS_PS:
        result = read(model, float(interval), v_start, harness=harness, zero_bits=zero_bits)
        flagged += any(result.flags.values())
        results.append(result)
    readings = [(float(interval), result.reading_ps) for interval, result in zip(READINGS_PS, results)]
    return readings, flagged, results[0].zero_density, [result.density for result in results]


def run_reading_part(env):
    found = measure_packets(env, fine=False, threshold_options=COARSE_OPTIONS, likely=True)
    model = found.model
    readings, flagged, zero_density, densities = run_readings(model, found.v_start,
                                                              monitor_harness(env.folder))
    error, _ = packets.worst_error(readings)

    print(f"error_ps = {error:.3f}")
    print(f"pulse_shift_ps = {abs(found.pulse_shift_ps):.3f}")
    print(f"delay_ps = {found.delay_ps:.1f}")
    print(f"ref_duty_pct = {100 * found.ref_duty:.3f}")
    print(f"flagged_readings = {flagged}")
    print(f"gain_error_pct = {packets.gain_error_pct(readings):.4f}")
    print(f"zero_density = {zero_density:.4f}")
    print(f"density_min = {min(densities):.4f}")
    print(f"density_max = {max(densities):.4f}")
    print(f"zero_offset_ps = {0.5 * (model.zero_interval[0] + model.zero_interval[1]):.3f}")
    print(f"zero_discharge_ppm = {1e6 * model.zero_discharge:.1f}")
    print(f"kick_mv = {1e3 * model.kick:.3f}")
    print(f"threshold_mv = {1e3 * (model.thresholds[0] - model.center):.4f}")
    print(f"threshold_swap_mv = {1e3 * (model.thresholds[1] - model.center):.4f}")
    print(f"packet_residual_uv = {1e6 * found.residual:.3f}")


def run_stream_part(env):
    found = measure_packets(env, fine=True, options=STREAM_OPTIONS, step=STREAM_STEP,
                            likely=True)
    for name, value in run_stream(env, found.model, found.v_start).items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


# The 256-cycle stream alone takes 13 to 15 minutes of one core, so it runs as
# its own bench (--stream) with its own threshold and packet runs.
PARTS = {(): run_reading_part, ("--stream",): run_stream_part}


def main(arguments):
    part = PARTS.get(tuple(arguments))
    if part is None:
        raise BenchError(f"unknown arguments '{' '.join(arguments)}', expected none or --stream")
    part(environment())
    print(f"# timemon: {cpu_seconds():.0f} CPU s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, measure.MeasureError, tmon.MonitorError, ValueError) as error:
        print(f"timemon: {error}", file=sys.stderr)
        sys.exit(1)
