"""The replica loop inside the bit on a netlist of its own beside the schematic's, and the report of make loop-pex."""

import shutil
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lodestep import bit, calibrate, checks, corners, flat, loop, mismatch, netlist, runs, spice
from lodestep.primitives import att4db_loop, rf_switch

ROOT = Path(__file__).resolve().parent.parent
EXTRACTED = ROOT / "build" / "extracted" / "att4db_loop.spice"
REPORT = ROOT / "doc" / "loop_pex.md"
FOLDER = ROOT / "build" / "loop_pex"
LOOP = "att4db_loop"
CELLS = (LOOP, "att4db_replica")  # the schematic's loop, which the given netlist replaces
COLUMNS = ("schematic", "extracted")
MC_CORNER = "tt"
SEEDS = mismatch.seeds(30)
ELEMENT_NODES = {"r": 2, "c": 2, "l": 2, "d": 2, "m": 4}  # node count of a primitive element, by its letter
STAND_IN_TITLE = "* stand-in for the extraction of att4db_loop: the schematic's loop flattened, isolbox lines left out"

# NODE TABLE
# The extraction's name of each node inside the loop that the benches read, by the schematic's name. signoff
# extracts the loop flat and keeps the schematic's net names where they match, so a net inside an instance
# (x1/n) becomes x1_n. Edit the right-hand side when the extraction names a node otherwise.
NODES = {
    "sense": "sense",
    "ref": "ref",
    "gate": "gate",
    "tail": "tail",
    "mirror": "mirror",
    "pbias": "pbias",
    "xreplica0.nring": "xreplica0_nring",
    "xreplica1.nring": "xreplica1_nring",
}


# THE GIVEN NETLIST

@dataclass
class Subckt:
    name: str
    ports: tuple
    elements: list = field(default_factory=list)  # (line number, words)


def statements(text):
    """(line number, words) of every line of TEXT with its continuation lines joined, comments left out."""
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not found:
                raise loop.LoopError(f"line {number}: a continuation line with nothing before it")
            found[-1][1].extend(word for word in [words[0][1:], *words[1:]] if word)
            continue
        found.append((number, words))
    return found


def subckts(text, where):
    """{name: Subckt} of TEXT, names in lower case; a line outside a subckt other than .end fails."""
    found, current = {}, None
    for number, words in statements(text):
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise loop.LoopError(f"{where} line {number}: unparsed line '{' '.join(words)}'")
            current = Subckt(words[1].lower(), tuple(word.lower() for word in words[2:] if "=" not in word))
            if current.name in found:
                raise loop.LoopError(f"{where} line {number}: subckt {current.name} a second time")
            found[current.name] = current
        elif keyword == ".ends":
            if current is None:
                raise loop.LoopError(f"{where} line {number}: .ends outside a subckt")
            current = None
        elif current is not None:
            current.elements.append((number, words))
        elif keyword != ".end":
            raise loop.LoopError(f"{where} line {number}: '{' '.join(words)}' lies outside a subckt")
    if current is not None:
        raise loop.LoopError(f"{where}: subckt {current.name} has no .ends")
    return found


def model_of(words):
    return [word for word in words[1:] if "=" not in word][-1].lower()


def nets(cell, where):
    """Every net of CELL's ports and element lines, in lower case; an element it cannot read fails."""
    found = set(cell.ports)
    for number, words in cell.elements:
        letter = words[0][0].lower()
        plain = [word.lower() for word in words[1:] if "=" not in word]
        count = len(plain) - 1 if letter == "x" else ELEMENT_NODES.get(letter)
        if count is None or count < 1 or len(plain) < count:
            raise loop.LoopError(f"{where} line {number}: unparsed line '{' '.join(words)}'")
        found.update(plain[:count])
    return found


def has_node(cells, node, where):
    """Whether NODE, a net of att4db_loop or a path through its instances (xreplica0.nring), is there."""
    *path, net = node.lower().split(".")
    cell = cells[LOOP]
    for instance in path:
        line = next((words for _, words in cell.elements if words[0].lower() == instance), None)
        if line is None or model_of(line) not in cells:
            return False
        cell = cells[model_of(line)]
    return net in nets(cell, where) and (not path or net not in cell.ports)


def isolbox_count(cells, name):
    count = 0
    for _, words in cells[name].elements:
        if words[0][0].lower() == "x":
            model = model_of(words)
            count += 1 if model == "isolbox" else isolbox_count(cells, model) if model in cells else 0
    return count


def replica_box():
    """(l, w) in um of a replica's isolbox, as rf_switch draws it."""
    values = rf_switch.schematic(**{**rf_switch.PARAMS, **bit.REPLICA, "tied": True})
    return values["box_length"], values["box_width"]


