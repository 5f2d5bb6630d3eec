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
