"""att4db_bit: the design point, its schematic, and the isolbox nodes that every bench of the bit declares."""

import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from lodestep import netlist
from lodestep.benches import Isolbox
from lodestep.primitives import att4db_loop, ls_trace, rf_switch, segmented_resistor

DESIGN_POINT = Path(__file__).resolve().parent / "design_point.toml"
PORTS = ("RFIN", "RFOUT", "ATT", "ATT_N", "TRIM0", "TRIM1", "VDD", "VSS")
SWITCHES = {"series": True, "shunt": False, "trim_switch": False, "drop": False, "replica": False}  # role: D-S resistor
KINDS = ("divider", "drop", "replica")  # RF level: rppd divider, a diode drop below VDD, or the replica loop
REPLICA = att4db_loop.REPLICA  # one finger of the switches
CMIM_DENSITY = 1.5e-15  # F/um2 of cap_cmim at cap_typ
CMIM_EDGE = 40e-18      # F/um of perimeter
TRIM_BITS = 2
NODESET_LEVEL = 0.4  # fraction of VDD


class DesignPointError(ValueError):
    pass


@dataclass(frozen=True)
class Resistor:
    segments: int
    width: float
    length: float

    @property
    def ohms(self):
        return segmented_resistor.nominal_ohms("parallel", self.segments, self.width, self.length)


def load(path=DESIGN_POINT):
    path = Path(path)
    try:
        with open(path, "rb") as handle:
            point = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise DesignPointError(f"{path}: {error}") from None
    check(point, path)
    return point


def check(point, where="design point"):
    kind = point.get("bias", {}).get("kind", "divider")
    if kind not in KINDS:
        raise DesignPointError(f"{where}: RF level kind {kind!r} is not one of {KINDS}")
    bias_keys = {"divider": ("top", "bottom", "unit_width", "unit_length"), "drop": (), "replica": ()}[kind]
    required = {"bias": (*bias_keys, "decoupling", "feed_length"),
                "series": ("w", "ng"), "shunt": ("w", "ng"), "trim_switch": ("w", "ng"),
                "rs": ("segments", "width", "length"), "rp": ("segments", "width", "length"),
                "trim": ("power_on", "bit"), "dc_block": ("w", "l"), "ls": ("w", "s", "d")}
    if kind == "drop":
        required["drop"] = ("w", "ng", "sink", "unit_width", "unit_length")
    if kind == "replica":
        required["loop"] = ("reference", "unit_width", "unit_length", "bias_resistor", "bias_length", "bias_segments",
                            "replicas", "top", "tail", "pair", "load", "output")
    for table, keys in required.items():
        if table not in point:
            raise DesignPointError(f"{where}: no [{table}]")
        for key in keys:
            if key not in point[table]:
                raise DesignPointError(f"{where}: [{table}] has no {key}")
    bits = point["trim"]["bit"]
    if len(bits) != TRIM_BITS:
        raise DesignPointError(f"{where}: {len(bits)} trim bits, the bit has {TRIM_BITS} trim lines")
    if not 0 <= point["trim"]["power_on"] < 2 ** TRIM_BITS:
        raise DesignPointError(f"{where}: power-on code {point['trim']['power_on']} is not a {TRIM_BITS}-bit code")
    for table in ("rs", "rp", *(f"trim bit {k}" for k in range(TRIM_BITS))):
        values = bits[int(table[-1])] if table.startswith("trim") else point[table]
        try:
            segmented_resistor.check("parallel", values["segments"], values["width"], values["length"])
        except (ValueError, TypeError, KeyError) as error:
            raise DesignPointError(f"{where}: {table}: {error}") from None
    size = (point["ls"]["w"], point["ls"]["s"], point["ls"]["d"])
    if not any(all(math.isclose(a, b) for a, b in zip(size, known)) for known in ls_trace.SIZES):
        raise DesignPointError(f"{where}: Ls size {size} is not one the loop's model carries")


def kind(point):
    return point["bias"].get("kind", "divider")


