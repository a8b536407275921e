import re
import subprocess
import sys

import klayout.db as db
import pytest

from lodestep import ring_check
from lodestep.kit import kit
from lodestep.netlist import ROOT
from lodestep.primitives import guard_ring
from lodestep.ring_check import RingError, check

ALLOWED = guard_ring.PARAMS["gap_width"]
BOX = (40.0, 20.0)  # um, the guard ring's inner box
ISOLBOX = (2.0, 2.0, 38.0, 18.0)  # um, outer NWell; nBuLay sits 0.4 um inside it


def shapes(layout, cell, name, *boxes):
    index = layout.layer(*kit().layer(name))
    for box in boxes:
        cell.shapes(index).insert(db.DBox(*box))


def isolbox(layout, cell, x=0.0, y=0.0):
    x1, y1, x2, y2 = ISOLBOX
    shapes(layout, cell, "NWell", (x + x1, y + y1, x + x2, y + y2))
    shapes(layout, cell, "nBuLay", (x + x1 + 0.4, y + y1 + 0.4, x + x2 - 0.4, y + y2 - 0.4))


def ring(layout, cell, x=0.0, y=0.0, label="VSS", label_layer="Metal1.pin", skip=(), **change):
    """The guard ring generator's shapes and its VSS label, with the box's lower left corner at (x, y)."""
    values = {**guard_ring.PARAMS, "width": BOX[0], "height": BOX[1], **change}
    drawn, pin = guard_ring.geometry(**values)
    for name, boxes in drawn.items():
        if name not in skip:
            shapes(layout, cell, name, *[(x + x1, y + y1, x + x2, y + y2) for x1, y1, x2, y2 in boxes])
    if label:
        middle = db.DPoint(x + (pin[0] + pin[2]) / 2, y + (pin[1] + pin[3]) / 2)
        cell.shapes(layout.layer(*kit().layer(label_layer))).insert(db.DText(label, db.DTrans(middle - db.DPoint())))
    return drawn


def write(path, *parts):
    """A layout with one top cell holding PARTS, each a function of (layout, cell)."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for part in parts:
        part(layout, top)
    layout.write(str(path))
    return path


def passes(path, **options):
    lines = check(path, **options)
    assert lines and all("contacted to Metal1 labelled VSS" in line for line in lines), lines
    return lines


def fails(path, message, **options):
    with pytest.raises(RingError, match=re.escape(message)) as error:
        check(path, **options)
    return str(error.value)


def ringed(**change):
    return lambda layout, cell: ring(layout, cell, **change)


# RINGS THAT PASS

def test_closed_ring_passes(tmp_path):
    lines = passes(write(tmp_path / "closed.gds", isolbox, ringed(gap_width=0)))
    assert lines == ["isolbox at (2.4, 2.4) um: closed p+ ring, contacted to Metal1 labelled VSS"]


def test_signed_off_ring_passes(tmp_path, draw):
    """The guard_ring generator's own layout of PARAMS with an isolbox added in its box."""
    source = draw(tmp_path / "guard_ring.gds", cell="guard_ring")
    layout = db.Layout()
    layout.read(str(source))
    isolbox(layout, layout.top_cell())
    layout.write(str(tmp_path / "ringed.gds"))
    assert passes(tmp_path / "ringed.gds") == [
        f"isolbox at (2.4, 2.4) um: p+ ring with a {ALLOWED:g} um gap, contacted to Metal1 labelled VSS"]


@pytest.mark.parametrize("layer", ["Metal1.drawing", "Metal1.pin", "Metal1.text"])
def test_label_on_any_metal1_purpose_passes(tmp_path, layer):
    passes(write(tmp_path / "label.gds", isolbox, ringed(label_layer=layer)))


def test_ring_in_a_placed_cell_passes(tmp_path):
    def placed(layout, top):
        child = layout.create_cell("child")
        isolbox(layout, child)
        ring(layout, child)
        top.insert(db.DCellInstArray(child.cell_index(), db.DCplxTrans(1.0, 90, False, db.DVector(100.0, -50.0))))

    assert passes(write(tmp_path / "placed.gds", placed)) == [
        "isolbox at (82.4, -47.6) um: p+ ring with a 3 um gap, contacted to Metal1 labelled VSS"]


