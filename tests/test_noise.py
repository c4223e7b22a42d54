# =============================================================================
# test_noise.py      Tests of the jitter budget arithmetic
# =============================================================================
import math
import pathlib
import re
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
import model.noise as noise  # noqa: E402
from model.noise import (NoiseError, Session, budget, check_output, check_pause,  # noqa: E402
                         device_noise, divider_deck, edge_timing, high_pass, integrate,
                         isf_from_kicks, jitter_seconds, kick_shifts, low_pass, offset_grid,
                         open_loop_gain, power_law, pump_current, read_raw, read_table,
                         resistor_transfer, ring_deck, ring_phase, sampled_phase, stack_nets)
from model.noise import carried, pb_devices, split_chain, stack_members  # noqa: E402

CELLS = pathlib.Path(__file__).resolve().parents[1] / "cells"

LOOP = {"ratio": 24, "fref_hz": 50e6, "icp_a": 70e-6, "r_ohm": 14e3, "c1_f": 24e-12,
        "c2_f": 1e-12, "kvco_hz_per_v": 353e6, "reset_s": 250e-12}


# -----------------------------------------------------------------------------
# Integration
# -----------------------------------------------------------------------------
def test_flat_density_integrates_to_its_span():
    f = offset_grid()
    assert integrate(f, np.full(f.size, 3e-13)) == pytest.approx(3e-13 * (25e6 - 10e3), rel=1e-9)


def test_inverse_square_density_matches_closed_form():
    f = offset_grid()
    exact = 1e-3 * (1 / 10e3 - 1 / 25e6)
    assert integrate(f, 1e-3 / f ** 2) == pytest.approx(exact, rel=1e-9)


def test_inverse_first_power_uses_the_logarithm():
    f = offset_grid()
    assert integrate(f, 2.0 / f) == pytest.approx(2.0 * math.log(2500), rel=1e-9)


def test_jitter_of_flat_single_sideband():
    f = offset_grid()
    expected = math.sqrt(2 * 1e-12 * (25e6 - 10e3)) / (2 * math.pi * 1.2e9)
    assert jitter_seconds(f, np.full(f.size, 1e-12), 1.2e9) == pytest.approx(expected, rel=1e-9)


def test_jitter_of_inverse_square_single_sideband():
    f = offset_grid()
    level = 1e-10 * 1e12     # -100 dBc/Hz at 1 MHz, falling 20 dB a decade
    expected = math.sqrt(2 * level * (1 / 10e3 - 1 / 25e6)) / (2 * math.pi * 1.2e9)
    assert jitter_seconds(f, level / f ** 2, 1.2e9) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("frequency, density", [
    ([1e4, 1e5], [1.0, -1.0]),
    ([1e5, 1e4], [1.0, 1.0]),
    ([1e4, 1e5], [1.0, float("nan")]),
    ([1e4], [1.0]),
])
def test_integration_refuses_bad_input(frequency, density):
    with pytest.raises(NoiseError):
        integrate(frequency, density)


def test_power_law_between_noise_points():
    f = np.array([10e3, 100e3, 25e6])
    carried = power_law(1e-20, 1e-20 * 10e3 / 25e6, f)
    assert carried == pytest.approx(1e-20 * 10e3 / f, rel=1e-9)


# -----------------------------------------------------------------------------
# Impulse sensitivity
# -----------------------------------------------------------------------------
def gamma(place):
    return 0.3e12 + 2e12 * np.cos(2 * math.pi * place) - 0.7e12 * np.sin(4 * math.pi * place)


