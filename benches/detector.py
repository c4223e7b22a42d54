#!/usr/bin/env python3
# =============================================================================
# detector.py      Static phase error, monitor trim and reference spur
# =============================================================================

import math
import re
import subprocess
import sys
from collections import namedtuple
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import numpy as np                                        # noqa: E402

from model import tmon                                    # noqa: E402
import measure                                            # noqa: E402
import timemon                                            # noqa: E402
from measure import MeasureError                          # noqa: E402

# -----------------------------------------------------------------------------
# Run settings
# -----------------------------------------------------------------------------
REF_PERIOD     = timemon.REF_PERIOD
REF_HZ         = 1.0 / REF_PERIOD
FIRST_REF      = timemon.FIRST_REF
EDGE           = timemon.EDGE
EN_RISE        = FIRST_REF + REF_PERIOD / 2     # falling reference edge

ICP_CODE       = 9
TRIM_BITS      = 7
TARGET_HZ      = 1200e6
KVCO_STEP      = 0.1
CONTROL_MARGIN = 0.45

# Pump balance: the first feedback edge comes before the detector is enabled,
# the first offset runs three more cycles and a widened offset two, and each
# later offset is read on its first cycle. A single cycle's charge scatters by
# up to 0.15 fC at reltol 1e-4, at times alternating from cycle to cycle, so a
# settling offset is read once its cycles agree, with up to SETTLE_EXTRA more
# cycles allowed.
BALANCE_PS     = (-20.0, 0.0, 20.0)
BALANCE_WIDEN  = 12.0
BALANCE_APART  = 5.0
BALANCE_EDGES  = 16
SETTLE_EXTRA   = 3
PAUSE_DELAY    = 14e-9
UNPLANNED_PS   = -2000.0
LOCK_CYCLES    = 4
LOCK_READ      = (2, 3)
SETTLE_FC      = 0.1

PUMP_OPTIONS   = "reltol=1e-4 klu"
PUMP_STEP      = 100e-12
PUMP_MAX_STEP  = 2e-9

RING_OPTIONS   = "reltol=1e-4"
RING_STEP      = 20e-12
RING_STOP      = 9e-9
RING_SKIP      = 2
RING_PERIODS   = 6          # two halves of 3, the 2/3 cell's load cycle
RING_SETTLE    = 3e-3
RING_DECIDE    = 0.03
BANDS          = 64

# A comparator threshold 15 mV off moves no reading by more than 0.25 ps, so
# a staircase of 20 mV steps is enough.
THRESHOLD_MV   = tuple(-60.0 + 20.0 * k for k in range(7))

FAILURES       = ("error", "timestep too small", "singular", "aborted")

Ring = namedtuple("Ring", "band vmid f_minus f_mid f_plus kvco v_lock")
Trim = namedtuple("Trim", "code cal_done cal_fail flags timeout readings step")


