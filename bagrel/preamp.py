"""The DDA preamplifier sized from the gm/ID tables and equation 7 for least area."""

import functools
import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy

from .corners import Corner, load_corners
from .gmid import VGS, load_tables
from .mismatch import load_mismatch
from .search import least_area
from .spice import ROOT, corner_deck, corner_header, run_deck, run_ngspice

# block figures that the preamplifier works to
VCM = 1.1
PREAMPS = 8
LATCH_INPUTS = 4
HALF_PERIOD_NS = 5.0
OVERDRIVE = 3e-3
# at an even threshold the input is 75 mV from the threshold of either neighbour, so each
# pair of a DDA sees 37.5 mV across its gates
INTERPOLATION = 0.0375
STEP = 0.564
IBIAS = 10e-6

# limits of the sizing
A0_MIN = 4.0
TAU_MAX_NS = 1.0
MARGIN_NS = 1.2
HEADROOM_CM = 0.8375
HEADROOM_MARGIN = 0.03
OUTPUT_MIN = 0.9
OFFSET_MAX_MV = 3.6
# half of the 4 mV kickback row, the other half being the latches' own kick and margin
KICK_MAX_MV = 2.0
# the ladder's share of the 2.0 mA budget, the plan's 50 uA (60 uA at ff), read by bagrel.ladder
LADDER_CURRENT_MAX = 0.06e-3
# 2.0 mA less the latch input stages with their bleed (0.30 mA), latches and clock (0.15 mA),
# the ladder's share and bias (0.04 mA) of the current budget
CURRENT_MAX = 2.0e-3 - 0.30e-3 - 0.15e-3 - LADDER_CURRENT_MAX - 0.04e-3

# the extracted latch's offset sigma with its halves at +-300 mV, as at an even threshold
# (signoff row latch_offset_even_sigma), and the move of the even threshold for each mV of
# common-mode difference between neighbouring preamplifier outputs
LATCH_OFFSET_MV = 8.96
CM_SENSITIVITY = 1.0

# devices: the tails and the preamplifiers' own bias diode, fed with IBIAS, are fingers of one
# unit, and the loads are res_high_po strips
UNIT = {"w": 2.0, "l": 1.0}
LOAD_WIDTH = 1.41
LOAD_STEP = 0.5
RES_BODY_MISMATCH = 0.0206
RES_HEAD_MISMATCH = 0.063
# lengths of the two strips that give a strip's head and per_um
STRIPS = (10.0, 40.0)
POLY_CAP = 0.106e-15
OVERLAP = 0.245e-15
DIFFUSION = 0.29
SWITCH_LENGTH = 0.15
SWITCH_FINGER = 2.0
# the bench's output pole was 1.23, 1.19 and 1.24 times the model's at tt, ss and ff on the
# candidate of commit e08cc72 with the bled latch, so the summed loads are scaled by their mean
CAPACITANCE_FACTOR = 1.22
# the crossing model only screens candidates for the bench. The extracted latch decided right
# after every step at ss only where the bench's least margin over the thresholds was about
# 1.7 ns, and the model's margin ran 0.13 and 0.30 ns below that least margin on the two
# candidates chosen so far
TRACK_SCREEN_NS = 1.45

# candidates run on the bench in order of area, at most this many
BENCHED_MAX = 40
BENCH = ROOT / "benches/preamp.sp"
DECISIONS = ("right_up", "right_down", "right_below", "right_above")
# the thresholds of the preamplifiers, each run on the bench
THRESHOLDS = tuple(range(1, 16, 2))

# the search
WAYS = ("equaliser", "pole", "clamp")
LENGTHS = (0.5, 0.75, 1.0, 1.5, 2.0)
FINGER_WIDTHS = (2.0,)
FINGERS = tuple(range(2, 25, 2))
DIODES = (2, 4, 8, 16)
GAINS = (4.0, 4.5, 5.0, 5.5, 6.0)
CURRENTS = tuple(step * 5e-6 for step in range(4, 25))
SWITCHES = (1, 2, 4, 8)

MEASURE = """loads of the preamplifier at {name}
{header}
.include {latch}
vsup vdd 0 {vdd}
vclk clk 0 0
ibias vdd vbn 10u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 m={latch_tail} mult={latch_tail}
vtpa tpa 0 dc {vcm} ac 1
vtna tna 0 {vcm}
vtpb tpb 0 {vcm}
vtnb tnb 0 {vcm}
xlatch vdd 0 clk vbn tpa tna tpb tnb d flash4_latch
vdrain drain 0 dc {vcm} ac 1
vgate gate 0 {vgate}
vsource source 0 0.3
xdrain drain gate source 0 sky130_fd_pr__nfet_01v8 L=1 W=2 m=1 ad={area} as={area} pd={perimeter} ps={perimeter} mult=1
{strips}
.control
op
print i(vshort) i(vlong)
ac lin 1 100meg 100meg
let clatch = imag(i(vtpa))/(2*pi*100e6)
let cdrain = imag(i(vdrain))/(2*pi*100e6)
print clatch cdrain
.endc
.end
"""


