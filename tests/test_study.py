import pytest

import ast
from pathlib import Path

from lodestep import bit, drift, runs, sizing, study


def figures(low, high, phase=1.0):
    return {"step_min_db": low, "step_max_db": high, "il_ref_max_db": 1.0, "phase_err_max_deg": phase,
            "rl_in_ref_min_db": 15.0, "rl_out_ref_min_db": 15.0, "rl_in_att_min_db": 15.0, "rl_out_att_min_db": 15.0}


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_corner_code_in_either_order(order):
    centres = {0: 3.6, 1: 3.9, 2: 4.15, 3: 4.5}
    by_code = {code: figures(centres[code] - 0.02, centres[code] + 0.02) for code in order}
    assert runs.corner_code(by_code) == 1


def test_corner_code_takes_the_lower_code_on_a_tie():
    by_code = {2: figures(4.14, 4.16), 1: figures(3.84, 3.86)}
    assert runs.corner_code(by_code) == 1


def test_margin_is_the_least_share():
    # the step's upper edge at 4.24 dB leaves 0.06 of 0.3 dB
    rows = {"tt": figures(3.9, 4.1), "ff": figures(3.95, 4.24, phase=0.9)}
    assert study.margin(rows) == pytest.approx(0.2)
    assert study.margin({"ff": figures(3.95, 4.24)}) == study.margin({"ff": figures(3.95, 4.24), "tt": figures(3.9, 4.1)})


class Candidate:
    def __init__(self, margin, failures):
        self.margin, self.failures = margin, failures


@pytest.mark.parametrize("reverse", [False, True])
def test_best_prefers_a_closing_candidate(reverse):
    closing, failing, better = Candidate(0.1, []), Candidate(0.5, ["phase"]), Candidate(0.2, [])
    found = [closing, failing, better]
    assert study.best(found[::-1] if reverse else found) is better
    assert study.best([failing, Candidate(-1.0, ["step"])]) is failing
    assert study.best([]) is None


def test_shorted_loops_replace_both_loops():
    text = study.shorted_loops(bit.schematic())
    assert " inductor " not in text
    assert "RL1 arm_in mid 1m" in text and "RL2 mid arm_out 1m" in text
    with pytest.raises(sizing.SizingError, match="found 0 loops"):
        study.shorted_loops(text)


def test_levels_are_the_plans():
    assert study.level_of("VDD/2") == pytest.approx(0.5)
    assert study.level_of("VDD/3") == pytest.approx(1 / 3)
    point = bit.load()
    assert bit.level({**point, "bias": {"top": 2, "bottom": 1}}) == pytest.approx(1 / 3)
    # the loop sets its own level, so the benches only start the solver there
    assert bit.level({**point, "bias": {"kind": "replica"}}) == pytest.approx(bit.NODESET_LEVEL)


# LEVERS

def results(residue):
    # one process whose residue is RESIDUE: LSB 0.06 dB and the rest from the spread
    return {"ff": drift.Result("ff", 1, 4.0, 4.0 + 2 * residue - 0.06, 0.06)}


@pytest.mark.parametrize("reverse", [False, True])
def test_least_residue_in_either_order(reverse):
    measured = [("a", [], results(0.12)), ("b", [], results(0.05)), ("c", [], results(0.3))]
    assert study.least_residue(measured[::-1] if reverse else measured)[0] == "b"
    with pytest.raises(sizing.SizingError):
        study.least_residue([])


@pytest.mark.parametrize("residue, failures, counts", [
    (0.149, [], True),
    (0.151, [], False),
    (0.05, ["phase_err_max_deg 1.6 at ss_cold is past 1.5"], False),
])
def test_a_lever_counts_only_when_every_budget_and_the_residue_hold(residue, failures, counts):
    design = Candidate(0.1, failures)
    attempt = study.Attempt("replica loop", "", design, rows=[], results=results(residue))
    assert attempt.worst.residue_db == pytest.approx(residue)
    assert attempt.counts is counts


def test_a_refused_lever_does_not_count():
    assert not study.Attempt("drop", "", refused="Rp of -3 ohm").counts


# THE LOOP'S ATTEMPTS

