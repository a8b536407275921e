"""The bit's extraction without its wiring against the schematic at tt: sp figures, RF level, P1dB and stress."""

import argparse
import math
import sys
from pathlib import Path

from lodestep import bit, calibrate, command, corners, extract, netlist, p1db, runs, sparams

ROOT = Path(__file__).resolve().parent.parent
FOLDER = ROOT / "build" / "extract_check"
REPORT = ROOT / "doc" / "extraction.md"
CORNER = "tt"
BENCHES = ("sp", "p1db")
STRESS_POWERS = (-10.0, p1db.STRESS_DBM)

# Largest difference allowed, by the figure's unit; a count or a flag must be equal
TOLERANCES = {"_db": 0.01, "_deg": 0.1, "_v": 0.5e-3, "_dbm": 0.01, "_ma_per_um": 1e-3, "_compressed": 0.0,
              "_code": 0.0}


class CompareError(RuntimeError):
    pass


def tolerance(name):
    for suffix in sorted(TOLERANCES, key=len, reverse=True):
        if name.endswith(suffix):
            return TOLERANCES[suffix]
    raise CompareError(f"{name} has no unit that the comparison knows")


def rows(schematic, extracted):
    """[(figure, schematic, extraction, difference, tolerance)] over every figure of both; a figure that one
    side lacks, or that is not a finite number, fails."""
    if set(schematic) != set(extracted):
        missing = sorted(set(schematic) ^ set(extracted))
        raise CompareError(f"{', '.join(missing)} measured on one netlist only")
    found = []
    for name in sorted(schematic):
        first, second = schematic[name], extracted[name]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in (first, second)):
            raise CompareError(f"{name}: {first!r} on the schematic, {second!r} on the extraction")
        found.append((name, first, second, second - first, tolerance(name)))
    return found


def past(found):
    """The rows whose difference lies past their tolerance."""
    return [row for row in found if abs(row[3]) > row[4]]


def held(found):
    missed = past(found)
    if missed:
        raise CompareError("; ".join(f"{name} differs by {gap:.4g} (allowed {allowed:g})"
                                     for name, _, _, gap, allowed in missed))


# BENCHES

def sp_figures(point, corner, folder, code, text=None, names=None):
    sweeps, values = bit.sp(point, corner, folder, codes=(code,), text=text, names=names)
    figures = sparams.figures(sweeps["reference", code], sweeps["attenuating", code])
    for state in bit.STATES:
        key = f"{state}_{code}.{bit.LEVEL}"
        if key not in values:
            raise CompareError(f"{folder}: no operating point for {key}")
        figures[f"rf_level_{state}_v"] = values[key]
    return figures


def p1db_figures(point, corner, folder, code, text=None, names=None):
    results = [p1db.measure(point, corner, state, code, Path(folder) / state, powers=STRESS_POWERS, text=text,
                            names=names) for state in bit.STATES]
    return command.p1db_figures(results, code)


MEASURES = {"sp": sp_figures, "p1db": p1db_figures}


def compare(text, folder=FOLDER, benches=BENCHES, point=None, corner=CORNER):
    """[rows] of the extraction TEXT against the schematic at CORNER with the process's trim code."""
    point = point or bit.load()
    corner = corners.by_name(corner)
    code = calibrate.code(corner.name)
    names = extract.names(extract.nets_of(text), point)
    folder = Path(folder)
    found = []
    for bench in benches:
        if bench not in MEASURES:
            raise CompareError(f"no bench {bench}; the benches are {', '.join(MEASURES)}")
        measure = MEASURES[bench]
        schematic = measure(point, corner, folder / bench / "schematic", code)
        extracted = measure(point, corner, folder / bench / "extracted", code, text, names)
        found += rows(schematic, extracted)
    return found


def report(found, benches, code, path=REPORT):
    text = netlist.render("extraction.md.j2", rows=found, missed=past(found), benches=benches, corner=CORNER,
                          code=code, commit=runs.commit(), powers=STRESS_POWERS)
    Path(path).write_text(text)


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m lodestep.extract_check")
    parser.add_argument("netlist", nargs="?", default=str(extract.OUT))
    parser.add_argument("--benches", default=",".join(BENCHES))
    parser.add_argument("--report", help="write the report here (make extract-check: doc/extraction.md)")
    options = parser.parse_args(arguments)
    path = Path(options.netlist)
    if not path.is_file():
        sys.exit(f"lodestep.extract_check: {path} is missing; make extract writes it")
    benches = tuple(bench for bench in options.benches.split(",") if bench)
    try:
        found = compare(path.read_text(), FOLDER, benches)
    except (CompareError, extract.ExtractError) as error:
        sys.exit(f"lodestep.extract_check: {error}")
    except command.FAILURES as error:
        sys.exit(f"lodestep.extract_check: a bench failed: {error}")
    if options.report:
        report(found, benches, calibrate.code(CORNER), options.report)
    print(runs.markdown(("figure", "schematic", "extraction", "difference", "allowed"),
                        [(name, f"{first:.6g}", f"{second:.6g}", f"{gap:.3g}", f"{allowed:g}")
                         for name, first, second, gap, allowed in found]))
    try:
        held(found)
    except CompareError as error:
        sys.exit(f"lodestep.extract_check: the extraction is past the schematic: {error}")
    print(f"extraction without wiring within every tolerance of the schematic at {CORNER}")


if __name__ == "__main__":
    main()
