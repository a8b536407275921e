"""The sp and p1db command benches that signoff runs on att4db_bit, once for each corner and sample."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from lodestep import bit, calibrate, corners, p1db, sparams
from lodestep.calibrate import CalibrationError
from lodestep.checks import CheckError
from lodestep.flat import NetlistError
from lodestep.p1db import StressError, WaveformError
from lodestep.sparams import SweepError
from lodestep.spice import SimulationError

FAILURES = (CalibrationError, CheckError, NetlistError, SimulationError, StressError, SweepError, WaveformError,
            ValueError, KeyError, OSError)
SP_FIGURES = ("step_min_db", "step_max_db", "il_ref_max_db", "phase_err_max_deg", "phase_err_25g_max_deg",
              "rl_in_ref_min_db", "rl_out_ref_min_db", "rl_in_att_min_db", "rl_out_att_min_db",
              "step_untrimmed_min_db", "step_untrimmed_max_db", "rf_level_v", "trim_code")
P1DB_FIGURES = ("p1db_ref_dbm", "p1db_att_dbm", "p1db_ref_compressed", "p1db_att_compressed", "p1db_min_dbm",
                "oxide_max_v", *p1db.RATINGS, "trim_code")


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Setting:
    corner: corners.Corner
    folder: Path
    signoff: dict  # header and netlist, the paths that signoff gives


def setting(environ=None):
    """The corner and files of this run, from the SIGNOFF_ variables; raises BenchError when one is off."""
    environ = os.environ if environ is None else environ
    names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS", "SIGNOFF_DIR", "SIGNOFF_HEADER",
             "SIGNOFF_NETLIST")
    missing = [name for name in names if not environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set: the bench runs under signoff")
    name = environ["SIGNOFF_CORNER"]
    try:
        corner = corners.by_name(name)
    except KeyError:
        raise BenchError(f"corner {name} is not a corner of the specification") from None

    # The corner that signoff simulates must be the one whose trim code the bench takes
    try:
        given = {"vdd": float(environ["SIGNOFF_VDD"]), "temp": float(environ["SIGNOFF_TEMP"])}
    except ValueError as error:
        raise BenchError(f"corner {name}: {error}") from None
    for key, value in given.items():
        if not math.isclose(value, getattr(corner, key), rel_tol=1e-9, abs_tol=1e-12):
            raise BenchError(f"corner {name}: SIGNOFF_{key.upper()} = {value:g}, the specification's {getattr(corner, key):g}")
    for key in ("process", "res", "cap"):
        value = environ.get(f"SIGNOFF_{key.upper()}", getattr(corner, key))
        if value != getattr(corner, key):
            raise BenchError(f"corner {name}: SIGNOFF_{key.upper()} = {value}, the specification's {getattr(corner, key)}")

    files = {"header": Path(environ["SIGNOFF_HEADER"]), "netlist": Path(environ["SIGNOFF_NETLIST"])}
    for path in files.values():
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return Setting(corner, Path(environ["SIGNOFF_DIR"]), files)


# SP

def sp_figures(sweeps, values, code, power_on):
    """The sp figures of the specification: every row with the process's CODE, the untrimmed rows with the
    POWER_ON code, and the attenuating state's return loss the worse of the two."""
    trimmed = sparams.figures(sweeps["reference", code], sweeps["attenuating", code])
    untrimmed = sparams.figures(sweeps["reference", power_on], sweeps["attenuating", power_on])
    figures = dict(trimmed)
    figures["step_untrimmed_min_db"] = untrimmed["step_min_db"]
    figures["step_untrimmed_max_db"] = untrimmed["step_max_db"]
    for name in ("rl_in_att_min_db", "rl_out_att_min_db"):
        figures[name] = min(trimmed[name], untrimmed[name])
    level = f"reference_{code}.xbit.rf_bias"
    if level not in values:
        raise BenchError(f"no operating point for {level}")
    figures["rf_level_v"] = values[level]
    figures["trim_code"] = code
    return figures


def sp(run, table=None):
    point = bit.load()
    code = calibrate.code(run.corner.name, table or calibrate.TABLE)
    power_on = point["trim"]["power_on"]
    sweeps, values = bit.sp(point, run.corner, run.folder / "sp", codes=tuple(sorted({code, power_on})),
                            signoff=run.signoff)
    return sp_figures(sweeps, values, code, power_on)


# P1DB

def p1db_figures(results, code):
    """The p1db figures from the two states' Compression RESULTS: each state's P1dB (the highest power swept
    where it did not compress), the lower of the two, and the worst stress of either state at 5 dBm."""
    by_state = {result.state: result for result in results}
    if sorted(by_state) != sorted(bit.STATES) or len(results) != len(bit.STATES):
        raise BenchError(f"expected one result in each of {', '.join(bit.STATES)}, got {[r.state for r in results]}")
    reference, attenuating = by_state["reference"], by_state["attenuating"]
    figures = {"p1db_ref_dbm": reference.p1db_dbm, "p1db_att_dbm": attenuating.p1db_dbm,
               "p1db_ref_compressed": int(reference.compressed), "p1db_att_compressed": int(attenuating.compressed),
               "p1db_min_dbm": p1db.worst(results).p1db_dbm}

    figures["oxide_max_v"] = max(result.stress.worst[1] for result in results)
    for rating in p1db.RATINGS:
        worst = []
        for result in results:
            values = result.stress.rated.get(rating)
            if not values:
                raise BenchError(f"{result.state}: no {rating} recorded")
            worst.append(max(values.values()))
        figures[rating] = max(worst)
    figures["trim_code"] = code
    return figures


def compression(run, powers=p1db.POWERS, table=None):
    point = bit.load()
    code = calibrate.code(run.corner.name, table or calibrate.TABLE)
    results = [p1db.measure(point, run.corner, state, code, run.folder / "p1db" / state, powers=powers,
                            signoff=run.signoff) for state in bit.STATES]
    return p1db_figures(results, code)


def stress_held(figures):
    """Raises BenchError when the oxide or a rated figure of the p1db bench lies past its limit.

    signoff 1.6c's goals see only the figures of spec rows, so the bench itself fails a run that overstresses a
    device, after printing every figure."""
    limits = {"oxide_max_v": p1db.STRESS_LIMIT, **p1db.RATINGS}
    over = [f"{name} = {figures[name]:.4g}, over {limit:g}" for name, limit in limits.items() if figures[name] > limit]
    if over:
        raise BenchError("at 5 dBm " + "; ".join(over))


# PRINTING

def report(figures, names, out=None):
    """Prints NAMES of FIGURES as 'name = value'; raises BenchError on a missing or unreadable figure."""
    out = out or sys.stdout
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"no figure {', '.join(missing)}")
    lines = []
    for name in names:
        value = figures[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise BenchError(f"{name} = {value!r} is not a finite number")
        lines.append(f"{name} = {value:.6g}")
    out.write("\n".join(lines) + "\n")


BENCHES = {"sp": (sp, SP_FIGURES, None), "p1db": (compression, P1DB_FIGURES, stress_held)}


def main(argv=None, environ=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: benches/BENCH.py with BENCH one of {', '.join(BENCHES)}", file=sys.stderr)
        return 2
    bench, names, held = BENCHES[argv[0]]
    try:
        run = setting(environ)
        figures = bench(run)
        report(figures, names)
        if held:
            held(figures)
    except (BenchError, *FAILURES) as error:
        print(f"{argv[0]}: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    return 0
