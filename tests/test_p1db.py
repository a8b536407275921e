import math

import numpy as np
import pytest

from lodestep import bit, corners, netlist, p1db, sparams
from lodestep.checks import CheckError
from lodestep.p1db import Compression, Stress, StressError, WaveformError

START, STOP = 2e-9, 3e-9
NAMES = ["v(p1)", "v(p2)"]


def result(p1db_dbm, compressed, state="reference"):
    return Compression("tt", state, 1, (-10.0, 15.0), (-1.0, -1.5), -1.0, p1db_dbm, compressed, None)


def wrdata(path, rows, header=("time", *NAMES)):
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def good_rows():
    times = START + 1e-12 * np.arange(1001)
    return np.column_stack([times, 0.3 * np.sin(2 * np.pi * 1e10 * times), 0.2 * np.sin(2 * np.pi * 1e10 * times)])


# DRIVE

def test_emf_of_zero_dbm():
    assert p1db.emf(0.0) == pytest.approx(2 * math.sqrt(2 * 50 * 1e-3))


@pytest.mark.parametrize("dbm", [-10.0, 5.0, 15.0])
def test_matched_load_takes_the_available_power(dbm):
    assert p1db.power_dbm(p1db.emf(dbm) / 2) == pytest.approx(dbm)


def test_sweep_is_fixed_and_holds_the_stress_drive():
    assert p1db.POWERS == (-10.0, -5.0, 0.0, 5.0, 6.0, 7.0, 8.0, 9.0, 10.0, 11.0, 12.0, 13.0, 14.0, 15.0, 16.0)
    assert p1db.STRESS_DBM in p1db.POWERS


# COMPRESSION

def test_compression_between_two_points():
    # target -2.0 dB lies 0.5 / 0.8 of the way from 2 dBm (-1.5 dB) to 3 dBm (-2.3 dB)
    assert p1db.compression_point([0, 1, 2, 3, 4], [-1.0, -1.1, -1.5, -2.3, -3.0]) == (pytest.approx(2.625), True)


def test_a_curve_just_past_1_db_compresses():
    assert p1db.compression_point([-10, 10, 16], [-1.0, -1.5, -2.001]) == (pytest.approx(10 + 6 * 0.5 / 0.501), True)


def test_a_curve_just_short_of_1_db_does_not():
    assert p1db.compression_point([-10, 10, 16], [-1.0, -1.5, -1.999]) == (16.0, False)


def test_compression_on_a_point():
    assert p1db.compression_point([0, 5, 10], [-4.0, -4.5, -5.0]) == (pytest.approx(10.0), True)


def test_first_crossing_counts():
    assert p1db.compression_point([0, 1, 2, 3], [0.0, -2.0, -0.5, -3.0]) == (pytest.approx(0.5), True)


@pytest.mark.parametrize("gains", [[-1.0, -1.2, -1.9, -1.99], [-4.6, -4.5, -4.3, -4.2]])
def test_no_compression_is_flagged(gains):
    assert p1db.compression_point([0, 5, 10, 15], gains) == (15.0, False)


@pytest.mark.parametrize("powers, gains", [
    ([0], [-1.0]),
    ([0, 1], [-1.0]),
    ([0, 0], [-1.0, -2.5]),
    ([1, 0], [-1.0, -2.5]),
    ([0, 1], [-1.0, math.nan]),
])
def test_bad_curve_fails(powers, gains):
    with pytest.raises(ValueError):
        p1db.compression_point(powers, gains)


@pytest.mark.parametrize("first, second, lowest", [
    ((12.4, True), (8.1, True), (8.1, True)),
    ((15.0, False), (14.2, True), (14.2, True)),
    ((15.0, False), (15.0, True), (15.0, True)),
    ((9.0, False), (12.0, True), (9.0, False)),
])
def test_worst_in_either_order(first, second, lowest):
    for order in ((first, second), (second, first)):
        found = p1db.worst(result(*values) for values in order)
        assert (found.p1db_dbm, found.compressed) == lowest


# WAVEFORMS

def test_fundamental_of_a_sine():
    rows = good_rows()
    assert p1db.fundamental(rows[:, 0], rows[:, 2]) == pytest.approx(0.2, rel=1e-9)


