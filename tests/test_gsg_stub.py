import re

import klayout.db as db
import pytest

from lodestep.kit import kit
from lodestep.netlist import ROOT, schematic
from lodestep.primitives import gsg_stub, parameters

COMMITTED = ROOT / "cells" / "gsg_stub.spice"
DBU = 0.001
CASES = {
    "params": {},
    "wide": {"pitch": 150.0, "pad": 60.0, "width": 10.0, "length": 50.0, "gap": 8.0},
}


def rule(name):
    return kit().rule(name)


def region(layout, name):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*kit().layer(name)))).merged()


def pin_shapes(layout, index):
    boxes, texts = [], []
    for shape in layout.top_cell().shapes(index).each():
        if shape.is_text():
            texts.append((shape.text_string, shape.dtext.x, shape.dtext.y))
        elif shape.is_box():
            boxes.append(shape.dbox)
    return boxes, texts


def um(box):
    return db.DBox(*box).to_itype(DBU)


def same(found, wanted, tolerance=0.01):
    return abs(found - wanted) <= tolerance * abs(wanted)


@pytest.fixture(scope="module", params=list(CASES))
def case(request, tmp_path_factory, draw):
    change = CASES[request.param]
    path = draw(tmp_path_factory.mktemp(request.param) / "gsg_stub.gds", cell="gsg_stub", **change)
    layout = db.Layout()
    layout.read(str(path))
    return {**gsg_stub.PARAMS, **change}, layout


def nets(layout):
    """(signal, ground) TopMetal2 regions, found from the pads left to right."""
    metal = region(layout, "TopMetal2")
    pads = sorted(region(layout, "dfpad").each(), key=lambda polygon: polygon.bbox().left)
    left, middle, right = (metal.interacting(db.Region(pad)) for pad in pads)
    return middle, left, right


# PADS

def test_pads_at_the_requested_pitch_and_size(case):
    values, layout = case
    boxes = (polygon.bbox().to_dtype(DBU) for polygon in region(layout, "dfpad").each())
    pads = sorted(boxes, key=lambda box: box.left)
    assert len(pads) == 3
    for pad in pads:
        assert same(pad.width(), values["pad"]) and same(pad.height(), values["pad"]), pad
        assert pad.center().y == pytest.approx(pads[0].center().y)
    for first, second in zip(pads, pads[1:]):
        assert same(second.center().x - first.center().x, values["pitch"])
    assert (region(layout, "dfpad") - region(layout, "TopMetal2")).is_empty()


def test_openings_sit_inside_the_pads(case):
    values, layout = case
    openings = region(layout, "Passiv")
    assert openings.count() == 3
    enclosure = round(rule("Pas_c") / DBU)
    assert (openings.sized(enclosure) - region(layout, "dfpad")).is_empty()
    for opening in openings.each():
        box = opening.bbox().to_dtype(DBU)
        assert same(box.width(), values["pad"] - 2 * rule("Pas_c")), box
        assert box.width() >= rule("Pad_aR") - 1e-9


def test_default_pad_comes_from_the_kit():
    assert gsg_stub.PARAMS["pitch"] == 100.0
    assert gsg_stub.PARAMS["pad"] == pytest.approx(rule("Pad_aR") + 2 * rule("Pas_c"))


# NETS

def test_ground_pads_are_one_shape(case):
    _, layout = case
    _, left, right = nets(layout)
    assert left.count() == 1 and right.count() == 1
    assert (left ^ right).is_empty()


def test_signal_pad_keeps_clear_of_ground(case):
    _, layout = case
    signal, ground, _ = nets(layout)
    assert signal.count() == 1
    assert (signal & ground).is_empty()
    assert signal.separation_check(ground, round(rule("TM2_b") / DBU)).is_empty()


def test_signal_lead_has_the_requested_width_and_length(case):
    values, layout = case
    lead = nets(layout)[0] - region(layout, "dfpad")
    assert lead.count() == 1
    box = lead.bbox().to_dtype(DBU)
    assert same(box.width(), values["width"]) and same(box.height(), values["length"]), box
    assert box.bottom == pytest.approx(values["pad"] / 2)


