import klayout.db as db
import pytest

from lodestep import ind_xor
from lodestep.ind_xor import XorError, check
from lodestep.kit import kit
from lodestep.primitives import ls_trace

W, S, D = (ls_trace.PARAMS[name] for name in ("w", "s", "d"))


@pytest.fixture(scope="module")
def loop(tmp_path_factory, draw):
    return draw(tmp_path_factory.mktemp("loop") / "ls_trace.gds")


def edit(source, target, change):
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.top_cell())
    layout.write(str(target))
    return target


def index(layout, name):
    return layout.layer(*kit().layer(name))


def passes(path, **options):
    results = check(path, **options)
    assert len(results) == 1
    line, passed = results[0]
    assert passed and line.endswith(": matches"), line
    return line


def fails(path):
    results = check(path)
    assert len(results) == 1
    line, passed = results[0]
    assert not passed
    return line


# CLEAN LOOPS

def test_clean_loops_pass(loop, draw, tmp_path):
    assert f"w = {W:g} um, s = {S:g} um, d = {D:g} um" in passes(loop)
    small = draw(tmp_path / "small.gds", w=2.0, d=15.48)
    assert "w = 2 um, s = 2.1 um, d = 15.48 um" in passes(small)


@pytest.mark.parametrize("angle, mirror, x, y", [(90, False, 120.5, -40.0), (270, True, -33.0, 77.25)])
def test_turned_loop_passes(loop, tmp_path, angle, mirror, x, y):
    def place(layout, top):
        bit = layout.create_cell("bit")
        bit.insert(db.DCellInstArray(top.cell_index(), db.DCplxTrans(1.0, angle, mirror, db.DVector(x, y))))

    line = passes(edit(loop, tmp_path / "bit.gds", place))
    assert f"axis at ({x:g}, {y:g}) um" in line


# FAULTS

def bar(name):
    def change(layout, top):
        top.shapes(index(layout, name)).insert(db.DBox(-4.1, 4.0, 4.1, 7.0))
    return change


def short_lead(layout, top):
    """The loop 1 um nearer the port plane, leads cut to suit, marker as drawn."""
    metal = index(layout, "TopMetal2")
    top.shapes(metal).clear()
    for points in ls_trace.metal(W, S, D):
        if min(y for _, y in points) >= ls_trace.LEAD:
            moved = [(x, y - 1) for x, y in points]
        else:
            moved = [(x, y - 1 if y == ls_trace.LEAD + W else y) for x, y in points]
        top.shapes(metal).insert(db.DPolygon([db.DPoint(x, y) for x, y in moved]))


def short_marker(layout, top):
    marker = top.shapes(index(layout, "IND"))
    box = next(iter(marker.each())).dbbox()
    marker.clear()
    marker.insert(db.DBox(box.left, box.bottom, box.right, box.top - 5.0))


def one_pin(layout, top):
    pins = top.shapes(index(layout, "IND.pin"))
    pins.erase(next(iter(pins.each())))


def narrow_pins(layout, top):
    pins = top.shapes(index(layout, "IND.pin"))
    boxes = [shape.dbbox() for shape in pins.each()]
    pins.clear()
    for box in boxes:
        pins.insert(db.DBox(box.left + 0.75, box.bottom, box.right - 0.75, box.top))


@pytest.mark.parametrize("change, message", [
    (bar("TopMetal2"), f"TopMetal2 {ind_xor.DIFFERS} by 6.6 um2"),
    (short_lead, f"TopMetal2 {ind_xor.DIFFERS}"),
    (bar("TopMetal1"), "TopMetal1 inside the marker, 24.6 um2"),
    (bar("TopVia2"), "TopVia2 inside the marker"),
    (short_marker, "um2 of the generator's loop outside it"),
    (one_pin, "holds 1 IND.pin shapes, not two"),
    (narrow_pins, "which the generator refuses"),
], ids=["metal_bar", "short_lead", "top_metal1_bar", "via_bar", "short_marker", "one_pin", "narrow_pins"])
def test_fault_fails(loop, tmp_path, change, message):
    assert message in fails(edit(loop, tmp_path / "fault.gds", change))


def test_command_line(loop, tmp_path, capsys):
    ind_xor.main([str(loop)])
    assert capsys.readouterr().out.strip().endswith(": matches")
    with pytest.raises(SystemExit) as stop:
        ind_xor.main([str(edit(loop, tmp_path / "bar.gds", bar("TopMetal2")))])
    assert str(stop.value.code).startswith("lodestep.ind_xor: 1 of 1 IND markers")
    assert ind_xor.DIFFERS in capsys.readouterr().out


# NOTHING JUDGED

def test_missing_layout_fails(tmp_path):
    with pytest.raises(XorError, match="does not exist"):
        check(tmp_path / "none.gds")


def test_unreadable_layout_fails(tmp_path):
    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    with pytest.raises(XorError, match="does not read"):
        check(text)


def test_layout_without_marker_fails(loop, tmp_path):
    bare = edit(loop, tmp_path / "bare.gds", lambda layout, top: top.shapes(index(layout, "IND")).clear())
    with pytest.raises(XorError, match="holds no IND marker"):
        check(bare)
    with pytest.raises(SystemExit) as stop:
        ind_xor.main([str(bare)])
    assert str(stop.value.code).startswith("lodestep.ind_xor: ")
