import math
import re

import pytest

from lodestep import bit, calibrate, checks, corners, sparams
from lodestep.bit import DesignPointError
from lodestep.netlist import CELLS


def test_committed_schematic_is_the_design_points():
    assert (CELLS / "att4db_bit.spice").read_text() == bit.schematic()


def test_schematic_holds_every_device():
    text = bit.schematic()
    body = text[text.index(".subckt att4db_bit"):]
    assert len(re.findall(r"^XL\d \S+ \S+ VSS inductor ", body, re.M)) == 2
    assert len(re.findall(r"^X(series|shunt|trim\d) ", body, re.M)) == 4
    assert text.count(" isolbox ") == 4  # one in each switch subckt and in the loop's replica
    assert text.count(" rhigh ") >= 3 * 3 + 3  # gate, body and feed of three switch cells, bias feeds
    assert " m=" not in text
    # no node of the bit may take a port's name in another case, since ngspice folds case
    nodes = {node.lower() for line in body.splitlines()[1:] if line.startswith("X") for node in line.split()[1:3]}
    ports = {port.lower() for port in bit.PORTS}
    assert nodes & ports <= {"rfin", "rfout", "vdd", "vss", "att", "att_n"}


def test_design_point_missing_or_garbled_fails(tmp_path):
    with pytest.raises(OSError):
        bit.load(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[bias\n")
    with pytest.raises(DesignPointError):
        bit.load(garbled)


@pytest.mark.parametrize("edit, message", [
    (lambda point: point.pop("rp"), r"no \[rp\]"),
    (lambda point: point["ls"].pop("d"), "has no d"),
    (lambda point: point["ls"].update(d=21.5), "not one the loop's model carries"),
    (lambda point: point["trim"]["bit"].pop(), "trim bits"),
    (lambda point: point["trim"].update(power_on=4), "power-on code"),
    (lambda point: point["rs"].update(length=0.3), "rppd needs"),
])
def test_design_point_out_of_bounds_fails(edit, message):
    point = bit.load()
    edit(point)
    with pytest.raises(DesignPointError, match=message):
        bit.check(point)


def test_lines():
    assert bit.lines("reference", 2, 1.2) == {"att": 0.0, "att_n": 1.2, "trim": [0.0, 0.0]}
    assert bit.lines("attenuating", 2, 1.2) == {"att": 1.2, "att_n": 0.0, "trim": [0.0, 1.2]}
    assert bit.lines("attenuating", 1, 1.2) == {"att": 1.2, "att_n": 0.0, "trim": [1.2, 0.0]}
    with pytest.raises(ValueError):
        bit.lines("through", 0, 1.2)
    with pytest.raises(ValueError):
        bit.lines("reference", 4, 1.2)


def test_cmim_by_hand():
    # 52 um square at 1.5 fF/um2 and 40 aF/um of edge
    assert bit.cmim_farads(52, 52) == pytest.approx(52 * 52 * 1.5e-15 + 4 * 52 * 40e-18)


def test_typical_run_holds_its_dc_checks_and_figures(tmp_path):
    point = bit.load()
    code = point["trim"]["power_on"]
    sweeps = bit.ac(point, corners.by_name("tt"), tmp_path, codes=(code,))
    figures = sparams.figures(sweeps["reference", code], sweeps["attenuating", code])
    assert 3.5 < figures["step_min_db"] <= figures["step_max_db"] < 4.5
    assert figures["phase_err_max_deg"] < 3.0
    assert figures["il_ref_max_db"] < 3.0


def test_junctions_cover_every_switch():
    # every well at 0.5 V puts the shunt switch's body 0.5 V above its source, on VSS with the divider
    # and on the foot under M2 with the loop
    replicas = bit.load()["loop"]["replicas"]
    names = ("series", "shunt", "trim0", "trim1", *(f"loop.xreplica{k}" for k in range(replicas)))
    values = {f"reference_0.xbit.x{name}.{node}": 0.5 for name in names for node in ("well", "nring")}
    values.update({"reference_0.rfin": 0.4, "reference_0.rfout": 0.4, "reference_0.xbit.island": 0.6,
                   "reference_0.xbit.tap1": 0.6, "reference_0.xbit.tap2": 0.6, "reference_0.xbit.foot": 0.0,
                   "reference_0.xbit.rf_bias": 0.5, "reference_0.xbit.xloop.sense": 0.53})
    for kind, count in (("divider", 16), ("replica", 16 + 4 * replicas)):
        junctions = bit.junctions(values, "reference_0", with_bias(kind))
        assert len(junctions) == count
        with pytest.raises(checks.CheckError, match="xshunt body-source is forward-biased"):
            checks.forward_bias(junctions)
    values["reference_0.xbit.foot"] = 0.4
    assert checks.forward_bias(bit.junctions(values, "reference_0", with_bias("replica")))[1] < 0.3


def test_replica_well_is_its_source():
    # the replica's own well node is left out of VALUES, so a junction that read it would fail
    values = {"run.xbit.rf_bias": 0.44, "run.xbit.xloop.sense": 0.48, "run.xbit.xloop.xreplica0.nring": 1.2}
    point = with_bias("replica")
    point["loop"] = {**point["loop"], "replicas": 1}
    found = {name: (well, other) for name, well, other in bit.junctions(values, "run", point)
             if name.startswith("xloop.xreplica0")}
    assert found["xloop.xreplica0 body-source"] == (0.44, 0.44)
    assert found["xloop.xreplica0 body-drain"] == (0.44, 0.48)
    assert found["xloop.xreplica0 well-nbl"] == (0.44, 1.2)


# RF LEVEL KINDS

DIVIDER = {"top": 2, "bottom": 1, "unit_width": 0.5, "unit_length": 30.0, "decoupling": [30.0, 30.0],
           "feed_length": 6.1}
DROP = {"w": 1.0, "ng": 1, "sink": 1, "unit_width": 0.5, "unit_length": 6.0}


def with_bias(kind):
    point = {key: value for key, value in bit.load().items() if key not in ("loop", "drop")}
    if kind == "divider":
        return {**point, "bias": DIVIDER}
    extra = {"loop": bit.load()["loop"]} if kind == "replica" else {"drop": DROP}
    return {**point, "bias": {"kind": kind, "decoupling": [30.0, 30.0], "feed_length": 6.1}, **extra}


def test_unknown_kind_fails():
    point = with_bias("replica")
    point["bias"]["kind"] = "ladder"
    with pytest.raises(DesignPointError, match="kind 'ladder'"):
        bit.check(point)


@pytest.mark.parametrize("kind, table", [("replica", "loop"), ("drop", "drop")])
def test_kind_needs_its_table(kind, table):
    point = with_bias(kind)
    point.pop(table)
    with pytest.raises(DesignPointError, match=rf"no \[{table}\]"):
        bit.check(point)


def test_divider_keeps_the_block_above_the_island():
    body = bit.schematic(with_bias("divider")).split(".subckt att4db_bit")[1]
    assert re.search(r"^XCblock block island cap_cmim", body, re.M)
    assert re.search(r"^Xshunt tap2 VSS ATT VSS ", body, re.M)
    assert "att4db_loop" not in body and "foot" not in body


@pytest.mark.parametrize("kind", ["drop", "replica"])
def test_shared_gate_drive_puts_the_block_under_m2(kind):
    point = with_bias(kind)
    body = bit.schematic(point).split(".subckt att4db_bit")[1]
    assert re.search(r"^XCblock foot VSS cap_cmim", body, re.M)
    assert re.search(r"^Xshunt tap2 foot ATT rf_bias ", body, re.M)
    assert re.search(r"^XRp_0 mid island ", body, re.M)
    assert len(re.findall(r"^Xtrim\d \S+ \S+ TRIM\d rf_bias ", body, re.M)) == 2
    assert re.search(r"^XMbody_on rf_bias ATT_N series_body ", body, re.M)
    assert re.search(r"^XRbody_off series_body VSS VSS rhigh ", body, re.M)
    assert ("Xloop VDD VSS rf_bias rf_bias att4db_loop" in body) == (kind == "replica")
    assert ("Xdrop VDD rf_bias VDD rf_bias" in body) == (kind == "drop")
    assert bit.terminals(point)["xshunt"] == ("xbit.tap2", "xbit.foot")


def test_only_the_loop_gain_bench_splits_the_loop():
    point = with_bias("replica")
    assert not re.search(r"^[LCV]split|^Vinject", bit.schematic(point), re.M)
    split = bit.schematic(point, split=True)
    assert re.search(r"^Xloop VDD VSS rf_bias split att4db_loop$", split, re.M)
    assert re.search(r"^Lsplit rf_bias split ", split, re.M) and re.search(r"^Vinject inject 0 ", split, re.M)


def test_slow_cold_high_supply_runs_through_the_sp_bench(tmp_path):
    # Its n-rings settle some uV above VDD, and from 0 V its operating point did not converge
    corner = corners.Corner("ss_high_supply_cold", "ss", 1.32, -40, "wcs", "wcs")
    code = calibrate.process_code(calibrate.process_of(corner))
    point = bit.load()
    sweeps, values = bit.sp(point, corner, tmp_path, codes=(code,))
    figures = sparams.figures(sweeps["reference", code], sweeps["attenuating", code])
    assert 3.5 < figures["step_min_db"] < figures["step_max_db"] < 4.5
    assert 0.4 < values[f"reference_{code}.xbit.rf_bias"] < 0.6
    assert values[f"reference_{code}.rfin"] == pytest.approx(values[f"reference_{code}.xbit.rf_bias"], abs=1e-3)