@dataclass
class Strip:
    """A res_high_po strip measured at one corner, as R = head + per_um x L."""
    corner: Corner
    head: float
    per_um: float

    def resistance(self, length):
        return self.head + self.per_um * length


@dataclass
class Loads(Strip):
    """The load strip at one corner, with the latch input and pair drain capacitances in F."""
    latch_input: float
    drain_per_um: float


def strip_lines(width):
    """Deck lines of two strips of width and the lengths of STRIPS, each across 1 V."""
    short, long = STRIPS
    return (f"vshort rs 0 1\nxshort rs 0 0 sky130_fd_pr__res_high_po W={width:g} L={short:g} mult=1\n"
            f"vlong rl 0 1\nxlong rl 0 0 sky130_fd_pr__res_high_po W={width:g} L={long:g} mult=1")


def strip_fit(values):
    """Head and resistance per um of a strip from the printed currents of strip_lines."""
    short, long = 1.0 / values["i(vshort)"], 1.0 / values["i(vlong)"]
    per_um = (long - short) / (STRIPS[1] - STRIPS[0])
    return short - STRIPS[0] * per_um, per_um


def printed_values(output, names, deck):
    """Magnitudes of the values that ngspice printed as name = value, by name."""
    values = {}
    for name in names:
        found = re.search(rf"^{re.escape(name)}\s+=\s+(\S+)", output, re.M)
        if not found:
            raise RuntimeError(f"{deck}: no {name} printed")
        values[name] = abs(float(found.group(1)))
    return values


def measure_loads(corner, latch, folder, latch_tail=2):
    """The load strip, one latch input and a pair drain at one corner, from one ngspice run, with
    the latch biased from a diode of its own tail's fingers."""
    area = DIFFUSION * UNIT["w"]
    text = MEASURE.format(name=corner.name, header=corner_header(corner), latch=Path(latch).resolve(),
                          latch_tail=latch_tail,
                          vdd=corner.vdd, vcm=corner.vdd - 0.6, vgate=1.0, area=area,
                          perimeter=2 * (UNIT["w"] + DIFFUSION), strips=strip_lines(LOAD_WIDTH))
    output = run_ngspice(folder, text)
    values = printed_values(output, ("i(vshort)", "i(vlong)", "clatch", "cdrain"), Path(folder) / "deck.sp")
    head, per_um = strip_fit(values)
    return Loads(corner, head, per_um, values["clatch"], values["cdrain"] / UNIT["w"])


@dataclass
class Candidate:
    way: str
    length: float
    finger: float
    fingers: int
    diodes: int
    tails: int
    switches: int = 0
    gain: float = A0_MIN
    load_length: float = 0.0
    figures: dict = field(default_factory=dict)
    failed: list = field(default_factory=list)

    @property
    def tail_current(self):
        return IBIAS * self.tails / self.diodes

    @property
    def area(self):
        unit = UNIT["w"] * UNIT["l"]
        gates = 4 * self.fingers * self.finger * self.length + 2 * self.tails * unit
        switch = 2 * self.switches * SWITCH_FINGER * SWITCH_LENGTH if self.way in ("equaliser", "clamp") else 0.0
        return gates + switch + 2 * LOAD_WIDTH * self.load_length

    def sizes(self):
        pair = {"w": self.finger, "l": self.length, "fingers": self.fingers}
        tail = {"w": UNIT["w"], "l": UNIT["l"], "fingers": self.tails}
        load = {"w": LOAD_WIDTH, "l": self.load_length}
        sizes = {"way": self.way, "ma_in": dict(pair), "ma_ref": dict(pair), "mb_in": dict(pair),
                 "mb_ref": dict(pair), "mtail_a": dict(tail), "mtail_b": dict(tail),
                 "rload_p": dict(load), "rload_n": dict(load)}
        if self.way == "clamp":
            for name in ("mclamp_p", "mclamp_n"):
                sizes[name] = {"w": SWITCH_FINGER, "l": SWITCH_LENGTH, "fingers": self.switches}
        if self.way == "equaliser":
            sizes["meq"] = {"w": SWITCH_FINGER, "l": SWITCH_LENGTH, "fingers": self.switches}
            sizes["mclk_p"] = {"w": 1.0, "l": 0.15, "fingers": 1}
            sizes["mclk_n"] = {"w": 0.5, "l": 0.15, "fingers": 1}
        return sizes


