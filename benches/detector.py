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
GRID_CODES     = (3, 9, 15)
TRIM_BITS      = 7
TARGET_HZ      = 1200e6
FEEDBACK_HIGH  = timemon.feedback_high(24)     # one clk2 period, 3.33 ns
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
BALANCE_STEP   = 20.0
RUN_EDGES      = 160
SPARE_EDGES    = 4
SETTLE_EXTRA   = 3
PAUSE_DELAY    = 14e-9
UNPLANNED_PS   = -2000.0
OFFSET_LIMIT   = 1500.0
SETTLE_FC      = 0.1

# Window grid: the filter is held at each point through MOVE_CYCLES quiet
# cycles with no reference or feedback edge, because the pump's dummy buffer
# takes about 300 ns to follow a step of 0.44 V at tt (schematic). It is
# released 2.5 ns before the next edge and must then sit within MOVE_TOLERANCE
# of its point.
QUIET          = None
MOVE_CYCLES    = 16
REDRIVE_CYCLES = 6          # back to the point after a read far from its zero
MOVE_RELEASE   = 17.5e-9
MOVE_CHECK     = 1e-9
MOVE_OHMS      = 10.0
OPEN_OHMS      = 1e12
MOVE_TOLERANCE = 1e-3

# A read far from its zero moves vctrl by some 0.7 mV a cycle, and its charge
# with it, so its cycles need only agree within GRID_SHARE of their charge.
# Such a read only aims the next one.
GRID_SHARE     = 0.05

# bypass=1 takes 21 to 29 % off the pump runs and moves each static error by
# up to 1.1 ps, within the scatter of reltol 1e-4. Without rshunt and the
# nodesets of start_point, dynamic gmin stepping failed at some pump and trim
# codes of the present pump, and true gmin stepping returned a state the circuit
# cannot hold. The shunt's 1 TOhm to ground leaks under 2 pA from any node.
PUMP_OPTIONS   = "reltol=1e-4 klu bypass=1 rshunt=1e12"
PUMP_STEP      = 100e-12
PUMP_MAX_STEP  = 2e-9

RING_OPTIONS   = "reltol=1e-4"
RING_STEP      = 20e-12
RING_STOP      = 14e-9
RING_SKIP      = 2
RING_PERIODS   = 6          # two halves of 3, the 2/3 cell's load cycle
RING_SETTLE    = 3e-3
RING_DECIDE    = 0.03
BANDS          = 64

# A floor 1 mV off its DC value moves the ring by about 0.1 %.
FLOOR_TOLERANCE = 1e-3

# A comparator threshold 15 mV off moves no reading by more than 0.25 ps, so
# a staircase of 20 mV steps is enough.
THRESHOLD_MV   = tuple(-60.0 + 20.0 * k for k in range(7))

FAILURES       = ("error", "timestep too small", "singular", "aborted")

# An operating point whose reference or feedback net sits off ground, or whose
# pump current into the filter exceeds OP_CURRENT, is not the circuit's state.
OP_VOLTAGE     = 0.1
OP_CURRENT     = 20e-6

# ngspice drops a command line of about 8000 characters or more without a word.
LINE_LIMIT     = 7000

Ring = namedtuple("Ring", "band vmid f_minus f_mid f_plus kvco v_lock kvco_lock floor_offset")
Trim = namedtuple("Trim", "code cal_done cal_fail flags timeout readings step")
Trimmed = namedtuple("Trimmed", "result codes readings error_at")
Point = namedtuple("Point", "code position volts vctrl error charge cycles")
Read = namedtuple("Read", "zero slope offset charge table edges before cycles")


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


def band_search(frequency, target=TARGET_HZ, bands=BANDS):
    """Lowest band whose frequency(band) reaches target, the last band if none does.

    A bisection whose split is aimed by interpolation between the nearest
    bands read on either side, once there are both. The bands of a ring are
    nearly evenly spaced, so an aimed split lands next to the answer. If it
    leaves more than half of the range, the next split is plain.
    """
    low, high = 0, bands - 1
    seen = {}
    aim = True
    while low < high:
        middle = (low + high) // 2
        below = [band for band in seen if band < low]
        above = [band for band in seen if band >= high]
        aimed = False
        if aim and below and above:
            first, last = max(below), min(above)
            if seen[last] > seen[first]:
                share = (target - seen[first]) / (seen[last] - seen[first])
                middle = min(max(math.floor(first + share * (last - first)), low), high - 1)
                aimed = True
        value = float(frequency(middle))
        if not math.isfinite(value):
            raise MeasureError(f"band {middle} gave a frequency of {value}")
        seen[middle] = value
        span = high - low
        if value >= target:
            high = middle
        else:
            low = middle + 1
        aim = not aimed or 2 * (high - low) <= span
    return low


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


