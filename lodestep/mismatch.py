"""How the step's mismatch divides among the bit's devices, and the report of make mismatch.

Method: the kit's mismatch models take an instance parameter mm_ok, which at 0 holds that instance at its corner's
mean. Each group runs its own Monte Carlo with every device outside it masked, on the same seeds as the whole. A
sample's draws land on other devices once some are masked, so the shares add as variances over the samples, never
sample by sample; their root sum of squares must meet the whole's sigma within the sampling error."""

import csv
import math
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lodestep import bit, calibrate, corners, kit, netlist, runs, sparams

ROOT = Path(__file__).resolve().parent.parent
REPORT = ROOT / "doc" / "mismatch.md"
MISMATCHED = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "cap_cmim")  # the kit's devices that take mm_ok
LOOP_CELLS = ("att4db_loop", "att4db_replica")
SWITCH_CELLS = ("att4db_series", "att4db_shunt", "att4db_trim")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
GROUPS = ("loop", "switches", "passives")
# The loop's parts, by the instance name's start inside att4db_loop; the replica is its own cell
LOOP_PARTS = {"loads": "XMload", "pair": "XMin", "top resistors": "XRtop", "reference": "XRref"}
PARTS = ("replica", *LOOP_PARTS, "loop other")
FIGURES = ("rf_level_v", "step_centre_db")
COLUMNS = ("seed", *FIGURES)
AGREEMENT = 3.0  # standard errors of the variance sum within which the shares must meet the whole
SEEDS = {"tt": 120, "ss_cold": 60}


class MismatchError(ValueError):
    pass


# GROUPS AND MASKS

def labels(cell, instance, model):
    """The group and, inside the loop, the part of one kit device line in CELL."""
    if cell == "att4db_replica":
        return {"loop", "replica"}
    if cell == "att4db_loop":
        part = next((name for name, start in LOOP_PARTS.items() if instance.startswith(start)), "loop other")
        return {"loop", part}
    if model in MOS:
        return {"switches"}
    return {"passives"}


def model_of(fields):
    """The model or cell of an instance line: the last field before the first name=value."""
    names = [field for field in fields[1:] if "=" not in field]
    if not names:
        raise MismatchError(f"no model on the line '{' '.join(fields)}'")
    return names[-1]


def masked(text, keep):
    """TEXT with mm_ok=0 on every kit device that takes it and whose labels miss KEEP; None keeps every device."""
    unknown = set(keep or ()) - {*GROUPS, *PARTS}
    if unknown:
        raise MismatchError(f"no group {', '.join(sorted(unknown))}")
    out, cell, seen = [], None, 0
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            cell = fields[1]
        elif fields and fields[0].lower() == ".ends":
            cell = None
        elif fields and fields[0][0] in "XxMm" and cell is not None:
            model = model_of(fields)
            if model in MISMATCHED:
                seen += 1
                if keep is not None and not labels(cell, fields[0], model) & set(keep):
                    line += " mm_ok=0"
        out.append(line)
    if not seen:
        raise MismatchError("the schematic holds no device that takes mm_ok")
    return "\n".join(out) + "\n"


# ONE SAMPLE

def header(corner, seed, model):
    """The models of CORNER's mismatch sections with SEED, as signoff's header for one sample."""
    models = kit.kit().root / "libs.tech" / "ngspice" / "models"
    lines = [f"* {corner.name} sample {seed}, written by lodestep.mismatch",
             f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}_mismatch",
             f".lib {models / 'cornerRES.lib'} res_{corner.res}_mismatch",
             f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}_mismatch",
             f".include {models / 'diodes.lib'}",
             f".option seed={seed}", f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}",
             f'.include "{model}"']
    return "\n".join(lines) + "\n"


def sample(point, corner, seed, folder, keep=None, text=None, code=None):
    """{figure: value} of one sample: the RF level and the centre of the step over 5 to 20 GHz with CODE, by
    default the corner's code in calibration/trim_codes.csv."""
    # ngspice runs inside the folder, so every path in the deck is absolute
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    model = (netlist.CELLS / "ls_trace_model.spice").resolve()
    files = {"header": folder / "header.spice", "netlist": folder / "att4db_bit.spice"}
    files["header"].write_text(header(corner, seed, model))
    files["netlist"].write_text(masked(text or bit.schematic(point), keep))
    code = calibrate.code(corner.name) if code is None else code
    sweeps, values = bit.sp(point, corner, folder, codes=(code,), signoff=files)
    figures = sparams.figures(sweeps["reference", code], sweeps["attenuating", code])
    level = f"reference_{code}.xbit.rf_bias"
    if level not in values:
        raise MismatchError(f"{folder}: no operating point for {level}")
    return {"rf_level_v": values[level], "step_centre_db": (figures["step_min_db"] + figures["step_max_db"]) / 2}


# TABLES OF SAMPLES