def level(point):
    """RF DC level as a fraction of VDD: the divider's, or for a drop or the loop the nodeset's first guess."""
    bias = point["bias"]
    if kind(point) != "divider":
        return NODESET_LEVEL
    return bias["bottom"] / (bias["top"] + bias["bottom"])


def resistor(values):
    return Resistor(values["segments"], values["width"], values["length"])


def cmim_farads(w, l, density=CMIM_DENSITY):
    return density * w * l + CMIM_EDGE * 2 * (w + l)


def switch_cell(role, point, cdl=False):
    size = REPLICA if role == "replica" else point[role]
    # The replica carries no RF, so its well is tied to its source (design review row 23)
    values = {**rf_switch.PARAMS, "w": size["w"], "ng": size["ng"], "bypass": SWITCHES[role], "tied": role == "replica"}
    return netlist.render("rf_switch.spice.j2", cell=f"att4db_{role.removesuffix('_switch')}",
                          **rf_switch.schematic(**values, cdl=cdl))


def bias_cell(point, cdl=False):
    if kind(point) == "drop":
        return switch_cell("drop", point, cdl)
    if kind(point) == "replica":
        return netlist.render("att4db_loop.spice.j2", **att4db_loop.schematic(loop=point["loop"], cdl=cdl))
    return ""


def schematic(point=None, split=False, cdl=False, name="att4db_bit"):
    """The bit's netlist, its top subckt called NAME; SPLIT opens the replica loop for the loop-gain bench, with
    ideal elements. CDL gives the form that the kit's LVS deck reads."""
    point = point or load()
    context = {
        "series": switch_cell("series", point, cdl),
        "shunt": switch_cell("shunt", point, cdl),
        "trim_cell": switch_cell("trim_switch", point, cdl),
        "bias_cell": bias_cell(point, cdl), "kind": kind(point), "split": split, "cdl": cdl, "name": name,
        "drop": point.get("drop"),
        "trim": {"bits": [resistor(bit) for bit in point["trim"]["bit"]]},
        "bias": point["bias"],
        "rs": resistor(point["rs"]), "rp": resistor(point["rp"]),
        "dc_block": point["dc_block"], "ls": point["ls"],
    }
    text = netlist.render("att4db_bit.spice.j2", **context)
    header = "* generated by lodestep.bit from templates/att4db_bit.spice.j2 and lodestep/design_point.toml\n"
    return header + text


def isolboxes(instance, state, point, vdd):
    """The bit's isolbox nodes under INSTANCE, with the levels the bias of STATE sets them to."""
    rf = level(point) * vdd
    body = rf if state == "reference" else 0.0
    island = 0.0 if kind(point) == "divider" else rf
    boxes = [Isolbox.inside(f"{instance}.xseries", body, vdd), Isolbox.inside(f"{instance}.xshunt", island, vdd)]
    boxes += [Isolbox.inside(f"{instance}.xtrim{k}", island, vdd) for k in range(TRIM_BITS)]
    if kind(point) == "drop":
        boxes.append(Isolbox.inside(f"{instance}.xdrop", rf, vdd))
    if kind(point) == "replica":
        # A replica's well is its source, the RF level; only its nBuLay is a node of its own
        boxes += [Isolbox(f"{instance}.rf_bias", f"{instance}.xloop.xreplica{k}.nring", rf, vdd)
                  for k in range(point["loop"]["replicas"])]
    return boxes


def main(out="cells/att4db_bit.spice", name="att4db_bit"):
    Path(out).write_text(schematic(name=name))


if __name__ == "__main__":
    main(*sys.argv[1:])


# AC BENCH

STATES = ("reference", "attenuating")
CODES = tuple(range(2 ** TRIM_BITS))
POINTS = 81  # 0.25 GHz steps from 5 to 25 GHz
START, STOP = 5e9, 25e9
RAMP, SETTLE_STEP, SETTLE_STOP = 1e-6, 2e-9, 5e-6  # s, the start-up that gives each bench its nodesets
SETTLE_WINDOW = 1e-6  # s before the end of the start-up
SETTLE_VOLTS = 1e-3   # largest move of a node over that window, and from the start-up's end to a bench's op
TERMINALS = {"xseries": ("rfin", "rfout"), "xshunt": ("xbit.tap2", None),
             "xtrim0": ("xbit.island", "xbit.tap1"), "xtrim1": ("xbit.tap1", "xbit.tap2")}