def synthetic_ring(period=833e-12, charge=2e-15, kicks=24):
    """Edges of a ring whose kicks follow gamma, with a slow drift of its period."""
    first = 8 * period
    spacing = (1 + 7 / 24) * period
    times = first + spacing * np.arange(kicks)
    origin = 0.1e-12 + period / 48
    drift = 1e-16

    # each kick's place in the cycle follows the delays and drift before it
    delays = np.zeros(kicks)
    for k, time in enumerate(times):
        cycles = (time - origin) / period
        shifted = time - delays[:k].sum() - drift * cycles ** 2
        place = ((shifted - origin) / period) % 1.0
        delays[k] = -gamma(place) * period * charge / (2 * math.pi)

    # edges sit half a kick step away from every kick, as real settled edges do
    kinds = []
    for offset in np.arange(6) / 6:
        cycles = np.arange(2, 8 + 2 * kicks)
        nominal = origin + (cycles + offset) * period + drift * cycles ** 2
        kinds.append(nominal + np.array([delays[times < edge].sum() for edge in nominal]))
    return kinds, times, delays, kinds[0]


def test_kick_fit_recovers_known_delays():
    kinds, times, delays, _ = synthetic_ring()
    found, residual = kick_shifts(kinds, times, 833e-12)
    assert found == pytest.approx(delays, abs=1e-15)
    assert residual < 1e-15


def test_isf_from_synthetic_kicks_has_known_gamma():
    kinds, times, _, reference = synthetic_ring()
    shifts, _ = kick_shifts(kinds, times, 833e-12)
    places, sensitivity = isf_from_kicks(times, shifts, 2e-15, 833e-12, reference)
    assert places == pytest.approx(np.sort(places))
    assert sensitivity == pytest.approx(gamma(places), rel=1e-3, abs=5e9)
    assert np.mean(sensitivity) == pytest.approx(0.3e12, rel=0.02)


def test_isf_sign_follows_delay():
    reference = np.arange(10) * 1e-9
    places, sensitivity = isf_from_kicks([2.25e-9, 3.5e-9], [1e-12, -1e-12], 1e-15, 1e-9, reference)
    assert list(places) == pytest.approx([0.25, 0.5])
    assert sensitivity[0] < 0 < sensitivity[1]


def test_kick_without_settled_edge_fails():
    kinds, times, _, _ = synthetic_ring()
    crowded = np.array(list(times) + [times[5] + 0.05e-12])
    with pytest.raises(NoiseError):
        kick_shifts(kinds, crowded, 833e-12)


def test_missing_edges_fail():
    kinds, times, _, _ = synthetic_ring()
    gapped = [np.delete(kinds[0], 10)] + kinds[1:]
    with pytest.raises(NoiseError):
        kick_shifts(gapped, times, 833e-12)


# -----------------------------------------------------------------------------
# Loop transfer
# -----------------------------------------------------------------------------
def test_crossover_matches_hand_figure():
    f = np.logspace(5, 8, 3001)
    magnitude = np.abs(open_loop_gain(f, LOOP))
    crossover = f[np.argmin(np.abs(magnitude - 1))]
    assert crossover == pytest.approx(2.21e6, rel=0.05)


def test_high_pass_rises_forty_db_a_decade_below_the_loop():
    f = np.array([1e3, 1e4, 1e9])
    hp = np.abs(high_pass(open_loop_gain(f, LOOP)))
    assert hp[1] / hp[0] == pytest.approx(100, rel=0.02)
    assert hp[0] < 1e-4
    assert hp[2] == pytest.approx(1, abs=1e-3)


def test_low_pass_passes_low_and_falls_high():
    f = np.array([1e3, 100e6, 1e9])
    lp = np.abs(low_pass(open_loop_gain(f, LOOP)))
    assert lp[0] == pytest.approx(1, abs=1e-4)
    assert lp[2] < lp[1] < 0.1


def test_open_loop_gain_sign_and_sum():
    f = np.array([1e3, 1e6, 1e7])
    gain = open_loop_gain(f, LOOP)
    assert gain[0].real < 0 and abs(gain[0].imag) < 0.1 * abs(gain[0].real)
    assert low_pass(gain) + high_pass(gain) == pytest.approx(np.ones(3))


def test_resistor_transfer_limits():
    low, high = resistor_transfer(np.array([1.0, 1e9]), 14e3, 24e-12, 1e-12)
    assert abs(low) == pytest.approx(24 / 25, rel=1e-6)
    assert abs(high) < 0.02