def slope_at(voltages, frequencies, voltage):
    """Slope of the quadratic through three points of one band, at voltage."""
    voltages = np.asarray(voltages, dtype=float)
    frequencies = np.asarray(frequencies, dtype=float)
    if voltages.size != 3 or frequencies.shape != voltages.shape or np.any(np.diff(voltages) <= 0):
        raise MeasureError("a band slope needs three points at rising voltages")
    curve = np.polyfit(voltages, frequencies, 2)
    return float(np.polyval(np.polyder(curve), voltage))


def floor_offset(table):
    """Distance of the ring's floor node from its DC value at the start of a run.

    The floor filter passes no DC current, so a settled floor sits at ibias.
    """
    try:
        floor, ibias = table["v(xvco.floor)"], table["v(ivco)"]
    except KeyError as error:
        raise MeasureError(f"ring run has no column {error}") from error
    offset = abs(float(floor[0]) - float(ibias[0]))
    if not offset <= FLOOR_TOLERANCE:
        raise MeasureError(f"the ring's floor sits {1e3 * offset:.2f} mV from ibias at the start "
                           f"of its run, more than {1e3 * FLOOR_TOLERANCE:.1f} mV: its operating "
                           f"point did not settle")
    return offset


# -----------------------------------------------------------------------------
# Window grid
# -----------------------------------------------------------------------------
def curve_at(offsets, charges, offset):
    """Net charge at offset on the piecewise line through the points, ends carried on."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.size < 2 or offsets.shape != charges.shape:
        raise MeasureError("a charge curve needs two offsets or more, each with its charge")
    order = np.argsort(offsets)
    offsets, charges = offsets[order], charges[order]
    if np.any(np.diff(offsets) <= 0):
        raise MeasureError("a charge curve needs distinct offsets")
    segment = int(np.clip(np.searchsorted(offsets, offset) - 1, 0, offsets.size - 2))
    slope = (charges[segment + 1] - charges[segment]) / (offsets[segment + 1] - offsets[segment])
    return float(charges[segment] + slope * (offset - offsets[segment]))


def shifted_zero(curve, offset, charge):
    """Zero of a charge read at offset, on the balance curve moved through it.

    Moving vctrl or the trim code shifts the charge curve and leaves its gain,
    so the curve is moved by the read charge less its own charge there.
    """
    offsets, charges = curve
    if not (math.isfinite(offset) and math.isfinite(charge)):
        raise MeasureError(f"read point is not finite ({offset}, {charge})")
    return zero_crossing(offsets, charges, charge - curve_at(offsets, charges, offset))


def outside(curve, zero, margin=0.0):
    """True if zero lies more than margin beyond the offsets that the curve was read at."""
    offsets = np.asarray(curve[0], dtype=float)
    return bool(zero < offsets.min() - margin or zero > offsets.max() + margin)


def scaled(curve, factor):
    """A curve with its charges multiplied by factor, such as the ratio of two pump codes."""
    if not factor > 0:
        raise MeasureError(f"a curve cannot be scaled by {factor}")
    return list(curve[0]), [factor * charge for charge in curve[1]]


def second_offset(first_ps, step_ps, spacing=BALANCE_STEP):
    """The second offset of a code's balance, toward its estimated zero.

    At least spacing from the first, so that the two points give the slope,
    and on the zero itself when that lies further away.
    """
    if not math.isfinite(step_ps):
        raise MeasureError(f"estimated step {step_ps} ps is not finite")
    if abs(step_ps) < spacing:
        return first_ps + math.copysign(spacing, step_ps)
    return first_ps + round(step_ps)


def window_voltages(vdd, vmid):
    """The control window's two ends and vmid, where the grid is read."""
    low, high = CONTROL_MARGIN, vdd - CONTROL_MARGIN
    if not low < vmid < high:
        raise MeasureError(f"vmid {vmid:.3f} V lies outside the control window")
    return {"low": low, "mid": vmid, "high": high}


def worst_error(points):
    """The point of largest error magnitude; none or a non-finite one fails."""
    if not points:
        raise MeasureError("no grid points to pick from")
    worst([abs(point.error) for point in points])
    return max(points, key=lambda point: abs(point.error))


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
        long = [line for line in lines if len(line) > LINE_LIMIT]
        if long:
            raise BenchError(f"an ngspice command of {len(long[0])} characters would be dropped")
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


def transient(session, name, vectors, stop, step, max_step, keep=False):
    path = session.folder / name
    path.unlink(missing_ok=True)
    session.run([f"tran {step:.4g} {stop:.6g} 0 {max_step:.4g}",
                 f"wrdata {name} {' '.join(vectors)}"] + ([] if keep else ["destroy all"]))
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