def test_switch_inside_a_ring_passes(tmp_path, draw):
    """The rf_switch generator's isolbox, its own taps beside it, and a closed ring around the whole cell."""
    switch = draw(tmp_path / "rf_switch.gds", cell="rf_switch")
    layout = db.Layout()
    layout.read(str(switch))
    alone = tmp_path / "alone.gds"
    layout.write(str(alone))
    fails(alone, "isolbox at (-0.65, -0.65) um: no p+ ring around it")

    frame = layout.top_cell().dbbox().enlarged(1.0)
    ring(layout, layout.top_cell(), frame.left, frame.bottom, width=frame.width(), height=frame.height(), gap_width=0)
    layout.write(str(tmp_path / "ringed.gds"))
    assert passes(tmp_path / "ringed.gds") == ["isolbox at (-0.65, -0.65) um: closed p+ ring, contacted to Metal1 labelled VSS"]


# RINGS THAT FAIL

def test_missing_ring_fails(tmp_path):
    fails(write(tmp_path / "bare.gds", isolbox), "isolbox at (2.4, 2.4) um: no p+ ring around it")


@pytest.mark.parametrize("gap, allowed, passed", [
    (ALLOWED + 0.005, None, False),
    (ALLOWED, None, True),
    (ALLOWED - 0.005, None, True),
    (1.005, 1.0, False),
    (1.0, 1.0, True),
    (1.005, 1.005, True),
    (1.0, 0.999, False),
])
def test_gap_against_the_allowed_one(tmp_path, gap, allowed, passed):
    path = write(tmp_path / "gap.gds", isolbox, ringed(gap_width=gap, gap_centre=12.5))
    if passed:
        assert f"with a {gap:g} um gap" in passes(path, gap=allowed)[0]
    else:
        limit = ALLOWED if allowed is None else allowed
        message = f"isolbox at (2.4, 2.4) um: its p+ ring is cut by a gap of {gap:g} um, over the allowed {limit:g} um"
        fails(path, message, gap=allowed)


@pytest.mark.parametrize("side, centre", [("bottom", 0.5), ("left", 19.0), ("right", 10.0)])
def test_wide_gap_on_any_side_fails(tmp_path, side, centre):
    path = write(tmp_path / "gap.gds", isolbox, ringed(gap_side=side, gap_width=1.0, gap_centre=centre))
    assert "with a 1 um gap" in passes(path)[0]
    fails(path, "cut by a gap of 1 um, over the allowed 0.995 um", gap=0.995)


@pytest.mark.parametrize("label, label_layer", [("VDD", "Metal1.pin"), ("vss", "Metal1.pin"), ("VSS", "Metal2.pin"),
                                                ("VSS", "Activ.pin"), (None, None)])
def test_ring_without_vss_label_fails(tmp_path, label, label_layer):
    fails(write(tmp_path / "label.gds", isolbox, ringed(label=label, label_layer=label_layer)),
          "isolbox at (2.4, 2.4) um: its ring's Metal1 carries no VSS label")


def test_vss_label_on_other_metal1_fails(tmp_path):
    def beside(layout, cell):
        shapes(layout, cell, "Metal1", (10.0, -3.0, 12.0, -2.0))
        cell.shapes(layout.layer(*kit().layer("Metal1.pin"))).insert(db.DText("VSS", db.DTrans(db.DVector(11.0, -2.5))))

    fails(write(tmp_path / "beside.gds", isolbox, ringed(label=None), beside), "its ring's Metal1 carries no VSS label")


def test_ring_without_psd_fails(tmp_path):
    fails(write(tmp_path / "psd.gds", isolbox, ringed(skip=("pSD",))), "its ring's Activ is not covered by pSD")

    def short(layout, cell):
        drawn = ring(layout, cell, skip=("pSD",))
        shapes(layout, cell, "pSD", *drawn["pSD"][1:])

    fails(write(tmp_path / "part.gds", isolbox, short), "its ring's Activ is not covered by pSD at (20, -0.5) um")