FOOT = {**TERMINALS, "xshunt": ("xbit.tap2", "xbit.foot")}  # M2 above the DC block, the island at the RF level
LEVEL_DEVICES = {"divider": {}, "drop": {"xdrop": ("vdd", "xbit.rf_bias")}}
LOOP_NODES = ("rf_bias", "xloop.sense", "xloop.ref", "xloop.gate", "xloop.tail", "xloop.mirror", "xloop.pbias")
INSIDE = "xbit."  # the bit's instance in every bench
LEVEL = "xbit.rf_bias"


class NodeError(ValueError):
    pass


def level_devices(point):
    if kind(point) == "replica":
        return {f"xloop.xreplica{k}": ("xbit.xloop.sense", "xbit.rf_bias") for k in range(point["loop"]["replicas"])}
    return LEVEL_DEVICES[kind(point)]


def terminals(point):
    """Drain and source node of the MOS of each isolbox device in the bench's xbit; None is ground."""
    return {**(TERMINALS if kind(point) == "divider" else FOOT), **level_devices(point)}


def well_node(instance, point):
    """The p-well node of an isolbox device under xbit: a replica's is its source, the RF level."""
    return "xbit.rf_bias" if instance in level_devices(point) and kind(point) == "replica" else f"xbit.{instance}.well"


def lines(state, code, vdd):
    if state not in STATES:
        raise ValueError(f"state {state!r} is not one of {STATES}")
    if code not in CODES:
        raise ValueError(f"trim code {code!r} is not one of {CODES}")
    # The decode holds every trim line low in the reference state, where the code sets nothing, so that no
    # trim switch sits on with its gate at VDD while the island swings.
    on = state == "attenuating"
    return {"att": vdd if on else 0.0, "att_n": 0.0 if on else vdd,
            "trim": [vdd if on and code >> bit & 1 else 0.0 for bit in range(TRIM_BITS)]}


def junctions(values, prefix, point):
    """(name, anode, cathode) of every p-n junction of the bit's isolbox devices, from one run's operating point."""
    found = []
    for instance, (drain, source) in terminals(point).items():
        def volts(node):
            return 0.0 if node is None else values.get(f"{prefix}.{node}")
        well, nring = volts(well_node(instance, point)), volts(f"xbit.{instance}.nring")
        found += [(f"{instance} body-drain", well, volts(drain)), (f"{instance} body-source", well, volts(source)),
                  (f"{instance} well-nbl", well, nring), (f"{instance} substrate-nbl", 0.0, nring)]
    return found


def plan(point, corner, codes=CODES, states=STATES):
    """One run of a bench deck for each state and code: its lines, isolboxes and printed nodes."""
    runs = []
    for state in states:
        for code in codes:
            boxes = isolboxes("xbit", state, point, corner.vdd)
            nodes = {"rfin", "rfout", *(f"xbit.{node}" for node in ("rf_bias", "island", "tap1", "tap2"))}
            nodes |= {node for pair in terminals(point).values() for node in pair if node}
            nodes |= {node for box in boxes for node in box.levels}
            # The amplifier's nodes take their nodesets from the start-up too. From 0 V the operating point did not
            # converge at ss, 1.32 V and -40 C, and ngspice's transient op that followed left the ports 90 mV
            # below the RF level, with the benches' 1 uF port blocks still charging.
            if kind(point) == "replica":
                nodes |= {f"xbit.{node}" for node in LOOP_NODES}
            runs.append({"name": f"{state}_{code}", "state": state, "code": code, "boxes": boxes,
                         "lines": lines(state, code, corner.vdd), "printed": sorted(nodes), "level": LEVEL})
    return runs


