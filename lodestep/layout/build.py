"""Entry for klayout -zz -r: -rd cell=NAME -rd out=PATH [-rd params=k=v,k=v]; NAME is a primitive or a design-point cell."""

import importlib
import sys
from pathlib import Path

from lodestep.layout.canvas import Canvas
from lodestep.primitives import parameters


def main():
    settings = globals()
    name, out = settings.get("cell"), settings.get("out")
    if not name or not out:
        sys.exit("build.py: give -rd cell=NAME -rd out=PATH")
    # A design-point cell (lodestep.variants) is its primitive at the design point's parameters
    from lodestep import variants

    cells = variants.table()
    primitive, values = cells[name] if name in cells else (name, {})
    module = importlib.import_module(f"lodestep.primitives.{primitive}")
    values = parameters(module, settings.get("params", ""), values)
    canvas = Canvas(settings.get("top") or name)
    module.draw(canvas, **values)
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    canvas.write(out)


main()
