import math
from dataclasses import replace

import numpy as np
import pytest

from lodestep import sizing, theory
from lodestep.sizing import Devices, DeviceTableError, Network, SizingError

TYPICAL = Devices("tt", 1 / 3, 1381.5, -6.9e-10, 621.3, 2.60e-16, 1.29e-16, 3.23e-16, 1.22e-16)


# DEVICE TABLE

def test_table_round_trip(tmp_path):
    slow = replace(TYPICAL, corner="ss_cold", ron_series=2708.0)
    sizing.write_table([TYPICAL, slow], tmp_path / "devices.csv")
    table = sizing.read_table(tmp_path / "devices.csv")
    assert sizing.lookup(table, "ss_cold", 1 / 3).ron_series == pytest.approx(2708.0)
    with pytest.raises(DeviceTableError, match="no device data"):
        sizing.lookup(table, "ff_hot", 1 / 3)


def test_missing_table_fails(tmp_path):
    with pytest.raises(DeviceTableError, match="missing"):
        sizing.read_table(tmp_path / "none.csv")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("ron_shunt", "ron_switch"), "columns"),
    (lambda text: text.replace("621.3", "six"), "could not convert"),
    (lambda text: text.replace("621.3", "nan"), "not a number"),
    (lambda text: text.replace("621.3", "-621.3"), "not positive"),
    (lambda text: text.split("\n")[0] + "\n", "holds no corner"),
])
def test_garbled_table_fails(tmp_path, edit, message):
    path = tmp_path / "devices.csv"
    sizing.write_table([TYPICAL], path)
    path.write_text(edit(path.read_text()))
    with pytest.raises(DeviceTableError, match=message):
        sizing.read_table(path)


def test_series_reactance_may_be_negative():
    assert replace(TYPICAL, lon_series=-1e-9).lon_series < 0


# CLOSED FORM AGAINST WORKED ARITHMETIC

def test_reference_loss_by_hand():
    # 7 ohm beside 2 x 12.5 ohm is 5.47 ohm between two 50 ohm ports
    parallel = 7 * 25 / 32
    assert sizing.reference_loss_db(7.0, 12.5) == pytest.approx(20 * math.log10(1 + parallel / 100), abs=1e-12)


def test_tee_carries_the_reference_loss():
    ron = 6.9
    rs, rshunt = sizing.tee(4.0, ron)
    loss = sizing.reference_loss_db(ron, rs)
    assert (rs, rshunt) == pytest.approx(theory.tee_pad(4.0 + loss), rel=1e-9)
    assert 0.3 < loss < 0.6
    assert rs > theory.tee_pad(4.0)[0]


def test_series_width_takes_the_worst_corner_in_either_order():
    fast = replace(TYPICAL, corner="ff_cold", ron_series=930.0)
    slow = replace(TYPICAL, corner="ss_cold", ron_series=2708.0)
    # 1 dB with 2 x 13 ohm beside M1: Ron up to 1 / (1 / 12.2 - 1 / 26) = 22.98 ohm,
    # so 2708 / 22.98 = 117.8 um rounds up to 120 um, and 930 / 22.98 = 40.5 um to 80 um
    assert sizing.series_width([fast, slow], 13.0) == sizing.series_width([slow, fast], 13.0) == 120.0
    assert sizing.series_width([fast], 13.0) == 80.0


def test_series_width_that_cannot_be_met_fails():
    with pytest.raises(SizingError, match="no W1"):
        sizing.series_width([replace(TYPICAL, ron_series=1e7)], 13.0)


def test_trim_segment_by_hand():
    # 20 ohm shorted by 30 ohm leaves 12 ohm: a drop of 8 ohm
    assert sizing.trim_segment(8.0, 30.0) == pytest.approx(20.0, rel=1e-12)
    assert sizing.trim_segment(8.0, 0.0) == pytest.approx(8.0)
    for bad in ((0.0, 30.0), (-1.0, 30.0), (8.0, -1.0), (float("nan"), 30.0)):
        with pytest.raises(SizingError):
            sizing.trim_segment(*bad)


def test_shunt_ohms_by_hand():
    segments, switches = [20.0, 40.0], [30.0, 30.0]
    assert sizing.shunt_ohms(50.0, 10.0, segments, switches, 0) == pytest.approx(120.0)
    assert sizing.shunt_ohms(50.0, 10.0, segments, switches, 1) == pytest.approx(60.0 + 12.0 + 40.0)
    assert sizing.shunt_ohms(50.0, 10.0, segments, switches, 2) == pytest.approx(60.0 + 20.0 + 1200.0 / 70.0)


@pytest.mark.parametrize("ohms, segments, width", [(11.3, 4, 5.0), (40.0, 2, 4.0), (18.6, None, None)])
def test_rppd_geometry_gives_the_ohms(ohms, segments, width):
    from lodestep.primitives.segmented_resistor import nominal_ohms

    drawn = sizing.rppd(ohms, segments, width)
    assert drawn["length"] >= sizing.MIN_LENGTH
    # a 10 nm length step moves a 0.5 um long, 1 um wide segment by about 2.6 ohm
    assert nominal_ohms("parallel", **drawn) == pytest.approx(ohms, abs=260 * sizing.GRID / drawn["width"])


def test_rppd_refuses_what_cannot_be_drawn():
    with pytest.raises(SizingError, match="wider than 40"):
        sizing.rppd(0.5)
    with pytest.raises(SizingError):
        sizing.rppd(-3.0)


# IDEAL NETWORK

