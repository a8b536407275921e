"""Segment model of the ls_trace loop (Grover's bar and filament formulas, skin-effect resistance) and its SPICE model."""

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy
from scipy.optimize import nnls

from lodestep.kit import kit
from lodestep.netlist import CELLS, render
from lodestep.primitives import ls_trace

MU0 = 4e-7 * math.pi
ITF = Path("libs.tech") / "parasitics" / "itf" / "sg13g2_typ.itf"
MODEL = "ls_trace_model"
CORNERS = tuple(float(corner) for corner in numpy.geomspace(1e9, 60e9, 6))  # Hz, one per ladder stage
FIT = (4e9, 30e9)                  # Hz, the span that the ladder is fitted over
BAND = (5e9, 25e9)                 # Hz, the span that the ladder is held to
TOLERANCE = 0.03                   # largest error of the ladder's R or L over BAND
WIDTHS = (2.0, 12.0)               # um, the trace widths that the ladder is fitted for
SHORT = 1e-6                       # ohm of a ladder stage that the fit leaves empty
PARALLEL = 1e-9                    # |sin| below which two segments count as parallel


@dataclass(frozen=True)
class Metal:
    name: str
    thickness: float  # m
    sheet: float      # ohm per square

    @property
    def resistivity(self):
        return self.sheet * self.thickness


@dataclass(frozen=True)
class Ladder:
    """DC resistance and series inductance, then stages of R parallel to L, all in series."""

    resistance: float
    inductance: float
    stages: tuple  # (ohm, henry) pairs

    def impedance(self, frequency):
        omega = 2 * math.pi * frequency
        total = complex(self.resistance, omega * self.inductance)
        for ohms, henries in self.stages:
            total += ohms * 1j * omega * henries / (ohms + 1j * omega * henries)
        return total


@dataclass(frozen=True)
class Segment:
    """A straight piece of trace centre line, current flowing from start to end (m)."""

    start: tuple
    end: tuple

    @property
    def length(self):
        return math.dist(self.start, self.end)

    @property
    def direction(self):
        return ((self.end[0] - self.start[0]) / self.length, (self.end[1] - self.start[1]) / self.length)


def positive(**values):
    for name, value in values.items():
        if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} must be a number, not {value!r}")
        if value <= 0:
            raise ValueError(f"{name} must be above zero, not {value}")


def metal(name="TopMetal2", path=None):
    """Thickness and sheet resistance of one conductor, from the kit's typical interconnect (ITF) file."""
    path = Path(path) if path else kit().root / ITF
    pattern = re.compile(rf"^\s*CONDUCTOR\s+{re.escape(name)}\s*\{{([^}}]*)\}}", re.M)
    match = pattern.search(path.read_text())
    if match is None:
        raise ValueError(f"{path} has no CONDUCTOR {name}")
    fields = dict(re.findall(r"(\w+)\s*=\s*([-+.\deE]+)", match[1]))
    try:
        found = Metal(name, float(fields["THICKNESS"]) * 1e-6, float(fields["RPSQ"]))
    except (KeyError, ValueError):
        raise ValueError(f"{path}: CONDUCTOR {name} lacks a readable THICKNESS or RPSQ") from None
    positive(thickness=found.thickness, sheet=found.sheet)
    return found


# GROVER'S FORMULAS

def self_inductance(length, width, thickness):
    """Grover's formula for a straight bar of rectangular section, uniform current (H, from m)."""
    positive(length=length, width=width, thickness=thickness)
    side = width + thickness
    return MU0 / (2 * math.pi) * length * (math.log(2 * length / side) + 0.5 + 0.2235 * side / length)


def _times_log(factor, argument):
    # x ln(...) at x = 0 is 0: it meets the corner where two touching segments join
    return 0.0 if factor == 0 else factor * math.log(argument)


