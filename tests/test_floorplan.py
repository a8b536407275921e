import struct

import klayout.db as db
import pytest

from lodestep import floorplan, variants
from lodestep.floorplan import FloorplanError, read
from lodestep.netlist import ROOT
from lodestep.primitives import att4db_bit

LAYOUT = ROOT / "build" / "gds" / "att4db_bit.gds"


@pytest.fixture(scope="module")
def plan():
    # no skip: a bit that was not built fails here
    return read(LAYOUT)


def test_the_bit_has_two_ls_keep_outs(plan):
    assert len(plan.keep_outs) == 2
    first, second = plan.keep_outs
    assert second.metal[0] - first.metal[2] == pytest.approx(att4db_bit.LOOP_GAP)
    for keep_out in plan.keep_outs:
        grown = tuple(value + sign * att4db_bit.KEEP_OUT for value, sign in zip(keep_out.metal, (-1, -1, 1, 1)))
        assert keep_out.box == pytest.approx(grown)


def test_only_the_bits_own_switches_count(plan):
    switches = plan.of("rf_switch")
    assert len(switches) == 4
    assert sorted(block.label.split("\n")[0] for block in switches) == [
        "series switch", "shunt switch", "trim switch", "trim switch"]

    # the loop's replicas are rf_switch cells too, one level down
    layout = db.Layout()
    layout.read(str(LAYOUT))
    loop, = plan.of("att4db_loop")
    replicas = [child.cell.name for child in layout.cell(loop.cell).each_inst() if "_rf_switch_" in child.cell.name]
    assert len(replicas) == variants.design_point()["loop"]["replicas"] == 2
    assert not set(replicas) & {block.cell for block in plan.blocks}


def test_the_mims_and_ports_are_named(plan):
    assert sorted(block.label for block in plan.of("mim")) == ["DC block, MIM 62.5 x 62.5 um",
                                                                "decoupling, MIM 30 x 30 um"]
    assert {port.name for port in plan.ports} == set(att4db_bit.PORTS)


def test_the_figure_is_1600_by_700(plan, tmp_path):
    path = floorplan.draw(plan, tmp_path / "floorplan.png")
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", header[16:24]) == (1600, 700)


def test_a_missing_layout_raises(tmp_path):
    with pytest.raises(FloorplanError, match="does not exist"):
        read(tmp_path / "att4db_bit.gds")