def vgs_on_curve(curve, current):
    """The gate voltage at which a curve from Table.curve carries current, by log interpolation."""
    if current > curve["id"][-1]:
        raise ValueError(f"{current:.3g} A is beyond the top of the gate sweep")
    levels = numpy.log(numpy.maximum(curve["id"], 1e-30))
    return float(numpy.interp(math.log(current), levels, VGS))


@functools.lru_cache(maxsize=None)
def pair_model(tables, corner, length, finger, fingers, current, common_mode, vds=0.6):
    """One pair device at balance, and the current steered by 37.5 mV across the gates, with the
    source where the tail holds the pair's current."""
    table = tables.table("nfet", corner)
    per_finger = current / 2 / fingers
    source = 0.3
    for _ in range(3):
        curve = table.curve(finger, length, vds, min(max(source, 0.0), 1.0))
        source = common_mode - vgs_on_curve(curve, per_finger)
    point = table.at(finger, length, vds, min(max(source, 0.0), 1.0), vgs=common_mode - source)
    device = {key: point[key] * fingers for key in ("id", "gm", "gds", "cgg", "cgs", "cgd", "cdd")}

    levels = numpy.log(numpy.maximum(curve["id"], 1e-30))

    def on(gate):
        return 0.0 if gate <= VGS[0] else math.exp(float(numpy.interp(min(gate, VGS[-1]), VGS, levels)))

    low, high = source - 0.3, source + 0.3
    for _ in range(60):
        middle = (low + high) / 2
        if on(common_mode + INTERPOLATION / 2 - middle) + on(common_mode - INTERPOLATION / 2 - middle) > 2 * per_finger:
            low = middle
        else:
            high = middle
    node = (low + high) / 2
    steered = fingers * (on(common_mode + INTERPOLATION / 2 - node) - on(common_mode - INTERPOLATION / 2 - node))
    return source, device, steered


@functools.lru_cache(maxsize=None)
def tail_unit(tables, corner, diodes, vds):
    """One finger of the tail or the bias diode at the mirror's current, its drain at vds."""
    table = tables.table("nfet", corner)
    current = IBIAS / diodes
    vgs = vgs_on_curve(table.curve(UNIT["w"], UNIT["l"], 0.6, 0.0), current)
    return table.at(UNIT["w"], UNIT["l"], min(max(vds, 0.0), 2.0), 0.0, vgs=vgs)


@functools.lru_cache(maxsize=None)
def switch_on(tables, corner, vsg):
    """Resistance of one finger of the pfet equaliser near zero VSD, and its gate capacitance."""
    table = tables.table("pfet", corner)
    point = table.at(SWITCH_FINGER, SWITCH_LENGTH, 0.01, 0.0, vgs=min(max(vsg, 0.0), 2.0))
    return 0.01 / point["id"], point["cgg"]


def mirrored(tables, corner, candidate, common_mode):
    """Tail current at one corner with the tail's drain at the pair's source.

    The tails sit at 0.35 to 0.4 V where the diode sits at its gate voltage, so they carry a few
    percent less than the finger ratio."""
    return mirror_current(tables, corner, candidate.length, candidate.finger, candidate.fingers,
                          candidate.diodes, candidate.tails, common_mode)


@functools.lru_cache(maxsize=None)
def mirror_current(tables, corner, length, finger, fingers, diodes, tails, common_mode):
    nominal = IBIAS * tails / diodes
    current = nominal
    for _ in range(2):
        source, _, _ = pair_model(tables, corner, length, finger, fingers, current, common_mode)
        unit = tail_unit(tables, corner, diodes, round(max(source, 0.0), 3))
        # a pair with its source at ground has no headroom, which its own check reports
        if tails * unit["id"] < 0.1 * nominal:
            break
        current = round(tails * unit["id"], 12)
    return current