def loop_corner(margin=60.0):
    return {"offset_mv": 0.5, "drop_mv": 40.0, "level_v": 0.44, "current_ma": 0.46, "settle_us": 1.0,
            "margin_deg": margin}


@pytest.mark.parametrize("margin, sigma, counts", [
    (45.1, 0.049, True),
    (44.9, 0.049, False),
    (45.1, 0.051, False),
])
def test_a_loop_attempt_counts_only_with_its_margin_and_sigma(margin, sigma, counts):
    attempt = study.LoopAttempt("x", "", {}, {"tt": loop_corner(), "ss_cold": loop_corner(margin)},
                                sigma={"tt": (5e-3, 0.02), "ss_cold": (5e-3, sigma)}, shares={})
    assert attempt.counts is counts


def test_a_loop_attempt_that_stopped_at_a_corner_does_not_count():
    attempt = study.LoopAttempt("x", "", {}, {"tt": loop_corner(), "ff_hot": "LoopError: loop gain 0.03"})
    assert attempt.failures == ["ff_hot: LoopError: loop gain 0.03"]
    assert not attempt.counts


def test_loop_attempts_build_on_each_other_and_end_at_the_design_point():
    first, everything = study.loop_values(1), study.loop_values()
    assert first["replicas"] == 1 and everything["replicas"] == 2
    assert first["top"] == everything["top"]
    loop = bit.load()["loop"]
    assert {key: loop[key] for key in everything} == everything


def test_loop_area_against_arithmetic():
    values = {"tail": [8.0, 1.0, 2], "pair": [10.0, 0.5, 2], "load": [2.0, 1.0, 1], "output": [68.0, 1.0, 14],
              "replicas": 1, "top": [1.0, 25.0], "bias_length": 30.0}
    # gates 8 + 2 x 5 + 2 x 2 + 68 + 4 + 1.5 = 95.5, tops 2 x 25 = 50, bias 15, MIM 25: 185.5 um2, four times over
    assert study.loop_devices(values) == pytest.approx(4 * 185.5)


def test_a_loop_attempt_that_lost_a_sample_does_not_count():
    attempt = study.LoopAttempt("x", "", {}, {"tt": loop_corner()}, sigma={"tt": (5e-3, 0.02)}, shares={},
                                lost=(("ss_cold", "whole", 1, "CheckError: xbit.xtrim0.nring = 1.08 V"),))
    assert attempt.failures == ["ss_cold whole seed 1 did not run (CheckError: xbit.xtrim0.nring = 1.08 V)"]
    assert not attempt.counts


# IMPORTS

def imported(name):
    """The lodestep modules that lodestep/NAME.py imports, at any depth of the file."""
    tree = ast.parse((Path(study.__file__).parent / f"{name}.py").read_text())
    found = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom) and node.module == "lodestep":
            found |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and (node.module or "").startswith("lodestep."):
            found.add(node.module.split(".")[1])
        elif isinstance(node, ast.Import):
            found |= {alias.name.split(".")[1] for alias in node.names if alias.name.startswith("lodestep.")}
    return found


def test_study_calibrate_and_mismatch_import_in_one_direction():
    reports = {"study", "calibrate", "mismatch", "runs"}
    assert imported("runs") & reports == set()
    assert imported("calibrate") & reports == {"runs"}
    assert imported("mismatch") & reports == {"calibrate", "runs"}
    assert "study" not in imported("mc") | imported("loop_pex")


# REPORT IN STAGES

def test_a_stage_rewrites_only_its_own_part(tmp_path):
    path = tmp_path / "sizing.md"
    study.write_section("area", "## Area\n\nfirst area", path)
    study.write_section("eq1", "## Eq. (1)\n\nthe table", path)
    study.write_section("area", "## Area\n\nsecond area", path)
    text = path.read_text()
    assert text.splitlines()[0] == study.HEAD
    assert study.sections(path) == {"eq1": "## Eq. (1)\n\nthe table", "area": "## Area\n\nsecond area"}
    assert "first area" not in text
    assert text.index("the table") < text.index("second area")  # the report's order, not the order of the runs


