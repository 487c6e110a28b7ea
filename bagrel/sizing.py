"""The sizing result, design/flash4.sizing.json, read and checked."""

import json
from pathlib import Path

from .circuits.latch import TOPOLOGY

MINIMUM = {"nfet": {"w": 0.42, "l": 0.15}, "pfet": {"w": 0.42, "l": 0.15}}
SECTIONS = {"latch": TOPOLOGY}


def load_sizing(path):
    """The sizing file as a dict, each device checked against its kind's minimum width and length."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: sizing file not found")
    try:
        sizing = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ValueError(f"{path}: not valid JSON ({error})") from None
    if not isinstance(sizing, dict):
        raise ValueError(f"{path}: expected an object at the top level")

    for section, topology in SECTIONS.items():
        sizes = sizing.get(section)
        if not isinstance(sizes, dict):
            raise ValueError(f"{path}: no section {section}")
        for name, kind, *_ in topology:
            checked_size(path, section, name, kind, sizes.get(name))
    return sizing


def checked_size(path, section, name, kind, size):
    where = f"{path}: {section}.{name}"
    if not isinstance(size, dict):
        raise ValueError(f"{where}: device missing")

    for key in ("w", "l", "fingers"):
        value = size.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{where}: {key} missing or not a number")
        if value <= 0:
            raise ValueError(f"{where}: {key} = {value} is not positive")
    if int(size["fingers"]) != size["fingers"]:
        raise ValueError(f"{where}: fingers = {size['fingers']} is not a whole number")

    for key in ("w", "l"):
        least = MINIMUM[kind][key]
        if size[key] < least - 1e-9:
            raise ValueError(f"{where}: {key} = {size[key]} um is below the {kind} minimum of {least} um")
    return size