def evaluate(candidate, tables, mismatch, loads, corners):
    """Every figure and constraint of one candidate; failed lists the constraints missed."""
    figures, failed = candidate.figures, candidate.failed
    currents = {corner.name: mirrored(tables, corner.name, candidate, VCM) for corner in corners}

    # the load: the shortest strip that gives the candidate's A0 at every corner
    needed = 0.0
    for corner in corners:
        current = currents[corner.name]
        source, pair, _ = pair_model(tables, corner.name, candidate.length, candidate.finger, candidate.fingers,
                                     current, VCM)
        conductance = pair["gm"] / candidate.gain - 2 * pair["gds"]
        if conductance <= 0:
            failed.append(f"A0 of {candidate.gain:g} out of reach at {corner.name}")
            return candidate
        load = loads[corner.name]
        needed = max(needed, (1 / conductance - load.head) / load.per_um)
    candidate.load_length = max(LOAD_STEP, math.ceil(needed / LOAD_STEP) * LOAD_STEP)

    for corner in corners:
        current = currents[corner.name]
        load = loads[corner.name]
        resistance = load.resistance(candidate.load_length)
        output = corner.vdd - current * resistance
        source, pair, steered = pair_model(tables, corner.name, candidate.length, candidate.finger,
                                           candidate.fingers, current, VCM)
        parallel = 1 / (1 / resistance + 2 * pair["gds"])
        drains = 2 * candidate.fingers * candidate.finger * load.drain_per_um
        strip = POLY_CAP * LOAD_WIDTH * (candidate.load_length + 2.08) / 2
        switch = 0.0
        if candidate.way == "equaliser":
            _, gate = switch_on(tables, corner.name, corner.vdd - output)
            switch = candidate.switches * SWITCH_FINGER * (gate / 2 + OVERLAP + DIFFUSION * 1e-15)
        elif candidate.way == "clamp":
            switch = candidate.switches * SWITCH_FINGER * (OVERLAP + DIFFUSION * 1e-15) * 2
        capacitance = CAPACITANCE_FACTOR * (LATCH_INPUTS * load.latch_input + drains + strip + switch)
        figures[corner.name] = {
            "current": current, "resistance": resistance, "output": output, "a0": pair["gm"] * parallel,
            "a0_edge": steered * parallel / INTERPOLATION, "tau_ns": 1e9 * parallel * capacitance,
            "capacitance_ff": 1e15 * capacitance, "gm": pair["gm"], "source": source,
            "gate_ff": 1e15 * (pair["cgg"] + OVERLAP * candidate.fingers * candidate.finger)}
        if figures[corner.name]["a0"] < A0_MIN * 0.999:
            failed.append(f"A0 {figures[corner.name]['a0']:.2f} at {corner.name}")
        if output < OUTPUT_MIN:
            failed.append(f"output {output:.3f} V at {corner.name}")

    slow = figures["ss"]
    if slow["tau_ns"] > TAU_MAX_NS:
        failed.append(f"tau {slow['tau_ns']:.2f} ns at ss")

    # track phase at ss: while the far pair's source slews that pair is off, so the output decays
    # towards zero, and then it recovers towards A0 x 3 mV
    current = currents["ss"]
    final = slow["a0"] * OVERDRIVE
    overload = min(2 * current * slow["resistance"], slow["output"] + current * slow["resistance"] - 0.2)
    if candidate.way == "equaliser":
        resistance_on, _ = switch_on(tables, "ss", loads["ss"].corner.vdd - slow["output"])
        start = current * resistance_on / candidate.switches
    elif candidate.way == "clamp":
        start = min(overload, clamp_level(tables, candidate, slow))
    else:
        start = overload
    # the far pair's source carries both pair sources and the drain of its tail, which a
    # sparse bias makes wide
    width = 2 * candidate.fingers * candidate.finger + candidate.tails * UNIT["w"]
    slew_ns = 1e9 * width * loads["ss"].drain_per_um * STEP / current
    residue = start * math.exp(-slew_ns / slow["tau_ns"])
    crossing = slew_ns + slow["tau_ns"] * math.log((residue + final) / final)
    figures["track"] = {"start_v": start, "final_mv": 1e3 * final, "slew_ns": slew_ns, "crossing_ns": crossing,
                        "margin_ns": HALF_PERIOD_NS - crossing}
    if HALF_PERIOD_NS - crossing < TRACK_SCREEN_NS:
        failed.append(f"crossing {HALF_PERIOD_NS - crossing:.2f} ns before the edge at ss")

    # kick at INP of a clocked equaliser: the overloaded outputs of seven preamplifiers return to
    # their common mode at each rising edge, through the input devices' gate-drain overlap
    if candidate.way == "equaliser":
        overlap = OVERLAP * candidate.fingers * candidate.finger
        gates = PREAMPS * figures["tt"]["gate_ff"] * 1e-15
        kick = (PREAMPS - 1) * overlap * currents["tt"] * figures["tt"]["resistance"] / gates
    else:
        kick = 0.0
    figures["kick_mv"] = 1e3 * kick
    if figures["kick_mv"] > KICK_MAX_MV:
        failed.append(f"kick {figures['kick_mv']:.1f} mV")

    # offset at the even thresholds, input-referred
    typical = figures["tt"]
    pair_mv = 2 * mismatch.sigma_vt("nfet", candidate.finger, candidate.length, candidate.fingers)
    strip = math.hypot(RES_BODY_MISMATCH / math.sqrt(LOAD_WIDTH * candidate.load_length),
                       RES_HEAD_MISMATCH / math.sqrt(LOAD_WIDTH) * loads["tt"].head / typical["resistance"])
    current = currents["tt"]
    load_mv = math.sqrt(2) * strip * current / typical["gm"] * 1e3
    gain_edge = min(figures[corner.name]["a0_edge"] for corner in corners)
    latch_mv = LATCH_OFFSET_MV / gain_edge
    # the shared diode moves every preamplifier alike, so only the tails and loads of two
    # neighbours make their common-mode outputs differ
    tail = tail_unit(tables, "tt", candidate.diodes, 0.3)
    mirror = tail["gm_id"] * 1e-3 * mismatch.sigma_vt("nfet", UNIT["w"], UNIT["l"], candidate.tails)
    drop_mv = 1e3 * current * typical["resistance"]
    common_mv = CM_SENSITIVITY * drop_mv * math.hypot(mirror, strip) / gain_edge
    offset = math.sqrt(pair_mv ** 2 + load_mv ** 2 + latch_mv ** 2 + common_mv ** 2)
    figures["offset"] = {"pairs_mv": pair_mv, "load_mv": load_mv, "latch_mv": latch_mv,
                         "common_mode_mv": common_mv, "total_mv": offset}
    if offset > OFFSET_MAX_MV:
        failed.append(f"offset {offset:.2f} mV")

    # headroom of the outer pair at 0.8375 V above the saturation voltage of its tail
    figures["headroom_mv"] = {}
    for corner in corners + [Corner("ss_cold", "ss", loads["ss"].corner.vdd, -40.0)]:
        outer = mirrored(tables, corner.name, candidate, HEADROOM_CM)
        source, _, _ = pair_model(tables, corner.name, candidate.length, candidate.finger, candidate.fingers,
                                  outer, HEADROOM_CM)
        saturation = tail_unit(tables, corner.name, candidate.diodes, round(max(source, 0.0), 3))["vdsat"]
        figures["headroom_mv"][corner.name] = 1e3 * (source - saturation)
        if source - saturation < HEADROOM_MARGIN:
            failed.append(f"headroom {1e3 * (source - saturation):.0f} mV at {corner.name}")

    total = 2 * PREAMPS * max(currents.values())
    figures["current_ma"] = 1e3 * total
    if total > CURRENT_MAX:
        failed.append(f"current {1e3 * total:.2f} mA")
    figures["area_um2"] = candidate.area
    return candidate


