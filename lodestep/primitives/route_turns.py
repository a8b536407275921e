"""One single-segment rppd whose ends are led to ports offset in x and y, by a two-turn and a one-turn route."""

from lodestep.primitives import segmented_resistor

PORTS = ("A", "B", "VSS")  # subckt order
METAL = "Metal2"
LEAD = 2.0  # um from the resistor's outline to a port

PARAMS = {
    "width": 2.0,        # um, the rppd
    "length": 2.0,       # um
    "offset": 3.0,       # um, A's port below the A head and B's port above the B head
    "dc_current": 0.5,   # mA
    "rf_current": 1.0,   # mA RMS
}


def check(width, length, offset, dc_current, rf_current):
    from lodestep.route import current, rule, size

    for name, value, least in (("width", width, rule("Rppd_a")), ("length", length, rule("Rppd_e")),
                               ("offset", offset, rule("grid"))):
        size("route_turns", name, value, least)
    current("dc_current", dc_current)
    current("rf_current", rf_current)


def schematic(width, length, offset, dc_current, rf_current, cdl=False):
    check(width, length, offset, dc_current, rf_current)
    return {"ports": PORTS, "width": width, "length": length, "cdl": cdl}


def draw(canvas, width, length, offset, dc_current, rf_current):
    check(width, length, offset, dc_current, rf_current)
    from lodestep.layout.place import expose, place, port
    from lodestep.route import route

    resistor = place(canvas, segmented_resistor, 0, 0, connection="parallel", segments=1, width=width,
                     length=length)
    left, _, right, _ = resistor.bbox()
    current = {"dc_current": dc_current, "rf_current": rf_current}

    # A: TWO TURNS
    # The route leaves the head along x and reaches the port along x, so the offset in y takes a middle leg,
    # which runs outside the resistor's outline.
    start = resistor.pin("A")
    x, y = start.centre
    lead = route(canvas, start, (left - LEAD, y - offset), METAL, first="x", last="x", middle=left - LEAD / 2,
                 **current)
    x, y = lead.points[-1]
    half = lead.width / 2
    port(canvas, METAL, "A", x - half, y - half, x + half, y + half)

    # B: ONE TURN
    end = resistor.pin("B")
    x, y = end.centre
    lead = route(canvas, end, (right + LEAD, y + offset), METAL, first="y", **current)
    x, y = lead.points[-1]
    port(canvas, METAL, "B", x - half, y - half, x + half, y + half)

    expose(canvas, resistor.pin("VSS"))
