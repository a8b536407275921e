"""One ngspice run: a deck in its own folder, the kit's .spiceinit beside it, one thread."""

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from lodestep.kit import kit

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
FATAL = re.compile(r"^(Error|.*\berror\b.*|.*could not find.*|.*no such.*|.*unknown subckt.*|.*simulation interrupted.*)",
                   re.I | re.M)
TIMESTEP = 600  # seconds; a run past this is a failure, never a pass


class SimulationError(RuntimeError):
    pass


def run(deck, folder, name="deck", expect=()):
    """Runs DECK (text) in FOLDER and returns {name: value} of every 'name = value' line it printed, which must
    hold every name of EXPECT (figures)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    found = kit()
    shutil.copyfile(found.spiceinit, folder / ".spiceinit")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    env = {**os.environ, "PDK": found.name, "PDK_ROOT": str(found.root.parent), "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True,
                              text=True, timeout=TIMESTEP)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path}: ngspice ran past {TIMESTEP} s") from None
    log = done.stdout + done.stderr
    out = folder / f"{name}.out"
    out.write_text(log)
    if done.returncode != 0 or (error := FATAL.search(log)):
        line = error.group(0) if done.returncode == 0 else f"exit {done.returncode}"
        raise SimulationError(f"{path}: {line.strip()}")
    return figures(log, expect, out)


def figures(text, expect=(), where="log"):
    """{name: value} of every 'name = value' line of TEXT. Every name of EXPECT must be printed, in any case, and
    is returned as EXPECT spells it. A line of one whose value is not a finite number (nan, inf, garbled) fails
    as unparsed, where FIGURE alone would pass over it."""
    wanted = {name.lower(): name for name in expect}
    values = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        name = line.partition("=")[0].strip()
        if "=" in line and name.lower() in wanted:
            if not match or not math.isfinite(float(match[2])):
                raise SimulationError(f"{where}: unparsed line '{line.strip()}'")
            values[wanted[name.lower()]] = float(match[2])
        elif match:
            values[match[1]] = float(match[2])
    missing = [name for name in expect if name not in values]
    if missing:
        raise SimulationError(f"{where}: no figure for {', '.join(missing)}")
    return values
