# ------------------------------------------------------------------------------
# test_network.py: stamps of the small-signal network
# ------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from llascasizer import network
from llascasizer.network import NetworkError

VALUES = {"current": 40e-6, "vgs": 0.5, "vds": 0.4, "vsb": 0.2, "gm": 1.0e-3, "gds": 3e-5, "gmb": 2e-4,
          "cgg": 60e-15, "cgd": 4e-15, "cgb": 9e-15, "cdd": 15e-15, "cdg": 22e-15}


def one_device(**changes):
    """A device with its gate at G, drain at D, source at S and bulk on ground."""
    net = network.Network(["D", "G", "S"])
    net.mos(network.Mos("M1", "nmos", "D", "G", "S", dict(VALUES, **changes)))
    return net


def test_body_transconductance_loads_the_source():
    net = one_device()
    d, s = net.index["D"], net.index["S"]
    assert net.g[d, s] == pytest.approx(-(1.0e-3 + 3e-5 + 2e-4))
    assert net.g[s, s] == pytest.approx(1.0e-3 + 3e-5 + 2e-4)


def test_body_transconductance_is_inert_with_the_bulk_on_the_source():
    net = network.Network(["D", "G", "S"])
    net.mos(network.Mos("M1", "pmos", "D", "G", "S", dict(VALUES), bulk="S"))
    assert net.g[net.index["D"], net.index["S"]] == pytest.approx(-(1.0e-3 + 3e-5))


def test_drain_charge_follows_cdg_and_the_gate_sees_cgd():
    net = one_device()
    d, g, s = net.index["D"], net.index["G"], net.index["S"]
    assert net.c[d, g] == pytest.approx(-22e-15)
    assert net.c[g, d] == pytest.approx(-4e-15)
    assert net.c[d, s] == pytest.approx(22e-15 - 4e-15)


def test_charge_is_conserved_in_every_column():
    net = network.Network(["D", "G", "S", "B"])
    net.mos(network.Mos("M1", "nmos", "D", "G", "S", dict(VALUES), bulk="B"))
    net.capacitance("B", network.GROUND, 0.0)
    # the drain capacitance to ground leaves the network, so it is added back
    column_sums = net.c.sum(axis=0)
    column_sums[net.index["D"]] -= VALUES["cdd"] - VALUES["cgd"]
    assert np.allclose(column_sums, 0.0, atol=1e-30)


@pytest.mark.parametrize("field", ["gmb", "cdg"])
def test_missing_new_field_fails(field):
    values = dict(VALUES)
    del values[field]
    with pytest.raises(NetworkError, match=field):
        network.op_values("write_amp", "M1", {"devices": {"M1": values}})


@pytest.mark.parametrize("value", [-1e-6, math.inf, "0.1"])
def test_garbled_body_transconductance_fails(value):
    with pytest.raises(NetworkError, match="gmb"):
        network.op_values("write_amp", "M1", {"devices": {"M1": dict(VALUES, gmb=value)}})


def test_unknown_node_fails():
    net = network.Network(["D"])
    with pytest.raises(NetworkError, match="node X"):
        net.conductance("D", "X", 1e-3)


# ------------------------------------------------------------------------------
# many transistors at once
# ------------------------------------------------------------------------------
ROWS = [("M1", "nmos", "D", "U", "S", "GND"), ("M2", "pmos", "S", "D", "VDD", "VDD"),
        ("M3", "nmos", "G", "G", "GND", "GND"), ("M4", "pmos", "D", "S", "G", "B")]


def spread(position):
    """Operating-point values that differ between devices in every field."""
    return {key: value * (1 + 0.37 * position) + (3e-15 * position if key == "cdg" else 0.0)
            for key, value in VALUES.items()}


@pytest.mark.parametrize("order", [1, -1])
def test_transistors_stamp_as_one_device_after_another(order):
    rows = ROWS[::order]
    op = {"devices": {row[0]: spread(position) for position, row in enumerate(ROWS)}}
    single = network.Network(["D", "G", "S", "B"], {"INP": network.DRIVEN})
    for name, kind, drain, gate, source, bulk in rows:
        single.mos(network.Mos(name, kind, drain, gate, source, network.op_values("b", name, op), bulk))
    many = network.Network(["D", "G", "S", "B"], {"INP": network.DRIVEN})
    many.transistors(rows, network.op_table("b", [row[0] for row in rows], op))
    for name in ("g", "c", "b0", "b1"):
        assert np.array_equal(getattr(single, name), getattr(many, name)), name
    assert [(device.name, device.values) for device in single.devices] == \
        [(device.name, device.values) for device in many.devices]


def test_copy_takes_later_stamps_alone():
    net = network.Network(["D", "G", "S", "B"])
    net.transistors(ROWS[:2], network.op_table("b", ["M1", "M2"], {"devices": {"M1": VALUES, "M2": VALUES}}))
    twin = net.copy()
    twin.conductance("D", "S", 1e-3)
    assert twin.g[0, 0] == net.g[0, 0] + 1e-3
    assert len(twin.devices) == len(net.devices) == 2


@pytest.mark.parametrize("value, text", [(True, "gm"), ("0.1", "gm"), (math.nan, "gm"), (-1e-6, "gm"),
                                         (None, "gm")])
def test_garbled_field_in_a_table_fails_by_name(value, text):
    op = {"devices": {"M1": dict(VALUES), "M2": dict(VALUES, gm=value)}}
    with pytest.raises(NetworkError, match=f"M2: operating-point {text}"):
        network.op_table("write_amp", ["M1", "M2"], op)


def test_missing_device_in_a_table_fails_by_name():
    with pytest.raises(NetworkError, match="no device M2"):
        network.op_table("write_amp", ["M1", "M2"], {"devices": {"M1": dict(VALUES)}})


def test_whole_number_field_in_a_table_is_taken():
    table = network.op_table("write_amp", ["M1"], {"devices": {"M1": dict(VALUES, gm=1)}})
    assert table[0, network.OP_FIELDS.index("gm")] == 1.0
