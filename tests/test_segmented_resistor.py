from pathlib import Path

import klayout.db as db
import pytest

from lodestep import bit
from lodestep.kit import kit
from lodestep.kit_lvs import run
from lodestep.netlist import schematic
from lodestep.primitives import parameters
from lodestep.primitives import segmented_resistor as cell
from lodestep.spice import SimulationError

CELL = Path(__file__).resolve().parent.parent / "cells" / "segmented_resistor.spice"
SERIES = {"connection": "series", "segments": 3, "width": 1.0, "length": 2.0}
SHUNT = {"connection": "chain", "groups": "4x0.92x2;18x0.51x1;12x0.5x1"}  # Rp and both trim segments
EQUAL = {"connection": "chain", "groups": "2x1x2;2x1x2;2x1x2"}
DBU = 0.001


def test_default_is_the_design_point_rs():
    rs = bit.load()["rs"]
    assert (cell.PARAMS["segments"], cell.PARAMS["width"], cell.PARAMS["length"]) == \
        (rs["segments"], rs["width"], rs["length"])
    assert cell.nominal_ohms(**cell.PARAMS) == pytest.approx(12.6, rel=0.01)


def test_nominal_from_sheet_and_heads():
    assert cell.segment_ohms(5.0, 0.6) == pytest.approx(31.2 + 14.0)
    assert cell.nominal_ohms(**SERIES) == pytest.approx(3 * (520.0 + 70.0))


def test_default_cell_at_tt(tmp_path):
    measured = cell.measure(tmp_path, "tt", CELL)
    assert cell.agrees(measured, **cell.PARAMS), measured


def test_series_at_tt(tmp_path):
    measured = cell.measure(tmp_path, "tt", **SERIES)
    assert cell.agrees(measured, **SERIES), measured


@pytest.mark.parametrize("factor", [1.031, 0.969, 2.0, 0.5])
def test_value_past_the_tolerance_fails(factor):
    assert not cell.agrees(factor * cell.nominal_ohms(**cell.PARAMS), **cell.PARAMS)


def test_value_inside_the_tolerance_passes():
    nominal = cell.nominal_ohms(**cell.PARAMS)
    assert cell.agrees(1.029 * nominal, **cell.PARAMS) and cell.agrees(0.971 * nominal, **cell.PARAMS)


def test_series_parallel_swap_fails():
    swapped = {**cell.PARAMS, "connection": "series"}
    assert not cell.agrees(cell.nominal_ohms(**swapped), **cell.PARAMS)
    assert not cell.agrees(cell.nominal_ohms(**cell.PARAMS), **swapped)


def test_parallel_ports_and_segments():
    text = schematic("segmented_resistor")
    assert ".subckt segmented_resistor A B VSS\n" in text
    assert text.count(" A B VSS rppd w=5.0u l=0.7u") == 4


def test_series_taps_chain_the_segments():
    context = cell.schematic(**SERIES)
    assert context["ports"] == ["A", "B", "VSS", "T1", "T2"]
    assert context["segments"] == [("A", "T1"), ("T1", "T2"), ("T2", "B")]


@pytest.mark.parametrize("bad", [
    {"connection": "serial"},
    {"connection": "series", "segments": 1},
    {"segments": 0},
    {"width": 0.4},
    {"length": 0.4},
])
def test_bad_parameters_fail(bad):
    values = {**cell.PARAMS, **bad}
    with pytest.raises(ValueError):
        cell.schematic(**values)
    with pytest.raises(ValueError):
        cell.nominal_ohms(**values)
    with pytest.raises(ValueError):
        cell.draw(None, **values)


def test_unknown_override_fails():
    with pytest.raises(KeyError):
        parameters(cell, "taps=3")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SimulationError):
        cell.measure(tmp_path, "tt", tmp_path / "none.spice")


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(KeyError):
        cell.measure(tmp_path, "typical")


# CHAIN

def test_design_groups_are_rp_then_the_trim_bits():
    point = {"rp": {"segments": 2, "width": 4.0, "length": 0.92},
             "trim": {"bit": [{"segments": 1, "width": 18.0, "length": 0.51},
                              {"segments": 1, "width": 12.0, "length": 0.5}]}}
    assert cell.design_groups(point) == SHUNT["groups"]

    point = bit.load()
    tables = [point["rp"], *point["trim"]["bit"]]
    assert cell.parse_groups(cell.design_groups(point)) == [
        (table["width"], table["length"], table["segments"]) for table in tables]