* The ring starts from its balanced operating point, which the DC solution
* reaches at every corner with the floor filter charged. Holding a stage low
* made the operating point fail at ff_n40C_1v89, and the transient fallback
* left the floor about 0.15 V low.
.options {RING_OPTIONS}
.end
"""


RING_VECTORS = ["v(ring)", "v(xvco.floor)", "v(ivco)"]


class RingRuns:
    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.runs = 0
        self.found = {}
        self.floor_offset = 0.0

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
            table = transient(self.session, f"ring_{self.runs}.txt", RING_VECTORS, stop,
                              RING_STEP, RING_STEP)
            self.runs += 1
            self.floor_offset = max(self.floor_offset, floor_offset(table))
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
        # A failed operating point falls back to a 3 ns transient rather than
        # running for minutes, and the floor check then stops the bench.
        session.run(["set num_threads=1", "set noaskquit", "set nomoremode",
                     *measure.WRDATA_SETTINGS, "optran 1 1 1 10p 3n 0",
                     "save v(vmid) " + " ".join(RING_VECTORS)])
        table = transient(session, "ring_op.txt", ["v(vmid)"], 2e-12, 1e-12, 1e-12)
        vmid = float(table["v(vmid)"][0])
        runs = RingRuns(session, env.vdd)

        low = band_search(lambda band: runs.frequency(band, vmid, precise=False))
        candidates = [band for band in (low - 1, low) if 0 <= band < BANDS]
        measured = {band: runs.frequency(band, vmid) for band in candidates}
        band = min(candidates, key=lambda b: abs(measured[b] - TARGET_HZ))

        f_mid = measured[band]
        f_minus = runs.frequency(band, vmid - KVCO_STEP)
        f_plus = runs.frequency(band, vmid + KVCO_STEP)
    kvco = (f_plus - f_minus) / (2 * KVCO_STEP)
    voltages = [vmid - KVCO_STEP, vmid, vmid + KVCO_STEP]
    v_lock = lock_voltage(voltages, [f_minus, f_mid, f_plus], TARGET_HZ)
    if not CONTROL_MARGIN <= v_lock <= env.vdd - CONTROL_MARGIN:
        raise MeasureError(f"lock voltage {v_lock:.3f} V lies outside the control window")
    print(f"# ring: {runs.runs} transients", file=sys.stderr)
    kvco_lock = slope_at(voltages, [f_minus, f_mid, f_plus], v_lock)
    return Ring(band, vmid, f_minus, f_mid, f_plus, kvco, v_lock, kvco_lock, runs.floor_offset)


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

    # The reference becomes a planned waveform, so that the window grid can
    # leave cycles quiet.
    reference = reference_pwl([0.0] * RUN_EDGES, vdd)
    preamble, count = re.subn(r"^vref rs 0 .*$", lambda _: f"vref rs 0 {reference}", preamble,
                              flags=re.M)
    if count != 1:
        raise BenchError("monitor preamble no longer holds the reference source vref")

    sources = code_levels("icp", ICP_CODE, 4, vdd) + code_levels("trim", 0, TRIM_BITS, vdd)
    sources += code_levels("band", band, 6, vdd)
    codes = "\n".join(f"v{name} {name} 0 {level:.4g}" for name, level in sources)
    enable = timemon.pwl([(0.0, 0.0), (EN_RISE - EDGE / 2, 0.0), (EN_RISE + EDGE / 2, vdd)])
    feedback = timemon.pwl_clock([FIRST_REF], FEEDBACK_HIGH, vdd)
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

* feedback pulse of the divider at N = 24 through a 50 Ohm source, detector
* enabled on a falling reference edge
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

* Filter held at each point of the window grid while the reference and
* feedback are quiet, and left open through every cycle read.
vmove       move 0 {v_lock:.5f}
rmove_vctrl move vctrl {OPEN_OHMS:g}
rmove_zero  move xlpf.zero {OPEN_OHMS:g}

.options {PUMP_OPTIONS}
.param vlock = {v_lock:.5f}
.ic v(vctrl)={{vlock}} v(xlpf.zero)={{vlock}}
.end
"""


def reference_pwl(offsets_ps, vdd, since=0):
    """Reference edges every period from cycle since on, none in a quiet cycle."""
    rises = [FIRST_REF + REF_PERIOD * k for k, offset in enumerate(offsets_ps)
             if offset is not QUIET and k >= since]
    return timemon.pwl_clock(rises, REF_PERIOD / 2, vdd)


def feedback_pwl(offsets_ps, vdd, since=0):
    """The divider's pulse at each offset from its reference edge, from cycle since on."""
    if any(offset is not QUIET and offset != UNPLANNED_PS and abs(offset) > OFFSET_LIMIT
           for offset in offsets_ps):
        raise MeasureError(f"a feedback offset in {offsets_ps} lies beyond {OFFSET_LIMIT:.0f} ps")
    rises = [FIRST_REF + REF_PERIOD * k + 1e-12 * offset for k, offset in enumerate(offsets_ps)
             if offset is not QUIET and k >= since]
    return timemon.pwl_clock(rises, FEEDBACK_HIGH, vdd)


def pwl_vector(points):
    return " ".join(re.findall(r"[-+0-9.eE]+", points[len("pwl("):-1]))


