import dataclasses

import numpy as np
import pytest

from lodestep import bit, calibrate, corners, sp_check
from lodestep.sp_check import SpCheckError

# Both benches solve the same linearised circuit, so they agree to wrdata's nine digits and these limits only
# cover rounding. They are kept under the bit's own port asymmetry (0.010 dB between |S11| and |S22| in the
# reference state) so that a swapped port fails.
TOLERANCE = {"s21_db": 1e-3, "s21_deg": 1e-2, "s11_db": 1e-3, "s22_db": 1e-3}
FREQ = np.array([5e9, 15e9, 25e9])


def agrees(found):
    return all(found[name] <= limit for name, limit in TOLERANCE.items())


# BENCHES

@pytest.fixture(scope="module", params=["tt", "ss_cold"])
def benches(request, tmp_path_factory):
    # tt and the slowest corner, each with its process's trim code as the sign-off bench runs it
    point = bit.load()
    corner = corners.by_name(request.param)
    code = calibrate.code(corner.name)
    folder = tmp_path_factory.mktemp(f"sp_check_{corner.name}")
    sweeps = bit.ac(point, corner, folder / "ac", codes=(code,))
    networks = sp_check.sp(point, corner, folder / "sp", codes=(code,))
    return sweeps, networks, code


@pytest.mark.parametrize("state", bit.STATES)
def test_sp_analysis_agrees_with_voltage_ratio(benches, state):
    sweeps, networks, code = benches
    key = (state, code)
    found = sp_check.differences(networks[key], sp_check.from_sweep(sweeps[key]))
    assert agrees(found), found


@pytest.mark.parametrize("state", bit.STATES)
@pytest.mark.parametrize("fault", [
    lambda sweep: dataclasses.replace(sweep, s11=sweep.s21, s21=sweep.s11),
    lambda sweep: dataclasses.replace(sweep, s21=0.5 * sweep.s21),
    lambda sweep: dataclasses.replace(sweep, s11=sweep.s22, s22=sweep.s11, s21=sweep.s12, s12=sweep.s21),
], ids=["s21_for_s11", "half_s21", "ports_swapped"])
def test_faulty_sweep_is_caught(benches, state, fault):
    sweeps, networks, code = benches
    key = (state, code)
    found = sp_check.differences(networks[key], sp_check.from_sweep(fault(sweeps[key])))
    assert not agrees(found), found


def test_compare_runs_both_benches(tmp_path):
    point = bit.load()
    found = sp_check.compare(point, corners.by_name("tt"), tmp_path)
    code = point["trim"]["power_on"]
    assert sorted(found) == sorted((state, code) for state in bit.STATES)
    assert all(agrees(values) for values in found.values()), found


# READING

def write(path, s, freq=FREQ):
    names = [name for vector in sp_check.VECTORS for name in (vector, vector)]
    lines = [" frequency " + " ".join(names)]
    for f, matrix in zip(freq, s):
        fields = [f"{value.real:.8e} {value.imag:.8e}" for value in matrix.reshape(-1)]
        lines.append(f" {f:.8e} " + " ".join(fields))
    path.write_text("\n".join(lines) + "\n")


def test_read_places_every_vector(tmp_path):
    s = np.array([[[0.1, 0.2j], [0.3, 0.4j]]] * len(FREQ))
    write(tmp_path / "run_sp.txt", s)
    freq, found = sp_check.read(tmp_path / "run_sp.txt")
    assert freq == pytest.approx(FREQ)
    assert found == pytest.approx(s)
    network = sp_check.network(freq, found)
    assert network.s[0, 1, 0] == pytest.approx(0.3)  # S21
    assert network.s[0, 0, 1] == pytest.approx(0.2j)  # S12


def test_missing_output_fails(tmp_path):
    with pytest.raises(SpCheckError, match="missing"):
        sp_check.read(tmp_path / "run_sp.txt")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("s_2_1", "s_3_1"), "header"),
    (lambda text: text.replace("1.50000000e+10", "fifteen"), "could not convert"),
    (lambda text: text.replace("1.50000000e+10", "nan"), "not finite"),
    (lambda text: "\n".join(text.split("\n")[:2]) + "\n", "at least two rows"),
    (lambda text: "\n".join(line.rsplit(" ", 1)[0] for line in text.split("\n")), "header"),
    (lambda text: text.split("\n", 1)[0] + "\n" + "\n".join(line.rsplit(" ", 1)[0]
                                                            for line in text.split("\n")[1:]), "columns"),
])
def test_garbled_output_fails(tmp_path, edit, message):
    path = tmp_path / "run_sp.txt"
    write(path, np.full((len(FREQ), 2, 2), 0.5 + 0.1j))
    path.write_text(edit(path.read_text()))
    with pytest.raises(SpCheckError, match=message):
        sp_check.read(path)


def test_sweeps_at_different_frequencies_fail():
    s = np.full((len(FREQ), 2, 2), 0.5 + 0.1j)
    with pytest.raises(SpCheckError, match="different frequencies"):
        sp_check.differences(sp_check.network(FREQ, s), sp_check.network(FREQ * 1.01, s))
