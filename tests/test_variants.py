import subprocess

import klayout.db as db
import pytest

from lodestep import bit, variants
from lodestep.kit import kit
from lodestep.netlist import CELLS, ROOT
from lodestep.primitives import rf_switch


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