@dataclass(frozen=True)
class Names:
    """A netlist's own name of each node under INSIDE that the benches read, keyed by the schematic's name there
    (xseries.well under xbit). Without a table the netlist is the schematic."""
    table: dict = None
    inside: str = INSIDE
    error = NodeError

    def __post_init__(self):
        if self.table is not None and len(set(self.table.values())) != len(self.table):
            raise self.error("the node table gives two schematic nodes one name")

    def name(self, node):
        if self.table is None or not node.startswith(self.inside):
            return node
        inner = node.removeprefix(self.inside)
        if inner not in self.table:
            raise self.error(f"the node table has no {inner}")
        return self.inside + self.table[inner]

    def renamed(self, run):
        boxes = [Isolbox(self.name(box.well), self.name(box.nring), box.well_level, box.nring_level)
                 for box in run["boxes"]]
        return {**run, "boxes": boxes, "printed": [self.name(node) for node in run["printed"]],
                "level": self.name(run["level"])}

    def back(self, values):
        """VALUES, keyed NODE or PREFIX.NODE by the netlist's names, under the schematic's names."""
        if self.table is None:
            return dict(values)
        schematic = {self.inside + name: self.inside + node for node, name in self.table.items()}
        found = {}
        for key, value in values.items():
            prefix, _, rest = key.partition(".")
            if key in schematic:
                key = schematic[key]
            elif rest in schematic:
                key = f"{prefix}.{schematic[rest]}"
            found[key] = value
        return found


def by_state(runs):
    """RUNS in groups of one state and code each, in their order. Each gets its own start-up and deck. With the
    reference state's start-up, the attenuating runs settled on a false point (nBuLay above VDD, the ports off
    the RF level) in make study at tt, -40 C and 1.2 V, and with the start-up of one attenuating code, the
    next code did so in a sign-off Monte Carlo sample (ss_cold, sample 15: the ports 140 mV above the RF level)."""
    groups = {}
    for run in runs:
        groups.setdefault((run["state"], run["code"]), []).append(run)
    return list(groups.values())


def level_nodes(run):
    """The RF level and the nodes that sit at it through resistors (ports, island, taps), which RUN prints. With
    the isolboxes' nodesets alone, the attenuating state's second trim code settled with the ports and the island
    65 mV below the RF level and an nBuLay above VDD (make study, tt at -40 C and 1.2 V)."""
    declared = {node for box in run["boxes"] for node in box.levels}
    return [run["level"], *(node for node in run["printed"] if node not in declared and node != run["level"])]


def start_folder(folder, index, name):
    """The first run's start-up runs in FOLDER, as before; every other run's in a folder of its own."""
    return Path(folder) if index == 0 else Path(folder) / f"startup_{name}"


def nodeset_levels(runs):
    """The isolbox nodes of RUNS, each with the first run's guess of its level. A deck holds one nodeset per
    node, and the benches take the levels from a start-up (settled)."""
    levels = {}
    for run in runs:
        for box in run["boxes"]:
            for node, level in box.levels.items():
                levels.setdefault(node, level)
    return levels


# FIRST OPERATING POINT

def settled(run, corner, folder, cell=None, model=None, signoff=None):
    """{node: V} of every isolbox node and the RF level at the end of a start-up from 0 V in RUN's state and code.

    A fixed nodeset guess let a Monte Carlo sample at ss_cold settle on the isolbox's false point (design
    review row 23), so every bench takes its nodesets from where this corner and sample settle."""
    from lodestep import checks, spice

    declared = [node for box in run["boxes"] for node in box.levels]
    nodes = [*declared, *level_nodes(run)]
    deck = netlist.render("startup_att4db_bit.sp.j2", corner=corner, run=run, nodes=nodes, model=model, cell=cell,
                          signoff=signoff, ramp=RAMP, step=SETTLE_STEP, stop=SETTLE_STOP,
                          early=SETTLE_STOP - SETTLE_WINDOW)
    values = spice.run(deck, folder, "startup")

    levels = {}
    for node in nodes:
        if f"end.{node}" not in values or f"early.{node}" not in values:
            raise checks.CheckError(f"start-up at {corner.name}: no level for {node}")
        levels[node] = values[f"end.{node}"]
        moved = abs(levels[node] - values[f"early.{node}"])
        if moved > SETTLE_VOLTS:
            raise checks.CheckError(f"start-up at {corner.name}: {node} still moves by {moved * 1e3:.3g} mV in the"
                                    f" last {SETTLE_WINDOW * 1e6:g} us")
    checks.well_voltages(levels, declared, corner.vdd)
    return levels


