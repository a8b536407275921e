import math

import pytest

from lodestep.checks import CheckError, forward_bias, rail_allowance, well_voltages

VDD = 1.2
NODES = ["xm1.well", "xm1.nring"]
LOW, HIGH = rail_allowance(0.0), rail_allowance(VDD)


# WELL VOLTAGES

# -8.4 V and -1.124 V are the isolbox's false points of design review rows 5 and 23
@pytest.mark.parametrize("well", [-0.001, VDD + 0.002, -8.4, -1.124, VDD + 0.3])
def test_well_outside_the_rails_fails(well):
    with pytest.raises(CheckError):
        well_voltages({"xm1.well": well, "xm1.nring": 1.0}, NODES, VDD)


def test_allowance_is_the_solvers_tolerance_at_each_rail():
    assert LOW == pytest.approx(1e-6)
    assert HIGH == pytest.approx(1.2e-3 + 1e-6)
    assert rail_allowance(1.32) < 0.3 / 100


@pytest.mark.parametrize("node, volts", [
    ("xm1.well", -0.99 * LOW), ("xm1.nring", VDD + 0.99 * HIGH),
    ("xm1.nring", 1.32002 - 1.32 + VDD),  # the n-ring of xtrim0 at ss, 1.32 V and -40 C, 20 uV past the rail
])
def test_node_just_inside_the_allowance_passes(node, volts):
    values = {"xm1.well": 0.3, "xm1.nring": 1.0, node: volts}
    assert well_voltages(values, NODES, VDD) == pytest.approx(min(volts, VDD - volts))


@pytest.mark.parametrize("node, volts", [("xm1.well", -1.01 * LOW), ("xm1.nring", VDD + 1.01 * HIGH),
                                         ("xm1.nring", -1.01 * LOW), ("xm1.well", VDD + 1.01 * HIGH)])
def test_node_just_past_the_allowance_fails(node, volts):
    values = {"xm1.well": 0.3, "xm1.nring": 1.0, node: volts}
    with pytest.raises(CheckError, match=node):
        well_voltages(values, NODES, VDD)


@pytest.mark.parametrize("well, margin", [(0.001, 0.001), (VDD - 0.001, 0.001), (0.0, 0.0), (VDD, 0.0)])
def test_well_inside_the_rails_passes(well, margin):
    assert well_voltages({"xm1.well": well, "xm1.nring": 0.6}, NODES, VDD) == pytest.approx(margin)


@pytest.mark.parametrize("well, nring, margin", [(0.1, 0.9, 0.1), (0.3, 1.15, 0.05), (1.15, 0.3, 0.05)])
def test_well_margin_is_the_least(well, nring, margin):
    assert well_voltages({"xm1.well": well, "xm1.nring": nring}, NODES, VDD) == pytest.approx(margin)


def test_nring_outside_the_rails_fails():
    with pytest.raises(CheckError):
        well_voltages({"xm1.well": 0.0, "xm1.nring": 7.61}, NODES, VDD)


@pytest.mark.parametrize("values", [
    {"xm1.well": 0.2},
    {"xm1.well": 0.2, "xm1.nring": math.nan},
    {"xm1.well": 0.2, "xm1.nring": math.inf},
    {"xm1.well": "0.2", "xm1.nring": 1.2},
    {"xm1.well": None, "xm1.nring": 1.2},
    {"xm1.well": True, "xm1.nring": 1.2},
])
def test_missing_or_garbled_node_fails(values):
    with pytest.raises(CheckError):
        well_voltages(values, NODES, VDD)


def test_no_node_fails():
    with pytest.raises(CheckError):
        well_voltages({"xm1.well": 0.2}, [], VDD)


def test_garbled_supply_fails():
    with pytest.raises(CheckError):
        well_voltages({"xm1.well": 0.2, "xm1.nring": 1.2}, NODES, math.nan)


# FORWARD BIAS

def test_just_past_the_limit_fails():
    with pytest.raises(CheckError):
        forward_bias([("body-source", 0.301, 0.0)])


def test_just_inside_the_limit_passes():
    assert forward_bias([("body-source", 0.299, 0.0)]) == ("body-source", pytest.approx(0.299))


def test_forward_bias_is_anode_minus_cathode():
    assert forward_bias([("nbl-substrate", 0.0, 1.2)]) == ("nbl-substrate", pytest.approx(-1.2))
    with pytest.raises(CheckError):
        forward_bias([("well-nbl", 1.2, 0.8)])


def test_limit_is_a_parameter():
    assert forward_bias([("body-drain", 0.4, 0.0)], limit=0.5)[0] == "body-drain"
    with pytest.raises(CheckError):
        forward_bias([("body-drain", 0.4, 0.0)], limit=0.35)


@pytest.mark.parametrize("junctions", [
    [("body-source", 0.6, 0.6), ("body-drain", 0.8, 0.6)],
    [("body-drain", 0.8, 0.6), ("body-source", 0.6, 0.6)],
])
def test_worst_junction_either_order(junctions):
    name, volts = forward_bias(junctions)
    assert name == "body-drain" and volts == pytest.approx(0.2)


@pytest.mark.parametrize("junctions", [
    [("body-source", 0.0, 0.6), ("body-drain", 0.35, 0.0)],
    [("body-drain", 0.35, 0.0), ("body-source", 0.0, 0.6)],
])
def test_one_bad_junction_fails_in_either_order(junctions):
    with pytest.raises(CheckError, match="body-drain"):
        forward_bias(junctions)


@pytest.mark.parametrize("junctions", [
    [],
    [("body-source", math.nan, 0.0)],
    [("body-source", 0.0, "0.6")],
    [("body-source", None, 0.0)],
    [("body-source", 0.0)],
    ["body-source"],
])
def test_missing_or_garbled_junction_fails(junctions):
    with pytest.raises(CheckError):
        forward_bias(junctions)
