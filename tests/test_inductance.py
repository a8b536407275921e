import math

import pytest
from scipy import integrate

from lodestep import inductance
from lodestep.inductance import Ladder, Metal, Segment
from lodestep.netlist import CELLS, render
from lodestep.primitives import ls_trace
from lodestep.spice import SimulationError, run

TOP = Metal("TopMetal2", 3e-6, 0.011)
UM = 1e-6


def neumann(first, second):
    """Mutual of two straight filaments by numerical double integration of Neumann's formula."""
    (a1, b1), (a2, b2) = first.direction, second.direction

    def kernel(v, u):
        here = (first.start[0] + u * a1, first.start[1] + u * b1)
        there = (second.start[0] + v * a2, second.start[1] + v * b2)
        return 1 / math.dist(here, there)

    value, _ = integrate.dblquad(kernel, 0, first.length, 0, second.length, epsabs=1e-20, epsrel=1e-10)
    return 1e-7 * (a1 * a2 + b1 * b2) * value


def octagon(across_flats):
    """A closed regular octagon of centre line, across flats in m, current anticlockwise."""
    radius = across_flats / 2 / math.cos(math.pi / 8)
    corners = [(radius * math.cos(math.pi / 8 + k * math.pi / 4), radius * math.sin(math.pi / 8 + k * math.pi / 4))
               for k in range(9)]
    return [Segment(start, end) for start, end in zip(corners, corners[1:])]


# KIT DATA

def test_top_metal_comes_from_the_kit():
    assert inductance.metal("TopMetal2") == TOP


def test_missing_or_garbled_metal_fails(tmp_path):
    garbled = tmp_path / "garbled.itf"
    garbled.write_text("CONDUCTOR TopMetal2 {THICKNESS=3.0 WMIN=2.0}\n")
    with pytest.raises(ValueError, match="RPSQ"):
        inductance.metal("TopMetal2", garbled)
    with pytest.raises(ValueError, match="no CONDUCTOR"):
        inductance.metal("TopMetal3")
    with pytest.raises(OSError):
        inductance.metal("TopMetal2", tmp_path / "none.itf")


# GROVER'S FORMULAS

def test_one_segment_against_grovers_bar_by_hand():
    # 55 um x 3 um x 3 um: L = 2e-7 l (ln(2 l / (w + t)) + 1/2 + 0.2235 (w + t) / l)
    by_hand = 2e-7 * 55e-6 * (math.log(110 / 6) + 0.5 + 0.2235 * 6 / 55)
    assert by_hand == pytest.approx(37.76e-12, rel=1e-3)
    bar = [Segment((0.0, 0.0), (55 * UM, 0.0))]
    assert inductance.inductance(bar, 3 * UM, 3 * UM) == pytest.approx(by_hand, rel=1e-9)


def test_parallel_pair_against_grover_by_hand():
    # 55 um filaments 8 um apart: M = 2e-7 l (ln(l/d + sqrt(1 + (l/d)^2)) - sqrt(1 + (d/l)^2) + d/l)
    ratio = 55 / 8
    by_hand = 2e-7 * 55e-6 * (math.log(ratio + math.sqrt(1 + ratio**2)) - math.sqrt(1 + 1 / ratio**2) + 1 / ratio)
    assert by_hand == pytest.approx(19.37e-12, rel=1e-3)
    first, second = Segment((0.0, 0.0), (55 * UM, 0.0)), Segment((0.0, 8 * UM), (55 * UM, 8 * UM))
    assert inductance.mutual(first, second) == pytest.approx(by_hand, rel=1e-9)


def test_collinear_pair_against_grover_by_hand():
    # two 80 um filaments end to end, 5 um apart: M = 1e-7 [165 ln 165 - 2 (85 ln 85) + 5 ln 5] (um)
    by_hand = 1e-7 * 1e-6 * (165 * math.log(165) - 2 * 85 * math.log(85) + 5 * math.log(5))
    assert by_hand == pytest.approx(9.53e-12, rel=1e-3)
    first, second = Segment((0.0, 0.0), (80 * UM, 0.0)), Segment((85 * UM, 0.0), (165 * UM, 0.0))
    assert inductance.mutual(first, second) == pytest.approx(by_hand, rel=1e-9)


@pytest.mark.parametrize("first, second", [
    (((0, 0), (10, 0)), ((10, 0), (17, 7))),       # meeting at a corner at 45 degrees
    (((0, 0), (10, 0)), ((12, 3), (20, 11))),      # inclined, apart
    (((0, 0), (10, 0)), ((-3, 4), (4, 14))),       # inclined, crossing line outside both
    (((0, 0), (10, 0)), ((4, 3), (20, 3))),        # parallel, offset
    (((0, 0), (10, 0)), ((20, 3), (4, 3))),        # antiparallel, offset
])
def test_mutual_against_neumanns_integral(first, second):
    first = Segment(*[(x * UM, y * UM) for x, y in first])
    second = Segment(*[(x * UM, y * UM) for x, y in second])
    assert inductance.mutual(first, second) == pytest.approx(neumann(first, second), rel=1e-6)