def own_state(table):
    """True if the first point of a pump-deck run can be the circuit's own state."""
    ref, fb = float(table["v(ref)"][0]), float(table["v(fb)"][0])
    current = float(table["i(vsense)"][0])
    return abs(ref) <= OP_VOLTAGE and abs(fb) <= OP_VOLTAGE and abs(current) <= OP_CURRENT


def check_operating_point(table):
    """Fail unless the first point of a pump-deck run is the circuit's own state."""
    if not own_state(table):
        raise MeasureError(f"the operating point is not the circuit's own: ref "
                           f"{float(table['v(ref)'][0]):.3f} V, fb {float(table['v(fb)'][0]):.3f} V, "
                           f"pump current {1e6 * float(table['i(vsense)'][0]):.2f} uA")


def node_voltages(path):
    """Node voltages of the first row of a wrdata file of every vector."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            values = handle.readline().split()
    except OSError as error:
        raise MeasureError(f"no operating point file {path}: {error}") from error
    if not names or names[0] != "time" or len(values) != len(names):
        raise MeasureError(f"{path} does not hold one row of every vector")
    try:
        numbers = [float(value) for value in values]
    except ValueError as error:
        raise MeasureError(f"{path} holds a value that is not a number") from error
    voltages = {name: number for name, number in zip(names[1:], numbers[1:])
                if "#" not in name and "(" not in name and name != "time"}
    if not voltages or not all(math.isfinite(value) for value in voltages.values()):
        raise MeasureError(f"{path} holds no finite node voltage")
    return voltages


def with_nodesets(deck, voltages, per_line=6):
    """The deck with every node voltage as a .nodeset, ahead of its options."""
    items = [f"v({name})={value:.6g}" for name, value in voltages.items()]
    lines = [".nodeset " + " ".join(items[k:k + per_line]) for k in range(0, len(items), per_line)]
    head, marker, tail = deck.partition("\n.options ")
    if not marker:
        raise BenchError("pump deck has no .options line for the nodesets to precede")
    return head + "\n" + "\n".join(lines) + marker + tail


def start_point(env, deck):
    """Node voltages of the pump deck at code ICP_CODE and trim code 0, checked.

    Later operating points at other codes start from these. Without them,
    dynamic gmin stepping failed at pump code 15 at ff_n40C_1v89 even with
    the shunt, and true gmin stepping returned a state with ref at 0.83 V
    and 3.8 mA into the filter.
    """
    path = env.folder / "start_nodes.txt"
    path.unlink(missing_ok=True)
    with Session(env.folder, "start", deck) as session:
        session.run(["set num_threads=1", "set noaskquit", "set nomoremode",
                     *measure.WRDATA_SETTINGS])
        check_operating_point(transient(session, "start.txt", PUMP_VECTORS, 2e-12, 1e-12, 1e-12,
                                        keep=True))
        session.run([f"wrdata {path.name} all"])
    return node_voltages(path)


def run_stop(edges):
    """End of a run whose last charge window closes on edge `edges - 1`."""
    return FIRST_REF + REF_PERIOD * (edges - 0.5) + 1e-9


def pause_time(edges):
    return FIRST_REF + REF_PERIOD * (edges - 1) + PAUSE_DELAY


def session_setup():
    return ["set num_threads=1", "set noaskquit", "set nomoremode", *measure.WRDATA_SETTINGS,
            "save " + " ".join(PUMP_VECTORS)]


class Pump:
    """The pump deck's transient, paused after each group of cycles is in."""

    def __init__(self, session, vdd, v_lock):
        self.session = session
        self.vdd = vdd
        self.v_lock = v_lock
        self.runs = 0
        self.ran = 0
        self.plan = []
        self.icp, self.trim = ICP_CODE, 0
        self.idle_point = None

    def set_code(self, code):
        self.trim = code
        self.session.run([f"alter vtrim{k} = {level:.4g}"
                          for k, level in code_levels("", code & 0x7f, TRIM_BITS, self.vdd)])

    def set_icp(self, code):
        self.icp = code
        self.session.run([f"alter vicp{k} = {level:.4g}"
                          for k, level in code_levels("", code, 4, self.vdd)])

    def set_edges(self, offsets_ps):
        # The waveforms leave out the cycles already run, which keeps the
        # alter lines short. Both sources are low at every pause, so the
        # missing past changes nothing.
        since = self.ran
        reference = pwl_vector(reference_pwl(offsets_ps, self.vdd, since))
        feedback = pwl_vector(feedback_pwl(offsets_ps, self.vdd, since))
        self.session.run([f"alter @vref[pwl] = [ {reference} ]",
                          f"alter @vfb[pwl] = [ {feedback} ]"])

    def start(self, offsets_ps):
        """Transient that pauses once the charge of its last feedback edge is in.

        The pause falls in the quiet part of the cycle, after the falling
        reference edge, so that carry_on can set later feedback edges before
        they come. The run is given room for RUN_EDGES edges in all.
        """
        self.name = f"pump_{self.runs}"
        self.runs += 1
        self.parts = 0
        pause = pause_time(len(offsets_ps))
        for attempt in range(2):
            if attempt:
                # An operating point taken after earlier runs can land in a
                # false state, so the deck is read afresh and run once more.
                self.session.run(["reset", "delete all", "save " + " ".join(PUMP_VECTORS)])
                self.set_icp(self.icp)
                self.set_code(self.trim)
            self.ran = 0
            self.set_planned(offsets_ps)
            self.session.run([f"alter vmove = {self.v_lock:.5f}", f"stop when time > {pause:.6g}",
                              f"tran {PUMP_STEP:.4g} {run_stop(RUN_EDGES):.6g} 0 "
                              f"{PUMP_MAX_STEP:.4g}"])
            table = self.read_part(pause)
            if own_state(table):
                self.idle_point = (self.icp, self.trim, float(table["i(vsense)"][0]))
                return table
        check_operating_point(table)

    def carry_on(self, offsets_ps):
        """Resume the paused run with the feedback edges now planned."""
        self.set_planned(offsets_ps)
        pause = pause_time(len(offsets_ps))
        self.session.run(["delete all", "save " + " ".join(PUMP_VECTORS),
                          f"stop when time > {pause:.6g}", "resume"])
        return self.read_part(pause)

    def set_planned(self, offsets_ps):
        # ngspice keeps the next breakpoint of the old waveform after an alter,
        # and steps over a new edge that comes before it. Edges not yet planned
        # are therefore held far early, ahead of any edge that may replace them.
        if len(offsets_ps) + SPARE_EDGES > RUN_EDGES:
            raise MeasureError(f"the pump run needs more than {RUN_EDGES} edges")
        self.set_edges(list(offsets_ps) + [UNPLANNED_PS] * SPARE_EDGES)
        self.plan = list(offsets_ps)

    def move(self, offsets_ps, volts, cycles):
        """Hold the filter at volts through the next cycles, then leave it open.

        The edges are planned first, because the move runs past the time at
        which an unplanned edge would rise.
        """
        release = FIRST_REF + REF_PERIOD * (len(self.plan) - 1 + cycles) + MOVE_RELEASE
        self.set_planned(offsets_ps)
        self.session.run([f"alter vmove = {volts:.5f}",
                          f"alter rmove_vctrl = {MOVE_OHMS:g}", f"alter rmove_zero = {MOVE_OHMS:g}",
                          "delete all", "save " + " ".join(PUMP_VECTORS),
                          f"stop when time > {release:.6g}", "resume",
                          f"alter rmove_vctrl = {OPEN_OHMS:g}", f"alter rmove_zero = {OPEN_OHMS:g}"])

    def read_part(self, pause):
        path = self.session.folder / f"{self.name}_{self.parts}.txt"
        self.parts += 1
        path.unlink(missing_ok=True)
        self.session.run([f"wrdata {path.name} {' '.join(PUMP_VECTORS)}"])
        table = measure.read_table(path, PUMP_VECTORS)
        if table["time"][-1] < pause:
            raise MeasureError(f"the pump run ended at {table['time'][-1] * 1e9:.2f} ns, "
                               f"before its pause at {pause * 1e9:.2f} ns")
        self.ran = len(self.plan)
        return table

    def finish(self):
        """Drop the paused run; delete all also clears the save list, so it is set again."""
        self.session.run(["delete all", "save " + " ".join(PUMP_VECTORS), "destroy all"])

    def cycles(self, table, plan):
        """Reference edges at the ref net, intervals at the nets and charges, one a cycle.

        A quiet cycle has none of them and reads as nan.
        """
        time = table["time"]
        level = self.vdd / 2
        live = [k for k, offset in enumerate(plan) if offset is not QUIET]
        ref = measure.rising_edges(time, table["v(ref)"], level)
        fb = measure.rising_edges(time, table["v(fb)"], level)
        if ref.size != len(live):
            raise MeasureError(f"{ref.size} reference edges, {len(live)} expected")
        edges, intervals, charges = (np.full(len(plan), np.nan) for _ in range(3))
        edges[live] = ref
        intervals[live] = measure.phase_errors(ref, fb, REF_PERIOD)

        # the first edge comes before the detector is enabled and before a
        # whole cycle of the run
        charges[live[1:]] = cycle_charges(time, table["i(vsense)"], ref[1:], REF_PERIOD)
        return edges, intervals, charges

    def settled(self, plan, table, first, share=0.0):
        """Cycles added at the last offset until it holds; the point read and its cycles.

        Cycles from first on belong to the point, two or more of them. The
        last is read once it agrees with the one before, within SETTLE_FC or
        share of its charge. A charge that alternates from one cycle to the
        next is read as the mean of the last two cycles, once the last agrees
        with the one two cycles before.
        """
        if len(plan) - first < 2:
            raise MeasureError("a settled point needs two cycles of its own")
        for extra in range(SETTLE_EXTRA + 1):
            ref, intervals, charges = self.cycles(table, plan)
            limit = max(SETTLE_FC * 1e-15, share * abs(charges[-1]))
            if abs(charges[-1] - charges[-2]) <= limit:
                return intervals[-1], charges[-1], table, ref[-1:]
            if len(plan) - first >= 3 and abs(charges[-1] - charges[-3]) <= limit:
                return float(np.mean(intervals[-2:])), float(np.mean(charges[-2:])), table, ref[-2:]
            if extra == SETTLE_EXTRA:
                break
            plan = plan + [plan[-1]]
            table = self.carry_on(plan)
        raise MeasureError(f"the pump did not settle at {plan[-1]:.1f} ps: {charges[-3] * 1e15:.4f}, "
                           f"{charges[-2] * 1e15:.4f} and {charges[-1] * 1e15:.4f} fC on its last "
                           f"three cycles")

    def read(self, offset_ps, volts=None, held=MOVE_CYCLES):
        """A settled point at offset_ps, after holding the filter at volts if given.

        Returns the interval, the charge, the run so far and the reference
        edges of the cycles read.
        """
        held = held if volts is not None else 0
        self.first = len(self.plan) + held
        plan = self.plan + [QUIET] * held + [offset_ps] * 2
        if volts is not None:
            self.move(plan, volts, held)
        share = GRID_SHARE if volts is not None else 0.0
        return self.settled(plan, self.carry_on(plan), self.first, share)

    def read_once(self, offset_ps):
        """The first cycle at offset_ps, as the balance reads its later offsets."""
        plan = self.plan + [offset_ps]
        _, intervals, charges = self.cycles(self.carry_on(plan), plan)
        return intervals[-1], charges[-1]

    def balance(self):
        """Net charge against the offset at code 0, about its own zero.

        A zero outside the first offsets gets two more about it, because the
        charge bends away from the line beyond about 20 ps. They follow in the
        same transient, which pauses while the first offsets are read.
        """
        self.set_code(0)
        plan = [BALANCE_PS[0]] * 4
        offset, charge, _, _ = self.settled(plan, self.start(plan), 1)
        plan = self.plan
        read = []
        for later in BALANCE_PS[1:]:
            plan = plan + [later]
            read.append(len(plan) - 1)
        _, intervals, charges = self.cycles(self.carry_on(plan), plan)
        offsets = [offset] + [intervals[k] for k in read]
        values = [charge] + [charges[k] for k in read]

        crossing, _ = zero_crossing(offsets, values)
        if not BALANCE_PS[0] <= 1e12 * crossing <= BALANCE_PS[-1]:
            centre = round(1e12 * crossing)
            first = len(plan)
            plan = plan + [centre - BALANCE_WIDEN] * 2
            offset, charge, _, _ = self.settled(plan, self.carry_on(plan), first)
            plan = self.plan + [centre + BALANCE_WIDEN]
            _, intervals, charges = self.cycles(self.carry_on(plan), plan)
            more = [offset, intervals[-1]]
            kept = [k for k, old in enumerate(offsets)
                    if min(abs(old - new) for new in more) > 1e-12 * BALANCE_APART]
            offsets = [offsets[k] for k in kept] + more
            values = [values[k] for k in kept] + [charge, charges[-1]]
        return offsets, values

    def code_balance(self, code, reference):
        """Two points about the zero of another pump code at trim code 0, in a run of its own.

        The trim reference takes microseconds to follow a change of the pump
        code, so each code starts from its own operating point. The first
        point is read at the zero of the reference curve (code ICP_CODE), and
        the second toward the zero that curve gives when scaled to code, on
        its first cycle as the balance does unless it lies further than a
        balance step away.
        """
        self.set_icp(code)
        self.set_code(0)
        first_ps = float(round(1e12 * zero_crossing(*reference)[0]))
        plan = [first_ps] * 4
        first, charge, _, _ = self.settled(plan, self.start(plan), 1)
        estimate, _ = shifted_zero(scaled(reference, code / ICP_CODE), first, charge)
        second_ps = second_offset(first_ps, 1e12 * (estimate - first))
        if abs(second_ps - first_ps) <= BALANCE_STEP:
            second, other = self.read_once(second_ps)
        else:
            second, other, _, _ = self.read(second_ps)
        return [first, second], [charge, other]

    def grid_point(self, curve, target, volts=None):
        """Static error at the present codes from a read near target, volts as in read.

        A zero more than BALANCE_APART beyond the curve's own offsets is read
        again at that zero, with the filter driven back to its point, since a
        read far from its zero moves it. The later zero comes from the two reads, unless they lie
        closer than a balance step, when the curve's gain carries only the
        last few picoseconds.
        """
        start = len(self.plan)
        planned = float(round(1e12 * target))
        offset, charge, table, ref = self.read(planned, volts)
        zero, slope = shifted_zero(curve, offset, charge)
        if outside(curve, zero, 1e-12 * BALANCE_APART):
            earlier = (offset, charge)
            planned += round(1e12 * (zero - offset))
            offset, charge, table, ref = self.read(planned, volts, REDRIVE_CYCLES)
            zero, slope = shifted_zero(curve, offset, charge)
            if abs(offset - earlier[0]) >= 1e-12 * BALANCE_STEP:
                zero, slope = zero_crossing([earlier[0], offset], [earlier[1], charge])
        edges, _, _ = self.cycles(table, self.plan)
        live = sum(offset is not QUIET for offset in self.plan[start:])
        return Read(zero, slope, offset, charge, table, ref, edges[self.first] - MOVE_CHECK, live)


