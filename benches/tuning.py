#!/usr/bin/env python3
# =============================================================================
# tuning.py      Band plan and gain of the ring oscillator
# =============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import WRDATA_SETTINGS, MeasureError, read_table, rising_edges
from tuning_measure import (band_overlaps, duty_cycle, frequency, kvco_over_f,
                            least_overlap, monotonic_errors, nearest_band,
                            read_operating_point, run_plan, steady_nodes,
                            supply_power, sweep_window)

BANDS      = 64
MARGIN     = 0.45
TARGET_MHZ = 1200.0
KVCO_STEP  = 0.1

# A starved ring can fall into a fast small-swing mode, so every run must
# swing at least this share of the supply. That mode moved the tap by 0.2 of
# the supply. With the tap wire the top bands at ff_n40C_1v89 swing 0.78.
SWING = 0.7

# Frequency over whole pairs of periods, because the first divider cell
# divides by 2 as at every even N and loads alternate cycles. The sweep
# counts from the first edge after release and takes 30 steps a period,
# which read every band 0.1 to 0.7 % slower at tt_027C_1v80 than 2 skipped
# edges, 6 periods and 50 steps, for under half the CPU time. The detail
# runs, which give the gain, duty cycle and power, keep the finer settings.
SWEEP_SKIP       = 0
SWEEP_PERIODS    = 2
SWEEP_STEPS      = 30
DETAIL_SKIP      = 2
DETAIL_PERIODS   = 6
DETAIL_STEPS     = 50
RETRIES          = 3

SAVES = ("v(osc)", "v(clk)", "i(vring)", "i(vbuf)")

# Nodes that move less than this between band 0 at the low end of the window
# and band 63 at the high end get a .nodeset.
STEADY_V = 0.05

# Band drift, run outside CI with --drift: the band is chosen at CHOICE and
# followed over every pair of DRIFT_TEMPS and DRIFT_SUPPLIES at the process
# corner of the run
DRIFT_TEMPS    = (-40.0, 27.0, 125.0)
DRIFT_SUPPLIES = (1.71, 1.80, 1.89)
CHOICE         = (-40.0, 1.89)
SUPPLY_SOURCES = ("vring", "vbuf", "vdig", "vana", "ven")


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError("not set: " + ", ".join(missing))
    return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
            Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"]))


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def deck(header, netlist, vdd, nodesets=None):
    lines = [
        "* tuning: ring oscillator band sweep",
        f".include {header}",
        f".include {netlist}",
        ".option method=trap",
        "",
        f"vring  avdd_ring  0  {vdd}",
        f"vbuf   avdd_buf   0  {vdd}",
        f"vdig   dvdd       0  {vdd}",
        f"vana   avdd       0  {vdd}",
        f"ven    en         0  {vdd}",
        "vctl   vctrl      0  0.45",
    ]
    lines += [f"vb{k}    band{k}      0  0" for k in range(6)]
    lines += [
        "",
        "xbias  avdd ibias_cp ibias_vco ibias_mon ibias_cmp vmid avdd 0  bias",
        "xdcp   ibias_cp  ibias_cp  0 0  sky130_fd_pr__nfet_01v8  w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "xdmon  ibias_mon ibias_mon 0 0  sky130_fd_pr__nfet_01v8  w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58",
        "xdcmp  ibias_cmp ibias_cmp 0 0  sky130_fd_pr__nfet_01v8  w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
        "cmid   vmid 0 1p",
        "",
        "xvco   vctrl band0 band1 band2 band3 band4 band5 en ibias_vco osc avdd_ring 0  vco",
        "cw_ring osc 0 8f",
        "xbuffer osc clk avdd_buf 0  buffer",
        "cload  clk 0 250f",
        "",
        "* first divider cell with p and mod_in low, as at every even N",
        "xdiv   osc 0 0 modout divout dvdd 0  div23_tspc",
        "cmod   modout 0 2f",
        "cdiv   divout 0 2f",
        "",
        "* Hold the ring off balance in the operating point so that it starts at",
        "* once with its bias already settled.",
        f".ic v(xvco.n1)=0 v(xvco.n2)={vdd} v(xvco.n3)=0",
    ]
    if nodesets:
        lines += [""] + [f".nodeset v({name})={value:.6g}" for name, value in sorted(nodesets.items())]
    lines += [".end", ""]
    return "\n".join(lines)


