"""Benches of the replica loop that sets the bit's RF level: operating point, loop gain and start-up from zero."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lodestep import bit, checks, netlist, spice

PORT_BLOCK = 10e-12   # F, the next stage's coupling capacitor at each port
PHASE_MARGIN_DEG = 45.0
RAMP = 1e-6           # s, supply and lines from 0 V
STARTUP_STOP = 20e-6
STARTUP_STEP = 5e-9
SETTLED = 0.01        # of VDD, the RF level's distance from its operating point at the end of the start-up run
GAIN_START, GAIN_STOP, PER_DECADE = 1e3, 1e10, 40
STEP_RISE, STEP_AT, STEP_EDGE, STEP_STOP = 0.01, 100e-9, 0.1e-9, 400e-9  # V and s, the supply step
LOOP_NODES = bit.LOOP_NODES
TRACED = ("xbit.rf_bias", "xbit.xloop.sense", "xbit.xloop.ref", "xbit.xloop.gate")  # the start-up's waveforms
INSIDE = "xbit.xloop."  # the loop's instance in every bench of the bit


class LoopError(RuntimeError):
    pass


@dataclass(frozen=True)
class Gain:
    freq: np.ndarray
    gain: np.ndarray  # complex loop gain, positive at DC for negative feedback

    def margin(self):
        """(unity-gain frequency, phase margin in deg) at the first fall of |T| through 1."""
        magnitude = np.abs(self.gain)
        if magnitude[0] <= 1:
            raise LoopError(f"loop gain {magnitude[0]:.3g} at {self.freq[0]:.3g} Hz is not above 1")
        phase = np.degrees(np.unwrap(np.angle(self.gain)))
        if abs(phase[0]) > 45:
            raise LoopError(f"loop gain phase {phase[0]:.1f} deg at {self.freq[0]:.3g} Hz: the feedback is not negative")
        below = np.nonzero(magnitude < 1)[0]
        if not len(below):
            raise LoopError(f"loop gain stays above 1 up to {self.freq[-1]:.3g} Hz")
        index = below[0]
        low, high = math.log(magnitude[index - 1]), math.log(magnitude[index])
        fraction = low / (low - high)
        crossing = math.exp(math.log(self.freq[index - 1]) + fraction * math.log(self.freq[index] / self.freq[index - 1]))
        at = phase[index - 1] + fraction * (phase[index] - phase[index - 1])
        return crossing, 180.0 + at


@dataclass(frozen=True)
class Netlist:
    """The bit's netlist as the loop benches run it, closed and opened at the bridge's return, and the name in it of
    each node inside the loop that the benches read, keyed by the schematic's name."""
    closed: str
    opened: str
    nodes: dict

    @property
    def names(self):
        return LoopNames(self.nodes, INSIDE)


class LoopNames(bit.Names):
    error = LoopError


def inner_nodes(point):
    """The nodes inside the loop that the benches read, by the schematic's names."""
    return (*(node.removeprefix("xloop.") for node in LOOP_NODES if node.startswith("xloop.")),
            *(f"xreplica{k}.nring" for k in range(point["loop"]["replicas"])))


def schematic(point):
    return Netlist(bit.schematic(point), bit.schematic(point, split=True), {node: node for node in inner_nodes(point)})


def _check_replica(point):
    if bit.kind(point) != "replica":
        raise LoopError(f"the design point's RF level is a {bit.kind(point)}, not the replica loop")


def _deck(point, corner, folder, state, mode, code=None, cell=None, header=None, **extra):
    """(run, {node: V} of the bench, {node: V} of its start-up), by the schematic's node names. CELL, a Netlist,
    stands in for the schematic; HEADER, a file of models and a seed, for the corner's models."""
    _check_replica(point)
    cell = cell or schematic(point)
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "att4db_bit.spice"
    path.write_text(cell.closed)
    model = (netlist.CELLS / "ls_trace_model.spice").resolve()
    code = point["trim"]["power_on"] if code is None else code
    run, = bit.plan(point, corner, (code,), (state,))
    named = cell.names.renamed(run)
    signoff = {"header": Path(header).resolve(), "netlist": path} if header else None
    levels = {}
    if mode != "startup":
        # The start-up runs the closed loop; the loop-gain bench opens it only for AC.
        levels = bit.settled(named, corner, folder, path, model, signoff)
        named = {**named, "boxes": bit.settled_boxes(named["boxes"], levels)}
        if mode == "gain":
            path.write_text(cell.opened)
    deck = netlist.render("loop_att4db_bit.sp.j2", corner=corner, model=model, cell=path, run=named, mode=mode,
                          block=PORT_BLOCK, signoff=signoff, traced=[cell.names.name(node) for node in TRACED], **extra)
    expect = [*named["printed"], "supply_current"] if mode in ("op", "gain") else ()
    values = spice.run(deck, folder, mode, expect)
    return run, cell.names.back(values), cell.names.back(levels)


