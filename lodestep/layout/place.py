"""Primitives placed as child cells of a Canvas, with their pins read back in the parent's coordinates."""

import importlib
import re
from dataclasses import dataclass
from types import ModuleType

import pya

from lodestep.layout.canvas import Canvas
from lodestep.route import STACK, Pin, RouteError, check_metal

ROTATIONS = (0, 90, 180, 270)


class Sheet(Canvas):
    """A Canvas that draws into a new cell of another Canvas's layout, so a primitive's own draw() can fill it."""

    def __init__(self, parent, name):
        self.kit = parent.kit
        self.layout = parent.layout
        self.top = parent.layout.create_cell(name)
        self._library = parent._library


@dataclass(frozen=True)
class Placement:
    name: str        # the child cell
    primitive: str
    instance: object
    pins: tuple

    def pin(self, net):
        """The pin of NET; with several, the lowest and then leftmost."""
        found = sorted((pin for pin in self.pins if pin.net == net), key=lambda pin: (pin.box[1], pin.box[0]))
        if not found:
            names = ", ".join(sorted({pin.net for pin in self.pins})) or "none"
            raise RouteError(f"{self.name} ({self.primitive}) has no pin {net!r}; its pins are {names}")
        return found[0]

    def bbox(self):
        box = self.instance.dbbox()
        return box.left, box.bottom, box.right, box.top


def primitive_module(primitive):
    if isinstance(primitive, ModuleType):
        return primitive
    if not isinstance(primitive, str) or not re.fullmatch(r"[a-z_][a-z0-9_]*", primitive):
        raise ValueError(f"primitive must be a module of lodestep.primitives or its name, not {primitive!r}")
    try:
        return importlib.import_module(f"lodestep.primitives.{primitive}")
    except ModuleNotFoundError:
        raise ValueError(f"lodestep.primitives has no primitive {primitive!r}") from None


def child_name(canvas, primitive):
    index = 1
    while canvas.layout.has_cell(f"{canvas.top.name}_{primitive}_{index}"):
        index += 1
    return f"{canvas.top.name}_{primitive}_{index}"


def place(canvas, primitive, x=0.0, y=0.0, rotation=0, mirror=False, name=None, **params):
    """Draws PRIMITIVE with PARAMS over its own PARAMS into a new cell and places it in CANVAS's top cell at
    (x, y) um, turned by ROTATION degrees after a mirror about the x axis if MIRROR is set."""
    module = primitive_module(primitive)
    primitive = module.__name__.rsplit(".", 1)[-1]
    for key in params:
        if key not in module.PARAMS:
            raise ValueError(f"{primitive} has no parameter {key!r}")
    if rotation not in ROTATIONS:
        raise ValueError(f"rotation must be one of {ROTATIONS} degrees, not {rotation!r}")
    for what, value in (("x", x), ("y", y)):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{what} must be a number of um, not {value!r}")
    name = name or child_name(canvas, primitive)
    if canvas.layout.has_cell(name):
        raise ValueError(f"the layout already has a cell {name}")

    sheet = Sheet(canvas, name)
    try:
        module.draw(sheet, **{**module.PARAMS, **params})
    except Exception:
        canvas.layout.delete_cell(sheet.top.cell_index())
        raise
    trans = pya.DCplxTrans(1.0, rotation, bool(mirror), pya.DVector(x, y))
    instance = canvas.top.insert(pya.DCellInstArray(sheet.top.cell_index(), trans))
    pins = read_pins(canvas, sheet.top, trans, name)

    drop_texts(canvas, sheet.top)
    return Placement(name, primitive, instance, pins)


def drop_texts(canvas, cell):
    """Removes CELL's texts on every metal's pin and text purposes.

    The kit's LVS deck names nets by texts on the pin and text purposes at any depth, so a child's labels
    would name or join the parent's nets (a series join became a port "A|B"). The child keeps its pin shapes.
    """
    for metal in STACK:
        for purpose in (canvas.kit.pin(metal), canvas.kit.layer(f"{metal}.text")):
            layer = canvas.layout.find_layer(*purpose)
            if layer is not None:
                texts = cell.shapes(layer)
                for shape in list(texts.each(pya.Shapes.STexts)):
                    texts.erase(shape)


def read_pins(canvas, cell, trans=None, owner=""):
    """Pins that CELL itself holds (a text on a metal's pin layer over a pin shape there), moved by TRANS."""
    trans = trans or pya.DCplxTrans()
    pins = []
    for metal in STACK:
        layer = canvas.layout.find_layer(*canvas.kit.pin(metal))
        if layer is None:
            continue
        shapes = cell.shapes(layer)
        boxes = [shape.dbbox() for shape in shapes.each() if shape.is_box() or shape.is_polygon()]
        for shape in shapes.each(pya.Shapes.STexts):
            text = shape.dtext
            point = pya.DPoint(text.x, text.y)
            under = [box for box in boxes if box.contains(point)]
            if not under:
                raise RuntimeError(f"{cell.name}: text {text.string} on the {metal} pin layer lies on no pin shape")
            box = min(under, key=lambda box: box.area()).transformed(trans)
            pins.append(Pin(text.string, metal, (box.left, box.bottom, box.right, box.top), owner))
    return tuple(pins)


def port(canvas, metal, net, x1, y1, x2, y2):
    """A port of the top cell: the Canvas's pin, and the same text on the metal's text purpose, which is
    where the kit's LVS deck reads labels."""
    check_metal(metal)
    if not isinstance(net, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", net):
        raise ValueError(f"net name {net!r} is not a plain identifier")
    canvas.pin(metal, net, x1, y1, x2, y2)
    canvas.text(f"{metal}.text", net, (x1 + x2) / 2, (y1 + y2) / 2)
    return Pin(net, metal, (x1, y1, x2, y2))


def expose(canvas, pin, net=None):
    """PIN of a placed child made a port of the top cell, over the child's own pin shape."""
    return port(canvas, pin.metal, net or pin.net, *pin.box)
