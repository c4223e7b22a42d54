# =============================================================================
# fit.py      Block measurements that set the loop model
# =============================================================================
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import divider as divider_bench  # noqa: E402
from measure import MeasureError, falling_edges, read_table, rising_edges, value_at  # noqa: E402

# -----------------------------------------------------------------------------
# Loop constants
# -----------------------------------------------------------------------------
REFERENCE_HZ = 50e6
RATIOS       = tuple(range(12, 25))
BANDS        = 64
RANGE_BANDS  = 16            # bands of one ring current range, set by the code's two upper bits
WINDOW_EDGE  = 0.45          # control window is WINDOW_EDGE to vdd - WINDOW_EDGE

# Band search and gain count as olomark_band runs them, with the register
# reset values of olomark_regs.
SEARCH_WINDOW  = 32          # reference cycles a search count
GAIN_WINDOW    = 192         # reference cycles a gain count, both fb edges
GAIN_SETTLE    = 25          # reference cycles from a hold step to its count
RANGE_LIMIT    = 4           # counts off target that set out_of_range
ICP_NOMINAL    = 9
GAIN_REFERENCE = 15
ICP_MAX        = 15

# -----------------------------------------------------------------------------
# Ring measurement
# -----------------------------------------------------------------------------
RING_PERIODS   = 2           # the first divider cell divides by 2, so its load repeats every pair
RING_SKIP      = 2           # periods after a band or control step, left to settle
RING_STEPS     = 40          # steps a period at the fastest point of a run
RING_SPAN      = 1.35        # frequency span of one run
RING_SLACK     = 1.05        # segment length over the predicted periods
LOCK_REACH     = 0.02        # a lock point this far beyond a tap is measured
LOCK_SPAN      = 0.04        # on both sides, this far off
EDGE_TIME      = 50e-12
GUESS_LOW_HZ   = 400e6       # band 0, used until the first probes are in
GUESS_HIGH_HZ  = 2100e6      # band 63

# -----------------------------------------------------------------------------
# Pump, filter, detector and divider fixtures
# -----------------------------------------------------------------------------
PUMP_POINTS    = 9
CHARGE_ERRORS  = (25e-12, 50e-12, 100e-12, 200e-12, 400e-12, 700e-12, 1000e-12, 1500e-12)
CHARGE_PERIOD  = 20e-9
CHARGE_FIRST   = 11e-9
CHARGE_STEP    = 1e-9          # near share within 0.3 % of a run at chgtol 1e-16, trtol 1
CHARGE_VECTORS = ["v(ref)", "v(fb)", "v(vctrl)", "v(xlpf.zero)"]
FILTER_HZ      = (1e3, 3e7)  # above it the resistor's own capacitance shows
PFD_EDGE       = 1.5e-9
PFD_STOP       = 5e-9        # the coarse ramp trips about 1.5 ns after the edges at ss
PFD_STEP       = 15e-12
SWITCH         = "w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58"   # cp's steering switches
RAMPS          = ("short", "fine", "coarse")   # window ramps of the detector, if it has them
FINE_NOMINAL   = 80e-12      # windows used where the detector has no ramps to time
COARSE_NOMINAL = 400e-12
DIVIDER_RATIO  = 24
DIVIDER_STEPS  = 25
SOURCE_EDGE    = 100e-12
REFERENCE_HIGH = 0.5 / REFERENCE_HZ

# The monitor's devices that ref and fb see, and the gates on the nodes that
# those drive, copied from tmon_edge with zero held low. The rest of the
# monitor loads neither input.
MONITOR_INPUTS = ("xtref_n", "xtref_p", "xtfb_n", "xtfb_p", "xtdr_n", "xtdr_p", "xtdf_n", "xtdf_p",
                  "xdb1_p", "xdb1_n", "xrdum_p", "xrdum_n",
                  "xrb1_p", "xrb1_n", "xrb2_p", "xrb2_n", "xfw_ic_p", "xfw_ic_n", "xgs_pb", "xgs_nb",
                  "xfbdum_p", "xfbdum_n", "xfbla_p", "xfbla_n", "xfblb_p", "xfblb_n",
                  "xfblc_p", "xfblc_n",
                  "cw_fsel", "cw_rdum", "cw_fsb", "cw_rdumb", "cw_rib", "cw_ri", "cw_fbdum",
                  "cw_fbla", "cw_fblb", "cw_fblc")
MONITOR_NETS   = {"ref": "ref", "fb": "fb", "zeroi": "0", "zerob": "dvdd", "dvdd": "dvdd", "dvss": "0",
                  **{net: f"monitor_{net}" for net in ("fsel", "rdum", "fsb", "rdumb", "rib", "ri",
                                                       "fw_cb", "strb", "gs_s", "fbdum", "fbla",
                                                       "fblb", "fblc")}}

# Every flop output of the detector, all low while en is low: the detector
# flops, the window edge flops, the servo's toggle and half flops and the
# result flops.
DETECTOR_FLOPS   = ("upq", "dnq", "refq", "fbq", "tq", "hq")
DETECTOR_RESULTS = ("fine_ok", "coarse_ok")
CLEAR_SHARE      = 0.2       # of vdd, the most a clear flop output may read
START_MARGIN     = 50e-12    # ahead of the first rising input edge

ERROR_PATTERN = re.compile(r"^\s*(error|.*timestep too small|.*singular matrix|.*simulation\(s\) aborted"
                           r"|.*no such vector|.*is not available|.*unknown (sub)?circuit|.*could not find)",
                           re.IGNORECASE | re.MULTILINE)


class FitError(Exception):
    pass


# -----------------------------------------------------------------------------
# Environment and netlist
# -----------------------------------------------------------------------------
def environment():
    """The corner's files and values, as signoff sets them for a command bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise FitError("not set: " + ", ".join(missing) + " (run under signoff)")
    env = {
        "header":  os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "folder":  Path(os.environ["SIGNOFF_DIR"]),
        "vdd":     float(os.environ["SIGNOFF_VDD"]),
        "temp":    float(os.environ["SIGNOFF_TEMP"]),
        "corner":  os.environ["SIGNOFF_CORNER"],
    }
    for key in ("header", "netlist"):
        if not Path(env[key]).is_file():
            raise FitError(f"missing file {env[key]}")
    env["folder"].mkdir(parents=True, exist_ok=True)
    return env


def subckt_ports(netlist, name):
    """Port names of a subcircuit, read from a netlist file."""
    text = Path(netlist).read_text()
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return [word.lower() for word in words[2:] if "=" not in word]
    raise FitError(f"no subcircuit {name} in {netlist}")


def subckt_nets(netlist, name):
    """Every net named inside a subcircuit's body."""
    nets, inside = set(), False
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and not words[0].startswith(("*", ".")):
            nets.update(word.lower() for word in words[1:] if "=" not in word)
    return nets


def instance(label, netlist, cell, nets):
    """An instance line that connects a cell's ports by name."""
    ports = subckt_ports(netlist, cell)
    missing = [port for port in ports if port not in nets]
    if missing:
        raise FitError(f"fixture has no net for port {', '.join(missing)} of {cell}")
    return f"{label} {' '.join(nets[port] for port in ports)} {cell}"


def check_log(text, what):
    match = ERROR_PATTERN.search(text)
    if match:
        raise FitError(f"{what}: ngspice reported '{match.group(0).strip()}'")


