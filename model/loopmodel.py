# =============================================================================
# loopmodel.py      Fitted loop model, its loop gain and its runs
# =============================================================================
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402
import monitor  # noqa: E402
from measure import MeasureError, phase_errors, read_table  # noqa: E402

REFERENCE_HZ = fit.REFERENCE_HZ
LIBRARY      = ROOT / "model" / "loop.spice"
BUILD        = ROOT / "build" / "model"
OSDI         = ("ring.osdi", "feedback.osdi", "pump.osdi", "filter.osdi")
COSIM        = "olomark_cosim.so"

# -----------------------------------------------------------------------------
# Model run settings
# -----------------------------------------------------------------------------
LOGIC_EDGE   = 100e-12       # register outputs into the analog blocks
LOGIC_DELAY  = 200e-12       # clock to output of the logic
FB_EDGE      = 50e-12        # divider output into transistor blocks
PFD_EDGE     = 30e-12
MAX_STEP     = 2e-9

# An XSPICE bridge sees a crossing only at the next time point, so the
# reference and feedback edges inside the model are 2 ps long.
SOURCE_EDGE  = 2e-12
RESET_END    = 100e-9
SETTLE       = 1e-9          # least time from zero to the detector's enable
WRITE_AT     = 200e-9        # register write of N after the reset
LOCK_LIMIT   = 100e-12       # lock flag counts once the error stays under this
LOCK_STOP    = 30e-6
LOCK_CYCLES  = 20            # cycles after the lock flag in which the error is judged
TRIM_STOP    = 720e-6        # lock, then two monitor measurements and the settling between
TRIM_TAIL    = 20e-6         # end of the trim run over which the final error is averaged
MONITOR_READ = 4096 * 40e-9  # cycles of a reading proper, before its result is posted
BIAS_LOAD    = 60e3          # stands for the diode that a bias mirror feeds

FIGURE_BAND  = (1e3, 1e9)    # search range of the loop-gain readings


class ModelError(Exception):
    pass


# -----------------------------------------------------------------------------
# Parameters from the fit
# -----------------------------------------------------------------------------
def pump_parameters(measured):
    """Per-bit DC currents at the centre, the shape over vctrl and the charge share.

    The share of the current that reaches the free filter follows the
    pump's charge curve where the fit has measured it, and is 1 otherwise.
    """
    pump = measured["pump"]
    window = np.asarray(pump["window"], dtype=float)
    centre = pump["centre"]
    result = {"v_center": centre, "trim_unit": pump["trim_unit"]}
    for side in ("up", "dn"):
        for bit in range(4):
            current = np.asarray(pump["currents"][(side, 1 << bit)], dtype=float)
            result[f"{side}{bit}"] = float(np.interp(centre, window, current))
        nominal = np.asarray(pump["currents"][(side, fit.ICP_NOMINAL)], dtype=float)
        relative = nominal / float(np.interp(centre, window, nominal))
        curve, slope, _ = np.polyfit(window - centre, relative, 2)
        result[f"{side}_slope"] = float(slope)
        result[f"{side}_curve"] = float(curve)
    result["share_near"] = float(pump.get("share_near", 1.0))
    result["share_far"] = float(pump.get("share_far", 1.0))
    result["knee"] = float(pump.get("knee_s", 100e-12))
    return result


def pump_current(parameters, code, vctrl):
    """Mean DC current at a code times the near share, the small-signal charge a second of error."""
    dv = vctrl - parameters["v_center"]
    total = 0.0
    for side in ("up", "dn"):
        bits = sum(parameters[f"{side}{bit}"] for bit in range(4) if code >> bit & 1)
        total += bits * (1 + parameters[f"{side}_slope"] * dv + parameters[f"{side}_curve"] * dv * dv)
    return parameters.get("share_near", 1.0) * total / 2


def pfd_parameters(measured, edge=PFD_EDGE, bridged=True):
    """Reset and output delays that give the fitted switch timing.

    A flop, the reset gate and each bridge add 1 ps. bridged is false where
    the inputs arrive as digital events, without the input bridge.
    """
    pfd = measured["pfd"]
    reset = min(pfd["up_width"], pfd["dn_width"]) - 2e-12
    entry = 2e-12 if bridged else 1e-12
    result = {"reset": reset}
    for key in ("fine_late", "fine_early", "coarse_late", "coarse_early"):
        result[key] = pfd[key]
    for side, delay, width in (("up", pfd["ref_to_up"], pfd["up_width"]),
                               ("dn", pfd["fb_to_dn"], pfd["dn_width"])):
        rise = delay - edge / 2 - entry
        fall = delay + width - reset - edge / 2 - entry - 2e-12
        if rise < 1e-12 or fall < 1e-12:
            raise ModelError(f"detector {side} timing cannot be met: delay {delay:.3g} s, "
                             f"width {width:.3g} s")
        result[f"{side}_rise"] = rise
        result[f"{side}_fall"] = fall
    return result


