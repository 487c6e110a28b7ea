"""The flash4 latch: continuously biased input stage, isolation switches, regenerating pair, SR latch."""

from . import Cell, Device

NAME = "flash4_latch"
PORTS = ("vdd", "vss", "clk", "vbn", "tpa", "tna", "tpb", "tnb", "d")

# name, kind, drain, gate, source; every nfet body is vss and every pfet body vdd
TOPOLOGY = (
    # input stage, one shared tail for both halves
    ("mtail", "nfet", "tail", "vbn", "vss"),
    ("mina_p", "nfet", "xp", "tpa", "tail"),
    ("mina_n", "nfet", "xn", "tna", "tail"),
    ("minb_p", "nfet", "xp", "tpb", "tail"),
    ("minb_n", "nfet", "xn", "tnb", "tail"),
    # isolation switches into the regenerating nodes while clk is low
    ("miso_p", "nfet", "lp", "clkb", "xp"),
    ("miso_n", "nfet", "ln", "clkb", "xn"),
    # the same currents go to vdd while the pair regenerates
    # the dump switches take clkd, two inverters after clk, so that at the falling edge they
    # hold xp and xn up until the isolation switches are on again and lp and ln have begun to rise
    ("mdump_p", "nfet", "vdd", "clkd", "xp"),
    ("mdump_n", "nfet", "vdd", "clkd", "xn"),
    # bleed sinks keep both switches conducting, so that the side an overload turned off
    # does not rise to the switch's cut-off level and need most of the track phase to return
    ("mbleed_p", "nfet", "xp", "vbn", "vss"),
    ("mbleed_n", "nfet", "xn", "vbn", "vss"),
    # track loads
    ("mload_p", "pfet", "lp", "clk", "vdd"),
    ("mload_n", "pfet", "ln", "clk", "vdd"),
    # regenerating pair
    ("mreg_np", "nfet", "lp", "ln", "foot"),
    ("mreg_nn", "nfet", "ln", "lp", "foot"),
    ("mreg_pp", "pfet", "lp", "ln", "hp"),
    ("mreg_pn", "pfet", "ln", "lp", "hn"),
    # the headers cut the cross-coupled pfets off while the latch tracks, and with the reset
    # devices they pull both nodes to vdd in the short gap between clk falling and clkb rising
    ("mhead_p", "pfet", "hp", "clkb", "vdd"),
    ("mhead_n", "pfet", "hn", "clkb", "vdd"),
    ("mreset_p", "pfet", "lp", "clk", "hp"),
    ("mreset_n", "pfet", "ln", "clk", "hn"),
    ("mfoot", "nfet", "foot", "clk", "vss"),
    # sr latch, q = nand(lp, qb) and qb = nand(ln, q)
    # the nfet gated by lp or ln sits on vss, so its channel charge does not depend on the held state
    ("msr_pq1", "pfet", "q", "lp", "vdd"),
    ("msr_pq2", "pfet", "q", "qb", "vdd"),
    ("msr_nq1", "nfet", "sq", "lp", "vss"),
    ("msr_nq2", "nfet", "q", "qb", "sq"),
    ("msr_pb1", "pfet", "qb", "ln", "vdd"),
    ("msr_pb2", "pfet", "qb", "q", "vdd"),
    ("msr_nb1", "nfet", "sb", "ln", "vss"),
    ("msr_nb2", "nfet", "qb", "q", "sb"),
    # output driver and clock inverter
    ("mout_p", "pfet", "d", "qb", "vdd"),
    ("mout_n", "nfet", "d", "qb", "vss"),
    # twin of the output driver on q, so that q and qb carry equal loads
    ("mdum_p", "pfet", "dn", "q", "vdd"),
    ("mdum_n", "nfet", "dn", "q", "vss"),
    ("mclk_p", "pfet", "clkb", "clk", "vdd"),
    ("mclk_n", "nfet", "clkb", "clk", "vss"),
    # dump switch clock
    ("mdly_p", "pfet", "clkd", "clkb", "vdd"),
    ("mdly_n", "nfet", "clkd", "clkb", "vss"),
)


def latch_cell(sizes):
    """The latch with the sizes of sizes[name] = {"w": um per finger, "l": um, "fingers": n}."""
    devices = []
    for name, kind, drain, gate, source in TOPOLOGY:
        if name not in sizes:
            raise ValueError(f"{NAME}: no size for device {name}")
        size = sizes[name]
        body = "vss" if kind == "nfet" else "vdd"
        devices.append(Device(name, kind, drain, gate, source, body,
                              float(size["w"]), float(size["l"]), int(size["fingers"])))
    return Cell(NAME, PORTS, tuple(devices))
