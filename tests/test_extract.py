import collections
import json
import re

import pytest

from lodestep import bit, extract, extract_check, flat, kit_lvs, p1db
from lodestep.extract import ExtractError, Part
from lodestep.extract_check import CompareError
from lodestep.netlist import CELLS, ROOT

LAYOUT = ROOT / "build" / "gds" / "att4db_bit.gds"


def finger(name, x, drain, source, width=5.0, length=0.13, gate="g", body="b", end=None, model="sg13_lv_nmos"):
    """One MOS finger as the deck gives it: the end diffusion of a row is 0.34 um deep, a shared one 0.19 um."""
    areas = {"AD": width * (0.34 if end == "drain" else 0.19), "AS": width * (0.34 if end == "source" else 0.19)}
    return Part(f"${name}", model, (drain, gate, source, body), {"W": width, "L": length, **areas}, x, 1.0)


def mos_pcell(ng, width=20.0, length=0.13, box=(0.0, 0.0, 10.0, 2.0), model="sg13_lv_nmos"):
    return {"path": "top/switch/nmos", "pcell": "nmos", "box": list(box),
            "params": {"model": model, "ng": str(ng), "w": f"{width}u", "l": f"{length}u"}}


def row(count, outer="a", inner="b"):
    """COUNT fingers of one PCell, left to right, sharing their diffusions; the ends are on OUTER."""
    parts = []
    for index in range(count):
        left, right = (outer, inner) if index % 2 == 0 else (inner, outer)
        end = "drain" if index == 0 else "source" if index == count - 1 else None
        parts.append(finger(10 + index, 0.5 + index, left, right, end=end))
    return parts


# THE DECK'S SCHEMATIC IN FINGERS

def test_a_multi_finger_mos_is_written_finger_by_finger():
    text = "M1 D gate S well sg13_lv_nmos w=200.0u l=0.13u ng=40\nMbody a b c d sg13_lv_nmos w=1u l=0.13u ng=1\n"
    lines = extract.finger_schematic(text).splitlines()
    assert len(lines) == 41
    assert lines[0] == "M1_finger0 D gate S well sg13_lv_nmos w=5u l=0.13u ng=1"
    assert lines[-1] == "Mbody a b c d sg13_lv_nmos w=1u l=0.13u ng=1"


# MOS LINES

@pytest.mark.parametrize("order", [1, -1])
def test_an_even_count_puts_the_outer_diffusions_on_the_source(order):
    parts = row(4, outer="rfout", inner="rfin")[::order]
    line = extract.mos_line(mos_pcell(4), parts)
    assert line == "XM10 rfin g rfout b sg13_lv_nmos w=20u l=0.13u ng=4"


def test_the_source_follows_the_larger_area_whichever_net_is_outer():
    line = extract.mos_line(mos_pcell(4), row(4, outer="rfin", inner="rfout"))
    assert line.split()[1:4] == ["rfout", "g", "rfin"]


def test_an_odd_count_keeps_the_first_fingers_terminals():
    parts = row(3, outer="x", inner="y")
    assert extract.mos_line(mos_pcell(3, width=15.0), parts).startswith("XM10 x g y b sg13_lv_nmos w=15u l=0.13u ng=3")


@pytest.mark.parametrize("found", [3, 5])
def test_a_count_other_than_the_pcells_fails(found):
    with pytest.raises(ExtractError, match="ng=4, the deck finds"):
        extract.mos_line(mos_pcell(4), row(found))


@pytest.mark.parametrize("change", [
    lambda parts: [Part(parts[0].name, parts[0].model, parts[0].nets, {**parts[0].params, "W": 5.01}, 0.5, 1.0),
                   *parts[1:]],
    lambda parts: [Part(parts[0].name, parts[0].model, ("a", "other", "b", "b"), parts[0].params, 0.5, 1.0),
                   *parts[1:]],
    lambda parts: [Part(parts[0].name, parts[0].model, ("c", "g", "b", "b"), parts[0].params, 0.5, 1.0),
                   *parts[1:]],
])
def test_fingers_that_are_not_one_device_fail(change):
    with pytest.raises(ExtractError, match="top/switch/nmos"):
        extract.mos_line(mos_pcell(4), change(row(4)))