tuning = fit.tuning
tuning_gain = fit.tuning_gain


def lock_voltage(knots, taps, target):
    try:
        return fit.lock_voltage(knots, taps, target)
    except fit.FitError as error:
        raise ModelError(str(error)) from error


# -----------------------------------------------------------------------------
# Loop gain
# -----------------------------------------------------------------------------
def filter_impedance(frequency, r, c1, c2):
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))


def open_loop_gain(frequency, loop, lag=False):
    """Icp Kvco Z(s) / (N s), with the reference-sampling lag of half a period if asked."""
    frequency = np.asarray(frequency, dtype=float)
    s = 2j * np.pi * frequency
    gain = loop["icp_a"] * loop["kvco_hz_per_v"] * filter_impedance(
        frequency, loop["r_ohm"], loop["c1_f"], loop["c2_f"]) / (loop["ratio"] * s)
    if lag:
        gain = gain * np.exp(-s / (2 * loop["fref_hz"]))
    return gain


def crossover(loop):
    """Frequency at which the open-loop gain falls through one."""
    low, high = FIGURE_BAND
    if not abs(open_loop_gain(low, loop)) > 1 > abs(open_loop_gain(high, loop)):
        raise ModelError("open-loop gain does not cross one inside the search range")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if abs(open_loop_gain(middle, loop)) > 1:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def phase_margin(loop, f_c=None):
    """180 deg plus the open-loop phase at crossover, less the sampling lag 360 f_c Tref / 2."""
    if f_c is None:
        f_c = crossover(loop)
    phase = math.degrees(float(np.angle(open_loop_gain(f_c, loop))))
    return 180.0 + phase - 360.0 * f_c / (2 * loop["fref_hz"])


def closed_loop_bandwidth(loop, lag=True, points=2000):
    """Highest frequency at which the closed loop is within 3 dB of its low-frequency gain."""
    grid = np.geomspace(*FIGURE_BAND, points)

    def magnitude(frequency):
        gain = open_loop_gain(frequency, loop, lag)
        return np.abs(gain / (1 + gain))

    level = magnitude(grid[0]) / math.sqrt(2)
    above = np.nonzero(magnitude(grid) >= level)[0]
    if len(above) == 0 or above[-1] == points - 1:
        raise ModelError("closed-loop gain does not fall 3 dB inside the search range")
    low, high = grid[above[-1]], grid[above[-1] + 1]
    for _ in range(60):
        middle = math.sqrt(low * high)
        if magnitude(middle) >= level:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def binding_rows(rows):
    """Rows with the least crossover, the widest closed loop and the least margin."""
    if not rows:
        raise ModelError("no loop to judge")
    return (min(rows, key=lambda row: row["crossover_hz"]),
            max(rows, key=lambda row: row["closed_loop_hz"]),
            min(rows, key=lambda row: row["phase_margin_deg"]))


def loop_table(measured):
    """Loop of every ratio at the band the search picks and the code the logic sets."""
    taps = measured["ring"]["taps"]
    knots = fit.knot_table(measured["ring"])
    pump = pump_parameters(measured)
    filt = measured["filter"]
    rows = []
    for ratio, search in sorted(measured["ring"]["searches"].items()):
        band = search["band"]
        count = fit.held_gain_count(lambda v, knots=knots[band]: tuning(knots, taps, v), taps, ratio,
                                    filt["r"], filt["c1"], filt["c2"], tap_resistance(measured))
        code = fit.icp_code(count)
        target = ratio * REFERENCE_HZ
        vctrl = lock_voltage(knots[band], taps, target)
        kvco = tuning_gain(knots[band], taps, vctrl)
        local = measured["ring"].get("lock_points", {}).get(ratio)
        if local is not None:
            (v_below, f_below), (v_above, f_above) = local
            kvco = (f_above - f_below) / (v_above - v_below)
            vctrl = v_below + (target - f_below) / kvco
        loop = {
            "ratio": ratio, "fref_hz": REFERENCE_HZ, "band": band, "icp_code": code,
            "gain_count": count, "vctrl_v": vctrl, "out_of_range": search["out_of_range"],
            "icp_a": pump_current(pump, code, vctrl),
            "kvco_hz_per_v": kvco,
            "r_ohm": filt["r"], "c1_f": filt["c1"], "c2_f": filt["c2"],
            "reset_s": measured["pfd"]["reset"],
        }
        loop["crossover_hz"] = crossover(loop)
        loop["phase_margin_deg"] = phase_margin(loop, loop["crossover_hz"])
        loop["closed_loop_hz"] = closed_loop_bandwidth(loop)
        rows.append(loop)
    return rows


