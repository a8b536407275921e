"""Kit paths, the layer table and the design rules, read from the kit's own KLayout files."""

import json
import math
import os
import re
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass, field
from pathlib import Path

DEFAULT_KIT = "ihp-sg13g2"
PROJECT = Path(__file__).resolve().parent.parent


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path
    layers: dict = field(repr=False)  # "Metal1.drawing" -> (8, 0)
    pins: dict = field(repr=False)    # "Metal1" -> (8, 2), from the stream map
    rules: dict = field(repr=False, default_factory=dict)  # "Cnt_a" -> 0.16, from the DRC deck's values

    @property
    def tech(self):
        return self.root / "libs.tech"

    @property
    def klayout_path(self):
        return self.tech / "klayout"

    @property
    def models(self):
        return self.tech / "ngspice" / "models"

    @property
    def spiceinit(self):
        return self.tech / "ngspice" / ".spiceinit"

    @property
    def lvs_deck(self):
        return self.klayout_path / "tech" / "lvs" / "run_lvs.py"

    def layer(self, name):
        """(layer, datatype) of NAME, or of NAME.drawing when no purpose is given."""
        key = name if "." in name else f"{name}.drawing"
        try:
            return self.layers[key]
        except KeyError:
            raise KitError(f"layer {key} is not in {self.name}'s layer table") from None

    def klayout_environment(self, folder):
        """os.environ for one klayout run on the kit's SG13_dev library, with FOLDER as the run's own temporary folder.

        The kit's library writes each PCell module, preprocessed, to its temporary folder as NAME_pre.py and deletes
        the file once imported (sg13g2_pycell_lib/__init__.py). Two runs that share the folder delete each other's
        file and one of them stops with FileNotFoundError, as a fault build of .ci/run did at dc8b63f.
        """
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        return {**os.environ, "KLAYOUT_PATH": str(self.klayout_path), "KLAYOUT_PYTHONPATH": str(PROJECT),
                "TMPDIR": str(folder)}

    def rule(self, name):
        """Value of the DRC rule NAME (um for lengths), as the kit's KLayout deck uses it."""
        value = self.rules.get(name)
        if value is None:
            raise KitError(f"rule {name} is not in {self.name}'s DRC values")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise KitError(f"rule {name} of {self.name} has no number: {value!r}")
        return value

    def pin(self, metal):
        try:
            return self.pins[metal]
        except KeyError:
            raise KitError(f"no pin layer for {metal} in {self.name}'s stream map") from None


def _layer_properties(lyt):
    tree = ElementTree.parse(lyt)
    name = tree.findtext("layer-properties_file")
    if not name:
        raise KitError(f"{lyt} names no layer-properties file")
    return lyt.parent / name.strip()


def read_layers(lyp):
    layers = {}
    for properties in ElementTree.parse(lyp).iter("properties"):
        name, source = properties.findtext("name"), properties.findtext("source")
        if not name or not source:
            continue
        match = re.fullmatch(r"\s*(\d+)/(\d+)(@\d+)?\s*", source)
        if match is None:
            raise KitError(f"{lyp}: layer {name} has an unreadable source '{source}'")
        layers[name.strip()] = (int(match[1]), int(match[2]))
    if not layers:
        raise KitError(f"{lyp} holds no layers")
    return layers


def read_pins(stream_map):
    pins = {}
    for number, line in enumerate(stream_map.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if len(words) != 4 or not (words[2].isdigit() and words[3].isdigit()):
            raise KitError(f"{stream_map}:{number}: unparsed line '{line.strip()}'")
        purposes = words[1].split(",")
        if "PIN" in purposes and "NET" not in purposes and words[0] != "NAME":
            pins.setdefault(words[0], (int(words[2]), int(words[3])))
    return pins


def read_rules(path):
    try:
        rules = json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise KitError(f"{path}: no DRC values ({error})") from None
    if not isinstance(rules, dict) or not rules:
        raise KitError(f"{path} holds no DRC values")
    return rules


def kit(name=None, pdk_root=None):
    name = name or DEFAULT_KIT
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit {name} is not in {pdk_root}")
    tech = root / "libs.tech" / "klayout" / "tech"
    lyt, stream_map = tech / "sg13g2.lyt", tech / "sg13g2.map"
    rules = tech / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    for path in (lyt, stream_map, rules):
        if not path.is_file():
            raise KitError(f"kit {name} has no {path.name} in {path.parent}")
    return Kit(name, root, read_layers(_layer_properties(lyt)), read_pins(stream_map), read_rules(rules))


def main():
    import sys

    try:
        found = kit(sys.argv[1] if len(sys.argv) > 1 else None)
    except KitError as error:
        sys.exit(f"lodestep.kit: {error}")
    print(found.root)


if __name__ == "__main__":
    main()