class BenchError(Exception):
    pass


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------
def window_charge(time, current, start, stop):
    """Charge of current over [start, stop], trapezoidal on the run's own points."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if stop <= start:
        raise MeasureError("charge window is empty")
    if time[0] > start or time[-1] < stop:
        raise MeasureError("charge window lies outside the run")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, current), grid))


def cycle_charges(time, current, edges, period):
    """Net charge of each reference cycle, centred on its rising edge."""
    return np.array([window_charge(time, current, edge - period / 2, edge + period / 2)
                     for edge in edges])


def zero_crossing(offsets, charges, shift=0.0):
    """Offset at which charge + shift is zero, and the slope there.

    Piecewise linear through the points, each end segment carried on. The
    charge must rise with the offset (feedback later, more up charge), so a
    flat or falling segment fails.
    """
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.size < 2 or offsets.shape != charges.shape:
        raise MeasureError("zero crossing needs two offsets or more, each with its charge")
    if not np.all(np.isfinite(offsets)) or not np.all(np.isfinite(charges)):
        raise MeasureError("zero crossing got a value that is not finite")
    order = np.argsort(offsets)
    offsets, total = offsets[order], charges[order] + shift
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("zero crossing needs distinct offsets")
    slopes = np.diff(total) / np.diff(offsets)
    if not np.all(slopes > 0):
        raise MeasureError(f"net charge does not rise with the feedback offset (slopes {slopes})")
    segment = int(np.clip(np.searchsorted(total, 0.0) - 1, 0, slopes.size - 1))
    crossing = offsets[segment] - total[segment] / slopes[segment]
    return float(crossing), float(slopes[segment])


def fundamental(time, values, start, period):
    """Amplitude of the component at 1/period over one whole cycle from start.

    The drift over the cycle, read at its two ends, is removed first, since a
    periodic wave with a drift shows it there alone.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    stop = start + period
    if time[0] > start or time[-1] < stop:
        raise MeasureError("ripple window lies outside the run")
    grid = start + period * (np.arange(4096) + 0.5) / 4096
    level = np.interp(grid, time, values)
    ends = np.interp([start, stop], time, values)
    level -= ends[0] + (ends[1] - ends[0]) * (grid - start) / period
    phasor = 2.0 * np.mean(level * np.exp(-2j * np.pi * (grid - start) / period))
    return float(abs(phasor))


def worst(values):
    """The largest of the values; an empty or non-finite list fails."""
    values = [float(value) for value in values]
    if not values or not all(math.isfinite(value) for value in values):
        raise MeasureError(f"no finite values to pick from: {values}")
    return max(values)


def spur_dbc(kvco_hz_per_v, ripple_v, ref_hz):
    """Reference sideband of FM by a ripple of amplitude ripple_v at ref_hz."""
    if kvco_hz_per_v <= 0 or ripple_v <= 0 or ref_hz <= 0:
        raise MeasureError("spur needs a positive gain, ripple and reference frequency")
    return 20.0 * math.log10(kvco_hz_per_v * ripple_v / (2.0 * ref_hz))


def ring_frequency(edges, skip=RING_SKIP, periods=RING_PERIODS):
    """Frequency over the last periods after skip edges, and whether it settled.

    The periods are a whole multiple of six, and the run counts as settled when
    its two halves agree within RING_SETTLE. A short run gives its mean
    frequency, unsettled.
    """
    edges = np.asarray(edges, dtype=float)[skip:]
    if edges.size < 2:
        return 0.0, False
    if edges.size - 1 < periods:
        return (edges.size - 1) / (edges[-1] - edges[0]), False
    last = edges[-1 - periods:]
    half = periods // 2
    value = periods / (last[-1] - last[0])
    first = half / (last[half] - last[0])
    second = half / (last[-1] - last[half])
    return float(value), bool(abs(first - second) <= RING_SETTLE * value)


def lock_voltage(voltages, frequencies, target):
    """Control voltage of the target frequency, from three points of one band."""
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if voltages.size != 3 or np.any(np.diff(frequencies) <= 0):
        raise MeasureError(f"band frequencies do not rise with vctrl: {frequencies}")
    curve = np.polyfit(voltages, frequencies - target, 2)
    roots = [root.real for root in np.roots(curve) if abs(root.imag) < 1e-12]
    near = [root for root in roots if abs(root - voltages[1]) < 2 * np.ptp(voltages)]
    if not near:
        raise MeasureError("no control voltage near mid-rail gives the target frequency")
    return float(min(near, key=lambda root: abs(root - voltages[1])))


# -----------------------------------------------------------------------------
# Trim harness
# -----------------------------------------------------------------------------
TRIM_SOURCES = [ROOT / "rtl" / "olomark_trim.sv", ROOT / "tb" / "trim" / "harness.cpp",
                ROOT / "tb" / "trim" / "build.sh"]


