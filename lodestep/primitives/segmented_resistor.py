"""Row of rppd segments between two dummies: in series with trim taps, in parallel, or a chain of tapped groups."""

import functools
import math
import os
from typing import NamedTuple

SHEET = 260.0     # ohm/sq, rppd at res_typ
END = 35e-6       # ohm*m, Rzspec at each contact head
CONNECTIONS = ("series", "parallel", "chain")
TOLERANCE = 0.03  # catches a factor of 2 and a series/parallel swap

# Rs of the T as [rs] of the design point: four 5 x 0.7 um segments in parallel, so one segment is a 25% trim step
PARAMS = {
    "connection": "parallel",
    "segments": 4,
    "width": 5.0,   # um
    "length": 0.7,  # um
    "groups": "",   # chain only: width x length x segments of each group, first to last, as "4x0.92x2;18x0.51x1"
}

RAIL = 0.5  # VSS rail height, over the tap's own Metal1 strip


class Group(NamedTuple):
    width: float
    length: float
    segments: int


@functools.cache
def _limits(pdk_root):
    from lodestep.kit import kit

    found = kit(pdk_root=pdk_root)
    return found.rule("Rppd_a"), found.rule("Rppd_e"), found.rule("grid")


def limits():
    """Smallest rppd width and length and the drawing grid (um), from the kit's rules."""
    return _limits(os.environ.get("PDK_ROOT"))


def parse_groups(groups):
    """[Group] of a chain's groups string, first to last."""
    if not isinstance(groups, str) or not groups.strip():
        raise ValueError(f"groups names no group: {groups!r}")
    found = []
    for index, item in enumerate(groups.split(";"), 1):
        fields = [field.strip() for field in item.split("x")]
        try:
            if len(fields) != 3:
                raise ValueError
            group = Group(float(fields[0]), float(fields[1]), int(fields[2]))
        except ValueError:
            raise ValueError(f"groups: group {index} {item.strip()!r} is not width x length x segments "
                             f"(um, um, a count)") from None
        if not all(math.isfinite(value) for value in group[:2]):
            raise ValueError(f"groups: group {index} {item.strip()!r} has no finite size")
        found.append(group)
    return found


def groups_text(groups):
    return ";".join(f"{group.width:g}x{group.length:g}x{group.segments}" for group in groups)


def design_groups(point):
    """The shunt chain of a design point (lodestep.bit.load()): Rp, then every trim segment, LSB first."""
    tables = [point["rp"], *point["trim"]["bit"]]
    return groups_text([Group(float(table["width"]), float(table["length"]), int(table["segments"]))
                        for table in tables])


def check_size(width, length, name="width and length"):
    least_width, least_length, grid = limits()
    if width < least_width or length < least_length:
        raise ValueError(f"{name}: rppd needs a width of at least {least_width:g} um and a length of at least "
                         f"{least_length:g} um, not {width:g} x {length:g}")
    if any(abs(value / grid - round(value / grid)) > 1e-6 for value in (width, length)):
        raise ValueError(f"{name}: {width:g} x {length:g} um is off the {grid:g} um grid")


def layout_groups(connection, segments, width, length, groups=""):
    """The row as groups in series: one group of N for parallel, N groups of one for series."""
    if connection not in CONNECTIONS:
        raise ValueError(f"connection must be one of {CONNECTIONS}, not {connection!r}")
    if connection != "chain":
        if groups:
            raise ValueError(f"groups is for the chain connection only, not for {connection}")
        if segments < 1 or (connection == "series" and segments < 2):
            raise ValueError(f"{segments} segments cannot be connected in {connection}")
        check_size(width, length)
        if connection == "parallel":
            return [Group(width, length, segments)]
        return [Group(width, length, 1)] * segments

    found = parse_groups(groups)
    for index, group in enumerate(found, 1):
        check_size(group.width, group.length, f"groups: group {index}")
        if group.segments < 1:
            raise ValueError(f"groups: group {index} has {group.segments} segments, it needs at least one")
    return found


def check(connection, segments, width, length, groups=""):
    layout_groups(connection, segments, width, length, groups)


def segment_ohms(width, length):
    return SHEET * length / width + 2 * END / (width * 1e-6)


def ports(connection, segments, width, length, groups=""):
    """A, B and VSS, then the taps between groups in order."""
    count = len(layout_groups(connection, segments, width, length, groups))
    return ["A", "B", "VSS", *(f"T{index}" for index in range(1, count))]