def run_batch(folder, name, text):
    path = folder / f"{name}.spice"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                                stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasureError(f"{path.name}: ngspice exit {result.returncode}")
    for line in log.read_text(errors="replace").splitlines():
        if any(word in line.lower() for word in Session.FAILURES):
            raise MeasureError(f"{path.name}: {line.strip()}")


def operating_nodes(folder, circuit, vdd, low_v, high_v):
    """Node voltages that hold over every band and control voltage.

    From a cold start the initial solution of each transient takes about 1400
    iterations of gmin stepping (0.7 s), which every run would repeat. These
    nodes, given as .nodeset, bring it to about 50. Each state is taken 1 ps
    after release from the .ic, the only point that the run keeps.
    """
    lines = [circuit.replace(".end\n", ""), ".control", "set num_threads=1",
             "tran 1e-13 1e-12 0.999e-12 1e-13", "print all > op_bottom.txt", "destroy all"]
    lines += [f"alter vb{k} = {vdd}" for k in range(6)]
    lines += [f"alter vctl = {high_v:.4f}", "tran 1e-13 1e-12 0.999e-12 1e-13",
              "print all > op_top.txt", "quit", ".endc", ".end", ""]
    for name in ("op_bottom.txt", "op_top.txt"):
        (folder / name).unlink(missing_ok=True)
    run_batch(folder, "tuning_op", "\n".join(lines))
    bottom = read_operating_point(folder / "op_bottom.txt")
    top = read_operating_point(folder / "op_top.txt")
    nodes = steady_nodes(bottom, top, STEADY_V)
    if nodes.pop("time", None) is None:
        raise MeasureError("op_bottom.txt holds no time")
    return nodes


# -----------------------------------------------------------------------------
# ngspice session
# -----------------------------------------------------------------------------
# ngspice runs in pipe mode, so every point of the sweep shares one session
# and each run is planned from the frequencies measured before it.