def trim_harness(folder):
    """The harness from make build if current, else one built in folder."""
    built = ROOT / "build" / "trim" / "olomark_trim_harness"
    if timemon.fresh(built, TRIM_SOURCES):
        return built
    for source in TRIM_SOURCES:
        if not source.is_file():
            raise BenchError(f"missing source {source}")
    out = folder / "trim_harness"
    result = subprocess.run(["bash", str(ROOT / "tb" / "trim" / "build.sh"), str(out)],
                            capture_output=True, text=True)
    executable = out / "olomark_trim_harness"
    if result.returncode != 0 or not executable.is_file():
        raise BenchError("trim harness build failed:\n" + result.stdout[-2000:] + result.stderr[-2000:])
    return executable


def parse_trim(text):
    """('request', code) or ('done', Trim) from the harness's one line."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) != 1:
        raise MeasureError(f"trim harness printed {text!r}")
    fields = lines[0].split()
    try:
        numbers = [int(field) for field in fields[1:]]
    except ValueError as error:
        raise MeasureError(f"trim harness printed {text!r}") from error
    if fields[0] == "request" and len(numbers) == 1 and -64 <= numbers[0] <= 63:
        return "request", numbers[0]
    if fields[0] == "done" and len(numbers) == 7 and -64 <= numbers[0] <= 63:
        return "done", Trim(*numbers)
    raise MeasureError(f"trim harness printed {text!r}")


def run_trim(harness, reading_at, limit=8):
    """Run olomark_trim, giving it reading_at(code) each time it asks.

    reading_at returns (quarter_ps, flag_word). The harness is replayed from
    reset with the readings so far, so each call is deterministic.
    """
    readings, codes = [], []
    for _ in range(limit + 1):
        text = "".join(f"{quarter} {flags}\n" for quarter, flags in readings)
        result = subprocess.run([str(harness)], input=text, capture_output=True, text=True,
                                timeout=60)
        if result.returncode != 0:
            raise MeasureError(f"trim harness failed ({result.returncode}): {result.stderr.strip()}")
        kind, value = parse_trim(result.stdout)
        if kind == "done":
            return value, codes, readings
        codes.append(value)
        readings.append(reading_at(value))
    raise MeasureError(f"trim asked for more than {limit} readings")


def flag_word(flags):
    return sum(1 << index for index, name in enumerate(tmon.FLAG_NAMES) if flags[name])


# -----------------------------------------------------------------------------
# ngspice session
# -----------------------------------------------------------------------------
class Session:
    """One ngspice process in pipe mode, so the kit is loaded once a deck."""

    def __init__(self, folder, name, deck):
        self.folder = folder
        (folder / f"{name}.sp").write_text(deck)
        self.log = open(folder / f"{name}.log", "w")
        self.count = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p", f"{name}.sp"], cwd=folder, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)

    def run(self, lines):
        self.count += 1
        marker = f"@@done{self.count}"
        text = "\n".join(lines) + "\n"
        self.log.write("".join(f"> {line}\n" for line in lines))
        self.process.stdin.write(text + f"echo {marker}\n")
        self.process.stdin.flush()
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise BenchError(f"ngspice ended early (exit {self.process.wait()})")
            self.log.write(line)
            if line.strip() == marker:
                return
            if any(word in line.lower() for word in FAILURES):
                raise BenchError(f"ngspice: {line.strip()}")

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.log.write(self.process.stdout.read())
            try:
                self.process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *_):
        self.close()


def transient(session, name, vectors, stop, step, max_step):
    path = session.folder / name
    path.unlink(missing_ok=True)
    session.run([f"tran {step:.4g} {stop:.6g} 0 {max_step:.4g}",
                 f"wrdata {name} {' '.join(vectors)}",
                 "destroy all"])
    return measure.read_table(path, vectors, stop=stop)


def code_levels(prefix, value, width, vdd):
    return [(f"{prefix}{k}", vdd * (value >> k & 1)) for k in range(width)]


# -----------------------------------------------------------------------------
# Ring gain at the 1200 MHz band
# -----------------------------------------------------------------------------
def ring_deck(env):
    vdd = env.vdd
    bands = "\n".join(f"vband{k} band{k} 0 0" for k in range(6))
    return f"""detector ring gain
