import io
import math
import re
from pathlib import Path

import numpy as np
import pytest

from lodestep import bit, calibrate, command, corners, kit, netlist, p1db, sparams, spice
from lodestep.calibrate import CalibrationError
from lodestep.checks import CheckError
from lodestep.command import BenchError
from lodestep.p1db import Compression, Stress

FIXTURES = Path(__file__).parent / "fixtures"
CASES = Path(__file__).parent / "cases"
FREQ = np.linspace(5e9, 25e9, 81)


def environment(tmp_path, corner="tt", header=None, netlist_path=None, **changes):
    found = corners.by_name(corner) if corner in {c.name for c in corners.locked()} else corners.by_name("tt")
    header = header or tmp_path / "header.spice"
    if not Path(header).exists():
        Path(header).write_text("* header\n")
    environ = {"SIGNOFF_CORNER": corner, "SIGNOFF_VDD": str(found.vdd), "SIGNOFF_TEMP": str(found.temp),
               "SIGNOFF_PROCESS": found.process, "SIGNOFF_RES": found.res, "SIGNOFF_CAP": found.cap,
               "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(header),
               "SIGNOFF_NETLIST": str(netlist_path or netlist.CELLS / "att4db_bit.spice"), "SIGNOFF_SEED": ""}
    environ.update(changes)
    return {key: value for key, value in environ.items() if value is not None}


def signoff_header(tmp_path, corner, seed):
    """signoff's header for CORNER and SEED (tests/fixtures), with this machine's kit and the project's model."""
    text = (FIXTURES / f"signoff_header_{corner}_sample_{seed}.spice").read_text()
    text = text.replace("$PDK_ROOT", str(kit.kit().root.parent))
    text = text.replace("$MODEL", str(netlist.CELLS / "ls_trace_model.spice"))
    path = tmp_path / "header.spice"
    path.write_text(text)
    return path


# SETTING

def test_setting_of_a_locked_corner(tmp_path):
    run = command.setting(environment(tmp_path, "ss_cold"))
    assert run.corner.name == "ss_cold"
    assert run.signoff["netlist"].name == "att4db_bit.spice"


@pytest.mark.parametrize("changes, message", [
    ({"SIGNOFF_CORNER": "ss_warm"}, "corner ss_warm is not a corner"),
    ({"SIGNOFF_VDD": "1.2"}, "SIGNOFF_VDD = 1.2"),
    ({"SIGNOFF_TEMP": "-41"}, "SIGNOFF_TEMP = -41"),
    ({"SIGNOFF_RES": "bcs"}, "SIGNOFF_RES = bcs"),
    ({"SIGNOFF_VDD": "1.08x"}, "could not convert"),
    ({"SIGNOFF_HEADER": None}, "SIGNOFF_HEADER not set"),
    ({"SIGNOFF_NETLIST": "/nonexistent/cells.spice"}, "is missing"),
])
def test_setting_refuses_a_wrong_run(tmp_path, changes, message):
    with pytest.raises(BenchError, match=message):
        command.setting(environment(tmp_path, "ss_cold", **changes))


def test_corner_missing_from_the_trim_table_fails_with_its_name(tmp_path):
    table = tmp_path / "trim_codes.csv"
    lines = calibrate.TABLE.read_text().splitlines()
    table.write_text("\n".join(line for line in lines if not line.startswith("ff_hot,")) + "\n")
    run = command.setting(environment(tmp_path, "ff_hot"))
    with pytest.raises(CalibrationError, match="no corner ff_hot"):
        command.sp(run, table=table)


# SP FIGURES

def sweep(s21, s11=0.1, s22=0.1):
    ones = np.ones_like(FREQ)
    return sparams.Sweep(FREQ, s11 * ones + 0j, s21 * ones + 0j, s22 * ones + 0j, s21 * ones + 0j)


def sweeps(code, power_on, rl_code=0.1, rl_power_on=0.1):
    reference = sweep(0.9)
    return {("reference", code): reference, ("reference", power_on): reference,
            ("attenuating", code): sweep(0.9 * 10 ** (-4.0 / 20), rl_code, rl_code),
            ("attenuating", power_on): sweep(0.9 * 10 ** (-3.8 / 20), rl_power_on, rl_power_on)}


def test_sp_figures_take_each_code_where_it_belongs():
    figures = command.sp_figures(sweeps(3, 2), {"reference_3.xbit.rf_bias": 0.3}, 3, 2)
    assert figures["step_min_db"] == pytest.approx(4.0)
    assert figures["step_untrimmed_max_db"] == pytest.approx(3.8)
    assert figures["il_ref_max_db"] == pytest.approx(-20 * math.log10(0.9))
    assert figures["rl_in_ref_min_db"] == pytest.approx(20.0)
    assert figures["rf_level_v"] == 0.3
    assert figures["trim_code"] == 3