def clamp_level(tables, candidate, slow):
    """Differential level at which two diode-connected nfets across the outputs carry the tail current."""
    table = tables.table("nfet", "ss")
    curve = table.curve(SWITCH_FINGER, SWITCH_LENGTH, 0.6, min(max(slow["output"], 0.0), 1.0))
    return vgs_on_curve(curve, candidate.tail_current / candidate.switches)


def candidates():
    for way in WAYS:
        for length in LENGTHS:
            for finger in FINGER_WIDTHS:
                for fingers in FINGERS:
                    for diodes in DIODES:
                        for current in CURRENTS:
                            tails = round(current * diodes / IBIAS)
                            for switches in (SWITCHES if way != "pole" else (0,)):
                                for gain in GAINS:
                                    yield Candidate(way, length, finger, fingers, diodes, tails, switches, gain)


def size_preamp(tables_folder, latch, folder, limits=None, latch_tail=2, workers=3):
    """Every candidate evaluated, and the least-area feasible one of each way; the latch is
    biased from a diode of latch_tail fingers while its input capacitance is measured."""
    corners = load_corners(limits) if limits else load_corners()
    tables = load_tables(tables_folder)
    mismatch = load_mismatch(tables_folder)
    if not Path(latch).is_file():
        raise FileNotFoundError(f"{latch}: latch netlist not found; the extracted one comes from "
                                "signoff extract signoff/flash4.toml flash4_latch")
    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(corners)))) as pool:
        measured = list(pool.map(lambda corner: measure_loads(corner, latch, Path(folder) / corner.name,
                                                              latch_tail), corners))
    loads = {load.corner.name: load for load in measured}
    evaluated = [evaluate(candidate, tables, mismatch, loads, corners) for candidate in candidates()]
    best = {way: least_area([candidate for candidate in evaluated if candidate.way == way]) for way in WAYS}
    return loads, evaluated, best


def bench_deck(candidate, corner, latch, netlist, threshold=15):
    """benches/preamp.sp at one corner and threshold on the candidate's netlist, with its own bias diode."""
    text = corner_deck(BENCH, corner, {
        ".include ../cells/flash4_latch.spice": f".include {Path(latch).resolve()}",
        ".include ../cells/flash4_preamp.spice": f".include {Path(netlist).resolve()}",
        ".param k=15": f".param k={threshold}",
    })
    text, count = re.subn(r"(?m)^(xbiasp .*) m=\d+ mult=\d+$", rf"\1 m={candidate.diodes} mult={candidate.diodes}", text)
    if count != 1:
        raise ValueError(f"{BENCH}: expected one xbiasp line with m= and mult=")
    return text


