"""The latch sized for least drawn area, screened on the gm/ID tables and benched after extraction."""

import importlib.util
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .corners import load_corners
from .gmid import load_tables
from .mismatch import load_mismatch
from .preamp import printed_values, table_lines, vgs_on_curve
from .search import bench_in_order, least_area
from .spice import INCLUDE, ROOT, corner_deck, corner_header, run_ngspice

# operating point of the input stage: the mirror gives the shared tail 10 uA and each bleed sink 5 uA
TAIL_CURRENT = 10e-6
BLEED_CURRENT = 5e-6
# halves A0 x 37.5 mV from balance on opposite sides, A0 of 3.3, as at an even threshold
APART = 3.3 * 0.0375
ABOVE = 0.1

# limits, on the extracted cell
MARGIN = 0.03
HEADROOM_MIN_MV = 1e3 * ABOVE
OFFSET_MAX_MV = 0.3
LEAD_MAX_NS = 1.0
DELAY_MAX_PS = 900.0
CHARGE_MAX_FC = 0.5
CLOCKED_MAX_UA = 12.0
HYSTERESIS_MAX_MV = 1.0
SIGMA_MAX_MV = 12.0

# offset samples at tt, as the latch_offset_sigma rows draw them
SAMPLES = 40
SPREADS = {"odd": "0", "even": "247.5m"}

# the search
INPUT_WIDTHS = (1.0, 1.5, 2.0)
INPUT_LENGTHS = (0.35, 0.5)
SWITCH_WIDTHS = (0.84, 1.26, 1.68)
# the 1.5/0.15 um regenerating nfets and the 0.15 um track loads are left out, since every one
# of the 30 candidates of the first search with them missed the delay, and with the short loads
# the offset too, at ss
REGENERATORS = ((2.0, 0.15), (3.0, 0.15))
PULL_WIDTHS = (0.42, 1.0)
LOAD_LENGTHS = (0.3,)
FOOT_WIDTHS = (0.5, 1.0)
BENCHED_MAX = 30

# every device not set by a candidate; the unpaired ones have two fingers, one each side of
# the layout's axis. The clock inverters are fast, because a slow clkb or clkd leaves the
# input drains without a path while the switches change over, which tripled the charge per
# edge on the schematic
TEMPLATE = {
    "mtail": {"w": 2.0, "l": 1.0, "fingers": 2},
    "mina_p": {"w": 2.0, "l": 0.5, "fingers": 2},
    "mina_n": {"w": 2.0, "l": 0.5, "fingers": 2},
    "minb_p": {"w": 2.0, "l": 0.5, "fingers": 2},
    "minb_n": {"w": 2.0, "l": 0.5, "fingers": 2},
    "miso_p": {"w": 0.42, "l": 0.15, "fingers": 1},
    "miso_n": {"w": 0.42, "l": 0.15, "fingers": 1},
    "mdump_p": {"w": 0.42, "l": 0.15, "fingers": 1},
    "mdump_n": {"w": 0.42, "l": 0.15, "fingers": 1},
    "mbleed_p": {"w": 2.0, "l": 1.0, "fingers": 1},
    "mbleed_n": {"w": 2.0, "l": 1.0, "fingers": 1},
    "mload_p": {"w": 0.42, "l": 0.3, "fingers": 1},
    "mload_n": {"w": 0.42, "l": 0.3, "fingers": 1},
    "mreg_np": {"w": 2.0, "l": 0.3, "fingers": 1},
    "mreg_nn": {"w": 2.0, "l": 0.3, "fingers": 1},
    "mreg_pp": {"w": 1.0, "l": 0.15, "fingers": 1},
    "mreg_pn": {"w": 1.0, "l": 0.15, "fingers": 1},
    "mhead_p": {"w": 0.42, "l": 0.15, "fingers": 1},
    "mhead_n": {"w": 0.42, "l": 0.15, "fingers": 1},
    "mreset_p": {"w": 0.42, "l": 0.15, "fingers": 1},
    "mreset_n": {"w": 0.42, "l": 0.15, "fingers": 1},
    "mfoot": {"w": 0.5, "l": 0.15, "fingers": 2},
    "msr_pq1": {"w": 0.42, "l": 0.15, "fingers": 1},
    "msr_pq2": {"w": 0.42, "l": 0.15, "fingers": 1},
    "msr_nq1": {"w": 1.0, "l": 0.15, "fingers": 1},
    "msr_nq2": {"w": 0.64, "l": 0.15, "fingers": 1},
    "msr_pb1": {"w": 0.42, "l": 0.15, "fingers": 1},
    "msr_pb2": {"w": 0.42, "l": 0.15, "fingers": 1},
    "msr_nb1": {"w": 1.0, "l": 0.15, "fingers": 1},
    "msr_nb2": {"w": 0.64, "l": 0.15, "fingers": 1},
    "mout_p": {"w": 1.0, "l": 0.15, "fingers": 1},
    "mout_n": {"w": 0.5, "l": 0.15, "fingers": 1},
    "mdum_p": {"w": 1.0, "l": 0.15, "fingers": 1},
    "mdum_n": {"w": 0.5, "l": 0.15, "fingers": 1},
    "mclk_p": {"w": 0.42, "l": 0.15, "fingers": 2},
    "mclk_n": {"w": 0.42, "l": 0.15, "fingers": 2},
    "mdly_p": {"w": 0.5, "l": 0.15, "fingers": 2},
    "mdly_n": {"w": 0.42, "l": 0.15, "fingers": 2},
}
INPUTS = ("mina_p", "mina_n", "minb_p", "minb_n")
SWITCHES = ("miso_p", "miso_n", "mdump_p", "mdump_n")
REGENERATING = ("mreg_np", "mreg_nn")
PULLING = ("mreg_pp", "mreg_pn")
LOADS = ("mload_p", "mload_n")

