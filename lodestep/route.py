"""Manhattan wires between pins, via stacks and current-rated widths, with every value from the kit."""

import functools
import math
import os
from dataclasses import dataclass, field
from pathlib import Path

from lodestep.kit import kit

# The stack's order: VIAS[i] joins STACK[i] and STACK[i + 1].
STACK = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2")
AXES = ("x", "y")

# DRC rule names of each metal: minimum width, minimum area (None where the kit has no area rule)
METAL_RULES = {
    "Metal1": ("M1_a", "M1_d"),
    "Metal2": ("Mn_a", "Mn_d"),
    "Metal3": ("Mn_a", "Mn_d"),
    "Metal4": ("Mn_a", "Mn_d"),
    "Metal5": ("Mn_a", "Mn_d"),
    "TopMetal1": ("TM1_a", None),
    "TopMetal2": ("TM2_a", None),
}

# DRC rule names of each metal's space: the plain rule, then (width above which it applies, rule) for wide metal.
# The wide rules' parallel-run conditions are left out, which can only widen a fill between a route's own shapes.
SPACE_RULES = {
    "Metal1": ("M1_b", (("M1_e_w", "M1_e"), ("M1_f_w", "M1_f"))),
    "Metal2": ("Mn_b", (("Mn_e_w", "Mn_e"), ("Mn_f_w", "Mn_f"))),
    "Metal3": ("Mn_b", (("Mn_e_w", "Mn_e"), ("Mn_f_w", "Mn_f"))),
    "Metal4": ("Mn_b", (("Mn_e_w", "Mn_e"), ("Mn_f_w", "Mn_f"))),
    "Metal5": ("Mn_b", (("Mn_e_w", "Mn_e"), ("Mn_f_w", "Mn_f"))),
    "TopMetal1": ("TM1_b", ()),
    "TopMetal2": ("TM2_b", (("TM2_bR_w", "TM2_bR"),)),
}

# DRC rule names of each via: cut size, space, space inside a large array, the row and column count above
# which that space applies, and the enclosures that the metals below and above must both give every cut.
# Every cut gets the largest of these on all four sides, which meets the side and endcap rules of the metal
# below (V1.c, V1.c1) and the side rule of the metal above (M2.c). The endcap rule of the metal above
# (M2.c1 to M5.c1) has no key in the kit's JSON, so the via's own endcap value stands in for it.
VIA_RULES = {
    "Via1": ("V1_a", "V1_b", "V1_b1", "V1_b1_nr", ("V1_c", "V1_c1", "Mn_c")),
    "Via2": ("Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr", ("Vn_c", "Vn_c1", "Mn_c")),
    "Via3": ("Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr", ("Vn_c", "Vn_c1", "Mn_c")),
    "Via4": ("Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr", ("Vn_c", "Vn_c1", "Mn_c")),
    "TopVia1": ("TV1_a", "TV1_b", None, None, ("TV1_c", "TV1_d")),
    "TopVia2": ("TV2_a", "TV2_b", None, None, ("TV2_c", "TV2_d")),
}

# The kit's tech LEF carries the DC current limits of section 2.15 "Maximum Current Densities" (11 years at
# 105 C) of the SG13G2 Process Specification Rev. 1.2, as DCCURRENTDENSITY AVERAGE.
LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"

NM = 1000  # nm per um; lengths are compared in whole nm to keep float error out of the cut counts


class RouteError(ValueError):
    pass


@functools.lru_cache(maxsize=None)
def _kit(pdk_root):
    return kit(pdk_root=pdk_root)


def rules():
    return _kit(os.environ.get("PDK_ROOT"))


def rule(name):
    return rules().rule(name)


def nm(value):
    return round(value * NM)


def um(value):
    return value / NM


def grid():
    return nm(rule("grid"))


# CURRENT LIMITS

def read_current_limits(path):
    """DCCURRENTDENSITY AVERAGE of every layer of a LEF: mA per um of width on a metal, mA per cut on a via."""
    limits, layer = {}, None
    for line in path.read_text().splitlines():
        words = line.split("#", 1)[0].split()
        if words[:1] == ["LAYER"] and len(words) >= 2:
            layer = words[1]
        elif words[:1] == ["END"] and len(words) >= 2 and words[1] == layer:
            layer = None
        elif layer and words[:2] == ["DCCURRENTDENSITY", "AVERAGE"] and len(words) >= 3:
            limits[layer] = float(words[2].rstrip(";"))
    return limits


@functools.lru_cache(maxsize=None)
def _current_limits(root):
    path = Path(root) / LEF
    if not path.is_file():
        raise RouteError(f"the kit has no {LEF}, which holds its current limits")
    return read_current_limits(path)