def operating_point(point, corner, folder, state="reference", code=None, cell=None, header=None):
    """{node: V} of the loop at CORNER in STATE, after the well and junction checks."""
    run, values, levels = _deck(point, corner, folder, state, "op", code, cell, header)
    declared = [node for box in run["boxes"] for node in box.levels]
    checks.well_voltages({node: values[node] for node in declared if node in values}, declared, corner.vdd)
    checks.forward_bias(_junctions(values, point))
    missing = [node for node in run["printed"] if node not in values]
    if missing:
        raise LoopError(f"no operating point for {', '.join(missing)}")
    bit.agrees({f"op.{node}": value for node, value in values.items()}, "op", levels, corner)
    return values


def _junctions(values, point):
    prefixed = {f"run.{node}": value for node, value in values.items()}
    return bit.junctions(prefixed, "run", point)


def gain(point, corner, folder, state="reference", code=None, cell=None):
    """The loop gain, broken where the replica and reference branches return to the RF level."""
    _deck(point, corner, folder, state, "gain", code, cell, start=GAIN_START, stop=GAIN_STOP, per_decade=PER_DECADE)
    path = Path(folder) / "gain.txt"
    rows = _read(path, 3)
    return Gain(rows[:, 0], rows[:, 1] + 1j * rows[:, 2])


def startup(point, corner, folder, state="reference", code=None, cell=None):
    """(time, RF level) from a run in which the supply and lines rise from 0 V."""
    _deck(point, corner, folder, state, "startup", code, cell, ramp=RAMP, step=STARTUP_STEP, stop=STARTUP_STOP)
    rows = _read(Path(folder) / "startup.txt", 5)
    return rows[:, 0], rows[:, 1]


def supply_step(point, corner, folder, state="reference", rise=STEP_RISE):
    """(time, RF level, step time) from a run in which the supply steps up by RISE with the loop closed."""
    _deck(point, corner, folder, state, "supply_step", rise=rise, at=STEP_AT, edge=STEP_EDGE, step=STEP_EDGE,
          stop=STEP_STOP)
    rows = _read(Path(folder) / "supply_step.txt", 3)
    return rows[:, 0], rows[:, 1], STEP_AT


def time_constant(times, level, at):
    """Time from AT until LEVEL first covers 1 - 1/e of its move from its value at AT to its last value."""
    times, level = np.asarray(times), np.asarray(level)
    before = times <= at
    if not before.any() or before.all():
        raise LoopError(f"the run does not span the step at {at:g} s")
    start, end = level[before][-1], level[-1]
    if abs(end - start) < 1e-6:
        raise LoopError(f"the level moves by {abs(end - start) * 1e3:.3g} mV, too little to time")
    reached = np.nonzero(~before & ((level - start) / (end - start) >= 1 - math.exp(-1)))[0]
    if not len(reached):
        raise LoopError("the level never covers 1 - 1/e of its move")
    index = reached[0]
    low, high = (level[index - 1] - start) / (end - start), (level[index] - start) / (end - start)
    fraction = (1 - math.exp(-1) - low) / (high - low)
    return float(times[index - 1] + fraction * (times[index] - times[index - 1]) - at)


def settled(times, level, target, vdd, fraction=SETTLED):
    """The time after which LEVEL stays within FRACTION of VDD of TARGET; raises LoopError when it never does."""
    off = np.abs(np.asarray(level) - target) > fraction * vdd
    if off[-1]:
        raise LoopError(f"the RF level ends at {level[-1]:.4g} V, {abs(level[-1] - target) * 1e3:.1f} mV from its"
                        f" operating point of {target:.4g} V")
    outside = np.nonzero(off)[0]
    return float(times[outside[-1] + 1]) if len(outside) else float(times[0])


def _read(path, columns):
    if not path.is_file():
        raise LoopError(f"{path} is missing")
    lines = path.read_text().splitlines()
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise LoopError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != columns or len(rows) < 2 or not np.all(np.isfinite(rows)):
        raise LoopError(f"{path}: expected {columns} finite columns and at least two rows")
    return rows
