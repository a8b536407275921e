import json
import math
import re

import klayout.db as db
import pytest

from lodestep import route
from lodestep.kit import kit
from lodestep.kit_lvs import run as kit_lvs
from lodestep.netlist import CELLS, schematic
from lodestep.primitives import route_pair, route_turns, via_stack
from lodestep.route import Pin, RouteError

DBU = 0.001
GRID = kit().rule("grid")

# Places two resistors (one turned), reads their pins, routes between them and records what the router refuses.
PROBE = """
import json

from lodestep import route as routing
from lodestep.layout.canvas import Canvas
from lodestep.layout.place import place, read_pins

canvas = Canvas("probe")
size = {"connection": "parallel", "segments": 1, "width": 2.0, "length": 2.0}
first = place(canvas, "segmented_resistor", 0, 0, **size)
turned = place(canvas, "segmented_resistor", 30, 0, rotation=90, **size)
mirrored = place(canvas, "segmented_resistor", 0, -20, mirror=True, **size)
left, bottom, right, top = first.bbox()
report = {"pins": {}, "turned": {}, "mirrored": {}, "routes": {}, "errors": {}}
for net in ("A", "B", "VSS"):
    report["pins"][net] = [first.pin(net).metal, first.pin(net).box]
    report["turned"][net] = [turned.pin(net).metal, turned.pin(net).box]
    report["mirrored"][net] = [mirrored.pin(net).metal, mirrored.pin(net).box]

a, b = first.pin("A"), first.pin("B")
found = routing.route(canvas, a, (left - 3, a.centre[1]), "Metal2", rf_current=1.0)
report["routes"]["straight"] = [found.turns, found.width, found.boxes, [len(arrays) for _, _, arrays in found.stacks]]
found = routing.route(canvas, b, (right + 3, b.centre[1] + 4), "Metal3", dc_current=1.0, first="x")
report["routes"]["one_turn"] = [found.turns, found.width, found.points, [arrays[0].count for _, _, arrays in found.stacks]]
found = routing.route(canvas, turned.pin("A"), (right + 3, b.centre[1] + 8), "Metal4", first="y", last="y")
report["routes"]["two_turns"] = [found.turns, found.width, found.points, [len(arrays) for _, _, arrays in found.stacks]]


def attempt(name, call):
    try:
        call()
        report["errors"][name] = None
    except ValueError as error:
        report["errors"][name] = str(error)


attempt("missing_pin", lambda: routing.route(canvas, first.pin("C"), (left - 3, 0), "Metal2"))
attempt("unknown_metal", lambda: routing.route(canvas, a, (left - 3, a.centre[1]), "Metal6"))
attempt("diagonal", lambda: routing.route(canvas, a, (left - 3, -5), "Metal2", through=[(left - 2, a.centre[1] + 1)]))
attempt("rotation", lambda: place(canvas, "segmented_resistor", rotation=45))
attempt("parameter", lambda: place(canvas, "segmented_resistor", taps=3))
attempt("primitive", lambda: place(canvas, "no_such_primitive"))
attempt("narrow", lambda: routing.route(canvas, a, (left - 3, a.centre[1]), "Metal2", rf_current=1.0, width=0.49))
attempt("overload", lambda: routing.route(canvas, a, (left - 3, a.centre[1]), "Metal2", dc_current=5.0))
attempt("bad_child", lambda: place(canvas, "segmented_resistor", width=0.1))
report["cells"] = sorted(cell.name for cell in canvas.layout.each_cell())
canvas.write(out)
with open(record, "w") as stream:
    json.dump(report, stream)
"""


# READING GDS