COMMON_MODE = """preamplifier output common mode at {name}
{header}
.include {preamp}
.param vdd={vdd}
.include {fragment}
.control
op
print v(cm)
.endc
.end
"""

SIGNOFF_CONFIG = """kind = "analog"
kit = "sky130"

[library]
cells = ["flash4_latch"]
layout = "build/gds/{cell}.gds"
schematic = "cells/{cell}.spice"
"""


@dataclass
class LatchCandidate:
    input_width: float
    input_length: float
    switch_width: float
    regen_width: float
    regen_length: float
    pull_width: float
    load_length: float
    foot_width: float = 0.5
    area: float = math.nan
    figures: dict = field(default_factory=dict)
    failed: list = field(default_factory=list)
    missed: list = field(default_factory=list)

    def sizes(self):
        sizes = {name: dict(size) for name, size in TEMPLATE.items()}
        for name in INPUTS:
            sizes[name].update(w=self.input_width, l=self.input_length)
        for name in SWITCHES:
            sizes[name].update(w=self.switch_width)
        for name in REGENERATING:
            sizes[name].update(w=self.regen_width, l=self.regen_length)
        for name in PULLING:
            sizes[name].update(w=self.pull_width)
        for name in LOADS:
            sizes[name].update(l=self.load_length)
        sizes["mfoot"].update(w=self.foot_width)
        return sizes


def latch_candidates():
    for width in INPUT_WIDTHS:
        for length in INPUT_LENGTHS:
            for switch in SWITCH_WIDTHS:
                for regen, regen_length in REGENERATORS:
                    for pull in PULL_WIDTHS:
                        for load in LOAD_LENGTHS:
                            for foot in FOOT_WIDTHS:
                                yield LatchCandidate(width, length, switch, regen, regen_length, pull, load, foot)


def drawn_area(candidate):
    """The bounding box in um² of the candidate as the latch generator draws it."""
    from .circuits.latch import latch_cell
    from .layout.latch import draw_latch

    _, top = draw_latch(latch_cell(candidate.sizes()))
    return top.dbbox().area()


