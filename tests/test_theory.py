import cmath
import math

import pytest

from lodestep import theory

RS = 11.3
RP = 95.0
RON2 = 8.0


def test_derived_phase_is_eq1():
    assert theory.eq1_agrees()


@pytest.mark.parametrize("lead", [20e-12, 60e-12])
def test_ngspice_against_derived_phase(tmp_path, lead):
    freqs = (5e9, 15e9, 25e9)
    measured = theory.spice_phases(tmp_path, lead, freqs, RS, RP, RON2)
    for freq, bench in zip(freqs, measured):
        assert bench == pytest.approx(theory.phase_deg(freq, lead, RS, RP, RON2), abs=0.01)


def hand_phase(freq, lead):
    # source 50 ohm, arm Rs + jwLs to mid, Ron2 + Rp to ground, arm jwLs + Rs into 50 ohm
    arm = RS + 1j * 2 * math.pi * freq * lead
    right = arm + 50
    shunt = RON2 + RP
    below = shunt * right / (shunt + right)
    mid = below / (50 + arm + below)
    return math.degrees(cmath.phase(mid * 50 / right))


def test_one_point_by_hand():
    expected = hand_phase(20e9, 40e-12)
    assert expected == pytest.approx(-5.765, abs=0.001)
    assert theory.phase_deg(20e9, 40e-12, RS, RP, RON2) == pytest.approx(expected, abs=1e-9)
    assert theory.letter_phase_deg(20e9, 40e-12, RS, RP, RON2) == pytest.approx(expected, abs=1e-9)

    # doubled Ls and a flipped sign must both miss by far more than the tolerance
    assert theory.phase_deg(20e9, 80e-12, RS, RP, RON2) != pytest.approx(expected, abs=0.1)
    assert -theory.phase_deg(20e9, 40e-12, RS, RP, RON2) != pytest.approx(expected, abs=0.1)
    assert hand_phase(20e9, 80e-12) == pytest.approx(theory.phase_deg(20e9, 80e-12, RS, RP, RON2), abs=1e-9)


def test_lcapy_transfer_at_one_point():
    # 20 GHz, 40 pH: omega Ls = 5.0265 ohm, right arm 61.3 + j5.0265 ohm, shunt 103 ohm
    # shunt || right arm = 38.489 + j1.974 ohm, V(mid) / E = 0.38520 - j0.00724, V(out) / E = 0.31161 - j0.03146
    values = {theory.omega: 2 * math.pi * 20e9, theory.ls: 40e-12, theory.rs: RS, theory.rp: RP,
              theory.ron2: RON2, theory.z0: 50.0}
    value = complex(theory.transfer().subs(values).evalf())
    assert value.real == pytest.approx(0.31161, abs=1e-4)
    assert value.imag == pytest.approx(-0.03146, abs=1e-4)
    assert abs(value) == pytest.approx(0.31320, abs=1e-4)


def test_lcapy_pad_voltages():
    # 4 dB pad between 50 ohm ports: matched, so V(in) = E / 2, and V(in) / V(out) = 10 ** 0.2
    series, shunt = theory.tee_pad(4.0)
    values = {theory.rs: series, theory.rp: shunt, theory.z0: 50.0}
    entry = float(theory.node_voltage(theory.PAD, "in").subs(values))
    load = float(theory.node_voltage(theory.PAD, "out").subs(values))
    assert entry == pytest.approx(0.5, abs=1e-9)
    assert entry / load == pytest.approx(1.58489, abs=1e-5)


def test_unknown_symbol_in_a_network_is_refused():
    branches = theory.PAD[:-1] + (("Rload", "out", "0", "R_x"),)
    with pytest.raises(ValueError, match="unknown symbol R_x"):
        theory.node_voltage(branches, "out")


def test_tee_pad_at_4_db():
    gain = 10 ** (4 / 20)
    series, shunt = theory.tee_pad(4.0)
    assert series == pytest.approx(50 * (gain - 1) / (gain + 1), abs=1e-9)
    assert shunt == pytest.approx(2 * gain * 50 / (gain ** 2 - 1), abs=1e-9)
    assert series == pytest.approx(11.31, abs=0.01)
    assert shunt == pytest.approx(104.8, abs=0.1)

    # duals of the Pi pad's R_par and R_ser
    assert series == pytest.approx(50 ** 2 / (50 * (gain + 1) / (gain - 1)), rel=1e-12)
    assert shunt == pytest.approx(50 ** 2 / (50 * (gain ** 2 - 1) / (2 * gain)), rel=1e-12)

    # the pad is matched and loses 4 dB
    right = series + 50
    below = shunt * right / (shunt + right)
    assert series + below == pytest.approx(50, abs=1e-9)
    assert 20 * math.log10((series + below) / below * right / 50) == pytest.approx(4.0, abs=1e-9)


def test_tee_pad_from_its_network():
    assert theory.tee_agrees()


@pytest.mark.parametrize("call", [
    lambda: theory.phase_deg(20e9, 40e-12, RS, RP, RON2, z0=-50.0),
    lambda: theory.phase_deg(20e9, 40e-12, RS, RP, RON2, z0=0.0),
    lambda: theory.phase_deg(math.inf, 40e-12, RS, RP, RON2),
    lambda: theory.phase_deg(math.nan, 40e-12, RS, RP, RON2),
    lambda: theory.tee_pad(0.0),
    lambda: theory.tee_pad(-4.0),
    lambda: theory.tee_pad(4.0, z0=0.0),
])
def test_garbled_input_is_refused(call):
    with pytest.raises(ValueError):
        call()
