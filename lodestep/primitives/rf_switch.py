"""RF switch: a multi-finger sg13_lv_nmos in an isolbox, with gate, body, drain-source and nBuLay feed resistors."""

import math
from pathlib import Path

PARAMS = {
    "w": 200.0,
    "l": 0.13,
    "ng": 40,
    "resistor_width": 0.5,
    # rhigh lengths: 6.1 um is 20 kohm (gate, body and D-S float at 5 GHz and settle in ns), 30.8 um is 100 kohm (nBuLay feed, review item 4)
    "gate_length": 6.1,
    "body_length": 6.1,
    "bypass_length": 6.1,
    "feed_length": 30.8,
    "bypass": True,  # drain-source resistor; off for a shunt switch whose island is fed through a resistor
    "tied": False,  # no body resistor: the body tap is pin B, for a switch that carries no RF
    "isolbox": True,
}

GRID = 0.005
CONTACT = 0.16
CONTACT_SPACE = 0.18
CONTACT_TO_GATE = 0.11
CONTACT_ENCLOSURE = 0.07
VIA = 0.19
VIA_PITCH = 0.41
WELL_RING = 1.05
MARGIN = 0.8
TAP = 0.78
ROW = 1.5
LEAD_PITCH = 0.9  # Metal2 leads of 0.6 um, centre to centre


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def finger(w, ng):
    width = w / ng
    if abs(width * 100 - round(width * 100)) > 1e-6 or width < 0.15:
        raise ValueError(f"finger width {width:g} um is not a multiple of 10 nm of at least 0.15 um")
    return round(width, 2)


def pitch(l):
    return CONTACT + 2 * CONTACT_TO_GATE + l


def activ_width(l, ng):
    return snap(ng * pitch(l) + CONTACT + 2 * CONTACT_ENCLOSURE)


def interior(w, l, ng):
    """Inner p-well of the isolbox (um): margin, transistor, gate bus, body tap, margin."""
    return snap(activ_width(l, ng) + 2 * MARGIN), snap(MARGIN + finger(w, ng) + 1.02 + TAP + MARGIN)


def isolbox_size(w, l, ng):
    """The isolbox PCell's l and w (outer NWell), also the model's l and w."""
    length, height = interior(w, l, ng)
    return round(length + 2 * WELL_RING, 2), round(height + 2 * WELL_RING, 2)


def flags(**values):
    for name, value in values.items():
        if not isinstance(value, bool):
            raise ValueError(f"rf_switch: {name} must be true or false, not {value!r}")


def schematic(w, l, ng, resistor_width, gate_length, body_length, bypass_length, feed_length, bypass, isolbox, cdl=False,
              tied=False, **_):
    """The template's values; TIED puts the p-well on the B terminal with no body resistor."""
    flags(bypass=bypass, tied=tied, isolbox=isolbox)
    box_length, box_width = isolbox_size(w, l, ng)
    return {
        "w": w, "l": l, "ng": ng,
        "resistor_width": resistor_width,
        "gate_length": gate_length, "body_length": body_length,
        "bypass_length": bypass_length, "feed_length": feed_length, "bypass": bypass,
        "isolbox": isolbox, "box_length": box_length, "box_width": box_width,
        "cdl": cdl, "tied": tied,
    }