def chain_nodes(count):
    return ["A", *(f"T{index}" for index in range(1, count)), "B"]


def nominal_ohms(connection, segments, width, length, groups="", ends=("A", "B")):
    """Nominal ohms between two of the ports A, B and the taps."""
    found = layout_groups(connection, segments, width, length, groups)
    nodes = chain_nodes(len(found))
    if len(ends) != 2 or ends[0] == ends[1] or not set(ends) <= set(nodes):
        raise ValueError(f"ends must be two different ports of {nodes}, not {ends!r}")
    first, last = sorted(nodes.index(end) for end in ends)
    return sum(segment_ohms(group.width, group.length) / group.segments for group in found[first:last])


def agrees(measured, connection, segments, width, length, groups="", ends=("A", "B")):
    return abs(measured / nominal_ohms(connection, segments, width, length, groups, ends) - 1) <= TOLERANCE


def measure(folder, corner="tt", netlist=None, ends=("A", "B"), **params):
    """Ohms between ENDS (A to B by default) in one ngspice op run; NETLIST defaults to a fresh rendering of PARAMS.
    Every other port but VSS floats."""
    from pathlib import Path

    from lodestep import netlist as templates
    from lodestep import spice
    from lodestep.corners import by_name

    values = {**PARAMS, **params}
    names = ports(**values)
    nominal_ohms(**values, ends=ends)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    if netlist is None:
        netlist = folder / "segmented_resistor.spice"
        netlist.write_text(templates.schematic("segmented_resistor", **params))
    nodes = ["drive" if name == ends[0] else "0" if name in (ends[1], "VSS") else name.lower() for name in names]
    deck = templates.render("op_segmented_resistor.sp.j2", corner=by_name(corner), netlist=Path(netlist).resolve(),
                            nodes=nodes, ends=ends)
    figures = spice.run(deck, folder, "op")
    if "ohms" not in figures:
        raise spice.SimulationError(f"{folder}/op.out prints no ohms")
    return figures["ohms"]


def nets(found):
    """(plus, minus) and (width, length) of every segment, left to right."""
    nodes = chain_nodes(len(found))
    segments, sizes = [], []
    for index, group in enumerate(found):
        segments += [(nodes[index], nodes[index + 1])] * group.segments
        sizes += [(group.width, group.length)] * group.segments
    return segments, sizes


def schematic(connection, segments, width, length, groups="", cdl=False):
    found = layout_groups(connection, segments, width, length, groups)
    pairs, sizes = nets(found)
    return {
        "ports": ports(connection, segments, width, length, groups),
        "segments": pairs,
        "sizes": sizes,
        "cdl": cdl,
    }


def port(canvas, net, x1, y1, x2, y2):
    """A Metal1 port with its text on the text purpose as well, which the kit's LVS deck reads."""
    grid = canvas.kit.rule("grid")
    canvas.pin("Metal1", net, x1, y1, x2, y2)
    canvas.text("Metal1.text", net, round((x1 + x2) / 2 / grid) * grid, round((y1 + y2) / 2 / grid) * grid)


