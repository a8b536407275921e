"""One-turn octagonal TopMetal2 loop in the kit's inductor2 geometry, with fixed leads and a compact IND marker."""

import math

GRID = 0.005       # um, the kit's manufacturing grid
STEP = 0.01        # um, the grid step that the kit's inductor2 geometry adds to its minimum diameter and crossings
LEAD = 10.0        # um from the port plane to the loop; the kit deck reads w as 0 with shorter leads
STRADDLE = 1.0     # um that each pin reaches either side of the port plane, as in the kit's inductor2
MARGIN = 3.0       # um of marker beyond the metal on the three sides away from the port plane
MIN_WIDTH = 2.0    # um, the kit's Wmin
MIN_SPACE = 2.1    # um, the kit's Smin
TURNS = 1

PARAMS = {
    "w": 3.0,       # um, trace width
    "s": 2.1,       # um, space between the leads
    "d": 21.0,      # um, inner diameter across flats
}

# Drawn sizes (w, s, d) that the SPICE model carries; any other size is refused by the model in ngspice
SIZES = (
    (2.0, 2.1, 15.48),
    (3.0, 2.1, 19.59),
    (3.0, 2.1, 20.0),
    (3.0, 2.1, 21.0),
    (3.0, 2.1, 22.0),
    (3.0, 2.1, 23.0),
    (3.0, 2.1, 24.0),
    (3.0, 2.1, 26.0),
    (3.0, 2.1, 28.0),
    (3.0, 2.1, 30.0),
    (6.0, 2.1, 34.08),
)

PORTS = ("LA", "LB")
SUBSTRATE = "sub"  # the device's substrate terminal; the cell has no tap of its own
MODEL = "inductor"  # the kit deck's device class for a two-port inductor
MARK = "inductor2"  # text inside the marker that selects the two-port extractor
MARKED = ("IND", "PWell.block", "NoRCX.drawing")
NOFILL = ("Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


def grid_fix(value):
    """The kit's GridFix: floor to the 5 nm grid with a small guard against float error."""
    return round(math.floor(value / GRID + 0.001) * GRID, 6)


def on_grid(value):
    return abs(value / GRID - round(value / GRID)) < 1e-6


def minimum_diameter(w, s):
    return round(grid_fix((s + 2 * w) * (1 + math.sqrt(2)) / 2 + 2 * STEP) * 2, 6)


def check(w, s, d):
    for name, value in (("w", w), ("s", s), ("d", d)):
        if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"ls_trace {name} must be a number of um, not {value!r}")
    if w < MIN_WIDTH or s < MIN_SPACE:
        raise ValueError(f"ls_trace needs w >= {MIN_WIDTH} um and s >= {MIN_SPACE} um, not w = {w}, s = {s}")
    for name, value in (("w", w), ("d", d)):
        # the loop is drawn symmetric about x = 0, so its halves must fall on the grid too
        if not on_grid(value / 2):
            raise ValueError(f"ls_trace {name} = {value} um is off the {2 * GRID * 1000:g} nm grid that a symmetric loop needs")
    if not on_grid(s):
        raise ValueError(f"ls_trace s = {s} um is off the {GRID * 1000:g} nm grid")
    least = minimum_diameter(w, s)
    if d < least - 1e-9:
        raise ValueError(f"ls_trace d = {d} um is under the kit's minimum of {least} um for w = {w} um, s = {s} um")


def dimensions(w, s, d):
    """The kit's inductor2 construction for one turn, in um, with the loop's lower edge at y = LEAD."""
    var = 1 + math.sqrt(2)
    small = grid_fix(d / (2 * var)) * 2           # flat of the inner octagon
    corner = (d - small) / 2                      # leg of its 45 degree corners
    cross = grid_fix(w / math.sqrt(2) + s / 2)
    via = cross + grid_fix(s * 0.4143) + STEP + STEP  # half width of the top bar
    bevel = grid_fix(w * 0.4143) + STEP               # outer corner's offset from the inner one
    return {"small": small, "corner": corner, "via": via, "bevel": bevel, "lead_x": (w + s) / 2}


def metal(w, s, d):
    """TopMetal2 polygons of the loop and its leads, as lists of (x, y) um."""
    check(w, s, d)
    size = dimensions(w, s, d)
    small, corner, via, bevel = size["small"], size["corner"], size["via"], size["bevel"]
    y = LEAD
    half = [
        (s / 2, y), (s / 2, y + w), (small / 2, y + w), (d / 2, y + w + corner),
        (d / 2, y + w + corner + small), (small / 2, y + w + d), (via, y + w + d), (via, y + 2 * w + d),
        (small / 2 + bevel, y + d + 2 * w), ((d + 2 * w) / 2, y + w + corner + small + bevel),
        ((d + 2 * w) / 2, y + w + corner - bevel), (small / 2 + bevel, y),
    ]
    right = [(round(x, 6), round(yy, 6)) for x, yy in half]
    left = [(-x, yy) for x, yy in reversed(right)]
    top = [(via, y + w + d), (via, y + 2 * w + d), (-via, y + 2 * w + d), (-via, y + w + d)]
    lead_x = size["lead_x"]
    leads = [[(sign * lead_x - w / 2, -STRADDLE), (sign * lead_x - w / 2, y + w),
              (sign * lead_x + w / 2, y + w), (sign * lead_x + w / 2, -STRADDLE)] for sign in (-1, 1)]
    return [right, left, *([(round(x, 6), round(yy, 6)) for x, yy in shape] for shape in (top, *leads))]


def extent(w, s, d):
    """(x1, y1, x2, y2) of the metal above the port plane, in um."""
    check(w, s, d)
    return (-(d / 2 + w), 0.0, d / 2 + w, LEAD + 2 * w + d)


def marker(w, s, d):
    x1, y1, x2, y2 = extent(w, s, d)
    return (x1 - MARGIN, y1, x2 + MARGIN, y2 + MARGIN)


def pins(w, s, d):
    """(net, box) of the two ports, straddling the port plane."""
    lead_x = dimensions(w, s, d)["lead_x"]
    return [(net, (sign * lead_x - w / 2, -STRADDLE, sign * lead_x + w / 2, STRADDLE)) for net, sign in (("LA", -1), ("LB", 1))]


def draw(canvas, w, s, d):
    check(w, s, d)

    # LOOP AND LEADS
    for points in metal(w, s, d):
        canvas.polygon("TopMetal2", points)
    for net, (x1, y1, x2, y2) in pins(w, s, d):
        canvas.pin("TopMetal2", net, x1, y1, x2, y2)
        canvas.box("IND.pin", x1, y1, x2, y2)
        canvas.text("IND.text", net, (x1 + x2) / 2, 0)
        canvas.text("TopMetal2.text", net, (x1 + x2) / 2, 0)  # the kit deck names nets from the text purpose only

    # INDUCTOR MARKING
    x1, y1, x2, y2 = marker(w, s, d)
    for layer in MARKED + tuple(f"{name}.nofill" for name in NOFILL):
        canvas.box(layer, x1, y1, x2, y2)
    canvas.text("TEXT", MARK, 0, LEAD + w + d / 2)


def schematic(w, s, d):
    check(w, s, d)
    return {"ports": PORTS, "substrate": SUBSTRATE, "model": MODEL, "w": w, "s": s, "d": d, "turns": TURNS}