def vias(canvas, x1, y1, x2, y2):
    """Via1 array centred in the box, 0.19 um cuts at 0.41 um pitch."""
    columns = max(1, math.floor((x2 - x1 - VIA) / VIA_PITCH) + 1)
    rows = max(1, math.floor((y2 - y1 - VIA) / VIA_PITCH) + 1)
    x0 = snap((x1 + x2 - (columns - 1) * VIA_PITCH) / 2)
    y0 = snap((y1 + y2 - (rows - 1) * VIA_PITCH) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * VIA_PITCH, y0 + row * VIA_PITCH
            canvas.box("Via1", snap(x - VIA / 2), snap(y - VIA / 2), snap(x + VIA / 2), snap(y + VIA / 2))


def landing(canvas, x, y, width=0.6, height=0.6):
    """Metal1 to Metal2 at (x, y)."""
    x1, y1, x2, y2 = snap(x - width / 2), snap(y - height / 2), snap(x + width / 2), snap(y + height / 2)
    canvas.box("Metal1", x1, y1, x2, y2)
    canvas.box("Metal2", x1, y1, x2, y2)
    vias(canvas, x1 + 0.05, y1 + 0.05, x2 - 0.05, y2 - 0.05)


def resistor(canvas, x, y, length, width):
    """Horizontal rhigh with its body from x to x + length at height y; returns the two landing centres."""
    canvas.pcell("rhigh", x, snap(y + width / 2), rotation=270, w=f"{width}u", l=f"{length}u")
    left, right = snap(x - 0.7), snap(x + length + 0.7)
    canvas.box("Metal1", snap(x - 1.0), snap(y - 0.23), snap(x - 0.15), snap(y + 0.23))
    canvas.box("Metal1", snap(x + length + 0.15), snap(y - 0.23), snap(x + length + 1.0), snap(y + 0.23))
    landing(canvas, left, y, 0.6, 0.46)
    landing(canvas, right, y, 0.6, 0.46)
    return left, right


def wire(canvas, layer, x1, y1, x2, y2, width=0.6):
    """A straight horizontal or vertical wire between two points."""
    half = width / 2
    canvas.box(layer, snap(min(x1, x2) - half), snap(min(y1, y2) - half),
               snap(max(x1, x2) + half), snap(max(y1, y2) + half))


def port(canvas, net, x1, y1, x2, y2):
    """A Metal2 port with its text on both the pin and the text purpose (the kit's LVS deck reads the latter)."""
    canvas.pin("Metal2", net, x1, y1, x2, y2)
    canvas.text("Metal2.text", net, snap((x1 + x2) / 2), snap((y1 + y2) / 2))


def draw(canvas, w, l, ng, resistor_width, gate_length, body_length, bypass_length, feed_length, bypass, tied, **_):
    flags(bypass=bypass, tied=tied)
    height = finger(w, ng)
    width = activ_width(l, ng)
    inner_length, inner_height = interior(w, l, ng)
    box_length, box_width = isolbox_size(w, l, ng)
    step = pitch(l)

    # TRANSISTOR AND ISOLBOX
    tx = ty = MARGIN
    device = canvas.pcell("nmos", tx, ty, w=f"{w}u", l=f"{l}u", ng=ng)
    drawn = canvas.bbox(device)
    if abs(drawn.width() - width) > 0.01 or abs(drawn.height() - height - 0.36) > 0.01:
        raise RuntimeError(f"nmos PCell drew {drawn.width()} x {drawn.height()} um, expected {width} x {height + 0.36}")
    canvas.pcell("isolbox", 0, 0, l=f"{box_length}u", w=f"{box_width}u", cont_ring="O")

    # GATE BUS
    top = ty + height
    first = tx + CONTACT_ENCLOSURE + CONTACT + CONTACT_TO_GATE
    bus = (snap(first - 0.1), snap(first + (ng - 1) * step + l + 0.1))
    canvas.box("GatPoly", bus[0], snap(top + 0.18), bus[1], snap(top + 0.52))
    for index in range(ng):
        centre = snap(first + index * step + l / 2)
        canvas.box("Cont", snap(centre - CONTACT / 2), snap(top + 0.27), snap(centre + CONTACT / 2), snap(top + 0.43))
    # A single finger's bus is short of the least Metal1 area (M1.d), so its Metal1 grows to the left
    canvas.box("Metal1", min(bus[0], snap(bus[1] - 0.4)), snap(top + 0.22), bus[1], snap(top + 0.48))

    # SOURCE AND DRAIN BUSES
    split = snap(ty + height / 2)
    source_bus = (ty + 0.2, split - 0.3)
    drain_bus = (split + 0.3, top - 0.2)
    left_rail, right_rail = -WELL_RING - 2.0, snap(inner_length + WELL_RING + 2.0)
    for index in range(ng + 1):
        centre = snap(tx + CONTACT_ENCLOSURE + CONTACT / 2 + index * step)
        y1, y2 = source_bus if index % 2 == 0 else drain_bus
        canvas.box("Metal1", snap(centre - 0.105), snap(y1 + 0.05), snap(centre + 0.105), snap(y2 - 0.05))
        vias(canvas, centre - 0.1, y1 + 0.1, centre + 0.1, y2 - 0.1)
    last = tx + CONTACT_ENCLOSURE + CONTACT / 2 + ng * step
    canvas.box("Metal2", left_rail - 0.5, snap(source_bus[0]), snap(last + 0.2), snap(source_bus[1]))
    canvas.box("Metal2", snap(tx + CONTACT_ENCLOSURE + CONTACT / 2 + step - 0.2), snap(drain_bus[0]),
               right_rail + 0.5, snap(drain_bus[1]))

    # BODY TAP
    tap_y = snap(top + 1.02)
    canvas.tap(tx, tap_y, width)

    # GATE AND BODY RESISTORS
    above = snap(box_width - WELL_RING + ROW)
    gate_x = snap(tx + width * 0.3)
    body_x = snap(tx + width * 0.7)
    via_x = gate_x
    # With three fingers or fewer the gate and body leads would touch, so the gate lead jogs left from its bus
    if body_x - gate_x < LEAD_PITCH:
        via_x = snap(sum(bus) / 2)
        gate_x = snap(body_x - LEAD_PITCH)
        wire(canvas, "Metal2", gate_x, top + 0.35, via_x, top + 0.35)
    # One cut, well inside the 0.6 um wire: a 0.6 um window fits two cuts flush with the wire's edges whenever
    # the arithmetic comes out exact (rf_switch_trim at W = 20 um failed M2.c)
    vias(canvas, via_x - 0.25, top + 0.25, via_x + 0.25, top + 0.45)
    wire(canvas, "Metal2", gate_x, top + 0.35, gate_x, above)
    landing(canvas, body_x, tap_y + TAP / 2, 0.6, 0.46)
    wire(canvas, "Metal2", body_x, tap_y + TAP / 2, body_x, above)
    gate_pin, _ = resistor(canvas, snap(gate_x - 0.7 - gate_length), above, gate_length, resistor_width)
    if tied:
        body_pin = body_x
    else:
        _, body_pin = resistor(canvas, snap(body_x + 0.7), above, body_length, resistor_width)

    # DRAIN-SOURCE RESISTOR
    below = snap(-WELL_RING - ROW)
    wire(canvas, "Metal2", left_rail, source_bus[1] - 0.3, left_rail, below)
    wire(canvas, "Metal2", right_rail, drain_bus[0] + 0.3, right_rail, below)
    if bypass:
        middle = snap(inner_length / 2 - bypass_length / 2)
        source_end, drain_end = resistor(canvas, middle, below, bypass_length, resistor_width)
        wire(canvas, "Metal2", left_rail, below, source_end, below, 0.46)
        wire(canvas, "Metal2", drain_end, below, right_rail, below, 0.46)

    # NBULAY FEED
    feed = snap(below - 2 * ROW)
    ring = snap(inner_length + WELL_RING / 2 + 0.015)
    feed_x = snap(right_rail + 1.5)
    ring_y = snap(inner_height / 2)
    wire(canvas, "Metal1", ring, ring_y, feed_x, ring_y, 0.46)
    wire(canvas, "Metal1", feed_x, ring_y, feed_x, feed, 0.46)
    supply_end, _ = resistor(canvas, snap(feed_x - 0.7 - feed_length), feed, feed_length, resistor_width)

    # SUBSTRATE TAP
    ground = snap(feed - ROW - TAP)
    tap_left = snap(min(supply_end, gate_pin, left_rail) - 1.0)
    tap_right = snap(max(feed_x, body_pin) + 1.0)
    canvas.tap(tap_left, ground, tap_right - tap_left)

    # PORTS
    pin = 0.3
    port(canvas, "S", left_rail - pin, ty + 0.2, left_rail + pin, source_bus[1])
    port(canvas, "D", right_rail - pin, drain_bus[0], right_rail + pin, top - 0.2)
    port(canvas, "G", gate_pin - pin, above - 0.23, gate_pin + pin, above + 0.23)
    port(canvas, "B", body_pin - pin, above - 0.23, body_pin + pin, above + 0.23)
    port(canvas, "VDD", supply_end - pin, feed - 0.23, supply_end + pin, feed + 0.23)
    landing(canvas, tap_left + 1.0, ground + TAP / 2, 0.6, 0.46)
    port(canvas, "VSS", tap_left + 1.0 - pin, ground + TAP / 2 - 0.23, tap_left + 1.0 + pin, ground + TAP / 2 + 0.23)


def lvs_view(folder=None):
    """Writes rf_switch_lvs.spice, the netlist that signoff compares: signoff reads no isolbox line."""
    from lodestep.netlist import CELLS, schematic as render

    path = Path(folder or CELLS) / "rf_switch_lvs.spice"
    path.write_text(render("rf_switch", isolbox=False))
    return path


if __name__ == "__main__":
    print(lvs_view())
