# ------------------------------------------------------------------------------
# test_settling.py: settling model of the write path
# ------------------------------------------------------------------------------
import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from llascasizer import amplifier as amp
from llascasizer import network, settling
from llascasizer import spec as specmod
from llascasizer import topology as topologies
from llascasizer.network import NetworkError
from llascasizer.settling import SettlingError

ROOT = Path(__file__).resolve().parent.parent

# single-pole follower of the hand check in doc/write_path.rst section 8
GM_S = 1e-3
CURRENT_A = 100e-6
LOAD_F = 2e-12
STEP_V = 0.5
REST_V = 0.6


def follower():
    """One transconductor into a capacitor, fed back from its own output."""
    net = network.Network(["OUT"])
    values = {"current": CURRENT_A, "vgs": REST_V, "vds": 0.6, "vsb": 0.0, "gm": GM_S, "gds": 0.0, "gmb": 0.0,
              "cgg": 0.0, "cgd": 0.0, "cgb": 0.0, "cdd": 0.0, "cdg": 0.0}
    net.mos(network.Mos("M1", "nmos", "VDD", network.DRIVEN, "OUT", values))
    net.capacitance("OUT", network.GROUND, LOAD_F)
    currents = np.clip(CURRENT_A + GM_S * (settling.GRID - REST_V), 0.0, 2 * CURRENT_A)
    curves = {"M1": (currents, np.gradient(currents, settling.GRID), REST_V)}
    return net, settling.Devices(net, curves)


# ------------------------------------------------------------------------------
# hand check: a slew segment, then one pole
# ------------------------------------------------------------------------------
def hand_error(time):
    """Slew at I/C until the error is I/gm, then decay with C/gm."""
    rate = CURRENT_A / LOAD_F
    linear = CURRENT_A / GM_S
    end = (STEP_V - linear) / rate
    if time < end:
        return -(STEP_V - rate * time)
    return -linear * math.exp(-(time - end) / (LOAD_F / GM_S))


@pytest.fixture(scope="module")
def follower_run():
    net, devices = follower()
    start = settling.steady(net, devices, -STEP_V)
    run = settling.transient(net, devices, start, settling.ramp(0.0, STEP_V, 1e-15), 0.0, 30e-9)
    return run.t, run.y[0]


@pytest.mark.parametrize("moment_ns", settling.TIMES_NS)
def test_hand_check_error_within_five_percent(follower_run, moment_ns):
    times, error = follower_run
    found = settling.errors_at(times, error, [moment_ns * 1e-9])[moment_ns * 1e-9]
    assert found == pytest.approx(hand_error(moment_ns * 1e-9), rel=0.05)


def test_hand_check_slew_time_within_five_percent(follower_run):
    times, error = follower_run
    assert settling.slew_time(times, error) == pytest.approx(STEP_V * LOAD_F / CURRENT_A, rel=0.05)


def test_hand_check_steady_start_is_the_old_level():
    net, devices = follower()
    assert settling.steady(net, devices, -STEP_V)[0] == pytest.approx(-STEP_V, abs=1e-6)


# ------------------------------------------------------------------------------
# readings of a response
# ------------------------------------------------------------------------------
def test_response_ending_before_the_last_time_fails():
    times = np.linspace(0, 22e-9, 100)
    with pytest.raises(SettlingError, match="before 23 ns"):
        settling.errors_at(times, np.zeros(100), [15e-9, 19e-9, 23e-9])


def test_error_keeps_its_sign():
    times = np.linspace(0, 30e-9, 301)
    error = -1e-3 * np.cos(2 * math.pi * times / 8e-9)
    found = settling.errors_at(times, error, [16e-9, 20e-9])
    assert found[16e-9] == pytest.approx(-1e-3, rel=1e-3)
    assert found[20e-9] == pytest.approx(1e-3, rel=1e-3)


def test_slew_reads_the_first_crossing_of_a_ringing_edge():
    times = np.linspace(0, 40e-9, 4001)
    covered = np.minimum(times / 10e-9, 1.0) + 0.4 * np.sin(2 * math.pi * times / 10e-9) * (times > 10e-9)
    error = -STEP_V * (1 - covered)
    assert settling.slew_time(times, error) == pytest.approx(10e-9, rel=1e-3)


