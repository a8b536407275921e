"""A closed p+ guard ring on VSS around every isolbox (nBuLay) of a layout, cut at most by one route gap."""

import argparse
import math
import numbers
import sys
from pathlib import Path

import klayout.db as db

from lodestep.kit import KitError, kit
from lodestep.primitives import guard_ring

LABEL = "VSS"
LABEL_LAYERS = ("Metal1.drawing", "Metal1.pin", "Metal1.text")
LAYERS = ("nBuLay", "NWell", "Activ", "pSD", "Cont", "Metal1")


class RingError(RuntimeError):
    pass


def _um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


# LAYOUT

def _read(path):
    path = Path(path)
    if not path.is_file():
        raise RingError(f"layout {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except (RuntimeError, OSError) as error:
        raise RingError(f"layout {path} does not read: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if not tops:
        raise RingError(f"layout {path} is empty")
    if len(tops) != 1:
        raise RingError(f"layout {path} has {len(tops)} top cells, not one")
    if tops[0].bbox().empty():
        raise RingError(f"layout {path} is empty")
    return layout, tops[0]


def _layers(layout, cell):
    try:
        table = kit()
        sources = {name: table.layer(name) for name in (*LAYERS, *LABEL_LAYERS)}
    except KitError as error:
        raise RingError(str(error)) from None

    def shapes(name):
        index = layout.find_layer(*sources[name])
        return None if index is None else cell.begin_shapes_rec(index)

    found = {}
    for name in LAYERS:
        source = shapes(name)
        found[name] = db.Region() if source is None else db.Region(source).merged()
    labels = db.Texts()
    for name in LABEL_LAYERS:
        source = shapes(name)
        if source is not None:
            labels += db.Texts(source)
    found["labels"] = labels.with_text(LABEL, False)
    return found


# RING

def _closes(shapes, footprint, gap):
    """True when SHAPES, with openings of up to GAP (dbu) bridged, enclose FOOTPRINT in a hole."""
    # Closing by d bridges openings of up to 2d, so the layout is doubled and closed by GAP to judge odd widths exactly.
    double = db.ICplxTrans(2.0, 0, False, 0, 0)
    closed = shapes.transformed(double)
    if gap > 0:
        closed = closed.sized(gap).sized(-gap)
    holes = closed.holes()
    return not holes.is_empty() and footprint.transformed(double).inside(holes).count() == footprint.count()


def _gap(shapes, footprint, limit):
    """Least opening (dbu) that SHAPES leave around FOOTPRINT, or None when bridging up to LIMIT does not enclose it."""
    if _closes(shapes, footprint, 0):
        return 0
    low, high = 0, 1
    while not _closes(shapes, footprint, high):
        low, high = high, high * 2
        if high > limit:
            if not _closes(shapes, footprint, limit):
                return None
            high = limit
            break
    while high - low > 1:
        middle = (low + high) // 2
        low, high = (low, middle) if _closes(shapes, footprint, middle) else (middle, high)
    return high


def _spot(region, dbu):
    """A point inside REGION's largest trapezoid, which the centre of a ring would not be."""
    largest = max(region.decompose_trapezoids_to_region().each(), key=lambda polygon: polygon.area())
    centre = largest.bbox().center()
    return f"({_um(centre.x * dbu)}, {_um(centre.y * dbu)}) um"


def _fault(ring, footprint, layers, allowed, limit, dbu):
    """Why the Activ polygon RING is no VSS guard ring, or None when it is one."""
    stray = ring - layers["pSD"]
    if not stray.is_empty():
        return f"its ring's Activ is not covered by pSD at {_spot(stray, dbu)}"
    well = ring & layers["NWell"]
    if not well.is_empty():
        return f"its ring's Activ lies in NWell at {_spot(well, dbu)}"
    contacts = layers["Cont"].interacting(ring)
    if contacts.is_empty():
        return "its ring's Activ has no contacts"
    metal = layers["Metal1"].interacting(contacts)
    if metal.is_empty():
        return "its ring's contacts have no Metal1"

    # only the Metal1 over the ring counts, so that a VSS route from the ring into the isolbox is no fault
    opening = _gap(metal & ring, footprint, limit)
    if opening is None or opening > allowed:
        width = "no closed Metal1" if opening is None else f"a gap of {_um(opening * dbu)} um in its Metal1"
        return f"its ring's Activ is not contacted to a Metal1 ring ({width}, over the allowed {_um(allowed * dbu)} um)"
    if metal.interacting(layers["labels"]).is_empty():
        return f"its ring's Metal1 carries no {LABEL} label on Metal1 or its pin layer"
    return None


def _judge(isolbox, layers, allowed, dbu):
    """(description, fault) of the guard ring around the nBuLay polygon ISOLBOX; fault is None when it passes."""
    nbulay = db.Region(isolbox)
    footprint = (nbulay + layers["NWell"].interacting(nbulay)).merged()
    box = footprint.bbox()
    limit = max(box.width(), box.height())

    # one Activ polygon around the isolbox, closed or cut by openings that bridging can close
    candidates = []
    for polygon in layers["Activ"].outside(footprint).each():
        if not polygon.bbox().contains(box.p1) or not polygon.bbox().contains(box.p2):
            continue
        ring = db.Region(polygon)
        opening = _gap(ring, footprint, limit)
        if opening is not None:
            candidates.append((opening, polygon.bbox().area(), ring))
    if not candidates:
        return None, "no p+ ring around it"
    candidates.sort(key=lambda candidate: candidate[:2])
    fitting = [candidate for candidate in candidates if candidate[0] <= allowed]
    if not fitting:
        widest = _um(candidates[0][0] * dbu)
        return None, f"its p+ ring is cut by a gap of {widest} um, over the allowed {_um(allowed * dbu)} um"

    # the innermost of the fitting rings that fails is the one reported
    first = None
    for opening, _, ring in fitting:
        fault = _fault(ring, footprint, layers, allowed, limit, dbu)
        if fault is None:
            shape = "closed p+ ring" if opening == 0 else f"p+ ring with a {_um(opening * dbu)} um gap"
            return f"{shape}, contacted to Metal1 labelled {LABEL}", None
        first = first or fault
    return None, first


def check(path, gap=None):
    """One line per isolbox in the flattened top cell; raises RingError naming every isolbox that fails."""
    allowed = guard_ring.PARAMS["gap_width"] if gap is None else gap
    if isinstance(allowed, bool) or not isinstance(allowed, numbers.Real) or not math.isfinite(allowed) or allowed < 0:
        raise RingError(f"the allowed route gap must be a number of um of at least 0, not {allowed!r}")
    layout, cell = _read(path)
    layers = _layers(layout, cell)
    dbu = layout.dbu
    if layers["nBuLay"].is_empty():
        raise RingError(f"layout {path} holds no isolbox (no nBuLay in {cell.name})")

    lines, faults = [], []
    for isolbox in sorted(layers["nBuLay"].each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom)):
        corner = isolbox.bbox().p1
        where = f"isolbox at ({_um(corner.x * dbu)}, {_um(corner.y * dbu)}) um"
        found, fault = _judge(isolbox, layers, round(allowed / dbu), dbu)
        if fault:
            faults.append(f"{where}: {fault}")
        else:
            lines.append(f"{where}: {found}")
    if faults:
        raise RingError("; ".join(faults))
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m lodestep.ring_check")
    parser.add_argument("layout")
    parser.add_argument("--gap", help=f"widest route gap in the ring, um (default {guard_ring.PARAMS['gap_width']:g})")
    options = parser.parse_args(arguments)
    try:
        # read here rather than by argparse, whose refusal takes two lines
        gap = None if options.gap is None else float(options.gap)
    except ValueError:
        sys.exit(f"lodestep.ring_check: --gap takes a number of um, not {options.gap!r}")
    try:
        lines = check(options.layout, gap)
    except RingError as error:
        sys.exit(f"lodestep.ring_check: {error}")
    for line in lines:
        print(line)


if __name__ == "__main__":
    main()