def bench_figures(candidate, corner, latch, folder, threshold=15):
    """What the preamplifier bench prints for a candidate at one corner and threshold."""
    from .circuits.preamp import preamp_cell
    from .netlist import netlist_text

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "flash4_preamp.spice"
    netlist.write_text(netlist_text(preamp_cell(candidate.sizes()), "a candidate of bagrel size"))
    return run_deck(folder, bench_deck(candidate, corner, latch, netlist, threshold))


def worst(runs, name, pick):
    """The least or greatest of a figure over the thresholds run, with its threshold; None if any run lacks it."""
    values = [(runs[threshold].get(name), threshold) for threshold in sorted(runs)]
    if not values or any(value is None for value, _ in values):
        return None, None
    return pick(values)


def bench_misses(figures):
    """The constraints that the bench shows a candidate missing, from its figures by corner and threshold."""
    missed = []
    for corner, runs in figures.items():
        absent = [threshold for threshold in THRESHOLDS if threshold not in runs]
        if absent:
            missed.append(f"bench run missing at T_{absent[0]} at {corner}")
            continue
        gain, threshold = worst(runs, "a0", min)
        if gain is None or gain < A0_MIN:
            missed.append(f"bench A0 {gain if gain is None else f'{gain:.2f} at T_{threshold}'} at {corner}")
        wrong = [f"{name} at T_{threshold}" for threshold in THRESHOLDS for name in DECISIONS
                 if runs[threshold].get(name) != 1.0]
        if wrong:
            missed.append(f"bench decision {', '.join(wrong)} at {corner}")
    slow = figures.get("ss", {})
    if len(slow) < len(THRESHOLDS):
        return missed + ([] if "ss" in figures else ["bench tau, crossings and decisions not run at ss"])
    tau, threshold = worst(slow, "tau_ns", max)
    if tau is None or tau > TAU_MAX_NS:
        missed.append(f"bench tau {tau if tau is None else f'{tau:.2f} ns at T_{threshold}'} at ss")
    for case in ("up", "down"):
        margin, threshold = worst(slow, f"margin_{case}_ns", min)
        if margin is None or margin < MARGIN_NS:
            missed.append(f"bench crossing {case} {margin if margin is None else f'{margin:.2f} ns at T_{threshold}'} at ss")
    return missed


def bench_pick(pool, latch, folder, corners, workers=8, limit=BENCHED_MAX):
    """The least-area candidate of pool that the bench passes at every corner and threshold, or None.

    Candidates are run at ss in order of area, a batch at a time, and those that pass there
    at the other corners. Each keeps its bench figures, by corner and threshold, in
    figures["bench"] and its misses in figures["bench_missed"]."""
    slow = next((corner for corner in corners if corner.name == "ss"), None)
    if slow is None:
        raise ValueError("the bench check needs the ss corner")
    others = [corner for corner in corners if corner is not slow]
    ordered = sorted(pool, key=lambda candidate: candidate.area)[:limit]

    def run(jobs):
        with ThreadPoolExecutor(max_workers=workers) as executor:
            printed = list(executor.map(
                lambda job: bench_figures(job[1], job[2], latch,
                                          Path(folder) / f"bench{job[0]}" / job[2].name / f"t{job[3]:02d}", job[3]),
                jobs))
        for (_, candidate, corner, threshold), values in zip(jobs, printed):
            candidate.figures.setdefault("bench", {}).setdefault(corner.name, {})[threshold] = values

    for start in range(0, len(ordered), workers):
        group = ordered[start:start + workers]
        run([(index, candidate, slow, threshold) for index, candidate in enumerate(group, start)
             for threshold in THRESHOLDS])
        fast = [candidate for candidate in group if not bench_misses(candidate.figures["bench"])]
        run([(ordered.index(candidate), candidate, corner, threshold) for candidate in fast for corner in others
             for threshold in THRESHOLDS])
        for candidate in group:
            candidate.figures["bench_missed"] = bench_misses(candidate.figures["bench"])
        passed = [candidate for candidate in group
                  if not candidate.figures["bench_missed"] and len(candidate.figures["bench"]) == len(corners)]
        if passed:
            return min(passed, key=lambda candidate: candidate.area)
    return None


def closest(evaluated):
    """The candidate with the fewest missed constraints, then the least area, of those evaluated in full."""
    return min(evaluated, key=lambda candidate: ("track" not in candidate.figures, len(candidate.failed),
                                                 candidate.area)) if evaluated else None