# -----------------------------------------------------------------------------
# Fitted netlist
# -----------------------------------------------------------------------------
def table_text(values, scale):
    return " ".join(f"({code}, {value / scale:.9g})" for code, value in enumerate(values))


def band_knot_lines(knots, half):
    """The band code read from its six inputs, and the knot frequencies of that band."""
    code = " + ".join(f"{1 << k} * (v(band{k}, avss) > {half:.4g})" for k in range(6))
    lines = [f"bcode code avss v = {code}"]
    for index, name in enumerate(("knot_low", "knot_mid", "knot_high")):
        lines.append(f"e{name} {name} avss table {{v(code, avss)}} = "
                     + table_text([row[index] for row in knots], 1e9))
    return lines


def fitted_netlist(measured):
    """Subcircuits of the fitted blocks, each with the ports of the cell it stands for.

    vco_fitted and divider_fitted can replace vco and divider in the
    transistor top level.
    """
    vdd = measured["vdd"]
    taps = measured["ring"]["taps"]
    knots = fit.knot_table(measured["ring"])
    pump = pump_parameters(measured)
    pfd = pfd_parameters(measured)
    filt = measured["filter"]
    lines = [
        f"* fitted loop model, {measured['corner']} (written by model/loopmodel.py)",
        f".include {LIBRARY}",
        "",
        ".subckt vco_fitted vctrl band0 band1 band2 band3 band4 band5 en ibias out avdd avss",
        f"rbias ibias avss {BIAS_LOAD:g}",
        *band_knot_lines(knots, vdd / 2),
    ]
    lines += [
        "nring vctrl knot_low knot_mid knot_high en out avdd avss ring_fitted",
        f".model ring_fitted olomark_ring v_low={taps['low']:.6g} v_mid={taps['mid']:.6g} "
        f"v_high={taps['high']:.6g} f_unit=1e9",
        ".ends vco_fitted",
        "",
        f".subckt divider_fitted in n0 n1 n2 n3 n4 out dvdd dvss edge={FB_EDGE:.6g}",
        f"xcore in n0 n1 n2 n3 n4 out dvdd dvss olomark_divider vdd={vdd:.6g} "
        f"delay={measured['divider']['delay']:.6g} edge={{edge}}",
        ".ends divider_fitted",
        "",
        ".subckt pfd_fitted ref fb en up upb dn dnb fine_ok coarse_ok dvdd dvss",
        "xcore ref fb en up upb dn dnb fine_ok coarse_ok dvdd dvss olomark_pfd "
        f"vdd={vdd:.6g} edge={PFD_EDGE:.6g} "
        + " ".join(f"{key}={value:.6g}" for key, value in pfd.items()),
        ".ends pfd_fitted",
        "",
        ".subckt cp_fitted up upb dn dnb en icp0 icp1 icp2 icp3 trim0 trim1 trim2 trim3 trim4",
        "+ trim5 trim6 vctrl ibias avdd avss",
        f"rbias ibias avss {BIAS_LOAD:g}",
        "npump up dn en icp0 icp1 icp2 icp3 trim0 trim1 trim2 trim3 trim4 trim5 trim6 vctrl avdd avss"
        " pump_fitted",
        ".model pump_fitted olomark_pump " + " ".join(f"{key}={value:.6g}" for key, value in pump.items()),
        ".ends cp_fitted",
        "",
        ".subckt lpf_fitted vctrl vmid hold hold_up hold_down avdd avss",
        "nfilter vctrl zero vmid hold hold_up hold_down avdd avss filter_fitted",
        f".model filter_fitted olomark_filter r={filt['r']:.6g} c1={filt['c1']:.6g} c2={filt['c2']:.6g}"
        f" tap_up={taps['high'] - taps['mid']:.6g} tap_down={taps['mid'] - taps['low']:.6g}"
        f" r_hold={hold_resistance(measured['hold_ohm']['mid'], filt['r']):.6g}"
        f" r_tap={tap_resistance(measured):.6g}",
        ".ends lpf_fitted",
        "",
    ]
    return "\n".join(lines)


