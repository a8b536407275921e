"""Ground-signal-ground probe pads on TopMetal2 with leads towards the device, for the test view only."""

import functools
import math

from lodestep.kit import kit

PITCH = 100.0  # um, the probe's pitch

# The schematic holds the ports S and G only, and the pins at the lead ends carry the same two names,
# because a subckt cannot tie S_OUT to S without a device. pins() still calls them S_OUT and G_OUT so
# that the integrator can find them. Note that the kit's KLayout LVS cannot judge this cell: it purges
# a layout circuit that holds no device, so its strict port check fails on any schematic and, with
# --ignore_top_ports_mismatch, passes any schematic.
PORTS = ("S", "G")
NETS = {"S": "S", "G": "G", "S_OUT": "S", "G_OUT": "G"}

RULES = ("grid", "TM2_a", "TM2_b", "TM2_bR", "TM2_bR_cr", "Pas_c", "Pad_aR", "Pad_bR", "Pad_fR", "Slt_c")
NAMES = ("pitch", "pad", "width", "length", "gap")


@functools.lru_cache(maxsize=None)
def rules():
    table = kit()
    return {name: table.rule(name) for name in RULES}


def smallest_pad():
    """TopMetal2 side of the smallest pad: the Pad.aR opening with the Pas.c enclosure on each side."""
    rule = rules()
    return round(rule["Pad_aR"] + 2 * rule["Pas_c"], 6)


def __getattr__(name):
    # PARAMS is built on first use, so that importing the module needs no kit
    if name == "PARAMS":
        return {
            "pitch": PITCH,
            "pad": smallest_pad(),  # um, set by Pad.aR and Pas.c
            "width": 6.0,    # um, signal and ground leads
            "length": 30.0,  # um from the signal pad's edge to the lead end
            "gap": 6.0,      # um between the two lead ends
        }
    raise AttributeError(f"module {__name__} has no attribute {name}")


def space(run):
    """TopMetal2 space for two edges that run side by side for RUN um, with TM2.bR taken for any width."""
    rule = rules()
    return rule["TM2_bR"] if run > rule["TM2_bR_cr"] else rule["TM2_b"]


def on_grid(value, step):
    return abs(value / step - round(value / step)) < 1e-6


def pad_space(pad):
    """Least edge-to-edge space between two pads of side PAD."""
    rule = rules()
    return max(space(pad), rule["Pad_bR"] - 2 * rule["Pas_c"])


def check(pitch, pad, width, length, gap):
    values = dict(zip(NAMES, (pitch, pad, width, length, gap)))
    for name, value in values.items():
        if value is None or isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"gsg_stub {name} must be a number of um, not {value!r}")
    rule = rules()
    grid = rule["grid"]

    # GRID
    # pads and leads are centred on their axes, so their halves must fall on the grid too
    for name in ("pad", "width"):
        if not on_grid(values[name] / 2, grid):
            raise ValueError(f"gsg_stub {name} = {values[name]} um is off the {2 * grid * 1000:g} nm grid "
                             "that a centred shape needs")
    for name in ("pitch", "length", "gap"):
        if not on_grid(values[name], grid):
            raise ValueError(f"gsg_stub {name} = {values[name]} um is off the {grid * 1000:g} nm grid")

    # PADS
    least = smallest_pad()
    if pad < least - 1e-9:
        raise ValueError(f"gsg_stub pad = {pad} um is under {least} um, the Pad.aR opening of {rule['Pad_aR']} um "
                         f"with {rule['Pas_c']} um of Pas.c enclosure")
    needed = round(pad + pad_space(pad), 6)
    if pitch < needed - 1e-9:
        raise ValueError(f"gsg_stub pitch = {pitch} um is under {needed} um, the least for {pad} um pads "
                         f"(TopMetal2 space {space(pad)} um, Pad.bR opening space {rule['Pad_bR']} um)")

    # LEADS
    if width < rule["TM2_a"]:
        raise ValueError(f"gsg_stub width = {width} um is under the TopMetal2 minimum width of "
                         f"{rule['TM2_a']} um (TM2.a)")
    if width > rule["Slt_c"]:
        raise ValueError(f"gsg_stub width = {width} um is over {rule['Slt_c']} um, the widest TopMetal2 "
                         "without slits (Slt.c)")
    if length < 0:
        raise ValueError(f"gsg_stub length must not be negative, not {length} um")
    shortest = round(max(rule["Pad_fR"], width + space(pad)), 6)
    if length < shortest - 1e-9:
        raise ValueError(f"gsg_stub length = {length} um is under {shortest} um: the lead must run {rule['Pad_fR']} um "
                         f"from the pad (Pad.fR) and hold the {width} um ground arm {space(pad)} um above it")
    if gap < space(width):
        raise ValueError(f"gsg_stub gap = {gap} um is under the TopMetal2 space of {space(width)} um (TM2.b)")
    reach = round(pitch - pad / 2 - width / 2, 6)
    if gap > reach + 1e-9:
        raise ValueError(f"gsg_stub gap = {gap} um is over {reach} um, which puts the ground lead's end "
                         "behind its own riser")
    if reach < space(length):
        raise ValueError(f"gsg_stub pitch = {pitch} um leaves {reach} um between the signal lead and the ground riser, "
                         f"under the TopMetal2 space of {space(length)} um")


