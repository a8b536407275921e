"""Entry for klayout -zz -r: -rd gds=PATH -rd out=PATH; lists every library cell placed in the top cell, flat, with its
PCell parameters and box in um, and the top cell's texts on the kit's TEXT layer, as JSON."""

import json
import sys
from pathlib import Path

import pya

TEXT_LAYER = (63, 0)


def library_cells(layout, cell, trans, path, found):
    for instance in cell.each_inst():
        child = layout.cell(instance.cell_index)
        for placement in instance.cell_inst.each_cplx_trans():
            where = trans * placement
            name = f"{path}/{child.name}"
            if not child.is_proxy():
                library_cells(layout, child, where, name, found)
                continue
            if not child.is_pcell_variant():
                sys.exit(f"pcells.py: {name} is a library cell without PCell parameters")
            box = child.bbox().transformed(where).to_dtype(layout.dbu)
            found.append({
                "path": name,
                "library": child.library().name() if child.library() else "",
                "pcell": child.pcell_declaration().name(),
                "params": {key: str(value) for key, value in child.pcell_parameters_by_name().items()},
                "box": [round(box.left, 4), round(box.bottom, 4), round(box.right, 4), round(box.top, 4)],
            })


def texts(layout, top):
    index = layout.find_layer(*TEXT_LAYER)
    if index is None:
        return []
    return [{"text": shape.text_string, "x": round(shape.text_dpos.x, 4), "y": round(shape.text_dpos.y, 4)}
            for shape in top.shapes(index).each(pya.Shapes.STexts)]


def main():
    settings = globals()
    gds, out = settings.get("gds"), settings.get("out")
    if not gds or not out:
        sys.exit("pcells.py: give -rd gds=PATH -rd out=PATH")
    layout = pya.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"pcells.py: {gds} has {len(tops)} top cells")
    top = tops[0]
    found = []
    library_cells(layout, top, pya.ICplxTrans(), top.name, found)
    Path(out).write_text(json.dumps({"top": top.name, "cells": found, "texts": texts(layout, top)}, indent=1) + "\n")


main()