def feedback_netlist(measured):
    """feedback_fitted: the fitted ring and divider as one subcircuit that drives fb.

    Its ports are those of the ring followed by the divider's code inputs
    and output, so it replaces both cells at once. The output stays high for
    the ring periods counted in the divider fixture, which hold for every N
    with the fitted ratio's N mod 4.
    """
    vdd = measured["vdd"]
    taps = measured["ring"]["taps"]
    knots = fit.knot_table(measured["ring"])
    lines = [
        f"* fitted ring and divider, {measured['corner']} (written by model/loopmodel.py)",
        ".subckt feedback_fitted vctrl band0 band1 band2 band3 band4 band5 en ibias n0 n1 n2 n3 n4",
        "+ fb avdd avss",
        f"rbias ibias avss {BIAS_LOAD:g}",
        *band_knot_lines(knots, vdd / 2),
    ]
    lines += [
        "nfeedback vctrl knot_low knot_mid knot_high en n0 n1 n2 n3 n4 fb avdd avss feedback_fitted",
        f".model feedback_fitted olomark_feedback v_low={taps['low']:.6g} v_mid={taps['mid']:.6g} "
        f"v_high={taps['high']:.6g} f_unit=1e9 delay={measured['divider']['delay']:.6g} "
        f"edge_time={FB_EDGE:.6g} high={measured['divider']['high_cycles']:d}",
        ".ends feedback_fitted",
        "",
    ]
    return "\n".join(lines)


def tap_resistance(measured):
    """Hold resistance at the upper and lower taps, as the filter model takes it."""
    ohms = measured["hold_ohm"]
    return hold_resistance(0.5 * (ohms["high"] + ohms["low"]), measured["filter"]["r"])


def hold_resistance(thevenin, r):
    """Hold resistance on each filter node that gives the measured one at vctrl.

    The model holds vctrl and the C1 node each through r_hold, so vctrl sees
    r_hold in parallel with r + r_hold.
    """
    # r_h (r + r_h) / (r + 2 r_h) = R  ->  r_h^2 + (r - 2 R) r_h - R r = 0
    b = r - 2 * thevenin
    return 0.5 * (-b + math.sqrt(b * b + 4 * thevenin * r))


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------
def built(name):
    path = BUILD / name
    if not path.is_file():
        raise ModelError(f"{path} is missing: run make build")
    return path


def osdi_lines():
    """Loads the compiled models unless the start-up file already does."""
    init = ""
    if "SPICE_USERINIT_DIR" in os.environ:
        path = Path(os.environ["SPICE_USERINIT_DIR"]) / ".spiceinit"
        if path.is_file():
            init = path.read_text()
    missing = [built(name) for name in OSDI if name not in init]
    if not missing:
        return []
    return [".control"] + [f"pre_osdi {path}" for path in missing] + [".endc"]


def write_events(path, events):
    """A d_source file: one (time, level) a line, the level 0 or 1."""
    lines = [f"{when:.15e} {'1s' if level else '0s'}" for when, level in events]
    Path(path).write_text("\n".join(lines) + "\n")
    return path


def clock_events(rises, period):
    events = [(0.0, 0)]
    for rise in rises:
        if rise <= events[-1][0]:
            raise ModelError("reference edges out of order")
        events += [(rise, 1), (rise + period / 2, 0)]
    return events


def digital_level(name, level):
    return f"a{name} {name} {'model_high' if level else 'model_low'}"


def analog_level(name, level, vdd):
    return [f"v{name} {name}_src 0 {vdd * level:.6g}", f"r{name} {name}_src {name} 1k"]


def core_blocks(measured, fitted_path):
    """The model's analog blocks and digital cores, the timing paths digital."""
    vdd = measured["vdd"]
    pfd = pfd_parameters(measured, bridged=False)
    return [
        f".include {fitted_path}",
        f"vavdd avdd 0 {vdd}",
        f"vvmid vmid 0 {measured['ring']['taps']['mid']:.6g}",
        "xvco vctrl band0 band1 band2 band3 band4 band5 en ibias_vco ring avdd 0 vco_fitted",
        "aring [ring] [ring_d] model_ring_bridge",
        f"xdivider ring_d n0_d n1_d n2_d n3_d n4_d fb_d olomark_divider_core "
        f"delay={measured['divider']['delay'] - 1e-12:.6g}",
        "xpfd ref_d fb_d pfd_en_d up_d dn_d fine_d coarse_d olomark_pfd_core "
        + " ".join(f"{key}={value:.6g}" for key, value in pfd.items()),
        "adrive [up_d ~up_d dn_d ~dn_d] [up upb dn dnb] model_drive",
        "xcp up upb dn dnb en icp0 icp1 icp2 icp3 trim0 trim1 trim2 trim3 trim4 trim5 trim6 vctrl",
        "+ ibias_cp avdd 0 cp_fitted",
        "xlpf vctrl vmid hold hold_up hold_down avdd 0 lpf_fitted",
        "vibias ibias_src 0 0.6",
        "ribias_vco ibias_src ibias_vco 1k",
        "ribias_cp ibias_src ibias_cp 1k",
        f".model model_ring_bridge adc_bridge(in_low={vdd / 2:.6g} in_high={vdd / 2:.6g} "
        "rise_delay=1e-12 fall_delay=1e-12)",
        f".model model_drive dac_bridge(out_low=0 out_high={vdd:.6g} t_rise={PFD_EDGE:.3g} "
        f"t_fall={PFD_EDGE:.3g})",
        ".model model_high d_pullup",
        ".model model_low d_pulldown",
    ]