def geometry(pitch, pad, width, length, gap):
    """TopMetal2 boxes (x1, y1, x2, y2) in um by net, with the signal pad centred on the origin and the device above."""
    check(pitch, pad, width, length, gap)
    rule = rules()
    half = pad / 2
    back = space(pad)                                  # signal pad to the ground bar behind it
    bar = max(rule["TM2_a"], rule["Pad_fR"] - back)    # the pad's exit below a ground pad is back + bar
    bottom = -half - back - bar
    end = half + length
    riser = -pitch + half                              # inner edge of the left ground pad
    arm = -width / 2 - gap                             # end of the ground arm beside the signal lead

    boxes = {
        "pads": [(x - half, -half, x + half, half) for x in (-pitch, 0.0, pitch)],
        "S": [(-width / 2, half, width / 2, end)],
        "G": [
            (-pitch - half, bottom, -pitch + half, half),
            (pitch - half, bottom, pitch + half, half),
            (-pitch, bottom, pitch, -half - back),
            (riser - width, half, riser, end),
            (riser - width, end - width, arm, end),
        ],
    }
    return {key: [tuple(round(value, 6) for value in box) for box in shapes] for key, shapes in boxes.items()}


def pins(pitch, pad, width, length, gap):
    """(pin, box) of the four pins: S and G on their pads, S_OUT and G_OUT at the lead ends."""
    check(pitch, pad, width, length, gap)
    half = pad / 2
    end = half + length
    arm = -width / 2 - gap
    boxes = {
        "S": (-half, -half, half, half),
        "G": (-pitch - half, -half, -pitch + half, half),
        "S_OUT": (-width / 2, end - width, width / 2, end),
        "G_OUT": (arm - width, end - width, arm, end),
    }
    return [(name, tuple(round(value, 6) for value in box)) for name, box in boxes.items()]


def draw(canvas, pitch, pad, width, length, gap):
    shapes = geometry(pitch, pad, width, length, gap)
    enclosure = rules()["Pas_c"]

    # PADS
    # dfpad covers the whole pad metal, because Pad.fR measures each exit from the dfpad edge and
    # would read a rim of metal left outside dfpad as an exit only Pas.c long.
    for x1, y1, x2, y2 in shapes["pads"]:
        canvas.box("TopMetal2", x1, y1, x2, y2)
        canvas.box("dfpad", x1, y1, x2, y2)
        canvas.box("Passiv", x1 + enclosure, y1 + enclosure, x2 - enclosure, y2 - enclosure)

    # LEADS AND GROUND BAR
    for net in ("S", "G"):
        for x1, y1, x2, y2 in shapes[net]:
            canvas.box("TopMetal2", x1, y1, x2, y2)

    # PINS
    for name, (x1, y1, x2, y2) in pins(pitch, pad, width, length, gap):
        net = NETS[name]
        canvas.pin("TopMetal2", net, x1, y1, x2, y2)
        # the kit deck names nets from the text purpose only
        canvas.text("TopMetal2.text", net, round((x1 + x2) / 2, 6), round((y1 + y2) / 2, 6))


def schematic(pitch, pad, width, length, gap):
    check(pitch, pad, width, length, gap)
    return {"ports": PORTS}
