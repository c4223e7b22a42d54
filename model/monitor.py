# =============================================================================
# monitor.py      Behavioural time monitor fitted to its packets
# =============================================================================
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import timemon  # noqa: E402
import timemon_measure as packets  # noqa: E402
from measure import MeasureError  # noqa: E402

# -----------------------------------------------------------------------------
# Packet run
# -----------------------------------------------------------------------------
# (swap, zero, interval_ps, offset_mv) a cycle. In each swap state a cycle
# that fires is followed by one at 0 ps that holds, both set by the offset on
# the comparator's reference, so that the cycles at -400 and +400 ps start
# from nearly the same state. The first cycle has no offset, because preset
# holds the integrator at that reference. The first swapped cycle carries the
# swap kick and is kept out of the charge fit.
PLAN = ((0, 0, -400, 0), (0, 0, 0, 40), (0, 0, 400, 0),
        (1, 0, 0, -40),
        (1, 0, -400, 60), (1, 0, 0, -60), (1, 0, 400, 0))

DISCHARGE_PS = 10000.0       # discharge pulse, the reference's high time

# Order of the parameter file that model/tmon_model.sv reads
PARAMETERS = ("center", "preset", "kick",
              "charge_offset_0", "charge_gain_0", "charge_state_0", "discharge_0", "threshold_0",
              "charge_offset_1", "charge_gain_1", "charge_state_1", "discharge_1", "threshold_1")
FILE_NAME = "monitor.txt"


class MonitorError(Exception):
    pass


def environment(env):
    """Packet-run environment from a model fit's environment."""
    if not timemon.STDCELLS.is_file():
        raise MonitorError(f"missing file {timemon.STDCELLS}")
    return timemon.Environment(env["header"], env["netlist"], Path(env["folder"]), env["vdd"])


def fit_monitor(env):
    """Behavioural monitor from one short packet run at the corner.

    env is a model fit's environment, whose netlist must hold tmon_edge,
    tmon_pump, tmon_comp and bias.
    """
    run = environment(env)
    stop = timemon.opening(len(PLAN))
    try:
        table = timemon.simulate(run.folder, "monitor_packets",
                                 timemon.packet_deck(run, PLAN, "@DATA@"), timemon.PACKET_VECTORS, stop)
    except (timemon.BenchError, MeasureError) as error:
        raise MonitorError(f"monitor packet run: {error}") from error
    return fit_cycles(table, PLAN, run.vdd)


# -----------------------------------------------------------------------------
# Fit
# -----------------------------------------------------------------------------
def fit_cycles(table, plan, vdd):
    """Charge, discharge, decision and swap kick from the cycles of a packet run.

    The charge of swap state s is q = a + b t + c (v - center), t the
    interval in ps at the pins and v the state before the cycle. The
    discharge is one step D of the state. The decision of each state is the
    point nearest the center of the range that every cycle's bit allows.
    """
    opens = [timemon.opening(cycle) for cycle in range(len(plan))]
    try:
        start, strobe, end, bits = packets.cycle_samples(table["time"], table["v(vint)"],
                                                         table["v(bit)"], opens, vdd)
        pins = 1e12 * packets.pin_intervals(table["time"], table["v(ref)"], table["v(fb)"], opens,
                                            vdd / 2)
    except MeasureError as error:
        raise MonitorError(str(error)) from error
    center = float(np.mean(table["v(vmid)"]))
    swaps = [cycle[0] for cycle in plan]
    if any(cycle[1] for cycle in plan) or 1 not in swaps or swaps != sorted(swaps):
        raise MonitorError("the plan must run normal cycles, unswapped before swapped")
    first_swapped = swaps.index(1)
    last_unswapped = first_swapped - 1

    result = {"center": center, "preset": float(start[0]), "charge": {}, "discharge": {},
              "threshold": {}, "bracket": {}}
    for swap in (0, 1):
        rows = [k for k in range(len(plan)) if swaps[k] == swap and k != first_swapped]
        matrix = np.column_stack([np.ones(len(rows)), pins[rows], start[rows] - center])
        if len(rows) < 3 or np.linalg.matrix_rank(matrix) < 3:
            raise MonitorError(f"swap {swap}: the charge cycles don't span interval and state")
        charge = np.linalg.lstsq(matrix, strobe[rows] - start[rows], rcond=None)[0]
        result["charge"][swap] = tuple(float(value) for value in charge)

        fired = [k for k in rows if bits[k] and k != last_unswapped]
        if not fired:
            raise MonitorError(f"swap {swap}: no cycle discharged")
        result["discharge"][swap] = float(np.mean(end[fired] - strobe[fired]))

        low, high = decision_range([strobe[k] - center - 1e-3 * plan[k][3] for k in range(len(plan))
                                    if swaps[k] == swap],
                                   [bits[k] for k in range(len(plan)) if swaps[k] == swap], swap)
        result["bracket"][swap] = (low, high)
        result["threshold"][swap] = center + min(max(0.0, low), high)

        offset, gain, _ = charge
        step = result["discharge"][swap]
        if gain * (1 - 2 * swap) <= 0 or step * gain >= 0 or not 0 < offset / -step < 1:
            raise MonitorError(f"swap {swap}: charge {offset:.4g} V + {gain:.4g} V/ps and "
                               f"discharge {step:.4g} V do not make a modulator")

    # the kick moves the state between the last unswapped and first swapped cycles
    after = strobe[last_unswapped]
    if bits[last_unswapped]:
        after += result["discharge"][0]
    offset, gain, state = result["charge"][1]
    result["kick"] = float((strobe[first_swapped] - after - offset - gain * pins[first_swapped]
                            - state * (after - center)) / (1 + state))
    return result