def test_chain_ports_and_segments():
    context = cell.schematic(**{**cell.PARAMS, **SHUNT})
    assert context["ports"] == ["A", "B", "VSS", "T1", "T2"]
    assert context["segments"] == [("A", "T1"), ("A", "T1"), ("T1", "T2"), ("T2", "B")]
    assert context["sizes"] == [(4.0, 0.92), (4.0, 0.92), (18.0, 0.51), (12.0, 0.5)]

    text = schematic("segmented_resistor", **SHUNT)
    assert ".subckt segmented_resistor A B VSS T1 T2\n" in text
    assert text.count(" A T1 VSS rppd w=4.0u l=0.92u") == 2
    assert text.count(" T1 T2 VSS rppd w=18.0u l=0.51u") == 1
    assert text.count(" T2 B VSS rppd w=12.0u l=0.5u") == 1


def test_chain_nominal_adds_the_groups():
    values = {**cell.PARAMS, **SHUNT}
    rp, first, second = cell.segment_ohms(4.0, 0.92) / 2, cell.segment_ohms(18.0, 0.51), cell.segment_ohms(12.0, 0.5)
    assert cell.nominal_ohms(**values) == pytest.approx(rp + first + second)
    assert cell.nominal_ohms(**values, ends=("T1", "T2")) == pytest.approx(first)
    assert cell.nominal_ohms(**values, ends=("B", "T1")) == pytest.approx(first + second)


def test_parallel_and_series_are_chains_of_their_own():
    def chain(groups):
        return cell.nominal_ohms(**{**cell.PARAMS, "connection": "chain", "groups": groups})

    assert chain("5x0.7x4") == pytest.approx(cell.nominal_ohms(**cell.PARAMS))
    assert chain("1x2x1;1x2x1;1x2x1") == pytest.approx(cell.nominal_ohms(**SERIES))


def test_chain_at_tt(tmp_path):
    values = {**cell.PARAMS, **SHUNT}
    measured = cell.measure(tmp_path / "ends", "tt", **SHUNT)
    assert cell.agrees(measured, **values), measured
    section = cell.measure(tmp_path / "section", "tt", ends=("T1", "T2"), **SHUNT)
    assert cell.agrees(section, **values, ends=("T1", "T2")), section
    assert not cell.agrees(section, **values), section


@pytest.mark.parametrize("groups, says", [
    ("", "names no group"),
    ("  ", "names no group"),
    ("4x0.92", "not width x length x segments"),
    ("4x0.92x2;", "not width x length x segments"),
    ("4x0.92x2;18,0.51,1", "not width x length x segments"),
    ("4x0.92x1.5", "not width x length x segments"),
    ("4xx0.92x2", "not width x length x segments"),
    ("nanx0.92x2", "no finite size"),
    ("4x0.92x0", "at least one"),
    ("0.4x0.92x2", "width of at least"),
    ("4x0.45x2", "length of at least"),
    ("4x0.92x2;18x0.51x1;12x0.4x1", "group 3"),
    ("4x0.923x2", "grid"),
])
def test_bad_groups_fail(groups, says):
    values = {**cell.PARAMS, "connection": "chain", "groups": groups}
    for call in (cell.schematic, cell.nominal_ohms, lambda **params: cell.draw(None, **params)):
        with pytest.raises(ValueError, match="groups") as error:
            call(**values)
        assert says in str(error.value)


def test_groups_of_another_connection_fail():
    with pytest.raises(ValueError, match="groups"):
        cell.schematic(**{**cell.PARAMS, "groups": "5x0.7x4"})


def test_limits_are_the_kit_rules():
    rules = kit().rule
    assert cell.limits() == (rules("Rppd_a"), rules("Rppd_e"), rules("grid"))
    with pytest.raises(ValueError, match="width"):
        cell.check("parallel", 4, rules("Rppd_a") - rules("grid"), 1.0)
    with pytest.raises(ValueError, match="grid"):
        cell.check("parallel", 4, 1.0, 1.0 + rules("grid") / 2)