def write_samples(rows, path):
    """ROWS, {seed: {figure: value}}, as a CSV with a header line."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for seed in sorted(rows):
            writer.writerow([seed, *(repr(rows[seed][name]) for name in FIGURES)])


def read_samples(path):
    """{seed: {figure: value}} of a CSV of write_samples; raises MismatchError on a missing or garbled line."""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split(",")) != COLUMNS:
        raise MismatchError(f"{path}: the first line is not {','.join(COLUMNS)}")
    rows = {}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            if len(fields) != len(COLUMNS):
                raise ValueError(f"{len(fields)} fields")
            seed, values = int(fields[0]), [float(field) for field in fields[1:]]
        except ValueError as error:
            raise MismatchError(f"{path} line {number}: {error}") from None
        if not all(math.isfinite(value) for value in values):
            raise MismatchError(f"{path} line {number}: a figure is not finite")
        if seed in rows:
            raise MismatchError(f"{path} line {number}: seed {seed} twice")
        rows[seed] = dict(zip(FIGURES, values))
    return rows


# STATISTICS

@dataclass(frozen=True)
class Share:
    name: str
    sigma: float
    count: int

    @property
    def variance_error(self):
        """Standard error of the sample variance of a normal population."""
        return self.sigma ** 2 * math.sqrt(2.0 / (self.count - 1))


@dataclass(frozen=True)
class Breakdown:
    whole: Share
    shares: tuple

    @property
    def root_sum(self):
        return math.sqrt(sum(share.sigma ** 2 for share in self.shares))

    @property
    def error(self):
        """Standard error of the shares' variance sum less the whole's variance."""
        return math.sqrt(sum(share.variance_error ** 2 for share in (self.whole, *self.shares)))

    @property
    def agrees(self):
        return abs(self.root_sum ** 2 - self.whole.sigma ** 2) <= AGREEMENT * self.error

    @property
    def largest(self):
        return max(self.shares, key=lambda share: share.sigma)


def sigma(rows, figure, seeds, name):
    """The sample sigma (N - 1) of FIGURE over SEEDS; raises MismatchError when a seed is missing."""
    missing = [seed for seed in seeds if seed not in rows]
    if missing:
        raise MismatchError(f"{name}: no sample of seed {', '.join(map(str, missing))}")
    if len(seeds) < 3:
        raise MismatchError(f"{name}: {len(seeds)} samples give no sampling error")
    values = np.array([rows[seed][figure] for seed in seeds])
    return Share(name, float(values.std(ddof=1)), len(seeds))


def breakdown(whole, parts, figure, seeds=None):
    """The Breakdown of FIGURE: WHOLE and each of PARTS, {name: rows}, over the same SEEDS (the whole's)."""
    seeds = sorted(whole) if seeds is None else list(seeds)
    if not parts:
        raise MismatchError("no share to add up")
    return Breakdown(sigma(whole, figure, seeds, "whole"),
                     tuple(sigma(rows, figure, seeds, name) for name, rows in parts.items()))


def slope(rows, seeds=None):
    """The least-squares slope of the step's centre against the RF level, in dB/V."""
    seeds = sorted(rows) if seeds is None else list(seeds)
    level = np.array([rows[seed]["rf_level_v"] for seed in seeds])
    centre = np.array([rows[seed]["step_centre_db"] for seed in seeds])
    if len(seeds) < 3 or np.ptp(level) == 0:
        raise MismatchError("the RF level does not vary over the samples")
    return float(np.polyfit(level, centre, 1)[0])


# RUNS

def seeds(count):
    return tuple(range(1, count + 1))


def _one(job):
    point, corner_name, seed, keep, folder, code = job
    return seed, sample(point, corners.by_name(corner_name), seed, folder, keep, code=code)


def run_group(point, corner, name, keep, count, folder, jobs, code=None):
    """{seed: figures} of one group over seeds 1 to COUNT at CORNER, each sample in a folder of its own."""
    folder = Path(folder) / corner / name.replace(" ", "_")
    work = [(point, corner, seed, keep, folder / f"seed_{seed}", code) for seed in seeds(count)]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        rows = dict(pool.map(_one, work))
    write_samples(rows, folder / "samples.csv")
    return rows


def main(folder="build/mismatch", jobs="4", counts=None):
    counts = counts or SEEDS
    point = bit.load()
    tables = {}
    for corner, count in counts.items():
        runs = {"whole": None, **{name: (name,) for name in (*GROUPS, *PARTS)}}
        tables[corner] = {name: run_group(point, corner, name, keep, count, folder, int(jobs))
                          for name, keep in runs.items()}
    missed = write_report(tables, counts)
    for corner, name in missed:
        print(f"{corner}: the shares of the {name} miss the whole beyond the sampling error", file=sys.stderr)
    return 1 if missed else 0


def write_report(tables, counts, path=REPORT):
    """Writes the report; returns (corner, breakdown) of each breakdown whose shares miss the whole."""
    sections, missed = [], []
    for corner, rows in tables.items():
        whole = rows["whole"]
        step = breakdown(whole, {name: rows[name] for name in GROUPS}, "step_centre_db")
        level = breakdown(whole, {name: rows[name] for name in GROUPS}, "rf_level_v")
        loop = breakdown(rows["loop"], {name: rows[name] for name in PARTS}, "rf_level_v")
        found = slope(whole)
        sections.append({"corner": corner, "count": counts[corner], "step": step, "level": level, "loop": loop,
                         "slope": found, "estimate": abs(found) * level.whole.sigma})
        missed += [(corner, name) for name, result in (("step centre", step), ("RF level", level), ("loop", loop))
                   if not result.agrees]
    text = netlist.render("mismatch.md.j2", sections=sections, commit=runs.commit(), agreement=AGREEMENT)
    Path(path).write_text(text.lstrip())
    return missed


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