def chosen_way(best):
    """The way of least area among those with a feasible candidate; None when no way has one."""
    feasible = {way: candidate for way, candidate in best.items() if candidate is not None}
    return min(feasible, key=lambda way: feasible[way].area) if feasible else None


def candidate_rows(candidate):
    """The constraints of one candidate as (name, value, limit, margin) rows."""
    figures = candidate.figures
    if "track" not in figures:
        return [("A0", "out of reach", f">= {A0_MIN:g}", "")]
    rows = []
    for corner in ("tt", "ss", "ff"):
        values = figures[corner]
        rows.append((f"A0 at {corner}", f"{values['a0']:.2f}", f">= {A0_MIN:g}", f"{values['a0'] - A0_MIN:+.2f}"))
    for corner in ("tt", "ss", "ff"):
        values = figures[corner]
        rows.append((f"output common mode at {corner} (V)", f"{values['output']:.3f}", f">= {OUTPUT_MIN:g}",
                     f"{values['output'] - OUTPUT_MIN:+.3f}"))
    rows.append(("tau at ss (ns)", f"{figures['ss']['tau_ns']:.2f}", f"<= {TAU_MAX_NS:g}",
                 f"{TAU_MAX_NS - figures['ss']['tau_ns']:+.2f}"))
    screen = TRACK_SCREEN_NS
    rows.append(("crossing before the edge at ss, screen (ns)", f"{figures['track']['margin_ns']:.2f}",
                 f">= {screen:g}", f"{figures['track']['margin_ns'] - screen:+.2f}"))
    rows.append(("offset at an even threshold (mV)", f"{figures['offset']['total_mv']:.2f}",
                 f"<= {OFFSET_MAX_MV:g}", f"{OFFSET_MAX_MV - figures['offset']['total_mv']:+.2f}"))
    for part, label in (("pairs_mv", "pairs"), ("load_mv", "loads"), ("latch_mv", "latch over A0"),
                        ("common_mode_mv", "common-mode difference")):
        rows.append((f"  of which {label} (mV)", f"{figures['offset'][part]:.2f}", "", ""))
    for corner, value in figures["headroom_mv"].items():
        rows.append((f"headroom at {corner} (mV)", f"{value:.0f}", f">= {1e3 * HEADROOM_MARGIN:g}",
                     f"{value - 1e3 * HEADROOM_MARGIN:+.0f}"))
    rows.append(("current of 8 preamplifiers (mA)", f"{figures['current_ma']:.2f}", f"<= {1e3 * CURRENT_MAX:.2f}",
                 f"{1e3 * CURRENT_MAX - figures['current_ma']:+.2f}"))
    rows.append(("kick at INP, bound (mV)", f"{figures['kick_mv']:.2f}", f"<= {KICK_MAX_MV:g}",
                 f"{KICK_MAX_MV - figures['kick_mv']:+.2f}"))
    return rows


def table_lines(header, rows):
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(text).ljust(width) for text, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(text).ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule, ""]


def describe(candidate):
    return (f"pairs of {candidate.fingers} x {candidate.finger:g}/{candidate.length:g} um, tails of "
            f"{candidate.tails} units on a {candidate.diodes}-finger diode ({1e6 * candidate.tail_current:.1f} uA), "
            f"loads of {LOAD_WIDTH:g} x {candidate.load_length:g} um for A0 of {candidate.gain:g}"
            + (f", {candidate.switches} switch fingers" if candidate.way != "pole" else ""))


def way_row(way, label, candidate, feasible):
    figures = candidate.figures
    return (way, label, "yes" if feasible else "no", f"{candidate.area:.0f}", f"{figures.get('current_ma', 0):.2f}",
            f"{figures.get('kick_mv', 0):.2f}", f"{figures.get('track', {}).get('margin_ns', float('nan')):.2f}",
            str(len(candidate.failed)))


