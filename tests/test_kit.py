import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from lodestep.kit import KitError, kit, read_layers, read_pins, read_rules

CASES = Path(__file__).parent / "cases" / "kit"
ROOT = Path(__file__).resolve().parent.parent


def test_layers_come_from_the_kit_files():
    found = kit()
    assert found.layer("Metal1") == found.layers["Metal1.drawing"]
    assert found.layer("TopMetal2.drawing")[0] == found.pin("TopMetal2")[0]
    assert found.pin("Metal1") != found.layer("Metal1")
    assert found.spiceinit.is_file() and found.lvs_deck.is_file()


def test_unknown_layer_and_pin_fail():
    found = kit()
    with pytest.raises(KitError):
        found.layer("Metal9")
    with pytest.raises(KitError):
        found.pin("GatPoly")


def test_layer_properties_parse():
    assert read_layers(CASES / "good.lyp") == {"Metal1.drawing": (8, 0), "Metal1.pin": (8, 2)}


def test_stream_map_takes_the_pin_purpose():
    assert read_pins(CASES / "good.map") == {"Metal1": (8, 2)}


@pytest.mark.parametrize("reader, name", [(read_layers, "garbled.lyp"), (read_pins, "garbled.map")])
def test_garbled_kit_files_fail(reader, name):
    with pytest.raises(KitError):
        reader(CASES / name)


def test_missing_kit_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_layers(tmp_path / "none.lyp")


def test_wrong_kit_name_fails_in_one_line():
    done = subprocess.run([sys.executable, "-m", "lodestep.kit", "nokit"], capture_output=True, text=True)
    assert done.returncode != 0
    assert done.stderr.strip().count("\n") == 0 and "nokit" in done.stderr


def test_missing_pdk_root_fails_in_one_line(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT"):
        kit()
    done = subprocess.run([sys.executable, "-m", "lodestep.kit"], capture_output=True, text=True,
                          env={"PATH": "/usr/bin:/bin"})
    assert done.returncode != 0 and done.stderr.strip().count("\n") == 0


def test_rules_come_from_the_kit_deck():
    found = kit()
    assert found.rule("Cnt_a") == pytest.approx(0.16)  # contact size
    with pytest.raises(KitError, match="not in"):
        found.rule("Cnt_zz")
    with pytest.raises(KitError, match="no number"):
        found.rule("LBE_h")


def test_garbled_rule_file_fails(tmp_path):
    path = tmp_path / "rules.json"
    path.write_text('{"drc_rules": ')
    with pytest.raises(KitError, match="no DRC values"):
        read_rules(path)
    path.write_text('{"other": {}}')
    with pytest.raises(KitError, match="no DRC values"):
        read_rules(path)


def test_each_klayout_run_has_its_own_temporary_folder(tmp_path):
    environment = kit().klayout_environment(tmp_path / "run")
    assert environment["TMPDIR"] == str(tmp_path / "run") and (tmp_path / "run").is_dir()
    assert environment["KLAYOUT_PATH"] == str(kit().klayout_path)


def test_each_layout_target_has_its_own_temporary_folder():
    # make -n prints the commands without running them; two layouts built at once must not share TMPDIR
    done = subprocess.run(["make", "-n", "-B", "build/gds/rf_switch.gds", "build/gds/segmented_resistor.gds"],
                          cwd=ROOT, capture_output=True, text=True, check=True, timeout=60)
    folders = re.findall(r"TMPDIR=(\S+) .*klayout -zz", done.stdout)
    assert len(folders) == 2 and len(set(folders)) == 2, done.stdout


def test_layouts_drawn_at_once_all_finish(tmp_path, draw):
    # Eight runs sharing /tmp failed in 7 of 24 in a probe at dc8b63f; each run here has its own folder
    with ThreadPoolExecutor(4) as pool:
        drawn = list(pool.map(lambda index: draw(tmp_path / f"{index}.gds", cell="segmented_resistor"), range(4)))
    assert all(path.is_file() for path in drawn)