def read_sweep(path, scale, names, complex_values=False):
    """Columns of a wrdata file of a DC or AC sweep, by name.

    The first column must be the sweep (scale). A complex vector takes two
    columns of the same name, real then imaginary.
    """
    path = Path(path)
    try:
        rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise FitError(f"no sweep file {path}: {error}") from error
    width = 2 if complex_values else 1
    expected = [scale] + [name for name in names for _ in range(width)]
    if not rows or [title.lower() for title in rows[0]] != [name.lower() for name in expected]:
        raise FitError(f"{path} has columns {rows[0] if rows else 'none'}, expected {expected}")
    if len(rows) < 2:
        raise FitError(f"{path} holds no points")
    try:
        data = np.array([[float(field) for field in row] for row in rows[1:]])
    except ValueError as error:
        raise FitError(f"{path} holds a field that is not a number") from error
    if data.ndim != 2 or data.shape[1] != len(expected) or not np.all(np.isfinite(data)):
        raise FitError(f"{path} has ragged or non-finite rows")
    columns = {scale: data[:, 0]}
    for index, name in enumerate(names):
        first = 1 + width * index
        columns[name] = data[:, first] + 1j * data[:, first + 1] if complex_values else data[:, first]
    return columns


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# -----------------------------------------------------------------------------
# ngspice session
# -----------------------------------------------------------------------------
class Session:
    """One ngspice process in pipe mode, so that the kit loads once a fixture."""

    def __init__(self, folder, name, deck):
        self.folder = Path(folder)
        self.name = name
        self.count = 0
        path = self.folder / f"{name}.sp"
        path.write_text(deck)
        self.log = open(self.folder / f"{name}.log", "w")
        self.process = subprocess.Popen(["ngspice", "-p", path.name], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT, text=True, bufsize=1)
        self.command("set num_threads=1")
        self.command("set wr_singlescale")
        self.command("set wr_vecnames")
        self.command("set numdgt=15")

    def command(self, line):
        """Run one command and return its output, failing on any ngspice error."""
        if self.process.poll() is not None:
            raise FitError(f"{self.name}: ngspice has stopped")
        self.count += 1
        marker = f"end_of_command_{self.count}"
        self.process.stdin.write(f"{line}\necho {marker}\n")
        self.process.stdin.flush()
        output = []
        while True:
            text = self.process.stdout.readline()
            if not text:
                self.log.write("".join(output))
                raise FitError(f"{self.name}: ngspice stopped during '{line}'")
            if text.strip() == marker:
                break
            output.append(text)
        reply = "".join(output)
        self.log.write(reply)
        self.log.flush()
        check_log(reply, f"{self.name}: {line}")
        return reply

    def table(self, name, vectors, stop=None):
        path = self.folder / f"{name}.txt"
        if path.exists():
            path.unlink()
        self.command(f"wrdata {path.name} {' '.join(vectors)}")
        try:
            return read_table(path, vectors, stop)
        except MeasureError as error:
            raise FitError(str(error)) from error

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            try:
                self.process.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.process.kill()
                self.process.wait()
        self.log.close()


def run_batch(folder, name, deck):
    """One ngspice run in batch mode, failing on any error."""
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise FitError(f"{name}: ngspice exited {result.returncode}")
    check_log(text, name)
    return text


# -----------------------------------------------------------------------------
# Band search rule
# -----------------------------------------------------------------------------
def search_count(f_ring, ratio, window=SEARCH_WINDOW, fref=REFERENCE_HZ):
    """Feedback edges expected in a count window (the count's mean over phase)."""
    return int(math.floor(window * f_ring / (ratio * fref) + 0.5))


class BandSearch:
    """Binary search of olomark_band for one ratio, one trial band at a time.

    A trial bit is kept while its band is not faster than the reference. The
    chosen band and the next one up are counted once more and the closer to
    the target is kept, the lower one on a tie.
    """

    def __init__(self, ratio, fref=REFERENCE_HZ):
        self.ratio = ratio
        self.fref = fref
        self.bit = 5
        self.chosen = 0
        self.trial = 32
        self.stage = "search"
        self.low_count = None
        self.band = None
        self.out_of_range = False
        self.path = []

    def wanted(self):
        return None if self.stage == "done" else self.trial

    def advance(self, f_ring):
        """Take the ring frequency at the wanted band (hold at vmid)."""
        count = search_count(f_ring, self.ratio, fref=self.fref)
        self.path.append((self.trial, count))
        if self.stage == "search":
            if count <= SEARCH_WINDOW:
                self.chosen = self.trial
            if self.bit == 0:
                self.stage = "confirm_low"
                self.trial = self.chosen
            else:
                self.bit -= 1
                self.trial = self.chosen | (1 << self.bit)
        elif self.stage == "confirm_low":
            self.low_count = count
            if self.chosen == BANDS - 1:
                self.finish(self.chosen, abs(count - SEARCH_WINDOW))
            else:
                self.stage = "confirm_high"
                self.trial = self.chosen + 1
        elif self.stage == "confirm_high":
            low_error = abs(self.low_count - SEARCH_WINDOW)
            high_error = abs(count - SEARCH_WINDOW)
            if low_error <= high_error:
                self.finish(self.chosen, low_error)
            else:
                self.finish(self.trial, high_error)
        else:
            raise FitError(f"band search for N = {self.ratio} is already done")

    def finish(self, band, error):
        self.band = band
        self.out_of_range = error > RANGE_LIMIT
        self.stage = "done"


def pick_bands(frequency_at_mid, ratios=RATIOS, fref=REFERENCE_HZ):
    """Run every ratio's search against a band-to-frequency function (at vmid)."""
    searches = [BandSearch(ratio, fref) for ratio in ratios]
    while any(search.wanted() is not None for search in searches):
        for search in searches:
            band = search.wanted()
            if band is not None:
                search.advance(frequency_at_mid(band))
    return searches


def gain_count(f_up, f_down, ratio, window=GAIN_WINDOW, fref=REFERENCE_HZ):
    """Difference of the two both-edge counts at the hold taps."""
    return int(math.floor(2 * window * (f_up - f_down) / (ratio * fref) + 0.5))


def held_gain_count(frequency, taps, ratio, r, c1, c2, r_tap, fref=REFERENCE_HZ, points=400):
    """Gain count with the held filter still settling, as the logic takes it.

    The filter sits at vmid, then is held to the lower tap for GAIN_SETTLE
    cycles and counted for GAIN_WINDOW, then to the upper tap likewise. Both
    filter nodes are held through r_tap, and frequency(v) gives the ring.
    """
    period = 1.0 / fref
    conductance = np.array([[1 / r + 1 / r_tap, -1 / r], [-1 / r, 1 / r + 1 / r_tap]])
    rates, vectors = np.linalg.eig(-conductance / np.array([[c2], [c1]]))
    inverse = np.linalg.inv(vectors)

    def window(start, target):
        """Mean ring frequency over the count, and the node voltages at its end."""
        offset = np.asarray(start, dtype=float) - target
        times = (GAIN_SETTLE + np.linspace(0, GAIN_WINDOW, points)) * period
        modes = inverse @ offset
        vctrl = target + (vectors[0] * modes) @ np.exp(np.outer(rates, times))
        rings = np.array([frequency(v) for v in np.real(vctrl)])
        end = target + np.real(vectors @ (modes * np.exp(rates * times[-1])))
        return float(np.trapezoid(rings, times) / (times[-1] - times[0])), end

    low, state = window([taps["mid"], taps["mid"]], taps["low"])
    high, _ = window(state, taps["high"])
    return int(math.floor(2 * GAIN_WINDOW * (high - low) / (ratio * fref) + 0.5))


