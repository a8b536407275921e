import re
import subprocess

import klayout.db as db
import pytest

from lodestep import kit_lvs
from lodestep.kit import kit
from lodestep.netlist import ROOT, schematic
from lodestep.primitives import guard_ring as cell

COMMITTED = ROOT / "cells" / "guard_ring.spice"
RULES = cell.rules()
ENCLOSURE = RULES["pSD_c1"]
TOLERANCE = 0.01

# drawn variants: the signed-off instance, a closed ring, and gaps on the other sides
VARIANTS = {
    "params": {},
    "closed": {"gap_width": 0.0},
    "left": {"gap_side": "left", "gap_width": 2.0, "gap_centre": 5.0},
    "bottom": {"gap_side": "bottom", "gap_width": 1.5, "gap_centre": 12.25, "width": 25.0, "ring_width": 2.5},
}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory, draw):
    folder = tmp_path_factory.mktemp("guard_ring")
    layouts = {}
    for name, change in VARIANTS.items():
        layout = db.Layout()
        layout.read(str(draw(folder / f"{name}.gds", cell="guard_ring", **change)))
        layouts[name] = (layout, {**cell.PARAMS, **change})
    return layouts


def region(layout, name):
    index = layout.find_layer(*kit().layer(name))
    assert index is not None, f"no {name} in the layout"
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


def texts(layout, name):
    index = layout.find_layer(*kit().layer(name))
    assert index is not None, f"no {name} in the layout"
    return [(shape.text_string, shape.text_dpos) for shape in layout.top_cell().shapes(index).each() if shape.is_text()]


def extent(layout, shapes, x1, y1, x2, y2):
    """Bounding box in um of SHAPES inside the probe window."""
    found = shapes & db.Region(db.DBox(x1, y1, x2, y2).to_itype(layout.dbu))
    assert not found.is_empty(), f"nothing in the probe ({x1}, {y1}; {x2}, {y2})"
    return found.bbox().to_dtype(layout.dbu)


def approx(value):
    return pytest.approx(value, rel=TOLERANCE)


# GEOMETRY

@pytest.mark.parametrize("name", VARIANTS)
def test_inner_box_and_ring_width(drawn, name):
    layout, values = drawn[name]
    width, height, ring = values["width"], values["height"], values["ring_width"]
    psd = region(layout, "pSD")

    # probes three quarters along each side, clear of every variant's gap
    far = 2 * ring + 10
    bottom = extent(layout, psd, 0.75 * width, -far, 0.75 * width + 0.01, height / 2)
    top = extent(layout, psd, 0.75 * width, height / 2, 0.75 * width + 0.01, height + far)
    left = extent(layout, psd, -far, 0.75 * height, width / 2, 0.75 * height + 0.01)
    right = extent(layout, psd, width / 2, 0.75 * height, width + far, 0.75 * height + 0.01)

    assert right.left - left.right == approx(width)
    assert top.bottom - bottom.top == approx(height)
    for strip in (bottom.height(), top.height(), left.width(), right.width()):
        assert strip == approx(ring)
    assert psd.bbox().to_dtype(layout.dbu) == db.DBox(-ring, -ring, width + ring, height + ring)


@pytest.mark.parametrize("name", VARIANTS)
def test_nothing_is_drawn_inside_the_box(drawn, name):
    layout, values = drawn[name]
    inside = db.Region(db.DBox(0, 0, values["width"], values["height"]).to_itype(layout.dbu))
    for layer in ("pSD", "Activ", "Metal1", "Cont", "Metal1.pin"):
        assert (region(layout, layer) & inside).is_empty(), layer


@pytest.mark.parametrize("name", VARIANTS)
def test_the_ring_is_one_contacted_p_plus_shape(drawn, name):
    layout, values = drawn[name]
    activ, metal, contacts = region(layout, "Activ"), region(layout, "Metal1"), region(layout, "Cont")
    assert activ.count() == 1 and metal.count() == 1
    assert (activ - region(layout, "pSD")).is_empty()
    assert (contacts - activ).is_empty() and (contacts - metal).is_empty()

    # every side carries contacts
    width, height, ring = values["width"], values["height"], values["ring_width"]
    sides = ((0, -ring, width, 0), (0, height, width, height + ring), (-ring, 0, 0, height), (width, 0, width + ring, height))
    for window in sides:
        assert not (contacts & db.Region(db.DBox(*window).to_itype(layout.dbu))).is_empty(), window

    holes = next(activ.each()).holes()
    assert holes == (1 if values["gap_width"] == 0 else 0)


@pytest.mark.parametrize("name", [name for name in VARIANTS if name != "closed"])
def test_gap_is_where_asked(drawn, name):
    layout, values = drawn[name]
    width, height, ring = values["width"], values["height"], values["ring_width"]
    gap, centre = values["gap_width"], values["gap_centre"]
    strip = ring - 2 * ENCLOSURE
    band = {
        "top": db.DBox(0, height + ENCLOSURE, width, height + ring - ENCLOSURE),
        "bottom": db.DBox(0, -ring + ENCLOSURE, width, -ENCLOSURE),
        "left": db.DBox(-ring + ENCLOSURE, 0, -ENCLOSURE, height),
        "right": db.DBox(width + ENCLOSURE, 0, width + ring - ENCLOSURE, height),
    }[values["gap_side"]]
    along = values["gap_side"] in ("top", "bottom")

    for layer, opening in (("Activ", gap), ("Metal1", gap), ("pSD", gap - 2 * ENCLOSURE)):
        missing = db.Region(band.to_itype(layout.dbu)) - region(layout, layer)
        assert missing.count() == 1, layer
        hole = missing.bbox().to_dtype(layout.dbu)
        assert (hole.width(), hole.height()) == pytest.approx((opening, strip) if along else (strip, opening), abs=1e-6), layer
        assert (hole.center().x if along else hole.center().y) == pytest.approx(centre, abs=1e-6), layer