def test_a_missing_report_starts_empty(tmp_path):
    assert study.sections(tmp_path / "none.md") == {}


@pytest.mark.parametrize("body, message", [
    ("<!-- begin stage area -->\nx\n", "does not end"),
    ("<!-- begin stage area -->\n<!-- begin stage eq1 -->\n", "begins inside stage area"),
    ("<!-- begin stage area -->\n<!-- end stage area -->\n<!-- begin stage area -->\n<!-- end stage area -->\n",
     "a second time"),
    ("<!-- end stage eq1 -->\n", "ends where it did not begin"),
    ("<!-- begin stage layout -->\n<!-- end stage layout -->\n", "no stage layout"),
])
def test_garbled_report_fails(tmp_path, body, message):
    path = tmp_path / "sizing.md"
    path.write_text(study.HEAD + "\n" + body)
    with pytest.raises(study.StudyError, match=message):
        study.sections(path)
    with pytest.raises(study.StudyError):
        study.write_section("eq1", "## Eq. (1)", path)


def test_report_without_its_generator_line_fails(tmp_path):
    path = tmp_path / "sizing.md"
    path.write_text("# att4db_bit sizing\n")
    with pytest.raises(study.StudyError, match="generator"):
        study.sections(path)


def test_unknown_stage_fails(tmp_path):
    with pytest.raises(study.StudyError, match="no stage layout"):
        study.write_section("layout", "## Layout", tmp_path / "sizing.md")


def test_committed_report_holds_every_stage():
    assert list(study.sections()) == list(study.STAGES)


def test_candidates_section_renders():
    # The candidates stage runs for hours, so its template is rendered here from stand-ins of its results
    from types import SimpleNamespace

    from lodestep import corners, netlist

    best = SimpleNamespace(w1_least=840.0)
    worst = drift.Result("ss", 1, 3.6, 4.2, 0.4)
    text = netlist.render(
        "sizing/candidates.md.j2", level_name="VDD/3", closing=["VDD/3"], results={"VDD/2": {"best": best}, "VDD/3": {"best": best}},
        devices="DEVICES", pictures={"VDD/3": "sizing/step_phase_vdd3.png"}, drift_picture="sizing/drift_base.png",
        candidates={"VDD/2": "TABLE2", "VDD/3": "TABLE3"}, corners={"VDD/2": "CORNERS2"}, level_text="LEVEL",
        base_drift="DRIFT", base_centres="CENTRES", tried=[SimpleNamespace(results=None)], attempts="ATTEMPTS",
        counting=SimpleNamespace(name="replica loop"), base_worst=worst, drift=drift, shared_shunt=["40"],
        shared_trim=["20"], point="POINT", ls="LS", mutual_deg=0.15, clearance=15.0, sizing=sizing,
        crossings=corners.CROSSINGS)
    assert text.startswith("## Candidates\n")
    for part in ("DEVICES", "TABLE2", "TABLE3", "CORNERS2", "DRIFT", "ATTEMPTS", "POINT", "LS", "840 um",
                 "replica loop (lever 1)"):
        assert part in text


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0)])
def test_least_step_is_the_smallest_between_neighbours(order):
    # centres 3.90, 3.96, 4.03, 4.08: steps 0.06, 0.07, 0.05
    centres = {0: 3.90, 1: 3.96, 2: 4.03, 3: 4.08}
    by_code = {code: figures(centres[code] - 0.1, centres[code] + 0.1) for code in order}
    assert study.least_step(by_code) == pytest.approx(0.05)


def test_chosen_candidate_table_holds_the_point_and_its_closed_form():
    from types import SimpleNamespace

    point = bit.load()
    design = SimpleNamespace(point=lambda: point, lsb=0.058, w1_least=120.0, rs=12.56, rshunt=93.3, ron2=17.3,
                             lsb_target=0.06, block=5.86e-12)
    text = study.point_rows(design)
    assert "| M1 (series) | W = 200 um, 40 fingers |" in text
    assert "LSB 0.058 dB at tt" in text and "LSB target 0.060 dB" in text
    assert "least W by the loss allocation: 120 um" in text and "| series DC block | 5.86 pF |" in text
