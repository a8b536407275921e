import math
import re

import klayout.db as db
import pytest

from lodestep.kit import kit
from lodestep.kit_lvs import LvsError, run as kit_lvs
from lodestep.netlist import ROOT, schematic
from lodestep.primitives import mim, parameters

COMMITTED = ROOT / "cells" / "mim.spice"
GRID = kit().rule("grid")
PLATES = {"A": "TopMetal1", "B": "Metal5"}

# the design's Miller and decoupling capacitors, and the smallest that the kit draws
CASES = {"miller": {}, "decoupling": {"w": 30.0, "l": 30.0}, "smallest": {"w": 2.4, "l": 2.4}}

# the bare PCell at one side, for the reason behind the smallest side
BARE = """
from lodestep.layout.canvas import Canvas

canvas = Canvas("cmim")
canvas.pcell("cmim", 0, 0, w=f"{side}u", l=f"{side}u")
canvas.write(out)
"""


@pytest.fixture(scope="module")
def drawn(tmp_path_factory, draw):
    folder = tmp_path_factory.mktemp("mim")
    layouts = {}
    for name, change in CASES.items():
        layout = db.Layout()
        layout.read(str(draw(folder / f"{name}.gds", cell="mim", **change)))
        layouts[name] = (layout, {**mim.PARAMS, **change})
    return layouts


def region(layout, name):
    index = layout.find_layer(*kit().layer(name))
    assert index is not None, f"no {name} in the layout"
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def shapes(layout, layer):
    index = layout.find_layer(*layer)
    assert index is not None, f"no layer {layer} in the layout"
    boxes, texts = [], []
    for shape in layout.top_cell().shapes(index).each():
        if shape.is_text():
            texts.append((shape.text_string, shape.dtext.x, shape.dtext.y))
        elif shape.is_box():
            boxes.append(shape.dbox)
    return boxes, texts


# PINS

@pytest.mark.parametrize("name", CASES)
def test_pins_on_their_plates_with_texts(drawn, name):
    layout, values = drawn[name]
    table = kit()
    promised = mim.pins(values["w"], values["l"])
    for net, metal in PLATES.items():
        boxes, texts = shapes(layout, table.pin(metal))
        _, labels = shapes(layout, table.layer(f"{metal}.text"))
        wanted = db.DBox(*promised[net])
        assert wanted in boxes, f"no {metal} pin box for {net} at {promised[net]}"
        centre = wanted.center()
        for found in (texts, labels):
            assert any(text == net and (x, y) == pytest.approx((centre.x, centre.y)) for text, x, y in found), net

        # the pin's metal reaches the plate over the MIM
        plate = region(layout, metal).interacting(db.Region(wanted.to_itype(layout.dbu)))
        assert plate.count() == 1 and not (plate & region(layout, "MIM")).is_empty(), net


def test_pins_stay_clear_of_the_other_plate(drawn):
    layout, values = drawn["miller"]
    promised = mim.pins(values["w"], values["l"])
    top, bottom = region(layout, "TopMetal1"), region(layout, "Metal5")
    assert (db.Region(db.DBox(*promised["A"]).to_itype(layout.dbu)) & bottom).is_empty()
    assert (db.Region(db.DBox(*promised["B"]).to_itype(layout.dbu)) & top).is_empty()


# PLATES

@pytest.mark.parametrize("name", CASES)
def test_top_plate_area_is_w_by_l(drawn, name):
    layout, values = drawn[name]
    w, l = values["w"], values["l"]
    plate = region(layout, "MIM")
    assert plate.count() == 1
    area = plate.area() * layout.dbu ** 2
    assert abs(area - w * l) <= (w + l) * GRID + GRID ** 2


@pytest.mark.parametrize("name", CASES)
def test_top_plate_metal_meets_its_width(drawn, name):
    layout, _ = drawn[name]
    least = round(kit().rule("TM1_a") / layout.dbu)
    assert region(layout, "TopMetal1").width_check(least).is_empty()


def test_bare_pcell_under_the_smallest_side_is_too_narrow(tmp_path, klayout):
    script = tmp_path / "bare.py"
    script.write_text(BARE)
    side = round(mim.smallest_side() - GRID, 3)
    klayout(script, side=side, out=tmp_path / "bare.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "bare.gds"))
    least = round(kit().rule("TM1_a") / layout.dbu)
    assert not region(layout, "TopMetal1").width_check(least).is_empty()


# SIZES

def test_smallest_side_holds_two_cuts():
    table = kit()
    two_cuts = 2 * table.rule("Mim_d") + 2 * table.rule("TV1_a") + mim.VMIM_SPACE
    assert mim.smallest_side() == pytest.approx(two_cuts) == pytest.approx(2.4)


@pytest.mark.parametrize("name", ["w", "l"])
def test_smallest_side_passes_and_one_step_under_fails(name):
    least = mim.smallest_side()
    under = round(least - GRID, 3)
    mim.check(**{**mim.PARAMS, name: least})
    with pytest.raises(ValueError, match=re.escape(f"mim {name} {under} um is under its minimum of {least} um")):
        mim.check(**{**mim.PARAMS, name: under})


def test_largest_area_passes_and_more_fails():
    side = math.sqrt(kit().rule("Mim_g"))
    mim.check(side, side)
    with pytest.raises(ValueError, match=re.escape("(MIM.g)")):
        mim.check(side, side + GRID)


@pytest.mark.parametrize("change, message", [
    ({"w": "5"}, "mim w must be a number of um"),
    ({"l": None}, "mim l must be a number of um"),
    ({"w": True}, "mim w must be a number of um"),
    ({"l": math.nan}, "mim l must be a number of um"),
    ({"w": 5.002}, "mim w 5.002 um is off the"),
    ({"l": -5.0}, "mim l -5.0 um is under"),
], ids=["text", "missing", "bool", "nan", "off_grid", "negative"])
def test_bad_parameter_fails(change, message):
    values = {**mim.PARAMS, **change}
    for call in (mim.check, mim.pins, mim.schematic):
        with pytest.raises(ValueError, match=re.escape(message)):
            call(**values)
    with pytest.raises(ValueError, match=re.escape(message)):
        mim.draw(None, **values)


def test_garbled_override_fails():
    with pytest.raises(ValueError):
        parameters(mim, "w=5u")
    with pytest.raises(KeyError):
        parameters(mim, "width=5")


# NETLIST

def test_committed_netlist_is_current():
    text = schematic("mim")
    assert COMMITTED.read_text() == text
    assert ".subckt mim A B\nXC1 A B cap_cmim w=5.0u l=5.0u\n.ends mim\n" in text


def test_kit_lvs_takes_the_top_plate_first(drawn, tmp_path):
    layout, _ = drawn["miller"]
    path = tmp_path / "mim.gds"
    layout.write(str(path))
    netlist = tmp_path / "mim.cdl"
    netlist.write_text(schematic("mim", cdl=True))
    extracted = kit_lvs(path, netlist, "mim", tmp_path / "lvs").read_text()
    assert re.search(r"\n\S+ A B cap_cmim w=5u l=5u ", extracted), extracted

    netlist.write_text(schematic("mim", cdl=True).replace("C1 A B ", "C1 B A "))
    with pytest.raises(LvsError, match="differ"):
        kit_lvs(path, netlist, "mim", tmp_path / "swapped")
