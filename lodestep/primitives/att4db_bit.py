"""att4db_bit placed and routed from the primitives at the design point's sizes."""

PARAMS = {"design_point": ""}  # a design point TOML; empty for the committed one
PORTS = ("RFIN", "RFOUT", "ATT", "ATT_N", "TRIM0", "TRIM1", "VDD", "VSS")

# FLOORPLAN
# The T sits under the two loops, the shunt switches stand in a column beside them, and the replica loop closes
# the row with the DC block and the RF-level decoupling over it. Sizes in um.
HEIGHT = 100.0
KEEP_OUT = 10.0       # free metal around each Ls loop
LOOP_GAP = 15.0       # metal to metal between the two Ls loops
LS_PLANE = 44.0       # height of the loops' port plane
LS_FIRST = 30.0       # centre of the first loop
RING_MARGIN = 1.0     # drawn box of a switch to its guard ring
SPACE = 2.0           # between parts
COLUMN_GAP = 3.0      # Ls keep-out to the shunt column
RF_WIDTH = 3.0        # TopMetal2 of the RF path, as wide as the loops' trace
STRAP = 2.5           # Metal3 and Metal4 plates along a resistor's contact strip
ARM_Y = 37.0          # the T arms' resistors
CHAIN_X, CHAIN_Y = 33.0, 28.5  # Rp and the trim segments
FEED_IN_X = 5.0
BODY_OFF_X, BODY_OFF_Y, BODY_OFF_LENGTH = 2.0, 24.5, 61.6
ISLAND_X, ISLAND_Y = 110.5, 32.5  # the island's Metal5 route
SHUNT_WIDTH = 1.5     # Metal5 of the shunt arm, for SHUNT_CURRENT
PORT_NETS = ("RFIN", "RFOUT", "arm_in", "arm_out", "mid")
FEED_OUT_Y = 4.0
FOOT_FEED_X, FOOT_FEED_Y = 2.0, 10.0  # from the RFOUT drop
LOOP_LANES = (97.0, 97.8, 98.6, 99.4)  # heights of the loop's VSS, VDD, RFS and RF above it
# RF currents (mA RMS) at the 5 dBm input that the compression rows ask for: the port's into 50 ohm, and the
# shunt arm's share of it in a matched 4 dB T pad
PORT_DBM, Z0, STEP_DB = 5.0, 50.0, 4.0
PORT_CURRENT = round(1e3 * (1e-3 * 10 ** (PORT_DBM / 10) / Z0) ** 0.5, 3)
_GAIN = 10 ** (STEP_DB / 20)
SHUNT_CURRENT = round(PORT_CURRENT * (Z0 - Z0 * (_GAIN - 1) / (_GAIN + 1)) / (2 * _GAIN * Z0 / (_GAIN ** 2 - 1)), 3)
TRUNKS = ("VSS", "VDD", "rf_bias", "ATT", "ATT_N", "TRIM0", "TRIM1", "series_body")


def design(design_point=""):
    import tomllib

    from lodestep import variants

    with open(design_point or variants.DESIGN_POINT, "rb") as handle:
        return tomllib.load(handle)


def switch(point, name):
    table = point[name]
    return {"w": table["w"], "ng": table["ng"], "bypass": name == "series"}


# DRAWING HELPERS

def plate(canvas, pin, side, depth, metals=("Metal3", "Metal4"), current=0.0):
    """A resistor's Metal1 contact strip PIN led up to METALS by via arrays along its length, and plates of those
    metals reaching DEPTH um beyond the strip on SIDE ('up' or 'down'); returns the plate's box."""
    from lodestep.route import landing, via_stack

    box = landing(pin, metals[-1])
    via_stack(canvas, pin.metal, metals[-1], box, rf_current=current)
    x1, y1, x2, y2 = box
    found = (x1, y1, x2, round(y2 + depth, 3)) if side == "up" else (x1, round(y1 - depth, 3), x2, y2)
    for metal in metals:
        canvas.box(metal, *found)
    return found