def test_attenuating_network_without_coff_is_eq1():
    network = Network(rs=11.3, ls=40e-12, rshunt=103.0, rp=95.0, ron1=7.0, lon1=0.0, coff1=0.0, cblock=1.0,
                      cisland=1e-15)
    freq = np.array([5e9, 20e9])
    measured = np.degrees(np.angle(sizing.s21(network, freq, "attenuating")))
    expected = [theory.phase_deg(f, 40e-12, 11.3, 95.0, 8.0) for f in freq]
    assert measured == pytest.approx(expected, abs=1e-9)


def test_reference_network_by_hand():
    # M1 of 7 ohm beside 2 x 11.3 ohm, shunt arm open: S21 = 2 Z0 / (2 Z0 + R)
    network = Network(rs=11.3, ls=0.0, rshunt=100.0, rp=1e12, ron1=7.0, lon1=0.0, coff1=0.0, cblock=1.0,
                      cisland=1e-30)
    parallel = 7 * 22.6 / 29.6
    assert abs(sizing.s21(network, [1e9], "reference")[0]) == pytest.approx(100 / (100 + parallel), rel=1e-9)
    with pytest.raises(ValueError, match="neither"):
        sizing.s21(network, [1e9], "through")


def test_block_holds_its_lag():
    network = Network(rs=12.5, ls=40e-12, rshunt=93.0, rp=60.0, ron1=6.9, lon1=0.0, coff1=52e-15,
                      cblock=4e-12, cisland=30e-15)
    farads = sizing.block_farads(network, limit=0.8)
    assert farads >= sizing.MIN_BLOCK

    def lag(value):
        return abs(sizing.step_and_phase(replace(network, cblock=value * 0.9), [5e9])[1][0]
                   - sizing.step_and_phase(replace(network, cblock=1.0), [5e9])[1][0])

    assert lag(farads) <= 0.8
    if farads > sizing.MIN_BLOCK:
        assert lag(farads / 1.1) > 0.8


# WORST-CORNER PICKS AND LIMITS

@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_picks_in_either_order(order):
    values = {"a": {"x": 1.0}, "b": {"x": 2.0}}
    rows = {name: values[name] for name in order}
    assert sizing.worst(rows, "x", "max") == ("b", 2.0)
    assert sizing.worst(rows, "x", "min") == ("a", 1.0)


def test_worst_fails_on_missing_or_garbled_rows():
    with pytest.raises(SizingError, match="no corner"):
        sizing.worst({}, "x", "max")
    with pytest.raises(SizingError, match="has no x"):
        sizing.worst({"a": {"y": 1.0}}, "x", "max")
    with pytest.raises(SizingError, match="not a finite"):
        sizing.worst({"a": {"x": float("nan")}}, "x", "max")
    with pytest.raises(SizingError, match="sense"):
        sizing.worst({"a": {"x": 1.0}}, "x", "worst")


def test_spread_in_either_order():
    assert sizing.spread({"ss": 3.5, "ff": 4.2}) == pytest.approx(0.7)
    assert sizing.spread({"ff": 4.2, "ss": 3.5}) == pytest.approx(0.7)
    with pytest.raises(SizingError, match="two corners"):
        sizing.spread({"tt": 4.0})


GOOD = {"step_min_db": 3.9, "step_max_db": 4.1, "il_ref_max_db": 1.0, "phase_err_max_deg": 1.0,
        "rl_in_ref_min_db": 15.0, "rl_out_ref_min_db": 15.0, "rl_in_att_min_db": 15.0, "rl_out_att_min_db": 15.0}
PAST = [("step_min_db", sizing.STEP_DB - sizing.STEP_WINDOW_DB, -1), ("step_max_db", sizing.STEP_DB + sizing.STEP_WINDOW_DB, 1),
        ("il_ref_max_db", sizing.IL_REF_DB, 1), ("phase_err_max_deg", sizing.PHASE_DEG, 1),
        ("rl_in_ref_min_db", sizing.RETURN_LOSS_DB, -1), ("rl_out_ref_min_db", sizing.RETURN_LOSS_DB, -1),
        ("rl_in_att_min_db", sizing.RETURN_LOSS_DB, -1), ("rl_out_att_min_db", sizing.RETURN_LOSS_DB, -1)]


def test_limits_pass_a_good_point():
    assert sizing.limits({"tt": GOOD, "ss": GOOD}, 0.3, {"tt": 4.0, "ss": 3.2}) == []


@pytest.mark.parametrize("figure, limit, sense", PAST)
def test_limits_catch_a_case_just_past_each(figure, limit, sense):
    inside = {**GOOD, figure: limit - sense * 1e-3}
    outside = {**GOOD, figure: limit + sense * 1e-3}
    assert sizing.limits({"tt": GOOD, "ss": inside}, 0.3, {"tt": 4.0, "ss": 3.5}) == []
    failures = sizing.limits({"tt": GOOD, "ss": outside}, 0.3, {"tt": 4.0, "ss": 3.5})
    assert len(failures) == 1 and failures[0].startswith(figure) and "at ss" in failures[0]


def test_limits_catch_a_spread_just_past_three_lsb():
    rows = {"tt": GOOD, "ss": GOOD}
    assert sizing.limits(rows, 0.3, {"tt": 4.0, "ss": 4.0 - 0.899}) == []
    assert "untrimmed spread" in sizing.limits(rows, 0.3, {"tt": 4.0, "ss": 4.0 - 0.901})[0]
    with pytest.raises(SizingError):
        sizing.limits(rows, 0.0, {"tt": 4.0, "ss": 3.9})
