"""Input 1 dB compression of att4db_bit at 10 GHz from a transient power sweep, and the MOS terminal stress at 5 dBm."""

import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from lodestep import bit, netlist

FREQ = 10e9
Z0 = 50.0
STEP = 1e-12
PERIODS = 10              # settled window at the end of the run
DROP_DB = 1.0
STRESS_DBM = 5.0
STRESS_LIMIT = 1.32       # V, the thin-oxide pairs of every MOS
OXIDE_PAIRS = (("gate", "source"), ("gate", "drain"), ("gate", "body"), ("drain", "source"))  # junctions have their own ratings
CORNERS = ("ss_cold", "ff_hot")

# The reference state's self-bias drifts for tens of ns. At ff_hot and 15 dBm a 3 ns run read the gain
# 0.1 dB high, and 10 ns came within 0.04 dB of 100 ns from 10 to 17 dBm.
STOP = 10e-9

# Above 16 dBm ngspice stops on a time step too small, from 17 dBm at ss_hot, whatever integration method, step
# or tolerance is set: the series isolbox's nBuLay swings below the substrate to where the sidewall charge of
# the kit's diode cards jumps (README, Compression). The sweep ends at 16 dBm, and a state that does not
# compress reads as at least that.
# The gain moves by at most 0.1 dB up to 10 dBm (ss_hot and ff_hot), so the steps are 5 dB up to the stress drive.
POWERS = (-10.0, -5.0, 0.0, 5.0, *(float(dbm) for dbm in range(6, 17)))


class WaveformError(ValueError):
    pass


class StressError(RuntimeError):
    pass


@dataclass(frozen=True)
class Stress:
    """Largest instantaneous voltage of every MOS terminal pair over the settled window, at one drive, and the
    rated figures of the other devices."""
    dbm: float
    pairs: dict  # "xbit.xseries.xm1 gate-drain" -> V
    rated: dict = field(default_factory=dict)  # rating -> {device: value}

    @property
    def worst(self):
        if not self.pairs:
            raise StressError(f"no MOS terminal pair recorded at {self.dbm:g} dBm")
        for name, volts in self.pairs.items():
            if not math.isfinite(volts):
                raise StressError(f"{name} at {self.dbm:g} dBm is {volts}")
        name = max(self.pairs, key=self.pairs.get)
        return name, self.pairs[name]


@dataclass(frozen=True)
class Compression:
    corner: str
    state: str
    code: int
    powers: tuple           # available input power, dBm
    gains: tuple            # dB
    small_signal_db: float  # gain at the lowest power
    p1db_dbm: float         # the highest power swept when not compressed
    compressed: bool
    stress: Stress

    def label(self):
        return f"{self.p1db_dbm:.2f}" if self.compressed else f"above {self.p1db_dbm:g}"


# DRIVE

def emf(dbm, z0=Z0):
    """Peak EMF of a source of available power DBM behind Z0."""
    return 2 * math.sqrt(2 * z0 * 1e-3 * 10 ** (dbm / 10))


def power_dbm(amplitude, z0=Z0):
    """Power of a sine of peak AMPLITUDE across Z0, in dBm."""
    return 10 * math.log10(amplitude ** 2 / (2 * z0) / 1e-3)


# WAVEFORMS

def window(freq=FREQ, stop=STOP, periods=PERIODS):
    start = stop - periods / freq
    if start <= 0:
        raise ValueError(f"{periods} periods at {freq:g} Hz do not fit in {stop:g} s")
    return start, stop


