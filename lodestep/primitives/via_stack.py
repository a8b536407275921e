"""A via stack from Metal1 to TopMetal2 on one head of a single-segment rppd, so that LVS sees the stack as the
only path from the TopMetal2 port to the resistor."""

from lodestep.primitives import segmented_resistor

PORTS = ("A", "B", "VSS")  # subckt order; A on Metal1, B on TopMetal2
BOTTOM = "Metal1"
TOP = "TopMetal2"
LEAD = 4.0  # um from the stack to the TopMetal2 port

PARAMS = {
    "width": 2.0,        # um, the rppd
    "length": 8.0,       # um, long enough that the stack's landings clear the other head
    "dc_current": 1.0,   # mA
    "rf_current": 0.0,   # mA RMS
}


def check(width, length, dc_current, rf_current):
    from lodestep.route import resistor_cell

    resistor_cell("via_stack", width, length, dc_current, rf_current)


def schematic(width, length, dc_current, rf_current, cdl=False):
    check(width, length, dc_current, rf_current)
    return {"ports": PORTS, "width": width, "length": length, "cdl": cdl}


def draw(canvas, width, length, dc_current, rf_current):
    check(width, length, dc_current, rf_current)
    from lodestep.layout.place import expose, place, port
    from lodestep.route import route

    resistor = place(canvas, segmented_resistor, 0, 0, connection="parallel", segments=1, width=width,
                     length=length)
    left = resistor.bbox()[0]

    # B: UP THE STACK
    # The stack stands on the upper head, away from the VSS rail under the lower one.
    start = resistor.pin("B")
    _, y = start.centre
    lead = route(canvas, start, (left - LEAD, y), TOP, first="x", dc_current=dc_current, rf_current=rf_current)
    x, y = lead.points[-1]
    half = lead.width / 2
    port(canvas, TOP, "B", x - half, y - half, x + half, y + half)

    expose(canvas, resistor.pin("A"))
    expose(canvas, resistor.pin("VSS"))
