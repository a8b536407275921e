import subprocess
import sys

import klayout.db as db
import pytest

from lodestep import bit, netlist, variants
from lodestep.kit import kit
from lodestep.netlist import CELLS, ROOT
from lodestep.primitives import att4db_loop, parameters, rf_switch

CONDUCTORS = ("Metal2", "Via1", "Metal1", "Cont", "Activ")


def test_series_switch_is_rf_switch_params():
    point = bit.load()
    assert (rf_switch.PARAMS["w"], rf_switch.PARAMS["ng"], rf_switch.PARAMS["bypass"]) == \
        (point["series"]["w"], point["series"]["ng"], True)


def test_cells_follow_the_design_point():
    point = bit.load()
    point["shunt"] = {"w": 35.0, "ng": 7}
    primitive, values = variants.find("rf_switch_shunt", point)
    assert primitive == "rf_switch" and values == {"w": 35.0, "ng": 7, "bypass": False}
    assert variants.find("rf_switch_trim")[1]["w"] == bit.load()["trim_switch"]["w"]


def test_unknown_cell_fails():
    with pytest.raises(KeyError, match="no design-point cell rf_switch_huge"):
        variants.find("rf_switch_huge")


@pytest.mark.parametrize("name", list(variants.table()))
def test_committed_netlists_are_the_generators(name):
    assert (CELLS / f"{name}.spice").read_text() == variants.schematic(name)
    if variants.find(name)[0] == "rf_switch":
        lvs = (CELLS / f"{name}_lvs.spice").read_text()
        assert lvs == variants.schematic(name, isolbox=False) and " isolbox " not in lvs
        assert f".subckt {name} D S G B VDD VSS" in lvs


def test_matched_cells_are_the_loops_rows():
    committed, resized = bit.load(), bit.load()
    resized["loop"] = {**resized["loop"], "pair": [24.0, 1.0, 4], "tail": [6.0, 2.0, 3]}
    for point in (committed, resized):
        rows = att4db_loop.rows(point["loop"])
        assert variants.find("mos_pair", point) == ("mos", rows["pair"][0])
        assert variants.find("mos_ratio", point) == ("mos", rows["tail"][0])
    assert variants.find("mos_pair", resized)[1]["fingers"] == "4,4"
    assert variants.find("mos_ratio", resized)[1]["fingers"] == "3,1"


def test_shunt_chain_is_rp_then_the_trim_segments():
    point = bit.load()
    primitive, values = variants.find("segmented_resistor_rp", point)
    groups = values["groups"].split(";")
    assert primitive == "segmented_resistor" and values["connection"] == "chain"
    assert groups[0] == f"{point['rp']['width']:g}x{point['rp']['length']:g}x{point['rp']['segments']}"
    assert len(groups) == 1 + len(point["trim"]["bit"])
    text = (CELLS / "segmented_resistor_rp.spice").read_text()
    assert ".subckt segmented_resistor_rp A B VSS T1 T2" in text