def common_modes(corners, folder):
    """The committed preamplifier's output common mode at each corner, floored as the benches floor it."""
    levels = {}
    for corner in corners:
        text = COMMON_MODE.format(name=corner.name, header=corner_header(corner), vdd=corner.vdd,
                                  preamp=ROOT / "cells/flash4_preamp.spice",
                                  fragment=ROOT / "benches/common/preamp_cm.sp")
        deck = Path(folder) / corner.name
        levels[corner.name] = printed_values(run_ngspice(deck, text), ("v(cm)",), deck / "deck.sp")["v(cm)"]
    return levels


def switch_level(table, width, current, supply):
    """Source of an isolation or dump switch with its gate at supply, carrying current."""
    source = 0.8
    for _ in range(4):
        curve = table.curve(width, TEMPLATE["miso_p"]["l"], 0.6, min(max(source, 0.0), 1.25))
        source = supply - vgs_on_curve(curve, current / TEMPLATE["miso_p"]["fingers"])
    return source


def input_margin(table, candidate, gate, drain):
    """Drain-source voltage above saturation of a conducting input device at gate, its drain at drain.

    Two of the four input devices conduct when the halves are apart, each with half the tail."""
    fingers = TEMPLATE["mina_p"]["fingers"]
    current = TAIL_CURRENT / 2 / fingers
    source = 0.4
    for _ in range(4):
        vsb = min(max(source, 0.0), 1.25)
        curve = table.curve(candidate.input_width, candidate.input_length, min(max(drain - source, 0.05), 1.0), vsb)
        source = gate - vgs_on_curve(curve, current)
    vds = min(max(drain - source, 0.0), 2.0)
    point = table.at(candidate.input_width, candidate.input_length, vds, min(max(source, 0.0), 1.25),
                     vgs=gate - source)
    return drain - source - point["vdsat"], point


def evaluate_latch(candidate, tables, mismatch, corners, levels):
    """The model's figures of one candidate; failed lists the constraints that it misses."""
    figures, failed = candidate.figures, candidate.failed
    try:
        candidate.area = drawn_area(candidate)
    except ValueError as error:
        failed.append(f"not drawn: {error}")
        return candidate

    for corner in corners:
        table = tables.table("nfet", corner.name)
        drain = switch_level(table, candidate.switch_width, TAIL_CURRENT / 2 + BLEED_CURRENT, corner.vdd)
        common = levels[corner.name]
        margins = []
        for level in (common, common + ABOVE):
            margin, point = input_margin(table, candidate, level + APART, drain)
            margins.append(margin)
        figures[corner.name] = {"drain_v": drain, "margin_mv": 1e3 * min(margins), "common_v": common}
        if min(margins) < MARGIN:
            failed.append(f"input margin {1e3 * min(margins):.0f} mV at {corner.name}")

    # gate capacitance of one input at balance, which loads a preamplifier output
    table = tables.table("nfet", "tt")
    _, point = input_margin(table, candidate, levels["tt"], figures["tt"]["drain_v"])
    figures["input_ff"] = 1e15 * point["cgg"] * TEMPLATE["mina_p"]["fingers"]
    figures["input_vgs"] = point["vgs"]

    # the input devices' share of the offset: at an odd threshold two devices a side, at an
    # even one a single conducting device a side
    device = mismatch.sigma_vt("nfet", candidate.input_width, candidate.input_length,
                               TEMPLATE["mina_p"]["fingers"])
    figures["sigma_odd_mv"] = device
    figures["sigma_even_mv"] = math.sqrt(2) * device
    return candidate


def screened(tables_folder, folder, limits=None):
    """Every candidate with its model figures, and the least-area one that the model passes."""
    corners = load_corners(limits) if limits else load_corners()
    tables = load_tables(tables_folder)
    mismatch = load_mismatch(tables_folder)
    levels = common_modes(corners, Path(folder) / "common_mode")
    evaluated = [evaluate_latch(candidate, tables, mismatch, corners, levels) for candidate in latch_candidates()]
    return corners, levels, evaluated, least_area(evaluated)


