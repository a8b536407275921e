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