def test_step_never_covered_fails():
    times = np.linspace(0, 30e-9, 31)
    with pytest.raises(SettlingError, match="70%"):
        settling.slew_time(times, -STEP_V * (1 - 0.5 * times / times[-1]))


def test_settle_time_is_the_last_exit_from_the_limit():
    times = np.linspace(0, 40e-9, 401)
    error = 5e-3 * np.exp(-times / 4e-9)
    assert settling.settle_time(times, error, 0.5e-3) == pytest.approx(4e-9 * math.log(10), rel=1e-3)


def test_response_that_never_settles_has_no_settle_time():
    times = np.linspace(0, 40e-9, 401)
    assert settling.settle_time(times, np.full(401, 1e-3), 0.5e-3) is None


# ------------------------------------------------------------------------------
# the slower stage
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("limits, name", [({"first stage": 2.8e-9, "output stage": 3.1e-9}, "output stage"),
                                          ({"first stage": 3.1e-9, "output stage": 2.8e-9}, "first stage")])
def test_slew_limit_is_the_slower_stage_in_either_order(limits, name):
    assert settling.slower(limits) == (name, max(limits.values()))


@pytest.mark.parametrize("value", [0.0, -1e-9, math.nan, None])
def test_garbled_slew_limit_fails(value):
    with pytest.raises(SettlingError, match="output stage"):
        settling.slower({"first stage": 2e-9, "output stage": value})


def test_no_slew_limit_fails():
    with pytest.raises(SettlingError):
        settling.slower({})


# ------------------------------------------------------------------------------
# operating points
# ------------------------------------------------------------------------------
LOADS = {"write_bus_f": 0.4e-12, "return_bus_f": 0.2e-12, "s1_ohm": 500.0, "s2_ohm": 220.0,
         "cs_f": 1.1e-12, "plate_sig_f": 8e-15, "plate_ref_f": 3e-15, "mim_scale": 1.1}


def uniform(name, topology, caps=None):
    """A block of one topology, every device 10/0.5 um, with one operating point for all."""
    design = amp.Design(name, {}, 0.8e-12, topology=topology, caps=caps or {})
    for row in topology.devices:
        design.devices[row[0]] = amp.Device(*row, 10.0, 0.5, 1)
    values = {"current": 50e-6, "vgs": 0.5, "vds": 0.3, "vsb": 0.0, "gm": 1e-3, "gds": 2e-5, "gmb": 1e-4,
              "cgg": 20e-15, "cgd": 5e-15, "cgb": 3e-15, "cdd": 10e-15, "cdg": 8e-15}
    return design, {"devices": {device: dict(values) for device in design.devices}}


@pytest.fixture(scope="module")
def blocks():
    write, write_op = uniform("write_amp", topologies.CANDIDATE_A)
    ret, ret_op = uniform("ret_buf", topologies.FOLLOWER, {"cg": 0.5e-12, "cd": 1e-12})
    return write, write_op, ret, ret_op


def test_whole_operating_points_build_the_path(blocks):
    net = settling.path_network(*blocks, LOADS, cell=True)
    assert len(net.nodes) == len(topologies.CANDIDATE_A.nodes) + len(topologies.FOLLOWER.nodes) + 2
    assert net.state_space({"SIG": 1.0, "REF": -1.0}).A.shape == (len(net.nodes), len(net.nodes))


def test_missing_operating_point_fails(blocks):
    write, write_op, ret, ret_op = blocks
    short = {"devices": {name: values for name, values in write_op["devices"].items() if name != "M5A"}}
    with pytest.raises(NetworkError, match="M5A"):
        settling.path_network(write, short, ret, ret_op, LOADS, cell=True)