.include {env.header}
.include {env.netlist}

* supplies and bias, the outputs that the ring does not use on diode loads
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdd}
ven   en   0 {vdd}
xbias en icp ivco imon icmp vmid avdd 0 bias
xlcp  icp  icp  0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlmon imon imon 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlcmp icmp icmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ring loaded as in the loop: buffer into 250 fF, first divider cell, route
vctl  vctrl 0 {vdd / 2}
{bands}
xvco  vctrl band0 band1 band2 band3 band4 band5 en ivco ring avdd 0 vco
xbuf  ring clk avdd 0 buffer
cload clk 0 250f
xdiv  ring dvdd dvdd modout divout dvdd 0 div23_tspc
cmod  modout 0 2f
cdiv  divout 0 2f
cw_ring ring 0 8f

* Released from one stage held low, with the bias settled. Holding all three
* stages makes the operating point fail at ff_n40C_1v89.
.ic v(xvco.n1)=0
.options {RING_OPTIONS}
.end
"""


class RingRuns:
    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.runs = 0
        self.found = {}

    def frequency(self, band, vctrl, precise=True):
        """Ring frequency at a band and vctrl, run longer until it settles.

        A run that only decides a step of the band search may stay unsettled
        when it lies well away from the target.
        """
        key = (band, round(vctrl, 6))
        if key in self.found and (self.found[key][1] or not precise):
            return self.found[key][0]
        stop = RING_STOP
        for _ in range(3):
            lines = [f"alter vband{k} = {level:.4g}" for k, level in code_levels("", band, 6, self.vdd)]
            lines.append(f"alter vctl = {vctrl:.5f}")
            self.session.run(lines)
            table = transient(self.session, f"ring_{self.runs}.txt", ["v(ring)"], stop,
                              RING_STEP, RING_STEP)
            self.runs += 1
            edges = measure.rising_edges(table["time"], table["v(ring)"], self.vdd / 2)
            value, settled = ring_frequency(edges)
            decided = value > 0 and abs(value / TARGET_HZ - 1) > RING_DECIDE
            if settled or (decided and not precise):
                self.found[key] = (value, settled)
                return value
            stop *= 2
        raise MeasureError(f"band {band} at {vctrl:.3f} V did not settle in {stop / 2 * 1e9:.0f} ns")


def measure_ring(env):
    """Band nearest 1200 MHz at vmid, its gain over vmid +- 0.1 V, the lock voltage."""
    with Session(env.folder, "ring", ring_deck(env)) as session:
        # The ring's operating point fails at some bands at ff_n40C_1v89, and
        # the transient fallback then runs for minutes at its default 100 ns
        # step. A 3 ns fallback is enough, and an unsettled start shows in
        # the settling check.
        session.run(["set num_threads=1", "set noaskquit", "set nomoremode",
                     *measure.WRDATA_SETTINGS, "optran 1 1 1 10p 3n 0", "save v(ring) v(vmid)"])
        table = transient(session, "ring_op.txt", ["v(vmid)"], 2e-12, 1e-12, 1e-12)
        vmid = float(table["v(vmid)"][0])
        runs = RingRuns(session, env.vdd)

        low, high = 0, BANDS - 1
        while low < high:
            middle = (low + high) // 2
            if runs.frequency(middle, vmid, precise=False) >= TARGET_HZ:
                high = middle
            else:
                low = middle + 1
        candidates = [band for band in (low - 1, low) if 0 <= band < BANDS]
        measured = {band: runs.frequency(band, vmid) for band in candidates}
        band = min(candidates, key=lambda b: abs(measured[b] - TARGET_HZ))

        f_mid = measured[band]
        f_minus = runs.frequency(band, vmid - KVCO_STEP)
        f_plus = runs.frequency(band, vmid + KVCO_STEP)
    kvco = (f_plus - f_minus) / (2 * KVCO_STEP)
    v_lock = lock_voltage([vmid - KVCO_STEP, vmid, vmid + KVCO_STEP], [f_minus, f_mid, f_plus],
                          TARGET_HZ)
    if not CONTROL_MARGIN <= v_lock <= env.vdd - CONTROL_MARGIN:
        raise MeasureError(f"lock voltage {v_lock:.3f} V lies outside the control window")
    print(f"# ring: {runs.runs} transients", file=sys.stderr)
    return Ring(band, vmid, f_minus, f_mid, f_plus, kvco, v_lock)


# -----------------------------------------------------------------------------
# Monitor packets
# -----------------------------------------------------------------------------
def measure_packets(env):
    """Packet model of the monitor on the reading bench's grid and step control."""
    return timemon.measure_packets(env, fine=False, levels=THRESHOLD_MV)