# PINS

@pytest.mark.parametrize("name", VARIANTS)
def test_vss_pin_on_the_ring_metal(drawn, name):
    layout, values = drawn[name]
    pins = region(layout, "Metal1.pin")
    assert pins.count() == 1
    assert (pins - region(layout, "Metal1")).is_empty()
    box = pins.bbox().to_dtype(layout.dbu)

    for layer in ("Metal1.pin", "Metal1.text"):
        labels = texts(layout, layer)
        assert [label for label, _ in labels] == ["VSS"], layer
        assert box.contains(labels[0][1]), layer

    # the pin sits on the bottom side, or on the top side when the gap is in the bottom one
    if values["gap_side"] == "bottom" and values["gap_width"] > 0:
        assert box.bottom > values["height"]
    else:
        assert box.top < 0


# NETLIST

def test_netlist_has_the_port_and_no_device():
    text = schematic("guard_ring")
    assert COMMITTED.read_text() == text
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]
    assert lines == [".subckt guard_ring VSS", ".ends guard_ring"]
    assert schematic("guard_ring", cdl=True) == text


def test_params_is_the_plan_ring():
    assert cell.PARAMS["width"] == 40.0 and cell.PARAMS["height"] == 20.0
    assert cell.PARAMS["ring_width"] == max(1.0, cell.least_ring_width(RULES))
    assert (cell.PARAMS["gap_width"], cell.PARAMS["gap_side"]) == (3.0, "top")


def test_least_ring_width_is_a_contacted_strip():
    strip = RULES["Cnt_a"] + 2 * RULES["Cnt_c"]
    assert cell.least_ring_width(RULES) == pytest.approx(strip + 2 * ENCLOSURE)


@pytest.mark.parametrize("name", ["params", "closed"])
def test_kit_deck_extracts_no_device(drawn, tmp_path, name):
    """The kit's deck purges a net without devices, so its strict port check cannot pass; the comparison itself must."""
    layout, values = drawn[name]
    path = tmp_path / "guard_ring.gds"
    layout.write(str(path))
    netlist = tmp_path / "guard_ring.cdl"
    netlist.write_text(schematic("guard_ring", cdl=True, **values))
    folder = tmp_path / "lvs"
    command = kit_lvs.command(path, netlist, "guard_ring", folder) + ["--ignore_top_ports_mismatch"]
    done = subprocess.run(command, capture_output=True, text=True, timeout=kit_lvs.TIMEOUT)
    assert done.returncode == 0, done.stdout + done.stderr
    log = (folder / "guard_ring.log").read_text()
    assert kit_lvs.MATCH in log and kit_lvs.MISMATCH not in log

    extracted = (folder / "guard_ring_extracted.cir").read_text()
    assert not [line for line in extracted.splitlines() if line and not line.startswith("*")], extracted


# BAD PARAMETERS

@pytest.mark.parametrize("change, message", [
    ({"ring_width": 0.355}, "ring_width 0.355 um is under the kit's least contacted p+ ring of 0.36 um"),
    ({"ring_width": -1.0}, "ring_width -1 um is under"),
    ({"gap_width": 40.005}, "gap_width 40.005 um is wider than its top side of 40 um"),
    ({"gap_side": "left", "gap_width": 20.005, "gap_centre": 10.0}, "gap_width 20.005 um is wider than its left side of 20 um"),
    ({"gap_side": "middle"}, "gap_side must be one of ('bottom', 'top', 'left', 'right'), not 'middle'"),
    ({"gap_side": None}, "gap_side must be one of"),
    ({"gap_centre": 1.495}, "gap_centre 1.495 um puts the 3 um gap past an end of the top side (0 to 40 um)"),
    ({"gap_centre": 38.505}, "gap_centre 38.505 um puts the 3 um gap past an end"),
    ({"gap_width": 0.365}, "gap_width 0.365 um is under the kit's least of 0.37 um"),
    ({"gap_width": -1.0}, "gap_width must not be negative"),
    ({"width": -40.0}, "width must be at least 0.31 um (pSD.b), not -40"),
    ({"height": -20.0}, "height must be at least 0.31 um (pSD.b), not -20"),
    ({"width": 0.0}, "width must be at least"),
    ({"width": 0.31, "height": 0.8, "gap_width": 0.0}, "box of width 0.31 um and height 0.8 um is under 0.25 um2"),
    ({"width": "40"}, "width must be a number of um, not '40'"),
    ({"ring_width": float("nan")}, "ring_width must be a number of um, not nan"),
    ({"gap_centre": True}, "gap_centre must be a number of um, not True"),
])
def test_bad_parameters_fail(change, message):
    values = {**cell.PARAMS, **change}
    for call in (cell.check, cell.schematic, cell.geometry):
        with pytest.raises(ValueError, match=re.escape(message)):
            call(**values)
    with pytest.raises(ValueError, match=re.escape(message)):
        cell.draw(None, **values)


@pytest.mark.parametrize("change", [
    {"ring_width": 0.36},
    {"gap_width": 0.37, "gap_centre": 0.185},
    {"gap_width": 40.0},
    {"gap_side": "right", "gap_width": 20.0, "gap_centre": 10.0},
    {"width": 0.31, "height": 0.81, "gap_width": 0.0},
])
def test_limits_pass(change):
    cell.geometry(**{**cell.PARAMS, **change})
