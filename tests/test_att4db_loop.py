import re

import klayout.db as db
import pytest

from lodestep import bit, ring_check, variants
from lodestep.netlist import ROOT, schematic
from lodestep.primitives import att4db_loop
from lodestep.route import Pin

LOOP = variants.design_point()["loop"]


def subckt(text, name):
    found = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", text, re.M | re.S)
    assert found, f"no subckt {name}"
    return found.group(0)


def width_of(devices, prefix):
    return sum(device[6] for device in devices if device[0].startswith(prefix) and "dummy" not in device[0])


# NETLIST

@pytest.mark.parametrize("name, isolbox", [("att4db_loop", True), ("att4db_loop_lvs", False)])
def test_committed_netlists_are_rendered(name, isolbox):
    committed = (ROOT / "cells" / f"{name}.spice").read_text()
    generator = "lodestep.primitives.att4db_loop (lodestep/design_point.toml)"
    assert committed == schematic("att4db_loop", generator=generator, isolbox=isolbox)
    assert (" isolbox " in committed) is isolbox


def test_bit_holds_the_same_loop():
    cell = (ROOT / "cells" / "att4db_loop.spice").read_text()
    whole = (ROOT / "cells" / "att4db_bit.spice").read_text()
    for name in ("att4db_loop", "att4db_replica"):
        assert subckt(cell, name) == subckt(whole, name)
    assert re.search(r"^Xloop VDD VSS rf_bias rf_bias att4db_loop$", whole, re.M)
    assert ".subckt att4db_loop VDD VSS RF RFS" in cell


def test_split_opens_the_bridge_return_only():
    whole = bit.schematic(bit.load(), split=True)
    assert re.search(r"^Xloop VDD VSS rf_bias split att4db_loop$", whole, re.M)
    assert re.search(r"^Lsplit rf_bias split 1G$", whole, re.M)


def test_rows_keep_the_design_widths():
    lines = att4db_loop.devices(LOOP)
    for prefix, size in (("Min_rep", LOOP["pair"]), ("Min_ref", LOOP["pair"]), ("Mload_rep", LOOP["load"]),
                         ("Mload_ref", LOOP["load"]), ("Mtail", LOOP["tail"]), ("Mout", LOOP["output"])):
        assert width_of(lines, prefix) == pytest.approx(size[0]), prefix
    assert width_of(lines, "Mbias") == pytest.approx(LOOP["tail"][0] / LOOP["tail"][2])


def test_matched_rows_are_listed_finger_by_finger():
    devices = {device[0]: device for device in att4db_loop.devices(LOOP)}
    fingers = [name for name in devices if name.startswith("Min_rep_") and "dummy" not in name]
    assert len(fingers) == LOOP["pair"][2]
    assert all(devices[name][8] == 1 for name in fingers)
    assert not any("dummy" in name for name in devices)
    drawn = {device[0]: device for device in att4db_loop.devices(LOOP, dummies=True)}
    assert drawn["Min_rep_dummy0"][1:5] == ("tail",) * 4


def test_bias_resistor_segments_add_up():
    count, length = att4db_loop.bias_segments(LOOP)
    assert count * length == pytest.approx(LOOP["bias_length"])
    with pytest.raises(KeyError):
        att4db_loop.bias_segments({"bias_length": 200.0})


# WIRING

def test_end_picks_the_side_nearest_the_channel():
    class Part:
        name = "part"
        pins = (Pin("VSS", "Metal1", (0.0, 0.0, 10.0, 0.5)),)

    assert att4db_loop.end(Part, "VSS", 20.0).box == (9.5, 0.0, 10.0, 0.5)
    assert att4db_loop.end(Part, "VSS", -20.0).box == (0.0, 0.0, 0.5, 0.5)


def test_nearest_pin_in_both_orders():
    class Part:
        name = "part"
        pins = (Pin("A", "Metal2", (0.0, 0.0, 0.5, 0.5)), Pin("A", "Metal2", (9.5, 0.0, 10.0, 0.5)))

    assert att4db_loop.nearest(Part, "A", 20.0).box[0] == 9.5
    Part.pins = Part.pins[::-1]
    assert att4db_loop.nearest(Part, "A", 20.0).box[0] == 9.5
    assert att4db_loop.nearest(Part, "A", -20.0).box[0] == 0.0
    with pytest.raises(RuntimeError, match="no pin B"):
        att4db_loop.nearest(Part, "B", 0.0)


class Canvas:
    def box(self, *_args, **_kwargs):
        pass


def spaced(gap):
    wiring = att4db_loop.Wiring(Canvas(), 0.0, ("VSS", "VDD"))
    wiring.shapes["Metal3"] = [((0.0, 0.0, 2.0, 0.2), "VSS"), ((0.0, 0.2 + gap, 2.0, 0.4 + gap), "VDD")]
    return wiring


def test_wiring_check_at_and_under_the_space():
    spaced(0.24).check()
    with pytest.raises(RuntimeError, match="VDD and VSS"):
        spaced(0.235).check()


# LAYOUT

@pytest.fixture(scope="module")
def layout(tmp_path_factory, draw):
    path = draw(tmp_path_factory.mktemp("loop") / "att4db_loop.gds", cell="att4db_loop")
    found = db.Layout()
    found.read(str(path))
    return path, found


def test_every_replica_is_ringed(layout):
    path, _ = layout
    lines = ring_check.check(path)
    assert len(lines) == LOOP["replicas"]
    assert all("closed p+ ring" in line for line in lines)


def test_ports_are_labelled_on_metal4(layout):
    _, found = layout
    from lodestep.kit import kit

    index = found.layer(*kit().pin("Metal4"))
    texts = {shape.text_string for shape in found.top_cell().shapes(index).each() if shape.is_text()}
    assert texts == set(att4db_loop.PORTS)