def read(path, names, start, stop, step=STEP):
    """Time and the columns NAMES of a wrdata file that covers START to STOP at STEP."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path} is missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if header != ["time", *names]:
        raise WaveformError(f"{path}: header {header} is not time, {', '.join(names)}")
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise WaveformError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != len(names) + 1:
        raise WaveformError(f"{path}: rows do not all hold {len(names) + 1} columns")
    if not np.all(np.isfinite(rows)):
        raise WaveformError(f"{path}: a value is not finite")

    times = rows[:, 0]
    expected = round((stop - start) / step) + 1
    if len(times) != expected or not np.allclose(times, start + step * np.arange(expected), rtol=0, atol=step * 1e-3):
        raise WaveformError(f"{path}: time is not {expected} points from {start:g} to {stop:g} s at {step:g} s")
    return times, {name: rows[:, index + 1] for index, name in enumerate(names)}


def fundamental(times, values, freq=FREQ):
    """Peak amplitude at FREQ of VALUES sampled uniformly over a whole number of periods, both ends included."""
    if len(times) < 3:
        raise WaveformError(f"{len(times)} samples are too few for a Fourier amplitude")
    span = (times[-1] - times[0]) * freq
    if abs(span - round(span)) > 1e-6 or round(span) < 1:
        raise WaveformError(f"{span:g} periods is not a whole number of periods")
    times, values = times[:-1], values[:-1]
    return float(2 * abs(np.mean(values * np.exp(-2j * np.pi * freq * times))))


# COMPRESSION

def compression_point(powers, gains, drop=DROP_DB):
    """(dBm, compressed): where the gain falls DROP below its value at the lowest power, interpolated between points.

    When it never falls that far, the highest power swept comes back with compressed False."""
    powers = np.asarray(powers, dtype=float)
    gains = np.asarray(gains, dtype=float)
    if powers.ndim != 1 or powers.shape != gains.shape or len(powers) < 2:
        raise ValueError("compression needs one gain for each of at least two powers")
    if not (np.all(np.isfinite(powers)) and np.all(np.isfinite(gains))):
        raise ValueError("a power or a gain is not finite")
    if np.any(np.diff(powers) <= 0):
        raise ValueError("powers must rise strictly")

    target = gains[0] - drop
    below = np.flatnonzero(gains <= target)
    if not below.size:
        return float(powers[-1]), False
    index = below[0]
    fraction = (target - gains[index - 1]) / (gains[index] - gains[index - 1])
    return float(powers[index - 1] + fraction * (powers[index] - powers[index - 1])), True


def worst(results):
    """The result with the lowest P1dB; one that did not compress counts as its highest power, above a measured equal."""
    results = list(results)
    if not results:
        raise ValueError("no result to compare")
    return min(results, key=lambda result: (result.p1db_dbm, not result.compressed))


# STRESS

# The kit states no operating limit for its junctions, resistors or MIM, only breakdown figures (Process
# Specification Rev. 1.2 and the diode models), and a lifetime current density for the resistors.
RATINGS = {
    "mos_junction_v": 12.0,         # BVNPW, source or drain to body, Process Specification section 2.1
    "isolbox_well_v": 9.7,          # bv of the isolated p-well to nBuLay diode in diodes.lib
    "isolbox_substrate_v": 13.54,   # bv of nBuLay to substrate at the edge, xd = 0, in diodes.lib
    "mim_v": 15.0,                  # BVMIM minimum, section 2.12
    "rppd_ma_per_um": 1.2,          # section 2.8
    "rhigh_ma_per_um": 0.6,         # section 2.9
}
SHEET = {"rppd": 260.0, "rhigh": 1360.0}  # ohm/sq at res_typ; contacts are left out, which overstates the current
MOS = {"sg13_lv_nmos": 1, "sg13_lv_pmos": -1}  # sign of a reverse-biased source or drain junction
PORTS = ("rfin", "rfout", "att", "att_n", "trim0", "trim1", "vdd", "0")  # the bench's nodes on xbit


def devices(path):
    """The kit devices of the bench's xbit, from the netlist at PATH."""
    from lodestep import flat

    return flat.of_file(path, "att4db_bit", "xbit", PORTS)


def wave_of(waves, node):
    return 0.0 if node == "0" else waves[f"v({node})"]