def _parallel(first, second):
    """Mutual of two parallel or antiparallel filaments, from Grover's offset-filament integral."""
    along = first.direction
    sense = along[0] * second.direction[0] + along[1] * second.direction[1]
    offset = (second.start[0] - first.start[0], second.start[1] - first.start[1])
    distance = abs(offset[0] * along[1] - offset[1] * along[0])
    begin = offset[0] * along[0] + offset[1] * along[1]
    ends = sorted((begin, begin + sense * second.length))

    def primitive(u):
        if distance == 0:
            return _times_log(abs(u), abs(u))
        return u * math.asinh(u / distance) - math.hypot(u, distance)

    total = primitive(ends[1]) - primitive(ends[1] - first.length) - primitive(ends[0]) + primitive(ends[0] - first.length)
    return MU0 / (4 * math.pi) * math.copysign(1.0, sense) * total


def _inclined(first, second, cosine):
    """Mutual of two coplanar filaments whose lines cross, by the closed form of Neumann's integral.

    Each filament is placed by its distance along its own line from the crossing, and
    F(x, y) = x ln(y - x c + R) + y ln(x - y c + R) is the double primitive of 1 / R.
    """
    (x1, y1), (x2, y2) = first.start, second.start
    (a1, b1), (a2, b2) = first.direction, second.direction
    step = ((x2 - x1) * b2 - (y2 - y1) * a2) / (a1 * b2 - b1 * a2)
    cross = (x1 + step * a1, y1 + step * b1)
    near_first = (first.start[0] - cross[0]) * a1 + (first.start[1] - cross[1]) * b1
    near_second = (second.start[0] - cross[0]) * a2 + (second.start[1] - cross[1]) * b2

    # segments that share a corner meet the crossing to rounding only, and ln(0) needs it exact
    scale = 1e-9 * (first.length + second.length)
    near_first = 0.0 if abs(near_first) < scale else near_first
    near_second = 0.0 if abs(near_second) < scale else near_second
    if abs(near_first + first.length) < scale:
        near_first = -first.length
    if abs(near_second + second.length) < scale:
        near_second = -second.length

    def primitive(x, y):
        reach = math.sqrt(max(x * x + y * y - 2 * x * y * cosine, 0.0))
        return _times_log(x, y - x * cosine + reach) + _times_log(y, x - y * cosine + reach)

    xs = (near_first, near_first + first.length)
    ys = (near_second, near_second + second.length)
    total = primitive(xs[1], ys[1]) - primitive(xs[0], ys[1]) - primitive(xs[1], ys[0]) + primitive(xs[0], ys[0])
    return MU0 / (4 * math.pi) * cosine * total


def mutual(first, second):
    """Mutual inductance of two coplanar straight filaments, signed by their current directions (H)."""
    for segment in (first, second):
        positive(length=segment.length)
    (a1, b1), (a2, b2) = first.direction, second.direction
    cosine = a1 * a2 + b1 * b2
    sine = a1 * b2 - b1 * a2
    if abs(sine) < PARALLEL:
        return _parallel(first, second)
    return _inclined(first, second, cosine)


def inductance(parts, width, thickness):
    """Self inductance of a path of segments: Grover's bar for each, and the signed mutual of every pair."""
    parts = list(parts)
    if not parts:
        raise ValueError("no segment to sum")
    total = sum(self_inductance(part.length, width, thickness) for part in parts)
    for index, first in enumerate(parts):
        for second in parts[index + 1:]:
            total += 2 * mutual(first, second)
    return total


def coupled(first, second):
    """Mutual inductance of two paths (H), the sum over every pair of their segments."""
    return sum(mutual(one, other) for one in first for other in second)


# LOOP GEOMETRY

