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


def check(kind, w, l, fingers, dummies, drawable=True):
    """The finger counts; DRAWABLE also asks for sizes on the grid and a pair that can be centred."""
    if kind not in KINDS:
        raise ValueError(f"mos kind must be one of {KINDS}, not {kind!r}")
    for name, value, least in (("w", w, 0.15), ("l", l, 0.13)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < least:
            raise ValueError(f"mos {name} must be at least {least} um, not {value!r}")
    if drawable and abs(w / FINGER_GRID - round(w / FINGER_GRID)) > 1e-6:
        raise ValueError(f"mos finger width {w:g} um is off the {FINGER_GRID:g} um grid")
    # Half a length off this grid would put the gate's centre, and so its contact, off the drawing grid
    if drawable and abs(l / FINGER_GRID - round(l / FINGER_GRID)) > 1e-6:
        raise ValueError(f"mos length {l:g} um is off the {FINGER_GRID:g} um grid")
    if isinstance(dummies, bool) or not isinstance(dummies, int) or dummies < 0:
        raise ValueError(f"mos dummies must be a count of at least 0 at each end, not {dummies!r}")
    found = counts(fingers)
    if drawable and len(found) == 2:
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
    parent's nets and NAMES the devices ('M1' or ('M1', 'M2') by default; a CDL reader refuses a bare 'M'). The
    sizes need not be drawable here, so that the sizing study can simulate attempts that no layout holds.
    """
    found = check(kind, w, l, fingers, dummies, drawable=False)
    nets = {port: port for port in ports(fingers)} | (nets or {})
    model = MODELS[kind]
    bulk = nets["B"]
    total, w, l = round(w * found[0], 3), round(w, 3), round(l, 3)
    lines = []
    if len(found) == 1:
        name = names or "M1"
        lines.append((name, nets["D"], nets["G"], nets["S"], bulk, model, total, l, found[0]))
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
    # The CDL is the kit deck's view, and that deck purges shorted devices from the layout's netlist but keeps
    # them in the CDL, so the CDL leaves the dummies out (signoff's LVS drops them on both sides)
    check(kind, w, l, fingers, dummies)
    return {"ports": ports(fingers), "devices": devices(kind, w, l, fingers, 0 if cdl else dummies), "cdl": cdl}


# LAYOUT
CONTACT = 0.16
CONTACT_ENCLOSURE = 0.07  # Activ around a contact, and GatPoly around the gate contact
CONTACT_TO_GATE = 0.11
GATE_END = 0.18           # the PCell's poly past the Activ
GATE_CONTACT = 0.27       # Activ to the gate contact below it (Cnt.e asks 0.14)
HEAD = round(GATE_CONTACT + CONTACT + CONTACT_ENCLOSURE, 3)  # the gate contacts' poly, below the Activ
METAL_END = 0.05          # M1.c1
ACTIV_SPACE = 0.21        # Act.b
STRIP = 0.29              # Metal1 over a source or drain column above the Activ
STRAP = 0.3               # Metal1 from a gate contact down to its bus
VIA = 0.19
BUS = 0.5
BUS_SPACE = 0.3
CLEARANCE = 0.6           # Activ to the nearest bus, above and below
TAP_GAP = 0.3             # outermost bus to the tap's Activ
TAP = 0.78
RAIL = 0.5                # Metal1 along each tap
EDGE = 0.7                # cell side to the taps' Activ and the side straps
SIDE = 0.5                # Metal1 joining the two rails at each end of the row
SIDE_GAP = 0.3
WELL_TAP = 0.24           # NW.e
IMPLANT_SIDE = 0.18       # the PCell's pSD past the Activ, along the row and across it
IMPLANT_END = 0.3
IMPLANT_HEAD = 0.1        # pSD past the gate contacts' poly
COLUMN_OVERLAP = 0.2      # a strip over its PCell column


def snap(value):
    return round(round(value / centroid.GRID) * centroid.GRID, 3)


def gate_pitch(l):
    return snap(CONTACT + 2 * CONTACT_TO_GATE + l)


def activ_width(l, ng):
    return snap(ng * gate_pitch(l) + CONTACT + 2 * CONTACT_ENCLOSURE)


def row_pitch(l):
    """Finger to finger in a pair row, and dummy to dummy: one ng=1 Activ and the Activ space."""
    return snap(activ_width(l, 1) + ACTIV_SPACE)


def buses(fingers):
    """(above, below): the nets of the Metal2 buses, each list from the row outwards."""
    if len(counts(fingers)) == 1:
        return ["S", "D"], ["G"]
    return ["S1", "D1", "S2", "D2"], ["G1", "G2"]


def geometry(kind, w, l, fingers, dummies):
    """The plan of the cell in um, the first Activ's lower edge at y = 0 and the pins' outer edges at x = 0.

    cells: [(letter, x, ng)] of every PCell left to right; buses: {net: (y1, y2)}; taps: (bottom, top) lower
    edges of the taps' Activ; rails: (bottom, top) as (y1, y2) of the Metal1 along each tap; width: the right
    end of every bus and rail; row: (x1, x2) of the fingers' Activ.
    """
    found = check(kind, w, l, fingers, dummies)
    step = row_pitch(l)
    start = snap(EDGE + SIDE + SIDE_GAP)

    # FINGERS
    if len(found) == 2:
        letters = row(fingers)
        centroid.check(letters, step)
        placed = centroid.positions(letters, dummies, step, activ_width(l, 1))
        cells = [(letter, snap(start + x), 1) for letter, x in placed]
    else:
        cells = [("D", snap(start + index * step), 1) for index in range(dummies)]
        cells.append(("A", snap(start + dummies * step), found[0]))
        after = snap(cells[-1][1] + activ_width(l, found[0]) + ACTIV_SPACE)
        cells += [("D", snap(after + index * step), 1) for index in range(dummies)]
    end = snap(cells[-1][1] + activ_width(l, cells[-1][2]))
    width = snap(end + SIDE_GAP + SIDE + EDGE)

    # BUSES AND TAPS
    above, below = buses(fingers)
    placed = {}
    for index, net in enumerate(above):
        bottom = snap(w + CLEARANCE + index * (BUS + BUS_SPACE))
        placed[net] = (bottom, snap(bottom + BUS))
    for index, net in enumerate(below):
        top = snap(-CLEARANCE - index * (BUS + BUS_SPACE))
        placed[net] = (snap(top - BUS), top)
    taps = (snap(placed[below[-1]][0] - TAP_GAP - TAP), snap(placed[above[-1]][1] + TAP_GAP))
    rails = tuple((snap(y + TAP / 2 - RAIL / 2), snap(y + TAP / 2 + RAIL / 2)) for y in taps)
    return {"cells": cells, "buses": placed, "taps": taps, "rails": rails, "width": width, "row": (start, end)}


def pins(kind, w, l, fingers, dummies):
    """[(net, metal, (x1, y1, x2, y2))]: a square at each end of every bus (Metal2) and rail (B, Metal1)."""
    plan = geometry(kind, w, l, fingers, dummies)
    found = []
    ends = ((0.0, BUS), (snap(plan["width"] - BUS), plan["width"]))
    for net, (y1, y2) in plan["buses"].items():
        found += [(net, "Metal2", (x1, y1, x2, y2)) for x1, x2 in ends]
    for y1, y2 in plan["rails"]:
        found += [("B", "Metal1", (x1, y1, x2, y2)) for x1, x2 in ends]
    return found


def draw(canvas, kind, w, l, fingers, dummies, **_):
    plan = geometry(kind, w, l, fingers, dummies)
    found = counts(fingers)
    buses_at = plan["buses"]
    rails = plan["rails"]
    right = plan["width"]
    suffixes = {"A": "" if len(found) == 1 else "1", "B": "2"}

    def cut(x, y):
        canvas.box("Via1", snap(x - VIA / 2), snap(y - VIA / 2), snap(x + VIA / 2), snap(y + VIA / 2))

    def middle(net):
        return snap(sum(buses_at[net]) / 2)

    for letter, x, ng in plan["cells"]:
        # TRANSISTOR
        total = round(w * ng, 3)
        device = canvas.pcell(kind, x, 0, w=f"{total}u", l=f"{l}u", ng=ng)
        drawn = device.cell.dbbox_per_layer(canvas.index("Activ"))
        edges = (drawn.left, drawn.bottom, drawn.right, drawn.top)
        if any(abs(edge - wanted) > 0.001 for edge, wanted in zip(edges, (0, 0, activ_width(l, ng), w))):
            raise RuntimeError(f"{kind} PCell drew its Activ at {drawn}, expected {activ_width(l, ng)} x {w} um at 0")
        suffix = "" if letter == "D" else suffixes[letter]

        # GATE CONTACTS
        head = max(l / 2, CONTACT / 2 + CONTACT_ENCLOSURE)
        for index in range(ng):
            centre = snap(x + CONTACT_ENCLOSURE + CONTACT + CONTACT_TO_GATE + index * gate_pitch(l) + l / 2)
            canvas.box("GatPoly", snap(centre - head), -HEAD, snap(centre + head), -GATE_END)
            canvas.box("Cont", snap(centre - CONTACT / 2), snap(-GATE_CONTACT - CONTACT), snap(centre + CONTACT / 2),
                       -GATE_CONTACT)
            bottom = sum(rails[0]) / 2 if letter == "D" else buses_at["G" + suffix][0]
            canvas.box("Metal1", snap(centre - STRAP / 2), snap(bottom), snap(centre + STRAP / 2),
                       snap(-GATE_CONTACT + METAL_END))
            if letter != "D":
                cut(centre, middle("G" + suffix))

        # SOURCE AND DRAIN COLUMNS
        for index in range(ng + 1):
            centre = snap(x + CONTACT_ENCLOSURE + CONTACT / 2 + index * gate_pitch(l))
            if letter == "D":
                top = sum(rails[1]) / 2
            else:
                net = ("S" if index % 2 == 0 else "D") + suffix
                top = buses_at[net][1]
                cut(centre, middle(net))
            canvas.box("Metal1", snap(centre - STRIP / 2), snap(w - COLUMN_OVERLAP), snap(centre + STRIP / 2),
                       snap(top))

    # BUSES
    for net, (y1, y2) in buses_at.items():
        canvas.box("Metal2", 0, y1, right, y2)

    # TAPS AND RAILS
    well = kind == "pmos"
    for tap, (y1, y2) in zip(plan["taps"], rails):
        canvas.tap(EDGE, tap, snap(right - 2 * EDGE), implant=not well)
        canvas.box("Metal1", 0, y1, right, y2)
    low, high = snap(sum(rails[0]) / 2), snap(sum(rails[1]) / 2)
    canvas.box("Metal1", EDGE, low, snap(EDGE + SIDE), high)
    canvas.box("Metal1", snap(right - EDGE - SIDE), low, snap(right - EDGE), high)

    # WELL AND IMPLANT
    if well:
        start, end = plan["row"]
        canvas.box("NWell", snap(EDGE - WELL_TAP), snap(plan["taps"][0] - WELL_TAP), snap(right - EDGE + WELL_TAP),
                   snap(plan["taps"][1] + TAP + WELL_TAP))
        # The gate contacts' poly lies under pSD in full, so no pSD edge crosses it
        canvas.box("pSD", snap(start - IMPLANT_SIDE), snap(-HEAD - IMPLANT_HEAD), snap(end + IMPLANT_SIDE),
                   snap(w + IMPLANT_END))

    # PINS
    for net, metal, box in pins(kind, w, l, fingers, dummies):
        canvas.pin(metal, net, *box)
        canvas.text(f"{metal}.text", net, snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2))
