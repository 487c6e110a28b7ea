"""The sizing result, design/flash4.sizing.json, read and checked."""

import json
from pathlib import Path

from .circuits import preamp
from .files import read_mapping
from .circuits.latch import TOPOLOGY

MINIMUM = {"nfet": {"w": 0.42, "l": 0.15}, "pfet": {"w": 0.42, "l": 0.15}, "high_po": {"w": 0.35, "l": 0.5},
           "mim_m3_2": {"w": 1.0, "l": 1.0}}
COUNTS = ("fingers", "strips", "count")


def load_sizing(path):
    """The sizing file as a dict, each device checked against its kind's minimum width and length."""
    path = Path(path)
    sizing = read_mapping(path, "sizing file not found")

    for section in ("latch", "preamp", "ladder"):
        if not isinstance(sizing.get(section), dict):
            raise ValueError(f"{path}: no section {section}")
    for name, kind, *_ in TOPOLOGY:
        checked_size(path, "latch", name, kind, sizing["latch"].get(name))

    sizes = sizing["preamp"]
    try:
        devices = preamp.topology(sizes.get("way"))
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    for name, kind, *_ in devices:
        checked_size(path, "preamp", name, kind, sizes.get(name))
    for name, kind, *_ in preamp.LOADS:
        checked_size(path, "preamp", name, kind, sizes.get(name), keys=("w", "l"))

    for name in ("unit", "end"):
        checked_size(path, "ladder", name, "high_po", sizing["ladder"].get(name), keys=("w", "l", "strips"))
    checked_size(path, "ladder", "bypass", "mim_m3_2", sizing["ladder"].get("bypass"), keys=("w", "l", "count"))
    return sizing


def checked_size(path, section, name, kind, size, keys=("w", "l", "fingers")):
    where = f"{path}: {section}.{name}"
    if not isinstance(size, dict):
        raise ValueError(f"{where}: device missing")

    for key in keys:
        value = size.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{where}: {key} missing or not a number")
        if value <= 0:
            raise ValueError(f"{where}: {key} = {value} is not positive")
    for key in COUNTS:
        if key in keys and int(size[key]) != size[key]:
            raise ValueError(f"{where}: {key} = {size[key]} is not a whole number")

    for key in ("w", "l"):
        least = MINIMUM[kind][key]
        if size[key] < least - 1e-9:
            raise ValueError(f"{where}: {key} = {size[key]} um is below the {kind} minimum of {least} um")
    return size


def sizing_text(sizing):
    """The sizing file with one device to a line, as the generators and reviewers read it."""
    lines = ["{"]
    sections = list(sizing.items())
    for number, (key, value) in enumerate(sections):
        comma = "," if number < len(sections) - 1 else ""
        if not isinstance(value, dict):
            lines.append(f"  {json.dumps(key)}: {json.dumps(value)}{comma}")
            continue
        lines.append(f"  {json.dumps(key)}: {{")
        entries = list(value.items())
        for index, (name, entry) in enumerate(entries):
            inner = "," if index < len(entries) - 1 else ""
            lines.append(f"    {json.dumps(name)}: {json.dumps(entry)}{inner}")
        lines.append(f"  }}{comma}")
    return "\n".join(lines + ["}", ""])


def update_section(path, section, sizes):
    """Replace one section of the sizing file, and check the result before it is written."""
    path = Path(path)
    sizing = read_mapping(path, "sizing file not found")
    sizing[section] = sizes
    text = sizing_text(sizing)
    check = path.with_name(path.name + ".new")
    check.write_text(text)
    try:
        load_sizing(check)
    finally:
        check.unlink()
    path.write_text(text)