@pytest.mark.parametrize("field, value", [("gm", "fast"), ("cgg", math.nan), ("current", -1e-6), ("gds", None)])
def test_garbled_operating_point_fails(blocks, field, value):
    write, write_op, ret, ret_op = blocks
    garbled = {"devices": {name: dict(values) for name, values in ret_op["devices"].items()}}
    garbled["devices"]["MF"][field] = value
    with pytest.raises(NetworkError, match=f"MF.*{field}"):
        settling.path_network(write, write_op, ret, garbled, LOADS, cell=False)


def test_missing_curve_fails(blocks):
    net = settling.path_network(*blocks, LOADS, cell=False)
    with pytest.raises(SettlingError, match="no current curve of W.MB1"):
        settling.Devices(net, {})


def test_node_without_capacitance_has_no_state_form():
    net = network.Network(["A", "B"])
    net.conductance("A", "B", 1e-3)
    net.capacitance("A", network.GROUND, 1e-12)
    with pytest.raises(NetworkError, match="node B"):
        net.state_space({"A": 1.0})


# Both plates have 1 pF and 5 mS to ground and are joined by 1 mS, so their
# difference decays on its own with a time constant of C / (5 mS + 2 x 1 mS).
def test_linear_errors_against_hand_calculation():
    net = network.Network(["SIG", "REF"])
    for plate in ("SIG", "REF"):
        net.capacitance(plate, network.GROUND, 1e-12)
        net.conductance(plate, network.GROUND, 5e-3)
    net.conductance("SIG", "REF", 1e-3)
    times = np.linspace(0.0, 1e-9, 201)
    found = settling.linear_errors(net, np.array([1e-3, -0.5e-3]), times)
    assert found == pytest.approx(1.5e-3 * np.exp(-times / (1e-12 / 7e-3)), rel=1e-4, abs=1e-12)


# ------------------------------------------------------------------------------
# Ron(S1) over the range
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("curve", [None, [[0.1, 300.0]], [[0.1, 300.0], [0.6, -5.0]],
                                   [[0.6, 300.0], [0.1, 500.0]], [[0.1, math.nan], [0.6, 500.0]]])
def test_missing_or_garbled_ron_curve_fails(curve):
    figures = {} if curve is None else {"ron_curve": curve}
    with pytest.raises(SettlingError, match="Ron"):
        settling._ron_curve(figures, "ss")


def test_switch_adds_the_conductance_beyond_the_linear_stamp():
    net = network.Network(["A", "B"])
    curve = (np.array([0.0, 1.0]), np.array([1000.0, 500.0]))
    switch = settling.Switch(net, "A", "B", curve, 0.5, 1 / 1000.0)
    voltages = np.array([0.1, -0.1, 0.0, 0.0])
    out, jacobian = np.zeros(4), np.zeros((4, 4))
    switch.add(voltages, out, jacobian)

    # at the mean level 0.5 V the switch conducts 1/667 S, 1/2000 S beyond the stamp
    conductance = 1 / 1000.0 + 0.5 * (1 / 500.0 - 1 / 1000.0)
    assert out[0] == pytest.approx(0.2 * (conductance - 1e-3))
    assert out[1] == pytest.approx(-out[0])
    step = 1e-6
    shifted = voltages + np.array([step, 0.0, 0.0, 0.0])
    moved = np.zeros(4)
    switch.add(shifted, moved, np.zeros((4, 4)))
    assert (moved[0] - out[0]) / step == pytest.approx(jacobian[0, 0], rel=1e-4)


# ------------------------------------------------------------------------------
# current over VGS and VDS
# ------------------------------------------------------------------------------
class SquareLaw:
    """Table stand-in: a square-law device with a triode region, 1 mA/V^2."""

    def lookup(self, kind, w_um, l_um, vgs, vds, vsb, fingers, quantities):
        overdrive = max(vgs - 0.4, 0.0)
        if vds < overdrive:
            return {"id": 1e-3 * (overdrive - vds / 2) * vds}
        return {"id": 0.5e-3 * overdrive ** 2}


@pytest.fixture(scope="module")
def surface():
    device = amp.Device("MON", "nmos", "out_n", "OUT", "GN", "VSS", "VSS", "quiescent", 10.0, 0.18, 1)
    return settling.Surface(SquareLaw(), device, 0.0, (0.6, 0.5, 40e-6))