class IdleCurrents:
    """Pump current into the filter with the detector off, at the lock voltage.

    Each is read at the operating point of a transient of its own, so a
    paused run is kept in a session of its own. A pump run starts from that
    operating point at its own codes, and add keeps the current of its first
    point.
    """

    def __init__(self, session, vdd):
        self.session = session
        self.vdd = vdd
        self.found = {}

    def add(self, point):
        icp, trim, current = point
        if not math.isfinite(current):
            raise MeasureError(f"idle current {current} at pump code {icp} is not finite")
        self.found[(icp, trim)] = current

    def current(self, icp, trim):
        key = (icp, trim)
        if key not in self.found:
            lines = [f"alter vicp{k} = {level:.4g}" for k, level in code_levels("", icp, 4, self.vdd)]
            lines += [f"alter vtrim{k} = {level:.4g}"
                      for k, level in code_levels("", trim & 0x7f, TRIM_BITS, self.vdd)]
            name = f"idle_{icp}_{trim & 0x7f}.txt"
            self.session.run(lines)
            table = transient(self.session, name, PUMP_VECTORS, 2e-12, 1e-12, 1e-12)
            if not own_state(table):
                self.session.run(["reset", *lines])
                table = transient(self.session, name, PUMP_VECTORS, 2e-12, 1e-12, 1e-12)
            check_operating_point(table)
            self.found[key] = float(table["i(vsense)"][0])
        return self.found[key]


