import re
from pathlib import Path

import klayout.db as db
import pytest

from lodestep.kit import kit
from lodestep.kit_lvs import run
from lodestep.netlist import ROOT, schematic
from lodestep.primitives import ls_trace

COMMITTED = ROOT / "cells" / "ls_trace.spice"
KIT_LEAD = 30.0  # um from the pins to the kit PCell's loop
DBU = 0.001

# The kit's own inductor2 PCell; pya and SG13_dev exist only inside klayout.
KIT_LOOP = """
import pya
layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("kit_loop")
variant = layout.create_cell("inductor2", "SG13_dev", {"w": w + "u", "s": s + "u", "d": d + "u", "nr_r": 1})
if variant is None:
    raise RuntimeError("SG13_dev has no inductor2")
top.insert(pya.DCellInstArray(variant.cell_index(), pya.DTrans()))
layout.write(out)
"""


def above(region, y):
    return region & db.Region(db.DBox(-1000, y, 1000, 1000).to_itype(DBU))


# GEOMETRY AGAINST THE KIT

@pytest.mark.parametrize("w, s, d", [(3.0, 2.1, 19.59), (2.0, 2.1, 15.48)])
def test_loop_matches_the_kit_pcell(tmp_path, klayout, w, s, d):
    script = tmp_path / "kit_loop.py"
    script.write_text(KIT_LOOP)
    out = tmp_path / "kit_loop.gds"
    klayout(script, w=w, s=s, d=d, out=out)
    layout = db.Layout()
    layout.read(str(out))
    kit_metal = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*kit().layer("TopMetal2"))))

    ours = db.Region()
    for points in ls_trace.metal(w, s, d):
        ours.insert(db.DPolygon([db.DPoint(x, y + KIT_LEAD - ls_trace.LEAD) for x, y in points]).to_itype(DBU))

    kit_loop, our_loop = above(kit_metal, KIT_LEAD).merged(), above(ours, KIT_LEAD).merged()
    assert not kit_loop.is_empty()
    assert (kit_loop ^ our_loop).is_empty(), f"XOR {(kit_loop ^ our_loop).area() * DBU * DBU:g} um2"


# KIT DECK

@pytest.mark.parametrize("change", [{}, {"w": 2.0, "d": 15.48}], ids=["params", "small"])
def test_kit_deck_reads_the_drawn_sizes(tmp_path, draw, change):
    layout = draw(tmp_path / "ls_trace.gds", **change)
    text = schematic("ls_trace", **change)

    # the deck's reader takes the kit's inductor only as an L element
    netlist = tmp_path / "ls_trace.cdl"
    netlist.write_text(re.sub(r"(?m)^X(\S+ .* inductor )", r"L\1", text))
    assert netlist.read_text() != text

    extracted = run(layout, netlist, "ls_trace", tmp_path / "lvs").read_text()
    devices = [line for line in extracted.splitlines() if " inductor " in line]
    assert len(devices) == 1, extracted
    reported = dict(word.split("=", 1) for word in devices[0].split() if "=" in word)
    assert set(reported) == {"w", "s", "d", "nr_r"}, devices[0]
    wanted = {**ls_trace.PARAMS, **change}
    for name in ("w", "s", "d"):
        assert reported[name].endswith("u"), devices[0]
        assert float(reported[name][:-1]) == pytest.approx(wanted[name], abs=1e-6), devices[0]
    assert reported["nr_r"] == "1"


# BAD INPUT

@pytest.mark.parametrize("change, message", [
    ({"d": 19.58}, "under the kit's minimum of 19.59 um"),
    ({"w": 3.002}, "off the 10 nm grid"),
    ({"w": 1.9}, "needs w >= 2.0 um"),
    ({"d": "21"}, "must be a number"),
    ({"d": None}, "must be a number"),
])
def test_bad_input_fails(change, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        schematic("ls_trace", **change)


def test_missing_parameter_fails():
    for call in (ls_trace.check, ls_trace.schematic):
        with pytest.raises(TypeError, match="missing 1 required positional argument: 'd'"):
            call(w=3.0, s=2.1)


def test_committed_netlist_carries_the_drawn_sizes():
    values = ls_trace.PARAMS
    line = f"inductor w={values['w']}u s={values['s']}u d={values['d']}u nr_r={ls_trace.TURNS}"
    assert line == "inductor w=3.0u s=2.1u d=21.0u nr_r=1"
    assert line in COMMITTED.read_text()