@pytest.mark.parametrize("ends", [("A", "A"), ("A", "VSS"), ("A", "T3"), ("A",)])
def test_bad_ends_fail(ends):
    with pytest.raises(ValueError, match="ends"):
        cell.nominal_ohms(**{**cell.PARAMS, **SHUNT}, ends=ends)


# LAYOUT

def drawn(path):
    """PolyRes boxes left to right, {net: pin box} and {net: {(column, head)}} in um, and the Metal1 region."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(name):
        return db.Region(top.begin_shapes_rec(layout.layer(*kit().layer(name)))).merged()

    bodies = sorted((polygon.bbox().to_dtype(DBU) for polygon in region("PolyRes").each()), key=lambda box: box.left)
    metal = region("Metal1")
    shapes = list(top.shapes(layout.layer(*kit().pin("Metal1"))).each())
    texts = {shape.text.string: shape.text.trans.disp.to_p() for shape in shapes if shape.is_text()}
    pins = {name: shape.box for name, point in texts.items() for shape in shapes
            if shape.is_box() and shape.box.contains(point)}

    # heads that each pin's Metal1 reaches
    contacts = region("Cont").interacting(region("GatPoly"))
    nets = {}
    for name, point in texts.items():
        [polygon] = [polygon for polygon in metal.each() if polygon.inside(point)]
        nets[name] = set()
        for contact in contacts.each():
            if not polygon.inside(contact.bbox().center()):
                continue
            centre = contact.bbox().center().to_dtype(DBU)
            for column, body in enumerate(bodies):
                if body.left <= centre.x <= body.right:
                    nets[name].add((column, "top" if centre.y > body.top else "bottom"))
    return bodies, pins, nets, metal


@pytest.mark.parametrize("values, groups", [
    (SHUNT, SHUNT["groups"]),
    (EQUAL, EQUAL["groups"]),
    ({}, "5x0.7x4"),
    (SERIES, "1x2x1;1x2x1;1x2x1"),
], ids=["shunt", "equal", "parallel", "series"])
def test_row_geometry(tmp_path, draw, values, groups):
    bodies, pins, nets, metal = drawn(draw(tmp_path / "row.gds", cell="segmented_resistor", **values))
    groups = cell.parse_groups(groups)

    # sizes, with a dummy at each end
    wanted = [groups[0][:2], *(group[:2] for group in groups for _ in range(group.segments)), groups[-1][:2]]
    assert len(bodies) == len(wanted)
    for body, (width, length) in zip(bodies, wanted):
        assert body.width() == pytest.approx(width, rel=0.01) and body.height() == pytest.approx(length, rel=0.01)

    # pins on the heads they name
    assert set(pins) == {"A", "B", "VSS", *(f"T{index}" for index in range(1, len(groups)))}
    for pin in pins.values():
        assert (db.Region(pin) - metal).is_empty()
    columns, start = [], 1
    for group in groups:
        columns.append(range(start, start + group.segments))
        start += group.segments
    assert nets["A"] == {(column, "bottom") for column in columns[0]}
    for index in range(1, len(groups)):
        side = "top" if index % 2 == 1 else "bottom"
        assert nets[f"T{index}"] == {(column, side) for column in [*columns[index - 1], *columns[index]]}
    last = "top" if len(groups) % 2 == 1 else "bottom"
    assert nets["B"] == {(column, last) for column in columns[-1]}
    dummies = (0, len(bodies) - 1)
    assert nets["VSS"] == {(column, side) for column in dummies for side in ("bottom", "top")}
    assert pins["VSS"].to_dtype(DBU).top < min(body.bottom for body in bodies)


@pytest.mark.parametrize("values", [SHUNT, EQUAL], ids=["shunt", "equal"])
def test_chain_matches_the_kit_lvs(tmp_path, draw, values):
    layout = draw(tmp_path / "chain.gds", cell="segmented_resistor", **values)
    netlist = tmp_path / "chain.cdl"
    netlist.write_text(schematic("segmented_resistor", cdl=True, **values))
    run(layout, netlist, "segmented_resistor", tmp_path / "lvs")
