import pytest

from lodestep import drift
from lodestep.drift import DriftError, Row

TEMPS = (-40.0, 125.0)
SUPPLIES = (1.08, 1.32)


def table(process, base, drift_db, lsb=0.1):
    """Centres of one process: code k adds k LSB, the hot and high-supply point adds DRIFT_DB."""
    rows = []
    for temp in TEMPS:
        for vdd in SUPPLIES:
            moved = drift_db if (temp, vdd) == (125.0, 1.32) else 0.0
            rows += [Row(process, temp, vdd, code, base + code * lsb + moved) for code in drift.CODES]
    return rows


def analyse(rows):
    return drift.analyse(rows, temps=TEMPS, supplies=SUPPLIES)


def test_known_drift_and_code():
    result = analyse(table("ss", 3.75, 0.08))["ss"]
    # code 2 puts the points at 3.95 and 4.03: worst error 0.05 dB, against 0.15 dB for code 1 and 3
    assert result.code == 2
    assert result.low_db == pytest.approx(3.95)
    assert result.spread_db == pytest.approx(0.08)
    assert result.lsb_db == pytest.approx(0.1)
    assert result.residue_db == pytest.approx(0.05 + 0.04)


def test_worst_process_in_both_orders():
    small, large = table("tt", 3.8, 0.02), table("ff", 3.8, 0.12)
    for rows in (small + large, large + small):
        results = analyse(rows)
        assert drift.worst(results).process == "ff"
        assert drift.worst(list(results.values())[::-1]).process == "ff"


def test_largest_step_to_a_neighbour_is_the_lsb():
    rows = table("fs", 3.8, 0.0)
    rows = [Row(row.process, row.temp, row.vdd, row.code, row.centre_db + (0.07 if row.code == 3 else 0.0))
            for row in rows]
    result = analyse(rows)["fs"]
    assert result.code == 2
    assert result.lsb_db == pytest.approx(0.17)


def test_residue_just_past_the_allocation_fails():
    # LSB 0.1 dB: a spread of 0.198 dB leaves 0.149 dB, and 0.202 dB reaches 0.151 dB
    assert drift.within(analyse(table("ss", 3.8, 0.198))).residue_db == pytest.approx(0.149)
    with pytest.raises(DriftError, match="ss: residue 0.151"):
        drift.within(analyse(table("ss", 3.8, 0.202)))


def test_missing_corner_fails():
    rows = [row for row in table("tt", 3.8, 0.0) if not (row.temp == 125.0 and row.vdd == 1.08 and row.code == 1)]
    with pytest.raises(DriftError, match="tt has no run at 125 C, 1.08 V with code 1"):
        analyse(rows)


def test_repeated_row_fails():
    rows = table("tt", 3.8, 0.0)
    with pytest.raises(DriftError, match="given twice"):
        analyse(rows + rows[:1])


def test_no_rows_fail():
    with pytest.raises(DriftError):
        analyse([])
    with pytest.raises(DriftError):
        drift.worst({})


def test_table_round_trip(tmp_path):
    rows = table("ff", 3.9, 0.05)
    drift.write_table(rows, tmp_path / "drift.csv")
    assert drift.read_table(tmp_path / "drift.csv") == [Row(r.process, r.temp, r.vdd, r.code, round(r.centre_db, 6))
                                                        for r in rows]


@pytest.mark.parametrize("text, message", [
    ("process,temp,vdd,code\nff,27,1.2,1\n", "header"),
    ("process,temp,vdd,code,centre_db\nff,27,1.2,1\n", "4 fields"),
    ("process,temp,vdd,code,centre_db\nff,27,1.2,one,4.0\n", "invalid literal"),
    ("process,temp,vdd,code,centre_db\nff,27,1.2,1,nan\n", "not finite"),
    ("process,temp,vdd,code,centre_db\n", "no row"),
])
def test_garbled_table_fails(tmp_path, text, message):
    path = tmp_path / "drift.csv"
    path.write_text(text)
    with pytest.raises(DriftError, match=message):
        drift.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(DriftError, match="missing"):
        drift.read_table(tmp_path / "drift.csv")


def test_grid_names_each_process_at_each_point():
    corners = drift.grid()
    assert len(corners) == len(drift.PROCESSES) * len(drift.TEMPS) * len(drift.SUPPLIES)
    ss = next(corner for corner in corners if corner.name == "ss_resbcs_-40C_1.08V")
    assert (ss.process, ss.res, ss.cap, ss.temp, ss.vdd) == ("ss", "bcs", "wcs", -40.0, 1.08)


def test_rows_need_every_run():
    centres = {corner.name: {code: 4.0 for code in drift.CODES} for corner in drift.grid()}
    assert len(drift.rows_from(centres)) == len(drift.grid()) * len(drift.CODES)
    del centres["fs_27C_1.2V"]
    with pytest.raises(DriftError, match="no run at fs_27C_1.2V"):
        drift.rows_from(centres)


# SECOND SIMULATION

def test_temperature_drift_against_sp_analysis(tmp_path):
    """The ff process's drift from -40 to 125 C at 1.2 V, by the study's bench and by ngspice's sp analysis."""
    from lodestep import bit, runs, sp_check, sparams

    point = bit.load()
    code = point["trim"]["power_on"]
    cold, hot = drift.grid(processes=["ff"], temps=(-40.0, 125.0), supplies=(1.2,))
    rows, _ = runs.evaluate(point, [cold, hot], tmp_path / "study", codes=(code,))
    by_study = runs.centre(rows[hot.name][code]) - runs.centre(rows[cold.name][code])

    centres = []
    for corner in (cold, hot):
        networks = sp_check.sp(point, corner, tmp_path / "sp" / corner.name, codes=(code,))
        reference, attenuating = networks["reference", code], networks["attenuating", code]
        inside = (reference.f >= sparams.BAND[0] * (1 - 1e-9)) & (reference.f <= sparams.BAND[1] * (1 + 1e-9))
        step = reference.s_db[inside, 1, 0] - attenuating.s_db[inside, 1, 0]
        centres.append((step.min() + step.max()) / 2)
    by_sp = centres[1] - centres[0]

    # large enough that a factor of 2 or a swapped sign shows
    assert abs(by_sp) > 0.01
    assert by_study == pytest.approx(by_sp, abs=0.002)
