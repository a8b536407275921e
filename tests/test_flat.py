import collections

import pytest

from lodestep import bit, flat, netlist, p1db
from lodestep.flat import NetlistError
from lodestep.primitives import att4db_loop

CASE = """* two levels
.subckt inner A B VSS
XM1 A gate B well sg13_lv_nmos w=2.0u l=0.13u ng=1
XR1 A gate VSS rhigh w=0.5u l=6.1u
.ends inner
.subckt outer IN OUT VSS
X1 IN mid VSS inner
X2 mid OUT VSS inner
XC1 mid VSS cap_cmim w=5u l=5u
.ends outer
"""


def test_nodes_take_the_benches_names():
    found = flat.devices(CASE, "outer", "xdut", ["p1", "p2", "0"])
    assert [device.path for device in found] == ["xdut.x1.xm1", "xdut.x1.xr1", "xdut.x2.xm1", "xdut.x2.xr1",
                                                 "xdut.xc1"]
    first = found[0]
    assert first.nodes == {"drain": "p1", "gate": "xdut.x1.gate", "source": "xdut.mid", "body": "xdut.x1.well"}
    assert found[3].nodes == {"plus": "xdut.mid", "minus": "xdut.x2.gate", "substrate": "0"}
    assert first.params == {"w": pytest.approx(2e-6), "l": pytest.approx(0.13e-6), "ng": 1.0}


@pytest.mark.parametrize("text, value", [("5.0u", 5e-6), ("20k", 2e4), ("1meg", 1e6), ("3", 3.0), ("2.5f", 2.5e-15)])
def test_scaled_numbers(text, value):
    assert flat.scaled(text) == pytest.approx(value)


def test_the_bits_schematic_holds_every_device():
    found = flat.of_file(netlist.CELLS / "att4db_bit.spice", "att4db_bit", "xbit", p1db.PORTS)
    kinds = collections.Counter(device.model for device in found)
    # M1, M2, two trim switches, the body switch, each replica finger and the loop's fingers as drawn
    loop = bit.load()["loop"]
    replicas = loop["replicas"]
    assert len(att4db_loop.devices(loop)) == 14
    assert kinds["sg13_lv_nmos"] + kinds["sg13_lv_pmos"] == 5 + replicas + 14
    assert kinds["isolbox"] == 4 + replicas
    assert kinds["inductor"] == 2
    assert kinds["cap_cmim"] == 3
    series = next(device for device in found if device.path == "xbit.xseries.xm1")
    assert series.nodes == {"drain": "rfin", "gate": "xbit.xseries.gate", "source": "rfout",
                            "body": "xbit.xseries.well"}


@pytest.mark.parametrize("text", [
    CASE.replace(".ends inner\n", ""),                          # no .ends
    CASE.replace("X1 IN mid VSS inner", "X1 IN mid inner"),     # too few ports
    CASE.replace("inner\nXC1", "nothing\nXC1"),                 # no such subckt
    CASE.replace("XC1 mid VSS", "XC1 mid VSS VSS"),             # a kit device with a node too many
    CASE.replace("w=5u l=5u", "w=5x l=5u"),                     # garbled size
    CASE.replace("XC1", "C1"),                                  # a wiring capacitor with a model for its value
    CASE.replace("XC1 mid VSS cap_cmim", "V1 mid VSS dc 0"),    # a source inside the bit
    CASE.replace("XC1 mid VSS cap_cmim w=5u l=5u", "R1 mid 10"),  # a wire with one node
])
def test_garbled_netlist_fails(text):
    with pytest.raises(NetlistError):
        flat.devices(text, "outer", "xdut", ["p1", "p2", "0"])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError):
        flat.of_file(tmp_path / "none.spice", "outer", "xdut", ["p1", "p2", "0"])


def test_flattened_names_nets_as_an_extraction():
    text = flat.flattened(CASE, "outer", leave_out=("cap_cmim",))
    assert text.splitlines() == [
        ".subckt outer in out vss",
        "x1_XM1 in x1_gate mid x1_well sg13_lv_nmos w=2.0u l=0.13u ng=1",
        "x1_XR1 in x1_gate vss rhigh w=0.5u l=6.1u",
        "x2_XM1 mid x2_gate out x2_well sg13_lv_nmos w=2.0u l=0.13u ng=1",
        "x2_XR1 mid x2_gate vss rhigh w=0.5u l=6.1u",
        ".ends outer",
    ]
    with pytest.raises(NetlistError):
        flat.flattened(CASE.replace("X1 IN mid VSS inner", "X1 IN mid inner"), "outer")


WIRED = CASE.replace("XR1 A gate VSS rhigh w=0.5u l=6.1u", "XR1 A gate VSS rhigh w=0.5u l=6.1u\nR1 A A_1 2.5") \
    .replace("XC1 mid VSS cap_cmim w=5u l=5u", "XC1 mid_1 VSS cap_cmim w=5u l=5u\nL1 mid mid_1 12p\nC1 mid_1 VSS 3.5f")


def test_wiring_is_kept_and_holds_no_rating():
    found = flat.devices(WIRED, "outer", "xdut", ["p1", "p2", "0"])
    assert [device.path for device in found] == ["xdut.x1.xm1", "xdut.x1.xr1", "xdut.x2.xm1", "xdut.x2.xr1",
                                                 "xdut.xc1"]
    assert found[-1].nodes == {"plus": "xdut.mid_1", "minus": "0"}
    text = flat.flattened(WIRED, "outer")
    assert "Rx1_1 in x1_a_1 2.5" in text.splitlines()
    assert "Rx2_1 mid x2_a_1 2.5" in text.splitlines()
    assert "L1 mid mid_1 12p" in text.splitlines()
    assert "C1 mid_1 vss 3.5f" in text.splitlines()
