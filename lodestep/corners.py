"""The specification's corners, read from the locked limits, and the crossings of the sizing study."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "att4db_bit.limits.toml"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def locked(path=LIMITS):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)
    corners = [Corner(**entry) for entry in table.get("corner", [])]
    if not corners:
        raise ValueError(f"{path} lists no corner")
    return corners


def by_name(name, path=LIMITS):
    for corner in locked(path):
        if corner.name == name:
            return corner
    raise KeyError(f"no corner {name} in {path}")


# The sizing study's crossings: a resistor corner against the other MOS corner, low supply at ff hot, high supply at
# ss cold, and the mixed MOS corners at the supply that goes with their NMOS.
CROSSINGS = (
    Corner("ss_resbcs_cold", "ss", 1.08, -40, "bcs", "wcs"),
    Corner("ss_resbcs_hot", "ss", 1.08, 125, "bcs", "wcs"),
    Corner("ff_reswcs_cold", "ff", 1.32, -40, "wcs", "bcs"),
    Corner("ff_reswcs_hot", "ff", 1.32, 125, "wcs", "bcs"),
    Corner("ff_hot_1v08", "ff", 1.08, 125, "bcs", "bcs"),
    Corner("ss_cold_1v32", "ss", 1.32, -40, "wcs", "wcs"),
    Corner("sf_cold", "sf", 1.08, -40),
    Corner("sf_hot", "sf", 1.08, 125),
    Corner("fs_cold", "fs", 1.32, -40),
    Corner("fs_hot", "fs", 1.32, 125),
)


def study(path=LIMITS):
    return [*locked(path), *CROSSINGS]