def static_error(balance, idle_current, code_current):
    """Offset of zero net charge at a code, from code 0's charges and idle currents."""
    offsets, charges = balance
    return zero_crossing(offsets, charges, (code_current - idle_current) * REF_PERIOD)


# -----------------------------------------------------------------------------
# Trim at one pump code
# -----------------------------------------------------------------------------
def trim_code(trim, monitor, found, balance, idle, icp):
    """olomark_trim run on the monitor's readings at pump code icp."""
    def error_at(code):
        return static_error(balance, idle.current(icp, 0), idle.current(icp, code))

    readings = {}

    def reading_at(code):
        result = timemon.read(found.model, 1e12 * error_at(code)[0], found.v_start,
                              harness=monitor)
        readings[code] = result
        return int(round(4 * result.reading_ps)), flag_word(result.flags)

    result, codes, _ = run_trim(trim, reading_at)
    if 0 not in readings:
        raise MeasureError(f"the trim at pump code {icp} never read the monitor at trim code 0")
    return Trimmed(result, codes, readings, error_at)


# -----------------------------------------------------------------------------
# Lock point and window grid
# -----------------------------------------------------------------------------
def lock_point(pump, balance, trimmed):
    """Zero at the trimmed code from a run at its predicted zero, and the ripple there."""
    predicted, _ = trimmed.error_at(trimmed.result.code)
    pump.set_code(trimmed.result.code)
    read = pump.grid_point(balance, predicted)
    ripples = [fundamental(read.table["time"], read.table["v(vctrl)"], edge - REF_PERIOD / 2,
                           REF_PERIOD) for edge in read.edges]
    return predicted, read.zero, worst(ripples)