def icp_code(count, nominal=ICP_NOMINAL, reference=GAIN_REFERENCE):
    """Current code that olomark_band sets from a gain count."""
    if count < reference // 4:
        return nominal
    code = int(math.floor(nominal * reference / count + 0.5))
    return min(max(code, 1), ICP_MAX)


# -----------------------------------------------------------------------------
# Fixture pieces
# -----------------------------------------------------------------------------
def fixture_head(env, title):
    return [f"* {title}", f".include {env['header']}", f".include {env['netlist']}",
            ".option method=trap", ""]


def bias_lines(env, fed):
    """Bias cell, each output that no cell of the fixture takes loaded by a diode."""
    nets = {"en": "vdd_en", "ibias_cp": "ibias_cp", "ibias_vco": "ibias_vco", "ibias_mon": "ibias_mon",
            "ibias_cmp": "ibias_cmp", "vmid": "vmid", "avdd": "avdd", "avss": "0"}
    lines = [instance("xbias", env["netlist"], "bias", nets)]
    for net, width in (("ibias_cp", 2), ("ibias_vco", 2), ("ibias_mon", 4), ("ibias_cmp", 2)):
        if net in fed:
            continue
        lines.append(f"xd_{net} {net} {net} 0 0 sky130_fd_pr__nfet_01v8 w={width} l=1 "
                     f"ad={0.29 * width:.3g} as={0.29 * width:.3g} pd={2 * width + 0.58:.3g} "
                     f"ps={2 * width + 0.58:.3g}")
    return lines


def logic_source(name, net, level):
    # A source that drives only gates gets a series resistor, because its
    # near-zero branch current can stall the time step at a breakpoint.
    return [f"v{name} {net}_src 0 {level}", f"r{name} {net}_src {net} 1k"]


def supplies(env):
    vdd = env["vdd"]
    return [f"vavdd avdd 0 {vdd}", f"vdvdd dvdd 0 {vdd}"] + logic_source("en", "vdd_en", vdd)


def pwl_text(points):
    return " ".join(f"{t:.6e} {v:.6g}" for t, v in points)


def steps_pwl(start, changes, edge=EDGE_TIME):
    """Level that starts at start and moves to each (time, level) over edge."""
    points = [(0.0, start)]
    level = start
    for when, new in changes:
        if new != level:
            points += [(when, level), (when + edge, new)]
            level = new
    return points


def bench_inverters():
    """Transistor copy of the kit's inv_2, the chip's reference buffer stage."""
    return [
        ".subckt fit_inv2 a y vdd vss",
        "xn0 y a vss vss sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.169 as=0.169 pd=1.82 ps=1.82",
        "xn1 y a vss vss sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.169 as=0.169 pd=1.82 ps=1.82",
        "xp0 y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.26  as=0.26  pd=2.52 ps=2.52",
        "xp1 y a vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1    l=0.15 ad=0.26  as=0.26  pd=2.52 ps=2.52",
        ".ends fit_inv2",
    ]


def buffered_clock(name, net, points):
    """A pulse shape through a 50 Ohm source and two bench inverters."""
    return [f"v{name} {net}_src 0 pwl({pwl_text(points)})",
            f"r{name} {net}_src {net}_in 50",
            f"x{name}a {net}_in {net}_b vbuf 0 fit_inv2",
            f"x{name}b {net}_b {net} vbuf 0 fit_inv2"]


def clock_points(rises, high, vdd, edge=SOURCE_EDGE):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - edge / 2, 0.0), (rise + edge / 2, vdd),
                   (rise + high - edge / 2, vdd), (rise + high + edge / 2, 0.0)]
    return points


def divider_high_periods(ratio):
    """Ring periods for which the divider's output is high, one clk2 period."""
    return 4 + ratio % 4


def feedback_high(ratio=DIVIDER_RATIO, fref=REFERENCE_HZ):
    """High time of the feedback pulse with the ring at N fref."""
    return divider_high_periods(ratio) / (ratio * fref)


def copied(cell, names, nets, prefix):
    """Devices of a cell in cells/, copied onto the fixture's nets."""
    text = (ROOT / "cells" / f"{cell}.spice").read_text()
    try:
        return divider_bench.copied_devices(text, names, nets, prefix)
    except MeasureError as error:
        raise FitError(f"{cell}: {error}") from error


def detector_inputs(env, ref_points, fb_points):
    """ref and fb through two bench inverters, each with the monitor's input and its wire.

    The caller places the detector.
    """
    vdd = env["vdd"]
    lines = [f"vbuf vbuf 0 {vdd}"] + bench_inverters()
    lines += buffered_clock("ref", "ref", ref_points) + buffered_clock("fb", "fb", fb_points)
    lines += ["* monitor inputs and top-level wires"]
    lines += copied("tmon_edge", MONITOR_INPUTS, MONITOR_NETS, "monitor_")
    lines += copied("olomark", ("cw_ref", "cw_fb"), {"ref": "ref", "fb": "fb", "dvss": "0"}, "")
    return lines


# -----------------------------------------------------------------------------
# Ring
# -----------------------------------------------------------------------------
def ring_deck(env):
    vdd = env["vdd"]
    nets = {"vctrl": "vctrl", "en": "vdd_en", "ibias": "ibias_vco", "out": "osc",
            "avdd": "avdd", "avss": "0"}
    nets.update({f"band{k}": f"band{k}" for k in range(6)})
    lines = fixture_head(env, "model fit: ring with its loads")
    # Every run's operating point fails plain Newton, and source stepping
    # finishes it in less than half the iterations of gmin stepping.
    lines += [".option gminsteps=0"]
    lines += supplies(env) + bias_lines(env, fed=("ibias_vco",))
    lines += ["vctl vctrl 0 pwl(0 0.9)"]
    lines += [f"vband{k} band{k}_src 0 pwl(0 0)" for k in range(6)]
    lines += [f"rband{k} band{k}_src band{k} 1k" for k in range(6)]
    lines += [instance("xvco", env["netlist"], "vco", nets),
              instance("xbuffer", env["netlist"], "buffer",
                       {"in": "osc", "out": "clk", "avdd": "avdd", "avss": "0"}),
              "cload clk 0 250f",
              "* first divider cell with p and mod_in low, as at every even N",
              instance("xdiv", env["netlist"], "div23_tspc",
                       {"in": "osc", "p": "0", "mod_in": "0", "mod_out": "mod_out",
                        "out": "div_out", "dvdd": "dvdd", "dvss": "0"}),
              "cw_mod mod_out 0 2f", "cw_div div_out 0 2f"]
    lines += copied("olomark", ("cw_ring",), {"ring": "osc", "avss": "0"}, "")
    # The ring is held off balance in the operating point, because a start
    # from en leaves the mirror chain settling for several nanoseconds.
    lines += [f".ic v(xvco.n1)=0 v(xvco.n2)={vdd} v(xvco.n3)=0", ".end", ""]
    return "\n".join(lines)