# -----------------------------------------------------------------------------
# Pump balance
# -----------------------------------------------------------------------------
# Mismatch is drawn device by device in netlist order, so the deck begins as
# the monitor's own packet decks do and adds the loop blocks after the monitor.
PUMP_VECTORS = ["i(vsense)", "v(vctrl)", "v(ref)", "v(fb)", "v(vmid)"]


def pump_deck(env, band, v_lock):
    vdd = env.vdd
    preamble = timemon.preamble("detector pump balance", env, timemon.reference_clock(vdd))

    # The preamble's stand-in load for the pump bias is moved off the bias
    # output, which here feeds the pump itself. It stays in place, so the
    # devices keep their order.
    preamble, count = re.subn(r"^(xlcp\s+)icp\s+icp\b", r"\1icp_spare icp_spare", preamble,
                              flags=re.M)
    if count != 1:
        raise BenchError("monitor preamble no longer holds the pump bias load xlcp")

    sources = code_levels("icp", ICP_CODE, 4, vdd) + code_levels("trim", 0, TRIM_BITS, vdd)
    sources += code_levels("band", band, 6, vdd)
    codes = "\n".join(f"v{name} {name} 0 {level:.4g}" for name, level in sources)
    enable = timemon.pwl([(0.0, 0.0), (EN_RISE - EDGE / 2, 0.0), (EN_RISE + EDGE / 2, vdd)])
    feedback = timemon.pwl_clock([FIRST_REF + REF_PERIOD * k for k in range(LOCK_CYCLES)],
                                 REF_PERIOD / 2, vdd)
    return preamble + timemon.MONITOR + f"""
* monitor held in preset, a load on ref and fb
vpre  preset 0 {vdd}
vswap swap   0 0
vzero zero   0 0
vmonm vmon   vmid 0

* register codes
{codes}
vhold hold      0 0
vhu   hold_up   0 0
vhd   hold_down 0 0
vvcen vco_en    0 0

* feedback edge through a 50 Ohm source, detector enabled on a falling
* reference edge
vfb   fb_source 0 {feedback}
rfb   fb_source fs 50
vpen  pfd_en_source 0 {enable}
rpen  pfd_en_source pfd_en 1k

* detector, pump and filter; vsense reads the pump current into the filter
xpfd  ref fb pfd_en up upb dn dnb fine_ok coarse_ok dvdd 0 pfd
xcp   up upb dn dnb en icp0 icp1 icp2 icp3 trim0 trim1 trim2 trim3 trim4 trim5 trim6
+ cpout icp avdd 0 cp
vsense cpout vctrl 0
xlpf  vctrl vmid hold hold_up hold_down avdd 0 lpf

* ring as the filter's load, stopped so that it sets no time step
xvco  vctrl band0 band1 band2 band3 band4 band5 vco_en ivco ring avdd 0 vco

* top-level routing
cw_fb    fb    0 5f
cw_ref   ref   0 5f
cw_vctrl vctrl 0 3f

.options {PUMP_OPTIONS}
.param vlock = {v_lock:.5f}
.ic v(vctrl)={{vlock}} v(xlpf.zero)={{vlock}}
.end
"""


