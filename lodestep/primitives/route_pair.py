"""Two single-segment rppd resistors in series, joined on Metal2, with their outer ends led out on Metal3."""

from lodestep.primitives import segmented_resistor

PORTS = ("A", "B", "VSS")  # subckt order
JOIN = "Metal2"
LEADS = "Metal3"
GAP = 3.0   # um between the two resistors' outlines, for the join's middle leg
LEAD = 2.0  # um from the outline to a port

PARAMS = {
    "width": 2.0,        # um, each rppd
    "length": 2.0,       # um
    "dc_current": 0.0,   # mA through A and B
    "rf_current": 1.0,   # mA RMS
}


def check(width, length, dc_current, rf_current):
    from lodestep.route import resistor_cell

    resistor_cell("route_pair", width, length, dc_current, rf_current)


def schematic(width, length, dc_current, rf_current, cdl=False):
    check(width, length, dc_current, rf_current)
    return {"ports": PORTS, "width": width, "length": length, "cdl": cdl}


def draw(canvas, width, length, dc_current, rf_current):
    check(width, length, dc_current, rf_current)
    from lodestep.layout.place import expose, place, port
    from lodestep.route import route

    resistor = {"connection": "parallel", "segments": 1, "width": width, "length": length}
    first = place(canvas, segmented_resistor, 0, 0, **resistor)
    left, _, right, _ = first.bbox()
    second = place(canvas, segmented_resistor, right - left + GAP, 0, **resistor)
    current = {"dc_current": dc_current, "rf_current": rf_current}

    # JOIN
    # The middle leg runs in the gap, clear of the second resistor's B head and its lead stack.
    route(canvas, first.pin("B"), second.pin("A"), JOIN, first="x", last="x", middle=right + GAP / 2, **current)

    # LEADS
    start = first.pin("A")
    lead = route(canvas, start, (left - LEAD, start.centre[1]), LEADS, **current)
    x, y = lead.points[-1]
    half = lead.width / 2
    port(canvas, LEADS, "A", x - half, y - half, x + half, y + half)

    _, _, far_right, _ = second.bbox()
    end = second.pin("B")
    lead = route(canvas, end, (far_right + LEAD, end.centre[1]), LEADS, **current)
    x, y = lead.points[-1]
    port(canvas, LEADS, "B", x - half, y - half, x + half, y + half)

    # SUBSTRATE TIES
    ground = first.pin("VSS")
    route(canvas, ground, second.pin("VSS"), "Metal1", width=round(ground.box[3] - ground.box[1], 3))
    expose(canvas, ground)
