"""A row of sg13_lv_nmos or sg13_lv_pmos fingers from the kit's PCell: one device, or a matched pair about a common
centroid, with dummies at each end and its own substrate or n-well taps."""

import math

from lodestep import centroid

KINDS = ("nmos", "pmos")
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}
FINGER_GRID = 0.01  # um, the PCell draws a finger without contacts off this grid

PARAMS = {
    "kind": "nmos",
    "w": 2.0,        # um, one finger
    "l": 0.5,        # um
    "fingers": "4",  # one count for one device, or "A,B" for a matched pair in one row
    "dummies": 1,    # at each end
}


def counts(fingers):
    """(A,) or (A, B) finger counts of FINGERS ("4" or "2,2")."""
    if isinstance(fingers, int) and not isinstance(fingers, bool):
        fingers = str(fingers)
    if not isinstance(fingers, str):
        raise ValueError(f"mos fingers must be a count or two counts as 'A,B', not {fingers!r}")
    try:
        found = tuple(int(field) for field in fingers.split(","))
    except ValueError:
        raise ValueError(f"mos fingers must be a count or two counts as 'A,B', not {fingers!r}") from None
    if not 1 <= len(found) <= 2 or min(found) < 1:
        raise ValueError(f"mos fingers must be one or two counts of at least 1, not {fingers!r}")
    return found


def check(kind, w, l, fingers, dummies):
    if kind not in KINDS:
        raise ValueError(f"mos kind must be one of {KINDS}, not {kind!r}")
    for name, value, least in (("w", w, 0.15), ("l", l, 0.13)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < least:
            raise ValueError(f"mos {name} must be at least {least} um, not {value!r}")
    if abs(w / FINGER_GRID - round(w / FINGER_GRID)) > 1e-6:
        raise ValueError(f"mos finger width {w:g} um is off the {FINGER_GRID:g} um grid")
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
        raise ValueError(f"mos dummies must be a count of at least 0 at each end, not {dummies!r}")
    found = counts(fingers)
    if len(found) == 2:
        centroid.order(*found)
    return found


def row(fingers):
    """The row's letters without dummies: all A for one device, or the pair's common-centroid order."""
    found = counts(fingers)
    return "A" * found[0] if len(found) == 1 else centroid.order(*found)


def ports(fingers):
    return ["D", "G", "S", "B"] if len(counts(fingers)) == 1 else ["D1", "G1", "S1", "D2", "G2", "S2", "B"]


def devices(kind, w, l, fingers, dummies, nets=None, names=None):
    """[(name, drain, gate, source, bulk, model, total width, length, fingers)] of the row, as the layout draws it.

    One device is one multi-finger PCell. A pair is drawn finger by finger in its centroid order, so each finger is
    its own device here too, and a dummy is a finger with every terminal on the bulk. NETS maps the ports to the
    parent's nets and NAMES the devices ('M' or ('M1', 'M2') by default).
    """
    found = check(kind, w, l, fingers, dummies)
    nets = {port: port for port in ports(fingers)} | (nets or {})
    model = MODELS[kind]
    bulk = nets["B"]
    w, l = round(w, 3), round(l, 3)
    lines = []
    if len(found) == 1:
        name = names or "M"
        lines.append((name, nets["D"], nets["G"], nets["S"], bulk, model, round(w * found[0], 3), l, found[0]))
        first = name
    else:
        first = names[0] if names else "M1"
        for index, letter in enumerate("AB"):
            name = names[index] if names else f"M{index + 1}"
            suffix = str(index + 1)
            for finger in range(found[index]):
                lines.append((f"{name}_{finger}", nets["D" + suffix], nets["G" + suffix], nets["S" + suffix], bulk,
                              model, w, l, 1))
    for index in range(2 * dummies):
        lines.append((f"{first}_dummy{index}", bulk, bulk, bulk, bulk, model, w, l, 1))
    return lines


def schematic(kind, w, l, fingers, dummies, cdl=False):
    return {"ports": ports(fingers), "devices": devices(kind, w, l, fingers, dummies), "cdl": cdl}