def report_text(evaluated, best, command):
    """The sizing report, reStructuredText for doc/, first line naming its generator."""
    lines = [f".. generated by {command}; do not edit", "", "Preamplifier sizing result",
             "==========================", "",
             f"{len(evaluated)} candidates were evaluated at tt, ss and ff, with the headroom also at ss and -40 C.",
             ""]
    rows, shown = [], {}
    for way in WAYS:
        pool = [candidate for candidate in evaluated if candidate.way == way]
        if not pool:
            rows.append((way, "not evaluated", "", "", "", "", ""))
            continue
        shown[way] = best[way] or closest(pool)
        figures = shown[way].figures
        rows.append((way, "yes" if best[way] else "no", f"{shown[way].area:.0f}",
                     f"{figures.get('current_ma', 0):.2f}", f"{figures.get('kick_mv', 0):.2f}",
                     f"{figures.get('track', {}).get('margin_ns', float('nan')):.2f}", str(len(shown[way].failed))))
    lines += table_lines(("Way", "Feasible", "Area (um2)", "Current (mA)", "Kick (mV)", "Margin (ns)", "Missed"),
                         rows)
    lines += [f"The margin is the model's, which screens candidates for the bench at "
              f"{TRACK_SCREEN_NS:g} ns.", ""]
    way = chosen_way(best)
    lines += [f"Least area in the model: {way}." if way else "No way meets every constraint, so none is chosen.", ""]
    for name, candidate in shown.items():
        title = f"{name}, {'least area' if best[name] else 'closest candidate'}"
        lines += [title, "-" * len(title), "", describe(candidate) + ".", ""]
        if candidate.failed:
            lines += ["Missed: " + "; ".join(candidate.failed) + ".", ""]
        lines += table_lines(("Constraint", "Value", "Limit", "Margin"), candidate_rows(candidate))
    return "\n".join(lines)


def worst_text(runs, name, pick):
    value, threshold = worst(runs, name, pick)
    return "n/a" if value is None else f"{value:.2f} (T_{threshold})"


def bench_lines(benched, chosen):
    """The report's table of the candidates run on the bench."""
    if not benched:
        return []
    lines = ["Bench", "-----", "",
             f"The candidates that the model passes were run on ``benches/preamp.sp`` with the extracted "
             f"latch in order of area, at most {BENCHED_MAX} of them, at each odd threshold, at ss first and at tt "
             f"and ff when ss passed.", ""]
    rows = []
    for candidate in benched:
        bench = candidate.figures["bench"]
        slow = bench.get("ss", {})
        rows.append((candidate.way, describe(candidate), f"{candidate.area:.0f}",
                     " / ".join(worst_text(bench.get(corner, {}), "a0", min) for corner in ("tt", "ss", "ff")),
                     worst_text(slow, "tau_ns", max),
                     f"{worst_text(slow, 'margin_up_ns', min)} / {worst_text(slow, 'margin_down_ns', min)}",
                     "; ".join(candidate.figures["bench_missed"]) or "passed"))
    lines += table_lines(("Way", "Candidate", "Area (um2)", "Least A0 tt / ss / ff", "Greatest tau ss (ns)",
                          "Least margin ss up / down (ns)", "Result"), rows)
    if chosen is None:
        return lines + ["No candidate passed the bench.", ""]
    title = f"Chosen: {chosen.way}"
    lines += [title, "-" * len(title), "", describe(chosen) + ".", ""]
    return lines + table_lines(("Constraint", "Value", "Limit", "Margin"), candidate_rows(chosen))


def command(args):
    from .circuits.preamp import WAYS as DRAWN
    from .kit import check_kit
    from .sizing import load_sizing, update_section

    check_kit(args.kit)
    latch_tail = load_sizing(args.sizing)["latch"]["mtail"]["fingers"]
    loads, evaluated, best = size_preamp(args.tables, args.latch, args.folder, args.limits, latch_tail)
    pool = [candidate for candidate in evaluated if not candidate.failed]
    for way in sorted({candidate.way for candidate in pool}):
        if way not in DRAWN or way == "equaliser":
            raise ValueError(f"the {way} way cannot run on benches/preamp.sp, which clocks no preamplifier")
    corners = load_corners(args.limits) if args.limits else load_corners()
    chosen = bench_pick(pool, args.latch, Path(args.folder) / "bench", corners) if pool else None
    benched = sorted((candidate for candidate in pool if "bench" in candidate.figures),
                      key=lambda candidate: candidate.area)
    text = report_text(evaluated, best, "bagrel size") + "\n\n" + "\n".join(bench_lines(benched, chosen))
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(text.rstrip("\n") + "\n")
    print(f"wrote {args.report}")
    if chosen is None:
        for name in WAYS:
            shown = closest([candidate for candidate in evaluated if candidate.way == name])
            if shown is not None:
                print(f"{name}: closest candidate misses {'; '.join(shown.failed) or 'nothing in the model'}")
        for candidate in benched:
            print(f"bench: {describe(candidate)} misses {'; '.join(candidate.figures['bench_missed'])}")
        print("bagrel size: no candidate meets every constraint; the sizing file is left as it is")
        return 1
    sizes = chosen.sizes()
    sizes["diode_fingers"] = chosen.diodes
    sizes["source"] = "bagrel size"
    update_section(args.sizing, "preamp", sizes)
    print(f"wrote the preamp section of {args.sizing}: {chosen.way}, {describe(chosen)}")
    return 0