def segment_frequency(edges, begin, end):
    """Mean frequency over RING_PERIODS whole periods of one held point, or None.

    The first RING_SKIP edges after the step are left out to settle.
    """
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges > begin + EDGE_TIME) & (edges <= end)][RING_SKIP:]
    if len(inside) < RING_PERIODS + 1:
        return None
    return RING_PERIODS / float(inside[RING_PERIODS] - inside[0])


def held(point):
    """Control voltage and current range of a (band, vctrl) point."""
    band, vctrl = point
    return vctrl, band // RANGE_BANDS


class Ring:
    """Ring frequency at (band, vctrl) points, many points a transient."""

    def __init__(self, env):
        self.env = env
        self.session = Session(env["folder"], "fit_ring", ring_deck(env))
        self.known = {}
        self.runs = 0

    def close(self):
        self.session.close()

    def guess(self, band):
        """Predicted frequency, from the measured bands (log-linear in the code)."""
        slope = math.log(GUESS_HIGH_HZ / GUESS_LOW_HZ) / (BANDS - 1)
        measured = {}
        for (b, _), f in self.known.items():
            measured.setdefault(b, []).append(math.log(f))
        if not measured:
            return GUESS_LOW_HZ * math.exp(slope * band)
        bands = sorted(measured)
        logs = [float(np.mean(measured[b])) for b in bands]
        if len(bands) > 1:
            slope = (logs[-1] - logs[0]) / (bands[-1] - bands[0])
        if band <= bands[0]:
            return math.exp(logs[0] + slope * (band - bands[0]))
        if band >= bands[-1]:
            return math.exp(logs[-1] + slope * (band - bands[-1]))
        return math.exp(float(np.interp(band, bands, logs)))

    def measure(self, points):
        """Frequencies at a list of (band, vctrl) points, few transients for all."""
        points = [(band, round(vctrl, 4)) for band, vctrl in points]
        todo = sorted((point for point in dict.fromkeys(points) if point not in self.known),
                      key=lambda point: (held(point), self.guess(point[0])))

        # Each run holds one control voltage and one current range. After a
        # step of vctrl or of the range the ring takes about 5 ns to settle,
        # and the first point of a run starts settled from its operating point.
        group = []
        for point in todo:
            if group and (held(point) != held(group[0])
                          or self.guess(point[0]) > RING_SPAN * self.guess(group[0][0])):
                self.run(group)
                group = []
            group.append(point)
        if group:
            self.run(group)
        return [self.known[point] for point in points]

    def run(self, points, slow=1.0):
        """One transient that steps through the points, each held a few periods."""
        vdd = self.env["vdd"]
        guesses = [slow * self.guess(band) for band, _ in points]
        starts, now = [], 0.0
        for guess in guesses:
            starts.append(now)
            now += RING_SLACK * (RING_SKIP + RING_PERIODS + 1) / (0.9 * guess)
        stop = now

        switches = starts[1:]
        for k in range(6):
            levels = [vdd * (band >> k & 1) for band, _ in points]
            changes = list(zip(switches, levels[1:]))
            self.session.command(f"alter @vband{k}[pwl] = [ {pwl_text(steps_pwl(levels[0], changes))} ]")
        levels = [vctrl for _, vctrl in points]
        changes = list(zip(switches, levels[1:]))
        self.session.command(f"alter @vctl[pwl] = [ {pwl_text(steps_pwl(levels[0], changes))} ]")

        step = 1.0 / (RING_STEPS * 1.1 * max(guesses))
        self.session.command("save v(osc)")
        self.session.command(f"tran {step:.4e} {stop:.6e} 0 {step:.4e}")
        self.runs += 1
        table = self.session.table(f"ring_{self.runs}", ["v(osc)"], stop)
        self.session.command("destroy all")

        edges = rising_edges(table["time"], table["v(osc)"], vdd / 2)
        short = []
        for point, begin, end in zip(points, starts, starts[1:] + [stop]):
            frequency = segment_frequency(edges, begin, end)
            if frequency is None:
                short.append(point)
            else:
                self.known[point] = frequency
        if short:
            if slow < 0.2:
                band, vctrl = short[0]
                raise FitError(f"ring gives too few edges at band {band}, vctrl {vctrl:.3f} V")
            self.run(short, slow / 2)


def fit_ring(env, taps, ratios=RATIOS, ring=None):
    """Band search of every ratio on the ring, and the tuning of each band it picks.

    taps holds the hold voltages (low, mid, high) at which the logic counts.
    """
    low, mid, high = (round(taps[key], 4) for key in ("low", "mid", "high"))
    ring = Ring(env) if ring is None else ring
    beyond = {}
    try:
        searches = [BandSearch(ratio) for ratio in ratios]
        while True:
            for search in searches:
                while search.wanted() is not None and (search.wanted(), mid) in ring.known:
                    search.advance(ring.known[(search.wanted(), mid)])
            wanted = {search.wanted() for search in searches if search.wanted() is not None}
            if not wanted:
                break
            # the band above the last trial is counted next in most searches
            for search in searches:
                if search.stage == "search" and search.bit == 0 and search.trial < BANDS - 1:
                    wanted.add(search.trial + 1)
            ring.measure([(band, mid) for band in sorted(wanted)])

        picked = sorted({search.band for search in searches})
        ring.measure([(band, v) for band in picked for v in (low, high)])

        # A lock point beyond the taps is measured on both sides, because the
        # curve's straight continuation there is a guess.
        for search in searches:
            band = search.band
            knots = [ring.known[(band, v)] for v in (low, mid, high)]
            try:
                vctrl = lock_voltage(knots, {"low": low, "mid": mid, "high": high},
                                     search.ratio * REFERENCE_HZ)
            except FitError:
                continue
            if not low - LOCK_REACH < vctrl < high + LOCK_REACH:
                beyond[search.ratio] = [(band, round(vctrl + side * LOCK_SPAN, 4)) for side in (-1, 1)]
        ring.measure([point for points in beyond.values() for point in points])
    finally:
        ring.close()

    return {
        "taps": {"low": low, "mid": mid, "high": high},
        "points": dict(ring.known),
        "searches": {search.ratio: {"band": search.band, "out_of_range": search.out_of_range,
                                    "path": search.path} for search in searches},
        "lock_points": {ratio: [(v, ring.known[(band, v)]) for band, v in points]
                        for ratio, points in beyond.items()},
        "runs": ring.runs,
    }


def tuning(knots, taps, vctrl):
    """Ring frequency from the band's three knots, as ring.va computes it."""
    v_low, v_mid, v_high = taps["low"], taps["mid"], taps["high"]
    f_low, f_mid, f_high = knots
    d_lm = (f_mid - f_low) / (v_mid - v_low)
    d_mh = (f_high - f_mid) / (v_high - v_mid)
    d_lh = (f_high - f_low) / (v_high - v_low)
    if vctrl < v_low:
        return f_low + (d_lm + d_lh - d_mh) * (vctrl - v_low)
    if vctrl > v_high:
        return f_high + (d_mh + d_lh - d_lm) * (vctrl - v_high)
    return (f_low * (vctrl - v_mid) * (vctrl - v_high) / ((v_low - v_mid) * (v_low - v_high))
            + f_mid * (vctrl - v_low) * (vctrl - v_high) / ((v_mid - v_low) * (v_mid - v_high))
            + f_high * (vctrl - v_low) * (vctrl - v_mid) / ((v_high - v_low) * (v_high - v_mid)))