def test_ring_in_nwell_fails(tmp_path):
    well = lambda layout, cell: shapes(layout, cell, "NWell", (-5.0, -5.0, 45.0, -0.5))
    fails(write(tmp_path / "well.gds", isolbox, ringed(), well), "its ring's Activ lies in NWell")


def test_ring_without_contacts_fails(tmp_path):
    fails(write(tmp_path / "contacts.gds", isolbox, ringed(skip=("Cont",))), "its ring's Activ has no contacts")


def test_ring_without_metal1_fails(tmp_path):
    fails(write(tmp_path / "metal.gds", isolbox, ringed(skip=("Metal1",))), "its ring's contacts have no Metal1")


def test_metal1_cut_wider_than_the_allowed_gap_fails(tmp_path):
    """Activ closed, Metal1 cut 3.005 um wide in the left side."""
    def cut(layout, cell):
        ring(layout, cell, gap_width=0)
        metal = layout.layer(*kit().layer("Metal1"))
        kept = db.Region(cell.begin_shapes_rec(metal)) - db.Region(db.DBox(-2.0, 5.0, 0.0, 8.005).to_itype(layout.dbu))
        cell.shapes(metal).clear()
        cell.shapes(metal).insert(kept)

    fails(write(tmp_path / "metal.gds", isolbox, cut),
          "its ring's Activ is not contacted to a Metal1 ring (a gap of 3.005 um in its Metal1, over the allowed 3 um)")


def test_closed_loop_beside_the_isolbox_is_no_ring(tmp_path):
    """A ring with a wide gap and a small closed p+ loop on its corner: the loop's hole holds no isolbox."""
    def loop(layout, cell):
        outer, inner = db.DBox(-5.0, -5.0, -0.5, -0.5), db.DBox(-4.0, -4.0, -1.5, -1.5)
        frame = db.Region(outer.to_itype(0.001)) - db.Region(inner.to_itype(0.001))
        for name in ("Activ", "pSD"):
            cell.shapes(layout.layer(*kit().layer(name))).insert(frame)

    fails(write(tmp_path / "loop.gds", isolbox, ringed(gap_width=10.0), loop),
          "its p+ ring is cut by a gap of 10 um, over the allowed 3 um")


def test_ring_too_small_for_the_isolbox_fails(tmp_path):
    fails(write(tmp_path / "small.gds", isolbox, lambda layout, cell: ring(layout, cell, 5.0, 5.0, width=10.0, height=10.0,
                                                                            gap_centre=5.0)),
          "no p+ ring around it")


# SEVERAL ISOLBOXES AND RINGS

@pytest.mark.parametrize("ringed_x, bare_x", [(0.0, 60.0), (60.0, 0.0)])
def test_the_isolbox_without_a_ring_is_named(tmp_path, ringed_x, bare_x):
    def parts(layout, cell):
        isolbox(layout, cell, ringed_x)
        ring(layout, cell, ringed_x)
        isolbox(layout, cell, bare_x)

    message = fails(write(tmp_path / "two.gds", parts), f"isolbox at ({bare_x + 2.4:g}, 2.4) um: no p+ ring around it")
    assert f"({ringed_x + 2.4:g}, 2.4)" not in message


def test_both_isolboxes_without_rings_are_named(tmp_path):
    def parts(layout, cell):
        isolbox(layout, cell)
        isolbox(layout, cell, 60.0)

    message = fails(write(tmp_path / "two.gds", parts), "isolbox at (2.4, 2.4) um: no p+ ring around it")
    assert "isolbox at (62.4, 2.4) um: no p+ ring around it" in message


