"""Floorplan of att4db_bit read from its layout's placed blocks, written to doc/floorplan.png (make floorplan)."""

import argparse
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from lodestep import variants
from lodestep.corners import LIMITS
from lodestep.kit import PROJECT, KitError, kit
from lodestep.primitives import att4db_bit, ls_trace

LAYOUT = PROJECT / "build" / "gds" / "att4db_bit.gds"
FIGURE = PROJECT / "doc" / "floorplan.png"
SIZE = (16.0, 7.0)  # inches at DPI, 1600 x 700 px
DPI = 100
RF_PORTS = ("RFIN", "RFOUT")
LABEL_SPACING = 10.0  # um between the fanned labels of the DC ports


class FloorplanError(RuntimeError):
    pass


@dataclass(frozen=True)
class Block:
    cell: str
    primitive: str
    label: str
    box: tuple  # left, bottom, right, top in um


@dataclass(frozen=True)
class KeepOut:
    metal: tuple  # the loop's turn, its TopMetal2 bounding box above the leads, um
    box: tuple    # grown by the bit's keep-out


@dataclass(frozen=True)
class Port:
    name: str
    metal: str
    x: float
    y: float


@dataclass(frozen=True)
class Floorplan:
    cell: str
    box: tuple
    blocks: tuple
    keep_outs: tuple
    ports: tuple

    def of(self, primitive):
        return [block for block in self.blocks if block.primitive == primitive]


# LAYOUT

def _read(path):
    path = Path(path)
    if not path.is_file():
        raise FloorplanError(f"layout {path} does not exist")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except (RuntimeError, OSError) as error:
        raise FloorplanError(f"layout {path} does not read: {str(error).splitlines()[0]}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise FloorplanError(f"layout {path} has {len(tops)} top cells, not one")
    if tops[0].bbox().empty():
        raise FloorplanError(f"layout {path} is empty")
    return layout, tops[0]


def _um(box):
    return (round(box.left, 3), round(box.bottom, 3), round(box.right, 3), round(box.top, 3))


def _region(layout, cell, name):
    try:
        source = kit().layer(name)
    except KitError as error:
        raise FloorplanError(str(error)) from None
    index = layout.find_layer(*source)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def _primitive(top, cell):
    """The lodestep primitive of a child cell named TOP_PRIMITIVE_N, or the kit PCell's name for any other."""
    match = re.fullmatch(rf"{re.escape(top.name)}_([a-z0-9_]+?)_(\d+)", cell.name)
    return match[1] if match else cell.name.split("$")[0]


# BLOCK NAMES

def _gates(layout, cell):
    """(total gate width um, fingers) of the MOS gates in CELL, each gate its GatPoly over Activ."""
    gates = (_region(layout, cell, "GatPoly") & _region(layout, cell, "Activ")).merged()
    widths = [max(polygon.bbox().width(), polygon.bbox().height()) for polygon in gates.each()]
    return round(sum(widths) * layout.dbu, 3), len(widths)


def _switch(point, layout, cell):
    width, fingers = _gates(layout, cell)
    sizes = {f"{role} switch": (point[key]["w"], point[key]["ng"])
             for role, key in (("series", "series"), ("shunt", "shunt"), ("trim", "trim_switch"))}
    role = next((name for name, size in sizes.items() if math.isclose(size[0], width) and size[1] == fingers),
                "rf_switch")
    return f"{role}\nW {width:g} um, {fingers} fingers"


def _mim(point, layout, cell):
    box = _region(layout, cell, "MIM").bbox()
    size = (round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3))
    sizes = {"DC block": tuple(point["dc_block"][key] for key in ("w", "l")),
             "decoupling": tuple(point["bias"]["decoupling"])}
    role = next((name for name, wanted in sizes.items() if sorted(wanted) == sorted(size)), "MIM")
    return f"{role}, MIM {size[0]:g} x {size[1]:g} um"


def _resistor(cell):
    # Each arm repeats one rppd segment; the shunt chain holds Rp and the trim segments, each of its own size.
    kinds = {child.cell_index for child in cell.each_inst()}
    return "Rs arm" if len(kinds) == 1 else "Rp + trim chain"