def tuning_gain(knots, taps, vctrl, step=1e-4):
    return (tuning(knots, taps, vctrl + step) - tuning(knots, taps, vctrl - step)) / (2 * step)


def lock_voltage(knots, taps, target, low=0.0, high=2.5):
    """Control voltage at which the band runs at target, by bisection."""
    if not tuning(knots, taps, low) < target < tuning(knots, taps, high):
        raise FitError(f"band does not reach {target / 1e6:.1f} MHz between {low} and {high} V")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if tuning(knots, taps, middle) < target:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def knot_table(ring_fit):
    """Frequency of every band at the three taps, measured where the search went.

    A band counted only at vmid takes the curve shape of the nearest picked
    band, and a band never counted is interpolated in log frequency.
    """
    taps = ring_fit["taps"]
    points = ring_fit["points"]
    mids = {band: f for (band, v), f in points.items() if v == taps["mid"]}
    shapes = {}
    for band in mids:
        if (band, taps["low"]) in points and (band, taps["high"]) in points:
            shapes[band] = (points[(band, taps["low"])] / mids[band],
                            points[(band, taps["high"])] / mids[band])
    if not shapes:
        raise FitError("no band has its whole tuning curve measured")
    measured = sorted(mids)
    logs = [math.log(mids[band]) for band in measured]
    if len(measured) > 1:
        slope_low = (logs[1] - logs[0]) / (measured[1] - measured[0])
        slope_high = (logs[-1] - logs[-2]) / (measured[-1] - measured[-2])
    else:
        slope_low = slope_high = math.log(GUESS_HIGH_HZ / GUESS_LOW_HZ) / (BANDS - 1)
    table = []
    for band in range(BANDS):
        if band in mids:
            f_mid = mids[band]
        elif band < measured[0]:
            f_mid = math.exp(logs[0] + slope_low * (band - measured[0]))
        elif band > measured[-1]:
            f_mid = math.exp(logs[-1] + slope_high * (band - measured[-1]))
        else:
            f_mid = math.exp(float(np.interp(band, measured, logs)))
        nearest = min(shapes, key=lambda other: (abs(other - band), other))
        low, high = shapes[nearest]
        table.append((f_mid * low, f_mid, f_mid * high))
    return table


# -----------------------------------------------------------------------------
# Pump and filter
# -----------------------------------------------------------------------------
def pump_deck(env):
    vdd = env["vdd"]
    nets = {name: name for name in ("up", "upb", "dn", "dnb", "vctrl", "avdd")}
    nets.update({"en": "vdd_en", "ibias": "ibias_cp", "avss": "0"})
    nets.update({f"icp{k}": f"icp{k}" for k in range(4)})
    nets.update({f"trim{k}": f"trim{k}" for k in range(7)})
    lines = fixture_head(env, "model fit: pump and filter")
    lines += [".option noopiter klu"]
    lines += supplies(env) + bias_lines(env, fed=("ibias_cp",))
    for name, level in (("up", 0), ("upb", vdd), ("dn", 0), ("dnb", vdd), ("hold", 0),
                        ("hold_up", 0), ("hold_down", 0)):
        lines += logic_source(name, name, level)
    for k in range(4):
        lines += logic_source(f"icp{k}", f"icp{k}", vdd if ICP_NOMINAL >> k & 1 else 0)
    for k in range(7):
        lines += logic_source(f"trim{k}", f"trim{k}", 0)
    lines += [instance("xcp", env["netlist"], "cp", nets),
              instance("xlpf", env["netlist"], "lpf",
                       {"vctrl": "vctrl", "vmid": "vmid", "hold": "hold", "hold_up": "hold_up",
                        "hold_down": "hold_down", "avdd": "avdd", "avss": "0"}),
              f"vctl vctrl 0 dc {vdd / 2} ac 1", ".end", ""]
    return "\n".join(lines)


def logic_level(session, name, high, vdd):
    session.command(f"alter v{name} = {vdd if high else 0}")


def fit_pump_filter(env):
    """Hold taps, pump currents over the control window, trim unit, and R, C1, C2."""
    vdd = env["vdd"]
    low_edge, high_edge = WINDOW_EDGE, vdd - WINDOW_EDGE
    session = Session(env["folder"], "fit_pump", pump_deck(env))
    try:
        ports = subckt_ports(env["netlist"], "lpf")

        # hold taps: where the held filter draws no current, and its resistance
        taps, resistance = {}, {}
        states = {"mid": (), "high": ("hold_up",), "low": ("hold_down",)}
        for key, extra in states.items():
            if any(name not in ports for name in extra):
                raise FitError(f"lpf has no port {extra[0]}, so the gain count has no tap")
            for name in ("hold", "hold_up", "hold_down"):
                logic_level(session, name, name == "hold" or name in extra, vdd)
            session.command(f"dc vctl {vdd / 2 - 0.3:.4f} {vdd / 2 + 0.31:.4f} 0.05")
            sweep = session_sweep(session, f"tap_{key}", ["i(vctl)"])
            drawn = -sweep["i(vctl)"]
            rising = np.nonzero((drawn[:-1] < 0) & (drawn[1:] >= 0))[0]
            if len(rising) != 1:
                raise FitError(f"held filter at the {key} tap has no single balance point")
            guess = float(np.interp(0.0, drawn[rising[0]:rising[0] + 2],
                                    sweep["v-sweep"][rising[0]:rising[0] + 2]))
            session.command(f"dc vctl {guess - 0.01:.5f} {guess + 0.0101:.5f} 0.01")
            sweep = session_sweep(session, f"tap_{key}_fine", ["i(vctl)"])
            slope, offset = np.polyfit(sweep["v-sweep"], -sweep["i(vctl)"], 1)
            if slope <= 0:
                raise FitError(f"held filter at the {key} tap draws no current")
            taps[key] = -offset / slope
            resistance[key] = 1.0 / slope
        for name in ("hold", "hold_up", "hold_down"):
            logic_level(session, name, False, vdd)
        if not taps["low"] < taps["mid"] < taps["high"]:
            raise FitError(f"hold taps out of order: {taps}")

        # currents of each code bit, and at the nominal code
        window = np.linspace(low_edge, high_edge, PUMP_POINTS)
        step = window[1] - window[0]
        currents = {}
        for code in (1, 2, 4, 8, ICP_NOMINAL):
            for k in range(4):
                logic_level(session, f"icp{k}", code >> k & 1, vdd)
            for side in ("up", "dn"):
                on = side == "up"
                logic_level(session, "up", on, vdd)
                logic_level(session, "upb", not on, vdd)
                logic_level(session, "dn", not on, vdd)
                logic_level(session, "dnb", on, vdd)
                session.command(f"dc vctl {low_edge:.4f} {high_edge + step / 2:.4f} {step:.5f}")
                sweep = session_sweep(session, f"pump_{side}_{code}", ["i(vctl)"])
                current = sweep["i(vctl)"] if on else -sweep["i(vctl)"]
                if len(current) != PUMP_POINTS or np.any(current <= 0):
                    raise FitError(f"pump {side} current at code {code} is not positive over the window")
                currents[(side, code)] = current

        # trim unit at the nominal code, both switches on the dummy
        for k in range(4):
            logic_level(session, f"icp{k}", ICP_NOMINAL >> k & 1, vdd)
        logic_level(session, "up", False, vdd)
        logic_level(session, "upb", True, vdd)
        logic_level(session, "dn", False, vdd)
        logic_level(session, "dnb", True, vdd)
        trims = {}
        for code in (63, -64):
            for k in range(7):
                logic_level(session, f"trim{k}", (code & 127) >> k & 1, vdd)
            session.command(f"dc vctl {taps['mid']:.4f} {taps['mid']:.4f} 0.1")
            trims[code] = session_sweep(session, f"trim_{code & 127}", ["i(vctl)"])["i(vctl)"][0]
        for k in range(7):
            logic_level(session, f"trim{k}", False, vdd)
        trim_unit = (trims[63] - trims[-64]) / 127 / ICP_NOMINAL

        # filter admittance with the pump off and the hold open
        session.command(f"alter vctl dc = {taps['mid']:.4f}")
        session.command(f"ac dec 5 {FILTER_HZ[0]:.3g} {FILTER_HZ[-1]:.3g}")
        sweep = session_sweep(session, "filter_ac", ["i(vctl)"], scale="frequency", complex_values=True)
        r, c1, c2, conductance = filter_elements(sweep["frequency"], -sweep["i(vctl)"])
    finally:
        session.close()

    centre = taps["mid"]
    pump = {"window": window, "currents": currents, "trim_unit": trim_unit, "centre": centre}
    return {"taps": taps, "hold_ohm": resistance, "pump": pump,
            "filter": {"r": r, "c1": c1, "c2": c2, "conductance": conductance}}


