import contextlib
import io
import math

import numpy as np
import pytest

from lodestep import bit, command, corners, mismatch
from lodestep.mismatch import Breakdown, MismatchError, Share

from test_command import environment, signoff_header

SMALL = """\
.subckt att4db_replica D S G B VDD VSS
XM1 D gate S B sg13_lv_nmos w=5.0u l=0.13u ng=1
XD1 B nring VSS isolbox l=4.51u w=10.5u
.ends att4db_replica
.subckt att4db_loop VDD VSS RF
XMload_rep mirror mirror VSS VSS sg13_lv_nmos w=8.0u l=4.0u ng=1
XRtop_rep0 VDD sense VSS rppd w=1.0u l=25.0u
Xreplica0 sense RF VDD RF VDD VSS att4db_replica
XCmiller gate RF cap_cmim w=5u l=5u
.ends att4db_loop
.subckt att4db_series D S G B VDD VSS
XM1 D gate S well sg13_lv_nmos w=200.0u l=0.13u ng=40
XRg G gate VSS rhigh w=0.5u l=6.1u
.ends att4db_series
.subckt att4db_bit RFIN RFOUT ATT ATT_N TRIM0 TRIM1 VDD VSS
Xloop VDD VSS rf_bias att4db_loop
XMbody_on rf_bias ATT_N series_body VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL1 arm_in mid VSS inductor w=3.0u s=2.1u d=30.0u nr_r=1
XRp_0 mid island VSS rppd w=4.0u l=0.92u
.ends att4db_bit
"""


def masked_lines(keep):
    return {line.split()[0] + "@" + str(index) for index, line in enumerate(mismatch.masked(SMALL, keep).splitlines())
            if line.endswith("mm_ok=0")}


def names(keep):
    return sorted(entry.split("@")[0] for entry in masked_lines(keep))


# MASKS

def test_whole_masks_nothing():
    assert names(None) == []


def test_loop_keeps_its_own_devices_and_the_replica():
    assert names(("loop",)) == ["XM1", "XMbody_on", "XRg", "XRp_0"]


def test_switches_keep_every_switch_mos_and_nothing_else():
    assert names(("switches",)) == ["XCmiller", "XM1", "XMload_rep", "XRg", "XRp_0", "XRtop_rep0"]


def test_a_loop_part_keeps_only_itself():
    assert names(("loads",)) == ["XCmiller", "XM1", "XM1", "XMbody_on", "XRg", "XRp_0", "XRtop_rep0"]
    assert names(("replica",)) == ["XCmiller", "XM1", "XMbody_on", "XMload_rep", "XRg", "XRp_0", "XRtop_rep0"]


def test_devices_without_mismatch_are_left_alone():
    text = mismatch.masked(SMALL, ())
    assert "XD1 B nring VSS isolbox l=4.51u w=10.5u\n" in text
    assert "nr_r=1\n" in text


def test_unknown_group_fails():
    with pytest.raises(MismatchError, match="no group mirrors"):
        mismatch.masked(SMALL, ("mirrors",))


def test_schematic_without_mismatched_devices_fails():
    with pytest.raises(MismatchError, match="no device"):
        mismatch.masked(".subckt empty A B\nR1 A B 1k\n.ends empty\n", ("loop",))


# SAMPLE TABLES

def rows_of(values, figure="step_centre_db"):
    other = "rf_level_v" if figure == "step_centre_db" else "step_centre_db"
    return {seed: {figure: value, other: 0.0} for seed, value in enumerate(values, start=1)}


def test_samples_round_trip(tmp_path):
    rows = {1: {"rf_level_v": 0.44, "step_centre_db": 4.01}, 2: {"rf_level_v": 0.45, "step_centre_db": 3.99}}
    mismatch.write_samples(rows, tmp_path / "samples.csv")
    assert mismatch.read_samples(tmp_path / "samples.csv") == rows


@pytest.mark.parametrize("text, message", [
    ("seed,rf_level_v,step_centre_db\n1,0.44,4.01\n2,0.4x5,3.99\n", "line 3"),
    ("seed,rf_level_v,step_centre_db\n1,0.44,4.01\n2,0.45\n", "2 fields"),
    ("seed,rf_level_v,step_centre_db\n1,0.44,nan\n", "not finite"),
    ("seed,rf_level_v,step_centre_db\n1,0.44,4.01\n1,0.45,3.99\n", "seed 1 twice"),
    ("seed,step_centre_db\n1,4.01\n", "first line"),
    ("", "first line"),
])
def test_garbled_samples_fail(tmp_path, text, message):
    (tmp_path / "samples.csv").write_text(text)
    with pytest.raises(MismatchError, match=message):
        mismatch.read_samples(tmp_path / "samples.csv")