def window_points(pump, code, curve, trimmed, window):
    """Static error after the code's trim, read at every voltage of the window."""
    pump.set_code(trimmed.result.code)
    target, _ = trimmed.error_at(trimmed.result.code)
    points = []
    for position, volts in window.items():
        read = pump.grid_point(curve, target, volts)
        vctrl = float(measure.value_at(read.table["time"], read.table["v(vctrl)"], [read.before])[0])
        if abs(vctrl - volts) > MOVE_TOLERANCE:
            raise MeasureError(f"the filter sat at {vctrl:.4f} V when read, not {volts:.4f} V")
        points.append(Point(code, position, volts, vctrl, read.zero, read.charge, read.cycles))
        print(f"# grid {position}: code {code}, trim {trimmed.result.code}, vctrl {vctrl:.4f} V, "
              f"static error {1e12 * read.zero:+.2f} ps (read at {1e12 * read.offset:+.2f} ps, "
              f"{1e15 * read.charge:+.3f} fC, {read.cycles} cycles)", file=sys.stderr)
    return points


# -----------------------------------------------------------------------------
# Main
# -----------------------------------------------------------------------------
def main(arguments):
    if arguments not in ([], ["--grid"]):
        raise BenchError(f"unknown arguments '{' '.join(arguments)}', expected none or --grid")
    env = timemon.environment()
    sample = timemon.mismatch_sample()
    grid = not sample or arguments == ["--grid"]
    trim = trim_harness(env.folder)
    monitor = timemon.monitor_harness(env.folder)
    steps = {}
    clock = timemon.cpu_seconds()

    # ring gain, band and lock voltage
    ring = None if sample else measure_ring(env)
    steps["ring"] = timemon.cpu_seconds() - clock

    # The packets come first, so that a sample can hold vctrl at the vmid of
    # their operating point. Reading it in the pump deck would need a reset,
    # which parses that deck a second time.
    found = measure_packets(env)
    steps["packets"] = timemon.cpu_seconds() - sum(steps.values()) - clock
    vmid = ring.vmid if ring else found.vmid
    v_lock = ring.v_lock if ring else found.vmid

    deck = pump_deck(env, ring.band if ring else 0, v_lock)
    deck = with_nodesets(deck, start_point(env, deck))
    session = Session(env.folder, "pump", deck)
    second = None
    try:
        session.run(session_setup())
        pump = Pump(session, env.vdd, v_lock)

        # pump balance at code 0, other codes by their idle currents
        balance = pump.balance()
        if grid:
            second = Session(env.folder, "idle", deck)
            second.run(session_setup())
            idle = IdleCurrents(second, env.vdd)
        else:
            pump.finish()
            idle = IdleCurrents(session, env.vdd)
        idle.add(pump.idle_point)

        # trim on the monitor's readings
        trims = {ICP_CODE: trim_code(trim, monitor, found, balance, idle, ICP_CODE)}
        nominal = trims[ICP_CODE]
        before, gain = nominal.error_at(0)
        after, _ = nominal.error_at(nominal.result.code)

        if grid:
            # lock point at the trimmed code and the window, then each other code
            predicted, after, ripple = lock_point(pump, balance, nominal)
            residual = after - predicted
            window = window_voltages(env.vdd, vmid)
            points = window_points(pump, ICP_CODE, balance, nominal, window)
            pump.finish()
            for code in GRID_CODES:
                if code != ICP_CODE:
                    curve = pump.code_balance(code, balance)
                    idle.add(pump.idle_point)
                    trims[code] = trim_code(trim, monitor, found, curve, idle, code)
                    points += window_points(pump, code, curve, trims[code], window)
                    pump.finish()
    finally:
        session.close()
        if second:
            second.close()
    steps["pump"] = timemon.cpu_seconds() - sum(steps.values()) - clock

    result, readings = nominal.result, nominal.readings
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
        figures.append(("trim_step_ps",
                        1e12 * (before - nominal.error_at(result.code)[0]) / result.code))
    if ring:
        figures += [
            ("band_1200", ring.band),
            ("kvco_mhz_per_v", ring.kvco / 1e6),
            ("kvco_lock_mhz_per_v", ring.kvco_lock / 1e6),
            ("vmid_v", ring.vmid),
            ("floor_offset_mv", 1e3 * ring.floor_offset),
            ("spur_dbc", spur_dbc(ring.kvco, ripple, REF_HZ)),
        ]
    if grid:
        figures += [("ripple_uv", 1e6 * ripple), ("balance_residual_ps", 1e12 * residual)]
        worst_point = worst_error(points)
        figures += [("spe_window_ps", abs(1e12 * worst_point.error)),
                    ("spe_window_code", worst_point.code),
                    ("spe_window_vctrl_v", worst_point.volts)]
        for code in GRID_CODES:
            if code != ICP_CODE:
                other = trims[code]
                figures += [(f"spe_before_code{code}_ps", 1e12 * other.error_at(0)[0]),
                            (f"trim_code_code{code}", other.result.code),
                            (f"cal_done_code{code}", other.result.cal_done),
                            (f"spe_after_code{code}_ps",
                             1e12 * other.error_at(other.result.code)[0])]
        for point in points:
            figures.append((f"spe_code{point.code}_{point.position}_ps", 1e12 * point.error))

    for code, trimmed in trims.items():
        for asked in trimmed.codes:
            print(f"# pump code {code}, trim code {asked}: static error "
                  f"{1e12 * trimmed.error_at(asked)[0]:.3f} ps, reading "
                  f"{trimmed.readings[asked].reading_ps:.2f} ps", file=sys.stderr)
    for name, value in figures:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for name, seconds in steps.items():
        print(f"# detector {name}: {seconds:.0f} CPU s", file=sys.stderr)
    print(f"# detector: {timemon.cpu_seconds():.0f} CPU s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (BenchError, MeasureError, timemon.BenchError, tmon.MonitorError, OSError,
            ValueError, subprocess.SubprocessError) as error:
        print(f"detector: {error}", file=sys.stderr)
        sys.exit(1)
