"""Eq. (1) of the letter "Ultra wideband CMOS digital T-type attenuator with low phase errors", section 2."""

import math
import sys
from functools import lru_cache
from pathlib import Path

import lcapy
import sympy

from lodestep import netlist, spice

RS = 11.3
RP = 95.0
RON2 = 8.0
Z0 = 50.0
FREQS = (5e9, 15e9, 25e9)
LEADS = (20e-12, 60e-12)

# SYMBOLS
omega, ls, rs, rp, ron2, z0 = sympy.symbols("omega L_s R_s R_p R_on2 Z_0", positive=True)
ratio = sympy.Symbol("K", positive=True)  # U_in / U_out of the pad, above 1 for a loss

# CIRCUIT ALGEBRA
# lcapy makes its own symbols from the names in a netlist, so they are mapped back onto these by name.
SYMBOLS = {symbol.name: symbol for symbol in (ls, rs, rp, ron2, z0)}


def netlist_of(branches):
    """lcapy netlist of BRANCHES [(name, node, node, value)], driven by a unit source at 'source'."""
    return "\n".join(["Vsource source 0 s 1"] + [" ".join(branch) for branch in branches])


def node_voltage(branches, node):
    """V(NODE) of BRANCHES from lcapy's circuit algebra, with s = j omega."""
    expression = lcapy.Circuit(netlist_of(branches))[node].V.laplace().sympy
    mapping = {}
    for symbol in expression.free_symbols:
        if symbol.name == "s":
            mapping[symbol] = sympy.I * omega
        elif symbol.name in SYMBOLS:
            mapping[symbol] = SYMBOLS[symbol.name]
        else:
            raise ValueError(f"lcapy gave V({node}) in an unknown symbol {symbol.name}")
    return sympy.cancel(expression.subs(mapping))


# COMPENSATION NETWORK
# Fig. 1(e): source Z0, arm Rs + Ls, shunt Ron2 + Rp at mid, arm Ls + Rs, load Z0
NETWORK = (
    ("Rsource", "source", "in", "Z_0"),
    ("Rs1", "in", "a", "R_s"),
    ("Ls1", "a", "mid", "L_s"),
    ("Ron2", "mid", "shunt", "R_on2"),
    ("Rp", "shunt", "0", "R_p"),
    ("Ls2", "mid", "b", "L_s"),
    ("Rs2", "b", "out", "R_s"),
    ("Rload", "out", "0", "Z_0"),
)
PAD = (
    ("Rsource", "source", "in", "Z_0"),
    ("Rs1", "in", "mid", "R_s"),
    ("Rp", "mid", "0", "R_p"),
    ("Rs2", "mid", "out", "R_s"),
    ("Rload", "out", "0", "Z_0"),
)


@lru_cache(maxsize=None)
def transfer():
    """V(load) / E of the network."""
    return node_voltage(NETWORK, "out")


@lru_cache(maxsize=None)
def phase_parts():
    """(y, x) with theta = atan2(y, x), the parts of H times the conjugate of its denominator.

    The product has the phase of H. The numerator of H is real, so (y, x) is (-Im, Re) of the
    denominator times that numerator.
    """
    numerator, denominator = sympy.fraction(sympy.together(transfer()))
    product = sympy.expand(numerator * sympy.conjugate(denominator))
    real, imaginary = product.as_real_imag()
    return sympy.factor(imaginary), sympy.factor(real)


def derived_phase():
    y, x = phase_parts()
    return sympy.atan2(y, x)


# LETTER
EQ1_NUMERATOR = 2 * omega * ls * (rs + ron2 + rp + z0)
EQ1_DENOMINATOR = (rs + z0) ** 2 + 2 * (ron2 + rp) * (rs + z0) - omega ** 2 * ls ** 2
EQ1 = -sympy.atan(EQ1_NUMERATOR / EQ1_DENOMINATOR)


def eq1_agrees():
    """True when the derived phase and Eq. (1) have equal tangents and share the branch of atan.

    y = -c N and x = c D for one factor c > 0, so atan2(y, x) = -atan(N / D) wherever D > 0.
    """
    y, x = phase_parts()
    tangents = sympy.simplify(y / x + EQ1_NUMERATOR / EQ1_DENOMINATOR) == 0
    factor = sympy.cancel(x / EQ1_DENOMINATOR)
    same_factor = sympy.simplify(y + factor * EQ1_NUMERATOR) == 0
    return tangents and same_factor and bool(factor.is_positive)


def eq1_limit_hz(lead, series=RS, shunt_resistor=RP, on_resistance=RON2, port=Z0):
    """Frequency at which the denominator of Eq. (1) reaches zero.

    Above it atan jumps by +180 deg and Eq. (1) reads a positive phase, while the network keeps lagging
    between -90 and -180 deg, which atan2 follows.
    """
    _check(port=port, lead=lead, series=series, shunt_resistor=shunt_resistor, on_resistance=on_resistance)
    reactance = math.sqrt((series + port) ** 2 + 2 * (on_resistance + shunt_resistor) * (series + port))
    return reactance / (2 * math.pi * lead) if lead > 0 else math.inf


# NUMERIC
@lru_cache(maxsize=None)
def _derived_function():
    return sympy.lambdify((omega, ls, rs, rp, ron2, z0), derived_phase(), "math")