def stack(canvas, lower, upper, x, y, width=RF_WIDTH, height=None, current=0.0):
    """Via stack from LOWER to UPPER over a box WIDTH by HEIGHT centred at (X, Y), refused if its cuts carry less
    than CURRENT (mA RMS); returns the box."""
    from lodestep.route import snap, via_stack

    half_x, half_y = width / 2, (height or width) / 2
    box = (snap(x - half_x), snap(y - half_y), snap(x + half_x), snap(y + half_y))
    via_stack(canvas, lower, upper, box, rf_current=current)
    return box


def path(canvas, metal, points, width=RF_WIDTH, current=PORT_CURRENT):
    """A Manhattan wire of WIDTH through POINTS, square ends included, refused if narrower than CURRENT (mA RMS)
    needs on METAL."""
    from lodestep.route import segments, wire_width

    wire_width(metal, rf_current=current, given=width)

    boxes = segments(points, width, metal)
    for box in boxes:
        canvas.box(metal, *box)
    return boxes


def rhigh(canvas, x, y, length, width=0.5):
    """Horizontal rhigh from the kit's PCell with Metal2 landings at its ends; returns the two landing pins."""
    from lodestep.primitives.rf_switch import resistor
    from lodestep.route import Pin

    left, right = resistor(canvas, x, y, length, width)
    return (Pin("A", "Metal2", (round(left - 0.3, 3), round(y - 0.23, 3), round(left + 0.3, 3), round(y + 0.23, 3))),
            Pin("B", "Metal2", (round(right - 0.3, 3), round(y - 0.23, 3), round(right + 0.3, 3), round(y + 0.23, 3))))


def ringed(canvas, parts, placement, nets):
    """A closed guard ring around PLACEMENT; both go into PARTS, the switch with NETS; returns the ring's box."""
    from lodestep.layout.place import place

    x1, y1, x2, y2 = placement.bbox()
    ring = place(canvas, "guard_ring", round(x1 - RING_MARGIN, 3), round(y1 - RING_MARGIN, 3),
                 width=round(x2 - x1 + 2 * RING_MARGIN, 3), height=round(y2 - y1 + 2 * RING_MARGIN, 3), gap_width=0.0)
    # lodestep.ring_check finds each ring by its VSS text in the top cell
    x_text, y_text = ring.pin("VSS").centre
    canvas.text("Metal1.text", "VSS", x_text, y_text)
    parts.append((placement, nets, {}))
    parts.append((ring, {"VSS": "VSS"}, {}))
    return ring.bbox()