@pytest.mark.parametrize("params", [{"model": "sg13_lv_nmos", "w": "20u", "l": "0.13u"},
                                    {"model": "sg13_lv_nmos", "ng": "four", "w": "20u", "l": "0.13u"}])
def test_a_pcell_without_a_finger_count_fails(params):
    cell = {**mos_pcell(4), "params": params}
    with pytest.raises(ExtractError, match="no finger count"):
        extract.mos_line(cell, row(4))


def test_each_finger_goes_to_the_pcell_that_holds_it():
    cells = [mos_pcell(2, box=(0, 0, 2, 2)), mos_pcell(2, box=(3, 0, 5, 2)), mos_pcell(1, model="sg13_lv_pmos")]
    parts = [finger(1, 0.5, "a", "b"), finger(2, 1.5, "b", "a"), finger(3, 3.5, "a", "c"), finger(4, 4.5, "c", "a")]
    groups = extract.mos_groups(parts, cells)
    assert [[part.name for part in found] for _, found in groups] == [["$1", "$2"], ["$3", "$4"], []]


@pytest.mark.parametrize("x, holders", [(9.0, "0"), (1.0, "2")])
def test_a_finger_in_no_pcell_or_in_two_fails(x, holders):
    cells = [mos_pcell(2, box=(0, 0, 2, 2)), mos_pcell(2, box=(0.5, 0, 2.5, 2))]
    with pytest.raises(ExtractError, match=f"lies in {holders} sg13_lv_nmos PCells"):
        extract.mos_groups([finger(7, x, "a", "b")], cells)


# OTHER DEVICES

ISOLBOX = {"path": "top/switch/isolbox", "pcell": "isolbox", "box": [0, 0, 30, 20], "params": {"l": "24.4u", "w": "10.5u"}}


def isolbox(nbulay="series_nbulay", area=256.2, perimeter=69.8):
    return Part("$127", "isolbox", ("series_well", nbulay, "vss"), {"a": area, "p": perimeter}, 69.0, 0.0)


def test_an_isolbox_is_written_by_its_pcells_l_and_w_on_its_ring():
    lines = extract.lines_of(isolbox(), {"series_well", "series_nbulay", "series_nring", "vss"}, [isolbox()],
                             [ISOLBOX])
    assert lines == ["XD127 series_well series_nring vss isolbox l=24.4u w=10.5u"]


@pytest.mark.parametrize("part, message", [
    (isolbox(area=250.0), "no isolbox PCell"),
    (isolbox(area=400.0), "no rectangle"),
    (isolbox(nbulay="series_n"), "is not named nbulay"),
    (isolbox(nbulay="shunt_nbulay"), "no n-ring net shunt_nring"),
])
def test_an_isolbox_that_cannot_be_written_fails(part, message):
    nets = {"series_well", part.nets[1], "series_nring", "vss"}
    with pytest.raises(ExtractError, match=message):
        extract.lines_of(part, nets, [part], [ISOLBOX])


def test_an_nbulay_that_reaches_another_device_fails():
    other = Part("$5", "rhigh", ("series_nbulay", "vdd", "vss"), {"w": 0.5, "l": 30.8, "b": 0.0, "ps": 0.0, "m": 1.0},
                 0.0, 0.0)
    with pytest.raises(ExtractError, match=r"reaches \$5"):
        extract.lines_of(isolbox(), {"series_nbulay", "series_nring"}, [isolbox(), other], [ISOLBOX])


def resistor(m):
    return Part("$128", "rppd", ("vdd", "sense", "vss"), {"w": 1.0, "l": 25.0, "b": 0.0, "ps": 0.0, "m": m}, 0, 0)