# -----------------------------------------------------------------------------
# Pump charge into the filter
# -----------------------------------------------------------------------------
def charge_lates(errors=CHARGE_ERRORS):
    """Feedback edge against the reference, a cycle at a time.

    Each sign runs up from zero through every error, so that every measured
    cycle follows one of the same sign and a similar size, as in settling.
    """
    lates = []
    for sign in (1, -1):
        lates += [0.0] + [sign * error for error in errors]
    return lates


def pump_charge_deck(env, taps, lates):
    vdd = env["vdd"]
    rises = [CHARGE_FIRST + k * CHARGE_PERIOD for k in range(len(lates))]
    lines = fixture_head(env, "model fit: pump charge into the free filter")
    lines += supplies(env) + bias_lines(env, fed=("ibias_cp",))
    lines += detector_inputs(env, clock_points(rises, REFERENCE_HIGH, vdd),
                             clock_points([rise + late for rise, late in zip(rises, lates)],
                                          feedback_high(), vdd))
    enable = CHARGE_FIRST - CHARGE_PERIOD / 2
    lines += [f"vpfd_en pfd_en_src 0 pwl(0 0 {enable:.4e} 0 {enable + EDGE_TIME:.4e} {vdd})",
              "rpfd_en pfd_en_src pfd_en 1k"]
    for name, level in (("hold", 0), ("hold_up", 0), ("hold_down", 0)):
        lines += logic_source(name, name, level)
    for k in range(4):
        lines += logic_source(f"icp{k}", f"icp{k}", vdd if ICP_NOMINAL >> k & 1 else 0)
    for k in range(7):
        lines += logic_source(f"trim{k}", f"trim{k}", 0)
    pump_nets = {name: name for name in ("up", "upb", "dn", "dnb", "vctrl", "avdd")}
    pump_nets.update({"en": "vdd_en", "ibias": "ibias_cp", "avss": "0"})
    pump_nets.update({f"icp{k}": f"icp{k}" for k in range(4)})
    pump_nets.update({f"trim{k}": f"trim{k}" for k in range(7)})
    lines += [instance("xpfd", env["netlist"], "pfd",
                       {"ref": "ref", "fb": "fb", "en": "pfd_en", "up": "up", "upb": "upb", "dn": "dn",
                        "dnb": "dnb", "fine_ok": "fine_ok", "coarse_ok": "coarse_ok", "dvdd": "dvdd",
                        "dvss": "0"}),
              instance("xcp", env["netlist"], "cp", pump_nets),
              instance("xlpf", env["netlist"], "lpf",
                       {"vctrl": "vctrl", "vmid": "vmid", "hold": "hold", "hold_up": "hold_up",
                        "hold_down": "hold_down", "avdd": "avdd", "avss": "0"}),
              "cw_fine fine_ok 0 2f", "cw_coarse coarse_ok 0 2f",
              f".ic v(vctrl)={taps['mid']:.6g} v(xlpf.zero)={taps['mid']:.6g}"]
    stop = rises[-1] + CHARGE_PERIOD / 2 + 1e-9
    vectors = " ".join(CHARGE_VECTORS + detector_vectors())
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "set numdgt=15", f"save {vectors}",
              f"tran {CHARGE_STEP:.3e} {stop:.4e} 0 {CHARGE_STEP:.3e}",
              f"wrdata fit_charge.txt {vectors}", ".endc", ".end", ""]
    return "\n".join(lines), stop


def fit_pump_charge(env, taps, filt, pump):
    """Charge into the free filter against the phase error, as a share of the DC current.

    The pump's DC sweep holds vctrl with a source. Into the filter, with the
    detector's own pulses, the charge per unit of phase error is lower and
    not linear in the error, and the loop follows the charge.
    """
    vdd = env["vdd"]
    lates = charge_lates()
    deck, stop = pump_charge_deck(env, taps, lates)
    run_batch(env["folder"], "fit_charge", deck)
    try:
        table = read_table(env["folder"] / "fit_charge.txt", CHARGE_VECTORS + detector_vectors(), stop)
    except MeasureError as error:
        raise FitError(str(error)) from error
    ref = rising_edges(table["time"], table["v(ref)"], vdd / 2)
    fb = rising_edges(table["time"], table["v(fb)"], vdd / 2)
    if len(ref) != len(lates) or len(fb) != len(lates):
        raise FitError(f"pump charge fixture gives {len(ref)} reference and {len(fb)} feedback edges")
    check_detector_start(table, detector_vectors(), [ref[0], fb[0]], vdd, "pump charge fixture")
    bounds = np.concatenate((ref - CHARGE_PERIOD / 2, [ref[-1] + CHARGE_PERIOD / 2]))
    stored = (filt["c1"] * np.interp(bounds, table["time"], table["v(xlpf.zero)"])
              + filt["c2"] * np.interp(bounds, table["time"], table["v(vctrl)"]))
    charges = np.diff(stored)
    errors = fb - ref

    # The two cycles at zero stay out of the curve. The first follows the
    # enable and the second the whole positive run.
    used = np.array([late != 0 for late in lates])
    window = np.asarray(pump["window"], dtype=float)
    direct = 0.5 * sum(float(np.interp(taps["mid"], window, pump["currents"][(side, ICP_NOMINAL)]))
                       for side in ("up", "dn"))
    curve = charge_curve(errors[used], charges[used], direct)
    return dict(curve, charge_factor=curve["share_near"], charge_per_s=curve["share_near"] * direct,
                charge_errors=errors, charges=charges, charge_direct_a=direct)


