import re
from pathlib import Path

import pytest

from lodestep import variants
from lodestep.kit_lvs import LvsError, run
from lodestep.netlist import ROOT, schematic

LAYOUT = ROOT / "build" / "gds" / "rf_switch.gds"
REPLICA = ROOT / "build" / "gds" / "rf_switch_replica.gds"


def netlist(folder, change=None):
    text = schematic("rf_switch", cdl=True)
    if change:
        changed = change(text)
        assert changed != text
        text = changed
    path = Path(folder) / "rf_switch.cdl"
    path.write_text(text)
    return path


def test_the_full_switch_matches_the_layout(tmp_path):
    extracted = run(LAYOUT, netlist(tmp_path), "rf_switch", tmp_path / "run")
    assert "isolbox" in extracted.read_text().lower()


@pytest.mark.parametrize("name, change", [
    ("isolbox_size", lambda text: re.sub(r"(isolbox l=)[\d.]+u", r"\g<1>30u", text)),
    ("isolbox_missing", lambda text: re.sub(r"(?m)^D1 .*\n", "", text)),
    ("well_swapped", lambda text: re.sub(r"(?m)^D1 well nbulay", "D1 nbulay well", text)),
    ("feed_length", lambda text: re.sub(r"(?m)^(Rnbl .* l=)[\d.]+u", r"\g<1>20u", text)),
])
def test_a_changed_netlist_fails(tmp_path, name, change):
    with pytest.raises(LvsError):
        run(LAYOUT, netlist(tmp_path, change), "rf_switch", tmp_path / name)


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(LvsError, match="does not exist"):
        run(tmp_path / "none.gds", netlist(tmp_path), "rf_switch", tmp_path / "run")


def replica_netlist(folder, **overrides):
    path = Path(folder) / "rf_switch_replica.cdl"
    path.write_text(variants.schematic("rf_switch_replica", cdl=True, **overrides))
    return path


def test_the_full_replica_matches_its_layout(tmp_path):
    extracted = run(REPLICA, replica_netlist(tmp_path), "rf_switch_replica", tmp_path / "run")
    assert "isolbox" in extracted.read_text().lower()


def test_the_replica_with_a_body_resistor_fails(tmp_path):
    with pytest.raises(LvsError, match="differ"):
        run(REPLICA, replica_netlist(tmp_path, tied=False), "rf_switch_replica", tmp_path / "run")


# THE REPLICA LOOP

LOOP = ROOT / "build" / "gds" / "att4db_loop.gds"


def loop_netlist(folder, change=None):
    text = schematic("att4db_loop", cdl=True)
    if change:
        changed = change(text)
        assert changed != text
        text = changed
    path = Path(folder) / "att4db_loop.cdl"
    path.write_text(text)
    return path


def test_the_full_loop_matches_its_layout(tmp_path):
    extracted = run(LOOP, loop_netlist(tmp_path), "att4db_loop", tmp_path / "run").read_text()
    assert len(re.findall(r"(?m)^D\S* .* isolbox ", extracted)) == variants.design_point()["loop"]["replicas"]


@pytest.mark.parametrize("name, change", [
    ("pair_gates_swapped", lambda text: re.sub(r"(?m)^(Min_rep_0 mirror) sense ", r"\1 ref ", text)),
    ("miller_plates_swapped", lambda text: re.sub(r"(?m)^Cmiller gate RF ", "Cmiller RF gate ", text)),
    ("reference_unit_missing", lambda text: re.sub(r"(?m)^Rref0_3 .*\n", "", text)),
])
def test_a_changed_loop_netlist_fails(tmp_path, name, change):
    with pytest.raises(LvsError, match="differ"):
        run(LOOP, loop_netlist(tmp_path, change), "att4db_loop", tmp_path / name)
