import numpy as np
import pytest

from lodestep import sparams
from lodestep.sparams import SweepError

FREQ = np.array([5e9, 10e9, 20e9, 25e9])


def write(folder, name, s11, s21, s22=None, s12=None, freq=FREQ):
    s22 = s11 if s22 is None else s22
    s12 = s21 if s12 is None else s12
    for port, (first, second), names in ((1, (s11, s21), ("s11", "s21")), (2, (s22, s12), ("s22", "s12"))):
        lines = [f" frequency {names[0]} {names[0]} {names[1]} {names[1]}"]
        for f, a, b in zip(freq, np.broadcast_to(first, freq.shape), np.broadcast_to(second, freq.shape)):
            lines.append(f" {f:.8e} {a.real:.8e} {a.imag:.8e} {b.real:.8e} {b.imag:.8e}")
        (folder / f"{name}_port{port}.txt").write_text("\n".join(lines) + "\n")


def test_figures_by_hand(tmp_path):
    # reference: |S21| 0.9 at 0 deg; attenuating: 0.5, phase from +1 to -4 deg, the last point above 20 GHz
    degrees = np.array([1.0, -0.5, -2.0, -4.0])
    reference = 0.9 * np.ones(4)
    attenuating = 0.5 * np.exp(1j * np.radians(degrees))
    attenuating[2] *= 0.95  # deeper step at 20 GHz
    write(tmp_path, "reference_0", 0.1 + 0j, reference, s22=np.array([0.1, 0.2, 0.3, 0.9]))
    write(tmp_path, "attenuating_0", 0.25j, attenuating)
    figures = sparams.figures(sparams.read(tmp_path, "reference_0"), sparams.read(tmp_path, "attenuating_0"))
    step = 20 * np.log10(0.9 / 0.5)
    assert figures["step_min_db"] == pytest.approx(step)
    assert figures["step_max_db"] == pytest.approx(step - 20 * np.log10(0.95))
    assert figures["il_ref_max_db"] == pytest.approx(-20 * np.log10(0.9))
    assert figures["phase_err_max_deg"] == pytest.approx(2.0)
    assert figures["phase_err_25g_max_deg"] == pytest.approx(4.0)
    assert figures["rl_in_ref_min_db"] == pytest.approx(20.0)
    assert figures["rl_out_ref_min_db"] == pytest.approx(-20 * np.log10(0.3))
    assert figures["rl_in_att_min_db"] == pytest.approx(-20 * np.log10(0.25))


def test_phase_error_wraps_and_keeps_its_sign(tmp_path):
    write(tmp_path, "reference_0", 0j, np.exp(1j * np.radians(179.0)))
    write(tmp_path, "attenuating_0", 0j, 0.5 * np.exp(1j * np.radians(-179.0)))
    error = sparams.phase_error_deg(sparams.read(tmp_path, "reference_0"), sparams.read(tmp_path, "attenuating_0"))
    assert error == pytest.approx(2.0 * np.ones(4))
    # the other way round is a lag
    assert sparams.phase_error_deg(sparams.read(tmp_path, "attenuating_0"),
                                   sparams.read(tmp_path, "reference_0")) == pytest.approx(-2.0 * np.ones(4))


def test_missing_sweep_fails(tmp_path):
    write(tmp_path, "reference_0", 0j, 0.9 + 0j)
    (tmp_path / "reference_0_port2.txt").unlink()
    with pytest.raises(SweepError, match="missing"):
        sparams.read(tmp_path, "reference_0")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("s21", "s31"), "header"),
    (lambda text: text.replace("5.00000000e+09", "five"), "could not convert"),
    (lambda text: text.replace("5.00000000e+09", "nan"), "not finite"),
    (lambda text: "\n".join(text.split("\n")[:2]) + "\n", "at least two rows"),
    (lambda text: "\n".join(line.rsplit(" ", 1)[0] for line in text.split("\n")), "header"),
])
def test_garbled_sweep_fails(tmp_path, edit, message):
    write(tmp_path, "reference_0", 0j, 0.9 + 0j)
    path = tmp_path / "reference_0_port1.txt"
    path.write_text(edit(path.read_text()))
    with pytest.raises(SweepError, match=message):
        sparams.read(tmp_path, "reference_0")


def test_states_swept_apart_fail(tmp_path):
    write(tmp_path, "reference_0", 0j, 0.9 + 0j)
    write(tmp_path, "attenuating_0", 0j, 0.5 + 0j, freq=FREQ * 1.01)
    with pytest.raises(SweepError, match="different frequencies"):
        sparams.figures(sparams.read(tmp_path, "reference_0"), sparams.read(tmp_path, "attenuating_0"))


def test_band_without_points_fails(tmp_path):
    write(tmp_path, "reference_0", 0j, 0.9 + 0j)
    sweep = sparams.read(tmp_path, "reference_0")
    with pytest.raises(SweepError, match="fewer than two"):
        sparams.figures(sweep, sweep, band=(11e9, 19e9))