def segments(w, s, d, lead=ls_trace.LEAD):
    """Centre line of the loop from LA to LB (m): each lead from the port plane to the middle of the bottom bar,
    then the octagon drawn by ls_trace.metal, corner to corner along the middle of the trace."""
    ls_trace.check(w, s, d)
    if lead is None or isinstance(lead, bool) or not isinstance(lead, (int, float)) or not lead >= 0:
        raise ValueError(f"lead must be a length of at least 0 um, not {lead!r}")
    size = ls_trace.dimensions(w, s, d)
    inner = size["small"] / 2 + size["bevel"] / 2   # x of the bottom and top bars' corners
    side = (d + w) / 2                               # x of the left and right sides
    low = lead + w + size["corner"] - size["bevel"] / 2
    high = lead + w + size["corner"] + size["small"] + size["bevel"] / 2
    bottom, top, port = lead + w / 2, lead + 1.5 * w + d, size["lead_x"]
    path = [(-port, 0.0), (-port, bottom), (-inner, bottom), (-side, low), (-side, high), (-inner, top),
            (inner, top), (side, high), (side, low), (inner, bottom), (port, bottom), (port, 0.0)]
    if lead == 0:
        path = path[1:-1]
    points = [(x * 1e-6, y * 1e-6) for x, y in path]
    parts = [Segment(start, end) for start, end in zip(points, points[1:])]
    if any(part.length <= 0 for part in parts):
        raise ValueError(f"ls_trace w = {w} um, s = {s} um, d = {d} um gives a centre line with an empty segment")
    return parts


def moved(parts, dx=0.0, dy=0.0, mirror=False):
    """The same path shifted by (dx, dy) m, and mirrored in x first if asked (current still from LA to LB)."""
    sign = -1.0 if mirror else 1.0
    return [Segment((sign * p.start[0] + dx, p.start[1] + dy), (sign * p.end[0] + dx, p.end[1] + dy)) for p in parts]


# RESISTANCE

def dc_resistance(length, width, conductor):
    positive(length=length, width=width)
    return conductor.sheet * length / width


def skin_depth(frequency, conductor):
    positive(frequency=frequency)
    return math.sqrt(conductor.resistivity / (math.pi * frequency * MU0))


def resistance(length, width, conductor, frequency):
    """Skin-effect resistance: current in a rim of one skin depth on all four faces.

    The depth is blended as d (1 - exp(-min(w, t) / 2d)), so the rim fills the bar exactly at DC.
    """
    positive(length=length, width=width)
    if frequency == 0:
        return dc_resistance(length, width, conductor)
    depth = skin_depth(frequency, conductor)
    thickness = conductor.thickness
    rim = depth * (1 - math.exp(-min(width, thickness) / (2 * depth)))
    area = width * thickness - (width - 2 * rim) * (thickness - 2 * rim)
    return conductor.resistivity * length / area


# LADDER

def ladder(length, width, conductor, henries, corners=CORNERS, span=FIT):
    """R-L ladder whose impedance follows resistance() + j omega henries over span, by non-negative least squares.

    Each stage has its corner (R / 2 pi L) fixed, so the fit is linear in the stage resistances and the series L.
    """
    positive(length=length, width=width, henries=henries)
    base = dc_resistance(length, width, conductor)
    rows, values = [], []
    for frequency in numpy.geomspace(*span, 60):
        ohms = resistance(length, width, conductor, frequency)
        ratios = [(frequency / corner) ** 2 for corner in corners]
        rows.append([ratio / (1 + ratio) / ohms for ratio in ratios] + [0.0])
        values.append(1 - base / ohms)
        rows.append([1 / (2 * math.pi * corner) / (1 + ratio) / henries for corner, ratio in zip(corners, ratios)] + [1 / henries])
        values.append(1.0)
    solution, _ = nnls(numpy.array(rows), numpy.array(values))
    stages = tuple((float(ohms), float(ohms / (2 * math.pi * corner))) for ohms, corner in zip(solution[:-1], corners) if ohms > 0)
    return Ladder(base, float(solution[-1]), stages)


def misfit(fitted, closed_form, band=BAND):
    """Largest relative error of the ladder's R and of its L against closed_form(frequency) over band."""
    errors = [0.0, 0.0]
    for frequency in numpy.linspace(*band, 41):
        want, have = closed_form(frequency), fitted.impedance(frequency)
        errors[0] = max(errors[0], abs(have.real / want.real - 1))
        errors[1] = max(errors[1], abs(have.imag / want.imag - 1))
    return tuple(errors)


# THE LOOP

