"""The primitives at the design point's sizes that are signoff cells of their own, and their views."""

import sys
import tomllib
from pathlib import Path

from lodestep.primitives import att4db_loop, segmented_resistor

# Read without lodestep.bit, whose netlist imports need jinja2, which KLayout's own Python lacks.
DESIGN_POINT = Path(__file__).resolve().parent / "design_point.toml"


def design_point():
    with open(DESIGN_POINT, "rb") as handle:
        return tomllib.load(handle)


def table(point=None):
    """{cell name: (primitive, parameters)} of every design-point instance that its primitive's PARAMS is not."""
    point = point or design_point()
    rows = att4db_loop.rows(point["loop"])
    return {
        "rf_switch_shunt": ("rf_switch", {"w": point["shunt"]["w"], "ng": point["shunt"]["ng"], "bypass": False}),
        "rf_switch_trim": ("rf_switch", {"w": point["trim_switch"]["w"], "ng": point["trim_switch"]["ng"],
                                         "bypass": False}),
        "rf_switch_replica": ("rf_switch", {**att4db_loop.REPLICA, "bypass": False, "tied": True}),
        "segmented_resistor_rp": ("segmented_resistor", {"connection": "chain",
                                                         "groups": segmented_resistor.design_groups(point)}),
        # The loop's input pair, and its tail beside the one-finger bias mirror
        "mos_pair": ("mos", rows["pair"][0]),
        "mos_ratio": ("mos", rows["tail"][0]),
    }


def find(name, point=None):
    found = table(point)
    if name not in found:
        raise KeyError(f"no design-point cell {name}; the cells are {', '.join(found)}")
    return found[name]


def schematic(name, point=None, **overrides):
    from lodestep import netlist

    primitive, values = find(name, point)
    return netlist.schematic(primitive, name=name, generator="lodestep.variants (lodestep/design_point.toml)",
                             **{**values, **overrides})


def write(folder=None):
    """cells/NAME.spice of every cell, and NAME_lvs.spice without the isolbox line for the rf_switch ones."""
    from lodestep import netlist

    folder = Path(folder or netlist.CELLS)
    written = []
    for name, (primitive, _) in table().items():
        written.append(folder / f"{name}.spice")
        written[-1].write_text(schematic(name))
        if primitive == "rf_switch":
            written.append(folder / f"{name}_lvs.spice")
            written[-1].write_text(schematic(name, isolbox=False))
    return written


def main(arguments):
    if arguments[:1] == ["netlists"]:
        for path in write():
            print(path)
    elif arguments[:1] == ["names"]:
        print(" ".join(table()))
    else:
        sys.exit("usage: python -m lodestep.variants netlists | names")


if __name__ == "__main__":
    main(sys.argv[1:])