def test_m_is_written_out_as_repeated_instances():
    assert extract.lines_of(resistor(2.0), set(), [], []) == ["XR128_0 vdd sense vss rppd w=1u l=25u",
                                                              "XR128_1 vdd sense vss rppd w=1u l=25u"]
    assert extract.lines_of(resistor(1.0), set(), [], []) == ["XR128 vdd sense vss rppd w=1u l=25u"]


def test_a_count_that_is_not_whole_fails():
    with pytest.raises(ExtractError, match="m=1.5"):
        extract.lines_of(resistor(1.5), set(), [], [])


def test_a_device_the_writer_does_not_know_fails():
    part = Part("$9", "dantenna", ("a", "b"), {}, 0, 0)
    with pytest.raises(ExtractError, match="dantenna"):
        extract.lines_of(part, set(), [part], [])


# THE NETLIST AND ITS NODE TABLE

def listing(texts=("island",)):
    return {"top": "att4db_bit", "cells": [], "texts": [{"text": text, "x": 0.0, "y": 0.0} for text in texts]}


def test_a_missing_port_or_an_unknown_text_fails():
    nets = {port.lower() for port in bit.PORTS} | {"island"}
    assert ".subckt att4db_bit rfin rfout" in extract.write([], nets, listing(), "bit.gds")
    with pytest.raises(ExtractError, match="port net vss"):
        extract.write([], nets - {"vss"}, listing(), "bit.gds")
    with pytest.raises(ExtractError, match="text foot names no net"):
        extract.write([], nets, listing(("island", "foot")), "bit.gds")


def test_every_bench_node_has_an_entry():
    nodes = extract.bench_nodes(bit.load())
    assert {"xseries.well", "xseries.nring", "island", "tap1", "tap2", "foot", "rf_bias", "xloop.sense",
            "xloop.xreplica0.nring", "xloop.xreplica1.nring"} <= set(nodes)
    assert set(nodes) <= set(extract.NODES)


def test_an_unmapped_or_missing_node_fails_with_its_name():
    nets = set(extract.NODES.values())
    table = {node: name for node, name in extract.NODES.items() if node != "xshunt.well"}
    with pytest.raises(ExtractError, match="no entry for xshunt.well"):
        extract.names(nets, table=table)
    with pytest.raises(ExtractError, match=r"no net shunt_well \(the schematic's xshunt.well\)"):
        extract.names(nets - {"shunt_well"})


def test_names_go_both_ways():
    names = bit.Names({"xseries.well": "series_well", "rf_bias": "rf_bias"})
    assert names.name("xbit.xseries.well") == "xbit.series_well"
    assert names.name("rfin") == "rfin"
    assert names.back({"reference_1.xbit.series_well": 0.4, "xbit.series_well": 0.5, "reference_1.rfin": 0.1}) == {
        "reference_1.xbit.xseries.well": 0.4, "xbit.xseries.well": 0.5, "reference_1.rfin": 0.1}
    with pytest.raises(bit.NodeError, match="no xshunt.well"):
        names.name("xbit.xshunt.well")
    with pytest.raises(bit.NodeError):
        bit.Names({"a": "n", "b": "n"})


# GARBLED INPUTS

def test_a_missing_or_garbled_deck_database_fails(tmp_path):
    with pytest.raises(ExtractError, match="does not exist"):
        extract.read_deck(tmp_path / "none.lvsdb")
    garbled = tmp_path / "garbled.lvsdb"
    garbled.write_text("#%lvsdb-klayout\nJ(\n W(att4db_bit\n")
    with pytest.raises(ExtractError, match="garbled.lvsdb"):
        extract.read_deck(garbled)


@pytest.mark.parametrize("text", ["", "{", json.dumps({"top": "att4db_bit", "cells": [{"path": "x"}], "texts": []}),
                                  json.dumps({"top": "att4db_bit", "cells": []})])