def run_stop(edges):
    """End of a run whose last charge window closes on edge `edges - 1`."""
    return FIRST_REF + REF_PERIOD * (edges - 0.5) + 1e-9


def repeats(plan):
    """Cycles at the last offset, the edge before enable not counted."""
    count = 0
    for offset in reversed(plan[1:]):
        if offset != plan[-1]:
            break
        count += 1
    return count


def pause_time(edges):
    return FIRST_REF + REF_PERIOD * (edges - 1) + PAUSE_DELAY


class Pump:
    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.runs = 0
        self.idle = {}

    def set_code(self, code):
        self.session.run([f"alter vtrim{k} = {level:.4g}"
                          for k, level in code_levels("", code & 0x7f, TRIM_BITS, self.vdd)])

    def set_feedback(self, offsets_ps):
        rises = [FIRST_REF + REF_PERIOD * k + 1e-12 * offset for k, offset in enumerate(offsets_ps)]
        points = timemon.pwl_clock(rises, REF_PERIOD / 2, self.vdd)
        values = re.findall(r"[-+0-9.eE]+", points[len("pwl("):-1])
        self.session.run([f"alter @vfb[pwl] = [ {' '.join(values)} ]"])

    def run(self, offsets_ps):
        self.set_feedback(offsets_ps)
        table = transient(self.session, f"pump_{self.runs}.txt", PUMP_VECTORS,
                          run_stop(len(offsets_ps)), PUMP_STEP, PUMP_MAX_STEP)
        self.runs += 1
        return table

    def start(self, offsets_ps):
        """Transient that pauses once the charge of its last feedback edge is in.

        The pause falls in the quiet part of the cycle, after the falling
        reference edge, so that carry_on can set later feedback edges before
        they come. The run is given room for BALANCE_EDGES edges in all.
        """
        self.name = f"pump_{self.runs}"
        self.runs += 1
        self.parts = 0
        self.set_planned(offsets_ps)
        pause = pause_time(len(offsets_ps))
        self.session.run([f"stop when time > {pause:.6g}",
                          f"tran {PUMP_STEP:.4g} {run_stop(BALANCE_EDGES):.6g} 0 "
                          f"{PUMP_MAX_STEP:.4g}"])
        return self.read_part(pause)

    def carry_on(self, offsets_ps):
        """Resume the paused run with the feedback edges now planned."""
        if len(offsets_ps) > BALANCE_EDGES:
            raise MeasureError(f"the pump balance needs more than {BALANCE_EDGES} edges")
        self.set_planned(offsets_ps)
        pause = pause_time(len(offsets_ps))
        self.session.run(["delete all", "save " + " ".join(PUMP_VECTORS),
                          f"stop when time > {pause:.6g}", "resume"])
        return self.read_part(pause)

    def set_planned(self, offsets_ps):
        # ngspice keeps the next breakpoint of the old waveform after an alter,
        # and steps over a new edge that comes before it. Edges not yet planned
        # are therefore held far early, ahead of any edge that may replace them.
        spare = [UNPLANNED_PS] * (BALANCE_EDGES - len(offsets_ps))
        self.set_feedback(list(offsets_ps) + spare)

    def read_part(self, pause):
        path = self.session.folder / f"{self.name}_{self.parts}.txt"
        self.parts += 1
        path.unlink(missing_ok=True)
        self.session.run([f"wrdata {path.name} {' '.join(PUMP_VECTORS)}"])
        table = measure.read_table(path, PUMP_VECTORS)
        if table["time"][-1] < pause:
            raise MeasureError(f"the pump run ended at {table['time'][-1] * 1e9:.2f} ns, "
                               f"before its pause at {pause * 1e9:.2f} ns")
        return table

    def finish(self):
        """Drop the paused run; delete all also clears the save list, so it is set again."""
        self.session.run(["delete all", "save " + " ".join(PUMP_VECTORS), "destroy all"])

    def idle_current(self, code):
        """Pump current into the filter with the detector off, at the lock voltage."""
        if code not in self.idle:
            self.set_code(code)
            table = transient(self.session, f"idle_{code & 0x7f}.txt", PUMP_VECTORS, 2e-12,
                              1e-12, 1e-12)
            self.idle[code] = float(table["i(vsense)"][0])
        return self.idle[code]

    def cycles(self, table, count):
        """Reference edges at the ref net, intervals at the nets and charges."""
        time = table["time"]
        level = self.vdd / 2
        ref = measure.rising_edges(time, table["v(ref)"], level)
        fb = measure.rising_edges(time, table["v(fb)"], level)
        if ref.size != count:
            raise MeasureError(f"{ref.size} reference edges, {count} expected")
        intervals = measure.phase_errors(ref, fb, REF_PERIOD)

        # the first edge comes before the detector is enabled and before a
        # whole cycle of the run
        charges = np.concatenate(([np.nan], cycle_charges(time, table["i(vsense)"], ref[1:],
                                                          REF_PERIOD)))
        return ref, intervals, charges

    def settled(self, plan, table):
        """Cycles added at the last offset until it holds; the plan and the point read.

        The last cycle is read once it agrees with the one before. A charge
        that alternates from one cycle to the next is read as the mean of the
        last two cycles, once the last agrees with the one two cycles before.
        """
        for extra in range(SETTLE_EXTRA + 1):
            _, intervals, charges = self.cycles(table, len(plan))
            if abs(charges[-1] - charges[-2]) <= SETTLE_FC * 1e-15:
                return plan, intervals[-1], charges[-1]
            if repeats(plan) >= 3 and abs(charges[-1] - charges[-3]) <= SETTLE_FC * 1e-15:
                return plan, float(np.mean(intervals[-2:])), float(np.mean(charges[-2:]))
            if extra == SETTLE_EXTRA:
                break
            plan = plan + [plan[-1]]
            table = self.carry_on(plan)
        raise MeasureError(f"the pump did not settle at {plan[-1]:.1f} ps: {charges[-3] * 1e15:.4f}, "
                           f"{charges[-2] * 1e15:.4f} and {charges[-1] * 1e15:.4f} fC on its last "
                           f"three cycles")

    def balance(self):
        """Net charge against the offset at code 0, about its own zero.

        A zero outside the first offsets gets two more about it, because the
        charge bends away from the line beyond about 20 ps. They follow in the
        same transient, which pauses while the first offsets are read.
        """
        self.set_code(0)
        plan = [BALANCE_PS[0]] * 4
        plan, offset, charge = self.settled(plan, self.start(plan))
        read = []
        for later in BALANCE_PS[1:]:
            plan = plan + [later]
            read.append(len(plan) - 1)
        _, intervals, charges = self.cycles(self.carry_on(plan), len(plan))
        offsets = [offset] + [intervals[k] for k in read]
        values = [charge] + [charges[k] for k in read]

        crossing, _ = zero_crossing(offsets, values)
        if not BALANCE_PS[0] <= 1e12 * crossing <= BALANCE_PS[-1]:
            centre = round(1e12 * crossing)
            plan = plan + [centre - BALANCE_WIDEN] * 2
            plan, offset, charge = self.settled(plan, self.carry_on(plan))
            plan = plan + [centre + BALANCE_WIDEN]
            _, intervals, charges = self.cycles(self.carry_on(plan), len(plan))
            more = [offset, intervals[-1]]
            kept = [k for k, old in enumerate(offsets)
                    if min(abs(old - new) for new in more) > 1e-12 * BALANCE_APART]
            offsets = [offsets[k] for k in kept] + more
            values = [values[k] for k in kept] + [charge, charges[-1]]
        self.finish()
        return offsets, values

    def lock(self, code, offset):
        """Run at the code and offset; the last cycles' charges and ripple."""
        self.set_code(code)
        table = self.run([offset * 1e12] * LOCK_CYCLES)
        ref, intervals, charges = self.cycles(table, LOCK_CYCLES)
        ripples = [fundamental(table["time"], table["v(vctrl)"], ref[k] - REF_PERIOD / 2,
                               REF_PERIOD) for k in LOCK_READ]
        return intervals[list(LOCK_READ)], charges[list(LOCK_READ)], ripples