def test_mutual_is_signed_by_the_currents_and_symmetric():
    first, second = Segment((0.0, 0.0), (10 * UM, 0.0)), Segment((12 * UM, 3 * UM), (20 * UM, 11 * UM))
    backwards = Segment(second.end, second.start)
    value = inductance.mutual(first, second)
    assert value > 0
    assert inductance.mutual(second, first) == pytest.approx(value, rel=1e-12)
    assert inductance.mutual(first, backwards) == pytest.approx(-value, rel=1e-12)
    assert inductance.mutual(backwards, first) == pytest.approx(-value, rel=1e-12)


def test_right_angles_carry_no_mutual():
    first, second = Segment((0.0, 0.0), (10 * UM, 0.0)), Segment((12 * UM, 3 * UM), (12 * UM, 20 * UM))
    assert inductance.mutual(first, second) == 0.0


def test_closed_octagon_against_the_circular_loop():
    # A circle of equal area: L = mu0 R (ln(8 R / g) - 2), with g = 0.2235 (w + t) the section's mean distance.
    # The octagon comes out 5.6% higher, from its corners; a factor of 2 or a wrong sign is far outside 10%.
    across = 22.59 * UM
    area = 2 * (1 + math.sqrt(2)) * (across * math.tan(math.pi / 8)) ** 2
    radius = math.sqrt(area / math.pi)
    circle = 4e-7 * math.pi * radius * (math.log(8 * radius / (0.2235 * 6 * UM)) - 2)
    assert circle == pytest.approx(32.6e-12, rel=0.01)
    assert inductance.inductance(octagon(across), 3 * UM, 3 * UM) == pytest.approx(circle, rel=0.10)


# THE LOOP

def test_loop_at_the_kit_default_against_the_kit_estimate():
    # The kit's own estimate for its inductor2 default; its lead convention is not stated.
    found = inductance.loop(2.0, 2.1, 15.48, lead=30.0)
    assert found.henries == pytest.approx(33.303e-12, rel=0.25)


def test_leads_add_inductance_and_the_default_is_near_forty_picohenries():
    values = [inductance.loop(3.0, 2.1, 21.0, lead=lead).henries for lead in (0.0, 10.0, 20.0)]
    assert values[0] < values[1] < values[2]
    assert inductance.loop(**ls_trace.PARAMS).henries == pytest.approx(40e-12, rel=0.05)


def test_wider_loop_has_more_inductance():
    small, large = inductance.loop(3.0, 2.1, 21.0), inductance.loop(3.0, 2.1, 22.0)
    assert small.henries < large.henries
    assert inductance.loop(3.0, 2.1, 19.59).henries < small.henries


def test_resistance_by_hand():
    assert inductance.dc_resistance(55e-6, 3e-6, TOP) == pytest.approx(0.011 * 55 / 3)
    resistivity = 0.011 * 3e-6
    depth = math.sqrt(resistivity / (math.pi * 10e9 * 4e-7 * math.pi))
    rim = depth * (1 - math.exp(-1.5e-6 / depth))
    by_hand = resistivity * 55e-6 / (9e-12 - (3e-6 - 2 * rim) ** 2)
    assert inductance.resistance(55e-6, 3e-6, TOP, 10e9) == pytest.approx(by_hand, rel=1e-9)
    assert inductance.resistance(55e-6, 3e-6, TOP, 1e3) == pytest.approx(inductance.dc_resistance(55e-6, 3e-6, TOP), rel=1e-3)
    assert inductance.resistance(55e-6, 3e-6, TOP, 5e9) < inductance.resistance(55e-6, 3e-6, TOP, 20e9)


def test_loop_resistance_is_its_centre_line():
    found = inductance.loop(3.0, 2.1, 21.0)
    assert found.impedance(0).real == pytest.approx(0.011 * found.length / 3e-6, rel=1e-9)
    assert found.ladder.impedance(0).real == pytest.approx(found.impedance(0).real, rel=1e-9)


@pytest.mark.parametrize("frequency", [5e9, 10e9, 20e9])
def test_ladder_at_six_micrometres_against_the_closed_form(frequency):
    found = inductance.loop(6.0, 2.1, 34.08)
    exact = found.impedance(frequency)
    fitted = found.ladder.impedance(frequency)
    assert fitted.real == pytest.approx(exact.real, rel=inductance.TOLERANCE)
    assert fitted.imag == pytest.approx(exact.imag, rel=inductance.TOLERANCE)


