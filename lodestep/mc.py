"""Monte Carlo of the sp bench through signoff sim, its statistics, and the report of make mc."""

import csv
import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from lodestep import netlist, runs, spice

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/att4db_bit.toml"
RUNS = ROOT / "build" / "signoff" / "att4db_bit.sim.sp" / "spec"
REPORT = ROOT / "doc" / "mc.md"
HISTOGRAM = ROOT / "doc" / "mc" / "step.png"
FIGURES = ("step_min_db", "step_max_db", "rf_level_v")
ROWS = {"step_mc_min": "step_min_db", "step_mc_max": "step_max_db"}  # the specification's rows on the figures
WINDOW = (3.5, 4.5)
TOLERANCE = 1e-9  # dB; both sides work from the same printed figures


class McError(ValueError):
    pass


# SAMPLES

def samples(folder, corner, count):
    """{figure: array} over samples 1 to COUNT of CORNER, from each run's printed figures in FOLDER."""
    if count < 2:
        raise McError(f"{count} samples give no sigma")
    found = {name: [] for name in FIGURES}
    for number in range(1, count + 1):
        log = Path(folder) / "sp" / f"{corner}_sample_{number}" / "command.log"
        if not log.is_file():
            raise McError(f"{log} is missing")
        values = spice.figures(log.read_text())
        for name in FIGURES:
            if name not in values:
                raise McError(f"{log}: no figure {name}")
            if not math.isfinite(values[name]):
                raise McError(f"{log}: {name} is {values[name]}")
            found[name].append(values[name])
    arrays = {name: np.array(values) for name, values in found.items()}
    arrays["step_centre_db"] = (arrays["step_min_db"] + arrays["step_max_db"]) / 2
    return arrays


def statistics(values):
    """Mean, sigma (of a sample, N - 1), and the mean less and plus 3 sigma."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise McError("statistics need at least two values")
    mean, sigma = float(values.mean()), float(values.std(ddof=1))
    return {"mean": mean, "sigma": sigma, "low": mean - 3 * sigma, "high": mean + 3 * sigma,
            "least": float(values.min()), "greatest": float(values.max()),
            "outside": int(np.sum((values < WINDOW[0]) | (values > WINDOW[1])))}


# SIGNOFF'S TABLE

def signoff_table(folder, corner):
    """{row: (mean less 3 sigma, mean plus 3 sigma)} of the step's Monte Carlo rows in signoff's values.csv."""
    path = Path(folder) / "values.csv"
    if not path.is_file():
        raise McError(f"{path} is missing")
    with open(path, newline="") as handle:
        records = list(csv.DictReader(handle))
    found = {}
    for row in ROWS:
        values = []
        for record in records:
            if record.get("row") == row and record.get("where", "").startswith(f"{corner}, 3sigma"):
                try:
                    values.append(float(record["value"]))
                except (TypeError, ValueError):
                    raise McError(f"{path}: {row} value {record.get('value')!r} is not a number") from None
        if len(values) != 2:
            raise McError(f"{path}: {len(values)} values of {row} at {corner}, expected its two 3 sigma edges")
        found[row] = (min(values), max(values))
    return found


def held(stats, table, tolerance=TOLERANCE):
    """Raises McError when the report's 3 sigma edges differ from signoff's for the same run."""
    for row, figure in ROWS.items():
        ours = (stats[figure]["low"], stats[figure]["high"])
        theirs = table[row]
        for edge, mine, given in zip(("mean less 3 sigma", "mean plus 3 sigma"), ours, theirs):
            if abs(mine - given) > tolerance:
                raise McError(f"{row}: {edge} {mine:.6f} dB here, {given:.6f} dB in signoff's table")


# RUN

def simulate(corner, count):
    command = ["signoff", "sim", CONFIG, "sp", "--corner", corner, "--schematic", "--samples", str(count)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (ROOT / "build").mkdir(exist_ok=True)
    (ROOT / "build" / "mc.log").write_text(done.stdout + done.stderr)
    # signoff sim exits 1 when a row is missed, which the step's Monte Carlo rows may be; a run that measured
    # nothing, or ended some other way, fails
    lines = done.stdout.strip().splitlines()
    unmeasured = [line for line in lines if "not measured" in line]
    if done.returncode not in (0, 1) or unmeasured or not lines or not lines[-1].startswith("Not a sign-off"):
        reason = unmeasured[0] if unmeasured else f"exit {done.returncode}"
        raise McError(f"{' '.join(command)}: {reason}; see build/mc.log")


def plot(values, stats, corner, count, label, path=HISTOGRAM):
    from matplotlib import pyplot

    figure, axis = pyplot.subplots(figsize=(6, 3.2))
    for name, colour in (("step_min_db", "tab:blue"), ("step_max_db", "tab:orange")):
        axis.hist(values[name], bins=30, alpha=0.6, color=colour, label=name)
        for edge in ("low", "high"):
            axis.axvline(stats[name][edge], color=colour, linestyle="--", linewidth=0.8)
    for edge in WINDOW:
        axis.axvline(edge, color="k", linewidth=1.0)
    axis.set_xlabel("step over 5 to 20 GHz (dB)")
    axis.set_ylabel("samples")
    axis.legend(fontsize=7)
    axis.set_title(f"att4db_bit schematic, {corner}, {count} samples: make mc, commit {label}", fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90, metadata={"Software": "lodestep.mc (make mc)"})
    pyplot.close(figure)


def main(count="300", corner="tt"):
    count = int(count)
    try:
        simulate(corner, count)
        values = samples(RUNS, corner, count)
        stats = {name: statistics(values[name]) for name in values}
        held(stats, signoff_table(RUNS, corner))
    except McError as error:
        sys.exit(f"make mc: {error}")
    label = runs.commit()
    plot(values, stats, corner, count, label)
    lowest = int(np.argmin(values["rf_level_v"])) + 1
    REPORT.write_text(netlist.render("mc.md.j2", stats=stats, corner=corner, count=count, commit=label,
                                     window=WINDOW, picture=HISTOGRAM.relative_to(REPORT.parent), lowest=lowest,
                                     lowest_values={name: values[name][lowest - 1] for name in values}))
    for name in values:
        print(f"{name}: mean {stats[name]['mean']:.4f}, sigma {stats[name]['sigma']:.4f}, "
              f"3 sigma edges {stats[name]['low']:.4f} to {stats[name]['high']:.4f}")
    print(f"wrote {REPORT.relative_to(ROOT)} and {HISTOGRAM.relative_to(ROOT)}")


if __name__ == "__main__":
    main(*sys.argv[1:])
