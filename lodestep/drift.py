"""The step's drift inside one process over temperature and supply, and the residue of one trim code per process."""

import csv
import math
from dataclasses import dataclass
from pathlib import Path

from lodestep.corners import Corner

# A die has one MOS, resistor and capacitor corner; temperature and supply move inside it.
PROCESSES = {
    "tt": ("tt", "typ", "typ"),
    "ss": ("ss", "wcs", "wcs"),
    "ff": ("ff", "bcs", "bcs"),
    "ss_resbcs": ("ss", "bcs", "wcs"),
    "ff_reswcs": ("ff", "wcs", "bcs"),
    "sf": ("sf", "typ", "typ"),
    "fs": ("fs", "typ", "typ"),
}
TEMPS = (-40.0, 27.0, 125.0)
SUPPLIES = (1.08, 1.2, 1.32)
CODES = (0, 1, 2, 3)
STEP_DB = 4.0
ALLOCATION_DB = 0.15
COLUMNS = ("process", "temp", "vdd", "code", "centre_db")


class DriftError(ValueError):
    pass


@dataclass(frozen=True)
class Row:
    process: str
    temp: float
    vdd: float
    code: int
    centre_db: float  # mid-point of the step's lowest and highest value over 5 to 20 GHz


@dataclass(frozen=True)
class Result:
    process: str
    code: int         # the one code of the process, the one that keeps every point nearest 4 dB
    low_db: float     # least centre with that code
    high_db: float
    lsb_db: float     # largest step from that code to a neighbouring code at any point of the process

    @property
    def spread_db(self):
        return self.high_db - self.low_db

    @property
    def residue_db(self):
        return self.lsb_db / 2 + self.spread_db / 2


def name(process, temp, vdd):
    return f"{process}_{temp:g}C_{vdd:g}V"


def grid(processes=PROCESSES, temps=TEMPS, supplies=SUPPLIES):
    """Every corner of the drift study: each process at each temperature and supply."""
    return [Corner(name(process, temp, vdd), *PROCESSES[process][:1], vdd, temp, *PROCESSES[process][1:])
            for process in processes for temp in temps for vdd in supplies]


def rows_from(centres, processes=PROCESSES, temps=TEMPS, supplies=SUPPLIES, codes=CODES):
    """Rows from {corner name: {code: centre dB}} of a run over grid()."""
    rows = []
    for process in processes:
        for temp in temps:
            for vdd in supplies:
                by_code = centres.get(name(process, temp, vdd))
                if by_code is None:
                    raise DriftError(f"no run at {name(process, temp, vdd)}")
                rows += [Row(process, temp, vdd, code, float(by_code[code])) for code in codes]
    return rows


def write_table(rows, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for row in rows:
            writer.writerow([row.process, f"{row.temp:g}", f"{row.vdd:g}", row.code, f"{row.centre_db:.6f}"])


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise DriftError(f"{path} is missing")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or tuple(lines[0]) != COLUMNS:
        raise DriftError(f"{path}: header is not {','.join(COLUMNS)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise DriftError(f"{path}:{number}: {len(fields)} fields, not {len(COLUMNS)}")
        try:
            row = Row(fields[0], float(fields[1]), float(fields[2]), int(fields[3]), float(fields[4]))
        except ValueError as error:
            raise DriftError(f"{path}:{number}: {error}") from None
        if not all(math.isfinite(value) for value in (row.temp, row.vdd, row.centre_db)):
            raise DriftError(f"{path}:{number}: a value is not finite")
        rows.append(row)
    if not rows:
        raise DriftError(f"{path} holds no row")
    return rows


def analyse(rows, temps=TEMPS, supplies=SUPPLIES, codes=CODES):
    """{process: Result} of every process in ROWS; each must hold every temperature, supply and code once."""
    table = {}
    for row in rows:
        key = (row.process, row.temp, row.vdd, row.code)
        if key in table:
            raise DriftError(f"{row.process} at {row.temp:g} C, {row.vdd:g} V, code {row.code} is given twice")
        table[key] = row.centre_db
    processes = list(dict.fromkeys(row.process for row in rows))
    if not processes:
        raise DriftError("no row to analyse")

    results = {}
    for process in processes:
        points = [(temp, vdd) for temp in temps for vdd in supplies]
        for temp, vdd in points:
            for code in codes:
                if (process, temp, vdd, code) not in table:
                    raise DriftError(f"{process} has no run at {temp:g} C, {vdd:g} V with code {code}")

        def worst_error(code):
            return max(abs(table[process, temp, vdd, code] - STEP_DB) for temp, vdd in points)

        chosen = min(codes, key=lambda code: (worst_error(code), code))
        centres = [table[process, temp, vdd, chosen] for temp, vdd in points]
        neighbours = [code for code in (chosen - 1, chosen + 1) if code in codes]
        lsb = max(abs(table[process, temp, vdd, chosen] - table[process, temp, vdd, other])
                  for temp, vdd in points for other in neighbours)
        results[process] = Result(process, chosen, min(centres), max(centres), lsb)
    return results


def worst(results):
    """The result with the largest residue; the first given on a tie."""
    results = list(results.values() if isinstance(results, dict) else results)
    if not results:
        raise DriftError("no process to compare")
    return max(results, key=lambda result: result.residue_db)


def within(results, allocation=ALLOCATION_DB):
    """The worst result; raises DriftError naming every process whose residue exceeds ALLOCATION."""
    over = [result for result in (results.values() if isinstance(results, dict) else results)
            if result.residue_db > allocation]
    if over:
        raise DriftError("; ".join(f"{result.process}: residue {result.residue_db:.3f} dB (LSB {result.lsb_db:.3f},"
                                   f" spread {result.spread_db:.3f}) is past {allocation:g} dB" for result in over))
    return worst(results)


def plot(rows, results, path, title):
    import matplotlib

    matplotlib.use("Agg")
    from matplotlib import pyplot

    processes = list(results)
    columns = 4
    figure, axes = pyplot.subplots(math.ceil(len(processes) / columns), columns, figsize=(11, 5.5), sharey=True,
                                   squeeze=False)
    for axis, process in zip(axes.flat, processes):
        code = results[process].code
        for vdd in sorted({row.vdd for row in rows}):
            points = sorted((row.temp, row.centre_db) for row in rows
                            if row.process == process and row.vdd == vdd and row.code == code)
            axis.plot([temp for temp, _ in points], [centre for _, centre in points], "o-", label=f"{vdd:g} V")
        axis.set_title(f"{process}, code {code}", fontsize=9)
        axis.axhspan(STEP_DB - ALLOCATION_DB, STEP_DB + ALLOCATION_DB, color="0.92")
        axis.grid(True)
        axis.set_xlabel("temperature (C)", fontsize=8)
    for axis in axes[:, 0]:
        axis.set_ylabel("step centre, 5 to 20 GHz (dB)", fontsize=8)
    for axis in list(axes.flat)[len(processes):]:
        axis.axis("off")
    axes.flat[0].legend(fontsize=7)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=90, metadata={"Software": "lodestep.study (make study)"})
    pyplot.close(figure)
