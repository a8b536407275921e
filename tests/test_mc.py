import math

import numpy as np
import pytest

from lodestep import mc
from lodestep.mc import McError


def write_samples(folder, rows, corner="tt"):
    for number, (low, high, level) in enumerate(rows, start=1):
        run = folder / "sp" / f"{corner}_sample_{number}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"step_min_db = {low}\nstep_max_db = {high}\nrf_level_v = {level}\n"
                                         "trim_code = 2\n")


ROWS = [(3.9, 4.1, 0.40), (4.0, 4.2, 0.41), (4.1, 4.3, 0.42)]


# SAMPLES

def test_samples_read_back(tmp_path):
    write_samples(tmp_path, ROWS)
    values = mc.samples(tmp_path, "tt", 3)
    assert list(values["step_max_db"]) == [4.1, 4.2, 4.3]


@pytest.mark.parametrize("spoil", [
    lambda folder: (folder / "sp" / "tt_sample_2" / "command.log").unlink(),
    lambda folder: (folder / "sp" / "tt_sample_3" / "command.log").write_text("step_min_db = 4.0\n"),
    lambda folder: (folder / "sp" / "tt_sample_1" / "command.log").write_text(
        "step_min_db = 4.0\nstep_max_db = 4.1x\nrf_level_v = 0.4\n"),
])
def test_missing_or_garbled_sample_fails(tmp_path, spoil):
    write_samples(tmp_path, ROWS)
    spoil(tmp_path)
    with pytest.raises(McError):
        mc.samples(tmp_path, "tt", 3)


def test_one_sample_gives_no_sigma(tmp_path):
    write_samples(tmp_path, ROWS[:1])
    with pytest.raises(McError):
        mc.samples(tmp_path, "tt", 1)


# STATISTICS

def test_statistics_against_worked_arithmetic():
    # mean 4.0; squares of the deviations 0.01 + 0 + 0.01 over N - 1 = 2 give sigma 0.1
    found = mc.statistics([3.9, 4.0, 4.1])
    assert found["mean"] == pytest.approx(4.0)
    assert found["sigma"] == pytest.approx(0.1)
    assert (found["low"], found["high"]) == (pytest.approx(3.7), pytest.approx(4.3))
    assert found["outside"] == 0
    assert mc.statistics([3.49, 4.0, 4.51])["outside"] == 2


def test_statistics_need_two_values():
    with pytest.raises(McError):
        mc.statistics([4.0])


# SIGNOFF'S TABLE

def values_csv(folder, rows):
    lines = ["row,where,value,unit,netlist"] + [f'{row},"tt, 3sigma of 3 samples",{value},dB,schematic'
                                                 for row, value in rows]
    (folder / "values.csv").write_text("\n".join(lines) + "\n")


def stats_of(rows):
    return {name: mc.statistics([row[index] for row in rows]) for index, name in enumerate(mc.FIGURES)}


def test_centre_is_the_mean_of_both_edges(tmp_path):
    write_samples(tmp_path, ROWS)
    assert list(mc.samples(tmp_path, "tt", 3)["step_centre_db"]) == pytest.approx([4.0, 4.1, 4.2])


def test_table_holds_the_report():
    stats = stats_of(ROWS)
    table = {"step_mc_min": (stats["step_min_db"]["low"], stats["step_min_db"]["high"]),
             "step_mc_max": (stats["step_max_db"]["low"], stats["step_max_db"]["high"])}
    mc.held(stats, table)


@pytest.mark.parametrize("row, edge", [("step_mc_min", 0), ("step_mc_min", 1), ("step_mc_max", 0), ("step_mc_max", 1)])
def test_an_edge_just_past_the_tolerance_fails(row, edge):
    stats = stats_of(ROWS)
    table = {"step_mc_min": [stats["step_min_db"]["low"], stats["step_min_db"]["high"]],
             "step_mc_max": [stats["step_max_db"]["low"], stats["step_max_db"]["high"]]}
    table[row][edge] += 2 * mc.TOLERANCE
    with pytest.raises(McError):
        mc.held(stats, table)


def test_table_reads_both_edges_in_either_order(tmp_path):
    values_csv(tmp_path, [("step_mc_min", 4.3), ("step_mc_min", 3.7), ("step_mc_max", 3.9), ("step_mc_max", 4.5)])
    assert mc.signoff_table(tmp_path, "tt") == {"step_mc_min": (3.7, 4.3), "step_mc_max": (3.9, 4.5)}


@pytest.mark.parametrize("rows", [
    [("step_mc_min", 3.7), ("step_mc_min", 4.3), ("step_mc_max", 3.9)],
    [("step_mc_min", 3.7), ("step_mc_min", "x"), ("step_mc_max", 3.9), ("step_mc_max", 4.5)],
])
def test_short_or_garbled_table_fails(tmp_path, rows):
    values_csv(tmp_path, rows)
    with pytest.raises(McError):
        mc.signoff_table(tmp_path, "tt")


def test_missing_table_fails(tmp_path):
    with pytest.raises(McError):
        mc.signoff_table(tmp_path, "tt")


# ONE RUN THROUGH SIGNOFF

def test_three_samples_agree_with_signoffs_table():
    mc.simulate("tt", 3)
    values = mc.samples(mc.RUNS, "tt", 3)
    stats = {name: mc.statistics(values[name]) for name in values}
    mc.held(stats, mc.signoff_table(mc.RUNS, "tt"))
    assert stats["step_min_db"]["sigma"] > 0
    assert all(math.isfinite(value) for value in np.concatenate(list(values.values())))
