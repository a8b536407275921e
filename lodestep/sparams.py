"""Two-port S-parameters of the bit's AC bench, and the specification's figures from them."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BAND = (5e9, 20e9)
WIDE = (5e9, 25e9)
COLUMNS = 5  # frequency, then real and imaginary of two vectors


class SweepError(ValueError):
    pass


@dataclass(frozen=True)
class Sweep:
    freq: np.ndarray
    s11: np.ndarray
    s21: np.ndarray
    s22: np.ndarray
    s12: np.ndarray


def table(path, names):
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path} is missing")
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if header != ["frequency", names[0], names[0], names[1], names[1]]:
        raise SweepError(f"{path}: header {header} is not frequency, {names[0]}, {names[1]}")
    try:
        rows = np.array([[float(field) for field in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SweepError(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[1] != COLUMNS or len(rows) < 2:
        raise SweepError(f"{path}: expected {COLUMNS} columns and at least two rows")
    if not np.all(np.isfinite(rows)):
        raise SweepError(f"{path}: a value is not finite")
    return rows[:, 0], rows[:, 1] + 1j * rows[:, 2], rows[:, 3] + 1j * rows[:, 4]


def read(folder, name):
    """The sweep that the bench wrote for run NAME in FOLDER."""
    freq, s11, s21 = table(Path(folder) / f"{name}_port1.txt", ("s11", "s21"))
    again, s22, s12 = table(Path(folder) / f"{name}_port2.txt", ("s22", "s12"))
    if len(freq) != len(again) or not np.allclose(freq, again):
        raise SweepError(f"{folder}/{name}: the two ports were swept at different frequencies")
    return Sweep(freq, s11, s21, s22, s12)


def db(values):
    return 20 * np.log10(np.abs(values))


def within(sweep, band):
    inside = (sweep.freq >= band[0] * (1 - 1e-9)) & (sweep.freq <= band[1] * (1 + 1e-9))
    if inside.sum() < 2:
        raise SweepError(f"fewer than two points from {band[0]:.3g} to {band[1]:.3g} Hz")
    return inside


def step_db(reference, attenuating):
    """Relative attenuation at each frequency: reference |S21| over attenuating |S21|, in dB."""
    same(reference, attenuating)
    return db(reference.s21) - db(attenuating.s21)


def phase_error_deg(reference, attenuating):
    """Phase of S21 attenuating less reference at each frequency, wrapped to +-180 deg."""
    same(reference, attenuating)
    return np.degrees(np.angle(attenuating.s21 / reference.s21))


def same(first, second):
    if len(first.freq) != len(second.freq) or not np.allclose(first.freq, second.freq):
        raise SweepError("the two states were swept at different frequencies")


def figures(reference, attenuating, band=BAND, wide=WIDE):
    """The sp figures of the specification for one trim code."""
    inside = within(reference, band)
    broad = within(reference, wide)
    step = step_db(reference, attenuating)[inside]
    phase = np.abs(phase_error_deg(reference, attenuating))
    return {
        "step_min_db": float(step.min()),
        "step_max_db": float(step.max()),
        "il_ref_max_db": float(-db(reference.s21)[inside].min()),
        "phase_err_max_deg": float(phase[inside].max()),
        "phase_err_25g_max_deg": float(phase[broad].max()),
        "rl_in_ref_min_db": float(-db(reference.s11)[inside].max()),
        "rl_out_ref_min_db": float(-db(reference.s22)[inside].max()),
        "rl_in_att_min_db": float(-db(attenuating.s11)[inside].max()),
        "rl_out_att_min_db": float(-db(attenuating.s22)[inside].max()),
    }


def at(sweep, freq):
    """Index of the point nearest FREQ, which must lie on the sweep."""
    index = int(np.argmin(np.abs(sweep.freq - freq)))
    if not math.isclose(sweep.freq[index], freq, rel_tol=1e-6):
        raise SweepError(f"{freq:.4g} Hz is not a point of the sweep")
    return index