def control(vectors, events, stop, step, data):
    lines = [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "set numdgt=15",
             f"save {' '.join(vectors)}", f"tran {step:.4e} {stop:.6e} 0 {step:.4e}",
             f"wrdata {data} {' '.join(vectors)}"]
    lines += [f"eprint {node} > {node}.events" for node in events]
    return lines + [".endc", ".end", ""]


def simulate(folder, name, lines):
    path = Path(folder) / f"{name}.sp"
    path.write_text("\n".join(lines))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (Path(folder) / f"{name}.log").write_text(text)
    if result.returncode != 0:
        raise ModelError(f"{name}: ngspice exited {result.returncode}, see {name}.log")
    try:
        fit.check_log(text, name)
    except fit.FitError as error:
        raise ModelError(str(error)) from error
    return text


def read_events(path):
    """(time, level) of every change of a digital node, from an eprint listing.

    The listing holds a title block, one line a change (the time and the
    state with its strength: 0s, 1s, Uu and so on), then further blocks that
    start with ****.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"no event listing {path}: {error}") from error
    events, started = [], False
    for number, line in enumerate(lines, start=1):
        words = line.split()
        if started and line.startswith("****"):
            break
        if not words:
            continue
        try:
            when = float(words[0])
        except ValueError:
            if started:
                raise ModelError(f"{path} line {number} has no time") from None
            continue
        if len(words) != 2 or len(words[1]) != 2 or words[1][0] not in "01U" or words[1][1] not in "srzu":
            raise ModelError(f"{path} line {number} is not a time and a state")
        if events and when < events[-1][0]:
            raise ModelError(f"{path} line {number}: time goes back")
        started = True
        events.append((when, None if words[1][0] == "U" else int(words[1][0])))
    if not events:
        raise ModelError(f"{path} lists no event")
    return events


def rises(events):
    """Times at which a digital node goes from 0 to 1."""
    return np.array([when for (when, level), (_, before) in zip(events[1:], events[:-1])
                     if level == 1 and before == 0])


def write_fitted(measured, folder):
    path = Path(folder) / "fitted.spice"
    path.write_text(fitted_netlist(measured))
    return path


# -----------------------------------------------------------------------------
# Loop from a stated start, codes held
# -----------------------------------------------------------------------------
def start_deck(measured, fitted_path, start, stop, data):
    vdd = measured["vdd"]
    lines = ["* model loop from a stated start"] + osdi_lines()
    lines += core_blocks(measured, fitted_path)
    lines += ["aref [ref_d] model_ref", ".model model_ref d_source(input_file=\"ref.source\")",
              "apfd_en [pfd_en_d] model_pfd_en",
              ".model model_pfd_en d_source(input_file=\"pfd_en.source\")"]
    levels = {"en": 1, "hold": 0, "hold_up": 0, "hold_down": 0}
    levels.update({f"band{k}": start["band"] >> k & 1 for k in range(6)})
    levels.update({f"icp{k}": start["icp"] >> k & 1 for k in range(4)})
    levels.update({f"trim{k}": (start["trim"] & 127) >> k & 1 for k in range(7)})
    for name, level in levels.items():
        lines += analog_level(name, level, vdd)
    lines += [digital_level(f"n{k}_d", start["ratio"] >> k & 1) for k in range(5)]
    lines += [f".ic v(vctrl)={start['vctrl']:.6g} v(xlpf.zero)={start['zero']:.6g}"]
    lines += control(["v(vctrl)"], ("ref_d", "fb_d"), stop, MAX_STEP, data)
    return lines


def start_state(measured, ratio, late, cycles, drift=0.0, offset_v=0.0, trim=0, steps=()):
    """A start for run_loop at the fit's band and code of a ratio.

    drift is the feedback period less the reference period (s) with the
    detector held, or offset_v a control voltage away from lock. The C1 node
    starts at vctrl.
    """
    row = next((row for row in loop_table(measured) if row["ratio"] == ratio), None)
    if row is None:
        raise ModelError(f"the fit has no ratio {ratio}")
    knots = fit.knot_table(measured["ring"])[row["band"]]
    vctrl = row["vctrl_v"] + offset_v
    if drift:
        vctrl = lock_voltage(knots, measured["ring"]["taps"], ratio / (1 / REFERENCE_HZ + drift))
    return {"ratio": ratio, "band": row["band"], "icp": row["icp_code"], "trim": trim,
            "vctrl": vctrl, "zero": vctrl, "late": late, "cycles": cycles, "steps": list(steps)}


def run_loop(env, measured, start, folder=None, name="model_loop"):
    """Phase error of every reference cycle from a stated start.

    start holds ratio, band, icp (code), trim (signed code), vctrl and zero
    (the C1 node) in volts, late (feedback edge after the first reference
    edge, s), cycles, and optionally steps, a list of (cycle, seconds) by which
    the reference moves from that cycle on. The detector is held clear until
    the falling reference edge half a period before the first rising one.
    """
    folder = Path(folder or env["folder"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    fitted_path = write_fitted(measured, folder)
    period = 1.0 / REFERENCE_HZ

    # free-running feedback edge with the detector held
    write_events(folder / "ref.source", [(0.0, 0)])
    write_events(folder / "pfd_en.source", [(0.0, 0)])
    # The detector is enabled half a period before the first reference edge,
    # which must come after time zero.
    earliest = period / 2 + max(start["late"], 0.0) + SETTLE
    prelude_stop = earliest + 1.2 * period
    simulate(folder, "prelude", start_deck(measured, fitted_path, start, prelude_stop, "prelude.txt"))
    edges = rises(read_events(folder / "fb_d.events"))
    edges = edges[edges > earliest]
    if len(edges) == 0:
        raise ModelError("divider gives no feedback edge in the prelude")
    first = float(edges[0]) - start["late"]

    edges = [first - k * period for k in (2, 1) if first - k * period > 0]
    offset = 0.0
    steps = dict(start.get("steps", ()))
    for cycle in range(start["cycles"] + 1):
        offset += steps.get(cycle, 0.0)
        edges.append(first + cycle * period + offset)
    write_events(folder / "ref.source", clock_events(edges, period))
    write_events(folder / "pfd_en.source", [(0.0, 0), (first - period / 2, 1)])
    stop = edges[-1] + period / 2
    simulate(folder, "loop", start_deck(measured, fitted_path, start, stop, "loop.txt"))
    table = read_model_table(folder / "loop.txt", ["v(vctrl)"], stop)
    ref_edges = rises(read_events(folder / "ref_d.events"))
    ref_edges = ref_edges[ref_edges > first - period / 4]
    fb_edges = rises(read_events(folder / "fb_d.events"))
    return {"errors": phase_errors(ref_edges, fb_edges, period), "ref_edges": ref_edges,
            "fb_edges": fb_edges, "first_ref": first, "table": table}


def read_model_table(path, names, stop):
    try:
        return read_table(path, names, stop)
    except MeasureError as error:
        raise ModelError(str(error)) from error


# -----------------------------------------------------------------------------
# Lock from reset, through the logic
# -----------------------------------------------------------------------------
# Bit order of the logic wrapper's packed ports (olomark_cosim), top bit first
LOGIC_INPUTS = (["wdata15", "wdata14", "wdata13", "wdata12", "wdata11", "wdata10", "wdata9",
                 "wdata8", "wdata7", "wdata6", "wdata5", "wdata4", "wdata3", "wdata2", "wdata1",
                 "wdata0", "addr4", "addr3", "addr2", "addr1", "addr0", "we", "coarse_ok",
                 "fine_ok", "fb", "rst_n", "clk"])
LOGIC_OUTPUTS = (["lock", "preset", "swap", "zero", "hold_down", "hold_up", "hold", "pfd_en", "en",
                  "trim6", "trim5", "trim4", "trim3", "trim2", "trim1", "trim0",
                  "icp3", "icp2", "icp1", "icp0", "band5", "band4", "band3", "band2", "band1",
                  "band0", "n4", "n3", "n2", "n1", "n0"])


def lock_deck(measured, fitted_path, ratio, stop, data):
    vdd = measured["vdd"]
    lines = ["* model loop from reset, logic through d_cosim"] + osdi_lines()
    lines += core_blocks(measured, fitted_path)
    lines += [f".ic v(vctrl)={measured['ring']['taps']['mid']:.6g} "
              f"v(xlpf.zero)={measured['ring']['taps']['mid']:.6g}"]

    # reference, reset and the write of N
    lines += ["aref [ref_d] model_ref", ".model model_ref d_source(input_file=\"ref.source\")",
              "areset [rst_n_d] model_reset", ".model model_reset d_source(input_file=\"reset.source\")",
              "awrite [we_d] model_write", ".model model_write d_source(input_file=\"write.source\")"]
    tied = {f"wdata{k}_d": ratio >> k & 1 if k < 5 else 0 for k in range(16)}
    tied.update({f"addr{k}_d": 0 for k in range(5)})
    lines += [digital_level(name, level) for name, level in tied.items()]

    # logic
    nets = {"clk": "ref_d", "rst_n": "rst_n_d", "fb": "fb_d", "fine_ok": "fine_d",
            "coarse_ok": "coarse_d", "we": "we_d", "pfd_en": "pfd_en_d"}
    inputs = [nets.get(name, f"{name}_d") for name in LOGIC_INPUTS]
    outputs = [nets.get(name, f"{name}_d") for name in LOGIC_OUTPUTS]
    lines += [f"alogic [{' '.join(inputs)}] [{' '.join(outputs)}] model_logic",
              f".model model_logic d_cosim(simulation=\"{built(COSIM)}\" delay={LOGIC_DELAY:.3g})"]

    # register outputs into the analog blocks
    analog = [f"band{k}" for k in range(6)] + [f"icp{k}" for k in range(4)] \
        + [f"trim{k}" for k in range(7)] + ["en", "hold", "hold_up", "hold_down"]
    lines += [f"aregisters [{' '.join(name + '_d' for name in analog)}] [{' '.join(analog)}] model_registers",
              f".model model_registers dac_bridge(out_low=0 out_high={vdd:.6g} t_rise={LOGIC_EDGE:.3g} "
              f"t_fall={LOGIC_EDGE:.3g})"]
    for name in ("zero_d", "swap_d", "preset_d"):
        lines.append(f"a{name}_load [{name}] [{name}_a] model_registers")
        lines.append(f"r{name}_load {name}_a 0 1meg")
    codes = tuple(f"band{k}_d" for k in range(6)) + tuple(f"icp{k}_d" for k in range(4))
    lines += control(["v(vctrl)"], ("ref_d", "fb_d", "lock_d", "pfd_en_d") + codes, stop, MAX_STEP,
                     data)
    return lines


def final_code(folder, name, width):
    """Value of a digital bus at the end of a run, from its bits' listings."""
    value = 0
    for bit in range(width):
        level = read_events(Path(folder) / f"{name}{bit}_d.events")[-1][1]
        if level is None:
            raise ModelError(f"{name}{bit} ends unknown")
        value |= level << bit
    return value


