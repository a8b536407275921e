import re
from pathlib import Path

import pytest

from lodestep import bit, ind_xor, ring_check
from lodestep.kit_lvs import LvsError, run
from lodestep.netlist import ROOT
from lodestep.primitives import att4db_bit

LAYOUT = ROOT / "build" / "gds" / "att4db_bit.gds"
SWITCHES = 4  # series, shunt and two trim switches, each in its own ring
REPLICAS = 2


def netlist(folder, change=None):
    text = bit.schematic(cdl=True)
    if change:
        changed = change(text)
        assert changed != text
        text = changed
    path = Path(folder) / "att4db_bit.cdl"
    path.write_text(text)
    return path


def test_the_whole_bit_matches_its_full_schematic(tmp_path):
    extracted = run(LAYOUT, netlist(tmp_path), "att4db_bit", tmp_path / "run").read_text()
    assert len(re.findall(r"(?m)^D\S* .* isolbox ", extracted)) == SWITCHES + REPLICAS
    assert len(re.findall(r"(?m)^\S+ .* inductor ", extracted)) == 2


@pytest.mark.parametrize("name, change", [
    ("block_plates_swapped", lambda text: re.sub(r"(?m)^Cblock foot VSS ", "Cblock VSS foot ", text)),
    ("trim_segment_moved", lambda text: re.sub(r"(?m)^(Rt0_0 island) tap1 ", r"\1 tap2 ", text)),
    ("loop_missing", lambda text: re.sub(r"(?m)^L2 .*\n", "", text)),
    ("feed_to_the_wrong_port", lambda text: re.sub(r"(?m)^Rfout rf_bias RFOUT ", "Rfout rf_bias RFIN ", text)),
])
def test_a_changed_bit_netlist_fails(tmp_path, name, change):
    with pytest.raises(LvsError, match="differ"):
        run(LAYOUT, netlist(tmp_path, change), "att4db_bit", tmp_path / name)


def test_every_isolbox_of_the_bit_is_ringed():
    lines = ring_check.check(LAYOUT)
    assert len(lines) == SWITCHES + REPLICAS
    assert all("closed p+ ring" in line for line in lines)


def test_both_loops_of_the_bit_are_drawn_as_the_model_assumes():
    results = ind_xor.check(LAYOUT)
    assert len(results) == 2
    assert all(passed for _, passed in results)


def test_the_bit_has_its_ports_on_metal():
    import klayout.db as db

    from lodestep.kit import kit

    layout = db.Layout()
    layout.read(str(LAYOUT))
    top = layout.top_cell()
    found = set()
    for metal in ("Metal4", "TopMetal2"):
        layer = layout.find_layer(*kit().pin(metal))
        found |= {shape.text_string for shape in top.shapes(layer).each(db.Shapes.STexts)}
    assert found == set(att4db_bit.PORTS)


def test_the_drawn_bit_is_no_higher_than_the_core():
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(LAYOUT))
    box = layout.top_cell().dbbox()
    assert (box.left, box.bottom) == (0.0, 0.0)
    assert box.height() <= att4db_bit.HEIGHT + 1e-9
    assert att4db_bit.HEIGHT == 100.0


def metal_in(box, layout, top, skip="ls_trace"):
    """Every metal of TOP's children but SKIP's, and of TOP itself, inside BOX (um), as um boxes."""
    import klayout.db as db

    from lodestep.kit import kit
    from lodestep.route import STACK

    found = []
    area = db.Region(db.DBox(*box).to_itype(layout.dbu))
    for metal in STACK:
        index = layout.find_layer(*kit().layer(metal))
        if index is None:
            continue
        region = db.Region(top.shapes(index))
        for instance in top.each_inst():
            if skip not in instance.cell.name:
                region += db.Region(instance.cell.begin_shapes_rec(index)).transformed(instance.cplx_trans)
        found += [(metal, polygon.bbox().to_dtype(layout.dbu)) for polygon in (region & area).each()]
    return found


def test_no_metal_but_the_leads_wiring_enters_a_loop_keep_out():
    import klayout.db as db

    from lodestep import floorplan

    layout = db.Layout()
    layout.read(str(LAYOUT))
    plan = floorplan.read(LAYOUT)
    assert len(plan.keep_outs) == 2
    for keep_out in plan.keep_outs:
        found = metal_in(keep_out.box, layout, layout.top_cell())
        # The TopMetal2 that meets each lead at the port plane, within its pin's straddle and half a wire
        assert found and all(metal == "TopMetal2" and box.top <= keep_out.box[1] + 1.5 + 1e-6 for metal, box in found)


def test_a_shape_in_the_keep_out_is_found(tmp_path):
    import klayout.db as db

    from lodestep import floorplan
    from lodestep.kit import kit

    layout = db.Layout()
    layout.read(str(LAYOUT))
    keep_out = floorplan.read(LAYOUT).keep_outs[0].box
    top = layout.top_cell()
    top.shapes(layout.find_layer(*kit().layer("Metal3"))).insert(
        db.DBox(keep_out[0] + 1.0, keep_out[3] - 3.0, keep_out[0] + 2.0, keep_out[3] - 2.0))
    found = metal_in(keep_out, layout, top)
    assert any(metal == "Metal3" for metal, _ in found)


def test_rf_currents_at_5_dbm_by_hand():
    # 5 dBm is 3.162 mW, 7.95 mA RMS into 50 ohm; the 4 dB T pad's arm is 11.31 ohm and its shunt 104.8 ohm, so the
    # shunt takes 7.95 mA x (50 - 11.31) / 104.8 = 2.935 mA
    assert att4db_bit.PORT_CURRENT == pytest.approx(7.953, abs=0.001)
    assert att4db_bit.SHUNT_CURRENT == pytest.approx(2.935, abs=0.002)


def test_a_wire_narrower_than_its_current_needs_is_refused():
    from lodestep.route import RouteError

    class Canvas:
        def box(self, *_):
            raise AssertionError("a refused wire draws nothing")

    with pytest.raises(RouteError, match="under"):
        att4db_bit.path(Canvas(), "Metal5", [(0.0, 0.0), (10.0, 0.0)], 1.0, att4db_bit.SHUNT_CURRENT)
    with pytest.raises(RouteError, match="under"):
        att4db_bit.path(Canvas(), "TopMetal2", [(0.0, 0.0), (10.0, 0.0)], 1.8, att4db_bit.PORT_CURRENT)
