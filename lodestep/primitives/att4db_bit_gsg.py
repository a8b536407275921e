"""att4db_bit with a ground-signal-ground probe stub at each RF port, for on-wafer measurement."""

PARAMS = {"design_point": ""}  # a design point TOML; empty for the committed one
PORTS = ("RFIN", "RFOUT", "ATT", "ATT_N", "TRIM0", "TRIM1", "VDD", "VSS")
RF_PORTS = ("RFIN", "RFOUT")

# The stub's lead points up in its own cell, so each edge of the bit takes the turn that points it inwards. On the
# left edge the ground arm then runs up beside the bit, and on the bottom edge it runs to the left, so that the two
# stubs keep clear of each other in the lower left corner.
TURNS = {"left": 270, "bottom": 0, "right": 90, "top": 180}


def edge(port, bit_box):
    """The edge of BIT_BOX that PORT's box lies on."""
    x1, y1, x2, y2 = port.box
    left, bottom, right, top = bit_box
    found = [name for name, gap in (("left", x1 - left), ("bottom", y1 - bottom), ("right", right - x2),
                                    ("top", top - y2)) if abs(gap) < 1e-6]
    if len(found) != 1:
        raise RuntimeError(f"att4db_bit_gsg: {port.net} at {port.box} is not on exactly one edge of the bit {bit_box}")
    return found[0]


def signal_pins(stub):
    """(pad, lead end) pins of a placed stub's signal; both carry the net S, and the pad is the larger."""
    found = sorted((pin for pin in stub.pins if pin.net == "S"),
                   key=lambda pin: (pin.box[2] - pin.box[0]) * (pin.box[3] - pin.box[1]))
    return found[-1], found[0]


def draw(canvas, design_point=""):
    from lodestep.layout.canvas import snap
    from lodestep.layout.place import expose, place, port
    from lodestep.primitives.att4db_loop import moved

    bit = place(canvas, "att4db_bit", 0.0, 0.0, design_point=design_point)
    bit_box = bit.bbox()

    # PROBE STUBS
    # The lead's end meets the port on the bit's edge, centred on it, so the stub stays outside the bit.
    # The ground pads are not joined to VSS. The bit has no VSS on TopMetal2, only its Metal4 port at the top
    # edge and the guard rings' Metal1, which lies inside its box.
    for net in RF_PORTS:
        target = bit.pin(net)
        side = edge(target, bit_box)
        stub = place(canvas, "gsg_stub", 0.0, 0.0, rotation=TURNS[side])
        _, lead = signal_pins(stub)
        x1, y1, x2, y2 = target.box
        lx1, ly1, lx2, ly2 = lead.box
        shift = {
            "left": (x1 - lx2, (y1 + y2 - ly1 - ly2) / 2),
            "bottom": ((x1 + x2 - lx1 - lx2) / 2, y1 - ly2),
            "right": (x2 - lx1, (y1 + y2 - ly1 - ly2) / 2),
            "top": ((x1 + x2 - lx1 - lx2) / 2, y2 - ly1),
        }[side]
        stub = moved(stub, snap(shift[0]), snap(shift[1]))
        pad, _ = signal_pins(stub)
        port(canvas, "TopMetal2", net, *pad.box)

    # BIT PORTS
    for net in PORTS:
        if net not in RF_PORTS:
            expose(canvas, bit.pin(net))