def run_lock(env, measured, ratio, folder=None, name=None, stop=LOCK_STOP + 2e-6):
    """Lock time from reset, band search through the logic, to the lock flag.

    N is written once after the reset, which starts the sequence again, so
    that both ratios start alike. The time counts from the end of the reset,
    and it is taken at the later of the lock flag and the last reference
    cycle with an error of LOCK_LIMIT or more.
    """
    name = name or f"model_lock_{ratio}"
    folder = Path(folder or env["folder"]) / name
    folder.mkdir(parents=True, exist_ok=True)
    fitted_path = write_fitted(measured, folder)
    if "monitor" not in measured:
        raise ModelError("the fit has no monitor, which the logic reads")
    monitor.write_parameters(measured["monitor"], folder / monitor.FILE_NAME)
    period = 1.0 / REFERENCE_HZ
    count = int(stop / period) + 1
    write_events(folder / "ref.source", clock_events([5e-9 + k * period for k in range(count)], period))
    write_events(folder / "reset.source", [(0.0, 0), (RESET_END, 1)])
    write_events(folder / "write.source", [(0.0, 0), (WRITE_AT, 1), (WRITE_AT + period, 0)])
    text = simulate(folder, "lock", lock_deck(measured, fitted_path, ratio, stop, "lock.txt"))

    ref_edges = rises(read_events(folder / "ref_d.events"))
    fb_edges = rises(read_events(folder / "fb_d.events"))
    lock = read_events(folder / "lock_d.events")
    enable = rises(read_events(folder / "pfd_en_d.events"))
    result = {"ratio": ratio, "lock_us": None, "flag_us": None, "settle_us": None,
              "band": final_code(folder, "band", 6), "icp_code": final_code(folder, "icp", 4),
              "ref_edges": ref_edges, "fb_edges": fb_edges, "logic": logic_report(text)}
    if lock[-1][1] != 1:
        return result
    flag = rises(lock)
    result["flag_us"] = (flag[-1] - RESET_END) * 1e6
    if len(enable) == 0:
        return result
    closed = ref_edges[ref_edges > enable[-1]]
    errors = cycle_errors(closed, fb_edges, period)
    late = closed[np.abs(errors) >= LOCK_LIMIT]
    settled = late[-1] + period if len(late) else closed[0]
    if ref_edges[-1] - max(settled, flag[-1]) < LOCK_CYCLES * period:
        return result
    result["settle_us"] = (settled - RESET_END) * 1e6
    result["lock_us"] = (max(settled, flag[-1]) - RESET_END) * 1e6
    result["errors"] = errors
    result["closed_edges"] = closed
    return result