def _label(point, layout, primitive, cell):
    if primitive == "rf_switch":
        return _switch(point, layout, cell)
    if primitive == "mim":
        return _mim(point, layout, cell)
    if primitive == "segmented_resistor":
        return _resistor(cell)
    return {"ls_trace": "ls_trace", "guard_ring": "guard ring", "mos": "body switch (mos)",
            "att4db_loop": "replica loop\n(att4db_loop)"}.get(primitive, primitive)


# FLOORPLAN

def read(path=LAYOUT, point=None):
    """The blocks, Ls keep-outs and ports of the layout's top cell; only its own children count as blocks."""
    point = point or variants.design_point()
    layout, top = _read(path)
    blocks, keep_outs = [], []
    for instance in top.each_inst():
        cell = instance.cell
        primitive = _primitive(top, cell)
        box = _um(instance.dbbox())
        blocks.append(Block(cell.name, primitive, _label(point, layout, primitive, cell), box))
        if primitive == "ls_trace":
            if instance.cplx_trans.rot() != 0 or instance.cplx_trans.is_mirror():
                raise FloorplanError(f"{cell.name} in {path} is turned; the keep-out is drawn for leads that point down")
            metal = _region(layout, cell, "TopMetal2").bbox().transformed(instance.cplx_trans).to_dtype(layout.dbu)
            if metal.empty():
                raise FloorplanError(f"{cell.name} in {path} holds no TopMetal2")
            # The keep-out is around the turn; the leads leave through it to the wiring at the port plane
            metal.bottom += ls_trace.STRADDLE + ls_trace.LEAD
            keep_outs.append(KeepOut(_um(metal), _um(metal.enlarged(att4db_bit.KEEP_OUT, att4db_bit.KEEP_OUT))))
    blocks.sort(key=lambda block: (block.box[0], block.box[1]))
    keep_outs.sort(key=lambda keep_out: keep_out.metal)

    # the loops named L1, L2, ... from the left
    loops = iter(range(1, len(keep_outs) + 1))
    blocks = [Block(block.cell, block.primitive, f"L{next(loops)}\nls_trace", block.box)
              if block.primitive == "ls_trace" else block for block in blocks]

    # PORTS
    ports = []
    try:
        pins = kit().pins
    except KitError as error:
        raise FloorplanError(str(error)) from None
    for metal, source in pins.items():
        index = layout.find_layer(*source)
        if index is None:
            continue
        for shape in top.shapes(index).each(db.Shapes.STexts):
            where = shape.dtext.position()
            ports.append(Port(shape.dtext.string, metal, round(where.x, 3), round(where.y, 3)))
    ports.sort(key=lambda port: (port.x, port.y))
    return Floorplan(top.name, _um(top.dbbox()), tuple(blocks), tuple(keep_outs), tuple(ports))


def core(path=LIMITS):
    """(width, height) um of the specification's core."""
    with open(path, "rb") as handle:
        specs = {entry["name"]: entry for entry in tomllib.load(handle).get("spec", [])}
    try:
        return specs["core_width"]["max"], specs["core_height"]["max"]
    except KeyError:
        raise FloorplanError(f"{path} gives no core_width and core_height maximum") from None


# FIGURE

COLOURS = {"ls_trace": "#f2c58f", "rf_switch": "#9cc3e6", "segmented_resistor": "#b9dc9f", "mos": "#d9b3e0",
           "att4db_loop": "#e6e6e6", "rhigh": "#8c8c8c"}
LEGEND = {"ls_trace": "Ls loop (ls_trace)", "rf_switch": "switch (rf_switch)", "segmented_resistor": "resistor row",
          "mos": "body switch (mos)", "att4db_loop": "replica loop", "rhigh": "feed and body resistors (rhigh)"}
EDGE = "#404040"
RING = "#1f4e79"
MIM = "#b03a2e"
KEEP_OUT = "#c06a00"


def _rectangle(box, **style):
    from matplotlib.patches import Rectangle

    left, bottom, right, top = box
    return Rectangle((left, bottom), right - left, top - bottom, **style)