def draw(canvas, connection, segments, width, length, groups=""):
    found = layout_groups(connection, segments, width, length, groups)
    import pya

    from lodestep.layout.canvas import TAP

    rules = canvas.kit.rule
    metal = canvas.index("Metal1")

    def size(group):
        return {"w": f"{group.width}u", "l": f"{group.length}u", "b": "0"}

    def heads(instance):
        boxes = sorted((shape.dbbox() for shape in instance.cell.shapes(metal).each()), key=lambda box: box.bottom)
        if len(boxes) != 2:
            raise RuntimeError(f"rppd {instance.cell.name} has {len(boxes)} Metal1 heads, expected 2")
        return [box.transformed(instance.dcplx_trans) for box in boxes]

    # PCELL GEOMETRY
    # Segments of one group, and neighbouring groups of one length, sit at the PCell's own poly space (PSmin) so
    # that their pSD, SalBlock and EXTBlock merge. Groups of different lengths would leave notches in those layers
    # and put one body's SalBlock over its neighbour's head, so they are set apart until every layer clears.
    left_dummy = canvas.pcell("rppd", 0, 0, **size(found[0]))
    reference = left_dummy.cell
    spacing = float(reference.pcell_parameters_by_name()["PSmin"].rstrip("u"))
    poly = min(shape.dbbox().left for shape in reference.shapes(canvas.index("GatPoly")).each())

    def reach(layer):
        return max(poly - shape.dbbox().left for shape in reference.shapes(canvas.index(layer)).each())

    def floor(cell):
        return min(shape.dbbox().bottom for shape in cell.shapes(canvas.index("EXTBlock")).each())

    salblock, select, block = reach("SalBlock"), reach("pSD"), reach("EXTBlock")
    apart = max(2 * salblock + rules("Sal_b"), 2 * select + rules("pSD_b"), 2 * block + rules("EXTB_b"),
                block + rules("EXTB_c") + select, salblock + rules("Sal_d"))
    apart = math.ceil(round(apart / rules("grid"), 6)) * rules("grid")

    # ROW
    # Column 0 is the left dummy. Each group keeps a (bottom, top) strip over the heads of its segments.
    x = found[0].width
    strips = []
    bottoms = [floor(reference)]
    for index, group in enumerate(found):
        x += spacing if index == 0 or group.length == found[index - 1].length else apart
        placed = [canvas.pcell("rppd", x + column * (group.width + spacing), 0, **size(group))
                  for column in range(group.segments)]
        x += group.segments * (group.width + spacing) - spacing
        (low, high), (last_low, last_high) = heads(placed[0]), heads(placed[-1])
        strips.append((pya.DBox(low.left, low.bottom, last_low.right, low.top),
                       pya.DBox(high.left, high.bottom, last_high.right, high.top)))
        bottoms.append(floor(placed[0].cell))
    right_dummy = canvas.pcell("rppd", x + spacing, 0, **size(found[-1]))

    # SEGMENT WIRING
    # Group k enters at the bottom when k is even and leaves at the other side, so the links alternate top and
    # bottom. A link between strips at different heights steps over the gap between the two groups.
    def strip(index, top):
        box = strips[index][top]
        if found[index].segments > 1:
            canvas.box("Metal1", box.left, box.bottom, box.right, box.top)
        return box

    nodes = chain_nodes(len(found))
    first = strips[0][0]
    port(canvas, "A", first.left, first.bottom, first.right, first.top)
    for index in range(len(found) - 1):
        top = index % 2 == 0
        left, right = strips[index][top], strips[index + 1][top]
        if abs(left.bottom - right.bottom) < 1e-6:
            port(canvas, nodes[index + 1], left.left, left.bottom, right.right, right.top)
        else:
            left, right = strip(index, top), strip(index + 1, top)
            port(canvas, nodes[index + 1], left.right, min(left.bottom, right.bottom), right.left,
                 max(left.top, right.top))
    last = strips[-1][len(found) % 2 == 1]
    port(canvas, "B", last.left, last.bottom, last.right, last.top)

    # DUMMIES AND VSS
    # The tap's Activ ends where the resistors' EXTBlock begins, so that the kit's LVS takes all of it for a tap, and
    # the rail is centred on the tap. The rail is wide metal, so its space to the heads must meet M1.e. The strips
    # that tie each dummy's heads to the rail carry no current and are drawn at Metal1's minimum width.
    low_left, high_left = heads(left_dummy)
    low_right, high_right = heads(right_dummy)
    tie = rules("M1_a")
    tap_bottom = min(bottoms) - TAP
    rail_bottom = tap_bottom + (TAP - RAIL) / 2
    rail_top = rail_bottom + RAIL
    clearance = rules("M1_e") if RAIL > rules("M1_e_w") else rules("M1_b")
    if low_left.bottom - rail_top < clearance - 1e-9:
        raise RuntimeError(f"VSS rail {low_left.bottom - rail_top:.3f} um below the heads, "
                           f"Metal1 needs {clearance} um")
    left, right = low_left.left, low_right.right
    canvas.box("Metal1", left - tie, rail_top, left, high_left.top)
    canvas.box("Metal1", right, rail_top, right + tie, high_right.top)
    port(canvas, "VSS", left - tie, rail_bottom, right + tie, rail_top)

    # SUBSTRATE TAP
    # The tap under the rail ties the resistors' substrate to VSS, so the bn terminal is not left floating.
    canvas.tap(left - tie, tap_bottom, right - left + 2 * tie)