def test_missing_samples_file_fails(tmp_path):
    with pytest.raises(MismatchError, match="missing"):
        mismatch.read_samples(tmp_path / "samples.csv")


# BREAKDOWN

def test_shares_add_up_to_the_whole():
    # two shares of sigma 3 and 4 whose variances sum to the whole's 5 squared
    rng = np.random.default_rng(7)
    count = 400
    first, second = rng.normal(0, 3, count), rng.normal(0, 4, count)
    whole = rng.normal(0, 5, count)
    result = mismatch.breakdown(rows_of(whole), {"first": rows_of(first), "second": rows_of(second)},
                                "step_centre_db")
    assert result.root_sum == pytest.approx(math.hypot(first.std(ddof=1), second.std(ddof=1)))
    assert result.whole.sigma == pytest.approx(whole.std(ddof=1))
    assert result.agrees


def test_shares_that_miss_the_whole_are_found():
    rng = np.random.default_rng(7)
    count = 400
    result = mismatch.breakdown(rows_of(rng.normal(0, 8, count)), {"first": rows_of(rng.normal(0, 3, count)),
                                                                    "second": rows_of(rng.normal(0, 4, count))},
                                "step_centre_db")
    assert not result.agrees


def breakdown_at(standard_errors):
    """Shares of 3 and 4 over 101 samples, and a whole whose variance lies STANDARD_ERRORS of the sum above 25."""
    shares = (Share("first", 3.0, 101), Share("second", 4.0, 101))
    low, high = 5.0, 10.0
    for _ in range(200):
        whole = (low + high) / 2
        found = Breakdown(Share("whole", whole, 101), shares)
        if whole ** 2 - 25.0 > standard_errors * found.error:
            high = whole
        else:
            low = whole
    assert 5.0 < low < high < 10.0
    return Breakdown(Share("whole", (low + high) / 2, 101), shares)


def test_agreement_just_inside_and_just_past_its_limit():
    assert breakdown_at(mismatch.AGREEMENT * 0.99).agrees
    assert not breakdown_at(mismatch.AGREEMENT * 1.01).agrees


def test_error_of_the_variance_sum_against_arithmetic():
    # each variance has a standard error of variance * sqrt(2 / (N - 1)), with N = 51 sqrt(2 / 50) = 0.2
    found = Breakdown(Share("whole", 5.0, 51), (Share("first", 3.0, 51), Share("second", 4.0, 51)))
    assert found.error == pytest.approx(0.2 * math.sqrt(25 ** 2 + 9 ** 2 + 16 ** 2))


@pytest.mark.parametrize("order", [("loads", "pair"), ("pair", "loads")])
def test_largest_share_is_named_in_either_order(order):
    sigmas = {"loads": [0.0, 2.0, -2.0, 1.0], "pair": [0.0, 0.5, -0.5, 0.2]}
    parts = {name: rows_of(sigmas[name]) for name in order}
    result = mismatch.breakdown(rows_of([0.0, 2.0, -2.0, 1.0]), parts, "step_centre_db")
    assert result.largest.name == "loads"


def test_missing_sample_of_a_share_fails():
    whole = rows_of([0.1, 0.2, 0.3, 0.4])
    part = rows_of([0.1, 0.2, 0.3])
    with pytest.raises(MismatchError, match="pair: no sample of seed 4"):
        mismatch.breakdown(whole, {"pair": part}, "step_centre_db")


def test_too_few_samples_fail():
    with pytest.raises(MismatchError, match="2 samples"):
        mismatch.breakdown(rows_of([0.1, 0.2]), {"pair": rows_of([0.1, 0.2])}, "step_centre_db")
    with pytest.raises(MismatchError, match="no share"):
        mismatch.breakdown(rows_of([0.1, 0.2, 0.3]), {}, "step_centre_db")


def test_slope_of_a_line():
    rows = {seed: {"rf_level_v": 0.4 + 0.01 * seed, "step_centre_db": 4.0 - 0.05 * seed} for seed in range(1, 6)}
    assert mismatch.slope(rows) == pytest.approx(-5.0)
    flat = {seed: {"rf_level_v": 0.4, "step_centre_db": 4.0 + 0.01 * seed} for seed in range(1, 6)}
    with pytest.raises(MismatchError, match="does not vary"):
        mismatch.slope(flat)