@dataclass(frozen=True)
class Loop:
    w: float       # um
    s: float       # um
    d: float       # um
    lead: float    # um
    length: float  # m of centre line
    henries: float
    conductor: Metal
    ladder: Ladder
    misfit: tuple

    def impedance(self, frequency):
        """The closed form: the segment sum's L in series with the skin-effect resistance of the centre line."""
        omega = 2 * math.pi * frequency
        return complex(resistance(self.length, self.w * 1e-6, self.conductor, frequency), omega * self.henries)


def loop(w, s, d, lead=ls_trace.LEAD, conductor=None, tolerance=TOLERANCE):
    """The loop's inductance, resistance and fitted ladder; a width outside WIDTHS is refused."""
    ls_trace.check(w, s, d)
    if not WIDTHS[0] <= w <= WIDTHS[1]:
        raise ValueError(f"the skin ladder is fitted for w = {WIDTHS[0]:g} to {WIDTHS[1]:g} um, not {w} um")
    conductor = conductor or metal()
    parts = segments(w, s, d, lead)
    length = sum(part.length for part in parts)
    henries = inductance(parts, w * 1e-6, conductor.thickness)
    fitted = ladder(length, w * 1e-6, conductor, henries)
    found = Loop(w, s, d, lead, length, henries, conductor, fitted, (0.0, 0.0))
    errors = misfit(fitted, found.impedance)
    if max(errors) > tolerance:
        raise ValueError(f"the ladder for w = {w} um misses the closed form by {max(errors):.2%} over"
                         f" {BAND[0] / 1e9:g} to {BAND[1] / 1e9:g} GHz, above {tolerance:.2%}")
    return Loop(w, s, d, lead, length, henries, conductor, fitted, errors)


def pair_coupling(w, s, d, clearance=10.0, mirror=False):
    """Mutual of two equal loops side by side with CLEARANCE um of free space between their metal, over their own L."""
    parts = segments(w, s, d)
    pitch = (d + 2 * w + clearance) * 1e-6
    found = coupled(parts, moved(parts, pitch, mirror=mirror))
    own = inductance(parts, w * 1e-6, metal().thickness)
    return found, found / own


# SPICE MODEL

def aligned(ladders, corners=CORNERS):
    """Every ladder's stages at the corners that any of them uses, an empty one held at SHORT ohm,
    so that every size shares one topology."""
    found = [{round(ohms / (2 * math.pi * henries)): (ohms, henries) for ohms, henries in fitted.stages} for fitted in ladders]
    used = [corner for corner in corners if any(round(corner) in stages for stages in found)]
    return [[stages.get(round(corner), (SHORT, SHORT / (2 * math.pi * corner))) for corner in used] for stages in found]


def model(sizes=ls_trace.SIZES, tolerance=TOLERANCE):
    """Context of templates/ls_trace_model.spice.j2: one fitted loop for each drawn size of the library."""
    conductor = metal()
    loops = [loop(w, s, d, conductor=conductor, tolerance=tolerance) for w, s, d in sizes]
    rows = [{"w": found.w * 1e-6, "s": found.s * 1e-6, "d": found.d * 1e-6, "henries": found.henries,
             "resistance": found.ladder.resistance, "inductance": found.ladder.inductance,
             "stages": stages, "misfit": found.misfit}
            for found, stages in zip(loops, aligned([found.ladder for found in loops]))]
    default = {key: ls_trace.PARAMS[key] * 1e-6 for key in ("w", "s", "d")}
    return {"metal": conductor.name, "thickness": conductor.thickness, "sheet": conductor.sheet, "lead": ls_trace.LEAD,
            "turns": ls_trace.TURNS, "short": SHORT, "rows": rows, "depth": len(rows[0]["stages"]), "default": default}


def text(**values):
    header = f"* generated by lodestep.inductance from templates/{MODEL}.spice.j2\n"
    return header + render(f"{MODEL}.spice.j2", **model(**values))


def main(argv):
    path = Path(argv[0]) if argv else CELLS / f"{MODEL}.spice"
    path.write_text(text())


if __name__ == "__main__":
    main(sys.argv[1:])