def test_fundamental_needs_whole_periods():
    rows = good_rows()[:951]
    with pytest.raises(WaveformError):
        p1db.fundamental(rows[:, 0], rows[:, 1])


def test_waveform_reads_back(tmp_path):
    times, waves = p1db.read(wrdata(tmp_path / "d.txt", good_rows()), NAMES, START, STOP)
    assert len(times) == 1001
    assert waves["v(p2)"].max() == pytest.approx(0.2, rel=1e-3)


def garbled(path):
    text = path.read_text().split("\n")
    text[500] = text[500].replace("e-", "x-", 1)
    path.write_text("\n".join(text))


def short(path):
    path.write_text("\n".join(path.read_text().split("\n")[:700]))


def renamed(path):
    path.write_text(path.read_text().replace("v(p2)", "v(p3)", 1))


def ragged(path):
    text = path.read_text().split("\n")
    text[10] = " ".join(text[10].split()[:2])
    path.write_text("\n".join(text))


def infinite(path):
    text = path.read_text().split("\n")
    text[20] = text[20].rsplit(" ", 1)[0] + " inf"
    path.write_text("\n".join(text))


def empty(path):
    path.write_text("")


@pytest.mark.parametrize("spoil", [garbled, short, renamed, ragged, infinite, empty, lambda path: path.unlink()])
def test_spoilt_waveform_fails(tmp_path, spoil):
    path = wrdata(tmp_path / "d.txt", good_rows())
    spoil(path)
    with pytest.raises(WaveformError):
        p1db.read(path, NAMES, START, STOP)


def test_missing_print_fails():
    tt = corners.by_name("tt")
    point = bit.load()
    run = {"name": "reference_1", "boxes": bit.isolboxes("xbit", "reference", point, tt.vdd)}
    values = {f"reference_1.{node}": level for box in run["boxes"] for node, level in box.levels.items()}
    rf = bit.level(point) * tt.vdd
    values |= {f"reference_1.{node}": rf
               for node in ("rfin", "rfout", "xbit.island", "xbit.tap1", "xbit.tap2", "xbit.foot", "xbit.rf_bias",
                            "xbit.xloop.sense")}
    p1db.dc_checks(values, run, tt.vdd, point)
    for node in ("reference_1.xbit.xshunt.well", "reference_1.xbit.tap2", "reference_1.xbit.foot"):
        with pytest.raises(CheckError):
            p1db.dc_checks({key: value for key, value in values.items() if key != node}, run, tt.vdd, point)


# STRESS

@pytest.mark.parametrize("volts", [1.31, 1.32])
def test_stress_within_the_limit_passes(volts):
    assert p1db.held(Stress(5.0, {"xshunt gate-drain": volts, "xseries drain-source": 0.4})) == ("xshunt gate-drain", volts)


@pytest.mark.parametrize("volts", [1.33, 1.3201, math.nan])
def test_stress_past_the_limit_fails(volts):
    with pytest.raises(StressError):
        p1db.held(Stress(5.0, {"xseries drain-source": 0.4, "xtrim0 gate-body": volts}))


def test_stress_with_no_pair_fails():
    with pytest.raises(StressError):
        p1db.held(Stress(5.0, {}))


def bit_devices():
    return p1db.devices(netlist.CELLS / "att4db_bit.spice")


def test_pair_maxima_take_every_terminal():
    found = bit_devices()
    waves = {name: np.zeros(4) for name in p1db.nodes(found)}
    waves["v(xbit.xshunt.gate)"] = np.array([0.0, 0.7, -1.1, 0.2])
    waves["v(xbit.tap2)"] = np.array([0.0, -0.2, 0.3, 0.1])
    pairs = p1db.pair_maxima(waves, found)
    mos = [device for device in found if device.model in p1db.MOS]
    # M1, M2, two trim switches, the body switch, each replica finger and the loop's fingers as drawn
    assert len(mos) == 5 + bit.load()["loop"]["replicas"] + 14
    assert len(pairs) == 4 * len(mos)
    assert pairs["xbit.xshunt.xm1 gate-drain"] == pytest.approx(1.4)
    assert pairs["xbit.xshunt.xm1 gate-source"] == pytest.approx(1.1)
    assert "xbit.xshunt.xm1 drain-body" not in pairs
    assert Stress(5.0, pairs).worst == ("xbit.xshunt.xm1 gate-drain", pytest.approx(1.4))


