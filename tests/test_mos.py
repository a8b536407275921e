import klayout.db as db
import pytest

from lodestep import centroid, variants
from lodestep.kit import kit
from lodestep.kit_lvs import run
from lodestep.netlist import CELLS, schematic
from lodestep.primitives import mos

DBU = 0.001
ROWS = {"mos": "4", "mos_pair": "2,2", "mos_ratio": "2,1"}  # every finger count that the loop uses


def region(layout, name):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*kit().layer(name)))).merged()


def labels(layout, name):
    shapes = layout.top_cell().shapes(layout.layer(*kit().layer(name)))
    return [(shape.text_string, shape.text.x, shape.text.y) for shape in shapes.each(db.Shapes.STexts)]


def values(cell):
    return {**mos.PARAMS, **(variants.find(cell)[1] if cell != "mos" else {})}


@pytest.fixture(scope="module", params=list(ROWS))
def drawn(request, tmp_path_factory, draw):
    path = draw(tmp_path_factory.mktemp(request.param) / f"{request.param}.gds", cell=request.param)
    layout = db.Layout()
    layout.read(str(path))
    return request.param, layout, path


def gate_centres(layout):
    """{bus net: [x of each channel's centre]}, a gate told by the bus that its contact's strap lands on."""
    poly, activ = region(layout, "GatPoly"), region(layout, "Activ")
    contacts, metal, cuts, buses = (region(layout, name) for name in ("Cont", "Metal1", "Via1", "Metal2"))
    names = labels(layout, "Metal2.text")
    found = {}
    for channel in (poly & activ).each():
        gate = poly.interacting(db.Region(channel))
        landing = buses.interacting(cuts.interacting(metal.interacting(contacts.interacting(gate))))
        nets = {net for net, x, y in names if landing.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))}
        if not nets:
            continue  # a dummy, strapped to B on Metal1
        assert len(nets) == 1, nets
        found.setdefault(nets.pop(), []).append(channel.bbox().center().x * DBU)
    return found


# CENTROIDS

def test_centroids_coincide_in_the_drawn_rows(drawn):
    cell, layout, _ = drawn
    found = gate_centres(layout)
    assert sorted(found) == sorted(net for net in mos.buses(ROWS[cell])[1])
    assert sum(len(places) for places in found.values()) == sum(mos.counts(ROWS[cell]))
    row = region(layout, "Activ").interacting(region(layout, "GatPoly")).bbox()
    middle = row.center().x * DBU
    for places in found.values():
        assert abs(sum(places) / len(places) - middle) <= centroid.GRID + 1e-9, found


def test_odd_counts_are_refused():
    for first, second in ((1, 1), (3, 1)):
        with pytest.raises(centroid.CentroidError, match="both odd"):
            centroid.order(first, second)
        with pytest.raises(ValueError, match="both odd"):
            mos.check("pmos", 4.0, 1.0, f"{first},{second}", 1)


def test_pitch_under_the_finger_is_refused():
    width = mos.activ_width(1.0, 1)
    with pytest.raises(centroid.CentroidError, match="would overlap"):
        centroid.positions("ABBA", 1, round(width - centroid.GRID, 3), width)
    placed = centroid.positions("ABBA", 1, mos.row_pitch(1.0), width)
    assert [letter for letter, _ in placed] == list("DABBAD")


@pytest.mark.parametrize("first, second, letters", [(2, 1, "ABA"), (1, 2, "BAB")])
def test_unequal_counts_give_centred_rows(first, second, letters):
    assert centroid.order(first, second) == letters
    pitch = mos.row_pitch(1.0)
    found = centroid.check(letters, pitch)
    assert found["A"] == pytest.approx(found["B"]) == pytest.approx(pitch * (len(letters) - 1) / 2)


# PARAMETERS

@pytest.mark.parametrize("change, message", [
    ({"w": 2.005}, "off the 0.01 um grid"),
    ({"l": 0.135}, "off the 0.01 um grid"),
    ({"kind": "nokit"}, "kind must be one of"),
    ({"fingers": "0"}, "at least 1"),
    ({"fingers": "1,2,3"}, "one or two counts"),
    ({"fingers": "x"}, "a count or two counts"),
], ids=["width_off_grid", "length_off_grid", "kind", "no_fingers", "three_devices", "text"])
def test_bad_parameter_fails(change, message):
    with pytest.raises(ValueError, match=message):
        mos.check(**{**mos.PARAMS, **change})


# NETLIST

def test_pair_lists_every_finger_and_ties_the_dummies():
    lines = mos.devices("pmos", 10.0, 1.0, "2,1", 1, nets={"B": "VDD", "G2": "pbias"})
    assert [line[:5] for line in lines] == [
        ("M1_0", "D1", "G1", "S1", "VDD"),
        ("M1_1", "D1", "G1", "S1", "VDD"),
        ("M2_0", "D2", "pbias", "S2", "VDD"),
        ("M1_dummy0", "VDD", "VDD", "VDD", "VDD"),
        ("M1_dummy1", "VDD", "VDD", "VDD", "VDD"),
    ]
    assert {line[5:] for line in lines} == {("sg13_lv_pmos", 10.0, 1.0, 1)}


def test_cdl_leaves_the_dummies_out():
    assert "dummy" in schematic("mos") and "dummy" not in schematic("mos", cdl=True)


@pytest.mark.parametrize("cell", list(ROWS))
def test_committed_netlist_is_current(cell):
    fresh = schematic("mos") if cell == "mos" else variants.schematic(cell)
    assert (CELLS / f"{cell}.spice").read_text() == fresh


# LAYOUT

def test_pins_where_promised(drawn):
    cell, layout, _ = drawn
    promised = mos.pins(**values(cell))
    for metal in ("Metal1", "Metal2"):
        texts = {(net, x * DBU, y * DBU) for net, x, y in labels(layout, f"{metal}.text")}
        pins = [(net, box) for net, where, box in promised if where == metal]
        assert len(texts) == len(pins)
        for net, box in pins:
            centre = (round((box[0] + box[2]) / 2, 3), round((box[1] + box[3]) / 2, 3))
            assert any(text == net and (x, y) == pytest.approx(centre) for text, x, y in texts), (net, box)
            assert (db.Region(db.DBox(*box).to_itype(DBU)) - region(layout, metal)).is_empty()
    lefts = {box[0] for _, _, box in promised}
    assert min(lefts) == 0.0 and region(layout, "Metal2").bbox().left == 0


def test_drawn_on_the_grid(drawn):
    _, layout, _ = drawn
    step = round(centroid.GRID / DBU)
    for index in layout.layer_indexes():
        for polygon in db.Region(layout.top_cell().begin_shapes_rec(index)).each():
            assert all(point.x % step == 0 and point.y % step == 0 for point in polygon.each_point_hull())


def test_kit_deck_matches_the_pair(draw, tmp_path):
    path = draw(tmp_path / "mos_ratio.gds", cell="mos_ratio")
    netlist = tmp_path / "mos_ratio.cdl"
    netlist.write_text(variants.schematic("mos_ratio", cdl=True))
    extracted = run(path, netlist, "mos_ratio", tmp_path / "run").read_text()
    assert extracted.count("sg13_lv_pmos") == 2  # the fingers of each device merged, the dummies purged