def charge_curve(errors, charges, current, knees=121):
    """Fit Q = q0 + I (s_far e + (s_near - s_far) t tanh(e / t)) to charges against errors.

    s_near is the small-signal slope as a share of the current I, s_far the
    share at large errors, and t the knee between them, searched over a
    log grid between the smallest and largest error, which is what the
    cycles resolve.
    """
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or errors.size < 4 or not (np.any(errors > 0) and np.any(errors < 0)):
        raise FitError("pump charge curve needs four or more cycles with errors of both signs")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(charges))):
        raise FitError("pump charge curve has a value that is not finite")
    if not current > 0:
        raise FitError(f"pump charge curve needs a positive DC current, not {current:.3g} A")
    sizes = np.abs(errors[errors != 0])
    best = None
    for knee in np.geomspace(sizes.min(), sizes.max(), knees):
        basis = np.column_stack((np.ones_like(errors), errors, knee * np.tanh(errors / knee)))
        solution, _, _, _ = np.linalg.lstsq(basis, charges, rcond=None)
        residual = float(np.sum((basis @ solution - charges) ** 2))
        if best is None or residual < best[0]:
            best = (residual, knee, solution)
    residual, knee, (offset, far, bend) = best
    near = far + bend
    if far <= 0 or near <= 0:
        raise FitError(f"pump charge falls with the phase error (slopes {near:.3g} and {far:.3g} C/s)")
    return {"share_near": float(near / current), "share_far": float(far / current), "knee_s": float(knee),
            "charge_offset": float(offset), "charge_rms": math.sqrt(residual / errors.size)}


