"""P+ substrate ring tied to VSS around a rectangular box, with an optional gap for a route."""

import math
import numbers

SIDES = ("bottom", "top", "left", "right")

# One guard ring around the 40 um x 20 um box of an isolbox, with a 3 um route gap in its top side.
# 1 um is above the kit's least contacted ring (0.36 um); check() refuses the instance should the kit ever need more.
PARAMS = {
    "width": 40.0,        # um, inner box
    "height": 20.0,       # um, inner box
    "ring_width": 1.0,    # um, pSD outer edge to pSD inner edge
    "gap_width": 3.0,     # um, opening in Activ and Metal1; 0 closes the ring
    "gap_side": "top",
    "gap_centre": 20.0,   # um along the side, from the box's left (top, bottom) or bottom (left, right) edge
}


def rules():
    from lodestep.kit import kit

    table = kit()
    names = ("grid", "Act_a", "Act_b", "Act_e", "Cnt_a", "Cnt_b", "Cnt_b1", "Cnt_b1_nr", "Cnt_c", "M1_a", "M1_b",
             "M1_e", "M1_e_w", "M1_e_cr", "M1_f", "M1_f_w", "M1_f_cr", "pSD_a", "pSD_b", "pSD_c1", "pSD_l")
    return {name: table.rule(name) for name in names}


def least_ring_width(rule):
    """Narrowest ring: one contact in Activ, Metal1 over it, pSD around the Activ."""
    strip = max(rule["Cnt_a"] + 2 * rule["Cnt_c"], rule["Act_a"], rule["M1_a"])
    return round(max(strip + 2 * rule["pSD_c1"], rule["pSD_a"]), 6)


def least_gap(rule, ring_width):
    """Narrowest opening: the Activ and Metal1 ends face each other across it, the pSD ends pSD.c1 nearer."""
    strip = ring_width - 2 * rule["pSD_c1"]
    metal = rule["M1_b"]
    if strip > rule["M1_e_w"] and strip > rule["M1_e_cr"]:
        metal = rule["M1_e"]
    if strip > rule["M1_f_w"] and strip > rule["M1_f_cr"]:
        metal = rule["M1_f"]
    return round(max(rule["Act_b"], metal, rule["pSD_b"] + 2 * rule["pSD_c1"]), 6)


def side_length(width, height, gap_side):
    return width if gap_side in ("bottom", "top") else height


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise ValueError(f"guard_ring {name} must be a number of um, not {value!r}")
    return float(value)


def check(width, height, ring_width, gap_width, gap_side, gap_centre, rule=None):
    for name, value in (("width", width), ("height", height), ("ring_width", ring_width), ("gap_width", gap_width),
                        ("gap_centre", gap_centre)):
        _number(name, value)
    rule = rule or rules()

    # BOX
    # The box is the ring's hole in pSD, so it must clear pSD.b across and pSD.l in area (Act.e for the Activ hole).
    for name, value in (("width", width), ("height", height)):
        if value < rule["pSD_b"]:
            raise ValueError(f"guard_ring {name} must be at least {rule['pSD_b']:g} um (pSD.b), not {value:g}")
    area = max(rule["pSD_l"], rule["Act_e"])
    if width * height < area:
        raise ValueError(f"guard_ring box of width {width:g} um and height {height:g} um is under {area:g} um2 (pSD.l)")

    # RING
    least = least_ring_width(rule)
    if ring_width < least:
        raise ValueError(f"guard_ring ring_width {ring_width:g} um is under the kit's least contacted p+ ring of {least:g} um")

    # GAP
    if gap_side not in SIDES:
        raise ValueError(f"guard_ring gap_side must be one of {SIDES}, not {gap_side!r}")
    if gap_width < 0:
        raise ValueError(f"guard_ring gap_width must not be negative, not {gap_width:g}")
    if gap_width == 0:
        return
    narrowest = least_gap(rule, ring_width)
    if gap_width < narrowest:
        raise ValueError(f"guard_ring gap_width {gap_width:g} um is under the kit's least of {narrowest:g} um "
                         "(0 closes the ring)")
    length = side_length(width, height, gap_side)
    if gap_width > length:
        raise ValueError(f"guard_ring gap_width {gap_width:g} um is wider than its {gap_side} side of {length:g} um")
    if gap_centre - gap_width / 2 < 0 or gap_centre + gap_width / 2 > length:
        raise ValueError(f"guard_ring gap_centre {gap_centre:g} um puts the {gap_width:g} um gap past an end of "
                         f"the {gap_side} side (0 to {length:g} um)")


