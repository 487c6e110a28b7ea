"""The flash4 reference ladder: 16 res_high_po segments from refbot to reftop, with MIM bypass at both ends."""

from . import Capacitor, Cell, Resistor

NAME = "flash4_ladder"
SEGMENTS = 16
JUNCTIONS = tuple(f"v{index:02d}" for index in range(1, SEGMENTS))
PORTS = ("vss", "refbot") + JUNCTIONS + ("reftop",)


def node(index):
    """Junction index of the ladder, 0 at refbot and 16 at reftop."""
    return PORTS[1 + index]


def ladder_cell(sizes):
    """The ladder with sizes["unit"] and sizes["end"] = {"w", "l", "strips"} for the inner and
    the two end segments, and sizes["bypass"] = {"w", "l", "count"} at each end."""
    for key in ("unit", "end", "bypass"):
        if key not in sizes:
            raise ValueError(f"{NAME}: no size for {key}")
    devices = []

    # the end segments are shorter by the reference source resistance, so that each with its
    # source equals one unit
    for index in range(1, SEGMENTS + 1):
        size = sizes["end"] if index in (1, SEGMENTS) else sizes["unit"]
        for strip in range(1, int(size["strips"]) + 1):
            devices.append(Resistor(f"rseg{index:02d}_{strip}", "high_po", node(index - 1), node(index), "vss",
                                    float(size["w"]), float(size["l"])))

    # dummy strips beyond both ends, tied to vss
    unit = sizes["unit"]
    for side in ("bot", "top"):
        devices.append(Resistor(f"rdummy_{side}", "high_po", "vss", "vss", "vss", float(unit["w"]), float(unit["l"])))

    bypass = sizes["bypass"]
    for side, net in (("bot", "refbot"), ("top", "reftop")):
        for count in range(1, int(bypass["count"]) + 1):
            devices.append(Capacitor(f"cbypass_{side}_{count}", "mim_m3_2", net, "vss",
                                     float(bypass["w"]), float(bypass["l"])))
    return Cell(NAME, PORTS, tuple(devices))