def post_module(name):
    """A bench's post script of benches/, loaded as a module."""
    path = ROOT / "benches" / f"{name}.py"
    # the post scripts import each other from their own folder
    if str(path.parent) not in sys.path:
        sys.path.insert(0, str(path.parent))
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def extracted_netlist(candidate, folder):
    """The candidate drawn, netlisted and extracted by signoff in a project folder of its own."""
    from .circuits.latch import PORTS, latch_cell
    from .layout.build import write_layout
    from .netlist import netlist_text

    folder = Path(folder).resolve()
    cell = latch_cell(candidate.sizes())
    write_layout(cell, folder / "build/gds", folder / "build/lef")
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    (folder / "cells/flash4_latch.spice").write_text(netlist_text(cell, "a candidate of bagrel size"))
    (folder / "signoff").mkdir(exist_ok=True)
    (folder / "signoff/latch.toml").write_text(SIGNOFF_CONFIG)
    run = subprocess.run(["signoff", "extract", "signoff/latch.toml", "flash4_latch"], cwd=folder,
                         capture_output=True, text=True, timeout=600)
    (folder / "extract.log").write_text(run.stdout + run.stderr)
    netlist = folder / "build/extracted/flash4_latch.spice"
    if run.returncode != 0:
        raise RuntimeError(f"{folder}: signoff extract failed\n{(run.stdout + run.stderr)[-2000:]}")
    return checked_extraction(netlist, PORTS)


def checked_extraction(path, ports):
    """path, once it holds one flash4_latch subcircuit with the cell's ports and some transistors."""
    path = Path(path)
    if not path.is_file():
        raise RuntimeError(f"{path}: extracted netlist not found")
    lines = [line.split() for line in path.read_text().splitlines()]
    heads = [words for words in lines if words and words[0].lower() == ".subckt"]
    if len(heads) != 1 or heads[0][1:2] != ["flash4_latch"]:
        raise RuntimeError(f"{path}: no single .subckt flash4_latch")
    if tuple(heads[0][2:]) != tuple(ports):
        raise RuntimeError(f"{path}: ports {' '.join(heads[0][2:])} are not {' '.join(ports)}")
    if not any(words and words[0].lower() == ".ends" for words in lines):
        raise RuntimeError(f"{path}: no .ends")
    if not any(words and words[0][:1].upper() == "X" for words in lines):
        raise RuntimeError(f"{path}: no transistor")
    return path


# bench runs at one corner: name, deck, lines replaced, post script
RUNS = {
    "latch": ("latch.sp", {}, "latch_post"),
    "lead": ("latch_lead.sp", {}, None),
    "cm": ("latch_cm.sp", {}, "latch_cm_post"),
    "offset_odd": ("latch_offset.sp", {}, None),
    "offset_even": ("latch_offset.sp", {".param spread=0": ".param spread=247.5m"}, None),
    "hysteresis": ("latch_hysteresis.sp", {}, None),
}
PRINTED = {"lead": "lead_ns", "offset_odd": "offset_mv", "offset_even": "offset_mv", "hysteresis": "hysteresis_mv"}


def replica_lines(candidate):
    """The latch_cm bench's replica of the input device at the candidate's size."""
    lines = [line for line in (ROOT / "benches/latch_cm.sp").read_text().splitlines()
             if line.startswith(".param replica_w=")]
    if len(lines) != 1:
        raise ValueError("benches/latch_cm.sp: expected one .param replica_w= line")
    return {lines[0]: f".param replica_w={candidate.input_width:g} replica_l={candidate.input_length:g}"}