def _centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def _blocks(axis, plan):
    for block in plan.blocks:
        x, y = _centre(block.box)
        height = block.box[3] - block.box[1]
        if block.primitive == "guard_ring":
            axis.add_patch(_rectangle(block.box, fill=False, edgecolor=RING, linewidth=1.2, zorder=4))
        elif block.primitive == "mim":
            # over the loop, so only its outline is drawn
            axis.add_patch(_rectangle(block.box, fill=False, edgecolor=MIM, linewidth=1.6, linestyle=(0, (5, 2)),
                                      zorder=5))
            axis.text(x, y, block.label, ha="center", va="center", fontsize=9, color=MIM, zorder=7,
                      bbox={"facecolor": "white", "edgecolor": "none", "alpha": 0.8, "pad": 1.0})
        elif block.primitive == "att4db_loop":
            axis.add_patch(_rectangle(block.box, facecolor=COLOURS["att4db_loop"], edgecolor=EDGE, linewidth=1.0,
                                      zorder=2))
            # beside the MIM outlines, which cover the loop's left part
            covered = max((other.box[2] for other in plan.of("mim")), default=block.box[0])
            axis.text((covered + block.box[2]) / 2, y, block.label, ha="center", va="center", fontsize=9, zorder=6)
        elif block.primitive == "mos":
            axis.add_patch(_rectangle(block.box, facecolor=COLOURS["mos"], edgecolor=EDGE, linewidth=0.8, zorder=3))
            axis.text(block.box[2] + 1.5, y, block.label, ha="left", va="center", fontsize=8, zorder=6)
        else:
            colour = COLOURS.get(block.primitive, "#f0f0f0")
            axis.add_patch(_rectangle(block.box, facecolor=colour, edgecolor=EDGE, linewidth=0.8, zorder=3))
            if block.primitive == "ls_trace":
                axis.text(x, y, block.label, ha="center", va="center", fontsize=9, zorder=6,
                          bbox={"facecolor": "white", "edgecolor": "none", "pad": 1.5})
            elif block.primitive != "rhigh":
                axis.text(x, y, block.label, ha="center", va="center", fontsize=7 if height < 5 else 8, zorder=6)


def _keep_outs(axis, plan):
    for keep_out in plan.keep_outs:
        axis.add_patch(_rectangle(keep_out.box, fill=False, hatch="///", edgecolor=KEEP_OUT, linewidth=0.8,
                                  alpha=0.5, zorder=1))
        axis.add_patch(_rectangle(keep_out.metal, fill=False, edgecolor=KEEP_OUT, linewidth=0.8, linestyle=":",
                                  zorder=4))
    for first, second in zip(plan.keep_outs, plan.keep_outs[1:]):
        gap = second.metal[0] - first.metal[2]
        y = (max(first.metal[1], second.metal[1]) + min(first.metal[3], second.metal[3])) / 2
        axis.annotate("", xy=(first.metal[2], y), xytext=(second.metal[0], y), zorder=7,
                      arrowprops={"arrowstyle": "<->", "color": "black", "linewidth": 1.0, "shrinkA": 0, "shrinkB": 0})
        axis.text((first.metal[2] + second.metal[0]) / 2, y + 1.5, f"{gap:g} um\nmetal to metal", ha="center",
                  va="bottom", fontsize=8, zorder=7, bbox={"facecolor": "white", "edgecolor": "none", "pad": 1.0})


def _ports(axis, plan):
    top = plan.box[3]
    others = [port for port in plan.ports if port.name not in RF_PORTS]
    for port in plan.ports:
        if port.name in RF_PORTS:
            axis.plot(port.x, port.y, marker="D", markersize=8, color="#c0392b", markeredgecolor="black", zorder=8)
            # a port on the left edge is named to its left, any other below the layout
            if port.x - plan.box[0] < port.y - plan.box[1]:
                axis.text(port.x - 3.0, port.y, port.name, ha="right", va="center", fontsize=9, fontweight="bold")
            else:
                axis.text(port.x, plan.box[1] - 3.0, port.name, ha="center", va="top", fontsize=9, fontweight="bold")

    # The DC ports stand a micron apart at the top edge, so their names are fanned out above it
    if others:
        middle = sum(port.x for port in others) / len(others)
        first = middle - LABEL_SPACING * (len(others) - 1) / 2
        for number, port in enumerate(others):
            x = first + LABEL_SPACING * number
            axis.plot(port.x, port.y, marker="o", markersize=4, color="black", zorder=8)
            axis.plot([port.x, x], [port.y, top + 5.0], color="0.4", linewidth=0.6, zorder=7)
            axis.text(x, top + 5.5, port.name, ha="center", va="bottom", fontsize=8, rotation=0)