def test_surface_is_scaled_to_the_operating_current(surface):
    assert surface.at(0.6, 0.5)[0] == pytest.approx(40e-6, rel=1e-9)


def test_surface_leaves_saturation_in_triode(surface):
    # at VGS 0.8 V the square law gives 80 uA in saturation and 35 uA at VDS 0.1 V
    saturated, triode = surface.at(0.8, 0.5)[0], surface.at(0.8, 0.1)[0]
    assert triode / saturated == pytest.approx(35 / 80, rel=1e-6)


def test_surface_derivatives_match_its_slopes(surface):
    current, by_vgs, by_vds = surface.at(0.71, 0.12)
    step = 1e-4
    assert (surface.at(0.71 + step, 0.12)[0] - current) / step == pytest.approx(by_vgs, rel=1e-6)
    assert (surface.at(0.71, 0.12 + step)[0] - current) / step == pytest.approx(by_vds, rel=1e-6)


def test_surface_without_current_at_rest_fails():
    device = amp.Device("MON", "nmos", "out_n", "OUT", "GN", "VSS", "VSS", "quiescent", 10.0, 0.18, 1)
    with pytest.raises(SettlingError, match="MON"):
        settling.Surface(SquareLaw(), device, 0.0, (0.3, 0.5, 40e-6))


def square_law_block(vgs, branch):
    """A write amplifier whose devices rest at one VGS, each with a current of 40 uA."""
    design, op = uniform("write_amp", topologies.CANDIDATE_A)
    for name, device in design.devices.items():
        design.devices[name] = dataclasses.replace(device, branch=branch)
        op["devices"][name].update(vgs=vgs, vds=0.5, current=40e-6)
    return design, op


@pytest.mark.parametrize("branch", ["tail", "quiescent"])
def test_curves_are_scaled_to_the_operating_current(branch):
    design, op = square_law_block(0.6, branch)
    curves = settling.curves_of(design, op, SquareLaw())
    for name, curve in curves.items():
        assert np.interp(0.6, settling.GRID, curve[0]) == pytest.approx(40e-6, rel=1e-9), name
        assert len(curve) == (5 if branch == "quiescent" else 3), name


# at VGS 0.4 V and below the square law carries no current
@pytest.mark.parametrize("vgs", [0.4, 0.3, 0.0])
@pytest.mark.parametrize("branch", ["tail", "quiescent"])
def test_device_without_current_at_rest_fails(vgs, branch):
    design, op = square_law_block(vgs, branch)
    with pytest.raises(SettlingError, match="write_amp M.*no current at its operating point"):
        settling.curves_of(design, op, SquareLaw())


def test_envelope_is_the_next_peak_of_a_ringing_error():
    times = np.linspace(0, 60e-9, 6001)
    error = 2e-3 * np.exp(-times / 10e-9) * np.cos(2 * math.pi * times / 8e-9)
    assert settling.envelope(times, error, 19e-9) == pytest.approx(2e-3 * math.exp(-2.0), rel=0.01)


def test_envelope_past_the_response_fails():
    times = np.linspace(0, 20e-9, 201)
    with pytest.raises(SettlingError, match="before 23 ns"):
        settling.envelope(times, np.zeros(201), 23e-9)


# ------------------------------------------------------------------------------
# sizes.json of every variant
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("variant", specmod.variants(ROOT / "specs"))
def test_sizes_hold_the_settling_figures(variant):
    data = json.loads((ROOT / "build" / variant / "sizes.json").read_text())
    for corner in ("tt", "ss", "ff"):
        for direction in settling.DIRECTIONS:
            entry = data["settling"][corner][direction]
            assert entry["slew_ns"] > 0 and entry["tau_ns"] > 0
            for moment in settling.TIMES_NS:
                error, envelope = entry["error_mv"][f"{moment}"], entry["envelope_mv"][f"{moment}"]
                assert math.isfinite(error) and envelope >= abs(error)
            assert entry["slew_limited_by"] in entry["slew_limit_ns"]
            assert len(entry["return_zout_ohm"]) == len(settling.ZOUT_HZ)
