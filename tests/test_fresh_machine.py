import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BASE = 1_600_000_000
STAMP = Path("build/venv/installed")
LEFT_OUT = shutil.ignore_patterns("build", ".git", "runs", "__pycache__", ".pytest_cache", "*.egg-info")


@pytest.fixture
def clone(tmp_path):
    copy = tmp_path / "clone"
    shutil.copytree(ROOT, copy, ignore=LEFT_OUT)
    for path in copy.rglob("*"):
        if path.is_file():
            os.utime(path, (BASE, BASE))
    for netlist in (copy / "cells").glob("*.spice"):
        os.utime(netlist, (BASE + 10, BASE + 10))
    return copy


def plan(folder, *arguments):
    # The test runs under make test, whose MAKEFLAGS (-B, -n, a jobserver) must not reach this make.
    environment = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    environment["PDK_ROOT"] = "/opt/pdk"
    done = subprocess.run(["make", "-n", *arguments], cwd=folder, env=environment, capture_output=True, text=True, timeout=60)
    assert done.returncode == 0, done.stderr
    return done.stdout.splitlines()


def creates_venv(line):
    return " -m venv " in line


def runs_python(line):
    return " -m lodestep" in line or " -m pytest" in line


def install(folder, when):
    stamp = folder / STAMP
    stamp.parent.mkdir(parents=True)
    stamp.touch()
    os.utime(stamp, (when, when))


def test_clean_clone_plans_the_venv_before_any_python_step(clone):
    lines = plan(clone, "-W", "lodestep/netlist.py", "test")
    venv = [number for number, line in enumerate(lines) if creates_venv(line)]
    python = [number for number, line in enumerate(lines) if runs_python(line)]
    assert len(venv) == 1 and any("pip install" in line and "-e ." in line for line in lines)
    assert any("-m pytest" in lines[number] for number in python)
    assert any("-m lodestep" in lines[number] for number in python)
    assert venv[0] < python[0]
    assert all(lines[number].startswith("build/venv/bin/python ") for number in python)


def test_current_venv_is_left_alone(clone):
    install(clone, BASE + 20)
    lines = plan(clone)
    assert not any(creates_venv(line) or runs_python(line) for line in lines)


def test_stale_pyproject_recreates_the_venv_only(clone):
    install(clone, BASE + 20)
    os.utime(clone / "pyproject.toml", (BASE + 30, BASE + 30))
    lines = plan(clone)
    assert any(creates_venv(line) and "--clear" in line for line in lines)
    assert not any(runs_python(line) for line in lines)


def test_python_steps_find_the_kit_without_pdk_root(clone):
    # A fresh shell has no PDK_ROOT; the Makefile's default must reach the Python steps as well as KLayout.
    (clone / "build").mkdir()
    (clone / "build" / "venv").symlink_to(ROOT / "build" / "venv")
    os.utime(clone / "lodestep" / "inductance.py", (BASE + 40, BASE + 40))
    environment = {name: value for name, value in os.environ.items()
                   if name not in ("PDK_ROOT", "MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    done = subprocess.run(["make", "cells/ls_trace_model.spice"], cwd=clone, env=environment, capture_output=True,
                          text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "-m lodestep.inductance" in done.stdout
    assert (clone / "cells" / "ls_trace_model.spice").read_text() == (ROOT / "cells" / "ls_trace_model.spice").read_text()