def draw(canvas, design_point=""):
    from lodestep import variants
    from lodestep.layout.place import place, port
    from lodestep.primitives.att4db_loop import Wiring, end, moved, nearest, put
    from lodestep.route import Pin, via_stack

    point = design(design_point)
    parts = []  # (placement, {pin: net}, lanes) for the DC wiring
    obstacles = []  # (metal, box, net) of the RF wiring that the DC stubs must clear

    def current(net):
        return PORT_CURRENT if net in PORT_NETS else SHUNT_CURRENT

    def rf_stack(lower, upper, x, y, net, width=RF_WIDTH, height=None, amps=None):
        box = stack(canvas, lower, upper, x, y, width, height, current(net) if amps is None else amps)
        obstacles.extend((metal, box, net) for metal in ("Metal3", "Metal4"))
        return box

    def rf_plate(pin, side, net, depth=STRAP):
        box = plate(canvas, pin, side, depth, current=current(net))
        obstacles.extend((metal, box, net) for metal in ("Metal3", "Metal4"))
        return box

    def middle_of(box):
        return round((box[0] + box[2]) / 2, 3), round((box[1] + box[3]) / 2, 3)

    # LS LOOPS
    ls = {key: point["ls"][key] for key in ("w", "s", "d")}
    metal_half = ls["d"] / 2 + ls["w"]
    second_x = round(LS_FIRST + 2 * metal_half + LOOP_GAP, 3)
    first = place(canvas, "ls_trace", LS_FIRST, LS_PLANE, **ls)
    second = place(canvas, "ls_trace", second_x, LS_PLANE, **ls)
    keep_out_right = round(second_x + metal_half + KEEP_OUT, 3)
    middle = round((LS_FIRST + second_x) / 2, 3)

    # SERIES SWITCH
    # Mirrored, so that its drain (RFIN) faces left, and centred under the loops
    series = put(canvas, "rf_switch", 0, 0, rotation=180, mirror=True, **switch(point, "series"))
    x1, y1, x2, y2 = series.bbox()
    series = moved(series, round(middle - (x1 + x2) / 2, 3), round(RING_MARGIN + 1.0 - y1, 3))
    ringed(canvas, parts, series, {"G": "ATT_N", "B": "series_body", "VDD": "VDD", "VSS": "VSS"})

    # T ARMS AND SHUNT CHAIN
    rs = {"connection": "parallel", "segments": point["rs"]["segments"], "width": point["rs"]["width"],
          "length": point["rs"]["length"]}
    lead_in = first.pin("LA").centre[0]
    lead_out = second.pin("LB").centre[0]
    arm_in = place(canvas, "segmented_resistor", 0, ARM_Y, **rs)
    strip = arm_in.pin("B").box
    arm_in = moved(arm_in, round(lead_in + 1.0 - strip[2], 3), 0.0)
    arm_out = place(canvas, "segmented_resistor", 0, ARM_Y, **rs)
    strip = arm_out.pin("B").box
    arm_out = moved(arm_out, round(lead_out - 1.0 - strip[0], 3), 0.0)
    _, chain_values = variants.table(point)["segmented_resistor_rp"]
    chain = place(canvas, "segmented_resistor", CHAIN_X, CHAIN_Y, **chain_values)
    for placement in (arm_in, arm_out, chain):
        parts.append((placement, {"VSS": "VSS"}, {}))

    # SHUNT COLUMN
    # M2 at the bottom, then the trim switches; mirrored where that brings a rail next to its neighbour's
    column = round(keep_out_right + COLUMN_GAP, 3)
    y = 0.0
    found = {}
    for name, key, gate, mirrored in (("shunt", "shunt", "ATT", True), ("trim1", "trim_switch", "TRIM1", False),
                                      ("trim0", "trim_switch", "TRIM0", True)):
        values = {"w": point[key]["w"], "ng": point[key]["ng"], "bypass": False}
        inset = RING_MARGIN + 1.0
        placement = put(canvas, "rf_switch", column + inset, y + inset, rotation=180 if mirrored else 0,
                        mirror=mirrored, **values)
        box = ringed(canvas, parts, placement, {"G": gate, "B": "rf_bias", "VDD": "VDD", "VSS": "VSS"})
        found[name] = placement
        y = round(box[3] + SPACE, 3)
    column_right = round(max(placement.bbox()[2] for placement in found.values()) + RING_MARGIN + 1.0, 3)

    # BODY SWITCH AND BIAS RESISTORS
    # The body switch sits above the column, next to the channel; its pins at the channel's end are a few tenths
    # apart, so its drain and gate leave on lanes above and below it
    body = put(canvas, "mos", round(column + RING_MARGIN + 1.0, 3), round(y + 2.0, 3), kind="nmos", w=1.0, l=0.13,
               fingers="1", dummies=0)
    x1, y1, x2, y2 = body.bbox()
    body_pins = [(end(body, "D", x2 + 100.0), "rf_bias", round(y2 + 1.0, 3)),
                 (end(body, "S", x2 + 100.0), "series_body", None),
                 (end(body, "G", x2 + 100.0), "ATT_N", round(y1 - 1.0, 3)),
                 (end(body, "B", x1 - 100.0), "VSS", round(y1 - 2.0, 3))]
    body_off = rhigh(canvas, BODY_OFF_X, BODY_OFF_Y, BODY_OFF_LENGTH)

    # WIRING CHANNEL AND THE LOOP
    wiring = Wiring(canvas, round(column_right + SPACE, 3), TRUNKS)
    loop_left = round(wiring.right + 2 * SPACE + RF_WIDTH, 3)
    loop = put(canvas, "att4db_loop", loop_left, 0.0)
    # The replicas' rings lost their VSS labels with the loop's texts; lodestep.ring_check looks for them here
    for child in loop.instance.cell.each_inst():
        if "guard_ring" in child.cell.name:
            box = child.dbbox().transformed(loop.instance.dcplx_trans)
            canvas.text("Metal1.text", "VSS", round((box.left + box.right) / 2, 3), round(box.bottom + 0.5, 3))

    # RF PATH
    # TopMetal2 from the ports and the leads, via stacks onto plates along each resistor's contact strips
    drain, source = series.pin("D"), series.pin("S")
    y_in = drain.centre[1]
    rf_stack("Metal2", "TopMetal2", drain.centre[0], y_in, "RFIN", height=4.0)
    path(canvas, "TopMetal2", [(RF_WIDTH / 2, y_in), (drain.centre[0], y_in)])
    port(canvas, "TopMetal2", "RFIN", 0.0, round(y_in - RF_WIDTH / 2, 3), RF_WIDTH, round(y_in + RF_WIDTH / 2, 3))
    box = rf_plate(arm_in.pin("A"), "down", "RFIN")
    x_in = round(box[0] + RF_WIDTH, 3)
    rf_stack("Metal4", "TopMetal2", x_in, middle_of(box)[1], "RFIN")
    path(canvas, "TopMetal2", [(x_in, y_in), (x_in, middle_of(box)[1])])
    box = rf_plate(arm_in.pin("B"), "up", "arm_in")
    rf_stack("Metal4", "TopMetal2", lead_in, middle_of(box)[1], "arm_in")
    path(canvas, "TopMetal2", [(lead_in, middle_of(box)[1]), first.pin("LA").centre])

    y_out = source.centre[1]
    rf_stack("Metal2", "TopMetal2", source.centre[0], y_out, "RFOUT", height=4.0)
    box = rf_plate(arm_out.pin("A"), "down", "RFOUT")
    x_out = round(box[2] - RF_WIDTH, 3)
    rf_stack("Metal4", "TopMetal2", x_out, middle_of(box)[1], "RFOUT")
    path(canvas, "TopMetal2", [(source.centre[0], y_out), (x_out, y_out)])
    path(canvas, "TopMetal2", [(x_out, RF_WIDTH / 2), (x_out, middle_of(box)[1])])
    port(canvas, "TopMetal2", "RFOUT", round(x_out - RF_WIDTH / 2, 3), 0.0, round(x_out + RF_WIDTH / 2, 3), RF_WIDTH)
    box = rf_plate(arm_out.pin("B"), "up", "arm_out")
    rf_stack("Metal4", "TopMetal2", lead_out, middle_of(box)[1], "arm_out")
    path(canvas, "TopMetal2", [(lead_out, middle_of(box)[1]), second.pin("LB").centre])

    # MID NODE
    joint = first.pin("LB").centre, second.pin("LA").centre
    strap_y = round(LS_PLANE - 4.0, 3)
    path(canvas, "TopMetal2", [joint[0], (joint[0][0], strap_y), (joint[1][0], strap_y), joint[1]])
    box = rf_plate(chain.pin("A"), "down", "mid")
    x_mid = middle_of(box)[0]
    rf_stack("Metal4", "TopMetal2", x_mid, middle_of(box)[1], "mid")
    path(canvas, "TopMetal2", [(x_mid, strap_y), (x_mid, middle_of(box)[1])])

    # SHUNT ARM
    # island and tap2 on Metal5, tap1 and foot on TopMetal1; each rail of a switch is reached by a stack
    shunt, trim1, trim0 = found["shunt"], found["trim1"], found["trim0"]
    # The tap between Rp and the first trim segment is a short joint; the stack runs along Rp's top heads, which
    # are the island too, for cuts enough to carry the shunt arm's current
    joint, heads = chain.pin("T1").box, chain.pin("A").box
    box = (heads[0], joint[1], joint[2], joint[3])
    via_stack(canvas, "Metal1", "Metal5", box, rf_current=SHUNT_CURRENT)
    obstacles.extend((metal, box, "island") for metal in ("Metal3", "Metal4"))
    x, y = round(box[2] - SHUNT_WIDTH / 2, 3), round((box[1] + box[3]) / 2, 3)
    island_y = ISLAND_Y
    target = trim0.pin("D")
    rf_stack("Metal2", "Metal5", target.centre[0], target.centre[1], "island", SHUNT_WIDTH, 2.0)
    path(canvas, "Metal5", [(x, y), (x, island_y), (ISLAND_X, island_y), (ISLAND_X, target.centre[1]),
                            target.centre], SHUNT_WIDTH, SHUNT_CURRENT)

    box = rf_plate(chain.pin("B"), "up", "tap2")
    x, y = round(box[2] - 1.0, 3), middle_of(box)[1]
    rf_stack("Metal4", "Metal5", x, y, "tap2", 1.5)
    low, high = shunt.pin("D"), trim1.pin("S")
    for target in (low, high):
        rf_stack("Metal2", "Metal5", target.centre[0], target.centre[1], "tap2", SHUNT_WIDTH, 2.0)
    x_tap2 = round(min(low.centre[0], high.centre[0]) - 2.0, 3)
    path(canvas, "Metal5", [(x, y), (x_tap2, y)], SHUNT_WIDTH, SHUNT_CURRENT)
    path(canvas, "Metal5", [(x_tap2, low.centre[1]), (x_tap2, high.centre[1])], SHUNT_WIDTH, SHUNT_CURRENT)
    low_tap2 = low.centre[1]
    for target in (low, high):
        path(canvas, "Metal5", [(x_tap2, target.centre[1]), target.centre], SHUNT_WIDTH, SHUNT_CURRENT)

    box = rf_plate(chain.pin("T2"), "down", "tap1")
    x, y = round(box[2] - 1.5, 3), middle_of(box)[1]
    rf_stack("Metal4", "TopMetal1", x, y, "tap1", 2.5)
    low, high = trim1.pin("D"), trim0.pin("S")
    for target in (low, high):
        rf_stack("Metal2", "TopMetal1", target.centre[0], target.centre[1], "tap1", 2.0, 3.0)
    x_tap1 = round(max(low.centre[0], high.centre[0]) + 2.0, 3)
    path(canvas, "TopMetal1", [(x, y), (x_tap1, y), (x_tap1, high.centre[1]), high.centre], 2.0, SHUNT_CURRENT)
    path(canvas, "TopMetal1", [(x_tap1, low.centre[1]), low.centre], 2.0, SHUNT_CURRENT)

    # PORT FEEDS
    feed = point["bias"]["feed_length"]
    rf_in_bias = rhigh(canvas, FEED_IN_X, y_in, feed)
    rf_stack("Metal2", "TopMetal2", rf_in_bias[1].centre[0], y_in, "RFIN", 2.0, 2.0, 0.0)
    rf_out_bias = rhigh(canvas, round(x_out + 0.7, 3), FEED_OUT_Y, feed)
    rf_stack("Metal2", "TopMetal2", x_out, FEED_OUT_Y, "RFOUT", 2.0, 2.0, 0.0)

    # DC BLOCK AND DECOUPLING OVER THE LOOP
    # Both are mirrored, so that the top plate's lead faces the column; each bottom plate is tied down to the
    # loop's VSS trunk where it lies over it
    vss_trunk = nearest(loop, "VSS", 0.0).box
    block = put(canvas, "mim", round(loop_left + 1.0, 3), 1.0, rotation=180, mirror=True, w=point["dc_block"]["w"],
                l=point["dc_block"]["l"])
    foot = shunt.pin("S")
    rf_stack("Metal2", "TopMetal1", foot.centre[0], foot.centre[1], "foot", 2.0, 3.0)
    lead = block.pin("A")
    x_foot = round(loop_left - SPACE, 3)
    path(canvas, "TopMetal1", [foot.centre, (x_foot, foot.centre[1]), (x_foot, lead.centre[1]), lead.centre], 2.0,
         SHUNT_CURRENT)
    # The foot's feed lies left of M2, its foot end led over M2 on TopMetal1
    foot_bias = rhigh(canvas, round(x_out + FOOT_FEED_X, 3), FOOT_FEED_Y, feed)
    x, y = foot_bias[0].centre
    rf_stack("Metal2", "TopMetal1", x, y, "foot", 2.0, 2.0, 0.0)
    path(canvas, "TopMetal1", [(x, y), (x, foot.centre[1]), foot.centre], 2.0, 0.0)
    decoupling = point["bias"]["decoupling"]
    cap = put(canvas, "mim", round(vss_trunk[2] - decoupling[0] - 1.0, 3), round(block.bbox()[3] + 2.5, 3),
              rotation=180, mirror=True, w=decoupling[0], l=decoupling[1])
    top_plate = cap.pin("A")
    x_cap = round(loop_left - 1.0, 3)
    path(canvas, "TopMetal1", [(x_cap, top_plate.centre[1]), top_plate.centre], 2.0, 0.0)
    cap_lead = Pin("A", "TopMetal1", (round(x_cap - 1.0, 3), round(top_plate.centre[1] - 1.0, 3), x_cap,
                                     round(top_plate.centre[1] + 1.0, 3)))
    for placement in (block, cap):
        x1, y1, x2, y2 = placement.bbox()
        via_stack(canvas, "Metal4", "Metal5", (vss_trunk[0], round(y1 + 3.0, 3), vss_trunk[2], round(y2 - 3.0, 3)))

    # NET NAMES
    # Every inner RF node is named on the kit's TEXT layer over its wire, for the project's own extraction. On a
    # metal's text purpose the kit's LVS deck would make each one a port of the bit.
    for net, (x, y) in (("arm_in", (lead_in, strap_y)), ("mid", (x_mid, strap_y)), ("arm_out", (lead_out, strap_y)),
                        ("island", (ISLAND_X, island_y)), ("tap2", (x_tap2, low_tap2)), ("tap1", (x_tap1, low.centre[1])),
                        ("foot", (x_foot, foot.centre[1]))):
        canvas.text("TEXT", net, x, y)

    # DC WIRING
    for metal, box, net in obstacles:
        wiring.shapes[metal].append((tuple(box), net))
    channel = (wiring.trunks[TRUNKS[0]] + wiring.trunks[TRUNKS[-1]]) / 2
    # Pins with a lane of their own first, then the rest nearest the channel first, so that a longer stub finds the
    # landings that it must pass and takes another height there
    wanted = [(cap_lead, "rf_bias", None), (rf_in_bias[0], "rf_bias", None), (rf_out_bias[1], "rf_bias", None),
              (foot_bias[1], "rf_bias", None),
              (body_off[0], "series_body", round(BODY_OFF_Y - 1.0, 3)), (body_off[1], "VSS", None), *body_pins]
    for placement, nets, lanes in parts:
        wanted += [(end(placement, pin_name, channel), net, lanes.get(pin_name)) for pin_name, net in nets.items()]
    for (pin_name, net), lane in zip((("VSS", "VSS"), ("VDD", "VDD"), ("RFS", "rf_bias"), ("RF", "rf_bias")),
                                     LOOP_LANES):
        wanted.append((nearest(loop, pin_name, channel), net, lane))
    for pin, net, lane in sorted(wanted, key=lambda item: (item[2] is None, abs(item[0].centre[0] - channel))):
        wiring.connect(pin, net, lane)
    ends = wiring.draw_trunks(HEIGHT)
    wiring.check()
    for net in PORTS:
        if net in ends:
            port(canvas, "Metal4", net, *ends[net])
