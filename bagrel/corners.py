"""Process corners of the specification, read from the locked limits file."""

from dataclasses import dataclass
from pathlib import Path

from .files import read_mapping

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/flash4.limits.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("low", "nominal", "high")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nominal"
    cap: str = "nominal"


def load_corners(path=LIMITS):
    """The [[corner]] tables of a limits file, in the order given there."""
    path = Path(path)
    limits = read_mapping(path, "limits file not found", "TOML")

    corners = []
    for entry in limits.get("corner", []):
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["vdd"]),
                            float(entry["temp"]), str(entry.get("res", "nominal")), str(entry.get("cap", "nominal")))
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{path}: corner {entry.get('name', '?')} lacks name, process, vdd or temp") from None
        if corner.process not in PROCESSES:
            raise ValueError(f"{path}: corner {corner.name} has unknown process {corner.process!r}")
        for passive in (corner.res, corner.cap):
            if passive not in PASSIVES:
                raise ValueError(f"{path}: corner {corner.name} has unknown passive corner {passive!r}")
        corners.append(corner)
    if not corners:
        raise ValueError(f"{path}: no [[corner]] entries")
    return corners


def corner_named(name, path=LIMITS):
    for corner in load_corners(path):
        if corner.name == name:
            return corner
    raise ValueError(f"no corner {name!r} in {path}")