@pytest.mark.parametrize("inner, outer", [({"gap_width": 6.0}, {"gap_width": 0}), ({"gap_width": 0}, {"gap_width": 6.0})])
def test_the_fitting_ring_of_two_is_found(tmp_path, inner, outer):
    """Two rings, one with a gap past the allowed one, in both orders."""
    def parts(layout, cell):
        isolbox(layout, cell)
        ring(layout, cell, **inner)
        ring(layout, cell, -5.0, -5.0, width=BOX[0] + 10, height=BOX[1] + 10, gap_centre=25.0, **outer)

    passes(write(tmp_path / "two.gds", parts))


@pytest.mark.parametrize("inner, outer", [({"label": None}, {"label": "VSS"}), ({"label": "VSS"}, {"label": None})])
def test_a_labelled_ring_of_two_is_found(tmp_path, inner, outer):
    def parts(layout, cell):
        isolbox(layout, cell)
        ring(layout, cell, gap_width=0, **inner)
        ring(layout, cell, -5.0, -5.0, width=BOX[0] + 10, height=BOX[1] + 10, gap_width=0, **outer)

    passes(write(tmp_path / "two.gds", parts))


# BAD INPUT

def test_missing_layout_fails(tmp_path):
    fails(tmp_path / "none.gds", "does not exist")


def test_garbled_layouts_fail(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream \xff\xfe" * 20)
    fails(garbled, "does not read")

    text = tmp_path / "text.gds"
    text.write_text("isolbox\n")
    fails(text, "does not read")

    whole = write(tmp_path / "whole.gds", isolbox, ringed()).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[:len(whole) // 2])
    fails(cut, "does not read")


def test_empty_layouts_fail(tmp_path):
    nothing = tmp_path / "nothing.gds"
    nothing.write_bytes(b"")
    with pytest.raises(RingError):
        check(nothing)

    fails(write(tmp_path / "empty.gds"), "is empty")
    db.Layout().write(str(tmp_path / "cellless.gds"))
    fails(tmp_path / "cellless.gds", "is empty")


def test_layout_without_isolbox_fails(tmp_path):
    fails(write(tmp_path / "ring.gds", ringed()), "holds no isolbox (no nBuLay in top)")


def test_two_top_cells_fail(tmp_path):
    def second(layout, cell):
        isolbox(layout, layout.create_cell("other"))

    fails(write(tmp_path / "two.gds", isolbox, ringed(), second), "has 2 top cells")


@pytest.mark.parametrize("gap", [-0.005, float("nan"), float("inf"), "3", True])
def test_bad_allowed_gap_fails(tmp_path, gap):
    path = write(tmp_path / "closed.gds", isolbox, ringed())
    fails(path, "the allowed route gap must be a number of um of at least 0", gap=gap)


# COMMAND LINE

def command(*arguments):
    return subprocess.run([sys.executable, "-m", "lodestep.ring_check", *map(str, arguments)], capture_output=True,
                          text=True, cwd=ROOT, timeout=60)


def test_command_prints_what_it_found(tmp_path):
    done = command(write(tmp_path / "ring.gds", isolbox, ringed()))
    assert done.returncode == 0, done.stderr
    assert done.stdout == "isolbox at (2.4, 2.4) um: p+ ring with a 3 um gap, contacted to Metal1 labelled VSS\n"


def test_command_fails_in_one_line(tmp_path):
    path = write(tmp_path / "ring.gds", isolbox, ringed())
    done = command(path, "--gap", 2.995)
    assert done.returncode != 0 and done.stdout == ""
    assert done.stderr == ("lodestep.ring_check: isolbox at (2.4, 2.4) um: its p+ ring is cut by a gap of 3 um, "
                           "over the allowed 2.995 um\n")

    for arguments in ([tmp_path / "none.gds"], [path, "--gap", "wide"], [path, "--gap", "-1"]):
        done = command(*arguments)
        assert done.returncode != 0 and done.stdout == "", arguments
        assert len(done.stderr.strip().splitlines()) == 1, done.stderr


def test_main_returns_on_success(tmp_path, capsys):
    ring_check.main([str(write(tmp_path / "ring.gds", isolbox, ringed(gap_width=0)))])
    assert capsys.readouterr().out == "isolbox at (2.4, 2.4) um: closed p+ ring, contacted to Metal1 labelled VSS\n"