def pair_maxima(waves, found):
    """Largest |V| over the window of every thin-oxide terminal pair of every MOS in FOUND."""
    pairs = {}
    for device in found:
        if device.model in MOS:
            for first, second in OXIDE_PAIRS:
                volts = wave_of(waves, device.nodes[first]) - wave_of(waves, device.nodes[second])
                pairs[f"{device.path} {first}-{second}"] = float(np.max(np.abs(volts)))
    return pairs


def rated_maxima(waves, found):
    """{rating: {name: value}}: the largest reverse bias of every junction, voltage across every MIM and current
    density of every resistor over the window."""
    def wave(node):
        return wave_of(waves, node)

    def reverse(cathode, anode):
        return max(0.0, float(np.max(wave(cathode) - wave(anode))))

    rated = {name: {} for name in RATINGS}
    for device in found:
        nodes = device.nodes
        if device.model in MOS:
            sign = MOS[device.model]
            for terminal in ("drain", "source"):
                pair = (nodes[terminal], nodes["body"]) if sign > 0 else (nodes["body"], nodes[terminal])
                rated["mos_junction_v"][f"{device.path} body-{terminal}"] = reverse(*pair)
        elif device.model == "isolbox":
            rated["isolbox_well_v"][f"{device.path} well-nbl"] = reverse(nodes["nbl"], nodes["well"])
            rated["isolbox_substrate_v"][f"{device.path} substrate-nbl"] = reverse(nodes["nbl"], nodes["substrate"])
        elif device.model == "cap_cmim":
            rated["mim_v"][device.path] = float(np.max(np.abs(wave(nodes["plus"]) - wave(nodes["minus"]))))
        elif device.model in SHEET:
            volts = float(np.max(np.abs(wave(nodes["plus"]) - wave(nodes["minus"]))))
            length_um = device.params["l"] * 1e6
            rated[f"{device.model}_ma_per_um"][device.path] = 1e3 * volts / (SHEET[device.model] * length_um)
        elif device.model != "inductor":
            raise StressError(f"{device.path}: no rating for a {device.model}")
    return rated


def held(stress, limit=STRESS_LIMIT):
    """The worst pair (name, V); raises StressError when it exceeds LIMIT."""
    name, volts = stress.worst
    if volts > limit:
        raise StressError(f"{name} reaches {volts:.4g} V at {stress.dbm:g} dBm, over {limit:.4g} V")
    return name, volts


def within_ratings(stress, ratings=RATINGS):
    """{rating: (name, value)} of the worst device of each rating; raises StressError when one is past it."""
    worst = {}
    for rating, limit in ratings.items():
        values = stress.rated.get(rating)
        if not values:
            raise StressError(f"no {rating} recorded at {stress.dbm:g} dBm")
        for name, value in values.items():
            if not math.isfinite(value):
                raise StressError(f"{name} at {stress.dbm:g} dBm is {value}")
        name = max(values, key=values.get)
        if values[name] > limit:
            raise StressError(f"{name} reaches {values[name]:.4g} ({rating}) at {stress.dbm:g} dBm, over {limit:.4g}")
        worst[rating] = (name, values[name])
    return worst


# BENCH

def nodes(found):
    """The node voltages every drive writes: the two ports, then every terminal of FOUND."""
    named = {node for device in found for node in device.nodes.values() if node != "0"}
    return ["v(p1)", "v(p2)", *(f"v({node})" for node in sorted(named))]


def dc_checks(values, run, vdd, point):
    """Isolbox levels and junction bias of the bench's operating point; raises CheckError on a missing print."""
    from lodestep import checks

    declared = [node for box in run["boxes"] for node in box.levels]
    wells = {node: values[f"{run['name']}.{node}"] for node in declared if f"{run['name']}.{node}" in values}
    checks.well_voltages(wells, declared, vdd)
    checks.forward_bias(bit.junctions(values, run["name"], point))