# AGAINST THE SIGN-OFF BENCH AND A SECOND ESTIMATE

def test_sample_equals_the_sign_off_bench_on_the_same_seed(tmp_path):
    # signoff's own header for tt sample 1 (tests/fixtures) against the one that lodestep.mismatch writes
    found = mismatch.sample(bit.load(), corners.by_name("tt"), 1, tmp_path / "mine")
    header = signoff_header(tmp_path, "tt", 1)
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        assert command.main(["sp"], environment(tmp_path / "bench", "tt", header=header)) == 0
    figures = dict(line.split(" = ") for line in printed.getvalue().splitlines())
    assert found["rf_level_v"] == pytest.approx(float(figures["rf_level_v"]), abs=1e-5)
    centre = (float(figures["step_min_db"]) + float(figures["step_max_db"])) / 2
    assert found["step_centre_db"] == pytest.approx(centre, abs=1e-4)


def test_masking_every_device_removes_the_spread(tmp_path, monkeypatch):
    # from a relative folder, as make study gives it
    monkeypatch.chdir(tmp_path)
    point, tt = bit.load(), corners.by_name("tt")
    levels = [mismatch.sample(point, tt, seed, f"run/{seed}", keep=())["rf_level_v"] for seed in (1, 2)]
    assert levels[0] == pytest.approx(levels[1], abs=1e-6)


def test_step_sigma_against_the_slope_times_the_level_sigma(tmp_path):
    """Second estimate: the step's centre follows the RF level, so its sigma is the slope times the level's."""
    rows = mismatch.run_group(bit.load(), "tt", "whole", None, 16, tmp_path, 2)
    step = np.std([row["step_centre_db"] for row in rows.values()], ddof=1)
    level = np.std([row["rf_level_v"] for row in rows.values()], ddof=1)
    assert abs(mismatch.slope(rows)) * level == pytest.approx(step, rel=0.2)


def test_report_names_each_share_and_the_largest(tmp_path):
    rng = np.random.default_rng(3)
    count = 40

    def rows(level_mv, step_db):
        return {seed: {"rf_level_v": 0.44 + level, "step_centre_db": 4.0 + step}
                for seed, (level, step) in enumerate(zip(rng.normal(0, level_mv * 1e-3, count),
                                                         rng.normal(0, step_db, count)), start=1)}

    table = {"whole": rows(6.0, 0.03), "loop": rows(6.0, 0.028), "switches": rows(0.1, 0.007),
             "passives": rows(0.1, 0.003), "replica": rows(2.0, 0.01), "loads": rows(5.0, 0.02),
             "pair": rows(2.5, 0.01), "top resistors": rows(1.0, 0.005), "reference": rows(1.0, 0.005),
             "loop other": rows(0.5, 0.002)}
    assert mismatch.write_report({"tt": table}, {"tt": count}, tmp_path / "mismatch.md") == []
    text = (tmp_path / "mismatch.md").read_text()
    assert text.startswith("# generated by lodestep.mismatch")
    assert "The largest share is loop." in text
    assert "The largest share is loads." in text
    assert "| switches | 0.00" in text


def test_report_lists_a_breakdown_that_misses_the_whole(tmp_path):
    rng = np.random.default_rng(5)

    def rows(step_db):
        return {seed: {"rf_level_v": 0.44 + 1e-3 * seed, "step_centre_db": 4.0 + value}
                for seed, value in enumerate(rng.normal(0, step_db, 60), start=1)}

    table = {name: rows(0.01) for name in ("loop", "switches", "passives", *mismatch.PARTS)}
    table["whole"] = rows(0.05)
    missed = mismatch.write_report({"tt": table}, {"tt": 60}, tmp_path / "mismatch.md")
    assert ("tt", "step centre") in missed
    assert "The shares miss the whole" in (tmp_path / "mismatch.md").read_text()


def test_first_bridge_attempt_at_ss_cold_seed_1_runs_inside_the_rails(tmp_path):
    # the study's first loop attempt with the code it gave ss_cold: the attenuating run, whose nodesets come from
    # the reference state's start-up, settled with an nBuLay above VDD and the ports 0.14 V above the RF level
    # when the loop's netlist listed each device whole; with the fingers listed as drawn it stays inside the rails
    from lodestep import study

    point = bit.load()
    point["loop"] = {**point["loop"], **study.loop_values(1)}
    mismatch.sample(point, corners.by_name("ss_cold"), 1, tmp_path, code=1)