@pytest.mark.parametrize("w, d", [(1.5, 15.48), (14.0, 80.0)])
def test_width_outside_the_fitted_range_is_refused(w, d):
    with pytest.raises(ValueError, match=r"fitted for|needs w"):
        inductance.loop(w, 2.1, d)


def test_ladder_past_its_tolerance_fails():
    worst = max(inductance.loop(3.0, 2.1, 21.0).misfit)
    inductance.loop(3.0, 2.1, 21.0, tolerance=worst * 1.01)
    with pytest.raises(ValueError, match="misses"):
        inductance.loop(3.0, 2.1, 21.0, tolerance=worst * 0.99)


@pytest.mark.parametrize("frequency", [5e9, 25e9])
def test_misfit_takes_the_worst_end_of_the_band(frequency):
    # A plain R-L ladder is exact at one end of the band; its error is largest at the other.
    found = inductance.loop(3.0, 2.1, 21.0)
    exact = found.impedance(frequency)
    plain = Ladder(exact.real, exact.imag / (2 * math.pi * frequency), ())
    other = 30e9 - frequency
    worst = abs(exact.real / found.impedance(other).real - 1)
    assert inductance.misfit(plain, found.impedance)[0] == pytest.approx(worst, rel=1e-6)


def test_two_loops_side_by_side_couple_under_two_percent():
    near, share = inductance.pair_coupling(3.0, 2.1, 21.0, clearance=10.0)
    mirrored, _ = inductance.pair_coupling(3.0, 2.1, 21.0, clearance=10.0, mirror=True)
    closer, _ = inductance.pair_coupling(3.0, 2.1, 21.0, clearance=5.0)
    assert abs(share) < 0.02
    assert mirrored == pytest.approx(-near, rel=1e-9)
    assert abs(closer) > abs(near)


@pytest.mark.parametrize("value", [0.0, -1e-6, None, float("nan"), "55u"])
def test_bad_sizes_fail(value):
    calls = [
        lambda: inductance.self_inductance(value, 3e-6, 3e-6),
        lambda: inductance.self_inductance(55e-6, value, 3e-6),
        lambda: inductance.self_inductance(55e-6, 3e-6, value),
        lambda: inductance.resistance(value, 3e-6, TOP, 10e9),
        lambda: inductance.resistance(55e-6, value, TOP, 10e9),
        lambda: inductance.loop(3.0, 2.1, value),
        lambda: inductance.segments(3.0, 2.1, 21.0, lead=value if value != 0.0 else -1.0),
    ]
    for call in calls:
        with pytest.raises(ValueError):
            call()


@pytest.mark.parametrize("frequency", [-1e9, None, float("inf")])
def test_bad_frequency_fails(frequency):
    with pytest.raises(ValueError):
        inductance.resistance(55e-6, 3e-6, TOP, frequency)


def test_no_segment_fails():
    with pytest.raises(ValueError, match="no segment"):
        inductance.inductance([], 3e-6, 3e-6)


# SPICE MODEL

def test_committed_model_is_generated():
    assert (CELLS / "ls_trace_model.spice").read_text() == inductance.text()


@pytest.mark.parametrize("w, s, d", [(3.0, 2.1, 21.0), (2.0, 2.1, 15.48)])
def test_spice_model_against_the_closed_form(tmp_path, w, s, d):
    frequencies = (5e9, 10e9, 20e9)
    deck = render("ls_trace_ac.sp.j2", model=CELLS / "ls_trace_model.spice", w=w, s=s, d=d, turns=1,
                  frequencies=frequencies)
    found = run(deck, tmp_path, "ac")
    expected = inductance.loop(w, s, d)
    for index, frequency in enumerate(frequencies, 1):
        exact = expected.impedance(frequency)
        assert found[f"r{index}"] == pytest.approx(exact.real, rel=inductance.TOLERANCE)
        assert found[f"x{index}"] == pytest.approx(exact.imag, rel=inductance.TOLERANCE)


@pytest.mark.parametrize("w, s, d, turns", [(3.0, 2.1, 21.5, 1), (3.0, 2.1, 21.0, 2)])
def test_spice_model_refuses_a_size_it_does_not_carry(tmp_path, w, s, d, turns):
    deck = render("ls_trace_ac.sp.j2", model=CELLS / "ls_trace_model.spice", w=w, s=s, d=d, turns=turns,
                  frequencies=(10e9,))
    with pytest.raises(SimulationError):
        run(deck, tmp_path, "ac")


def test_every_drawn_size_is_in_the_model():
    text = (CELLS / "ls_trace_model.spice").read_text()
    assert tuple(ls_trace.PARAMS.values()) in ls_trace.SIZES
    for w, s, d in ls_trace.SIZES:
        assert f"abs(w-{w * 1e-6:.6g})<1e-9 && abs(s-{s * 1e-6:.6g})<1e-9 && abs(d-{d * 1e-6:.6g})" in text