def split_cells(text, names):
    """(TEXT without the subckts NAMES, those subckts' lines)."""
    kept, taken, inside = [], [], False
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() in names:
            inside = True
        (taken if inside else kept).append(line)
        if inside and words and words[0].lower() == ".ends":
            inside = False
    return "\n".join(kept) + "\n", "\n".join(taken) + "\n"


def bit_netlist(point, text, nodes, where):
    """The bit's loop.Netlist with the loop of TEXT in place of the schematic's, and NODES its node table. A loop
    without isolbox lines gets each replica's back, between RFS (the replica's tied well) and its nBuLay node."""
    cells = subckts(text, where)
    if LOOP not in cells:
        raise loop.LoopError(f"{where}: no subckt {LOOP}")
    expected = tuple(port.lower() for port in att4db_loop.PORTS)
    if cells[LOOP].ports != expected:
        raise loop.LoopError(f"{where}: {LOOP} has the ports {' '.join(cells[LOOP].ports)}, the bit places it with"
                             f" {' '.join(expected)}")
    closed, _ = split_cells(bit.schematic(point), CELLS)
    opened, _ = split_cells(bit.schematic(point, split=True), CELLS)
    if clash := sorted(set(cells) & set(flat.subcircuits(closed))):
        raise loop.LoopError(f"{where}: subckt {', '.join(clash)} is the bit's own")
    for cell in cells.values():
        nets(cell, where)

    inner = loop.inner_nodes(point)
    for node in inner:
        if node not in nodes:
            raise loop.LoopError(f"the node table has no entry for {node}")
        if not has_node(cells, nodes[node], where):
            raise loop.LoopError(f"{where}: {LOOP} has no node {nodes[node]} (the schematic's {node})")

    replicas = point["loop"]["replicas"]
    found = isolbox_count(cells, LOOP)
    if found == 0:
        length, width = replica_box()
        names = {words[0].lower() for _, words in cells[LOOP].elements}
        for k in range(replicas):
            nring = nodes[f"xreplica{k}.nring"]
            if "." in nring:
                raise loop.LoopError(f"{where}: the isolbox of replica {k} needs its nBuLay node {nring} in {LOOP}")
            if f"xd{k}" in names:
                raise loop.LoopError(f"{where}: {LOOP} already holds an element XD{k}")
            cells[LOOP].elements.append((0, [f"XD{k}", "RFS", nring, "VSS", "isolbox", f"l={length}u", f"w={width}u"]))
    elif found != replicas:
        raise loop.LoopError(f"{where}: {LOOP} holds {found} isolbox devices, the loop has {replicas} replicas")

    lines = [f"* {LOOP} from {where}"]
    for cell in cells.values():
        lines += [f".subckt {cell.name} {' '.join(cell.ports)}", *(" ".join(words) for _, words in cell.elements),
                  f".ends {cell.name}"]
    given = "\n".join(lines) + "\n"
    return loop.Netlist(closed + given, opened + given, {node: nodes[node] for node in inner})


def feed_nodes(text, where, replicas):
    """{xreplicaK.nring: node} of a flat loop whose nBuLay nodes carry the extractor's own names, found as the far
    ends of the feed resistors from VDD (rhigh at rf_switch's feed length), in name order. Empty when the loop
    names them as the schematic does. With wiring R the VDD end is a node of VDD's own network (VDD__...)."""
    from lodestep.primitives import rf_switch

    cells = subckts(text, where)
    if LOOP not in cells or all(has_node(cells, NODES[f"xreplica{k}.nring"], where) for k in range(replicas)):
        return {}
    feed = f"l={rf_switch.PARAMS['feed_length']:g}u"
    def supply(node):
        return node == "vdd" or node.startswith("vdd__")

    found = sorted({nodes[1] if supply(nodes[0]) else nodes[0]
                    for _, words in cells[LOOP].elements
                    for nodes in [[word.lower() for word in words[1:3]]]
                    if len(words) > 4 and words[4].lower() == "rhigh" and feed in words
                    and supply(nodes[0]) != supply(nodes[1])})
    if len(found) != replicas:
        raise loop.LoopError(f"{where}: {len(found)} feed resistors from VDD in {LOOP}, the loop has {replicas} "
                             f"replicas")
    return {f"xreplica{k}.nring": node for k, node in enumerate(found)}


def schematic_loop(point):
    """The schematic's own loop, as a netlist given to bit_netlist, and its node table."""
    _, text = split_cells(bit.schematic(point), CELLS)
    return text, {node: node for node in loop.inner_nodes(point)}


