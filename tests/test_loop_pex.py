import numpy as np
import pytest

from lodestep import bit, calibrate, corners, loop, loop_pex
from lodestep.loop import LoopError

LOCKED = [corner.name for corner in corners.locked()]


@pytest.fixture(scope="module")
def point():
    return bit.load()


@pytest.fixture(scope="module")
def stand_in(point):
    return loop_pex.stand_in(point)


# THE GIVEN NETLIST

def test_stand_in_is_flat_and_has_no_isolbox(stand_in):
    cells = loop_pex.subckts(stand_in, "stand-in")
    assert list(cells) == ["att4db_loop"]
    assert loop_pex.isolbox_count(cells, "att4db_loop") == 0
    assert {"xreplica0_nring", "xreplica1_nring", "sense", "ref"} <= loop_pex.nets(cells["att4db_loop"], "stand-in")


def test_junctions_are_added_back(point, stand_in):
    cell = loop_pex.bit_netlist(point, stand_in, loop_pex.NODES, "stand-in")
    length, width = loop_pex.replica_box()
    for k in range(point["loop"]["replicas"]):
        assert f"XD{k} RFS xreplica{k}_nring VSS isolbox l={length}u w={width}u" in cell.closed
    assert "Lsplit" in cell.opened and "Lsplit" not in cell.closed


def test_stand_in_gives_the_schematic_rf_level(tmp_path, point, stand_in):
    """Second path to the RF level at tt: the flat stand-in in the bit, against the schematic's own benches."""
    tt = corners.by_name("tt")
    cell = loop_pex.bit_netlist(point, stand_in, loop_pex.NODES, "stand-in")
    flat = loop.operating_point(point, tt, tmp_path / "stand_in", code=calibrate.code("tt"), cell=cell)
    schematic = loop.operating_point(point, tt, tmp_path / "schematic")
    assert flat["xbit.rf_bias"] == pytest.approx(schematic["xbit.rf_bias"], abs=0.1e-3)
    assert flat["xbit.xloop.xreplica1.nring"] == pytest.approx(schematic["xbit.xloop.xreplica1.nring"], abs=0.1e-3)


def test_netlist_without_the_loop_fails(point, stand_in):
    text = stand_in.replace(".subckt att4db_loop", ".subckt att4db_other").replace(".ends att4db_loop",
                                                                                 ".ends att4db_other")
    with pytest.raises(LoopError, match="no subckt att4db_loop"):
        loop_pex.bit_netlist(point, text, loop_pex.NODES, "given")


def test_ports_out_of_order_fail(point, stand_in):
    text = stand_in.replace(".subckt att4db_loop vdd vss rf rfs", ".subckt att4db_loop vdd vss rfs rf")
    with pytest.raises(LoopError, match="ports vdd vss rfs rf"):
        loop_pex.bit_netlist(point, text, loop_pex.NODES, "given")


@pytest.mark.parametrize("node", ["xreplica1_nring", "tail"])
def test_missing_node_fails_with_its_name(point, stand_in, node):
    text = "\n".join(" ".join("renamed" if word == node else word for word in line.split())
                     for line in stand_in.splitlines())
    with pytest.raises(LoopError, match=f"no node {node} "):
        loop_pex.bit_netlist(point, text, loop_pex.NODES, "given")


def test_node_table_without_an_entry_fails(point, stand_in):
    nodes = {name: node for name, node in loop_pex.NODES.items() if name != "gate"}
    with pytest.raises(LoopError, match="no entry for gate"):
        loop_pex.bit_netlist(point, stand_in, nodes, "given")


def test_one_isolbox_of_two_fails(point, stand_in):
    text = stand_in.replace(".ends", "XD0 rfs xreplica0_nring vss isolbox l=4.51u w=10.5u\n.ends")
    with pytest.raises(LoopError, match="holds 1 isolbox"):
        loop_pex.bit_netlist(point, text, loop_pex.NODES, "given")


def test_continuation_lines_and_unknown_elements(point, stand_in):
    head, tail = stand_in.split("XMstart vdd rf gate vss")
    assert loop_pex.bit_netlist(point, head + "XMstart vdd rf\n+ gate vss" + tail, loop_pex.NODES, "given")
    with pytest.raises(LoopError, match="line .*: unparsed line 'Q1 a b c'"):
        loop_pex.bit_netlist(point, stand_in.replace(".ends", "Q1 a b c\n.ends"), loop_pex.NODES, "given")
    with pytest.raises(LoopError, match="lies outside a subckt"):
        loop_pex.bit_netlist(point, stand_in + ".option scale=1e-6\n", loop_pex.NODES, "given")


# OUTPUT OF A RUN

def results(margin=70.0, drop=None):
    """Every job of both columns with figures that pass, one margin set to MARGIN, DROP left out."""
    codes = {name: 1 for name in LOCKED}
    times = np.linspace(0, 20e-6, 201)
    found = {}
    for column in loop_pex.COLUMNS:
        for job in loop_pex.plan(column, codes):
            if job.bench == "gain":
                value = {"crossing_hz": 7e6, "margin_deg": 70.0}
            elif job.bench == "startup":
                value = {"times": times, "level": 0.4 * np.minimum(times / 1e-6, 1)}
            else:
                value = {"rf_level_v": 0.4 + 1e-3 * job.seed}
            found[job] = value
    found[loop_pex.Job("extracted", "gain", "ss_cold", 1, "attenuating")]["margin_deg"] = margin
    if drop:
        del found[drop]
    return found