# -----------------------------------------------------------------------------
# Source arithmetic
# -----------------------------------------------------------------------------
def test_ring_phase_white_and_flicker_limits():
    f = np.array([1e4, 1e6])
    points = np.arange(24) / 24
    s = np.array([1e12 + 4e12 * np.cos(2 * math.pi * (points - k / 3)) for k in range(3)])
    thermal = np.full((3, 24, 2), 1e-24)
    flicker = np.full((3, 24, 2), 1e-22)
    white, slow = ring_phase(f, s, thermal, flicker, flicker)
    expected_white = 3 * np.mean(s[0] ** 2) * 2e-24 / (2 * math.pi * f) ** 2
    expected_flicker = 3 * 2 * (1e12 * 1e-11) ** 2 / (2 * math.pi * f) ** 2
    assert white == pytest.approx(expected_white, rel=1e-9)
    assert slow == pytest.approx(expected_flicker, rel=1e-6)


def test_chain_devices_carried_each_on_its_own_slope():
    f = np.array([1e4, 1e6, 25e6])
    devices = {
        "one_over_f": (0.0, np.array([1e-20, 1e-20 * 1e4 / 25e6])),
        "one_over_f3": (0.0, np.array([1e-20, 1e-20 * (1e4 / 25e6) ** 3])),
        "white": (2e-26, np.zeros(2)),
    }
    expected = 1e-20 * 1e4 / f + 1e-20 * (1e4 / f) ** 3 + 2e-26
    assert carried(devices, f) == pytest.approx(expected, rel=1e-9)

    # one line through the summed points lies a third above the devices at 1 MHz
    lumped = power_law(2e-20, 1e-20 * (4e-4 + 6.4e-11), f)
    assert lumped[1] > 1.3 * carried(devices, f)[1]


def bias_plots():
    """Noise at nd and at pb of a three-segment pb stack, a pb diode and an nd diode."""
    flicker = np.array([4e-12, 4e-16])
    thermal = np.array([1e-18, 1e-18])
    control = {"xvco.xmnd": (thermal, flicker), "xvco.xmnp": (thermal * 0, flicker * 1e-6),
               "xvco.xpi1": (thermal, flicker)}
    starve = {"xvco.xmnp": (thermal, flicker), "xvco.xmnp2": (thermal, 2 * flicker),
              "xvco.xmnp3": (thermal, 3 * flicker), "xvco.xmpb": (thermal, flicker),
              "xvco.xmnd": (thermal, flicker)}
    return control, starve


def test_every_segment_of_a_pb_stack_counts():
    control, starve = bias_plots()
    labels = ["xvco.xmnp", "xvco.xmnp2", "xvco.xmnp3", "xvco.xmpb"]
    chain, pb = split_chain(control, starve, np.array([4.0, 4.0]), labels)
    assert sorted(pb) == labels
    assert list(chain) == ["xvco.xmnd"]
    assert chain["xvco.xmnd"][1] == pytest.approx([1e-12, 1e-16])
    assert sum(value[1][0] for value in pb.values()) == pytest.approx(7 * 4e-12)


def test_pb_segment_missing_from_its_plot_fails():
    control, starve = bias_plots()
    del starve["xvco.xmnp3"]
    with pytest.raises(NoiseError):
        split_chain(control, starve, np.array([4.0, 4.0]),
                    ["xvco.xmnp", "xvco.xmnp2", "xvco.xmnp3", "xvco.xmpb"])


def test_edge_timing_of_known_node():
    variance, flicker = edge_timing(np.array([1e4]), 1e-4, 1e10, 1.8, np.array([1e-24]),
                                    np.array([1e-20]), np.array([1e-20]))
    window = 1.8 / 2e10
    assert variance == pytest.approx(0.5 * 1e-24 * window / 1e-8, rel=1e-9)
    assert flicker[0] == pytest.approx(1e-20 * (window / 1e-4) ** 2, rel=1e-9)