class Session:
    FAILURES = ("error", "timestep too small", "singular", "aborted")

    def __init__(self, folder, deck_name):
        self.folder = folder
        self.log = open(folder / "tuning.log", "w")
        self.commands = open(folder / "tuning_commands.txt", "w")
        self.count = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p", deck_name], cwd=folder, text=True, bufsize=1,
            stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)

    def run(self, lines):
        self.count += 1
        marker = f"@@done{self.count}"
        text = "\n".join(lines) + "\n"
        self.commands.write(text)
        self.commands.flush()
        self.process.stdin.write(text + f"echo {marker}\n")
        self.process.stdin.flush()
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise MeasureError(f"ngspice ended early (exit {self.process.wait()})")
            self.log.write(line)
            if line.strip() == marker:
                break
            lowered = line.lower()
            if any(word in lowered for word in self.FAILURES):
                raise MeasureError(f"ngspice: {line.strip()}")

    def close(self):
        self.process.stdin.write("rusage all\nquit\n")
        self.process.stdin.close()
        self.log.write(self.process.stdout.read())
        self.log.close()
        self.commands.close()
        if self.process.wait() != 0:
            raise MeasureError(f"ngspice exit {self.process.returncode}")

    def kill(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()


class Ring:
    def __init__(self, session, folder, vdd):
        self.session = session
        self.folder = folder
        self.vdd = vdd
        self.transients = 0

    def simulate(self, name, band, vctrl, f_low, f_high, skip, periods, steps, saves=("v(osc)",)):
        """Run one point, replanning from the edges seen when the window was wrong."""
        edges_needed = skip + periods + 1
        for _ in range(RETRIES + 1):
            step, stop = (float(f"{value:.4g}") for value in
                          run_plan(f_low, f_high, edges_needed, steps))
            lines = [f"alter vb{k} = {self.vdd if band >> k & 1 else 0}" for k in range(6)]
            lines += [
                f"alter vctl = {vctrl:.4f}",
                f"tran {step:g} {stop:g} 0 {step:g}",
                f"wrdata {name} " + " ".join(saves),
                "destroy all",
            ]
            (self.folder / name).unlink(missing_ok=True)
            self.session.run(lines)
            self.transients += 1
            table = read_table(self.folder / name, list(saves), stop=stop)
            edges = rising_edges(table["time"], table["v(osc)"], self.vdd / 2)
            if len(edges) >= 3:
                found = (len(edges) - 1) / (edges[-1] - edges[0])
            else:
                found = f_low / 2
            if len(edges) >= edges_needed and found * step * steps <= 1.25:
                return table
            f_low, f_high = found / 1.2, max(found * 1.1, f_low)
        raise MeasureError(f"{name}: no settled run after {RETRIES} new plans")

    def measure(self, name, band, vctrl, window, skip=SWEEP_SKIP, periods=SWEEP_PERIODS,
                steps=SWEEP_STEPS, saves=("v(osc)",)):
        table = self.simulate(name, band, vctrl, *window, skip, periods, steps, saves)
        value = frequency(table["time"], table["v(osc)"], self.vdd / 2, skip=skip,
                          periods=periods, swing=SWING * self.vdd)
        return value, table


# -----------------------------------------------------------------------------
# Band drift over temperature and supply
# -----------------------------------------------------------------------------

def set_condition(ring, temp, vdd):
    ring.session.run([f"option temp={temp:g}"] + [f"alter {name} = {vdd:.4f}" for name in SUPPLY_SOURCES])
    ring.vdd = vdd


def search_band(ring, vctrl, label):
    """Binary search on the band code at vctrl, as the band search runs it,
    then the nearer of the code found and the next one."""
    code = 0
    found = {}
    window = (TARGET_MHZ * 0.4e6, TARGET_MHZ * 1.6e6)
    for bit in reversed(range(6)):
        trial = code | 1 << bit
        found[trial], _ = ring.measure(f"drift_{label}_search_{trial}.txt", trial, vctrl, window)
        window = (found[trial] / 1.8, found[trial] * 1.8)
        if found[trial] < TARGET_MHZ * 1e6:
            code = trial
    for band in (code, code + 1):
        if band not in found and band < BANDS:
            found[band], _ = ring.measure(f"drift_{label}_search_{band}.txt", band, vctrl, window)
    candidates = [band for band in (code, code + 1) if band in found]
    chosen = min(candidates, key=lambda band: abs(found[band] - TARGET_MHZ * 1e6))
    return chosen, found[chosen]


def drift(ring):
    set_condition(ring, *CHOICE)
    chosen, reference = search_band(ring, CHOICE[1] / 2, "choice")
    rows = []
    for temp in DRIFT_TEMPS:
        for vdd in DRIFT_SUPPLIES:
            set_condition(ring, temp, vdd)
            label = f"{temp:g}C_{vdd:.2f}V".replace("-", "n")
            window = (0.45 * reference, 1.3 * reference)
            ends = []
            for name, vctrl in (("low", MARGIN), ("mid", vdd / 2), ("high", vdd - MARGIN)):
                value, _ = ring.measure(f"drift_{label}_{name}.txt", chosen, vctrl, window)
                ends.append(value)
                window = (value / 1.05, value * 1.7)
            rows.append((temp, vdd, *ends))
    return chosen, rows


def drift_figures(chosen, rows):
    base = next(row for row in rows if (row[0], row[1]) == CHOICE)
    shifts = [100 * (row[3] / base[3] - 1) for row in rows]
    misses = sum(1 for row in rows if not row[2] <= TARGET_MHZ * 1e6 <= row[4])
    worst = rows[int(np.argmax(np.abs(shifts)))]
    return [
        ("drift_band", chosen),
        ("drift_mid_shift_min_pct", min(shifts)),
        ("drift_mid_shift_max_pct", max(shifts)),
        ("drift_worst_temp", worst[0]),
        ("drift_worst_vdd", worst[1]),
        ("drift_worst_low_mhz", worst[2] / 1e6),
        ("drift_worst_high_mhz", worst[4] / 1e6),
        ("drift_misses_1200", misses),
    ]


# -----------------------------------------------------------------------------
# Sweep and figures
# -----------------------------------------------------------------------------

def sweep(ring, low_v, high_v, middle_v):
    low = np.full(BANDS, np.nan)
    high = np.full(BANDS, np.nan)
    for band in range(BANDS):
        window = sweep_window(band, False, low, high)
        low[band], _ = ring.measure(f"sweep_{band}_low.txt", band, low_v, window)
        window = sweep_window(band, True, low, high)
        high[band], _ = ring.measure(f"sweep_{band}_high.txt", band, high_v, window)
    centre = 0.5 * (low + high)

    # Gain, duty cycle and power in the band nearest 1200 MHz
    chosen = nearest_band(centre, TARGET_MHZ * 1e6)
    slope = (high[chosen] - low[chosen]) / (high_v - low_v)
    found = {}
    for name, vctrl in (("minus", middle_v - KVCO_STEP), ("plus", middle_v + KVCO_STEP),
                        ("mid", middle_v)):
        guess = low[chosen] + slope * (vctrl - low_v)
        found[name] = ring.measure(f"detail_{name}.txt", chosen, vctrl,
                                   (guess / 1.1, guess * 1.1), DETAIL_SKIP, DETAIL_PERIODS,
                                   DETAIL_STEPS, SAVES)
    return low, high, centre, chosen, found


def main(arguments):
    if arguments not in ([], ["--drift"]):
        raise MeasureError("usage: tuning.py [--drift]")
    header, netlist, folder, vdd = environment()
    folder.mkdir(parents=True, exist_ok=True)
    low_v, high_v = MARGIN, vdd - MARGIN
    middle_v = 0.5 * (low_v + high_v)
    half = vdd / 2

    nodesets = operating_nodes(folder, deck(header, netlist, vdd), vdd, low_v, high_v)
    (folder / "tuning.spice").write_text(deck(header, netlist, vdd, nodesets))
    session = Session(folder, "tuning.spice")
    try:
        session.run(["set num_threads=1", "set noaskquit", "set nomoremode",
                     *WRDATA_SETTINGS, "save " + " ".join(SAVES)])
        ring = Ring(session, folder, vdd)
        if arguments == ["--drift"]:
            chosen, rows = drift(ring)
        else:
            low, high, centre, chosen, found = sweep(ring, low_v, high_v, middle_v)
        session.close()
    finally:
        session.kill()
    print(f"# {ring.transients} transients", file=sys.stderr)

    if arguments == ["--drift"]:
        with open(folder / "tuning_drift.csv", "w") as table:
            table.write("temp_c,vdd_v,low_mhz,mid_mhz,high_mhz\n")
            for temp, supply, low_f, mid_f, high_f in rows:
                table.write(f"{temp:g},{supply:.2f},{low_f / 1e6:.2f},{mid_f / 1e6:.2f},{high_f / 1e6:.2f}\n")
        for name, value in drift_figures(chosen, rows):
            print(f"{name} = {value:.6g}")
        return

    f_minus, _ = found["minus"]
    f_plus, _ = found["plus"]
    f_mid, mid = found["mid"]
    kvco = (f_plus - f_minus) / (2 * KVCO_STEP)
    time = mid["time"]
    ratio = kvco_over_f(low, high, centre, high_v - low_v)
    overlap, worst = least_overlap(low, high)
    figures = [
        ("fmin_mhz", low[0] / 1e6),
        ("fmax_mhz", high[-1] / 1e6),
        ("overlap_pct", overlap),
        ("overlap_worst_band", worst),
        ("monotonic_errors", monotonic_errors(centre)),
        ("kvco_over_f_min", ratio.min()),
        ("kvco_over_f_max", ratio.max()),
        ("band_1200", chosen),
        ("f_1200_mhz", f_mid / 1e6),
        ("kvco_mhz_per_v_1200", kvco / 1e6),
        ("duty_pct_1200", 100 * duty_cycle(time, mid["v(clk)"], half)),
        ("power_ring_mw_1200", 1e3 * supply_power(time, mid["v(osc)"], -mid["i(vring)"], vdd, half)),
        ("power_buffer_mw_1200", 1e3 * supply_power(time, mid["v(osc)"], -mid["i(vbuf)"], vdd, half)),
    ]
    with open(folder / "tuning_bands.csv", "w") as table:
        table.write("band,low_mhz,high_mhz,overlap_pct\n")
        overlaps = list(band_overlaps(low, high)) + [float("nan")]
        for band in range(BANDS):
            table.write(f"{band},{low[band] / 1e6:.2f},{high[band] / 1e6:.2f},{overlaps[band]:.2f}\n")
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (MeasureError, OSError) as failure:
        print(f"tuning: {failure}", file=sys.stderr)
        sys.exit(1)
