"""Drawing helpers for KLayout Python: kit layers by name, SG13_dev PCells, rectangles and pins in um."""

import math

import pya

from lodestep.kit import kit

LIBRARY = "SG13_dev"
GRID = 0.005
TAP = 0.78  # p+ tap height
CONTACT = 0.16
CONTACT_SPACE = 0.18
CONTACT_ENCLOSURE = 0.07


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Canvas:
    def __init__(self, top):
        self.kit = kit()
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(top)
        self._library = pya.Library.library_by_name(LIBRARY, "sg13g2") or pya.Library.library_by_name(LIBRARY)
        if self._library is None:
            raise RuntimeError(f"KLayout has no {LIBRARY} library: set KLAYOUT_PATH to the kit's libs.tech/klayout")

    def index(self, name):
        return self.layout.layer(*self.kit.layer(name))

    def pcell(self, name, x=0.0, y=0.0, rotation=0, mirror=False, cell=None, **params):
        """Place one SG13_dev PCell at (x, y) um; parameters go in as strings ('2u')."""
        variant = self.layout.create_cell(name, LIBRARY, {key: str(value) for key, value in params.items()})
        if variant is None:
            raise RuntimeError(f"{LIBRARY} has no PCell {name}")
        trans = pya.DCplxTrans(1.0, rotation, mirror, pya.DVector(x, y))
        return (cell or self.top).insert(pya.DCellInstArray(variant.cell_index(), trans))

    def box(self, layer, x1, y1, x2, y2, cell=None):
        shape = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        (cell or self.top).shapes(self.index(layer)).insert(shape)
        return shape

    def polygon(self, layer, points, cell=None):
        shape = pya.DPolygon([pya.DPoint(x, y) for x, y in points])
        (cell or self.top).shapes(self.index(layer)).insert(shape)
        return shape

    def pin(self, metal, net, x1, y1, x2, y2):
        """A port: metal under a pin shape and a text, in the top cell."""
        self.box(metal, x1, y1, x2, y2)
        self.top.shapes(self.layout.layer(*self.kit.pin(metal))).insert(pya.DBox(x1, y1, x2, y2))
        text = pya.DText(net, pya.DTrans(pya.DVector((x1 + x2) / 2, (y1 + y2) / 2)))
        self.top.shapes(self.layout.layer(*self.kit.pin(metal))).insert(text)

    def tap(self, x, y, length, implant=True):
        """Horizontal p+ substrate or well tap, TAP high, with one row of contacts under Metal1; without the
        IMPLANT (pSD) it is an n+ tap, for inside an NWell."""
        self.box("Activ", snap(x), snap(y), snap(x + length), snap(y + TAP))
        if implant:
            self.box("pSD", snap(x - 0.03), snap(y - 0.03), snap(x + length + 0.03), snap(y + TAP + 0.03))
        count = math.floor((length - 2 * CONTACT_ENCLOSURE - CONTACT) / (CONTACT + CONTACT_SPACE)) + 1
        start = snap(x + (length - count * CONTACT - (count - 1) * CONTACT_SPACE) / 2)
        end = start + count * CONTACT + (count - 1) * CONTACT_SPACE
        middle = snap(y + TAP / 2)
        for index in range(count):
            left = start + index * (CONTACT + CONTACT_SPACE)
            self.box("Cont", snap(left), snap(middle - CONTACT / 2), snap(left + CONTACT), snap(middle + CONTACT / 2))
        self.box("Metal1", snap(start - 0.05), snap(middle - 0.18), snap(end + 0.05), snap(middle + 0.18))

    def text(self, layer, value, x, y, cell=None):
        (cell or self.top).shapes(self.index(layer)).insert(pya.DText(value, pya.DTrans(pya.DVector(x, y))))

    def bbox(self, instance):
        return instance.dbbox()

    def write(self, path):
        self.layout.write(str(path))