def held(values, run, point, corner, start):
    """Raises CheckError unless RUN's operating point keeps its wells inside the rails, its junctions off and every
    node at its START-up's level."""
    from lodestep import checks

    prefix = run["name"]
    nodes = [node for box in run["boxes"] for node in box.levels]
    checks.well_voltages({node: values[f"{prefix}.{node}"] for node in nodes if f"{prefix}.{node}" in values}, nodes,
                         corner.vdd)
    checks.forward_bias(junctions(values, prefix, point))
    agrees(values, prefix, start, corner)


def agrees(values, prefix, levels, corner):
    """Raises CheckError when a bench's operating point under PREFIX lies away from the start-up's LEVELS."""
    from lodestep import checks

    for node, level in levels.items():
        found = values.get(f"{prefix}.{node}")
        if found is None:
            raise checks.CheckError(f"{prefix} at {corner.name}: no operating point for {node}")
        if abs(found - level) > SETTLE_VOLTS:
            raise checks.CheckError(f"{prefix} at {corner.name}: {node} = {found:.4g} V, {abs(found - level) * 1e3:.3g} mV"
                                    f" from the start-up's {level:.4g} V")


def settled_boxes(boxes, levels):
    """BOXES with the levels of a start-up in place of the bias's own guess."""
    return [Isolbox(box.well, box.nring, levels[box.well], levels[box.nring]) for box in boxes]


def ac(point, corner, folder, codes=CODES, states=STATES, model=None, text=None, signoff=None, names=None):
    """Runs the two-port bench of POINT at CORNER in FOLDER; returns {(state, code): Sweep} after the DC checks.
    TEXT, when given, is the netlist to run in place of the design point's schematic, and NAMES its node table.
    SIGNOFF, a {header, netlist} of paths, takes the models and cells from signoff in place of the corner's own
    and the schematic."""
    return sp(point, corner, folder, codes, states, model, text, signoff, names)[0]


def sp(point, corner, folder, codes=CODES, states=STATES, model=None, text=None, signoff=None, names=None):
    """As ac, and the operating point's {name: V} of every run, by the schematic's node names."""
    from lodestep import checks, spice, sparams

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "att4db_bit.spice"
    if signoff is None:
        cell.write_text(text or schematic(point))
    model = Path(model or netlist.CELLS / "ls_trace_model.spice").resolve()

    names = names or Names()
    runs = plan(point, corner, codes, states)
    values, sweeps = {}, {}
    for index, group in enumerate(by_state(runs)):
        name = group[0]["name"]
        shown = [names.renamed(run) for run in group]
        found = settled(shown[0], corner, start_folder(folder, index, name), cell.resolve(), model, signoff)
        nodesets = {node: found[node] for node in [*nodeset_levels(shown), *level_nodes(shown[0])]}
        start = names.back(found)

        # The plain Newton solve of the operating point took the attenuating state of sample 15 at ss_cold to
        # a point with the ports 140 mV above the RF level, while starting from gmin stepping (noopiter) left
        # a high-impedance well some mV off in other samples. A run away from its start-up is run once more
        # from gmin stepping, and held to the same checks.
        for noopiter in (False, True):
            deck = netlist.render("sp_att4db_bit.sp.j2", corner=corner, model=model, cell=cell.resolve(), runs=shown,
                                  levels=nodesets, points=POINTS, start=START, stop=STOP, signoff=signoff,
                                  noopiter=noopiter)
            found = names.back(spice.run(deck, folder, ("sp" if index == 0 else f"sp_{name}")
                                         + ("_noopiter" if noopiter else "")))
            try:
                for run in group:
                    held(found, run, point, corner, start)
                break
            except checks.CheckError:
                if noopiter:
                    raise
        values.update(found)
        for run in group:
            sweeps[run["state"], run["code"]] = sparams.read(folder, run["name"])
    return sweeps, values