def static_error(balance, idle_current, code_current):
    """Offset of zero net charge at a code, from code 0's charges and idle currents."""
    offsets, charges = balance
    return zero_crossing(offsets, charges, (code_current - idle_current) * REF_PERIOD)


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main():
    env = timemon.environment()
    sample = timemon.mismatch_sample()
    trim = trim_harness(env.folder)
    monitor = timemon.monitor_harness(env.folder)

    # ring gain, band and lock voltage
    ring = None if sample else measure_ring(env)

    # The packets come first, so that a sample can hold vctrl at the vmid of
    # their operating point. Reading it in the pump deck would need a reset,
    # which parses that deck a second time.
    found = measure_packets(env)
    v_lock = ring.v_lock if ring else found.vmid

    session = Session(env.folder, "pump", pump_deck(env, ring.band if ring else 0, v_lock))
    try:
        session.run(["set num_threads=1", "set noaskquit", "set nomoremode",
                     *measure.WRDATA_SETTINGS, "save " + " ".join(PUMP_VECTORS)])
        pump = Pump(session, env.vdd)

        # pump balance at code 0, other codes by their idle currents
        balance = pump.balance()

        def error_at(code):
            return static_error(balance, pump.idle_current(0), pump.idle_current(code))

        # trim on the monitor's readings
        readings = {}

        def reading_at(code):
            result = timemon.read(found.model, 1e12 * error_at(code)[0], found.v_start,
                                  harness=monitor)
            readings[code] = result
            return int(round(4 * result.reading_ps)), flag_word(result.flags)

        result, codes, _ = run_trim(trim, reading_at)
        if 0 not in readings:
            raise MeasureError("the trim never read the monitor at code 0")
        before, gain = error_at(0)
        after, slope = error_at(result.code)

        # lock at the trimmed code: the zero again from its own run, and the ripple
        if not sample:
            intervals, charges, ripples = pump.lock(result.code, after)
            locked = float(np.mean(intervals)) - float(np.mean(charges)) / slope
            residual, after = locked - after, locked
            ripple = worst(ripples)
    finally:
        session.close()

    figures = [
        ("spe_before_ps", abs(1e12 * before)),
        ("spe_after_ps", abs(1e12 * after)),
        ("spe_before_signed_ps", 1e12 * before),
        ("spe_after_signed_ps", 1e12 * after),
        ("trim_code", result.code),
        ("trim_readings", result.readings),
        ("cal_done", result.cal_done),
        ("cal_fail", result.cal_fail),
        ("monitor_flags", result.flags),
        ("reading_before_ps", readings[0].reading_ps),
        ("reading_error_ps", readings[0].reading_ps - 1e12 * before),
        ("balance_gain_ua", 1e6 * gain),
        ("vctrl_v", v_lock),
    ]
    if result.code:
        figures.append(("trim_step_ps", 1e12 * (before - error_at(result.code)[0]) / result.code))
    if not sample:
        figures += [
            ("band_1200", ring.band),
            ("kvco_mhz_per_v", ring.kvco / 1e6),
            ("ripple_uv", 1e6 * ripple),
            ("spur_dbc", spur_dbc(ring.kvco, ripple, REF_HZ)),
            ("balance_residual_ps", 1e12 * residual),
        ]
    for code in codes:
        print(f"# code {code}: static error {1e12 * error_at(code)[0]:.3f} ps, "
              f"reading {readings[code].reading_ps:.2f} ps", file=sys.stderr)
    for name, value in figures:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"# detector: {timemon.cpu_seconds():.0f} CPU s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, MeasureError, timemon.BenchError, tmon.MonitorError, OSError,
            ValueError, subprocess.SubprocessError) as error:
        print(f"detector: {error}", file=sys.stderr)
        sys.exit(1)