def run_figures(candidate, run, corner, netlist, folder):
    """What one bench run prints for the candidate at one corner, by figure name."""
    deck, replaced, post = RUNS[run]
    replaced = {INCLUDE: f".include {netlist}", **replaced}
    if run == "cm":
        replaced.update(replica_lines(candidate))
    text = corner_deck(ROOT / "benches" / deck, corner, replaced)
    output = run_ngspice(folder, text, timeout=1800)
    if post:
        try:
            return post_module(post).figures(output)
        except Exception as error:
            raise RuntimeError(f"{folder}: {error}") from None
    return {PRINTED[run]: printed_signed(output, PRINTED[run], Path(folder) / "deck.sp")}


def printed_signed(output, name, deck):
    """The signed value that ngspice printed as name = value."""
    for line in output.splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            try:
                return float(words[2])
            except ValueError:
                raise RuntimeError(f"{deck}: {name} printed as {words[2]!r}") from None
    raise RuntimeError(f"{deck}: no {name} printed")


def sample_text(corner, netlist, spread, seed):
    """The offset bench at corner with mismatch drawn from seed, the halves spread apart."""
    text = corner_deck(ROOT / "benches/latch_offset.sp", corner, {
        INCLUDE: f".include {netlist}", ".param spread=0": f".param spread={spread}",
        ".param maxstep=10p": ".param maxstep=50p", ".param MC_MM_SWITCH=0": ".param MC_MM_SWITCH=1"})
    title, rest = text.split("\n", 1)
    return f"{title}\n.option seed={seed}\n{rest}"


def sample_sigmas(netlist, corner, folder, workers, samples=SAMPLES):
    """Sigma in mV of the offset over samples at an odd and an even threshold; None where a sample printed none."""
    jobs = [(threshold, seed) for threshold in SPREADS for seed in range(1, samples + 1)]

    def one(job):
        threshold, seed = job
        run = Path(folder) / f"{threshold}{seed:03d}"
        try:
            output = run_ngspice(run, sample_text(corner, netlist, SPREADS[threshold], seed), timeout=1800)
            return printed_signed(output, "offset_mv", run / "deck.sp")
        except RuntimeError:
            return None

    with ThreadPoolExecutor(max_workers=workers) as pool:
        offsets = list(pool.map(one, jobs))
    sigmas = {}
    for threshold in SPREADS:
        values = [value for (name, _), value in zip(jobs, offsets) if name == threshold]
        if any(value is None for value in values) or len(values) < 2:
            sigmas[threshold] = None
            continue
        mean = sum(values) / len(values)
        sigmas[threshold] = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return sigmas


# each limit of the bench: miss label, report row, run, printed name, format, unit, limit,
# sense (1 a least value, -1 a greatest, 0 a magnitude) and the corners it holds at
ALL = ("tt", "ss", "ff")
LIMITS = (
    ("headroom", "input headroom (mV)", "cm", "headroom_mv", ".0f", "mV", HEADROOM_MIN_MV, 1, ALL),
    ("offset odd", "offset, odd threshold (mV)", "offset_odd", "offset_mv", "+.2f", "mV", OFFSET_MAX_MV, 0, ALL),
    ("offset even", "offset, even threshold (mV)", "offset_even", "offset_mv", "+.2f", "mV", OFFSET_MAX_MV, 0,
     ALL),
    ("charge", "charge per edge (fC)", "latch", "charge_fc", ".2f", "fC", CHARGE_MAX_FC, -1, ALL),
    ("hysteresis", "hysteresis (mV)", "hysteresis", "hysteresis_mv", ".2f", "mV", HYSTERESIS_MAX_MV, -1, ALL),
    ("delay", "delay at 15 mV (ps)", "latch", "delay_ps", ".0f", "ps", DELAY_MAX_PS, -1, ("ss",)),
    ("track lead", "track lead (ns)", "lead", "lead_ns", ".2f", "ns", LEAD_MAX_NS, -1, ("ss",)),
    ("clocked current", "clocked current (uA)", "latch", "clocked_ua", ".1f", "uA", CLOCKED_MAX_UA, -1, ("ff",)),
)


