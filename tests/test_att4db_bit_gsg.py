import re

import klayout.db as db
import pytest

from lodestep.kit import kit
from lodestep.primitives import att4db_bit_gsg

BIT = re.compile(r"att4db_bit_gsg_att4db_bit_\d+")  # the bit's child cell, named by lodestep.layout.place


@pytest.fixture(scope="module")
def view(tmp_path_factory, draw):
    layout = db.Layout()
    layout.read(str(draw(tmp_path_factory.mktemp("gsg") / "att4db_bit_gsg.gds", cell="att4db_bit_gsg")))
    return layout


def region(layout, name):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*kit().layer(name)))).merged()


def texts(layout, name):
    shapes = layout.top_cell().shapes(layout.layer(*kit().layer(name)))
    return {shape.text_string: db.Point(shape.text.x, shape.text.y) for shape in shapes.each(db.Shapes.STexts)}


def bit_box(layout):
    return next(instance for instance in layout.top_cell().each_inst() if BIT.fullmatch(instance.cell.name)).bbox()


def holding(region, point):
    return [polygon for polygon in region.each() if polygon.inside(point)]


# PLACEMENT

def test_bit_is_placed_once(view):
    count = sum(1 for cell in view.each_cell() for instance in cell.each_inst() if BIT.fullmatch(instance.cell.name))
    assert count == 1


def test_nothing_else_enters_the_bit(view):
    top = view.top_cell()
    inside = db.Region(bit_box(view))
    bit = next(instance for instance in top.each_inst() if BIT.fullmatch(instance.cell.name))
    for instance in top.each_inst():
        if instance != bit:
            for index in view.layer_indexes():
                shapes = db.Region(instance.cell.begin_shapes_rec(index)).transformed(instance.cplx_trans)
                assert (shapes & inside).is_empty(), f"{instance.cell.name} enters the bit"

    # the bit's ports are drawn again in the top cell, over the bit's own pins
    for index in view.layer_indexes():
        own = db.Region(bit.cell.begin_shapes_rec(index)).transformed(bit.cplx_trans)
        shapes = db.Region(top.shapes(index)) & inside
        assert (shapes - own).is_empty(), f"the top cell's {view.get_info(index)} enters the bit"


# RF PORTS

@pytest.mark.parametrize("net", att4db_bit_gsg.RF_PORTS)
def test_rf_port_on_a_pad_outside_the_bit(view, net):
    for name in ("TopMetal2.text", "TopMetal2.pin"):
        assert net in texts(view, name), f"no {net} text on {name}"
    where = texts(view, "TopMetal2.text")[net]
    pads = holding(region(view, "dfpad"), where)
    assert len(pads) == 1, f"the {net} text lies on no pad"
    assert not pads[0].bbox().overlaps(bit_box(view))


@pytest.mark.parametrize("net", att4db_bit_gsg.RF_PORTS)
def test_signal_pad_joins_the_bit_alone(view, net):
    metal = region(view, "TopMetal2")
    found = texts(view, "TopMetal2.text")
    signal = holding(metal, found[net])
    assert len(signal) == 1
    assert db.Region(signal[0]).interacting(db.Region(bit_box(view))).count() == 1, f"{net} stops short of the bit"
    others = [text for name, text in found.items() if name != net] + [
        pad.bbox().center() for pad in region(view, "dfpad").each() if not pad.inside(found[net])]
    assert not any(signal[0].inside(point) for point in others), f"{net} is shorted to another port or pad"


def test_other_ports_as_in_the_bit(view):
    found = texts(view, "Metal4.text")
    for net in att4db_bit_gsg.PORTS:
        if net not in att4db_bit_gsg.RF_PORTS:
            assert net in found and found[net].y == pytest.approx(bit_box(view).top, abs=1000), net
