"""The bit's AC bench over many corners at once, and what the reports of make study, calibrate, mismatch and mc share."""

import os
import subprocess
from concurrent.futures import ProcessPoolExecutor
from dataclasses import replace
from pathlib import Path

from lodestep import bit, sizing, sparams

ROOT = Path(__file__).resolve().parent.parent


def jobs():
    return max(1, int(os.environ.get("JOBS") or os.cpu_count() or 1))


def commit():
    """The short hash of HEAD, and whether a tracked file outside doc/ differs from it. The reports and their
    pictures in doc/ are what the runs write, so a stage that follows another in one make study stays clean."""
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if done.returncode != 0:
        return "no commit"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".", ":(exclude)doc"],
                           cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return done.stdout.strip() + (" with uncommitted changes" if dirty else "")


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


# AC BENCH OVER CORNERS

def _ac(arguments):
    point, corner, folder, codes, text = arguments
    sweeps = bit.ac(point, corner, folder, codes=codes, text=text)
    return corner.name, {code: sparams.figures(sweeps["reference", code], sweeps["attenuating", code])
                         for code in codes}, sweeps


def evaluate(point, corner_list, folder, codes=bit.CODES, cap=None, text=None):
    """{corner: {code: figures}} and {corner: sweeps} of POINT; CAP overrides every corner's capacitor corner,
    and TEXT runs another schematic in place of the design point's."""
    folder = Path(folder)
    work = []
    for corner in corner_list:
        run = corner if cap is None else replace(corner, cap=cap)
        work.append((point, run, folder / f"{corner.name}{'' if cap is None else '_cap' + cap}", tuple(codes), text))
    with ProcessPoolExecutor(min(jobs(), len(work))) as pool:
        done = list(pool.map(_ac, work))
    return {name: figures for name, figures, _ in done}, {name: sweeps for name, _, sweeps in done}


def centre(figures):
    return (figures["step_min_db"] + figures["step_max_db"]) / 2


def corner_code(by_code):
    """The code whose step is centred best on the specification's 4 dB; the lower code on a tie."""
    return min(sorted(by_code), key=lambda code: abs(centre(by_code[code]) - sizing.STEP_DB))