def decision_range(levels, bits, swap):
    """Range of decision levels (relative) that agrees with every (level, bit).

    The bit is 1 above the level in swap 0 and below it in swap 1.
    """
    levels = np.asarray(levels, dtype=float)
    bits = np.asarray(bits, dtype=int)
    if levels.size == 0 or levels.size != bits.size or not set(bits.tolist()) <= {0, 1}:
        raise MonitorError("decisions need one level and one bit 0 or 1 a cycle")
    above = bits if swap == 0 else 1 - bits
    low = float(np.max(levels[above == 0], initial=-np.inf))
    high = float(np.min(levels[above == 1], initial=np.inf))
    if not low < high:
        raise MonitorError(f"swap {swap}: the bits allow no single decision level")
    return low, high


# -----------------------------------------------------------------------------
# Modulator
# -----------------------------------------------------------------------------
def charge(monitor, interval_ps, v, swap):
    offset, gain, state = monitor["charge"][swap]
    return v + offset + gain * interval_ps + state * (v - monitor["center"])


def discharge(monitor, v, swap):
    return v + monitor["discharge"][swap]


def decide(monitor, v, swap):
    if swap:
        return 1 if v < monitor["threshold"][1] else 0
    return 1 if v > monitor["threshold"][0] else 0


def figures(monitor):
    """Reading gain (1 for a perfect monitor) and charge delay in ps, both swap states averaged."""
    gains, delays = [], []
    for swap in (0, 1):
        offset, gain, _ = monitor["charge"][swap]
        gains.append(gain * DISCHARGE_PS / -monitor["discharge"][swap])
        delays.append(offset / gain)
    return {"gain": float(np.mean(gains)), "delay_ps": float(np.mean(delays))}


def stream(monitor, interval_ps, cycles, swap_cycle=None, zero=False):
    """Bits of the behavioural monitor from its preset state, as tmon_model.sv gives them."""
    interval = 0.0 if zero else interval_ps
    return timemon.tmon.iterate(lambda t, v, s: charge(monitor, t, v, s),
                                lambda v, s: discharge(monitor, v, s),
                                lambda v, s: decide(monitor, v, s),
                                interval, cycles, monitor["preset"], swap_cycle=swap_cycle,
                                swap_map=lambda v: v + monitor["kick"])


def ideal(vdd, gain_v_per_ps=5e-6):
    """Monitor with unit reading gain, the nominal charge delay and no swap kick.

    The lock runs take it in place of a fit, because the trim starts at the
    lock flag and its first reading ends long after those runs stop.
    """
    if not vdd > 0 or not gain_v_per_ps > 0:
        raise MonitorError(f"ideal monitor needs a positive supply and gain, "
                           f"not {vdd} V and {gain_v_per_ps} V/ps")
    offset = gain_v_per_ps * timemon.tmon.DELAY_PS
    step = gain_v_per_ps * DISCHARGE_PS
    level = vdd / 2
    return {"center": level, "preset": level, "kick": 0.0, "threshold": (level, level),
            "charge": ((offset, gain_v_per_ps, 0.0), (-offset, -gain_v_per_ps, 0.0)),
            "discharge": (-step, step)}


def write_parameters(monitor, path):
    """The parameter file of tmon_model.sv, one name and value a line."""
    values = {"center": monitor["center"], "preset": monitor["preset"], "kick": monitor["kick"]}
    for swap in (0, 1):
        offset, gain, state = monitor["charge"][swap]
        values.update({f"charge_offset_{swap}": offset, f"charge_gain_{swap}": gain,
                       f"charge_state_{swap}": state, f"discharge_{swap}": monitor["discharge"][swap],
                       f"threshold_{swap}": monitor["threshold"][swap]})
    Path(path).write_text("".join(f"{name} {values[name]:.12e}\n" for name in PARAMETERS))
    return path
