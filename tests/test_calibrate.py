import pytest

from lodestep import calibrate, corners
from lodestep.calibrate import CalibrationError, Row


def trimmed(centre, lsb=0.1, half=0.05, codes=(0, 1, 2, 3)):
    """(min, max) of each code for a step whose code 0 is centred on CENTRE, HALF wide each way."""
    return {code: (centre + code * lsb - half, centre + code * lsb + half) for code in codes}


def test_pick_on_a_known_table():
    steps = {"ss_cold": trimmed(3.72), "ss_hot": trimmed(3.80)}
    # code 2 puts the centres at 3.92 and 4.00 (worst 0.08); code 3 at 4.02 and 4.10 (worst 0.10)
    assert calibrate.pick(steps, ["ss_cold", "ss_hot"]) == 2
    assert calibrate.pick(steps, ["ss_cold"]) == 3
    assert calibrate.pick(steps, ["ss_hot"]) == 2


@pytest.mark.parametrize("codes", [(1, 2), (2, 1)])
def test_unequal_errors_in_either_order(codes):
    steps = {"tt": {code: {1: (3.90, 3.96), 2: (4.02, 4.06)}[code] for code in codes}}
    # code 1 is 0.07 dB low, code 2 0.04 dB high
    assert calibrate.pick(steps, ["tt"]) == 2


@pytest.mark.parametrize("codes", [(1, 2), (2, 1)])
def test_tie_takes_the_lower_code(codes):
    steps = {"tt": {code: {1: (3.93, 3.97), 2: (4.03, 4.07)}[code] for code in codes}}
    assert calibrate.pick(steps, ["tt"]) == 1


def table(spread=0.2, lsb=0.1):
    """Seven corners of three processes; the untrimmed centres (code 1) span SPREAD."""
    processes = {"tt": "tt", "ss_cold": "ss", "ss_hot": "ss", "ff_cold": "ff", "ff_hot": "ff",
                 "sf_cold": "sf", "fs_hot": "fs"}
    offsets = {"tt": 0.0, "ss_cold": -spread / 2, "ss_hot": -spread / 2 + 0.01, "ff_cold": spread / 2,
               "ff_hot": spread / 2 - 0.01, "sf_cold": -0.05, "fs_hot": 0.05}
    steps = {name: trimmed(4.0 - lsb + offset, lsb) for name, offset in offsets.items()}
    return steps, processes


def test_calibration_passes_inside_its_gates():
    steps, processes = table()
    rows, residues, step_lsb, spread = calibrate.calibrate(steps, processes, power_on=1)
    assert step_lsb == pytest.approx(0.1) and spread == pytest.approx(0.2)
    shared = {row.corner: row.process_code for row in rows}
    assert shared["ss_cold"] == shared["ss_hot"] == 2 and shared["ff_cold"] == shared["ff_hot"] == 0
    # LSB/2 plus half of the 0.01 dB between ss_cold and ss_hot
    assert residues["ss"] == pytest.approx(0.05 + 0.005)


def test_spread_just_past_three_lsb_fails():
    steps, processes = table(spread=0.299)
    calibrate.calibrate(steps, processes, power_on=1)
    steps, processes = table(spread=0.301)
    with pytest.raises(CalibrationError, match="untrimmed spread 0.301 dB exceeds 3 LSB"):
        calibrate.calibrate(steps, processes, power_on=1)


def test_shared_code_leaving_the_widened_window_fails():
    # ff's code is 1 (worst centre error 0.05 dB against 0.10 dB with code 0). With it ff_hot's wide step
    # runs from 3.64 dB, so its lower edge less the 0.15 dB mismatch allocation is 3.49 dB, 0.01 dB outside.
    steps, processes = table()
    steps["ff_cold"] = {code: (3.93 + 0.1 * code, 3.97 + 0.1 * code) for code in range(4)}
    steps["ff_hot"] = {code: (3.54 + 0.1 * code, 4.24 + 0.1 * code) for code in range(4)}
    with pytest.raises(CalibrationError, match="ff_hot with ff's code 1: 3.640 to 4.340 dB"):
        calibrate.calibrate(steps, processes, power_on=1)
    steps["ff_hot"][1] = (3.651, 4.34)
    rows, _, _, _ = calibrate.calibrate(steps, processes, power_on=1)
    assert {row.corner: row.process_code for row in rows}["ff_hot"] == 1