def measure(point, corner, state, code, folder, powers=POWERS, stress_dbm=STRESS_DBM, model=None, signoff=None,
            text=None, names=None):
    """Compression of POINT at CORNER in STATE with trim CODE, from one ngspice run in FOLDER. SIGNOFF, a
    {header, netlist} of paths, takes the models and cells from signoff in place of the corner's own. TEXT, when
    given, is the netlist to run in place of the schematic, and NAMES its node table."""
    from lodestep import spice

    powers = tuple(float(dbm) for dbm in powers)
    if len(powers) < 2 or any(later <= earlier for earlier, later in zip(powers, powers[1:])):
        raise ValueError(f"powers {powers} must be at least two, rising strictly")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "att4db_bit.spice"
    if signoff is None:
        cell.write_text(text or bit.schematic(point))
    model = Path(model or netlist.CELLS / "ls_trace_model.spice").resolve()

    names = names or bit.Names()
    run, = bit.plan(point, corner, (code,), (state,))
    shown = names.renamed(run)
    found = bit.settled(shown, corner, folder, cell.resolve(), model, signoff)
    shown = {**shown, "boxes": bit.settled_boxes(shown["boxes"], found)}
    settled = names.back(found)
    levels = sorted({*powers, float(stress_dbm)})
    drives = [{"name": f"drive_{index:02d}", "dbm": dbm, "emf": emf(dbm)} for index, dbm in enumerate(levels)]
    start, stop = window()
    parts = devices(signoff["netlist"] if signoff else cell)
    vectors = nodes(parts)
    deck = netlist.render("p1db_att4db_bit.sp.j2", corner=corner, model=model, cell=cell.resolve(), run=shown,
                          drives=drives, freq=FREQ, step=STEP, start=start, stop=stop, vectors=vectors, signoff=signoff)
    values = names.back(spice.run(deck, folder, f"p1db_{state}_{code}"))
    dc_checks(values, run, corner.vdd, point)
    bit.agrees(values, run["name"], settled, corner)

    gains, stress = {}, None
    for drive in drives:
        times, waves = read(folder / f"{drive['name']}.txt", vectors, start, stop)
        output = fundamental(times, waves["v(p2)"])
        if output <= 0:
            raise WaveformError(f"{folder}/{drive['name']}.txt: no output at {FREQ:g} Hz")
        gains[drive["dbm"]] = power_dbm(output) - drive["dbm"]
        if drive["dbm"] == stress_dbm:
            stress = Stress(drive["dbm"], pair_maxima(waves, parts), rated_maxima(waves, parts))

    curve = tuple(gains[dbm] for dbm in powers)
    p1db, compressed = compression_point(powers, curve)
    return Compression(corner.name, state, code, powers, curve, curve[0], p1db, compressed, stress)


# STUDY

def main(folder="build/study/p1db"):
    from lodestep import corners

    point = bit.load()
    code = point["trim"]["power_on"]
    results = []
    for name in CORNERS:
        corner = corners.by_name(name)
        for state in bit.STATES:
            begun = time.monotonic()
            result = measure(point, corner, state, code, Path(folder) / name / state)
            results.append((result, time.monotonic() - begun))

    print(f"{'corner':8} {'state':12} {'code':>4} {'gain dB':>8} {'P1dB dBm':>10}  "
          f"{'worst MOS pair at 5 dBm':26} {'V':>6}  {'held':5} {'run s':>6}")
    over = []
    for result, seconds in results:
        name, volts = result.stress.worst
        try:
            held(result.stress)
            verdict = "yes"
        except StressError as error:
            verdict = "no"
            over.append(f"{result.corner} {result.state}: {error}")
        print(f"{result.corner:8} {result.state:12} {result.code:>4} {result.small_signal_db:8.3f} {result.label():>10}  "
              f"{name:26} {volts:6.3f}  {verdict:5} {seconds:6.1f}")
    for state in bit.STATES:
        lowest = worst(result for result, _ in results if result.state == state)
        print(f"lowest P1dB, {state}: {lowest.label()} dBm at {lowest.corner}")
    if over:
        sys.exit("\n".join(over))


if __name__ == "__main__":
    main(*sys.argv[1:])
