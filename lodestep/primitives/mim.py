"""A cap_cmim from the kit's PCell, its top plate led out on TopMetal1 to A and its bottom plate on Metal5 to B."""

import math

PORTS = ("A", "B")  # subckt order; the top plate first, as in the kit's cap_cmim
TOP = "TopMetal1"
BOTTOM = "Metal5"
VMIM_SPACE = 0.84  # um between Vmim cuts, fixed in the kit's cmim_code.py

PARAMS = {
    "w": 5.0,  # um, the PCell's w (MIM along x)
    "l": 5.0,  # um, the PCell's l (MIM along y)
}


def rule(name):
    from lodestep.route import rule as kit_rule

    return kit_rule(name)


def smallest_side():
    """Least w or l. The PCell's TopMetal1 spans its Vmim cuts, and one cut gives 1.26 um of it, under TM1.a,
    so a side must hold two cuts."""
    pitch = rule("TV1_a") + VMIM_SPACE
    cuts = math.ceil((rule("TM1_a") + VMIM_SPACE - 2 * rule("TV1_d")) / pitch - 1e-9)
    return round(max(rule("Mim_a"), 2 * rule("Mim_d") + cuts * pitch - VMIM_SPACE), 6)


def check(w, l):
    from lodestep.route import size

    least = smallest_side()
    size("mim", "w", w, least)
    size("mim", "l", l, least)
    area = w * l
    if area > rule("Mim_g") + 1e-9:
        raise ValueError(f"mim area {area:g} um2 is over the kit's maximum of {rule('Mim_g')} um2 (MIM.g)")


def schematic(w, l, cdl=False):
    check(w, l)
    return {"ports": PORTS, "w": w, "l": l, "cdl": cdl}


def pins(w, l):
    """Pin boxes (x1, y1, x2, y2) um of A and B, with the MIM from (0, 0) to (w, l)."""
    from lodestep.route import snap, wire_width

    check(w, l)
    width = wire_width(TOP)
    half = width / 2
    # The pins keep TopMetal1's space from the plates, so a parent can stack from either pin to any metal.
    reach = rule("Mim_c") + rule("TM1_b")
    middle = snap(l / 2)
    right = snap(w + reach + width)
    left = snap(-reach - width)
    boxes = {
        "A": (right - width, middle - half, right, middle + half),
        "B": (left, middle - half, left + width, middle + half),
    }
    return {net: tuple(snap(value) for value in box) for net, box in boxes.items()}


def draw(canvas, w, l):
    from lodestep.layout.place import port

    found = pins(w, l)
    device = canvas.pcell("cmim", 0, 0, w=f"{w}u", l=f"{l}u")
    covered = device.cell.dbbox(canvas.index(TOP))

    # A: TOP PLATE
    x1, y1, x2, y2 = found["A"]
    canvas.box(TOP, max(covered.left, covered.right - (y2 - y1)), y1, x1, y2)
    port(canvas, TOP, "A", x1, y1, x2, y2)

    # B: BOTTOM PLATE
    x1, y1, x2, y2 = found["B"]
    canvas.box(BOTTOM, x2, y1, w / 2, y2)
    port(canvas, BOTTOM, "B", x1, y1, x2, y2)