def stand_in(point):
    """The schematic's loop flattened as the extraction will be, without its isolbox lines."""
    text, _ = schematic_loop(point)
    return STAND_IN_TITLE + "\n" + flat.flattened(text, LOOP, leave_out=("isolbox",))


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise loop.LoopError(f"{path} is missing")
    return path.read_text()


# BENCHES

@dataclass(frozen=True)
class Job:
    column: str
    bench: str    # op, gain, startup or mc
    corner: str
    code: int
    state: str = "reference"
    seed: int = 0

    @property
    def where(self):
        name = {"gain": f"gain_{self.state}", "mc": f"mc/seed_{self.seed}"}.get(self.bench, self.bench)
        return Path(self.column) / self.corner / name

    @property
    def title(self):
        detail = {"gain": f", {self.state}", "mc": f", seed {self.seed}"}.get(self.bench, "")
        return f"{self.column} {self.bench} at {self.corner}{detail}"


def run(arguments):
    """(job, figures) of one job, or (job, the error's text)."""
    job, cell, point, folder = arguments
    folder = Path(folder) / job.where
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)
    corner = corners.by_name(job.corner)
    try:
        if job.bench == "op":
            values = loop.operating_point(point, corner, folder, job.state, job.code, cell)
            return job, {"rf_level_v": values["xbit.rf_bias"]}
        if job.bench == "gain":
            crossing, margin = loop.gain(point, corner, folder, job.state, job.code, cell).margin()
            return job, {"crossing_hz": crossing, "margin_deg": margin}
        if job.bench == "startup":
            times, level = loop.startup(point, corner, folder, job.state, job.code, cell)
            return job, {"times": times, "level": level}
        header = folder / "header.spice"
        header.write_text(mismatch.header(corner, job.seed, (netlist.CELLS / "ls_trace_model.spice").resolve()))
        values = loop.operating_point(point, corner, folder, job.state, job.code, cell, header)
        return job, {"rf_level_v": values["xbit.rf_bias"]}
    except (loop.LoopError, checks.CheckError, spice.SimulationError) as error:
        return job, f"{type(error).__name__}: {error}"


def plan(column, codes):
    """Every job of COLUMN, CODES being {corner: trim code}."""
    jobs = []
    for corner, code in codes.items():
        jobs += [Job(column, "op", corner, code), Job(column, "startup", corner, code)]
        jobs += [Job(column, "gain", corner, code, state) for state in bit.STATES]
    return jobs + [Job(column, "mc", MC_CORNER, codes[MC_CORNER], seed=seed) for seed in SEEDS]


def simulate(point, cells, codes, folder, workers):
    """{job: figures or error} of every job of each column of CELLS, {column: loop.Netlist}."""
    work = [(job, cell, point, folder) for column, cell in cells.items() for job in plan(column, codes)]
    with ProcessPoolExecutor(max(1, workers)) as pool:
        return dict(pool.map(run, work))


# FIGURES AND LIMITS

def keys(name, order):
    """The rows of figure NAME, corners in ORDER: (corner,) or (corner, state)."""
    if name in ("crossing_hz", "margin_deg"):
        return [(corner, state) for corner in order for state in bit.STATES]
    return [(MC_CORNER,)] if name == "sigma_v" else [(corner,) for corner in order]


def worst(margins):
    """(key, margin) of the least phase margin of MARGINS, {key: deg}."""
    if not margins:
        raise loop.LoopError("no phase margin to pick from")
    key = min(margins, key=margins.get)
    return key, margins[key]


def margin_failures(margins, limit=loop.PHASE_MARGIN_DEG):
    """A line for each phase margin of MARGINS, {(column, corner, state): deg}, under LIMIT."""
    return [f"{column}: phase margin {value:.2f} deg at {corner}, {state}, under {limit:g} deg"
            for (column, corner, state), value in margins.items() if value < limit]


def figures(results, vdd):
    """({figure: {(column, corner[, state]): value}}, failures) from the jobs' RESULTS; VDD is {corner: V}."""
    found = {name: {} for name in ("rf_level_v", "crossing_hz", "margin_deg", "settle_s", "sigma_v")}
    failures, samples = [], {}
    for job, result in results.items():
        if isinstance(result, str):
            failures.append(f"{job.title}: {result}")
        elif job.bench == "op":
            found["rf_level_v"][job.column, job.corner] = result["rf_level_v"]
        elif job.bench == "gain":
            found["crossing_hz"][job.column, job.corner, job.state] = result["crossing_hz"]
            found["margin_deg"][job.column, job.corner, job.state] = result["margin_deg"]
        elif job.bench == "mc":
            samples.setdefault(job.column, []).append(result["rf_level_v"])

    for job, result in results.items():
        if job.bench == "startup" and not isinstance(result, str):
            target = found["rf_level_v"].get((job.column, job.corner))
            if target is None:
                continue
            try:
                found["settle_s"][job.column, job.corner] = loop.settled(result["times"], result["level"], target,
                                                                         vdd[job.corner])
            except loop.LoopError as error:
                failures.append(f"{job.title}: not settled, {error}")
    for column, values in samples.items():
        if len(values) == len(SEEDS):
            found["sigma_v"][column, MC_CORNER] = float(np.std(values, ddof=1))

    for name in found:
        for column in COLUMNS:
            for key in keys(name, vdd):
                if (column, *key) not in found[name]:
                    failures.append(f"{column}: no figure {name} at {', '.join(key)}")
    failures += margin_failures(found["margin_deg"])
    return found, failures