@lru_cache(maxsize=None)
def _letter_function():
    return sympy.lambdify((omega, ls, rs, rp, ron2, z0), EQ1, "math")


def _check(**values):
    for name, value in values.items():
        if not math.isfinite(value):
            raise ValueError(f"{name} = {value} is not finite")
        if value < 0 or (name == "port" and value == 0):
            raise ValueError(f"{name} = {value} must be {'positive' if name == 'port' else 'zero or more'}")


def phase_deg(freq, ls, rs, rp, ron2, z0=Z0):
    """Phase of V(load) / E in degrees, from the derived expression."""
    _check(freq=freq, lead=ls, series=rs, shunt_resistor=rp, on_resistance=ron2, port=z0)
    return math.degrees(_derived_function()(2 * math.pi * freq, ls, rs, rp, ron2, z0))


def letter_phase_deg(freq, ls, rs, rp, ron2, z0=Z0):
    """Phase from Eq. (1) as printed, in degrees."""
    _check(freq=freq, lead=ls, series=rs, shunt_resistor=rp, on_resistance=ron2, port=z0)
    return math.degrees(_letter_function()(2 * math.pi * freq, ls, rs, rp, ron2, z0))


# MATCHED T PAD
# The Pi forms are those of "Phase shifters and attenuators implementation for active transmitter
# signal cancellation in the receiving path for SDR", section 3.1, with A = K.
TEE_SERIES = z0 * (ratio - 1) / (ratio + 1)
TEE_SHUNT = 2 * ratio * z0 / (ratio ** 2 - 1)
PI_SHUNT = z0 * (ratio + 1) / (ratio - 1)  # R_par of the Pi pad
PI_SERIES = z0 * (ratio ** 2 - 1) / (2 * ratio)  # R_ser of the Pi pad


@lru_cache(maxsize=None)
def tee_from_network():
    """(Rs, Rp) of the T pad from its own network: matched input (V(in) = E/2) and V(in) / V(out) = K."""
    entry, load = node_voltage(PAD, "in"), node_voltage(PAD, "out")
    conditions = [entry - sympy.Rational(1, 2), entry - ratio * load]
    solutions = sympy.solve(conditions, [rs, rp], dict=True)
    if len(solutions) != 1:
        raise ArithmeticError(f"expected one T pad, sympy gave {solutions}")
    return sympy.factor(solutions[0][rs]), sympy.factor(solutions[0][rp])


def tee_agrees():
    """The network's T values equal the closed forms and are the Pi forms' duals, Z0^2 / R_par and Z0^2 / R_ser."""
    series, shunt = tee_from_network()
    closed = sympy.simplify(series - TEE_SERIES) == 0 and sympy.simplify(shunt - TEE_SHUNT) == 0
    dual = sympy.simplify(series - z0 ** 2 / PI_SHUNT) == 0 and sympy.simplify(shunt - z0 ** 2 / PI_SERIES) == 0
    return closed and dual


def tee_pad(db, z0=Z0):
    """(Rs, Rp) in ohms of the matched T pad of DB decibels between Z0 ports."""
    _check(attenuation=db, port=z0)
    if db <= 0:
        raise ValueError(f"attenuation {db} dB must be above 0 dB")
    gain = 10 ** (db / 20)
    return z0 * (gain - 1) / (gain + 1), 2 * gain * z0 / (gain ** 2 - 1)


# NGSPICE BENCH
def spice_phases(folder, lead, freqs=FREQS, series=RS, shunt_resistor=RP, on_resistance=RON2, port=Z0):
    """ngspice phases of V(out) in degrees at FREQS, one run in its own folder below FOLDER."""
    for freq in freqs:
        _check(freq=freq)
    _check(lead=lead, series=series, shunt_resistor=shunt_resistor, on_resistance=on_resistance, port=port)
    deck = netlist.render("eq1_ac.sp.j2", freqs=freqs, ls=lead, rs=series, rp=shunt_resistor,
                          ron2=on_resistance, z0=port)
    found = spice.run(deck, Path(folder) / f"ls_{lead * 1e12:.0f}p", "eq1_ac")
    return [found[f"deg_{index}"] for index in range(1, len(freqs) + 1)]


def main(folder):
    print(f"Eq. (1) against ngspice, Rs = {RS} ohm, Rp = {RP} ohm, Ron2 = {RON2} ohm, Z0 = {Z0} ohm")
    print(f"{'GHz':>5} {'Ls pH':>6} {'Eq. (1) deg':>12} {'ngspice deg':>12} {'difference':>11}")
    for lead in LEADS:
        measured = spice_phases(folder, lead)
        for freq, bench in zip(FREQS, measured):
            letter = letter_phase_deg(freq, lead, RS, RP, RON2)
            print(f"{freq / 1e9:5.0f} {lead * 1e12:6.0f} {letter:12.4f} {bench:12.4f} {bench - letter:11.1e}")
    print(f"Eq. (1) matches the network symbolically: {eq1_agrees()}")
    print(f"Eq. (1) holds below {eq1_limit_hz(max(LEADS)) / 1e9:.0f} GHz at Ls = {max(LEADS) * 1e12:.0f} pH")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/study/theory")