# PINS

def test_pins_where_promised(case):
    values, layout = case
    table = kit()
    boxes, texts = pin_shapes(layout, layout.layer(*table.pin("TopMetal2")))
    _, labels = pin_shapes(layout, layout.layer(*table.layer("TopMetal2.text")))
    signal, ground, _ = nets(layout)
    promised = dict(gsg_stub.pins(**values))
    assert len(boxes) == len(promised)

    for name, box in promised.items():
        net = gsg_stub.NETS[name]
        wanted = db.DBox(*box)
        assert any(found == wanted for found in boxes), f"no pin box for {name} at {box}"
        centre = wanted.center()
        for found in (texts, labels):
            assert any(text == net and (x, y) == pytest.approx((centre.x, centre.y)) for text, x, y in found), name
        metal = signal if net == "S" else ground
        assert (db.Region(um(box)) - metal).is_empty(), f"{name} is not on the {net} metal"


def test_lead_ends_sit_side_by_side(case):
    values, _ = case
    promised = dict(gsg_stub.pins(**values))
    signal, ground = db.DBox(*promised["S_OUT"]), db.DBox(*promised["G_OUT"])
    assert signal.top == pytest.approx(values["pad"] / 2 + values["length"])
    assert (ground.bottom, ground.top) == pytest.approx((signal.bottom, signal.top))
    assert signal.left - ground.right == pytest.approx(values["gap"])
    assert same(signal.width(), values["width"])


# NETLIST

def test_committed_netlist_is_current():
    text = schematic("gsg_stub")
    assert COMMITTED.read_text() == text
    assert ".subckt gsg_stub S G\n.ends gsg_stub\n" in text


def test_overrides_reach_the_parameters():
    values = parameters(gsg_stub, "pitch=150,pad=60")
    assert values["pitch"] == 150.0 and values["pad"] == 60.0


# BAD PARAMETERS

def smallest_pitch(pad):
    return pad + max(gsg_stub.space(pad), rule("Pad_bR") - 2 * rule("Pas_c"))


def test_smallest_pitch_passes():
    pad = gsg_stub.PARAMS["pad"]
    gsg_stub.check(**{**gsg_stub.PARAMS, "pitch": round(smallest_pitch(pad), 3)})


@pytest.mark.parametrize("change, name", [
    ({"pitch": 38.35}, "pitch"),
    ({"pad": 60.0, "pitch": 64.0}, "pitch"),
    ({"width": 1.9}, "width"),
    ({"width": 30.1, "length": 40.0}, "width"),
    ({"length": -5.0}, "length"),
    ({"length": 6.0}, "length"),
    ({"pad": 34.0}, "pad"),
    ({"gap": 1.5}, "gap"),
    ({"gap": 85.0}, "gap"),
    ({"width": 6.005}, "width"),
    ({"pitch": "100"}, "pitch"),
    ({"length": None}, "length"),
], ids=["pitch_for_openings", "pitch_for_wide_pads", "narrow_lead", "slit_wide_lead", "negative_length",
        "short_length", "small_pad", "narrow_gap", "wide_gap", "off_grid", "text", "missing"])
def test_bad_parameter_fails(change, name):
    values = {**gsg_stub.PARAMS, **change}
    for call in (gsg_stub.check, gsg_stub.geometry, gsg_stub.pins, gsg_stub.schematic):
        with pytest.raises(ValueError, match=rf"^gsg_stub {name} "):
            call(**values)
    with pytest.raises(ValueError, match=rf"^gsg_stub {name} "):
        gsg_stub.draw(None, **values)


def test_pitch_message_names_the_spacing():
    pad = 60.0
    least = smallest_pitch(pad)
    assert least == pytest.approx(pad + rule("TM2_bR"))
    with pytest.raises(ValueError, match=re.escape(f"under {least} um")):
        gsg_stub.check(**{**gsg_stub.PARAMS, "pad": pad, "pitch": least - 1})


def test_negative_length_message():
    with pytest.raises(ValueError, match="length must not be negative"):
        gsg_stub.check(**{**gsg_stub.PARAMS, "length": -5.0})