def _legend(axis, plan, core_box):
    from matplotlib.lines import Line2D
    from matplotlib.patches import Patch

    present = {block.primitive for block in plan.blocks}
    metals = ", ".join(sorted({port.metal for port in plan.ports if port.name not in RF_PORTS})) or "no"
    handles = [Patch(facecolor=COLOURS[name], edgecolor=EDGE, label=label) for name, label in LEGEND.items()
               if name in present]
    handles += [Patch(fill=False, edgecolor=RING, label="guard ring"),
                Patch(fill=False, edgecolor=MIM, linestyle="--", label="MIM (outline over the loop)"),
                Patch(fill=False, edgecolor=KEEP_OUT, linestyle=":", label="Ls loop's turn (TopMetal2 above its leads)"),
                Patch(fill=False, hatch="///", edgecolor=KEEP_OUT,
                      label=f"Ls keep-out: the turn + {att4db_bit.KEEP_OUT:g} um"),
                Patch(fill=False, edgecolor="black", linestyle="--",
                      label=f"core {core_box[0]:g} x {core_box[1]:g} um"),
                Line2D([], [], marker="D", color="#c0392b", markeredgecolor="black", linestyle="", label="RF port"),
                Line2D([], [], marker="o", color="black", markersize=4, linestyle="", label=f"DC port ({metals} pin)")]
    axis.legend(handles=handles, loc="upper center", bbox_to_anchor=(0.5, -0.1), ncol=7, fontsize=8,
                frameon=False)


def draw(plan, path=FIGURE, core_box=None):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    core_box = core_box or core()
    left, bottom, right, top = plan.box
    width, height = right - left, top - bottom
    figure, axis = pyplot.subplots(figsize=SIZE, dpi=DPI)
    _keep_outs(axis, plan)
    _blocks(axis, plan)
    _ports(axis, plan)
    axis.add_patch(_rectangle((0.0, 0.0, *core_box), fill=False, edgecolor="black", linewidth=1.4,
                              linestyle=(0, (6, 3)), zorder=6))
    axis.text(core_box[0], bottom - 1.5, f"core edge, x = {core_box[0]:g} um", ha="center", va="top", fontsize=8)

    # DRAWN WIDTH
    y = bottom - 10.0
    axis.annotate("", xy=(left, y), xytext=(right, y),
                  arrowprops={"arrowstyle": "<->", "color": "0.3", "linewidth": 0.8, "shrinkA": 0, "shrinkB": 0})
    axis.text((left + right) / 2, y + 0.8, f"{width:.1f} um as drawn", ha="center", va="bottom", fontsize=8)

    axis.set_xlim(left - 16.0, right + 6.0)
    axis.set_ylim(bottom - 13.0, top + 14.0)
    axis.set_aspect("equal")
    axis.tick_params(labelsize=8)
    axis.set_xlabel("x (um)", fontsize=8)
    axis.set_ylabel("y (um)", fontsize=8)
    axis.set_title(f"{plan.cell} as drawn: {width:.1f} x {height:.1f} um against the {core_box[0]:g} x "
                   f"{core_box[1]:g} um core", fontsize=11)
    _legend(axis, plan, core_box)
    figure.subplots_adjust(left=0.04, right=0.99, top=0.93, bottom=0.16)
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Software": "lodestep.floorplan (make floorplan)"})
    pyplot.close(figure)
    return path


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m lodestep.floorplan")
    parser.add_argument("layout", nargs="?", default=str(LAYOUT))
    parser.add_argument("figure", nargs="?", default=str(FIGURE))
    options = parser.parse_args(arguments)
    try:
        plan = read(options.layout)
        path = draw(plan, options.figure)
    except FloorplanError as error:
        sys.exit(f"lodestep.floorplan: {error}")
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
