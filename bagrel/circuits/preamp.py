"""The flash4 preamplifier: a differential difference amplifier with resistor loads."""

from . import Cell, Device, Resistor

NAME = "flash4_preamp"
PORTS = ("vdd", "vss", "vbn", "inp", "inn", "reft", "refc", "tp", "tn")
WAYS = ("equaliser", "pole", "clamp")

# name, kind, drain, gate, source; every nfet body is vss and every pfet body vdd
# pair a compares inp with reft and pair b inn with refc, and their drains cross, so that
# tp - tn = A0 ((inp - reft) - (inn - refc))
TOPOLOGY = (
    ("ma_in", "nfet", "tn", "inp", "sa"),
    ("ma_ref", "nfet", "tp", "reft", "sa"),
    ("mb_in", "nfet", "tp", "inn", "sb"),
    ("mb_ref", "nfet", "tn", "refc", "sb"),
    ("mtail_a", "nfet", "sa", "vbn", "vss"),
    ("mtail_b", "nfet", "sb", "vbn", "vss"),
)

# name, kind, first, second
LOADS = (
    ("rload_p", "high_po", "vdd", "tp"),
    ("rload_n", "high_po", "vdd", "tn"),
)

# the equaliser shorts tp and tn while clk is high, when the latches regenerate from their
# own nodes, so that each track phase starts from zero difference
EQUALISER = (
    ("meq", "pfet", "tp", "clkb", "tn"),
    ("mclk_p", "pfet", "clkb", "clk", "vdd"),
    ("mclk_n", "nfet", "clkb", "clk", "vss"),
)

# the clamp's diode-connected pair across tp and tn conducts only beyond the interpolation
# range, and limits the overload from which the output must recover
CLAMP = (
    ("mclamp_p", "nfet", "tp", "tp", "tn"),
    ("mclamp_n", "nfet", "tn", "tn", "tp"),
)


def topology(way):
    if way not in WAYS:
        raise ValueError(f"{NAME}: way {way!r} is not one of {', '.join(WAYS)}")
    return TOPOLOGY + {"equaliser": EQUALISER, "pole": (), "clamp": CLAMP}[way]


def ports(way):
    return PORTS + (("clk",) if way == "equaliser" else ())


def preamp_cell(sizes):
    """The preamplifier with sizes[name] = {"w", "l", "fingers"} for transistors and {"w", "l"} for loads."""
    way = sizes.get("way")
    devices = []
    for name, kind, drain, gate, source in topology(way):
        if name not in sizes:
            raise ValueError(f"{NAME}: no size for device {name}")
        size = sizes[name]
        body = "vss" if kind == "nfet" else "vdd"
        devices.append(Device(name, kind, drain, gate, source, body,
                              float(size["w"]), float(size["l"]), int(size["fingers"])))
    for name, kind, first, second in LOADS:
        if name not in sizes:
            raise ValueError(f"{NAME}: no size for load {name}")
        devices.append(Resistor(name, kind, first, second, "vss", float(sizes[name]["w"]), float(sizes[name]["l"])))
    return Cell(NAME, ports(way), tuple(devices))