def test_edge_without_current_fails():
    with pytest.raises(NoiseError):
        edge_timing(np.array([1e4]), 0.0, 1e10, 1.8, np.zeros(1), np.zeros(1), np.zeros(1))


def test_sampled_phase_of_white_timing():
    density = sampled_phase(1e-24, np.zeros(1), 50e6)
    assert density[0] == pytest.approx((2 * math.pi * 50e6) ** 2 * 2e-24 / 50e6, rel=1e-12)


def test_pump_scales_white_by_duty_and_flicker_by_its_square():
    f = np.array([1e4])
    on = (np.array([4e-24]), np.array([1e-20]), np.array([1e-20]))
    off = (np.zeros(1), np.zeros(1), np.zeros(1))
    assert pump_current(f, 0.25, on, off)[0] == pytest.approx(1e-24 + 0.0625e-20, rel=1e-9)
    with pytest.raises(NoiseError):
        pump_current(f, 1.5, on, off)


# -----------------------------------------------------------------------------
# Simulator output
# -----------------------------------------------------------------------------
RAW = """Title: * noise
Date: today
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 2
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise.m.xvco.xpi1.msky130_fd_pr__pfet_01v8\tvoltage-density
\t2\tonoise.m.xvco.xpi1.msky130_fd_pr__pfet_01v8.1overf\tvoltage-density
\t3\tonoise.m.xvco.xpi1.msky130_fd_pr__pfet_01v8.id\tvoltage-density
\t4\tonoise_spectrum\tvoltage-density
Values:
 0\t1.000000e+04
\t5.000000e-12
\t4.000000e-12
\t3.000000e-12
\t5.000000e-12
 1\t2.500000e+07
\t3.000000e-12
\t0.000000e+00
\t3.000000e-12
\t3.000000e-12
"""


def test_raw_device_noise_splits_thermal_and_flicker(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW)
    devices = device_noise(read_raw(path))
    thermal, flicker = devices["xvco.xpi1"]
    assert thermal == pytest.approx([9e-24, 9e-24])
    assert flicker == pytest.approx([16e-24, 0.0])


RESISTOR_RAW = """Title: * noise
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 1
Variables:
\t0\tfrequency\tfrequency
\t1\tonoise_r.xvco.xrv.x0.rbody\tvoltage-density
\t2\tonoise_r.xvco.xrv.x0.rbody_1overf\tvoltage-density
\t3\tonoise_r.xvco.xrv.x0.rbody_thermal\tvoltage-density
\t4\tonoise_spectrum\tvoltage-density
Values:
 0\t1.000000e+04
\t5.000000e-12
\t3.000000e-12
\t4.000000e-12
\t5.000000e-12
"""


def test_kit_resistor_noise_is_read(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RESISTOR_RAW)
    thermal, flicker = device_noise(read_raw(path))["xvco.xrv.x0"]
    assert thermal == pytest.approx([16e-24])
    assert flicker == pytest.approx([9e-24])


def binary_raw(text):
    """The same plot as ngspice writes it with filetype=binary."""
    header, values = text.split("Values:\n")
    numbers = [float(token) for line in values.splitlines() for token in line.split()[-1:]]
    return header.encode() + b"Binary:\n" + np.array(numbers, dtype="<f8").tobytes()


def test_binary_raw_matches_ascii(tmp_path):
    ascii_path, binary_path = tmp_path / "ascii.raw", tmp_path / "binary.raw"
    ascii_path.write_text(RAW)
    binary_path.write_bytes(binary_raw(RAW))
    ascii, binary = read_raw(ascii_path), read_raw(binary_path)
    assert sorted(ascii) == sorted(binary)
    for name in ascii:
        assert binary[name] == pytest.approx(ascii[name], rel=1e-12)
    assert binary["frequency"] == pytest.approx([1e4, 2.5e7])