def test_a_garbled_pcell_listing_fails(tmp_path, text):
    path = tmp_path / "pcells.json"
    path.write_text(text)
    with pytest.raises(ExtractError, match="no PCell listing"):
        extract.read_pcells(path)


def test_a_missing_extractor_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ExtractError, match="klayout did not start"):
        extract.list_pcells(LAYOUT, tmp_path)
    monkeypatch.undo()
    monkeypatch.setattr(kit_lvs, "command", lambda *args, **kwargs: ["false"])
    with pytest.raises(ExtractError, match="the kit's deck"):
        extract.run_deck(LAYOUT, tmp_path / "deck")


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(ExtractError, match="does not exist"):
        extract.list_pcells(tmp_path / "none.gds", tmp_path)


# COMPARISON

def test_each_unit_just_past_its_allowance_fails():
    for name, allowed in (("step_min_db", 0.01), ("phase_err_max_deg", 0.1), ("rf_level_reference_v", 0.5e-3),
                          ("p1db_ref_dbm", 0.01), ("rppd_ma_per_um", 1e-3)):
        within = extract_check.rows({name: 1.0}, {name: 1.0 + 0.99 * allowed})
        extract_check.held(within)
        for sign in (1, -1):
            with pytest.raises(CompareError, match=name):
                extract_check.held(extract_check.rows({name: 1.0}, {name: 1.0 + sign * 1.01 * allowed}))
    with pytest.raises(CompareError, match="trim_code"):
        extract_check.held(extract_check.rows({"trim_code": 1}, {"trim_code": 2}))


@pytest.mark.parametrize("first, second, message", [
    ({"step_min_db": 1.0}, {}, "one netlist only"),
    ({"step_min_db": 1.0}, {"step_min_db": float("nan")}, "step_min_db"),
    ({"loss": 1.0}, {"loss": 1.0}, "no unit"),
])
def test_a_missing_or_unreadable_figure_fails(first, second, message):
    with pytest.raises(CompareError, match=message):
        extract_check.rows(first, second)


# THE BIT

@pytest.fixture(scope="module")
def extracted(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extract")
    return extract.extract(LAYOUT, folder, folder / "att4db_bit.spice")


def sizes(text):
    found = flat.devices(text, "att4db_bit", "xbit", p1db.PORTS)
    return collections.Counter((device.model, *sorted(device.params.items())) for device in found)


def test_the_extraction_holds_the_schematics_devices_at_their_sizes(extracted):
    assert sizes(extracted) == sizes((CELLS / "att4db_bit.spice").read_text())
    assert not re.search(r"(?m)^[^*X.]", extracted)
    assert "XD117 series_well series_nring vss isolbox l=24.4u w=10.5u" in extracted.splitlines()


def test_the_extraction_keeps_the_layouts_named_rf_nodes(extracted):
    nets = extract.nets_of(extracted)
    assert {"arm_in", "mid", "arm_out", "island", "tap1", "tap2", "foot"} <= nets


def test_without_wiring_the_extraction_equals_the_schematic_at_tt(extracted, tmp_path):
    found = extract_check.compare(extracted, tmp_path, ("sp",))
    extract_check.held(found)
    assert {name for name, *_ in found} >= {"step_min_db", "phase_err_max_deg", "rf_level_reference_v"}


def test_a_switch_without_its_finger_count_fails_the_comparison(extracted, tmp_path):
    dropped = re.sub(r"(?m)^(XM\S+ rfin series_gate rfout .*) ng=40$", r"\1", extracted)
    assert dropped != extracted
    with pytest.raises(CompareError, match="phase_err_max_deg"):
        extract_check.held(extract_check.compare(dropped, tmp_path, ("sp",)))


def test_the_stress_on_the_extraction_matches_the_schematic(extracted, tmp_path):
    found = extract_check.compare(extracted, tmp_path, ("p1db",))
    extract_check.held(found)
    assert {name for name, *_ in found} >= {"oxide_max_v", *p1db.RATINGS}