def outside(value, limit, sense):
    if sense > 0:
        return value < limit
    if sense < 0:
        return value > limit
    return abs(value) > limit


def bench_misses(figures):
    """The limits that the bench figures miss, by corner and run; a run not made is a miss."""
    missed = []
    for corner in [name for name in figures if name != "sigma"]:
        for label, _, run, name, form, unit, limit, sense, where in LIMITS:
            if corner not in where:
                continue
            value = figures[corner].get(run, {}).get(name)
            if value is None:
                missed.append(f"{run} {name} not measured at {corner}")
            elif outside(value, limit, sense):
                missed.append(f"{label} {value:{form}} {unit} at {corner}")
    for corner in ("tt", "ss", "ff"):
        if corner not in figures:
            missed.append(f"not run at {corner}")
    if "sigma" in figures:
        for threshold in SPREADS:
            sigma = figures["sigma"].get(threshold)
            if sigma is None:
                missed.append(f"offset sigma at an {threshold} threshold not measured")
            elif sigma > SIGMA_MAX_MV:
                missed.append(f"offset sigma {sigma:.2f} mV at an {threshold} threshold")
    return missed


def corner_runs(corner):
    return [run for run in RUNS if run != "lead" or corner == "ss"]


def bench_candidate(candidate, index, corners, folder, workers):
    """Bench figures of one candidate at ss, and at tt and ff once ss passes; the misses."""
    folder = Path(folder) / f"candidate{index:02d}"
    try:
        netlist = extracted_netlist(candidate, folder)
    except (RuntimeError, ValueError) as error:
        return [f"not extracted: {str(error).splitlines()[0]}"]
    by_name = {corner.name: corner for corner in corners}
    bench = candidate.figures.setdefault("bench", {})

    def run(stage):
        jobs = [(by_name[name], run) for name in stage for run in corner_runs(name)]

        def one(job):
            corner, name = job
            try:
                return run_figures(candidate, name, corner, netlist, folder / corner.name / name)
            except RuntimeError as error:
                return {"error": str(error).splitlines()[0]}

        with ThreadPoolExecutor(max_workers=workers) as pool:
            for (corner, name), values in zip(jobs, pool.map(one, jobs)):
                bench.setdefault(corner.name, {})[name] = values

    # tt and ff follow when ss misses at most one limit, so that the closest candidate has
    # figures at every corner
    run(["ss"])
    slow = bench_misses({"ss": bench["ss"]})
    if len([miss for miss in slow if "not run" not in miss]) > 1:
        return bench_misses(bench)
    run(["tt", "ff"])
    if bench_misses(bench):
        return bench_misses(bench)
    bench["sigma"] = sample_sigmas(netlist, by_name["tt"], folder / "samples", workers)
    return bench_misses(bench)


def describe(candidate):
    return (f"inputs 2 x {candidate.input_width:g}/{candidate.input_length:g} um, switches "
            f"{candidate.switch_width:g}/0.15 um, regenerating nfets {candidate.regen_width:g}/{candidate.regen_length:g} um and "
            f"pfets {candidate.pull_width:g}/0.15 um, "
            f"track loads 0.42/{candidate.load_length:g} um, foot 2 x {candidate.foot_width:g}/0.15 um")


def constraint_rows(candidate):
    """Constraint, value, limit and margin of a benched candidate, one row a corner where it applies."""
    bench = candidate.figures.get("bench", {})
    rows = []
    sigma = bench.get("sigma", {})
    for threshold in SPREADS:
        value = sigma.get(threshold)
        rows.append((f"offset sigma, {threshold} threshold, {SAMPLES} samples at tt (mV)",
                     "n/a" if value is None else f"{value:.2f}", f"<= {SIGMA_MAX_MV:g}",
                     "" if value is None else f"{SIGMA_MAX_MV - value:+.2f}"))
    for _, label, run, name, form, _, limit, sense, where in LIMITS:
        for corner in where:
            value = bench.get(corner, {}).get(run, {}).get(name)
            if value is None:
                rows.append((f"{label} at {corner}", "n/a", "", ""))
                continue
            if sense > 0:
                bound, margin = f">= {limit:g}", value - limit
            elif sense < 0:
                bound, margin = f"<= {limit:g}", limit - value
            else:
                bound, margin = f"within +-{limit:g}", limit - abs(value)
            rows.append((f"{label} at {corner}", format(value, form), bound, format(margin, "+.2f")))
    return rows