@pytest.mark.parametrize("first, second", [(0.1, 0.2), (0.2, 0.1)])
def test_return_loss_is_the_worse_of_the_two_codes(first, second):
    figures = command.sp_figures(sweeps(3, 2, first, second), {"reference_3.xbit.rf_bias": 0.3}, 3, 2)
    assert figures["rl_in_att_min_db"] == pytest.approx(-20 * math.log10(0.2))
    assert figures["rl_out_att_min_db"] == pytest.approx(-20 * math.log10(0.2))


def test_sp_figures_without_the_rf_level_fail():
    with pytest.raises(BenchError, match="rf_bias"):
        command.sp_figures(sweeps(3, 2), {}, 3, 2)


# P1DB FIGURES

def stress(oxide, rated=0.5):
    return Stress(5.0, {"xbit.xseries.xm1 gate-body": oxide},
                  {rating: {"xbit.x": rated} for rating in p1db.RATINGS})


def compression(state, dbm, compressed, oxide=0.9, rated=0.5):
    return Compression("tt", state, 2, (-10.0, 20.0), (-1.0, -2.0), -1.0, dbm, compressed, stress(oxide, rated))


@pytest.mark.parametrize("order", [0, 1])
def test_the_lower_state_and_the_worse_stress_are_picked_in_either_order(order):
    results = [compression("reference", 17.4, True, oxide=0.95, rated=0.2),
               compression("attenuating", 20.0, False, oxide=1.1, rated=0.7)]
    if order:
        results.reverse()
    figures = command.p1db_figures(results, 2)
    assert figures["p1db_ref_dbm"] == 17.4 and figures["p1db_ref_compressed"] == 1
    assert figures["p1db_att_dbm"] == 20.0 and figures["p1db_att_compressed"] == 0
    assert figures["p1db_min_dbm"] == 17.4
    assert figures["oxide_max_v"] == 1.1
    assert all(figures[rating] == 0.7 for rating in p1db.RATINGS)


def test_p1db_figures_need_both_states():
    with pytest.raises(BenchError):
        command.p1db_figures([compression("reference", 17.4, True)], 2)
    with pytest.raises(BenchError):
        command.p1db_figures([compression("reference", 17.4, True), compression("reference", 18.0, True)], 2)


def test_p1db_figures_need_every_rating():
    bare = Compression("tt", "attenuating", 2, (-10.0, 20.0), (-5.0, -5.1), -5.0, 20.0, False,
                       Stress(5.0, {"xbit.xshunt.xm1 gate-source": 0.8}))
    with pytest.raises(BenchError, match="no mos_junction_v"):
        command.p1db_figures([compression("reference", 17.4, True), bare], 2)


def stressed(**changes):
    figures = {"oxide_max_v": 1.1, **{rating: 0.5 * limit for rating, limit in p1db.RATINGS.items()}}
    figures.update(changes)
    return figures


def test_stress_at_its_limits_is_held():
    command.stress_held(stressed(oxide_max_v=1.32, **p1db.RATINGS))


@pytest.mark.parametrize("name", ["oxide_max_v", *sorted(p1db.RATINGS)])
def test_stress_just_past_a_limit_fails(name):
    limit = p1db.STRESS_LIMIT if name == "oxide_max_v" else p1db.RATINGS[name]
    with pytest.raises(BenchError, match=name):
        command.stress_held(stressed(**{name: limit + 0.01}))


# PRINTING

def test_report_prints_every_figure():
    out = io.StringIO()
    command.report({"a_db": 1.0, "b": 2, "extra": 3.0}, ("a_db", "b"), out)
    assert out.getvalue() == "a_db = 1\nb = 2\n"


@pytest.mark.parametrize("figures", [{"a_db": 1.0}, {"a_db": 1.0, "b": math.nan}, {"a_db": 1.0, "b": "4.0"},
                                     {"a_db": 1.0, "b": True}])
def test_report_refuses_a_missing_or_unreadable_figure(figures):
    with pytest.raises(BenchError):
        command.report(figures, ("a_db", "b"), io.StringIO())


# RUNS

def test_main_refuses_an_unknown_bench(tmp_path, capsys):
    assert command.main(["noise"], environment(tmp_path)) == 2


def test_failed_simulation_exits_non_zero(tmp_path, capsys):
    broken = tmp_path / "cells.spice"
    broken.write_text(".subckt att4db_bit RFIN RFOUT ATT ATT_N TRIM0 TRIM1 VDD VSS\nXbad RFIN RFOUT nomodel\n"
                      ".ends att4db_bit\n")
    header = signoff_header(tmp_path, "ss_cold", 12)
    assert command.main(["sp"], environment(tmp_path, "ss_cold", header=header, netlist_path=broken)) == 1
    assert "SimulationError" in capsys.readouterr().err


