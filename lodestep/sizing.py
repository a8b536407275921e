"""Sizing of att4db_bit for 50 ohm from the kit's device data at each corner."""

import csv
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

from lodestep import netlist
from lodestep.benches import Isolbox

Z0 = 50.0
STEP_DB = 4.0
CHAR_FREQ = 10e9
CHAR_WIDTH = 200.0  # um of the characterised rf_switch
LEVELS = {"VDD/2": (1, 1), "VDD/3": (2, 1)}  # RF bias divider, rppd units (top, bottom)


class DeviceTableError(ValueError):
    pass


@dataclass(frozen=True)
class Devices:
    """Per-um switch data at one corner and RF level: ohm*um and F/um."""
    corner: str
    level: float
    ron_series: float   # on, gate at VDD, channel at the RF level
    lon_series: float   # H*um, the same switch's series reactance over omega, of either sign
    ron_shunt: float    # on, gate at VDD, source on VSS
    coff: float         # off, drain to source, gate at 0 through its resistor
    cload: float        # on, channel to ground through the isolbox
    cshunt: float       # off, drain to ground with the source on VSS, drain at VDD/2
    ctrim: float        # off, channel to ground through the isolbox, at VDD/2

    def __post_init__(self):
        for field in fields(self)[2:]:
            value = getattr(self, field.name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise DeviceTableError(f"{self.corner}: {field.name} = {value!r} is not a number")
            if value <= 0 and field.name != "lon_series":
                raise DeviceTableError(f"{self.corner}: {field.name} = {value!r} is not positive")


# CHARACTERISATION

def characterise(corner, level, folder, cell=None):
    """Devices at CORNER with the RF nodes at LEVEL times VDD, from one ngspice AC run of rf_switch."""
    from lodestep import checks, spice

    cell = Path(cell or netlist.CELLS / "rf_switch.spice").resolve()
    rf = level * corner.vdd
    boxes = [Isolbox.inside("xon", rf, corner.vdd), Isolbox.inside("xoff", 0.0, corner.vdd),
             Isolbox.inside("xload", rf, corner.vdd), Isolbox.inside("xshunt", 0.0, corner.vdd),
             Isolbox.inside("xshunt_off", 0.0, corner.vdd), Isolbox.inside("xtrim_off", 0.0, corner.vdd)]
    printed = [node for box in boxes for node in box.levels]
    deck = netlist.render("char_switch.sp.j2", corner=corner, level=level, rf=rf, cell=cell, boxes=boxes,
                          printed=printed, freq=CHAR_FREQ)
    values = spice.run(deck, folder, "char_switch")
    checks.well_voltages(values, printed, corner.vdd)
    try:
        return Devices(corner.name, level, values["ron"] * CHAR_WIDTH, values["lon"] * CHAR_WIDTH,
                       values["rshunt"] * CHAR_WIDTH,
                       values["coff"] / CHAR_WIDTH, values["cload"] / CHAR_WIDTH,
                       values["cshunt"] / CHAR_WIDTH, values["ctrim"] / CHAR_WIDTH)
    except KeyError as missing:
        raise DeviceTableError(f"{folder}: the run printed no {missing}") from None


def write_table(devices, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    names = [field.name for field in fields(Devices)]
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, names)
        writer.writeheader()
        for entry in devices:
            writer.writerow({name: f"{value:.6g}" if isinstance(value, float) else value
                             for name, value in asdict(entry).items()})


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise DeviceTableError(f"{path} is missing")
    names = [field.name for field in fields(Devices)]
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != names:
            raise DeviceTableError(f"{path}: columns {reader.fieldnames} are not {names}")
        table = []
        for number, row in enumerate(reader, start=2):
            try:
                values = [row["corner"]] + [float(row[name]) for name in names[1:]]
            except (TypeError, ValueError) as error:
                raise DeviceTableError(f"{path}:{number}: {error}") from None
            table.append(Devices(*values))
    if not table:
        raise DeviceTableError(f"{path} holds no corner")
    return table


def lookup(table, corner, level):
    for entry in table:
        if entry.corner == corner and math.isclose(entry.level, level, rel_tol=1e-6):
            return entry
    raise DeviceTableError(f"no device data for {corner} at {level:.4g} VDD")


# IDEAL NETWORK

@dataclass(frozen=True)
class Network:
    """The bit as ideal elements: switches as Ron or Coff, Ls without loss, every resistor exact."""
    rs: float
    ls: float
    rshunt: float        # Rp, trim segments and the on shunt switch, attenuating state
    rp: float            # Rp alone, in the off shunt arm of the reference state
    ron1: float
    lon1: float
    coff1: float
    cblock: float
    cisland: float       # the off shunt switch and the trim switches, island to ground
    cport: float = 0.0   # the series switch's junctions, each port to ground
    z0: float = Z0


def s21(network, freq, state):
    """S21 of NETWORK between Z0 ports in STATE, by nodal analysis of in, mid and out."""
    import numpy as np

    n = network
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    arm = 1 / (n.rs + 1j * omega * n.ls)
    if state == "reference":
        bridge = 1 / (n.ron1 + 1j * omega * n.lon1)
        shunt = 1 / (n.rp + 1 / (1j * omega * n.cblock) + 1 / (1j * omega * n.cisland))
    elif state == "attenuating":
        bridge = 1j * omega * n.coff1
        shunt = 1 / (n.rshunt + 1 / (1j * omega * n.cblock))
    else:
        raise ValueError(f"state {state!r} is neither reference nor attenuating")
    port = 1 / n.z0 + 1j * omega * n.cport
    out = []
    for k in range(len(omega)):
        matrix = np.array([[port[k] + arm[k] + bridge[k], -arm[k], -bridge[k]],
                           [-arm[k], 2 * arm[k] + shunt[k], -arm[k]],
                           [-bridge[k], -arm[k], port[k] + arm[k] + bridge[k]]])
        # a 2 V source behind Z0 is a 2/Z0 current into the first node
        volts = np.linalg.solve(matrix, np.array([2 / n.z0, 0, 0]))
        out.append(volts[2])
    return np.array(out)


def step_and_phase(network, freq):
    import numpy as np

    reference, attenuating = s21(network, freq, "reference"), s21(network, freq, "attenuating")
    step = 20 * np.log10(np.abs(reference) / np.abs(attenuating))
    return step, np.degrees(np.angle(attenuating / reference))


# BUDGETS AT THE SCHEMATIC LEVEL
# The plan's allocations, less what extraction, mismatch and margin keep back.

M1_LOSS_DB = 1.0        # M1's on resistance in the reference state, worst corner
STEP_WINDOW_DB = 0.30   # slope and trim residue, either side of STEP_DB
PHASE_DEG = 1.5         # compensated residue over 5 to 20 GHz, DC block at cap bcs
BLOCK_PHASE_DEG = 1.0   # share of PHASE_DEG that the series DC block may take at 5 GHz, where Ls adds little
IL_REF_DB = 1.8         # M1, shunt arm off loading, isolbox and ports
RETURN_LOSS_DB = 11.0   # 10 dB and 1 dB kept for extraction
SPREAD_LSBS = 3         # untrimmed spread over corners and crossings, in LSBs
LSB_MARGIN = 1.1        # LSB over a third of the spread, since the trim switches weaken at ss
MIN_BLOCK = 4e-12       # F, the plan's least series DC block
FINGER = 5.0            # um per finger of every switch
MIN_LENGTH = 0.5        # um, rppd
GRID = 0.01             # um, drawn resistor lengths
ROLE_WIDTHS = {"rs": (4, 5.0), "rp": (2, 4.0)}  # parallel rppd segments and their width, um


class SizingError(ValueError):
    pass


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{what} = {value!r} is not a finite number")
    return float(value)


def reference_loss_db(ron, rs, z0=Z0):
    """Loss of the reference state from M1 in parallel with the two series arms, at low frequency."""
    parallel = ron * 2 * rs / (ron + 2 * rs)
    return 20 * math.log10(1 + parallel / (2 * z0))


def series_width(devices, rs, budget=M1_LOSS_DB, step=40.0):
    """Least W1, in steps of STEP um, whose reference loss stays within BUDGET at the worst corner."""
    worst = max(devices, key=lambda entry: entry.ron_series)
    width = step
    while reference_loss_db(worst.ron_series / width, rs) > budget:
        width += step
        if width > 2000:
            raise SizingError(f"no W1 up to 2000 um holds M1 within {budget} dB at {worst.corner}")
    return width


def tee(step_db, ron, rs_guess=None, z0=Z0):
    """(Rs, Rshunt): a matched T for STEP_DB plus the reference loss, which the step is measured against."""
    from lodestep import theory

    rs = rs_guess or theory.tee_pad(step_db, z0)[0]
    for _ in range(20):
        rs, rshunt = theory.tee_pad(step_db + reference_loss_db(ron, rs, z0), z0)
    return rs, rshunt


def trim_segment(delta, ron):
    """Ohms of a segment that drops by DELTA when a switch of RON shorts it."""
    number(delta, "trim step")
    number(ron, "trim switch on resistance")
    if delta <= 0 or ron < 0:
        raise SizingError(f"a trim step of {delta} ohm across {ron} ohm cannot be drawn")
    return (delta + math.sqrt(delta ** 2 + 4 * delta * ron)) / 2


def shunt_ohms(rp, ron2, segments, ron_trim, code):
    """The attenuating state's shunt resistance with trim CODE."""
    total = rp + ron2
    for bit, ohms in enumerate(segments):
        total += ohms * ron_trim[bit] / (ohms + ron_trim[bit]) if code >> bit & 1 else ohms
    return total


def rppd(ohms, segments=None, width=None):
    """{segments, width, length} of parallel rppd segments for OHMS; the width grows until the length is drawable."""
    from lodestep.primitives.segmented_resistor import END, SHEET

    number(ohms, "resistance")
    if ohms <= 0:
        raise SizingError(f"{ohms} ohm cannot be drawn")
    segments = segments or 1
    width = width or 1.0
    while True:
        length = (ohms * segments - 2 * END / (width * 1e-6)) * width / SHEET
        if length >= MIN_LENGTH:
            return {"segments": segments, "width": width, "length": round(round(length / GRID) * GRID, 2)}
        width += 1.0
        if width > 40:
            raise SizingError(f"{ohms:.3g} ohm needs rppd wider than 40 um")


def block_farads(network, freq=5e9, limit=BLOCK_PHASE_DEG, derating=0.9):
    """Least series DC block, from MIN_BLOCK up, whose lag at FREQ stays within LIMIT at cap bcs (DERATING)."""
    from dataclasses import replace

    import numpy as np

    def lag(farads):
        blocked = step_and_phase(replace(network, cblock=farads * derating), [freq])[1][0]
        open_ = step_and_phase(replace(network, cblock=1.0), [freq])[1][0]
        return abs(blocked - open_)

    farads = MIN_BLOCK
    while lag(farads) > limit:
        farads *= 1.1
        if farads > 40e-12:
            raise SizingError(f"no DC block up to 40 pF keeps its lag at {freq / 1e9:g} GHz within {limit} deg")
    return float(np.ceil(farads * 1e14) / 1e14)


def best_lead(network, loops, band=(5e9, 20e9), points=31):
    """The loop of LOOPS [(size, henries)] whose L plus the arms' mutual minimises the worst phase over BAND."""
    from dataclasses import replace

    import numpy as np

    freq = np.linspace(band[0], band[1], points)
    scored = []
    for size, henries in loops:
        phase = step_and_phase(replace(network, ls=henries), freq)[1]
        scored.append((float(np.abs(phase).max()), size, henries))
    return min(scored)


# WORST-CORNER PICKS

def worst(rows, figure, sense):
    """(corner, value) of ROWS {corner: {figure: value}} with the least (sense 'min') or greatest ('max') FIGURE."""
    if sense not in ("min", "max"):
        raise SizingError(f"sense {sense!r} is neither min nor max")
    if not rows:
        raise SizingError(f"no corner to pick the worst {figure} from")
    values = []
    for corner, figures in rows.items():
        if figure not in figures:
            raise SizingError(f"{corner} has no {figure}")
        values.append((number(figures[figure], f"{corner} {figure}"), corner))
    value, corner = min(values) if sense == "min" else max(values)
    return corner, value


def spread(centres):
    """Untrimmed spread in dB of the step's centre over CENTRES {corner: dB}."""
    if len(centres) < 2:
        raise SizingError("the spread needs at least two corners")
    values = [number(value, corner) for corner, value in centres.items()]
    return max(values) - min(values)


# LIMITS

def limits(rows, lsb, untrimmed):
    """Failures of the schematic-level budgets over ROWS {corner: figures with the corner's code}."""
    failures = []
    checks = (("step_min_db", "min", STEP_DB - STEP_WINDOW_DB), ("step_max_db", "max", STEP_DB + STEP_WINDOW_DB),
              ("il_ref_max_db", "max", IL_REF_DB), ("phase_err_max_deg", "max", PHASE_DEG),
              ("rl_in_ref_min_db", "min", RETURN_LOSS_DB), ("rl_out_ref_min_db", "min", RETURN_LOSS_DB),
              ("rl_in_att_min_db", "min", RETURN_LOSS_DB), ("rl_out_att_min_db", "min", RETURN_LOSS_DB))
    for figure, sense, limit in checks:
        corner, value = worst(rows, figure, sense)
        if (sense == "min" and value < limit) or (sense == "max" and value > limit):
            failures.append(f"{figure} {value:.3f} at {corner} is past {limit:g}")
    number(lsb, "LSB")
    if lsb <= 0:
        raise SizingError(f"LSB {lsb} dB is not positive")
    if spread(untrimmed) > SPREAD_LSBS * lsb:
        failures.append(f"untrimmed spread {spread(untrimmed):.3f} dB is above {SPREAD_LSBS} LSB of {lsb:.3f} dB")
    return failures