def closest(benched):
    """The benched candidate with the fewest misses, a corner not run counting as one, then the least area."""
    return min(benched, key=lambda candidate: (len(candidate.missed), candidate.area)) if benched else None


def report_text(evaluated, levels, benched, chosen, command):
    passed = [candidate for candidate in evaluated if not candidate.failed]
    lines = [f".. generated by {command}; do not edit", "", "Latch sizing result", "===================", "",
             f"{len(evaluated)} candidates were drawn and screened at tt, ss and ff, of which {len(passed)} keep "
             f"{1e3 * MARGIN:g} mV of input margin in the model from the preamplifier's common mode "
             f"({', '.join(f'{levels[name]:.3f}' for name in ('tt', 'ss', 'ff'))} V at tt, ss and ff) to "
             f"{1e3 * ABOVE:g} mV above it.", ""]
    rows = []
    for candidate in benched:
        rows.append((describe(candidate), f"{candidate.area:.0f}", f"{candidate.figures['input_ff']:.2f}",
                     f"{candidate.figures['sigma_odd_mv']:.2f} / {candidate.figures['sigma_even_mv']:.2f}",
                     "; ".join(candidate.missed) or "passed"))
    lines += ["Candidates run on the benches after extraction, in order of drawn area:", ""]
    lines += table_lines(("Candidate", "Area (um2)", "Input (fF)", "Input sigma odd / even (mV)", "Result"), rows)
    shown = chosen or closest(benched)
    if shown is None:
        return "\n".join(lines + ["No candidate was benched.", ""])
    title = "Chosen" if chosen else "Closest candidate, which misses"
    lines += [title, "-" * len(title), "", describe(shown) + f", {shown.area:.0f} um² drawn.", ""]
    lines += table_lines(("Constraint", "Value", "Limit", "Margin"), constraint_rows(shown))
    return "\n".join(lines)


def command(args):
    from .kit import check_kit
    from .sizing import update_section

    check_kit(args.kit)
    corners, levels, evaluated, best = screened(args.tables, args.folder, args.limits)
    pool = [candidate for candidate in evaluated if not candidate.failed]
    print(f"{len(pool)} of {len(evaluated)} candidates pass the model; least area {best.area:.0f} um²"
          if best else "no candidate passes the model")
    chosen, benched = bench_in_order(
        pool, lambda candidate, index: bench_candidate(candidate, index, corners, Path(args.folder) / "bench",
                                                       args.workers),
        BENCHED_MAX) if pool else (None, [])
    text = report_text(evaluated, levels, benched, chosen, "bagrel size --part latch")
    Path(args.report).parent.mkdir(parents=True, exist_ok=True)
    Path(args.report).write_text(text.rstrip("\n") + "\n")
    print(f"wrote {args.report}")
    for candidate in benched:
        print(f"bench: {describe(candidate)}: {'; '.join(candidate.missed) or 'passed'}")
    if chosen is None and not (args.closest and benched):
        print("bagrel size: no latch candidate meets every constraint; the sizing file is left as it is")
        return 1
    sizes = (chosen or closest(benched)).sizes()
    if chosen:
        sizes["source"] = "bagrel size --part latch"
    else:
        sizes["source"] = ("bagrel size --part latch --closest, whose candidate misses "
                           + "; ".join(closest(benched).missed))
    update_section(args.sizing, "latch", sizes)
    print(f"wrote the latch section of {args.sizing}: {describe(chosen or closest(benched))}")
    return 0 if chosen else 1
