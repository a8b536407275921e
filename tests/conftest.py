import subprocess
import tempfile
from pathlib import Path

import pytest

from lodestep.kit import kit

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "lodestep" / "layout" / "build.py"
TIMEOUT = 120  # seconds for one klayout run


def run_klayout(script, **settings):
    """SCRIPT in klayout -zz with the kit's technology, one -rd NAME=VALUE per setting."""
    command = ["klayout", "-zz", "-r", str(script)]
    for name, value in settings.items():
        command += ["-rd", f"{name}={value}"]
    with tempfile.TemporaryDirectory() as folder:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT,
                              env=kit().klayout_environment(folder))
    assert done.returncode == 0, f"klayout failed on {script} (exit {done.returncode}): {done.stdout}{done.stderr}"


def draw_layout(out, cell="ls_trace", **params):
    """The generator's layout of CELL in OUT, with PARAMS over the cell's own."""
    text = ",".join(f"{name}={value}" for name, value in params.items())
    run_klayout(BUILD, cell=cell, out=out, **({"params": text} if text else {}))
    assert Path(out).is_file(), f"klayout wrote no {out}"
    return Path(out)


@pytest.fixture(scope="session")
def draw():
    return draw_layout


@pytest.fixture(scope="session")
def klayout():
    return run_klayout