def test_design_point_is_read_without_the_netlist_modules():
    # build.py runs in KLayout's own Python, which has no jinja2
    assert variants.design_point() == bit.load()
    source = (ROOT / "lodestep" / "variants.py").read_text()
    assert "\nfrom lodestep import bit" not in source and "\nfrom lodestep import netlist" not in source
    table = "import sys; sys.modules['jinja2'] = None; from lodestep import variants; variants.table()"
    done = subprocess.run([sys.executable, "-c", table], cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr


def test_shunt_cell_is_drawn_with_its_pins(tmp_path):
    out = tmp_path / "rf_switch_shunt.gds"
    environment = kit().klayout_environment(tmp_path / "tmp")
    subprocess.run(["klayout", "-zz", "-r", str(ROOT / "lodestep" / "layout" / "build.py"),
                    "-rd", "cell=rf_switch_shunt", "-rd", f"out={out}"],
                   check=True, capture_output=True, env=environment, timeout=120)
    layout = db.Layout()
    layout.read(str(out))
    top = layout.top_cell()
    assert top.name == "rf_switch_shunt"
    labels = {shape.text.string for index in layout.layer_indexes() for shape in top.shapes(index).each()
              if shape.is_text()}
    assert {"D", "S", "G", "B", "VDD", "VSS"} <= labels


def test_replica_cell_is_the_bits_finger():
    primitive, values = variants.find("rf_switch_replica")
    assert primitive == "rf_switch"
    assert values == {"w": bit.REPLICA["w"], "ng": bit.REPLICA["ng"], "bypass": False, "tied": True}


def devices(text):
    return [line for line in text.splitlines() if line[:1] not in ("*", ".", "")]


def test_replica_cell_holds_the_devices_of_the_bits_replica():
    cell = (CELLS / "rf_switch_replica.spice").read_text()
    rendered = bit.switch_cell("replica", bit.load())
    committed = (CELLS / "att4db_bit.spice").read_text()
    replica = committed[committed.index(".subckt att4db_replica"):]
    replica = replica[:replica.index(".ends")]
    assert devices(cell) == devices(rendered) == devices(replica)
    assert not any(line.startswith("XRb ") for line in devices(cell))
    assert "XM1 D gate S B sg13_lv_nmos" in cell


@pytest.mark.parametrize("value", ["", "maybe", "2", "tied"])
def test_tied_needs_true_or_false(value):
    with pytest.raises(ValueError, match="tied"):
        parameters(rf_switch, "tied" if value == "tied" else f"tied={value}")


@pytest.mark.parametrize("value", [None, "yes", 1])
def test_tied_in_python_needs_a_bool(value):
    with pytest.raises(ValueError, match="tied must be true or false"):
        netlist.schematic("rf_switch", tied=value)


def test_a_garbled_tied_stops_the_build(tmp_path):
    environment = kit().klayout_environment(tmp_path / "tmp")
    done = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "lodestep" / "layout" / "build.py"),
                           "-rd", "cell=rf_switch_replica", "-rd", f"out={tmp_path / 'x.gds'}", "-rd", "params=tied=on"],
                          capture_output=True, text=True, env=environment, timeout=120)
    assert done.returncode != 0 and "tied=on is neither true nor false" in done.stdout + done.stderr
    assert not (tmp_path / "x.gds").exists()


def read(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def region(layout, name):
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*kit().layer(name)))).merged()


def pins(layout):
    """{net: pin box} of the Metal2 pins."""
    index = layout.layer(*kit().pin("Metal2"))
    shapes = list(layout.top_cell().shapes(index).each())
    boxes = [shape.box for shape in shapes if shape.is_box()]
    found = {}
    for shape in shapes:
        if shape.is_text():
            point = shape.text.trans.disp.to_p()
            found[shape.text.string] = next(box for box in boxes if box.contains(point))
    return found


def net(layout, start):
    """The Metal2, Via1, Metal1, Cont and Activ (off the gates) joined to START on Metal2."""
    shapes = {name: region(layout, name) for name in CONDUCTORS}
    shapes["Activ"] -= region(layout, "GatPoly")
    reached = {name: db.Region() for name in CONDUCTORS}
    reached["Metal2"] = shapes["Metal2"].overlapping(db.Region(start))
    while True:
        before = sum(part.count() for part in reached.values())
        for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
            reached[upper] = shapes[upper].overlapping(reached[lower]) + reached[upper]
            reached[lower] = shapes[lower].overlapping(reached[upper]) + reached[lower]
        reached = {name: part.merged() for name, part in reached.items()}
        if sum(part.count() for part in reached.values()) == before:
            return reached


def resistors(layout):
    return sum(1 for instance in layout.top_cell().each_inst() if instance.cell.basic_name() == "rhigh")


def test_replica_cell_has_no_body_resistor_and_b_on_the_body_tap(draw, tmp_path):
    layout = read(draw(tmp_path / "rf_switch_replica.gds", cell="rf_switch_replica"))
    assert layout.top_cell().name == "rf_switch_replica"
    assert resistors(layout) == 2  # gate and nBuLay feed
    found = pins(layout)
    assert set(found) == {"D", "S", "G", "B", "VDD", "VSS"}
    body = net(layout, found["B"])
    taps = body["Activ"] & region(layout, "pSD")
    assert not taps.is_empty()
    box = next(instance for instance in layout.top_cell().each_inst() if instance.cell.basic_name() == "isolbox").bbox()
    assert taps.inside(db.Region(box)).count() == taps.count()
    for name, pin in found.items():
        if name != "B":
            assert body["Metal2"].overlapping(db.Region(pin)).is_empty(), f"B reaches {name}"


def test_untied_cell_keeps_its_body_resistor(draw, tmp_path):
    layout = read(draw(tmp_path / "rf_switch_trim.gds", cell="rf_switch_trim"))
    assert resistors(layout) == 3
    assert net(layout, pins(layout)["B"])["Activ"].is_empty()
