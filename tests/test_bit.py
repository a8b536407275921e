import math
import re

import pytest

from lodestep import bit, checks, corners, sparams
from lodestep.bit import DesignPointError
from lodestep.netlist import CELLS


def test_committed_schematic_is_the_design_points():
    assert (CELLS / "att4db_bit.spice").read_text() == bit.schematic()


def test_schematic_holds_every_device():
    text = bit.schematic()
    body = text[text.index(".subckt att4db_bit"):]
    assert len(re.findall(r"^XL\d \S+ \S+ VSS inductor ", body, re.M)) == 2
    assert len(re.findall(r"^X(series|shunt|trim\d) ", body, re.M)) == 4
    assert text.count(" isolbox ") == 3  # one in each switch subckt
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
    # every well at 0.5 V puts the shunt switch's body 0.5 V above its source on VSS
    values = {f"reference_0.xbit.x{name}.{node}": 0.5 for name in ("series", "shunt", "trim0", "trim1")
              for node in ("well", "nring")}
    values.update({"reference_0.rfin": 0.4, "reference_0.rfout": 0.4, "reference_0.xbit.island": 0.6,
                   "reference_0.xbit.tap1": 0.6, "reference_0.xbit.tap2": 0.6})
    junctions = bit.junctions(values, "reference_0")
    assert len(junctions) == 16
    with pytest.raises(checks.CheckError, match="forward-biased"):
        checks.forward_bias(junctions)