def test_garbled_sweep_exits_non_zero(tmp_path, monkeypatch, capsys):
    original = sparams.table

    def garbled(path, names):
        text = Path(path).read_text().split("\n")
        text[5] = text[5].replace("e", "x", 1)
        Path(path).write_text("\n".join(text))
        return original(path, names)

    monkeypatch.setattr(sparams, "table", garbled)
    header = signoff_header(tmp_path, "tt", 1)
    assert command.main(["sp"], environment(tmp_path, "tt", header=header)) == 1
    assert "SweepError" in capsys.readouterr().err


# SAMPLE 12 AT SS_COLD

def earlier_run(corner, code):
    """A reference run of the bit at e029125, where sample 12 at ss_cold was found on the false point: its one
    replica finger had a p-well of its own, guessed as every other well."""
    run, = bit.plan(bit.load(), corner, (code,), ("reference",))
    rf = bit.level(bit.load()) * corner.vdd
    boxes = [box for box in run["boxes"] if ".xreplica" not in box.nring]
    boxes.append(bit.Isolbox.inside("xbit.xloop.xreplica", rf, corner.vdd))
    printed = {node for node in run["printed"] if ".xreplica" not in node} | {"xbit.xloop.sense"}
    printed |= {node for box in boxes for node in box.levels}
    return {**run, "boxes": boxes, "printed": sorted(printed)}


def test_sample_12_at_ss_cold_settles_inside_the_rails(tmp_path, capsys):
    header = signoff_header(tmp_path, "ss_cold", 12)
    run = environment(tmp_path, "ss_cold", header=header, SIGNOFF_SEED="12")
    assert command.main(["sp"], run) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert set(printed) == set(command.SP_FIGURES)
    assert float(printed["trim_code"]) == calibrate.code("ss_cold")
    assert 0.25 < float(printed["rf_level_v"]) < 0.35


@pytest.mark.parametrize("guess", ["start-up", "fixed", "fixed, gmin stepping"])
def test_sample_12_at_ss_cold_on_the_earlier_bit(tmp_path, guess):
    # the earlier bit's sp deck with its nodesets from a start-up, and with every well guessed at 0.4 VDD; the
    # plain Newton solve takes the fixed guess to the isolbox's false point, and the second try of the bench,
    # from gmin stepping, does not
    header = signoff_header(tmp_path, "ss_cold", 12)
    corner = corners.by_name("ss_cold")
    run = earlier_run(corner, 3)
    files = {"header": header, "netlist": CASES / "att4db_bit_e029125.spice"}
    levels = bit.nodeset_levels([run])
    if guess == "start-up":
        levels = bit.settled(run, corner, tmp_path / "startup", signoff=files)
        levels = {node: levels[node] for node in bit.nodeset_levels([run])}
    deck = netlist.render("sp_att4db_bit.sp.j2", corner=corner, model=None, cell=None, runs=[run], levels=levels,
                          points=bit.POINTS, start=bit.START, stop=bit.STOP, signoff=files,
                          noopiter=guess == "fixed, gmin stepping")
    from lodestep import checks

    values = spice.run(deck, tmp_path / "sp", "sp")
    nodes = [node for box in run["boxes"] for node in box.levels]
    wells = {node: values[f"reference_3.{node}"] for node in nodes}
    if guess == "fixed":
        with pytest.raises(CheckError, match="xreplica.well"):
            checks.well_voltages(wells, nodes, corner.vdd)
    else:
        checks.well_voltages(wells, nodes, corner.vdd)
        assert 0.25 < values["reference_3.xbit.rf_bias"] < 0.35


def test_start_up_runs_past_its_last_measure():
    # tt sample 62 ended its run a hair before 5 us, so a measure at the very end found nothing
    point, corner = bit.load(), corners.by_name("tt")
    run, = bit.plan(point, corner, (2,), ("reference",))
    deck = netlist.render("startup_att4db_bit.sp.j2", corner=corner, run=run, nodes=["xbit.rf_bias"], model="m",
                          cell="c", signoff=None, ramp=bit.RAMP, step=bit.SETTLE_STEP, stop=bit.SETTLE_STOP,
                          early=bit.SETTLE_STOP - bit.SETTLE_WINDOW)
    tran = re.search(r"^tran (\S+) (\S+)$", deck, re.M)
    measures = [float(value) for value in re.findall(r"at=(\S+)$", deck, re.M)]
    assert float(tran[2]) > max(measures) == pytest.approx(bit.SETTLE_STOP)


def test_sample_7_at_ff_cold_starts_up_within_its_limit(tmp_path, capsys, monkeypatch):
    # with the default abstol its start-up went on at steps of tens of ps and ran past 600 s
    monkeypatch.setattr(spice, "TIMESTEP", 60)
    header = signoff_header(tmp_path, "ff_cold", 7)
    assert command.main(["sp"], environment(tmp_path, "ff_cold", header=header, SIGNOFF_SEED="7")) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["trim_code"]) == calibrate.code("ff_cold")