def test_worst_margin_in_both_orders():
    assert loop_pex.worst({("tt", "reference"): 50.0, ("ss_cold", "reference"): 60.0}) == (("tt", "reference"), 50.0)
    assert loop_pex.worst({("tt", "reference"): 60.0, ("ss_cold", "reference"): 50.0}) == (("ss_cold", "reference"),
                                                                                          50.0)
    found, _ = loop_pex.figures(results(margin=55.0), {name: 1.2 for name in LOCKED})
    extracted = {key[1:]: value for key, value in found["margin_deg"].items() if key[0] == "extracted"}
    assert loop_pex.worst(extracted) == (("ss_cold", "attenuating"), 55.0)


def test_phase_margin_limit():
    vdd = {name: 1.2 for name in LOCKED}
    _, failures = loop_pex.figures(results(margin=loop.PHASE_MARGIN_DEG - 0.01), vdd)
    assert failures == ["extracted: phase margin 44.99 deg at ss_cold, attenuating, under 45 deg"]
    _, failures = loop_pex.figures(results(margin=loop.PHASE_MARGIN_DEG + 0.01), vdd)
    assert failures == []


def test_missing_figure_and_failed_run():
    vdd = {name: 1.2 for name in LOCKED}
    _, failures = loop_pex.figures(results(drop=loop_pex.Job("schematic", "op", "ff_hot", 1)), vdd)
    assert "schematic: no figure rf_level_v at ff_hot" in failures
    found = results()
    found[loop_pex.Job("extracted", "mc", "tt", 1, seed=7)] = "SimulationError: exit 1"
    _, failures = loop_pex.figures(found, vdd)
    assert failures == ["extracted mc at tt, seed 7: SimulationError: exit 1", "extracted: no figure sigma_v at tt"]


def test_unsettled_start_up_fails():
    found = results()
    job = loop_pex.Job("extracted", "startup", "tt", 1)
    found[job] = {**found[job], "level": found[job]["level"] * 0.9}
    _, failures = loop_pex.figures(found, {name: 1.2 for name in LOCKED})
    assert failures[0].startswith("extracted startup at tt: not settled")


def test_missing_netlist_exits_non_zero(tmp_path, capsys):
    assert loop_pex.main([str(tmp_path / "att4db_loop.spice"), str(tmp_path / "runs")]) == 1
    assert "att4db_loop.spice is missing" in capsys.readouterr().err


def test_report_of_a_failed_run(tmp_path):
    found = results(margin=40.0, drop=loop_pex.Job("extracted", "op", "tt", 1))
    figures, failures = loop_pex.figures(found, {name: 1.2 for name in LOCKED})
    path = tmp_path / "loop_pex.md"
    codes = {name: 1 for name in LOCKED}
    loop_pex.report(figures, failures, tmp_path / "given.spice", "extracted", "abc1234-dirty", codes, path)
    text = path.read_text()
    assert text.startswith("<!-- generated by lodestep.loop_pex (make loop-pex) from templates/loop_pex.md.j2 -->\n")
    assert f"make loop-pex NETLIST={tmp_path / 'given.spice'}` at commit abc1234-dirty" in text
    assert "| tt | 0.4000 | failed |  |" in text
    assert "| ss_cold | attenuating | 70.0 | 40.0 | -30.00 |" in text
    assert "The least phase margin with the extracted netlist is 40.0 deg (ss_cold, attenuating)." in text
    assert "- extracted: phase margin 40.00 deg at ss_cold, attenuating, under 45 deg" in text


# THE EXTRACTION

EXTRACTED_SHIFT = 5e-3  # V at tt; doc/loop_pex.md gives +1.55 mV, from the bridge's wiring R (README)


def test_feed_nodes_find_the_extractor_names(point):
    text = (".subckt att4db_loop VDD VSS RF RFS\n"
            "X1 VDD__label2xt6 well_b_dw VSS rhigh l=30.8u w=0.5u b=0\n"
            "X2 well_a_dw VDD VSS rhigh l=30.8u w=0.5u b=0\n"
            "X3 VDD gate_r VSS rhigh l=6.1u w=0.5u b=0\n"
            ".ends att4db_loop\n")
    assert loop_pex.feed_nodes(text, "case", 2) == {"xreplica0.nring": "well_a_dw", "xreplica1.nring": "well_b_dw"}
    with pytest.raises(LoopError, match="1 feed resistors"):
        loop_pex.feed_nodes(text.replace("X2 well_a_dw VDD", "X2 well_a_dw other"), "case", 2)


def test_extracted_rf_level_at_tt(tmp_path, point):
    """signoff's extraction of the drawn loop inside the bit, against the schematic, at tt."""
    import subprocess

    done = subprocess.run(["signoff", "extract", "signoff/att4db_bit.toml", "att4db_loop"], cwd=loop_pex.ROOT,
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    text = loop_pex.read_netlist(loop_pex.EXTRACTED)
    nodes = {**loop_pex.NODES, **loop_pex.feed_nodes(text, "extraction", point["loop"]["replicas"])}
    cell = loop_pex.bit_netlist(point, text, nodes, "extraction")
    tt = corners.by_name("tt")
    extracted = loop.operating_point(point, tt, tmp_path / "extracted", code=calibrate.code("tt"), cell=cell)
    schematic = loop.operating_point(point, tt, tmp_path / "schematic", code=calibrate.code("tt"))
    assert abs(extracted["xbit.rf_bias"] - schematic["xbit.rf_bias"]) < EXTRACTED_SHIFT