def load(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def layer(layout, pair):
    return layout.find_layer(*pair)


def boxes(layout, cell, name):
    index = layer(layout, kit().layer(name))
    if index is None:
        return []
    return [shape.dbbox() for shape in cell.shapes(index).each() if not shape.is_text()]


def labels(layout, cell, pair):
    index = layer(layout, pair)
    if index is None:
        return []
    return [(shape.text_string, shape.dtext.x, shape.dtext.y) for shape in cell.shapes(index).each(db.Shapes.STexts)]


def ports(layout, cell):
    """{(net, metal): pin box} of the top cell, with the text on both purposes and metal under the pin."""
    found = {}
    for metal in route.STACK:
        pin_layer = layer(layout, kit().pin(metal))
        if pin_layer is None:
            continue
        pins = [shape.dbbox() for shape in cell.shapes(pin_layer).each() if not shape.is_text()]
        metal_region = db.Region(cell.begin_shapes_rec(layer(layout, kit().layer(metal))))
        texts = set(labels(layout, cell, kit().layer(f"{metal}.text")))
        for net, x, y in labels(layout, cell, kit().pin(metal)):
            under = [box for box in pins if box.contains(db.DPoint(x, y))]
            assert under, f"{net} on {metal} has no pin shape"
            assert (net, x, y) in texts, f"{net} on {metal} has no text on {metal}.text"
            assert (db.Region(under[0].to_itype(DBU)) - metal_region).is_empty(), f"{net} on {metal} has no metal"
            found[(net, metal)] = under[0]
    return found


def legs(layout, cell, metal, width):
    """Wire legs in CELL on METAL: rectangles of WIDTH across that are longer than they are wide."""
    found = []
    for box in boxes(layout, cell, metal):
        short, long = sorted((box.width(), box.height()))
        if abs(short - width) < 1e-6 and long > short + 1e-6:
            found.append(box)
    return found


def child_heads(layout, cell):
    """Pin shapes that a placed segmented_resistor kept (texts are stripped), lowest first: VSS, A, B."""
    child = next(instance for instance in cell.each_inst())
    shapes = child.cell.shapes(layer(layout, kit().pin("Metal1")))
    assert not list(shapes.each(db.Shapes.STexts)), "a placed child kept its labels"
    found = sorted((shape.dbbox().transformed(child.dcplx_trans) for shape in shapes.each()), key=lambda box: box.bottom)
    return found


def as_tuple(box):
    return (box.left, box.bottom, box.right, box.top)


@pytest.fixture(scope="module")
def built(tmp_path_factory, draw):
    folder = tmp_path_factory.mktemp("route")
    return {cell: draw(folder / f"{cell}.gds", cell=cell) for cell in ("route_pair", "route_turns", "via_stack")}


@pytest.fixture(scope="module")
def probe(tmp_path_factory, klayout):
    folder = tmp_path_factory.mktemp("probe")
    script = folder / "probe.py"
    script.write_text(PROBE)
    klayout(script, out=folder / "probe.gds", record=folder / "probe.json")
    return json.loads((folder / "probe.json").read_text()), load(folder / "probe.gds")


# CURRENT LIMITS

def test_limits_come_from_the_kit_lef(tmp_path):
    lef = tmp_path / "tech.lef"
    lef.write_text("LAYER Metal1\n  #DCCURRENTDENSITY AVERAGE 9 ;\n  DCCURRENTDENSITY AVERAGE 1 ;\nEND Metal1\n"
                   "LAYER Via1\n  TYPE CUT ;\n  DCCURRENTDENSITY AVERAGE 0.4 ;\nEND Via1\n")
    assert route.read_current_limits(lef) == {"Metal1": 1.0, "Via1": 0.4}
    kit_lef = route.read_current_limits(kit().root / route.LEF)
    for layer_name in route.STACK + route.VIAS:
        assert route.current_limit(layer_name) == kit_lef[layer_name]


# WIDTHS

@pytest.mark.parametrize("metal", route.STACK)
def test_width_follows_the_current(metal):
    limit = route.current_limit(metal)
    least = route.minimum_width(metal)
    assert route.wire_width(metal) == pytest.approx(least)
    amps = 3 * least * limit
    assert route.wire_width(metal, dc_current=amps) == pytest.approx(3 * least, abs=2 * GRID)
    assert route.wire_width(metal, dc_current=0.6 * amps, rf_current=0.8 * amps) == pytest.approx(
        route.wire_width(metal, dc_current=amps))


def test_width_is_rounded_up_to_twice_the_grid():
    exact = route.wire_width("Metal2", rf_current=1.0)
    assert exact == pytest.approx(1.0 / route.current_limit("Metal2"))
    assert route.wire_width("Metal2", rf_current=1.001) == pytest.approx(exact + 2 * GRID)


def test_width_just_under_the_current_is_refused():
    needed = route.wire_width("Metal3", dc_current=0.6, rf_current=0.8)
    assert route.wire_width("Metal3", 0.6, 0.8, given=needed) == needed
    assert route.wire_width("Metal3", 0.6, 0.8, given=round(needed + 1.0, 3)) == pytest.approx(needed + 1.0)
    with pytest.raises(RouteError, match=r"width 0\.49 um on Metal3 is under the 0\.5 um"):
        route.wire_width("Metal3", 0.6, 0.8, given=round(needed - 2 * GRID, 3))


def test_width_under_the_minimum_is_refused():
    least = route.minimum_width("TopMetal2")
    with pytest.raises(RouteError, match="TopMetal2"):
        route.wire_width("TopMetal2", given=round(least - 2 * GRID, 3))


@pytest.mark.parametrize("call, message", [
    (lambda: route.wire_width("Metal2", dc_current=-1.0), "dc_current"),
    (lambda: route.wire_width("Metal2", rf_current=math.nan), "rf_current"),
    (lambda: route.wire_width("Metal2", rf_current="1"), "rf_current"),
    (lambda: route.wire_width("Metal2", given=0.505), "multiple of"),
    (lambda: route.wire_width("Metal6"), "unknown metal 'Metal6'"),
])
def test_bad_width_input_fails(call, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        call()


# VIA ARRAYS

def rules_of(via):
    size, space, _, _, enclosures = route.VIA_RULES[via]
    return kit().rule(size), kit().rule(space), max(kit().rule(name) for name in enclosures)


@pytest.mark.parametrize("via", route.VIAS)
@pytest.mark.parametrize("count", [1, 2, 3])
def test_array_that_just_fits_and_one_that_does_not(via, count):
    size, space, enclosure = rules_of(via)
    length = round(2 * enclosure + count * size + (count - 1) * space, 3)
    array = route.via_array(via, (0, 0, length, length))
    assert (array.columns, array.rows) == (count, count)
    short = round(length - GRID, 3)
    if count == 1:
        with pytest.raises(RouteError, match=f"{via} needs a landing of at least {length:g} um"):
            route.via_array(via, (0, 0, short, length))
    else:
        assert route.via_array(via, (0, 0, short, length)).columns == count - 1


def test_array_is_centred_with_its_enclosure():
    size, space, enclosure = rules_of("TopVia1")
    array = route.via_array("TopVia1", (0, 0, 3.0, 2.0))
    cuts = list(array.cuts())
    assert len(cuts) == array.count == array.columns * array.rows
    assert min(cut[0] for cut in cuts) >= enclosure - 1e-9 and max(cut[2] for cut in cuts) <= 3.0 - enclosure + 1e-9
    assert abs(min(cut[0] for cut in cuts) - (3.0 - max(cut[2] for cut in cuts))) <= GRID + 1e-9
    assert all(cut[2] - cut[0] == pytest.approx(size) for cut in cuts)


def test_large_array_keeps_the_array_space_one_way():
    size, space, enclosure = rules_of("Via2")
    wide = kit().rule("Vn_b1")
    array = route.via_array("Via2", (0, 0, 3.0, 3.0))
    plain = math.floor((3.0 - 2 * enclosure + space) / (size + space) + 1e-9)
    spread = math.floor((3.0 - 2 * enclosure + wide) / (size + wide) + 1e-9)
    assert plain > kit().rule("Vn_b1_nr")
    assert sorted((array.columns, array.rows)) == [spread, plain]
    assert sorted((array.x_pitch, array.y_pitch)) == pytest.approx([size + space, size + wide])


def test_small_array_keeps_the_plain_space():
    size, space, enclosure = rules_of("Via1")
    count = int(kit().rule("V1_b1_nr"))
    length = round(2 * enclosure + count * size + (count - 1) * space, 3)
    array = route.via_array("Via1", (0, 0, 3.0, length))
    assert array.rows == count and array.x_pitch == pytest.approx(size + space)


# VIA STACKS

def test_stack_carries_the_current_or_is_refused():
    landing = route.via_landing("Via1")
    side = max(landing, math.ceil(math.sqrt(kit().rule("Mn_d")) / GRID) * GRID)
    box = (0, 0, round(side, 3), round(side, 3))
    arrays = route.plan_stack("Metal1", "Metal2", box, dc_current=route.current_limit("Via1"))
    assert [array.count for array in arrays] == [1]
    with pytest.raises(RouteError, match="Via1 array of 1 cuts carries 0.4 mA, under the 0.41 mA"):
        route.plan_stack("Metal1", "Metal2", box, dc_current=route.current_limit("Via1") + 0.01)


def test_full_stack_counts_every_level():
    arrays = route.plan_stack("TopMetal2", "Metal1", (0, 0, 3.0, 3.0))
    assert [array.via for array in arrays] == list(route.VIAS)
    for array in arrays:
        assert array.count == route.via_array(array.via, (0, 0, 3.0, 3.0)).count


@pytest.mark.parametrize("lower, upper, box, message", [
    ("Metal1", "TopMetal2", (0, 0, 1.9, 1.9), "TopMetal2 needs a landing of at least 2.0 um across"),
    ("Metal1", "Metal3", (0, 0, 0.29, 0.29), "Metal1 needs a landing of at least 0.09 um2"),
    ("Metal1", "Metal7", (0, 0, 1.0, 1.0), "unknown metal 'Metal7'"),
    ("Metal1", "Metal2", (0, 0, 1.0025, 1.0), "off the 0.005 um grid"),
    ("Metal1", "Metal2", (0, 0, 1.0), "must be (x1, y1, x2, y2)"),
])
def test_bad_stack_fails(lower, upper, box, message):
    with pytest.raises(RouteError, match=re.escape(message)):
        route.plan_stack(lower, upper, box)


def test_landing_grows_a_narrow_pin():
    pin = Pin("A", "Metal1", (0.0, 0.0, 0.2, 0.2))
    x1, y1, x2, y2 = route.landing(pin, "Metal3")
    assert x2 - x1 >= route.via_landing("Via2") - 1e-9
    assert (x2 - x1) * (y2 - y1) >= kit().rule("Mn_d") - 1e-9
    assert x1 <= 0 and x2 >= 0.2 and y1 <= 0 and y2 >= 0.2
    wide = Pin("A", "Metal1", (0.0, 0.0, 2.0, 0.3))
    assert route.landing(wide, "Metal3") == (0.0, 0.0, 2.0, 0.3)


# PATHS

@pytest.mark.parametrize("end, first, last, middle, expected", [
    ((5, 0), None, None, None, [(0, 0), (5, 0)]),
    ((5, 3), None, None, None, [(0, 0), (5, 0), (5, 3)]),
    ((5, 3), "y", None, None, [(0, 0), (0, 3), (5, 3)]),
    ((5, 3), None, "x", None, [(0, 0), (0, 3), (5, 3)]),
    ((5, 3), "x", "y", None, [(0, 0), (5, 0), (5, 3)]),
    ((5, 3), "x", "x", None, [(0, 0), (2.5, 0), (2.5, 3), (5, 3)]),
    ((5, 3), "x", "x", -1, [(0, 0), (-1, 0), (-1, 3), (5, 3)]),
    ((5, 3), "y", "y", None, [(0, 0), (0, 1.5), (5, 1.5), (5, 3)]),
])
def test_waypoints_take_the_fewest_turns(end, first, last, middle, expected):
    assert route.waypoints((0, 0), end, first, last, middle) == expected


@pytest.mark.parametrize("end, first, last, middle, message", [
    ((5, 0), "y", None, None, "cannot leave along y"),
    ((5, 3), "x", None, 2, "middle is only for"),
    ((5, 3), "z", None, None, "first must be 'x', 'y' or None"),
    ((0, 0), None, None, None, "has no length"),
])
def test_bad_waypoints_fail(end, first, last, middle, message):
    with pytest.raises(RouteError, match=message):
        route.waypoints((0, 0), end, first, last, middle)


def test_legs_are_rectangles_with_square_ends():
    assert route.segments([(0, 0), (5, 0), (5, 3)], 0.5) == [(-0.25, -0.25, 5.25, 0.25), (4.75, -0.25, 5.25, 3.25)]


def test_diagonal_leg_is_refused():
    with pytest.raises(RouteError, match=r"leg 2 of the Metal2 route, from \(5, 0\) to \(6, 3\), is not Manhattan"):
        route.segments([(0, 0), (5, 0), (6, 3)], 0.5, "Metal2")
    with pytest.raises(RouteError, match="not Manhattan"):
        route.plan((0, 0), (6, 3), "Metal2", through=[(5, 0)])
    with pytest.raises(RouteError, match="not Manhattan"):
        route.plan((0, 0), (6, 3), "Metal2", through=[])


def test_plan_puts_a_stack_on_a_pin_of_another_metal():
    head = Pin("A", "Metal1", (2.2, -0.43, 4.16, -0.13), "resistor")
    found = route.plan(head, (-2.0, -3.0), "Metal3", dc_current=0.5, rf_current=1.0, first="x", last="x")
    assert found.turns == 2 and found.width == route.wire_width("Metal3", 0.5, 1.0)
    (pin, box, arrays), = found.stacks
    assert pin == head and box == head.box
    assert [array.via for array in arrays] == ["Via1", "Via2"]
    assert all(array.count == route.via_array(array.via, head.box).count for array in arrays)
    assert found.points[0] == head.centre
    with pytest.raises(RouteError, match="pin resistor.A: Via1 array of 5 cuts carries 2 mA"):
        route.plan(head, (-2.0, -3.0), "Metal3", dc_current=2.5)
    with pytest.raises(RouteError, match="unknown metal 'Poly'"):
        route.plan(Pin("A", "Poly", head.box), (-2.0, -3.0), "Metal3")


def test_leg_close_to_its_landing_is_filled():
    head = Pin("B", "Metal1", (2.2, 2.13, 4.16, 2.43))
    found = route.plan(head, (9.0, 2.78), "Metal2", dc_current=0.5, rf_current=1.0, first="y")
    assert found.boxes == [(2.9, 2.0, 3.46, 3.06), (2.9, 2.5, 9.28, 3.06)]
    assert found.fills == [(2.9, 2.43, 4.16, 2.5)]
    far = route.plan(head, (9.0, 2.28 + 1.0), "Metal2", dc_current=0.5, rf_current=1.0, first="y")
    assert far.fills == []


def test_shapes_close_corner_to_corner_are_refused():
    space = kit().rule("Mn_b")
    assert route.fills([(0, 0, 1, 1), (1 + space, 1 + space, 2, 2)], "Metal2") == []
    with pytest.raises(RouteError, match="corner to corner"):
        route.fills([(0, 0, 1, 1), (1.1, 1.1, 2, 2)], "Metal2")


def test_wide_metal_takes_the_wide_space():
    assert route.minimum_space("Metal2", 0.2) == kit().rule("Mn_b")
    assert route.minimum_space("Metal2", 1.0) == kit().rule("Mn_e")
    assert route.minimum_space("TopMetal2", 6.0) == kit().rule("TM2_bR")


# PLACING AND ROUTING IN KLAYOUT

def test_placed_pins_are_read_back(probe):
    report, _ = probe
    assert {net: metal for net, (metal, _) in report["pins"].items()} == {"A": "Metal1", "B": "Metal1", "VSS": "Metal1"}
    low = report["pins"]["A"][1]
    high = report["pins"]["B"][1]
    rail = report["pins"]["VSS"][1]
    assert rail[3] < low[1] < low[3] < high[1]


def test_turned_and_mirrored_placements_move_their_pins(probe):
    report, _ = probe
    for net, (metal, (x1, y1, x2, y2)) in report["pins"].items():
        # 90 degrees about the origin, then 30 um along x
        assert report["turned"][net] == [metal, pytest.approx([30 - y2, x1, 30 - y1, x2])]
        # mirrored about the x axis, then 20 um down
        assert report["mirrored"][net] == [metal, pytest.approx([x1, -20 - y2, x2, -20 - y1])]


def test_probe_routes(probe):
    report, layout = probe
    turns, width, boxes_drawn, stacks = report["routes"]["straight"]
    assert (turns, width, stacks) == (0, route.wire_width("Metal2", rf_current=1.0), [1])
    turns, width, points, counts = report["routes"]["one_turn"]
    assert turns == 1 and width == route.wire_width("Metal3", dc_current=1.0)
    assert points[0][1] == points[1][1] and points[1][0] == points[2][0]
    head = report["pins"]["B"][1]
    assert counts == [route.via_array("Via1", tuple(head)).count]
    turns, width, points, stacks = report["routes"]["two_turns"]
    assert turns == 2 and width == route.minimum_width("Metal4") and stacks == [3]
    assert points[0][0] == points[1][0] and points[2][0] == points[3][0]

    top = layout.cell("probe")
    assert len(boxes(layout, top, "Via3")) == route.via_array("Via3", tuple(report["turned"]["A"][1])).count


@pytest.mark.parametrize("name, message", [
    ("missing_pin", "has no pin 'C'; its pins are A, B, VSS"),
    ("unknown_metal", "unknown metal 'Metal6'"),
    ("diagonal", "is not Manhattan"),
    ("rotation", "rotation must be one of"),
    ("parameter", "segmented_resistor has no parameter 'taps'"),
    ("primitive", "no primitive 'no_such_primitive'"),
    ("narrow", "width 0.49 um on Metal2 is under the 0.5 um"),
    ("overload", "Via1 array of 5 cuts carries 2 mA, under the 5 mA asked"),
])
def test_probe_refusals(probe, name, message):
    report, _ = probe
    assert report["errors"][name] and message in report["errors"][name], report["errors"][name]


def test_refused_placement_leaves_no_cell(probe):
    report, _ = probe
    assert "width" in report["errors"]["bad_child"]
    assert [name for name in report["cells"] if name.startswith("probe_")] == [
        "probe_segmented_resistor_1", "probe_segmented_resistor_2", "probe_segmented_resistor_3"]


# CELLS

def test_route_pair_ports_and_routes(built):
    layout = load(built["route_pair"])
    top = layout.cell("route_pair")
    found = ports(layout, top)
    assert set(found) == {("A", "Metal3"), ("B", "Metal3"), ("VSS", "Metal1")}

    outline = db.DBox()
    for instance in top.each_inst():
        outline += instance.dbbox()
    assert found[("A", "Metal3")].right < outline.left and found[("B", "Metal3")].left > outline.right

    current = {key: route_pair.PARAMS[key] for key in ("dc_current", "rf_current")}
    join = route.wire_width(route_pair.JOIN, **current)
    lead = route.wire_width(route_pair.LEADS, **current)
    assert found[("A", "Metal3")].width() == pytest.approx(lead, rel=0.01)
    assert len(legs(layout, top, route_pair.JOIN, join)) == 3
    assert len(legs(layout, top, route_pair.LEADS, lead)) == 2

    _, head, _ = child_heads(layout, top)
    via1 = route.via_array("Via1", as_tuple(head)).count
    via2 = route.via_array("Via2", as_tuple(head)).count
    assert len(boxes(layout, top, "Via1")) == 4 * via1
    assert len(boxes(layout, top, "Via2")) == 2 * via2


def test_route_turns_ports_and_routes(built):
    layout = load(built["route_turns"])
    top = layout.cell("route_turns")
    found = ports(layout, top)
    assert set(found) == {("A", "Metal2"), ("B", "Metal2"), ("VSS", "Metal1")}

    rail, low, high = child_heads(layout, top)
    offset = route_turns.PARAMS["offset"]
    assert found[("A", "Metal2")].center().y == pytest.approx(low.center().y - offset, abs=GRID)
    assert found[("B", "Metal2")].center().y == pytest.approx(high.center().y + offset, abs=GRID)
    assert as_tuple(found[("VSS", "Metal1")]) == pytest.approx(as_tuple(rail))

    width = route.wire_width(route_turns.METAL, route_turns.PARAMS["dc_current"], route_turns.PARAMS["rf_current"])
    assert found[("A", "Metal2")].width() == pytest.approx(width, rel=0.01)
    # three legs for A's two turns and two for B's one
    assert len(legs(layout, top, route_turns.METAL, width)) == 5
    assert len(boxes(layout, top, "Via1")) == 2 * route.via_array("Via1", as_tuple(low)).count


def test_via_stack_ports_and_arrays(built):
    layout = load(built["via_stack"])
    top = layout.cell("via_stack")
    found = ports(layout, top)
    assert {("A", "Metal1"), ("B", "TopMetal2"), ("VSS", "Metal1")} <= set(found)
    # a cut on every via level from Metal1 up, and the TopMetal2 lead as wide as its current needs
    low = found["B", "TopMetal2"]
    for via in route.VIAS:
        assert len(boxes(layout, top, via)) >= 1, via
    width = route.wire_width("TopMetal2", via_stack.PARAMS["dc_current"], via_stack.PARAMS["rf_current"])
    assert low.height() == pytest.approx(width, rel=0.01)


def connectivity(layout, cell):
    """Nets of CELL's metal stack, with the kit's layers by name."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    metals = [extractor.make_layer(layout.layer(*kit().layer(metal)), metal) for metal in route.STACK]
    vias = [extractor.make_layer(layout.layer(*kit().layer(via)), via) for via in route.VIAS]
    for metal in metals:
        extractor.connect(metal)
    for index, via in enumerate(vias):
        extractor.connect(metals[index], via)
        extractor.connect(via, metals[index + 1])
    extractor.extract_netlist()
    return extractor, metals


def test_via_stack_joins_the_top_port_to_the_resistor(built, tmp_path):
    layout = load(built["via_stack"])
    top = layout.cell("via_stack")
    port = ports(layout, top)["B", "TopMetal2"].center()
    head = child_heads(layout, top)[-1].center()  # the upper head, B
    extractor, metals = connectivity(layout, top)
    upper = extractor.probe_net(metals[-1], port)
    bottom = extractor.probe_net(metals[0], head)
    assert bottom is not None and upper is not None and bottom.cluster_id == upper.cluster_id

    # without the TopVia2 cut the same check finds two nets
    top.shapes(layer(layout, kit().layer("TopVia2"))).clear()
    extractor, metals = connectivity(layout, top)
    assert extractor.probe_net(metals[-1], port).cluster_id != extractor.probe_net(metals[0], head).cluster_id


@pytest.mark.parametrize("cell", ["route_pair", "route_turns", "via_stack"])
def test_kit_lvs_matches(built, tmp_path, cell):
    netlist = tmp_path / f"{cell}.cdl"
    netlist.write_text(schematic(cell, cdl=True))
    extracted = kit_lvs(built[cell], netlist, cell, tmp_path / "lvs").read_text()
    width = {"route_pair": route_pair, "route_turns": route_turns, "via_stack": via_stack}[cell].PARAMS["width"]
    devices = [line for line in extracted.splitlines() if " rppd " in line]
    assert devices and all(f" w={width:g}u " in line for line in devices), extracted


# NETLISTS AND PARAMETERS

@pytest.mark.parametrize("cell", ["route_pair", "route_turns", "via_stack"])
def test_committed_netlist_is_the_generators(cell):
    assert (CELLS / f"{cell}.spice").read_text() == schematic(cell)


def test_netlists_keep_the_documented_ports():
    assert ".subckt route_pair A B VSS\n" in schematic("route_pair")
    assert ".subckt route_turns A B VSS\n" in schematic("route_turns")
    assert ".subckt via_stack A B VSS\n" in schematic("via_stack")
    assert "\nR1 A mid VSS rppd " in schematic("route_pair", cdl=True)


@pytest.mark.parametrize("module, change, message", [
    (route_pair, {"width": 0.45}, "route_pair width 0.45 um is under"),
    (route_pair, {"length": 0.45}, "route_pair length 0.45 um is under"),
    (route_pair, {"width": "2"}, "route_pair width must be a number"),
    (route_pair, {"length": 2.001}, "route_pair length 2.001 um is off"),
    (route_pair, {"dc_current": -1.0}, "dc_current must be a number of mA"),
    (route_pair, {"rf_current": math.inf}, "rf_current must be a number of mA"),
    (route_turns, {"offset": 0.0}, "route_turns offset 0.0 um is under"),
    (route_turns, {"width": 0.4}, "route_turns width 0.4 um is under"),
    (route_turns, {"rf_current": None}, "rf_current must be a number of mA"),
    (via_stack, {"width": 0.45}, "via_stack width 0.45 um is under"),
    (via_stack, {"length": 8.002}, "via_stack length 8.002 um is off"),
    (via_stack, {"dc_current": -0.1}, "dc_current must be a number of mA"),
])
def test_bad_parameters_fail(module, change, message):
    values = {**module.PARAMS, **change}
    with pytest.raises(ValueError, match=re.escape(message)):
        module.schematic(**values)
    with pytest.raises(ValueError, match=re.escape(message)):
        module.draw(None, **values)


def test_current_past_the_stack_is_refused():
    # a 3 um landing holds one TopVia2 cut, which carries 10 mA
    route.plan_stack("Metal1", "TopMetal2", (0.0, 0.0, 3.0, 3.0), 10.0)
    with pytest.raises(RouteError, match="TopVia2 array of 1 cuts carries 10 mA, under the 11 mA asked"):
        route.plan_stack("Metal1", "TopMetal2", (0.0, 0.0, 3.0, 3.0), 11.0)