# REPORT

TABLES = (  # figure, title, unit, scale, digits, difference unit, its scale, digits
    ("rf_level_v", "RF level, reference state", "V", 1, 4, "mV", 1e3, 2),
    ("crossing_hz", "Unity-gain frequency of the loop gain", "MHz", 1e-6, 2, "MHz", 1e-6, 2),
    ("margin_deg", "Phase margin", "deg", 1, 1, "deg", 1, 2),
    ("settle_s", "Start-up from 0 V to within 1% of VDD, reference state", "us", 1e6, 2, "us", 1e6, 2),
    ("sigma_v", "Sigma of the RF level over the Monte Carlo samples", "mV", 1e3, 2, "mV", 1e3, 2),
)


def tables(found, order):
    """One table for each figure of TABLES: rows of its key, schematic, extracted and difference."""
    done = []
    for name, title, unit, scale, digits, difference_unit, difference_scale, difference_digits in TABLES:
        def shown(value):
            return "failed" if value is None else f"{value * scale:.{digits}f}"

        rows = []
        for key in keys(name, order):
            first, second = (found[name].get((column, *key)) for column in COLUMNS)
            difference = "" if first is None or second is None else \
                f"{(second - first) * difference_scale:+.{difference_digits}f}"
            rows.append([*key, shown(first), shown(second), difference])
        done.append({"name": name, "title": title, "unit": unit, "difference_unit": difference_unit,
                     "state": name in ("crossing_hz", "margin_deg"), "rows": rows})
    return done


def label(text):
    return "stand-in" if text.splitlines()[:1] == [STAND_IN_TITLE] else "extracted"


def relative(path):
    path = Path(path).resolve()
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def report(found, failures, given, label_text, revision, codes, path=REPORT):
    margins = {}
    for column in COLUMNS:
        mine = {key[1:]: value for key, value in found["margin_deg"].items() if key[0] == column}
        if mine:
            margins[column] = worst(mine)
    command = "make loop-pex" + ("" if Path(given).resolve() == EXTRACTED else f" NETLIST={relative(given)}")
    text = netlist.render("loop_pex.md.j2", tables=tables(found, list(codes)), failures=failures, command=command,
                          netlist=relative(given), label=label_text, stand_in=label_text == "stand-in",
                          commit=revision, codes=codes, margins=margins, limit=loop.PHASE_MARGIN_DEG,
                          settled=loop.SETTLED, seeds=SEEDS, mc_corner=MC_CORNER, box=replica_box())
    Path(path).write_text(text)


def main(arguments):
    if arguments[:1] == ["stand-in"]:
        out = Path(arguments[1] if len(arguments) > 1 else FOLDER / "att4db_loop_stand_in.spice")
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(stand_in(bit.load()))
        return 0
    given = Path(arguments[0]) if arguments else EXTRACTED
    folder = Path(arguments[1]) if len(arguments) > 1 else FOLDER
    workers = int(arguments[2]) if len(arguments) > 2 else 1
    revision = runs.commit()
    point = bit.load()
    try:
        text = read_netlist(given)
        schematic_text, schematic_nodes = schematic_loop(point)
        cells = {"schematic": bit_netlist(point, schematic_text, schematic_nodes, "the schematic"),
                 "extracted": bit_netlist(point, text, {**NODES, **feed_nodes(text, relative(given),
                                                                                  point["loop"]["replicas"])},
                                          relative(given))}
    except loop.LoopError as error:
        print(f"make loop-pex: {error}", file=sys.stderr)
        return 1

    locked = corners.locked()
    codes = {corner.name: calibrate.code(corner.name) for corner in locked}
    results = simulate(point, cells, codes, folder, workers)
    found, failures = figures(results, {corner.name: corner.vdd for corner in locked})
    report(found, failures, given, label(text), revision, codes)
    print(f"wrote {relative(REPORT)}")
    for line in failures:
        print(f"make loop-pex: {line}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
