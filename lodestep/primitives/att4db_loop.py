"""The replica loop that sets the bit's RF level, at the design point's sizes: its devices as the layout draws them."""

from lodestep.primitives import mos

REPLICA = {"w": 5.0, "ng": 1}  # the switch finger that the loop holds; lodestep.bit takes it from here
PORTS = ("VDD", "VSS", "RF", "RFS")  # RF is the output device's drain, RFS the bridge's return (joined in the bit)
PARAMS = {"design_point": ""}  # a design point TOML; empty for the committed one
STARTUP = (0.3, 20.0)  # um, w and l of the start-up device: one contacted finger as weak as 0.15/10
DUMMIES = 1


def rows(loop):
    """{row: (mos parameters, nets, names)} of the loop's MOS rows, matched pairs in common-centroid order."""
    def finger(size):
        width, length, count = size
        return width / count, length, count

    pair, load, tail, output = (finger(loop[name]) for name in ("pair", "load", "tail", "output"))
    return {
        "pair": ({"kind": "pmos", "w": pair[0], "l": pair[1], "fingers": f"{pair[2]},{pair[2]}", "dummies": DUMMIES},
                 {"D1": "mirror", "G1": "sense", "S1": "tail", "D2": "gate", "G2": "ref", "S2": "tail", "B": "tail"},
                 ("Min_rep", "Min_ref")),
        "load": ({"kind": "nmos", "w": load[0], "l": load[1], "fingers": f"{load[2]},{load[2]}", "dummies": DUMMIES},
                 {"D1": "mirror", "G1": "mirror", "S1": "VSS", "D2": "gate", "G2": "mirror", "S2": "VSS", "B": "VSS"},
                 ("Mload_rep", "Mload_ref")),
        # The bias device is one finger of the tail's size, so the tail carries its finger count times the bias current
        "tail": ({"kind": "pmos", "w": tail[0], "l": tail[1], "fingers": f"{tail[2]},1", "dummies": DUMMIES},
                 {"D1": "tail", "G1": "pbias", "S1": "VDD", "D2": "pbias", "G2": "pbias", "S2": "VDD", "B": "VDD"},
                 ("Mtail", "Mbias")),
        # The output device is drawn as two rows of half its fingers, to keep the column narrow
        "output": ({"kind": "nmos", "w": output[0], "l": output[1], "fingers": str(output[2] // 2),
                    "dummies": DUMMIES}, {"D": "RF", "G": "gate", "S": "VSS", "B": "VSS"}, "Mout_a"),
        "output_b": ({"kind": "nmos", "w": output[0], "l": output[1], "fingers": str(output[2] - output[2] // 2),
                      "dummies": DUMMIES}, {"D": "RF", "G": "gate", "S": "VSS", "B": "VSS"}, "Mout_b"),
        "startup": ({"kind": "nmos", "w": STARTUP[0], "l": STARTUP[1], "fingers": "1", "dummies": 0},
                    {"D": "VDD", "G": "RF", "S": "gate", "B": "VSS"}, "Mstart"),
    }


def devices(loop, dummies=False):
    """Every MOS line of the loop, row by row, with the rows' DUMMIES if asked.

    The loop's netlists leave the dummies out. Both LVS decks drop a device whose terminals are all on one net,
    and four such terminals of one PSP device stall ngspice's operating point: at ss_cold and 1.32 V the bit's
    AC runs needed source stepping for every state with them, and gmin stepping alone without them.
    """
    found = []
    for values, nets, names in rows(loop).values():
        found += mos.devices(**{**values, "dummies": values["dummies"] if dummies else 0}, nets=nets, names=names)
    return found


def bias_segments(loop):
    """(count, length) of the tail's bias resistor, drawn as a series row of equal segments."""
    count = loop["bias_segments"]
    return count, round(loop["bias_length"] / count, 3)


def replica(cdl=False, isolbox=True):
    """The replica finger's subckt: rf_switch at REPLICA, no drain-source resistor, its well tied to its source."""
    from lodestep import netlist
    from lodestep.primitives import rf_switch

    values = {**rf_switch.PARAMS, **REPLICA, "bypass": False, "isolbox": isolbox, "tied": True}
    return netlist.render("rf_switch.spice.j2", cell="att4db_replica", **rf_switch.schematic(**values, cdl=cdl))


def design_loop(design_point=""):
    """The [loop] table of DESIGN_POINT, or of the committed design point."""
    import tomllib

    from lodestep import variants

    with open(design_point or variants.DESIGN_POINT, "rb") as handle:
        return tomllib.load(handle)["loop"]


def schematic(design_point="", cdl=False, isolbox=True, loop=None):
    """The loop with its replica subckt; ISOLBOX false leaves out the replica's isolbox line, which signoff refuses."""
    loop = loop or design_loop(design_point)
    return {"params": loop, "devices": devices(loop), "bias_segments": bias_segments(loop), "cdl": cdl,
            "ports": PORTS, "replica": replica(cdl, isolbox)}


def write(folder=None):
    """cells/att4db_loop.spice, and att4db_loop_lvs.spice without the isolbox line for signoff."""
    from pathlib import Path

    from lodestep import netlist

    folder = Path(folder or netlist.CELLS)
    generator = "lodestep.primitives.att4db_loop (lodestep/design_point.toml)"
    written = []
    for name, isolbox in (("att4db_loop", True), ("att4db_loop_lvs", False)):
        written.append(folder / f"{name}.spice")
        written[-1].write_text(netlist.schematic("att4db_loop", generator=generator, isolbox=isolbox))
    return written


# LAYOUT

CHANNEL_PITCH = 1.2   # um between trunk centres in the routing channel
TRUNK_SPACE = 0.6
# The bridge's return carries every arm's current past the others', so its trunk and stubs are wide
TRUNK_WIDTH = {"VSS": 1.0, "VDD": 1.0, "RFS": 4.0, "sense": 1.0, "ref": 1.0}
STUB_WIDTH = {"RFS": 2.0, "sense": 1.0, "ref": 1.0}
BRIDGE = ("RFS", "sense", "ref")  # nets whose wiring R adds to a finger or a string, where their current flows
SPACE = 2.0           # um between parts
RING_MARGIN = 1.0     # um from a replica's drawn box to its guard ring
LANDING = 0.4         # um, the Metal3 to Metal4 landing at a trunk
LANE_STEP = 0.8       # um between the heights tried for a stub that would come too close to another net
LANE_TRIES = 8        # heights tried above and below the pin
SPACE_WIDE = 0.24     # um, Metal3 and Metal4 next to a wire over 0.3 um wide (Mn.e), kept everywhere
TRUNKS = ("RFS", "VSS", "VDD", "sense", "ref", "pbias", "RF", "gate", "mirror", "tail")  # left-only, shared, right-only


class Wiring:
    """Metal3 stubs from part pins to vertical Metal4 trunks in one channel, with a check of spacing between nets."""

    def __init__(self, canvas, left, nets):
        from lodestep.route import wire_width

        self.canvas, self.trunks, self.ends, self.landings = canvas, {}, {}, {}
        self.shapes = {"Metal3": [], "Metal4": []}
        x = left
        self.width = {net: TRUNK_WIDTH.get(net, wire_width("Metal4")) for net in nets}
        for net in nets:
            pitch = max(CHANNEL_PITCH, self.width[net] + TRUNK_SPACE)
            self.trunks[net] = round(x + pitch / 2, 3)
            x += pitch
        self.right = x

    def connect(self, pin, net, lane=None, wide=False):
        """PIN to NET's trunk along Metal3: at the pin's height, or at LANE, or at the first height near the pin
        that clears every other net's metal, reached from the pin along Metal4."""
        from lodestep.route import RouteError

        heights = [lane] if lane is not None else [None] + [
            round(pin.centre[1] + sign * step * LANE_STEP, 3) for step in range(1, LANE_TRIES + 1) for sign in (1, -1)]
        for height in heights:
            try:
                plans = self._plan(pin, net, height, STUB_WIDTH.get(net) if wide else None)
            except RouteError:
                continue
            if not any(self._clashes(metal, box, net) for metal, box in self._boxes(plans)):
                self._draw(plans, net)
                return
        raise RuntimeError(f"att4db_loop: no height near {pin} clears a way to the {net} trunk")

    def _plan(self, pin, net, height, width=None):
        from lodestep.route import Pin, plan

        jog = None
        start = pin
        if height is not None and abs(height - pin.centre[1]) > 1e-6:
            jog = plan(pin, (pin.centre[0], height), "Metal4")
            half = jog.width / 2
            start = Pin(net, "Metal4", (pin.centre[0] - half, height - half, pin.centre[0] + half, height + half))
        stub = plan(start, (self.trunks[net], start.centre[1]), "Metal3", width=width)
        x, y = stub.points[-1]
        across, tall = max(LANDING, self.width[net]) / 2, max(LANDING, stub.width) / 2
        box = (round(x - across, 3), round(y - tall, 3), round(x + across, 3), round(y + tall, 3))
        return jog, stub, box

    @staticmethod
    def _boxes(plans):
        from lodestep.route import STACK

        jog, stub, landing = plans
        found = [("Metal3", landing)]
        for route in filter(None, (jog, stub)):
            found += [(route.metal, box) for box in route.boxes + route.fills]
            for pin, box, _ in route.stacks:
                low, high = sorted((STACK.index(pin.metal), STACK.index(route.metal)))
                found += [(metal, box) for metal in STACK[low:high + 1] if metal in ("Metal3", "Metal4")]
        return found

    def _clashes(self, metal, box, net):
        if metal not in self.shapes:
            return False
        for other, owner in self.shapes[metal]:
            if owner == net:
                continue
            dx = max(other[0] - box[2], box[0] - other[2], 0.0)
            dy = max(other[1] - box[3], box[1] - other[3], 0.0)
            if (dx * dx + dy * dy) ** 0.5 < SPACE_WIDE - 1e-6:
                return True
        return False

    def _draw(self, plans, net):
        from lodestep.route import draw_stack, fills, via_stack

        jog, stub, box = plans
        for route in filter(None, (jog, stub)):
            for shape in route.boxes + route.fills:
                self.canvas.box(route.metal, *shape)
            for pin, landing, arrays in route.stacks:
                draw_stack(self.canvas, pin.metal, route.metal, landing, arrays)
        # A jog's landing and its stub's end can leave a notch under the space between them; fill it
        drawn = self._boxes(plans)
        for metal in ("Metal3", "Metal4"):
            for shape in fills([box for layer, box in drawn if layer == metal], metal):
                self.canvas.box(metal, *shape)
                drawn.append((metal, shape))
        for metal, shape in drawn:
            self.shapes[metal].append((shape, net))

        # A stub that lands next to another of its net shares that one's cuts, since two arrays would merge
        near = [other for other in self.landings.get(net, []) if other[1] - 0.6 < box[3] and box[1] < other[3] + 0.6]
        if near:
            joined = (box[0], min(box[1], near[0][1]), box[2], max(box[3], near[0][3]))
            self.canvas.box("Metal3", *box)
            self.canvas.box("Metal3", *joined)
            self.shapes["Metal3"].append((joined, net))
        else:
            via_stack(self.canvas, "Metal3", "Metal4", box)
            self.landings.setdefault(net, []).append(box)
        y = stub.points[-1][1]
        low, high = self.ends.get(net, (y, y))
        self.ends[net] = (min(low, y), max(high, y))

    def draw_trunks(self, top):
        """Each trunk from its lowest stub to TOP, where the ports sit; returns {net: top end box}."""
        ends = {}
        for net, x in self.trunks.items():
            if net not in self.ends:
                raise RuntimeError(f"att4db_loop: no pin reaches the {net} trunk")
            low, _ = self.ends[net]
            half = self.width[net] / 2
            box = (round(x - half, 3), round(low - 0.3, 3), round(x + half, 3), top)
            self.canvas.box("Metal4", *box)
            self.shapes["Metal4"].append((box, net))
            ends[net] = (box[0], top - 2 * half, box[2], top)
        return ends

    def check(self):
        """Refuses shapes of two nets on one metal that come closer than the metal's space."""
        import pya

        for metal, shapes in self.shapes.items():
            regions = {}
            for box, net in shapes:
                regions.setdefault(net, pya.Region()).insert(pya.DBox(*box).to_itype(0.001))
            space = round(SPACE_WIDE * 1000)
            names = sorted(regions)
            for index, first in enumerate(names):
                grown = regions[first].merged().sized(space - 1)
                for second in names[index + 1:]:
                    clash = grown & regions[second]
                    if not clash.is_empty():
                        where = next(clash.each()).bbox().to_dtype(0.001)
                        raise RuntimeError(f"att4db_loop: {metal} of {first} and {second} come under {space} nm apart "
                                           f"near {where}")


def moved(placement, dx, dy):
    """PLACEMENT shifted by (DX, DY) um, with its pins."""
    import dataclasses

    import pya

    from lodestep.route import Pin

    placement.instance.transform(pya.DCplxTrans(dx, dy))
    pins = tuple(Pin(pin.net, pin.metal, (pin.box[0] + dx, pin.box[1] + dy, pin.box[2] + dx, pin.box[3] + dy),
                     pin.owner) for pin in placement.pins)
    return dataclasses.replace(placement, pins=pins)


def put(canvas, primitive, x, y, align="left", rotation=0, mirror=False, **params):
    """A primitive placed with its drawn box's lower left (or lower right, ALIGN 'right') corner at (X, Y)."""
    from lodestep.layout.place import place

    placement = place(canvas, primitive, 0, 0, rotation=rotation, mirror=mirror, **params)
    left, bottom, right, _ = placement.bbox()
    return moved(placement, round(x - (right if align == "right" else left), 3), round(y - bottom, 3))


def nearest(placement, net, x):
    """The pin of NET on PLACEMENT nearest to the channel at X."""
    found = [pin for pin in placement.pins if pin.net == net]
    if not found:
        raise RuntimeError(f"{placement.name} has no pin {net}")
    return min(found, key=lambda pin: abs(pin.centre[0] - x))


def end(placement, net, x, length=0.5):
    """The LENGTH um of a long horizontal pin of NET nearest to the channel at X, so that its landing stays small."""
    import dataclasses

    pin = nearest(placement, net, x)
    x1, y1, x2, y2 = pin.box
    if x2 - x1 <= length:
        return pin
    box = (x1, y1, round(x1 + length, 3), y2) if abs(x1 - x) < abs(x2 - x) else (round(x2 - length, 3), y1, x2, y2)
    return dataclasses.replace(pin, box=box)


def resistor_row(canvas, name, letters, width, length, nets):
    """rppd bodies in the order of LETTERS with a dummy at each end; every top head on NETS['top'], the bottom heads
    of A on NETS['A'] and of B on NETS['B'], each group joined by its own Metal2 bus under the row."""
    import pya

    from lodestep.layout.place import Placement, Sheet, drop_texts, read_pins

    sheet = Sheet(canvas, name)
    metal = sheet.index("Metal1")
    size = {"w": f"{width}u", "l": f"{length}u", "b": "0"}
    row = "D" + letters + "D"
    placed, x, spacing = [], 0.0, None
    for letter in row:
        instance = sheet.pcell("rppd", x, 0, **size)
        if spacing is None:
            spacing = float(instance.cell.pcell_parameters_by_name()["PSmin"].rstrip("u"))
        heads = sorted((shape.dbbox().transformed(instance.dcplx_trans) for shape in instance.cell.shapes(metal).each()),
                       key=lambda box: box.bottom)
        placed.append((letter, heads[0], heads[-1]))
        x = round(x + width + spacing, 3)

    # TOP HEADS
    # The dummies' bottom heads climb to the top strip outside the row, so that they sit on the top net whole.
    _, low_left, high_left = placed[0]
    _, low_right, high_right = placed[-1]
    tie = 0.16
    sheet.box("Metal1", low_left.left - tie - 0.2, high_left.bottom, high_right.right + 0.2 + tie, high_left.top)
    sheet.box("Metal1", low_left.left - tie - 0.2, low_left.bottom, low_left.left - 0.2, high_left.top)
    sheet.box("Metal1", low_left.left - 0.2, low_left.bottom, low_left.left, low_left.top)
    sheet.box("Metal1", high_right.right + 0.2, low_right.bottom, high_right.right + 0.2 + tie, high_right.top)
    sheet.box("Metal1", low_right.right, low_right.bottom, low_right.right + 0.2, low_right.top)

    # BOTTOM BUSES
    from lodestep.primitives.rf_switch import vias

    bus = 0.5
    levels = {"B": round(low_left.bottom - 1.2, 3), "A": round(low_left.bottom - 2.2, 3)}
    first, last = placed[1][1].left, placed[-2][1].right
    for letter, level in levels.items():
        sheet.box("Metal2", first, level - bus, last, level)
    for letter, low, _ in placed[1:-1]:
        level = levels[letter]
        centre = round((low.left + low.right) / 2, 3)
        sheet.box("Metal1", centre - 0.25, level - bus, centre + 0.25, low.top)
        vias(sheet, centre - 0.2, level - bus + 0.05, centre + 0.2, level - 0.05)
    from lodestep.layout.place import port

    for letter, level in levels.items():
        port(sheet, "Metal2", nets[letter], first, level - bus, first + bus, level)
        port(sheet, "Metal2", nets[letter], last - bus, level - bus, last, level)
    port(sheet, "Metal1", nets["top"], low_left.left, high_left.bottom, low_left.left + 0.5, high_left.top)
    port(sheet, "Metal1", nets["top"], high_right.right - 0.5, high_left.bottom, high_right.right, high_left.top)

    instance = canvas.top.insert(pya.DCellInstArray(sheet.top.cell_index(), pya.DCplxTrans()))
    pins = read_pins(canvas, sheet.top, pya.DCplxTrans(), name)
    drop_texts(canvas, sheet.top)
    return Placement(name, "resistor_row", instance, pins)


def draw(canvas, design_point=""):
    from lodestep.layout.place import place, port

    loop = design_loop(design_point)
    wiring = Wiring(canvas, 0.0, TRUNKS)
    left_edge, right_edge = -SPACE, round(wiring.right + SPACE, 3)
    parts = []  # (placement, {pin: net}, lanes)

    # LEFT COLUMN: RESISTORS, THEN THE BRIDGE
    # The top resistors sit next to the channel with their buses below the bias resistor's pins, whose stubs
    # pass over them
    y = 0.0
    top = resistor_row(canvas, "att4db_loop_top", "AB" * (loop["replicas"] // 2) + "BA" * (loop["replicas"] // 2),
                       loop["top"][0], loop["top"][1], {"top": "VDD", "A": "sense", "B": "ref"})
    left, bottom, right, _ = top.bbox()
    top = moved(top, round(left_edge - right, 3), round(y - bottom, 3))
    parts.append((top, {"VDD": "VDD", "sense": "sense", "ref": "ref"}, {}))
    buses = max(pin.box[3] for pin in top.pins if pin.net != "VDD")
    count, length = bias_segments(loop)
    bias = put(canvas, "segmented_resistor", round(top.bbox()[0] - SPACE, 3), y, "right", connection="series",
               segments=count, width=0.5, length=length)
    rail = nearest(bias, "VSS", 0.0).box
    bias = moved(bias, 0.0, round(buses + 1.0 - rail[1], 3))
    # The last segment ends on VSS: a strap joins its head to the row's own VSS rail below it
    head, rail = nearest(bias, "B", 0.0).box, nearest(bias, "VSS", 0.0).box
    canvas.box("Metal1", head[0], rail[3], head[2], head[1])
    parts.append((bias, {"A": "pbias", "VSS": "VSS"}, {}))
    y = round(max(bias.bbox()[3], top.bbox()[3]) + SPACE, 3)

    # BRIDGE
    # The strings lie between the two replicas, so that every finger and string returns to RFS over a short
    # stretch of its wide trunk: a few ohms there would add to a 350 ohm arm and move the RF level. The replicas
    # are mirrored to bring their sources to the channel.
    def replica_at(y):
        replica = put(canvas, "rf_switch", left_edge - RING_MARGIN - 1.0, y + RING_MARGIN + 1.0, "right",
                      rotation=180, mirror=True, w=REPLICA["w"], ng=REPLICA["ng"], bypass=False, tied=True)
        x1, y1, x2, y2 = replica.bbox()
        ring = place(canvas, "guard_ring", round(x1 - RING_MARGIN, 3), round(y1 - RING_MARGIN, 3),
                     width=round(x2 - x1 + 2 * RING_MARGIN, 3), height=round(y2 - y1 + 2 * RING_MARGIN, 3),
                     gap_width=0.0)
        # G and B sit side by side on one height, so G leaves over the guard ring first and B finds its own way
        parts.append((replica, {"D": "sense", "S": "RFS", "G": "VDD", "B": "RFS", "VDD": "VDD", "VSS": "VSS"},
                      {"G": round(y2 + RING_MARGIN + 1.5, 3)}))
        parts.append((ring, {"VSS": "VSS"}, {}))
        # The ring keeps its VSS text in the top cell, where lodestep.ring_check looks for it
        x, y_text = ring.pin("VSS").centre
        canvas.text("Metal1.text", "VSS", x, y_text)
        return round(y2 + 2 * RING_MARGIN + 1.0 + SPACE, 3)

    replicas = loop["replicas"]
    for k in range(replicas):
        if k == replicas // 2:
            for _ in range(replicas):
                string = put(canvas, "segmented_resistor", left_edge, y, "right", connection="series",
                             segments=loop["reference"], width=loop["unit_width"], length=loop["unit_length"])
                # The rail leaves from its far end, below the wide stub from A
                parts.append((string, {"A": "ref", "B": "RFS", "VSS": "VSS"}, {"VSS": "far"}))
                y = round(string.bbox()[3] + SPACE, 3)
        y = replica_at(y)
    height = y

    # RIGHT COLUMN: OUTPUT, LOADS, START-UP, MILLER, TAIL, PAIR
    y = 0.0
    found = rows(loop)
    for name in ("output", "output_b", "load", "startup", "tail", "pair"):
        values, nets, _ = found[name]
        row = put(canvas, "mos", right_edge, y, **values)
        parts.append((row, nets, {}))
        y = round(row.bbox()[3] + SPACE, 3)
    miller = put(canvas, "mim", right_edge, y, w=5.0, l=5.0)
    # The top plate's pin faces away from the channel, so its stub leaves above the capacitor
    parts.append((miller, {"A": "gate", "B": "RF"}, {"A": round(miller.bbox()[3] + 1.0, 3)}))
    height = max(height, round(miller.bbox()[3] + SPACE, 3))

    # WIRING
    channel = (0.0 + wiring.right) / 2
    for placement, nets, lanes in parts:
        for pin_name, net in nets.items():
            # The bridge's nets land on the whole pin, for as many cuts as it holds
            lane = lanes.get(pin_name)
            wide = net in BRIDGE and placement.primitive in ("segmented_resistor", "rf_switch", "resistor_row")
            if wide:
                pin = nearest(placement, pin_name, channel)
            elif lane == "far":
                left, _, right, _ = placement.bbox()
                pin, lane = end(placement, pin_name, left if abs(right - channel) < abs(left - channel) else right), None
            else:
                pin = end(placement, pin_name, channel)
            wiring.connect(pin, net, lane, wide)
    ends = wiring.draw_trunks(height)
    wiring.check()

    # PORTS
    for net in PORTS:
        port(canvas, "Metal4", net, *ends[net])


if __name__ == "__main__":
    for path in write():
        print(path)