def test_nring_above_the_oxide_limit_is_not_a_mos_pair():
    # the n-ring follows the channel up to 1.66 V at ff and 5 dBm; it is a junction, not a thin-oxide pair
    found = bit_devices()
    waves = {name: np.full(4, 0.5) for name in p1db.nodes(found)}
    waves["v(xbit.xseries.nring)"] = np.full(4, 1.66)
    waves["v(xbit.xshunt.gate)"] = np.full(4, 1.0)
    pairs = p1db.pair_maxima(waves, found)
    assert not any("nring" in name for name in pairs)
    assert p1db.held(Stress(5.0, pairs))[1] == pytest.approx(0.5)
    rated = p1db.rated_maxima(waves, found)
    assert rated["isolbox_well_v"]["xbit.xseries.xd1 well-nbl"] == pytest.approx(1.16)
    assert rated["isolbox_substrate_v"]["xbit.xseries.xd1 substrate-nbl"] == pytest.approx(1.66)


def rated_stress(values):
    return Stress(5.0, {"xbit.xseries.xm1 gate-body": 0.9},
                  {rating: {"xbit.a": 0.1, "xbit.b": values.get(rating, 0.2)} for rating in p1db.RATINGS})


@pytest.mark.parametrize("rating", sorted(p1db.RATINGS))
def test_a_rating_just_met_passes_and_just_past_fails(rating):
    limit = p1db.RATINGS[rating]
    assert p1db.within_ratings(rated_stress({rating: limit}))[rating] == ("xbit.b", limit)
    with pytest.raises(StressError, match=rating):
        p1db.within_ratings(rated_stress({rating: limit + 0.01}))


def test_a_missing_or_unreadable_rating_fails():
    stress = rated_stress({})
    del stress.rated["mim_v"]
    with pytest.raises(StressError, match="no mim_v"):
        p1db.within_ratings(stress)
    with pytest.raises(StressError):
        p1db.within_ratings(rated_stress({"rppd_ma_per_um": math.nan}))


def test_reverse_bias_of_each_junction_against_worked_arithmetic():
    # an NMOS body at 0.3 V under a drain at 1.0 V: 0.7 V reverse; the PMOS body at VDD over a drain at 0.2 V
    found = bit_devices()
    waves = {name: np.full(4, 0.3) for name in p1db.nodes(found)}
    waves["v(rfin)"] = np.array([0.3, 1.0, 0.3, -0.1])
    waves["v(vdd)"] = np.full(4, 1.2)
    waves["v(xbit.xloop.pbias)"] = np.full(4, 0.2)
    rated = p1db.rated_maxima(waves, found)
    assert rated["mos_junction_v"]["xbit.xseries.xm1 body-drain"] == pytest.approx(0.7)
    assert rated["mos_junction_v"]["xbit.xloop.xmbias_0 body-drain"] == pytest.approx(1.0)
    # rppd of the series arm, 0.7 um long: 0.7 V across 260 ohm/sq gives 1e3 * 0.7 / (260 * 0.7) mA/um
    assert rated["rppd_ma_per_um"]["xbit.xrs1_0"] == pytest.approx(1e3 / 260, rel=1e-6)


# SIMULATION

def test_small_signal_gain_matches_the_ac_bench(tmp_path):
    tt = corners.by_name("tt")
    point = bit.load()
    code = point["trim"]["power_on"]
    found = p1db.measure(point, tt, "reference", code, tmp_path / "tran", powers=(-10, -9), stress_dbm=-10)
    sweep = bit.ac(point, tt, tmp_path / "ac", codes=(code,), states=("reference",))["reference", code]
    s21_db = sparams.db(sweep.s21)[sparams.at(sweep, p1db.FREQ)]
    assert found.small_signal_db == pytest.approx(s21_db, abs=0.1)
    assert not found.compressed
    assert found.stress.dbm == -10


def test_every_oxide_pair_holds_at_ff_hot_and_5_dbm(tmp_path):
    point = bit.load()
    ff_hot = corners.by_name("ff_hot")
    found = p1db.measure(point, ff_hot, "attenuating", point["trim"]["power_on"], tmp_path, powers=(-10.0, 5.0))
    p1db.held(found.stress)