def charge_slope(errors, charges):
    """Least-squares charge per second of phase error, which must be positive."""
    errors = np.asarray(errors, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if errors.shape != charges.shape or errors.size < 2 or np.ptp(errors) <= 0:
        raise FitError("pump charge needs two or more cycles at different phase errors")
    slope = float(np.polyfit(errors, charges, 1)[0])
    if slope <= 0:
        raise FitError(f"pump charge falls with the phase error ({slope:.3g} C/s)")
    return slope


def session_sweep(session, name, vectors, scale="v-sweep", complex_values=False):
    path = session.folder / f"{name}.txt"
    if path.exists():
        path.unlink()
    session.command(f"wrdata {path.name} {' '.join(vectors)}")
    table = read_sweep(path, scale, vectors, complex_values)
    session.command("destroy all")
    return table


def filter_elements(frequency, admittance):
    """R, C1, C2 and a shunt conductance from the filter's admittance.

    Y = g + s C2 + s C1 / (1 + s R C1), multiplied out to
    Y = -s tau Y + g + s a + s^2 b with tau = R C1, a = C1 + C2 + g tau and
    b = C2 tau, which is linear in tau, g, a and b.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    y = np.asarray(admittance, dtype=complex)
    if s.size < 4 or y.shape != s.shape:
        raise FitError("filter fit needs four frequencies or more")
    scale = np.abs(y)
    if np.any(scale == 0):
        raise FitError("filter admittance is zero at a frequency")
    columns = np.column_stack([-s * y, np.ones_like(s), s, s * s]) / scale[:, None]
    target = y / scale
    matrix = np.vstack([columns.real, columns.imag])
    vector = np.concatenate([target.real, target.imag])
    norms = np.linalg.norm(matrix, axis=0)
    solution = np.linalg.lstsq(matrix / norms, vector, rcond=None)[0] / norms
    tau, conductance, total, product = solution
    if tau <= 0:
        raise FitError(f"filter fit gives a time constant of {tau:.3g} s")
    c2 = product / tau
    c1 = total - c2 - conductance * tau
    if c1 <= 0 or c2 <= 0:
        raise FitError(f"filter fit gives C1 = {c1:.3g} F and C2 = {c2:.3g} F")
    return tau / c1, c1, c2, conductance


# -----------------------------------------------------------------------------
# Detector start
# -----------------------------------------------------------------------------
def detector_vectors(instance="xpfd"):
    """Vectors of the detector's flop outputs, for an instance at the top level."""
    prefix = instance.rstrip(".") + "."
    return [f"v({prefix}{name})" for name in DETECTOR_FLOPS] + [f"v({name})" for name in DETECTOR_RESULTS]


def flops_not_clear(table, vectors, instant, vdd, share=CLEAR_SHARE):
    """Flop outputs that read above share of vdd at an instant."""
    if not vectors:
        raise FitError("no flop outputs given for the detector's start")
    missing = [name for name in vectors if name not in table]
    if missing or "time" not in table:
        raise FitError(f"detector start has no vector {', '.join(missing or ['time'])}")
    try:
        levels = {name: float(value_at(table["time"], table[name], [instant])[0]) for name in vectors}
    except MeasureError as error:
        raise FitError(f"detector start at {instant:.4g} s: {error}") from error
    return [name for name, level in levels.items() if level > share * vdd]


def check_detector_start(table, vectors, edges, vdd, what):
    """Fail unless every detector flop is clear just ahead of the first input edge.

    edges holds rising reference and feedback edges after en has risen.
    """
    edges = np.asarray(edges, dtype=float).ravel()
    if edges.size == 0:
        raise FitError(f"{what}: no input edge to check the detector's start against")
    first = float(np.min(edges))
    stuck = flops_not_clear(table, vectors, first - START_MARGIN, vdd)
    if stuck:
        raise FitError(f"{what}: detector flops not clear ahead of the first input edge "
                       f"at {first * 1e9:.4g} ns: {', '.join(stuck)}")


# -----------------------------------------------------------------------------
# Detector
# -----------------------------------------------------------------------------
def pfd_deck(env):
    vdd = env["vdd"]
    rises = [PFD_EDGE]
    lines = fixture_head(env, "model fit: detector pulses at coincident edges")
    lines += supplies(env) + [f"vhalf half 0 {vdd / 2}"]
    lines += detector_inputs(env, clock_points(rises, REFERENCE_HIGH, vdd),
                             clock_points(rises, feedback_high(), vdd))
    lines += [f"vpfd_en pfd_en_src 0 pwl(0 0 {PFD_EDGE - 1e-9:.3e} 0 {PFD_EDGE - 0.9e-9:.3e} {vdd})",
              "rpfd_en pfd_en_src pfd_en 1k"]
    pfd_nets = {"ref": "ref", "fb": "fb", "en": "pfd_en", "up": "up", "upb": "upb", "dn": "dn",
                "dnb": "dnb", "fine_ok": "fine_ok", "coarse_ok": "coarse_ok", "dvdd": "dvdd",
                "dvss": "0"}
    lines += [instance("xpfd", env["netlist"], "pfd", pfd_nets),
              "* the pump's steering switches as load, drains at mid-rail",
              f"xlup   half upb avdd avdd sky130_fd_pr__pfet_01v8 {SWITCH}",
              f"xlupd  half up  avdd avdd sky130_fd_pr__pfet_01v8 {SWITCH}",
              f"xldn   half dn  0    0    sky130_fd_pr__nfet_01v8 {SWITCH}",
              f"xldnd  half dnb 0    0    sky130_fd_pr__nfet_01v8 {SWITCH}",
              "cw_fine fine_ok 0 2f", "cw_coarse coarse_ok 0 2f",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "set numdgt=15",
              "save " + " ".join(pfd_vectors(env)),
              f"tran {PFD_STEP:.3e} {PFD_STOP:.3e} 0 {PFD_STEP:.3e}",
              "wrdata fit_pfd.txt " + " ".join(pfd_vectors(env)), ".endc", ".end", ""]
    return "\n".join(lines)


def pfd_ramps(env):
    nets = subckt_nets(env["netlist"], "pfd")
    names = [f"{side}_{ramp}" for side in ("ref", "fb") for ramp in RAMPS]
    return names if all(name in nets for name in names) else []


def pfd_vectors(env):
    return (["v(ref)", "v(fb)", "v(upb)", "v(dn)"] + [f"v(xpfd.{name})" for name in pfd_ramps(env)]
            + detector_vectors())


def single_edge(edges, what):
    if len(edges) != 1:
        raise FitError(f"{what}: {len(edges)} edges where one is expected")
    return float(edges[0])


def fit_pfd(env):
    """Delays from the inputs to the pump switches, their on-times, and the windows.

    The up switch is driven by upb (on while low) and the down switch by dn,
    the wide phases of the detector's flops. A window side holds while the
    other input's short ramp trips before this input's long one, so at
    coincident edges each side is the difference of two trip times.
    """
    vdd = env["vdd"]
    folder = env["folder"]
    run_batch(folder, "fit_pfd", pfd_deck(env))
    vectors = pfd_vectors(env)
    try:
        table = read_table(folder / "fit_pfd.txt", vectors, PFD_STOP)
    except MeasureError as error:
        raise FitError(str(error)) from error
    half = vdd / 2
    time_ = table["time"]
    ref = single_edge(rising_edges(time_, table["v(ref)"], half), "reference rise")
    fb = single_edge(rising_edges(time_, table["v(fb)"], half), "feedback rise")
    check_detector_start(table, detector_vectors(), [ref, fb], vdd, "detector fixture")
    up_on = single_edge(falling_edges(time_, table["v(upb)"], half), "up switch on")
    up_off = single_edge(rising_edges(time_, table["v(upb)"], half), "up switch off")
    dn_on = single_edge(rising_edges(time_, table["v(dn)"], half), "down switch on")
    dn_off = single_edge(falling_edges(time_, table["v(dn)"], half), "down switch off")
    if up_off <= up_on or dn_off <= dn_on:
        raise FitError("detector pulses end before they start")
    result = {"ref_to_up": up_on - ref, "fb_to_dn": dn_on - fb,
              "up_width": up_off - up_on, "dn_width": dn_off - dn_on,
              "reset": 0.5 * ((up_off - up_on) + (dn_off - dn_on)),
              "windows_fitted": bool(pfd_ramps(env))}
    if pfd_ramps(env):
        trip = {name: single_edge(rising_edges(time_, table[f"v(xpfd.{name})"], half), name)
                for name in pfd_ramps(env)}
        for ramp in ("fine", "coarse"):
            result[f"{ramp}_late"] = trip[f"ref_{ramp}"] - trip["fb_short"]
            result[f"{ramp}_early"] = trip[f"fb_{ramp}"] - trip["ref_short"]
    else:
        for ramp, value in (("fine", FINE_NOMINAL), ("coarse", COARSE_NOMINAL)):
            result[f"{ramp}_late"] = result[f"{ramp}_early"] = value
    return result


# -----------------------------------------------------------------------------
# Divider
# -----------------------------------------------------------------------------
def divider_deck(env, ratio, input_hz, stop):
    vdd = env["vdd"]
    period = 1.0 / input_hz
    lines = fixture_head(env, "model fit: divider delay")
    lines += supplies(env) + [f".include {ROOT / 'cells' / 'divider.spice'}"]
    try:
        lines += divider_bench.tap_clock(input_hz / 1e6)
    except MeasureError as error:
        raise FitError(f"ring tap: {error}") from error
    for k in range(5):
        lines += logic_source(f"n{k}", f"n{k}", vdd if ratio >> k & 1 else 0)
    lines += [instance("xdivider", ROOT / "cells" / "divider.spice", "divider",
                       {"in": "clkin", "n0": "n0", "n1": "n1", "n2": "n2", "n3": "n3", "n4": "n4",
                        "out": "fb", "dvdd": "dvdd", "dvss": "0"}),
              "* detector and monitor inputs with their wire, as in the divider bench",
              f"cload fb 0 {divider_bench.FB_LOAD:.3g}",
              ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "set numdgt=15",
              "save v(clkin) v(fb)",
              f"tran {period / DIVIDER_STEPS:.4e} {stop:.4e} 0 {period / DIVIDER_STEPS:.4e}",
              "wrdata fit_divider.txt v(clkin) v(fb)", ".endc", ".end", ""]
    return "\n".join(lines)


def fit_divider(env, ratio=DIVIDER_RATIO):
    """Delay from the ring edge to the feedback edge, and the feedback pulse width."""
    vdd = env["vdd"]
    input_hz = ratio * REFERENCE_HZ
    stop = 2.1 * ratio / input_hz + 1e-9
    run_batch(env["folder"], "fit_divider", divider_deck(env, ratio, input_hz, stop))
    try:
        table = read_table(env["folder"] / "fit_divider.txt", ["v(clkin)", "v(fb)"], stop)
    except MeasureError as error:
        raise FitError(str(error)) from error
    return divider_timing(table["time"], table["v(clkin)"], table["v(fb)"], vdd / 2, ratio, 1.0 / input_hz)


def divider_timing(time, clock, feedback, threshold, ratio, period):
    """Delay from the ring edge to the last whole feedback period's rising edge, and its pulse.

    The pulse must last 4 + (N mod 4) ring periods, which the detector
    fixtures take for fb.
    """
    ring = rising_edges(time, clock, threshold)
    rises = rising_edges(time, feedback, threshold)
    falls = falling_edges(time, feedback, threshold)
    if len(rises) < 2:
        raise FitError(f"divider gives {len(rises)} feedback edges in {time[-1] * 1e9:.1f} ns")
    first, last = rises[-2], rises[-1]
    count = int(np.count_nonzero((ring >= first) & (ring < last)))
    if count != ratio:
        raise FitError(f"divider counts {count} ring edges a period, not {ratio}")
    before = ring[ring < last]
    delay = last - before[-1]
    after = falls[falls > first]
    if len(after) == 0 or after[0] > last:
        raise FitError("feedback pulse does not end within its period")
    high = int(round((after[0] - first) / period))
    if high != divider_high_periods(ratio):
        raise FitError(f"divider output high for {high} ring periods at N = {ratio}, where the "
                       f"detector fixtures take {divider_high_periods(ratio)}")
    return {"delay": float(delay), "high_cycles": high, "high_s": float(after[0] - first), "ratio": ratio}


# -----------------------------------------------------------------------------
# Whole fit
# -----------------------------------------------------------------------------
def fit_all(env, ratios=RATIOS):
    """Every block measured at the corner, as the model needs it."""
    start = child_cpu()
    spent = {}
    measured = {"corner": env["corner"], "vdd": env["vdd"], "temp": env["temp"]}

    def lap(name):
        spent[name] = child_cpu() - start - sum(spent.values())

    measured.update(fit_pump_filter(env))
    lap("pump")
    measured["pump"].update(fit_pump_charge(env, measured["taps"], measured["filter"], measured["pump"]))
    lap("charge")
    measured["pfd"] = fit_pfd(env)
    lap("pfd")
    measured["divider"] = fit_divider(env)
    lap("divider")
    measured["ring"] = fit_ring(env, measured["taps"], ratios)
    lap("ring")
    measured["cpu_s"] = child_cpu() - start
    measured["cpu_by_fixture"] = spent
    return measured
