"""The bit's voltage-ratio S-parameters held against ngspice's own sp analysis of the same bench."""

from pathlib import Path

import numpy as np
import skrf

from lodestep import bit, netlist, spice
from lodestep.sparams import WIDE

VECTORS = ("s_1_1", "s_1_2", "s_2_1", "s_2_2")  # row by row
Z0 = 50.0


class SpCheckError(ValueError):
    pass


# READING

def read(path):
    """Frequencies and the (points, 2, 2) S-matrix that one run's wrdata wrote to PATH."""
    path = Path(path)
    if not path.is_file():
        raise SpCheckError(f"{path} is missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if header != ["frequency", *(name for vector in VECTORS for name in (vector, vector))]:
        raise SpCheckError(f"{path}: header {header} is not frequency, {', '.join(VECTORS)}")
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SpCheckError(f"{path}: {error}") from None
    columns = 1 + 2 * len(VECTORS)
    if rows.ndim != 2 or rows.shape[1] != columns or len(rows) < 2:
        raise SpCheckError(f"{path}: expected {columns} columns and at least two rows")
    if not np.all(np.isfinite(rows)):
        raise SpCheckError(f"{path}: a value is not finite")
    values = rows[:, 1::2] + 1j * rows[:, 2::2]
    return rows[:, 0], values.reshape(-1, 2, 2)


def network(freq, s, name=None):
    return skrf.Network(frequency=skrf.Frequency.from_f(freq, unit="hz"), s=s, z0=Z0, name=name)


def from_sweep(sweep, name=None):
    """The voltage-ratio Sweep of the AC bench as a Network."""
    s = np.array([[sweep.s11, sweep.s12], [sweep.s21, sweep.s22]]).transpose(2, 0, 1)
    return network(sweep.freq, s, name)


# SP BENCH

def sp(point, corner, folder, codes=bit.CODES, states=bit.STATES, model=None):
    """Runs the sp bench of POINT at CORNER in FOLDER; returns {(state, code): Network} after the DC checks."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell = folder / "att4db_bit.spice"
    cell.write_text(bit.schematic(point))
    model = Path(model or netlist.CELLS / "ls_trace_model.spice").resolve()

    planned = bit.plan(point, corner, codes, states)
    values, starts = {}, {}
    for index, group in enumerate(bit.by_state(planned)):
        name = group[0]["name"]
        settled = starts[name] = bit.settled(group[0], corner, bit.start_folder(folder, index, name),
                                             cell.resolve(), model)
        levels = {node: settled[node] for node in [*bit.nodeset_levels(group), *bit.level_nodes(group[0])]}
        deck = netlist.render("sp_check_att4db_bit.sp.j2", corner=corner, model=model, cell=cell.resolve(),
                              runs=group, levels=levels, points=bit.POINTS, start=bit.START, stop=bit.STOP)
        values.update(spice.run(deck, folder, "sp_check" if index == 0 else f"sp_check_{name}"))

    networks = {}
    for run in planned:
        prefix = run["name"]
        bit.held(values, run, point, corner, starts[prefix])
        freq, s = read(folder / f"{prefix}_sp.txt")
        networks[run["state"], run["code"]] = network(freq, s, f"sp {prefix}")
    return networks


# COMPARISON

def differences(first, second, band=WIDE):
    """Largest differences of FIRST from SECOND over BAND: |S21|, |S11|, |S22| in dB and S21 phase in deg."""
    if len(first.f) != len(second.f) or not np.allclose(first.f, second.f, rtol=1e-9, atol=0.0):
        raise SpCheckError(f"{first.name} and {second.name} were swept at different frequencies")
    inside = (first.f >= band[0] * (1 - 1e-9)) & (first.f <= band[1] * (1 + 1e-9))
    if inside.sum() < 2:
        raise SpCheckError(f"fewer than two points from {band[0]:.3g} to {band[1]:.3g} Hz")

    def db(row, column):
        return float(np.max(np.abs(first.s_db[inside, row, column] - second.s_db[inside, row, column])))

    ratio = first.s[inside, 1, 0] / second.s[inside, 1, 0]
    return {"s21_db": db(1, 0), "s21_deg": float(np.max(np.abs(np.angle(ratio, deg=True)))),
            "s11_db": db(0, 0), "s22_db": db(1, 1)}


def compare(point, corner, folder, code=None, states=bit.STATES, band=WIDE):
    """Runs both benches at trim CODE (the power-on code by default); returns {(state, code): differences}."""
    code = point["trim"]["power_on"] if code is None else code
    folder = Path(folder)
    sweeps = bit.ac(point, corner, folder / "ac", codes=(code,), states=states)
    networks = sp(point, corner, folder / "sp", codes=(code,), states=states)
    return {key: differences(networks[key], from_sweep(sweeps[key], f"ac {key[0]}_{key[1]}"), band)
            for key in networks}
