import math

import numpy as np
import pytest

from lodestep import bit, corners, loop
from lodestep.loop import Gain, LoopError

LOCKED = [corner.name for corner in corners.locked()]


def two_poles(gain, first, second, freq=None):
    freq = np.logspace(2, 10, 801) if freq is None else freq
    s = 1j * freq
    return Gain(freq, gain / ((1 + s / first) * (1 + s / second)))


def test_margin_of_two_poles_against_worked_arithmetic():
    # T0 = 100, poles at 10 kHz and 10 MHz: |T| = 100 / (f/10k * sqrt(1 + (f/10M)^2)) = 1 at 0.995 MHz,
    # where the phase is -atan(99.5) - atan(0.0995) = -89.42 - 5.68 deg, so the margin is 84.9 deg
    crossing, margin = two_poles(100, 1e4, 1e7).margin()
    assert crossing == pytest.approx(0.995e6, rel=0.005)
    assert margin == pytest.approx(84.9, abs=0.2)


def test_margin_falls_with_the_second_pole():
    # second pole at the crossing: the margin is about 45 deg, not 90
    crossing, margin = two_poles(1000, 1e4, 1e7).margin()
    assert margin == pytest.approx(180 - 90 - math.degrees(math.atan(crossing / 1e7)), abs=0.5)
    assert 45 < margin < 60


def test_positive_feedback_fails():
    with pytest.raises(LoopError, match="not negative"):
        two_poles(-100, 1e4, 1e7).margin()


def test_gain_below_one_fails():
    with pytest.raises(LoopError, match="not above 1"):
        two_poles(0.5, 1e4, 1e7).margin()


def test_gain_that_never_falls_through_one_fails():
    with pytest.raises(LoopError, match="stays above 1"):
        two_poles(1e6, 1e4, 1e7, freq=np.logspace(2, 5, 31)).margin()


def test_settled_time():
    times = np.linspace(0, 10e-6, 11)
    level = np.array([0, 0.1, 0.3, 0.39, 0.4, 0.41, 0.4, 0.4, 0.4, 0.4, 0.4])
    assert loop.settled(times, level, 0.4, 1.2) == pytest.approx(3e-6)
    with pytest.raises(LoopError, match="ends at"):
        loop.settled(times, level[::-1], 0.4, 1.2)


def test_time_constant_of_a_first_order_step():
    times = np.linspace(0, 100e-9, 100001)
    level = 0.4 + 0.01 * (1 - np.exp(-np.clip(times - 10e-9, 0, None) / 12e-9))
    assert loop.time_constant(times, level, 10e-9) == pytest.approx(12e-9, rel=1e-3)
    with pytest.raises(LoopError, match="too little"):
        loop.time_constant(times, np.full_like(times, 0.4), 10e-9)
    with pytest.raises(LoopError, match="does not span"):
        loop.time_constant(times, level, 200e-9)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(LoopError, match="missing"):
        loop._read(tmp_path / "gain.txt", 3)
    (tmp_path / "gain.txt").write_text("frequency gain gain\n1 2\n")
    with pytest.raises(LoopError, match="columns"):
        loop._read(tmp_path / "gain.txt", 3)


def test_divider_point_has_no_loop(tmp_path):
    point = bit.load()
    point = {**point, "bias": {"top": 2, "bottom": 1, "unit_width": 0.5, "unit_length": 30.0,
                               "decoupling": [30.0, 30.0], "feed_length": 6.1}}
    with pytest.raises(LoopError, match="not the replica loop"):
        loop.operating_point(point, corners.by_name("tt"), tmp_path)


# THE DESIGN POINT'S LOOP

# The amplifier's systematic offset passes 1 mV where the output device's current density strays furthest from
# the loads' (listed as lodestep:miss:loop_balance)
UNBALANCED = {"ff_hot"}
BALANCE = [pytest.param(name, marks=pytest.mark.xfail(strict=True, reason="lodestep:miss:loop_balance"))
           if name in UNBALANCED else name for name in LOCKED]


@pytest.mark.parametrize("state", bit.STATES)
@pytest.mark.parametrize("name", BALANCE)
def test_operating_point(tmp_path, name, state):
    corner = corners.by_name(name)
    values = loop.operating_point(bit.load(), corner, tmp_path, state)
    assert 0.2 < values["xbit.rf_bias"] < corner.vdd - 0.5
    assert 30e-3 < values["xbit.xloop.sense"] - values["xbit.rf_bias"] < 50e-3
    # the replica finger matches the reference within 1 mV of the drop across it
    assert abs(values["xbit.xloop.sense"] - values["xbit.xloop.ref"]) < 1e-3


@pytest.mark.parametrize("name", LOCKED)
def test_phase_margin(tmp_path, name):
    for state in bit.STATES:
        crossing, margin = loop.gain(bit.load(), corners.by_name(name), tmp_path / state, state).margin()
        assert margin > loop.PHASE_MARGIN_DEG, f"{name}, {state}: {margin:.1f} deg at {crossing:.3g} Hz"


@pytest.mark.parametrize("name", LOCKED)
def test_startup_from_zero(tmp_path, name):
    corner = corners.by_name(name)
    point = bit.load()
    target = loop.operating_point(point, corner, tmp_path / "op")["xbit.rf_bias"]
    times, level = loop.startup(point, corner, tmp_path / "startup")
    assert loop.settled(times, level, target, corner.vdd) < 5e-6


def test_supply_step_settles_at_the_loop_gain_bandwidth(tmp_path):
    """Second simulation of the loop gain: a closed loop with about 70 deg of margin answers a supply step
    nearly as one pole at the unity-gain frequency, so its time constant is 1 / (2 pi f_u)."""
    point, tt = bit.load(), corners.by_name("tt")
    crossing, margin = loop.gain(point, tt, tmp_path / "gain").margin()
    assert margin > 60
    times, level, at = loop.supply_step(point, tt, tmp_path / "step")
    # the RF level follows the supply, since the loop holds VDD less the RF level
    assert level[-1] - level[times <= at][-1] == pytest.approx(loop.STEP_RISE, rel=0.1)
    assert loop.time_constant(times, level, at) == pytest.approx(1 / (2 * math.pi * crossing), rel=0.3)