def test_missing_corner_or_code_fails():
    steps, processes = table()
    del steps["sf_cold"]
    with pytest.raises(CalibrationError, match="no run at sf_cold"):
        calibrate.calibrate(steps, processes, power_on=1)
    steps, processes = table()
    del steps["ff_hot"][3]
    with pytest.raises(CalibrationError, match="ff_hot has codes"):
        calibrate.calibrate(steps, processes, power_on=1)
    steps, processes = table()
    del steps["sf_cold"][1]
    with pytest.raises(CalibrationError, match="sf_cold has no run with the power-on code 1"):
        calibrate.calibrate(steps, processes, power_on=1)


def test_every_study_corner_has_a_process():
    names = {corner.name: calibrate.process_of(corner) for corner in corners.study()}
    assert names["ss_cold"] == names["ss_hot"] == "ss" and names["ff_hot_1v08"] == "ff"
    assert names["ss_resbcs_hot"] == "ss_resbcs"
    with pytest.raises(CalibrationError, match="no known process"):
        calibrate.process_of(corners.Corner("odd", "tt", 1.2, 27, "bcs", "wcs"))


def test_table_round_trip(tmp_path):
    rows = [Row("tt", "tt", 2, 2, (3.93, 4.08), (3.93, 4.08)), Row("ss_hot", "ss", 2, 3, (3.9, 4.0), (3.95, 4.05))]
    calibrate.write_table(rows, tmp_path / "codes.csv")
    assert calibrate.read_table(tmp_path / "codes.csv") == rows
    assert calibrate.code("ss_hot", tmp_path / "codes.csv") == 3
    with pytest.raises(CalibrationError, match="no corner ff_cold"):
        calibrate.code("ff_cold", tmp_path / "codes.csv")


def test_process_code_is_the_one_code_of_its_corners(tmp_path):
    path = tmp_path / "codes.csv"
    shared = [Row("ss_cold", "ss", 1, 2, (3.9, 4.0), (3.95, 4.05)), Row("ss_hot", "ss", 2, 2, (3.9, 4.0), (3.9, 4.0))]
    calibrate.write_table(shared, path)
    assert calibrate.process_code("ss", path) == 2
    with pytest.raises(CalibrationError, match="0 codes"):
        calibrate.process_code("ff", path)
    for rows in (shared[:1] + [Row("ss_hot", "ss", 2, 3, (3.9, 4.0), (3.9, 4.0))],
                 [Row("ss_hot", "ss", 2, 3, (3.9, 4.0), (3.9, 4.0))] + shared[:1]):
        calibrate.write_table(rows, path)
        with pytest.raises(CalibrationError, match="2 codes"):
            calibrate.process_code("ss", path)


@pytest.mark.parametrize("text, message", [
    ("corner,process\n", "generator"),
    (calibrate.HEADER + "\ncorner,process\n", "header"),
    (calibrate.HEADER + "\n" + ",".join(calibrate.COLUMNS) + "\ntt,tt,2,2,3.9\n", "5 fields"),
    (calibrate.HEADER + "\n" + ",".join(calibrate.COLUMNS) + "\ntt,tt,two,2,3.9,4.1,3.9,4.1\n", "invalid literal"),
    (calibrate.HEADER + "\n" + ",".join(calibrate.COLUMNS) + "\ntt,tt,2,2,nan,4.1,3.9,4.1\n", "not finite"),
    (calibrate.HEADER + "\n" + ",".join(calibrate.COLUMNS) + "\n", "no corner"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "codes.csv"
    path.write_text(text)
    with pytest.raises(CalibrationError, match=message):
        calibrate.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(CalibrationError, match="missing"):
        calibrate.read_table(tmp_path / "codes.csv")


def test_committed_table_is_reproduced(tmp_path):
    """make calibrate at the committed design point writes the committed table."""
    from lodestep import bit

    steps, processes = calibrate.measure(tmp_path / "runs")
    rows, _, _, _ = calibrate.calibrate(steps, processes, bit.load()["trim"]["power_on"])
    calibrate.write_table(rows, tmp_path / "codes.csv")
    assert (tmp_path / "codes.csv").read_text() == calibrate.TABLE.read_text()