def _pieces(box, outer, inner, gap_side, cut):
    """Rectangles of the ring between the box grown by INNER and by OUTER (grid units), less the CUT on GAP_SIDE."""
    x1, y1, x2, y2 = box
    strips = {
        "bottom": (x1 - outer, y1 - outer, x2 + outer, y1 - inner),
        "top": (x1 - outer, y2 + inner, x2 + outer, y2 + outer),
        "left": (x1 - outer, y1 - inner, x1 - inner, y2 + inner),
        "right": (x2 + inner, y1 - inner, x2 + outer, y2 + inner),
    }
    pieces = []
    for side, (left, bottom, right, top) in strips.items():
        if side != gap_side or cut is None:
            pieces.append((side, (left, bottom, right, top)))
            continue
        start, end = cut
        if side in ("bottom", "top"):
            halves = ((left, bottom, min(right, start), top), (max(left, end), bottom, right, top))
        else:
            halves = ((left, bottom, right, min(top, start)), (left, max(bottom, end), right, top))
        pieces += [(side, half) for half in halves if half[0] < half[2] and half[1] < half[3]]
    return pieces


def _row(length, size, pitch, margin):
    """Offsets of as many cuts of SIZE as fit along LENGTH at PITCH with MARGIN clear at both ends, centred."""
    if length < 2 * margin + size:
        return []
    count = (length - 2 * margin - size) // pitch + 1
    start = (length - (count - 1) * pitch - size) // 2
    return [start + index * pitch for index in range(count)]


def geometry(width, height, ring_width, gap_width, gap_side, gap_centre):
    """{layer: [(x1, y1, x2, y2)]} in um with the box's lower left corner at the origin, and the VSS pin box."""
    rule = rules()
    check(width, height, ring_width, gap_width, gap_side, gap_centre, rule)
    grid = rule["grid"]

    def units(value):
        return round(value / grid)

    box = (0, 0, units(width), units(height))
    ring = units(ring_width)
    enclosure = units(rule["pSD_c1"])
    strip = ring - 2 * enclosure

    # OUTLINES
    # The gap is the opening in Activ and Metal1; pSD reaches pSD.c1 into it to enclose the Activ ends.
    cut = None
    if gap_width > 0:
        opening = units(gap_width)
        length = box[2] if gap_side in ("bottom", "top") else box[3]
        start = min(max(units(gap_centre - gap_width / 2), 0), length - opening)
        cut = (start, start + opening)
    narrower = None if cut is None else (cut[0] + enclosure, cut[1] - enclosure)
    shapes = {
        "pSD": _pieces(box, ring, 0, gap_side, narrower),
        "Activ": _pieces(box, ring - enclosure, enclosure, gap_side, cut),
    }
    shapes["Metal1"] = list(shapes["Activ"])

    # CONTACTS
    # At most Cnt.b1_nr rows at Cnt.b keep every array clear of Cnt.b1; a wider ring spaces its rows at Cnt.b1.
    size, space, enclose = units(rule["Cnt_a"]), units(rule["Cnt_b"]), units(rule["Cnt_c"])
    across = _row(strip, size, size + space, enclose)
    if len(across) > rule["Cnt_b1_nr"]:
        across = _row(strip, size, size + units(rule["Cnt_b1"]), enclose)
    contacts = []
    for side, (left, bottom, right, top) in shapes["Activ"]:
        # Cuts stay Cnt.b from the ends of their piece, so that those of a side piece clear those of the bottom and top.
        if side in ("bottom", "top"):
            for along in _row(right - left, size, size + space, space):
                contacts += [(left + along, bottom + offset) for offset in across]
        else:
            for along in _row(top - bottom, size, size + space, space):
                contacts += [(left + offset, bottom + along) for offset in across]

    # PIN
    # A square of the Metal1 ring halfway along the bottom side, or the top side when the gap is in the bottom.
    side = "top" if cut is not None and gap_side == "bottom" else "bottom"
    square = strip - strip % 2  # even, so the pin's text lands on the grid
    left = box[2] // 2 - square // 2
    level = box[1] - ring + enclosure if side == "bottom" else box[3] + enclosure
    pin = (left, level, left + square, level + square)

    def microns(rectangle):
        return tuple(round(value * grid, 6) for value in rectangle)

    drawn = {layer: [microns(rectangle) for _, rectangle in pieces] for layer, pieces in shapes.items()}
    drawn["Cont"] = [microns((x, y, x + size, y + size)) for x, y in contacts]
    return drawn, microns(pin)


def schematic(width, height, ring_width, gap_width, gap_side, gap_centre, cdl=False):
    check(width, height, ring_width, gap_width, gap_side, gap_centre)
    return {"ports": ["VSS"]}


def draw(canvas, width, height, ring_width, gap_width, gap_side, gap_centre):
    drawn, pin = geometry(width, height, ring_width, gap_width, gap_side, gap_centre)
    for layer in ("pSD", "Activ", "Metal1", "Cont"):
        for rectangle in drawn[layer]:
            canvas.box(layer, *rectangle)

    # the kit's LVS deck reads port names from Metal1.text, the sign-off's from the pin layer
    canvas.pin("Metal1", "VSS", *pin)
    canvas.text("Metal1.text", "VSS", round((pin[0] + pin[2]) / 2, 6), round((pin[1] + pin[3]) / 2, 6))