def current_limit(layer):
    """DC limit of LAYER: mA per um of width for a metal, mA per cut for a via.

    LEF defines a cut layer's DCCURRENTDENSITY in mA/um2, but the kit's LEF holds the process
    specification's per-via limits there (Via1 0.4 mA per via in both), so the value is taken per cut.
    """
    limits = _current_limits(str(rules().root))
    if layer not in limits:
        raise RouteError(f"the kit's LEF gives no current limit for {layer}")
    return limits[layer]


def current(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise RouteError(f"{name} must be a number of mA of at least 0, not {value!r}")
    return float(value)


def size(cell, name, value, least):
    """VALUE, the length in um of CELL's parameter NAME, checked to be a number on the grid and at least LEAST."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{cell} {name} must be a number of um, not {value!r}")
    if value < least:
        raise ValueError(f"{cell} {name} {value} um is under its minimum of {least} um")
    if abs(value / rule("grid") - round(value / rule("grid"))) > 1e-6:
        raise ValueError(f"{cell} {name} {value} um is off the {rule('grid')} um grid")
    return float(value)


def resistor_cell(cell, width, length, dc_current, rf_current):
    """The parameters of a routed test cell around a single-segment rppd, checked."""
    size(cell, "width", width, rule("Rppd_a"))
    size(cell, "length", length, rule("Rppd_e"))
    current("dc_current", dc_current)
    current("rf_current", rf_current)


def total_current(dc_current=0.0, rf_current=0.0):
    """RMS of DC_CURRENT plus an RF current of RMS RF_CURRENT (mA); wires and cuts are rated on this."""
    return math.hypot(current("dc_current", dc_current), current("rf_current", rf_current))


# METALS AND WIDTHS

def check_metal(metal):
    if metal not in METAL_RULES:
        raise RouteError(f"unknown metal {metal!r}; the stack is {', '.join(STACK)}")
    return metal


def minimum_width(metal):
    return rule(METAL_RULES[check_metal(metal)][0])


def minimum_area(metal):
    name = METAL_RULES[check_metal(metal)][1]
    return rule(name) if name else 0.0


def wire_width(metal, dc_current=0.0, rf_current=0.0, given=None):
    """Wire width (um) on METAL for DC_CURRENT and the RMS RF_CURRENT (mA).

    The RF current heats the wire as much as a DC current of its RMS value, so the wire is sized for the
    total RMS current at the metal's DC limit, which also covers electromigration by the DC part. The width
    is never under the metal's minimum and is rounded up to twice the grid, so that a centre line on the grid
    gives edges on the grid. The process specification lets a line under its knee width (Metal1 0.36 um)
    carry the current of the knee; this rule leaves that allowance out and is conservative there.
    """
    amps = total_current(dc_current, rf_current)
    step = 2 * grid()
    least = max(nm(minimum_width(metal)), math.ceil(amps / current_limit(metal) * NM - 1e-6))
    needed = -(-least // step) * step
    if given is None:
        return um(needed)
    if isinstance(given, bool) or not isinstance(given, (int, float)) or not math.isfinite(given):
        raise RouteError(f"width must be a number of um, not {given!r}")
    if nm(given) % step:
        raise RouteError(f"width {given} um on {metal} is not a multiple of {um(step)} um")
    if nm(given) < needed:
        raise RouteError(f"width {given} um on {metal} is under the {um(needed)} um that {amps:.4g} mA needs "
                         f"(minimum {minimum_width(metal)} um, {current_limit(metal)} mA/um)")
    return float(given)


# VIA ARRAYS

@dataclass(frozen=True)
class Array:
    via: str
    columns: int
    rows: int
    size: float
    x_pitch: float
    y_pitch: float
    left: float    # lower left corner of the first cut
    bottom: float

    @property
    def count(self):
        return self.columns * self.rows

    @property
    def limit(self):
        return self.count * current_limit(self.via)

    def cuts(self):
        for column in range(self.columns):
            for row in range(self.rows):
                x = um(nm(self.left) + column * nm(self.x_pitch))
                y = um(nm(self.bottom) + row * nm(self.y_pitch))
                yield x, y, um(nm(x) + nm(self.size)), um(nm(y) + nm(self.size))


def check_via(via):
    if via not in VIA_RULES:
        raise RouteError(f"unknown via {via!r}; the vias are {', '.join(VIAS)}")
    return via


def via_size(via):
    return rule(VIA_RULES[check_via(via)][0])


def via_enclosure(via):
    return max(rule(name) for name in VIA_RULES[check_via(via)][4])


def via_landing(via):
    """Smallest landing (um across) that holds one cut of VIA."""
    return um(nm(via_size(via)) + 2 * nm(via_enclosure(via)))


def fit(length, size, space, enclosure):
    """Cuts of SIZE at SPACE that fit in LENGTH with ENCLOSURE at both ends (all in nm)."""
    room = length - 2 * enclosure
    return 0 if room < size else (room + space) // (size + space)


def check_box(box, what):
    if not isinstance(box, (tuple, list)) or len(box) != 4 or any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in box):
        raise RouteError(f"{what} must be (x1, y1, x2, y2) in um, not {box!r}")
    x1, y1, x2, y2 = (nm(value) for value in box)
    if x2 <= x1 or y2 <= y1:
        raise RouteError(f"{what} {box} is empty")
    step = grid()
    if any(value % step for value in (x1, y1, x2, y2)):
        raise RouteError(f"{what} {box} is off the {um(step)} um grid")
    return x1, y1, x2, y2


def via_array(via, box):
    """The largest array of VIA cuts that the landing BOX (x1, y1, x2, y2 um) holds, centred in it."""
    size_name, space_name, array_space_name, array_count_name, _ = VIA_RULES[check_via(via)]
    x1, y1, x2, y2 = check_box(box, f"{via} landing")
    size, space, enclosure = nm(rule(size_name)), nm(rule(space_name)), nm(via_enclosure(via))
    columns, rows = fit(x2 - x1, size, space, enclosure), fit(y2 - y1, size, space, enclosure)
    if not columns or not rows:
        across = min(x2 - x1, y2 - y1)
        raise RouteError(f"{via} needs a landing of at least {via_landing(via)} um across, not {um(across)} um")
    x_space = y_space = space

    # LARGE ARRAYS
    # Past the count the wider array space must hold in one direction; the direction that keeps more cuts wins.
    if array_space_name and columns > rule(array_count_name) and rows > rule(array_count_name):
        wide = nm(rule(array_space_name))
        across = (fit(x2 - x1, size, wide, enclosure), rows)
        along = (columns, fit(y2 - y1, size, wide, enclosure))
        if across[0] * across[1] >= along[0] * along[1]:
            columns, x_space = across[0], wide
        else:
            rows, y_space = along[1], wide

    step = grid()

    def start(low, high, count, gap):
        extent = count * size + (count - 1) * gap
        return low + (high - low - extent) // 2 // step * step

    return Array(via, columns, rows, um(size), um(size + x_space), um(size + y_space),
                 um(start(x1, x2, columns, x_space)), um(start(y1, y2, rows, y_space)))


# VIA STACKS

def levels(lower, upper):
    """(via, metal below, metal above) from LOWER to UPPER, either way round."""
    low, high = sorted((STACK.index(check_metal(lower)), STACK.index(check_metal(upper))))
    return [(VIAS[index], STACK[index], STACK[index + 1]) for index in range(low, high)]


def plan_stack(lower, upper, box, dc_current=0.0, rf_current=0.0):
    """Via arrays from LOWER to UPPER over the landing BOX, refused if a metal or an array does not fit
    or an array carries less than the current."""
    amps = total_current(dc_current, rf_current)
    x1, y1, x2, y2 = check_box(box, "landing")
    low, high = sorted((STACK.index(check_metal(lower)), STACK.index(check_metal(upper))))
    for metal in STACK[low:high + 1]:
        least = nm(minimum_width(metal))
        if min(x2 - x1, y2 - y1) < least:
            raise RouteError(f"{metal} needs a landing of at least {um(least)} um across, "
                             f"not {um(min(x2 - x1, y2 - y1))} um")
        area = (x2 - x1) * (y2 - y1) / NM**2
        if area < minimum_area(metal) - 1e-9:
            raise RouteError(f"{metal} needs a landing of at least {minimum_area(metal)} um2, not {area:.4g} um2")
    arrays = [via_array(via, box) for via, _, _ in levels(lower, upper)]
    for array in arrays:
        if array.limit < amps - 1e-9:
            raise RouteError(f"{array.via} array of {array.count} cuts carries {array.limit:.4g} mA, "
                             f"under the {amps:.4g} mA asked")
    return arrays


def stack_landing(lower, upper):
    """Smallest landing of the stack from LOWER to UPPER: (um across, um2) that every metal and one cut of
    every via needs."""
    low, high = sorted((STACK.index(check_metal(lower)), STACK.index(check_metal(upper))))
    across = max([minimum_width(metal) for metal in STACK[low:high + 1]] + [via_landing(via) for via in VIAS[low:high]])
    return across, max(minimum_area(metal) for metal in STACK[low:high + 1])


def via_stack(canvas, lower, upper, box, dc_current=0.0, rf_current=0.0, cell=None):
    """Draws every metal from LOWER to UPPER over BOX and the via arrays between them; returns the arrays."""
    arrays = plan_stack(lower, upper, box, dc_current, rf_current)
    draw_stack(canvas, lower, upper, box, arrays, cell)
    return arrays


def draw_stack(canvas, lower, upper, box, arrays, cell=None):
    low, high = sorted((STACK.index(lower), STACK.index(upper)))
    for metal in STACK[low:high + 1]:
        canvas.box(metal, *box, cell=cell)
    for array in arrays:
        for cut in array.cuts():
            canvas.box(array.via, *cut, cell=cell)


# PINS AND PATHS

@dataclass(frozen=True)
class Pin:
    net: str
    metal: str
    box: tuple  # (x1, y1, x2, y2) um in the coordinates of the cell that routes to it
    owner: str = ""

    @property
    def centre(self):
        x1, y1, x2, y2 = self.box
        return snap((x1 + x2) / 2), snap((y1 + y2) / 2)

    def __str__(self):
        return f"{self.owner}.{self.net}" if self.owner else self.net


def snap(value):
    step = grid()
    return um(round(nm(value) / step) * step)


def landing(pin, metal):
    """PIN's box, grown about its centre until the stack from its metal to METAL fits on it (first each side to
    the width that the stack needs, then the shorter side to the area) and widened to the grid."""
    across, area = stack_landing(pin.metal, metal)
    step = grid()
    x1, y1, x2, y2 = (nm(value) for value in pin.box)

    def grow(low, high, length):
        if high - low < length:
            low, high = (low + high - length) // 2, -(-(low + high + length) // 2)
        return low // step * step, -(-high // step) * step

    x1, x2 = grow(x1, x2, nm(across))
    y1, y2 = grow(y1, y2, nm(across))
    needed = math.ceil(area * NM**2 - 1e-6)
    if (x2 - x1) * (y2 - y1) < needed:
        if x2 - x1 < y2 - y1:
            x1, x2 = grow(x1, x2, -(-needed // (y2 - y1)))
        else:
            y1, y2 = grow(y1, y2, -(-needed // (x2 - x1)))
    return tuple(um(value) for value in (x1, y1, x2, y2))


def check_point(point, what):
    if not isinstance(point, (tuple, list)) or len(point) != 2 or any(isinstance(value, bool) or not isinstance(value, (int, float)) for value in point):
        raise RouteError(f"{what} must be a pin or an (x, y) point in um, not {point!r}")
    return snap(point[0]), snap(point[1])


def check_axis(name, axis):
    if axis is not None and axis not in AXES:
        raise RouteError(f"{name} must be 'x', 'y' or None, not {axis!r}")
    return axis


def waypoints(start, end, first=None, last=None, middle=None):
    """Corners of the route from START to END with the fewest turns that leave START along FIRST and reach
    END along LAST: none when they line up, one for an L, two for a Z whose middle leg lies at MIDDLE."""
    check_axis("first", first)
    check_axis("last", last)
    if middle is not None and not (first and first == last):
        raise RouteError("middle is only for a route that leaves and arrives along the same axis")
    (x1, y1), (x2, y2) = start, end
    if (x1, y1) == (x2, y2):
        raise RouteError(f"route from {start} to {end} has no length")
    along = "x" if y1 == y2 else "y" if x1 == x2 else None
    if along:
        if {first, last} - {None, along}:
            raise RouteError(f"the ends at {start} and {end} line up along {along}, so the route cannot leave "
                             f"along {first or last}")
        return [start, end]
    if first and last and first == last:
        if first == "x":
            turn = snap((x1 + x2) / 2) if middle is None else snap(middle)
            return [start, (turn, y1), (turn, y2), end]
        turn = snap((y1 + y2) / 2) if middle is None else snap(middle)
        return [start, (x1, turn), (x2, turn), end]
    horizontal_first = first == "x" or (first is None and last != "x")
    return [start, (x2, y1) if horizontal_first else (x1, y2), end]


def segments(points, width, metal="route"):
    """One rectangle (um) per leg of a Manhattan path of WIDTH through POINTS, square ends included."""
    half = nm(width) // 2
    boxes = []
    for index, ((x1, y1), (x2, y2)) in enumerate(zip(points[:-1], points[1:]), 1):
        if x1 != x2 and y1 != y2:
            raise RouteError(f"leg {index} of the {metal} route, from ({x1}, {y1}) to ({x2}, {y2}), is not Manhattan")
        if (x1, y1) == (x2, y2):
            raise RouteError(f"leg {index} of the {metal} route has no length at ({x1}, {y1})")
        boxes.append((um(min(nm(x1), nm(x2)) - half), um(min(nm(y1), nm(y2)) - half),
                      um(max(nm(x1), nm(x2)) + half), um(max(nm(y1), nm(y2)) + half)))
    return boxes


def minimum_space(metal, width):
    """Space (um) that METAL needs next to a shape WIDTH um wide."""
    plain, wide = SPACE_RULES[check_metal(metal)]
    return max([rule(plain)] + [rule(name) for threshold, name in wide if width > rule(threshold)])


def fills(shapes, metal):
    """Rectangles that close every gap under the metal's space between SHAPES of one net on METAL.

    A leg that runs close past its own landing leaves a notch that DRC flags (M2.b), so the gap is filled
    over the length where the two face each other. Shapes that come close only corner to corner are refused.
    """
    found = []
    boxes_nm = [tuple(nm(value) for value in box) for box in shapes]
    for index, first in enumerate(boxes_nm):
        for second in boxes_nm[index + 1:]:
            x_gap = max(first[0], second[0]) - min(first[2], second[2])
            y_gap = max(first[1], second[1]) - min(first[3], second[3])
            if x_gap <= 0 and y_gap <= 0:
                continue
            wider = max(min(box[2] - box[0], box[3] - box[1]) for box in (first, second))
            space = nm(minimum_space(metal, um(wider)))
            if x_gap > 0 and y_gap > 0:
                if math.hypot(x_gap, y_gap) < space:
                    raise RouteError(f"two {metal} shapes of the route come {um(min(x_gap, y_gap))} um apart corner "
                                     f"to corner, under the {um(space)} um space")
                continue
            if max(x_gap, y_gap) >= space:
                continue
            if y_gap > 0:
                found.append((um(max(first[0], second[0])), um(min(first[3], second[3])),
                              um(min(first[2], second[2])), um(max(first[1], second[1]))))
            else:
                found.append((um(min(first[2], second[2])), um(max(first[1], second[1])),
                              um(max(first[0], second[0])), um(min(first[3], second[3]))))
    return found


@dataclass
class Route:
    metal: str
    width: float
    points: list
    boxes: list
    stacks: list = field(default_factory=list)  # (pin, landing box, arrays) at each end that needed one
    fills: list = field(default_factory=list)

    @property
    def turns(self):
        return len(self.points) - 2


def plan(start, end, metal, dc_current=0.0, rf_current=0.0, width=None, first=None, last=None, middle=None,
         through=None):
    """The route without drawing it; START and END are Pins or (x, y) points on METAL."""
    check_metal(metal)
    wire = wire_width(metal, dc_current, rf_current, width)
    ends, stacks = [], []
    for what, end_point in (("start", start), ("end", end)):
        if isinstance(end_point, Pin):
            check_metal(end_point.metal)
            if end_point.metal == metal:
                ends.append(end_point.centre)
                continue
            box = landing(end_point, metal)
            try:
                arrays = plan_stack(end_point.metal, metal, box, dc_current, rf_current)
            except RouteError as error:
                raise RouteError(f"pin {end_point}: {error}") from None
            stacks.append((end_point, box, arrays))
            ends.append(Pin("", metal, box).centre)
        else:
            ends.append(check_point(end_point, what))
    if through is None:
        points = waypoints(ends[0], ends[1], first, last, middle)
    else:
        if first or last or middle is not None:
            raise RouteError("through sets the corners, so first, last and middle must be left out")
        points = [ends[0], *(check_point(point, "through") for point in through), ends[1]]
    legs = segments(points, wire, metal)
    return Route(metal, wire, points, legs, stacks, fills(legs + [box for _, box, _ in stacks], metal))


def route(canvas, start, end, metal, dc_current=0.0, rf_current=0.0, width=None, first=None, last=None,
          middle=None, through=None, cell=None):
    """Draws a Manhattan wire on METAL from START to END (Pins or points), with a via stack at each pin on
    another metal; see plan() and waypoints() for the path."""
    found = plan(start, end, metal, dc_current, rf_current, width, first, last, middle, through)
    for box in found.boxes + found.fills:
        canvas.box(metal, *box, cell=cell)
    for pin, box, arrays in found.stacks:
        draw_stack(canvas, pin.metal, metal, box, arrays, cell)
    return found