def cycle_errors(ref_edges, fb_edges, period, block=2048):
    """phase_errors taken in blocks of reference edges, for runs of many cycles."""
    ref_edges = np.asarray(ref_edges, dtype=float)
    fb_edges = np.asarray(fb_edges, dtype=float)
    if ref_edges.size <= block:
        return phase_errors(ref_edges, fb_edges, period)
    errors = []
    for first in range(0, ref_edges.size, block):
        chunk = ref_edges[first:first + block]
        near = fb_edges[(fb_edges > chunk[0] - period) & (fb_edges < chunk[-1] + period)]
        errors.append(phase_errors(chunk, near, period))
    return np.concatenate(errors)


# -----------------------------------------------------------------------------
# Trim from lock, through the logic and the behavioural monitor
# -----------------------------------------------------------------------------
def run_trim(env, measured, ratio, folder=None, stop=TRIM_STOP):
    """Lock from reset, then the logic's monitor measurements and trim moves.

    Each reading (ps) is paired with the mean phase error over the cycles of
    its reading proper, and the final error is the mean over the last
    TRIM_TAIL of the run.
    """
    result = run_lock(env, measured, ratio, folder, name=f"model_trim_{ratio}", stop=stop)
    if result["lock_us"] is None:
        raise ModelError(f"N = {ratio} has no settled lock in the trim run")
    edges, errors, logic = result["closed_edges"], result["errors"], result["logic"]

    def mean_error(start, end):
        inside = (edges > start) & (edges <= end)
        if not inside.any():
            raise ModelError(f"no reference cycle between {start:.6g} and {end:.6g} s")
        return float(np.mean(errors[inside]))

    readings = [{"time": when, "reading_ps": quarter / 4, "flags": flags,
                 "error_ps": 1e12 * mean_error(when - MONITOR_READ, when)}
                for when, (quarter, flags) in logic["reading"]]
    tail = edges[-1] - TRIM_TAIL
    moves = [when for when, _ in logic["trim"] if when > 0]
    if moves and moves[-1] > tail:
        raise ModelError("the trim moved within the averaged end of the run")
    calibration = logic["calibration"][-1][1] if logic["calibration"] else (0, 0)
    return {"ratio": ratio, "lock_us": result["lock_us"], "readings": readings,
            "trims": [code for _, (code,) in logic["trim"]],
            "final_error_ps": 1e12 * mean_error(tail, edges[-1]),
            "cal_done": calibration[0], "cal_fail": calibration[1]}


LOGIC_LINE = re.compile(r"^olomark_cosim: (\S+) ns (.*)$")
LOGIC_EVENTS = {"reading": re.compile(r"^reading (-?\d+) flags (\d+)$"),
                "trim": re.compile(r"^trim (-?\d+)$"),
                "calibration": re.compile(r"^cal_done ([01]) cal_fail ([01])$")}


def logic_report(text):
    """Monitor readings, trim codes and calibration flags that the logic wrapper prints.

    Each is a list of (seconds, values). A reading is in quarter ps.
    """
    report = {key: [] for key in LOGIC_EVENTS}
    for number, line in enumerate(text.splitlines(), start=1):
        match = LOGIC_LINE.match(line.strip())
        if not match:
            continue
        for key, pattern in LOGIC_EVENTS.items():
            found = pattern.match(match.group(2))
            if found:
                try:
                    when = float(match.group(1)) * 1e-9
                except ValueError:
                    raise ModelError(f"logic line {number} has no time: {line!r}") from None
                report[key].append((when, tuple(int(value) for value in found.groups())))
                break
        else:
            raise ModelError(f"logic line {number} is not understood: {line!r}")
    return report