def test_truncated_binary_raw_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_bytes(binary_raw(RAW)[:-8])
    with pytest.raises(NoiseError):
        read_raw(path)


def test_missing_raw_fails(tmp_path):
    with pytest.raises(NoiseError):
        read_raw(tmp_path / "absent.raw")


def test_truncated_raw_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(NoiseError):
        read_raw(path)


def test_garbled_raw_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace("3.000000e-12\n\t3.000000e-12\n", "3.0e-12\n\tnan?\n"))
    with pytest.raises(NoiseError):
        read_raw(path)


def test_device_noise_must_add_up(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace("\t5.000000e-12\n 1", "\t7.000000e-12\n 1"))
    with pytest.raises(NoiseError):
        device_noise(read_raw(path))


def test_non_finite_device_total_fails(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace("\t3.000000e-12\n\t0.000000e+00", "\t-nan\n\t0.000000e+00"))
    with pytest.raises(NoiseError):
        device_noise(read_raw(path))


def test_non_finite_component_alone_passes(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_text(RAW.replace("\t0.000000e+00\n\t3.000000e-12\n", "\t0.000000e+00\n\t-nan\n"))
    thermal, _ = device_noise(read_raw(path))["xvco.xpi1"]
    assert thermal == pytest.approx([9e-24, 9e-24])


def test_plot_without_devices_fails():
    with pytest.raises(NoiseError):
        device_noise({"frequency": np.ones(2), "onoise_spectrum": np.ones(2)})


def test_garbled_waveform_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(osc)\n0 0\n1e-12 0.5\n2e-12 oops\n")
    with pytest.raises(NoiseError):
        read_table(path, ["v(osc)"])
    path.write_text("time v(osc)\n0 0\n1e-12 0.5\n2e-12 0.9\n")
    with pytest.raises(NoiseError):
        read_table(path, ["v(osc)"], stop=1e-9)


@pytest.mark.parametrize("line", [
    "Error: no such vector v(x)",
    "ngspice 12 -> Warning: Noise input source vctl has no AC value",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9",
    " meas tran t1 when v(osc)=0.9 rise=3 failed!",
])
def test_simulator_complaints_fail(line):
    with pytest.raises(NoiseError):
        check_output("No. of Data Rows : 1\n" + line + "\n", "test")


def test_operating_point_aids_pass_until_an_error():
    check_output("Warning: Dynamic gmin stepping failed\nNote: True gmin stepping completed\n", "test")
    with pytest.raises(NoiseError):
        check_output("Warning: source stepping failed\nError: Transient op failed, "
                     "timestep too small\n", "test")


def test_session_on_a_broken_deck_fails(tmp_path):
    with pytest.raises(NoiseError):
        Session(tmp_path, "broken", "* broken\n.include /nonexistent/models.spice\nr1 a 0 1k\n.end\n")


HELD_DECK = """* held node
v1      a       0  dc 1
r1      a       b  1k
vforce0 force0  0  dc 0.25
rforce0 b  force0  1 noisy=0
hsense0 sense0  0  vforce0 1
vn      n       0  dc 0 ac 1
rn      n       0  1k
{option}
.end
"""


def test_noise_returns_the_holding_current(tmp_path):
    session = Session(tmp_path, "held", HELD_DECK.format(option=".option keepopinfo"))
    try:
        vectors, current = session.noise("sense0", "vn", "held", sensed="vforce0")
    finally:
        session.close()
    assert current == pytest.approx(0.75 / 1001, rel=1e-6)
    assert "onoise_spectrum" in vectors


def test_noise_without_its_operating_point_fails(tmp_path):
    session = Session(tmp_path, "held", HELD_DECK.format(option=""))
    try:
        with pytest.raises(NoiseError):
            session.noise("sense0", "vn", "held", sensed="vforce0")
    finally:
        session.process.kill()
        session.process.wait()
        session.log.close()


def test_budget_without_loop_values_fails(tmp_path):
    env = {"header": "h", "netlist": "n", "folder": str(tmp_path), "vdd": 1.8, "temp": 27}
    with pytest.raises(NoiseError):
        budget(env, {key: value for key, value in LOOP.items() if key != "kvco_hz_per_v"})
    with pytest.raises(NoiseError):
        budget({key: value for key, value in env.items() if key != "header"}, LOOP)


# -----------------------------------------------------------------------------
# Stop conditions
# -----------------------------------------------------------------------------
def test_pause_counts_only_with_its_condition():
    met = "370: condition met: stop  when v(fb) > 1.539\ndoAnalyses: pause requested\n"
    assert check_pause(met + "simulation interrupted\n", "resume") is True
    assert check_pause("No. of Data Rows : 240\n", "tran") is False
    with pytest.raises(NoiseError):
        check_pause("doAnalyses: pause requested\nsimulation interrupted\n", "resume")
    with pytest.raises(NoiseError):
        check_pause(met, "resume")


# -----------------------------------------------------------------------------
# Nets named by the budget
# -----------------------------------------------------------------------------
def test_stack_nets_of_known_gates():
    devices = [
        ("xna", "sky130_fd_pr__nfet_01v8", ["y", "a", "m1", "0"]),
        ("xnb", "sky130_fd_pr__nfet_01v8", ["m1", "b", "m2", "0"]),
        ("xnc", "sky130_fd_pr__nfet_01v8", ["m2", "c", "0", "0"]),
        ("xp", "sky130_fd_pr__pfet_01v8", ["y", "a", "vdd", "vdd"]),
        ("xi", "sky130_fd_pr__nfet_01v8", ["z", "y", "0", "0"]),
        ("xt", "sky130_fd_pr__nfet_01v8", ["z", "k", "t", "0"]),
        ("xu", "sky130_fd_pr__nfet_01v8", ["t", "k", "0", "0"]),
        ("xg", "sky130_fd_pr__nfet_01v8", ["q", "t", "0", "0"]),
        ("cw_m1", "c", ["m1", "0"]),
    ]
    rails = {"0", "vdd"}
    assert stack_nets(devices, "y", rails) == {"m1", "m2"}
    assert stack_nets(devices, "z", rails) == set()


def test_stack_members_follow_the_shared_gate():
    devices = [
        ("xa", "sky130_fd_pr__nfet_01v8", ["out", "g", "s1", "0"]),
        ("xa2", "sky130_fd_pr__nfet_01v8", ["s1", "g", "s2", "0"]),
        ("xa3", "sky130_fd_pr__nfet_01v8", ["s2", "g", "0", "0"]),
        ("xb", "sky130_fd_pr__nfet_01v8", ["s3", "g", "0", "0"]),
        ("xc", "sky130_fd_pr__nfet_01v8", ["out2", "g", "s3", "0"]),
        ("xd", "sky130_fd_pr__nfet_01v8", ["s3", "h", "0", "0"]),
        ("xe", "sky130_fd_pr__nfet_01v8", ["k", "out", "0", "0"]),
        ("cw_s1", "c", ["s1", "0"]),
    ]
    assert stack_members(devices, "xa", {"0"}) == ["xa", "xa2", "xa3"]
    assert stack_members(devices, "xa3", {"0"}) == ["xa", "xa2", "xa3"]
    assert stack_members(devices, "xc", {"0"}) == ["xc"]
    with pytest.raises(NoiseError):
        stack_members(devices, "xz", {"0"})


def cell_netlist(folder, changes=()):
    """The cells as one netlist, as the sign-off writes it, with (cell, old, new) renames."""
    text = []
    for cell in ("bias", "pfd", "cp", "vco", "div23_tspc", "div23", "buffer"):
        body = (CELLS / f"{cell}.spice").read_text()
        for name, old, new in changes:
            if name == cell:
                body = re.sub(rf"\b{old}\b", new, body)
        text.append(body)
    path = folder / "cells.spice"
    path.write_text("\n".join(text))
    return {"header": "h", "netlist": str(path), "folder": str(folder), "vdd": 1.8, "temp": 27}


def test_decks_build_on_the_cells(tmp_path):
    env = cell_netlist(tmp_path)
    assert "xvco" in ring_deck(env, 42, 0.9)
    deck, nodes = divider_deck(env, dict(noise.DESIGN_LOOP), 0.9, 1.2e9)
    assert "xdivider.xcell2.ka3" in nodes and "xpfd.xdn.x2.m1" in nodes
    assert ".ic v(xpfd.upq)=0 v(xpfd.dnq)=0 v(xpfd.upqb)=1.8 v(xpfd.dnqb)=1.8" in deck


def test_divider_deck_is_clocked_and_loaded_as_in_the_loop(tmp_path):
    env = cell_netlist(tmp_path)
    deck, nodes = divider_deck(env, dict(noise.DESIGN_LOOP), 0.9, 1.2e9)
    lines = deck.splitlines()
    # the ring's output inverter on the tap, with the buffer and the tap wire
    assert any(line.startswith("xvco_t3p clkin tap ") for line in lines)
    assert "cclock clk_out 0 250f" in lines and "colomark_w_ring clkin 0 8f" in lines
    assert "xdivider clkin " in deck
    # the monitor's legs and the top-level wires on both inputs
    assert any(line.startswith("xmonitor_tref_n monitor_fsel 0 ref ") for line in lines)
    assert any(line.startswith("xmonitor_fbdum_n monitor_fbdum fb ") for line in lines)
    assert "cw_ref ref 0 5f" in lines and "cw_fb fb 0 5f" in lines
    assert {"tap", "clkin", "buffer_b1", "buffer_b2", "clk_out"} <= set(nodes)


def test_divider_deck_without_a_monitor_device_fails(tmp_path, monkeypatch):
    env = cell_netlist(tmp_path)
    monkeypatch.setattr(noise.fit, "MONITOR_INPUTS", noise.fit.MONITOR_INPUTS + ("xtfb_q",))
    with pytest.raises(NoiseError, match="xtfb_q"):
        divider_deck(env, dict(noise.DESIGN_LOOP), 0.9, 1.2e9)


def test_pb_stacks_of_the_cell_are_read_whole(tmp_path):
    labels = pb_devices(cell_netlist(tmp_path))
    assert labels == sorted(["xvco.xmpb", "xvco.xmnp"] + [f"xvco.xmnp{k}" for k in range(2, 9)])


# Each rename is a deliberate change to a copy of a cell, made to show that
# the budget stops on it.
@pytest.mark.parametrize("cell, old, new", [
    ("div23", "ka3", "ka7"),
    ("div23_tspc", "sa4", "sa6"),
    ("pfd", "n2", "n5"),
    ("pfd", "dnqi", "dnq2"),
])
def test_renamed_divider_or_detector_net_fails(tmp_path, cell, old, new):
    env = cell_netlist(tmp_path, [(cell, old, new)])
    with pytest.raises(NoiseError):
        divider_deck(env, dict(noise.DESIGN_LOOP), 0.9, 1.2e9)


@pytest.mark.parametrize("old, new", [
    ("n2", "n4"), ("nd", "ndx"), ("pb", "pbias"), ("pd", "pdx"), ("sum", "total"),
    ("xmnp", "xmnq"), ("xmpb", "xmpc"),
])
def test_renamed_ring_net_or_device_fails(tmp_path, old, new):
    env = cell_netlist(tmp_path, [("vco", old, new)])
    with pytest.raises(NoiseError):
        ring_deck(env, 42, 0.9)


def test_stack_listed_short_of_the_netlist_fails(tmp_path, monkeypatch):
    env = cell_netlist(tmp_path)
    monkeypatch.setitem(noise.STACKS, "cell2_sa", ["xdivider.xcell2.ka3"])
    with pytest.raises(NoiseError):
        divider_deck(env, dict(noise.DESIGN_LOOP), 0.9, 1.2e9)
