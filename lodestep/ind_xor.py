"""TopMetal2 inside every IND marker held against the ls_trace generator's drawing, by XOR."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from lodestep.kit import KitError, kit
from lodestep.primitives import ls_trace

DIFFERS = "differs from the generator's drawing"
EMPTY = ("TopMetal1", "TopVia2")  # a one-turn loop has neither, and either could short the leads


class XorError(RuntimeError):
    pass


# LAYOUT

def _read(path, top=None):
    path = Path(path)
    if not path.is_file():
        raise XorError(f"layout {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise XorError(f"layout {path} does not read: {str(error).splitlines()[0]}") from None
    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise XorError(f"layout {path} has no cell {top}")
        return layout, cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise XorError(f"layout {path} has {len(tops)} top cells; name one with --top")
    return layout, tops[0]


def _layers(layout, cell):
    try:
        table = kit()
        numbers = {name: table.layer(name) for name in ("IND", "IND.pin", "TopVia2.drawing")}
        for metal in ("TopMetal1", "TopMetal2"):
            numbers.update({f"{metal}.{purpose}": table.layer(f"{metal}.{purpose}") for purpose in ("drawing", "filler", "slit")})
    except KitError as error:
        raise XorError(str(error)) from None

    def region(name):
        index = layout.find_layer(*numbers[name])
        return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))

    # metal as the kit's deck builds it (drawing and filler, less slits), so a filler short is seen too
    found = {name: (region(f"{name}.drawing") + region(f"{name}.filler") - region(f"{name}.slit")).merged()
             for name in ("TopMetal1", "TopMetal2")}
    found.update(marker=region("IND").merged(), pin=region("IND.pin").merged(), TopVia2=region("TopVia2.drawing").merged())
    return found


# DEVICE

def _straddled(pin, edge):
    """True when PIN crosses the line of EDGE and lies within its span."""
    (x1, y1), (x2, y2) = (edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)
    if y1 == y2:
        return pin.bottom < y1 < pin.top and min(x1, x2) <= pin.left and pin.right <= max(x1, x2)
    if x1 == x2:
        return pin.left < x1 < pin.right and min(y1, y2) <= pin.bottom and pin.top <= max(y1, y2)
    return False


def _place(marker, pins, dbu):
    """(transformation from the generator's frame, w, s) from the two pins on the port plane, in um."""
    edges = [edge for edge in marker.each_edge() if all(_straddled(pin, edge) for pin in pins)]
    if len(edges) != 1:
        raise XorError("its two IND.pin boxes do not straddle one edge of it")
    edge = edges[0]
    if edge.p1.y == edge.p2.y:
        first, second = sorted(pins, key=lambda pin: pin.left)
        widths, gap = (first.width(), second.width()), second.left - first.right
        axis = db.DPoint((first.left + second.right) / 2 * dbu, edge.p1.y * dbu)
        normal = db.DVector(0, 1)
    else:
        first, second = sorted(pins, key=lambda pin: pin.bottom)
        widths, gap = (first.height(), second.height()), second.bottom - first.top
        axis = db.DPoint(edge.p1.x * dbu, (first.bottom + second.top) / 2 * dbu)
        normal = db.DVector(1, 0)
    if widths[0] != widths[1]:
        raise XorError(f"its IND.pin boxes are {widths[0] * dbu:g} and {widths[1] * dbu:g} um wide along the port plane")

    # The loop is symmetric about its axis, so a mirrored placement draws the same metal as one of these turns.
    probe = 10 * dbu
    inward = [vector for vector in (normal, -normal) if marker.inside((axis + vector * probe).to_itype(dbu))]
    if len(inward) != 1:
        raise XorError("its port plane has marker on both sides or on neither")
    angle = {(0, 1): 0, (0, -1): 180, (1, 0): 270, (-1, 0): 90}[(round(inward[0].x), round(inward[0].y))]
    transformation = db.DCplxTrans(1.0, angle, False, db.DVector(axis))
    return transformation, round(widths[0] * dbu, 6), round(gap * dbu, 6)


def _spot(region, dbu):
    """(area um2, x um, y um) of REGION, with a point inside its largest trapezoid."""
    largest = max(region.decompose_trapezoids_to_region().each(), key=lambda polygon: polygon.area())
    points = list(largest.each_point_hull())
    x = sum(point.x for point in points) / len(points) * dbu
    y = sum(point.y for point in points) / len(points) * dbu
    return region.area() * dbu * dbu, x, y


def _judge(marker, layers, dbu):
    """(w, s, d, turn, axis, faults) of the device in MARKER; raises XorError when it cannot be judged."""
    area = db.Region(marker)
    pins = list(layers["pin"].overlapping(area).each())
    if len(pins) != 2:
        raise XorError(f"it holds {len(pins)} IND.pin shapes, not two")
    if not all(pin.is_box() for pin in pins):
        raise XorError("an IND.pin shape in it is not a rectangle")
    transformation, w, s = _place(marker, [pin.bbox() for pin in pins], dbu)

    # SIZES
    inside = layers["TopMetal2"] & area
    if inside.is_empty():
        raise XorError("it holds no TopMetal2")
    across = inside.bbox().transformed(db.CplxTrans(dbu)).transformed(transformation.inverted())
    d = round(across.width() - 2 * w, 6)
    try:
        ls_trace.check(w, s, d)
    except ValueError as error:
        raise XorError(f"w = {w:g} um, s = {s:g} um, d = {d:g} um, which the generator refuses ({error})") from None

    # REFERENCE
    reference = db.Region()
    for points in ls_trace.metal(w, s, d):
        reference.insert(db.DPolygon([db.DPoint(x, y) for x, y in points]).transformed(transformation).to_itype(dbu))
    reference.merge()
    above = reference & db.Region(db.DBox(*ls_trace.extent(w, s, d)).transformed(transformation).to_itype(dbu))

    # COMPARISON
    faults = []
    uncovered = above - area
    if not uncovered.is_empty():
        faults.append("the marker leaves %.4g um2 of the generator's loop outside it, at (%g, %g) um" % _spot(uncovered, dbu))
    difference = inside ^ (reference & area)
    if not difference.is_empty():
        faults.append(f"TopMetal2 {DIFFERS} by %.4g um2, at (%g, %g) um" % _spot(difference, dbu))
    for name in EMPTY:
        stray = layers[name] & area
        if not stray.is_empty():
            faults.append(f"{name} inside the marker, %.4g um2 at (%g, %g) um" % _spot(stray, dbu))
    return w, s, d, transformation.angle, transformation.disp, faults


def check(path, top=None):
    """One (line, passed) per IND marker in the flattened top cell; raises XorError when nothing can be judged."""
    layout, cell = _read(path, top)
    layers = _layers(layout, cell)
    dbu = layout.dbu
    if layers["marker"].is_empty():
        raise XorError(f"layout {path} holds no IND marker in {cell.name}")

    results = []
    for marker in sorted(layers["marker"].each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
        box = marker.bbox()
        where = f"IND marker at ({box.left * dbu:g}, {box.bottom * dbu:g}) um"
        try:
            w, s, d, angle, axis, faults = _judge(marker, layers, dbu)
        except XorError as error:
            results.append((f"{where}: {error}", False))
            continue
        device = f"{where}, axis at ({axis.x:g}, {axis.y:g}) um, R{angle:g}: w = {w:g} um, s = {s:g} um, d = {d:g} um"
        results.append((f"{device}: {'; '.join(faults) or 'matches'}", not faults))
    return results


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m lodestep.ind_xor")
    parser.add_argument("layout")
    parser.add_argument("--top", help="top cell (default the layout's only top cell)")
    options = parser.parse_args(arguments)
    try:
        results = check(options.layout, options.top)
    except XorError as error:
        sys.exit(f"lodestep.ind_xor: {error}")
    for line, _ in results:
        print(line)
    failed = [line for line, passed in results if not passed]
    if failed:
        sys.exit(f"lodestep.ind_xor: {len(failed)} of {len(results)} IND markers in {options.layout} fail; first: {failed[0]}")


if __name__ == "__main__":
    main()
