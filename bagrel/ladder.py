"""The reference ladder modelled for the sizer, on res_high_po strips measured in ngspice."""

import math
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy

from .circuits.ladder import SEGMENTS
from .corners import LIMITS, Corner, load_corners
from .preamp import (LADDER_CURRENT_MAX, RES_BODY_MISMATCH, RES_HEAD_MISMATCH, Strip, printed_values, strip_fit,
                     strip_lines)
from .sizing import MINIMUM
from .spice import corner_deck, corner_header, run_ngspice

WIDTH = 1.41
SOURCE = 200.0
TOP = 1.4
BOTTOM = 0.8
# the kit's body is 0.247 um longer than the drawn strip. The fitted head holds that much body,
# which is taken out of it before the head's mismatch is applied.
BODY_EXTENSION = 0.247

# resistors at the opposite extreme of the transistors, outside the corners of the limits file
CROSSINGS = (Corner("ss_cold_res_low", "ss", 1.62, -40.0, "low", "low"),
             Corner("ff_hot_res_high", "ff", 1.62, 125.0, "high", "high"))

MEASURE = """res_high_po strips of the ladder at {name}
{header}
{strips}
.control
op
print i(vshort) i(vlong)
.endc
.end
"""


def measure_strip(corner, folder):
    """The ladder's strip at one corner, from one ngspice run of two strip lengths."""
    output = run_ngspice(folder, MEASURE.format(name=corner.name, header=corner_header(corner),
                                                strips=strip_lines(WIDTH)))
    head, per_um = strip_fit(printed_values(output, ("i(vshort)", "i(vlong)"), Path(folder) / "deck.sp"))
    if head <= 0 or per_um <= 0:
        raise RuntimeError(f"{Path(folder) / 'deck.sp'}: strip head {head:.4g} ohm and {per_um:.4g} ohm/um "
                           "are not both positive")
    return Strip(corner, head, per_um)


def ladder_corners(limits=LIMITS):
    """The corners of the limits file and the two resistor crossings."""
    return load_corners(limits) + list(CROSSINGS)


def strips_at_corners(folder, limits=LIMITS, workers=3):
    """The strip measured at every corner of ladder_corners, by corner name."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        measured = pool.map(lambda corner: measure_strip(corner, Path(folder) / corner.name), ladder_corners(limits))
        return {strip.corner.name: strip for strip in measured}


def checked_strips(strips):
    if isinstance(strips, bool) or not isinstance(strips, (int, float)) or strips < 1 or int(strips) != strips:
        raise ValueError(f"strips = {strips!r} is not a whole number of at least 1")
    return int(strips)


def end_length(unit_length, strip, source=SOURCE, strips=1):
    """The end segment's strip length, which makes it source ohms less than a unit at nominal."""
    if strip.corner.res != "nominal":
        raise ValueError(f"the end length is set at nominal resistors, not at {strip.corner.name}")
    if unit_length <= 0 or source < 0:
        raise ValueError(f"unit length {unit_length} um must be positive and source {source} ohm not negative")
    length = unit_length - checked_strips(strips) * source / strip.per_um
    least = MINIMUM["high_po"]["l"]
    if length < least - 1e-9:
        raise ValueError(f"the end segment would be {length:.3f} um, under the res_high_po minimum of {least} um; "
                         f"a unit of {unit_length:g} um is too short for {source:g} ohm sources")
    return length


def segment_ohms(unit_length, end, strip, strips=1):
    """Unit and end segment resistances at the strip's corner."""
    strips = checked_strips(strips)
    return strip.resistance(unit_length) / strips, strip.resistance(end) / strips


def corner_ohms(unit_length, end, measured, strips=1, limits=LIMITS):
    """Unit and end segment resistances at every corner of ladder_corners, by corner name."""
    ohms = {}
    for corner in ladder_corners(limits):
        if corner.name not in measured:
            raise ValueError(f"no strip measured at {corner.name}")
        ohms[corner.name] = segment_ohms(unit_length, end, measured[corner.name], strips)
    return ohms


def chain(unit_ohm, end_ohm, source_ohm):
    """Resistances from the REFBOT source to the REFTOP source, in ohm."""
    if unit_ohm <= 0 or end_ohm <= 0 or source_ohm < 0:
        raise ValueError(f"unit {unit_ohm} ohm and end {end_ohm} ohm must be positive, "
                         f"and source {source_ohm} ohm not negative")
    return numpy.array([source_ohm, end_ohm] + [unit_ohm] * (SEGMENTS - 2) + [end_ohm, source_ohm], dtype=float)


def ladder_current(unit_ohm, end_ohm, source_ohm=SOURCE, top=TOP, bottom=BOTTOM):
    """Current from REFTOP to REFBOT in A."""
    return (top - bottom) / chain(unit_ohm, end_ohm, source_ohm).sum()


def tap_voltages(unit_ohm, end_ohm, source_ohm=SOURCE, top=TOP, bottom=BOTTOM):
    """V_1 to V_15 of the unloaded ladder between the two source resistors."""
    if top <= bottom:
        raise ValueError(f"top {top} V must be above bottom {bottom} V")
    resistances = chain(unit_ohm, end_ohm, source_ohm)
    return bottom + (top - bottom) * numpy.cumsum(resistances)[1:SEGMENTS] / resistances.sum()


def threshold_matrix():
    """T_1 to T_15 as combinations of V_1 to V_15."""
    matrix = numpy.zeros((SEGMENTS - 1, SEGMENTS - 1))
    for k in range(1, SEGMENTS, 2):
        matrix[k - 1, k - 1] += 1.0
        matrix[k - 1, SEGMENTS - k - 1] -= 1.0
    for k in range(2, SEGMENTS - 1, 2):
        matrix[k - 1] = (matrix[k - 2] + matrix[k]) / 2
    return matrix


THRESHOLDS = threshold_matrix()


def threshold_errors(unit_ohm, end_ohm, source_ohm=SOURCE, top=TOP, bottom=BOTTOM):
    """Errors of T_1 to T_15 in mV against thresholds from the ideal source voltages."""
    half = SEGMENTS // 2
    ideal = (numpy.arange(1, SEGMENTS) - half) * (top - bottom) / half
    return 1e3 * (THRESHOLDS @ tap_voltages(unit_ohm, end_ohm, source_ohm, top, bottom) - ideal)


def worst_threshold(errors):
    """The error of largest magnitude and its threshold k, the first of equal ones."""
    if len(errors) == 0:
        raise ValueError("no threshold errors")
    index = max(range(len(errors)), key=lambda position: abs(errors[position]))
    return float(errors[index]), index + 1


def residuals(ohms, source_ohm=SOURCE):
    """The worst threshold error in mV and its threshold at each corner of ohms."""
    return {name: worst_threshold(threshold_errors(unit_ohm, end_ohm, source_ohm))
            for name, (unit_ohm, end_ohm) in ohms.items()}


def mismatch_offset_mv(unit_length, strips, strip, source=SOURCE, top=TOP, bottom=BOTTOM):
    """Input-referred sigma of T_1 to T_15 in mV from independent mismatch of every strip."""
    strips = checked_strips(strips)
    end = end_length(unit_length, strip, source, strips)
    lengths = numpy.array([end] + [unit_length] * (SEGMENTS - 2) + [end])
    body = strip.per_um * (lengths + BODY_EXTENSION) * RES_BODY_MISMATCH / numpy.sqrt(WIDTH * lengths)
    head = (strip.head - strip.per_um * BODY_EXTENSION) * RES_HEAD_MISMATCH / math.sqrt(WIDTH)
    sigma = numpy.hypot(body, head) / math.sqrt(strips)

    # sensitivity of the taps to each segment
    resistances = chain(*segment_ohms(unit_length, end, strip, strips), source)
    total = resistances.sum()
    below = numpy.cumsum(resistances)[1:SEGMENTS]
    taps = numpy.arange(1, SEGMENTS)[:, None]
    segments = numpy.arange(1, SEGMENTS + 1)[None, :]
    jacobian = (top - bottom) * ((segments <= taps) / total - below[:, None] / total ** 2)
    return 1e3 * numpy.sqrt((((THRESHOLDS @ jacobian) * sigma) ** 2).sum(axis=1))


# limits of the ladder sizing
CURRENT_MAX = LADDER_CURRENT_MAX
ERROR_MAX_MV = 0.5
# the reference source residual of the threshold budget, at the corners of the limits file;
# short end strips are mostly head, which does not follow the body's corner, so they break it
RESIDUAL_MAX_MV = 3.6
# the stretch offset row, shared with the preamplifier's own 3.23 mV at an even threshold
# (doc/sizing_preamp.rst, commit a83bfa5)
OFFSET_ROW_MV = 4.0
PREAMP_OFFSET_MV = 3.23

# the front-end bench at ss ran cases 1 to 4 with ladders of 11.6, 5.6 and 4.4 kOhm at tt and
# gave 1.76, 0.45 and 0.29 mV, about the square of the resistance; the screen passes
# candidates to the bench that it predicts within twice the limit
SCREEN_MV = 0.45
SCREEN_OHM = 5.6e3
SCREEN_POWER = 1.9
SCREEN_FACTOR = 2.0

# the search
UNIT_LENGTHS = tuple(round(0.5 + 0.05 * step, 2) for step in range(391))
STRIP_COUNTS = (1, 2, 3, 4)
BYPASS = {"w": 30.0, "l": 30.0, "count": 1}
BENCHED_MAX = 4
FRONT = Path(__file__).resolve().parents[1] / "benches/front.sp"
STARTS = ("-600m", "600m")
SIDES = ("3m", "-3m")


@dataclass
class LadderCandidate:
    unit_length: float
    strips: int
    end: float = 0.0
    figures: dict = field(default_factory=dict)
    failed: list = field(default_factory=list)

    @property
    def area(self):
        resistors = WIDTH * (self.strips * ((SEGMENTS - 2) * self.unit_length + 2 * self.end) + 2 * self.unit_length)
        return resistors + 2 * BYPASS["count"] * BYPASS["w"] * BYPASS["l"]

    def sizes(self):
        return {"unit": {"w": WIDTH, "l": self.unit_length, "strips": self.strips},
                "end": {"w": WIDTH, "l": round(self.end, 3), "strips": self.strips}, "bypass": dict(BYPASS)}


def evaluate_ladder(candidate, measured, limits=LIMITS):
    """Every modelled figure and constraint of one ladder; failed lists the constraints missed."""
    figures, failed = candidate.figures, candidate.failed
    nominal = next(strip for strip in measured.values() if strip.corner.res == "nominal")
    try:
        candidate.end = end_length(candidate.unit_length, nominal, strips=candidate.strips)
    except ValueError as error:
        failed.append(f"end segment: {error}")
        return candidate
    ohms = corner_ohms(candidate.unit_length, candidate.end, measured, candidate.strips, limits)
    figures["ohms"] = ohms
    figures["current_ua"] = {name: 1e6 * ladder_current(*pair) for name, pair in ohms.items()}
    figures["residual_mv"] = residuals(ohms)
    offsets = mismatch_offset_mv(candidate.unit_length, candidate.strips, nominal)
    figures["offset_mv"] = [float(value) for value in offsets]
    worst = float(max(offsets))
    figures["offset_total_mv"] = math.hypot(PREAMP_OFFSET_MV, worst)
    typical = ohms["tt"]
    total = (SEGMENTS - 2) * typical[0] + 2 * typical[1]
    figures["screen_mv"] = SCREEN_MV * (total / SCREEN_OHM) ** SCREEN_POWER

    largest = max(figures["current_ua"].values())
    if largest > 1e6 * CURRENT_MAX:
        failed.append(f"current {largest:.1f} uA")
    for corner in load_corners(limits):
        error, threshold = figures["residual_mv"][corner.name]
        if abs(error) > RESIDUAL_MAX_MV:
            failed.append(f"residual {error:+.2f} mV at T_{threshold} at {corner.name}")
    if figures["offset_total_mv"] > OFFSET_ROW_MV:
        failed.append(f"offset {figures['offset_total_mv']:.2f} mV with the preamplifier's")
    if figures["screen_mv"] > SCREEN_FACTOR * ERROR_MAX_MV:
        failed.append(f"error screen {figures['screen_mv']:.2f} mV")
    return candidate


def ladder_candidates():
    for strips in STRIP_COUNTS:
        for length in UNIT_LENGTHS:
            yield LadderCandidate(length, strips)


def front_deck(corner, start, past, cells, latch):
    """benches/front.sp at one corner and one step case, with the cells of folder cells and the run on ideal taps."""
    return corner_deck(FRONT, corner, {
        ".include ../cells/flash4_latch.spice": f".include {Path(latch).resolve()}",
        ".include ../cells/flash4_preamp.spice": f".include {(Path(cells) / 'flash4_preamp.spice').resolve()}",
        ".include ../cells/flash4_ladder.spice": f".include {(Path(cells) / 'flash4_ladder.spice').resolve()}",
        ".param start=-600m": f".param start={start}",
        ".param past=3m": f".param past={past}",
        ".param ideal=0": ".param ideal=1",
    })


def front_figures(corner, start, past, cells, latch, folder):
    """The errors and decisions that the front-end bench prints for one step case, in order of threshold."""
    output = run_ngspice(folder, front_deck(corner, start, past, cells, latch), timeout=3600)
    # a failed measure leaves the figure of the previous case in place, so it voids the run
    broken = re.search(r"^(.* failed!|Error: .*)$", output, re.M)
    if broken:
        raise RuntimeError(f"{Path(folder) / 'deck.sp'}: {broken.group(1).strip()}")
    return {name: [float(value) for value in re.findall(rf"^{name} = (\S+)$", output, re.M)]
            for name in ("error_mv", "correct")}


def front_misses(cases):
    """The step cases whose error or decision misses, from the front-end figures of each case."""
    missed = []
    for case, printed in cases.items():
        errors, decisions = printed.get("error_mv", []), printed.get("correct", [])
        if len(errors) != SEGMENTS - 1 or len(decisions) != SEGMENTS - 1:
            missed.append(f"{case}: {len(errors)} errors and {len(decisions)} decisions printed")
            continue
        worst = max(range(len(errors)), key=lambda index: errors[index])
        if errors[worst] > ERROR_MAX_MV:
            missed.append(f"{case}: error {errors[worst]:.2f} mV at T_{worst + 1}")
        wrong = [str(index + 1) for index, value in enumerate(decisions) if value != 1.0]
        if wrong:
            missed.append(f"{case}: wrong decision at T_{', T_'.join(wrong)}")
    return missed


def bench_pick(pool, corner, preamp, latch, folder, workers=4, limit=BENCHED_MAX):
    """The least-area ladder of pool that the front-end bench passes at corner, or None."""
    from .circuits.ladder import ladder_cell
    from .netlist import netlist_text

    cases = [(start, past) for start in STARTS for past in SIDES]
    # the error grows with the strip length, so a length that failed rules out the longer ones
    # of its strip count
    failed = {}
    ordered = sorted(pool, key=lambda candidate: candidate.area)
    runs = 0
    for candidate in ordered:
        if candidate.unit_length >= failed.get(candidate.strips, math.inf):
            continue
        if runs == limit:
            break
        runs += 1
        index = runs
        cells = Path(folder) / f"bench{index}"
        cells.mkdir(parents=True, exist_ok=True)
        (cells / "flash4_ladder.spice").write_text(netlist_text(ladder_cell(candidate.sizes()),
                                                                "a candidate of bagrel size"))
        (cells / "flash4_preamp.spice").write_text(Path(preamp).read_text())
        with ThreadPoolExecutor(max_workers=workers) as executor:
            printed = list(executor.map(
                lambda case: front_figures(corner, *case, cells, latch, cells / f"{case[0]}_{case[1]}"), cases))
        candidate.figures["bench"] = {f"from {start} to {past}": values
                                      for (start, past), values in zip(cases, printed)}
        candidate.figures["bench_missed"] = front_misses(candidate.figures["bench"])
        if not candidate.figures["bench_missed"]:
            return candidate
        failed[candidate.strips] = min(failed.get(candidate.strips, math.inf), candidate.unit_length)
    return None


def describe(candidate):
    return (f"{candidate.strips} strip{'s' if candidate.strips > 1 else ''} of 1.41 x {candidate.unit_length:g} um "
            f"a segment, ends of {candidate.end:.3f} um")


def report_lines(candidate, measured):
    """The constraints and reported figures of one ladder as report lines."""
    from .preamp import table_lines

    figures = candidate.figures
    rows = [(f"current at {name} (uA)", f"{value:.1f}", f"<= {1e6 * CURRENT_MAX:g}")
            for name, value in figures["current_ua"].items()]
    rows += [(f"residual at {corner.name} (mV)", f"{figures['residual_mv'][corner.name][0]:+.2f}",
              f"within {RESIDUAL_MAX_MV:g}") for corner in load_corners()]
    rows.append(("offset with the preamplifier's (mV)", f"{figures['offset_total_mv']:.2f}", f"<= {OFFSET_ROW_MV:g}"))
    rows.append(("error screen at ss (mV)", f"{figures['screen_mv']:.2f}",
                 f"<= {SCREEN_FACTOR * ERROR_MAX_MV:g}"))
    lines = table_lines(("Constraint", "Value", "Limit"), rows)
    rows = [(name, f"{1e-3 * ohms[0]:.3f}", f"{1e-3 * ohms[1]:.3f}", f"{figures['residual_mv'][name][0]:+.2f}",
             f"T_{figures['residual_mv'][name][1]}") for name, ohms in figures["ohms"].items()]
    lines += table_lines(("Corner", "Unit (kOhm)", "End (kOhm)", "Residual (mV)", "At"), rows)
    offsets = figures["offset_mv"]
    rows = [(f"T_{index + 1}", f"{value:.2f}") for index, value in enumerate(offsets)]
    lines += table_lines(("Threshold", "Strip mismatch sigma (mV)"), rows)
    return lines


def report_text(evaluated, benched, chosen, measured, command):
    from .preamp import table_lines

    lines = [f".. generated by {command}; do not edit", "", "Ladder sizing result", "====================", "",
             f"{len(evaluated)} ladders were evaluated, "
             f"{sum(1 for candidate in evaluated if not candidate.failed)} passed the model.", ""]
    if benched:
        rows = []
        for candidate in benched:
            rows.append((describe(candidate), f"{candidate.area:.0f}", f"{worst_bench_error(candidate):.2f}",
                         "passed" if candidate is chosen else "; ".join(candidate.figures["bench_missed"])))
        lines += ["Front-end bench at ss", "---------------------", ""]
        lines += table_lines(("Ladder", "Area (um2)", "Worst error (mV)", "Result"), rows)
    if chosen is None and not benched:
        lines += ["No ladder passed the model. The one with the fewest misses, then the least error screen, "
                  "follows.", ""]
        shown = closest(evaluated)
        if shown is None:
            return "\n".join(lines)
        lines += ["Closest in the model", "--------------------", "", describe(shown) + ".", "",
                  "Missed: " + "; ".join(shown.failed) + ".", ""]
        return "\n".join(lines + report_lines(shown, measured))
    shown = chosen or min(benched, key=worst_bench_error)
    title = "Chosen" if chosen else "Closest"
    lines += ([] if chosen else ["No ladder passed the front-end bench, and the one of least error follows.", ""])
    lines += [title, "-" * len(title), "", describe(shown) + ".", ""]
    return "\n".join(lines + report_lines(shown, measured))


def closest(evaluated):
    """The ladder evaluated in full with the fewest misses, then the least error screen; None if there is none."""
    full = [candidate for candidate in evaluated if "screen_mv" in candidate.figures]
    return min(full, key=lambda candidate: (len(candidate.failed), candidate.figures["screen_mv"])) if full else None


def worst_bench_error(candidate):
    return max(max(values.get("error_mv", [math.inf])) for values in candidate.figures["bench"].values())


def command(args):
    from .corners import corner_named
    from .kit import check_kit
    from .sizing import update_section

    check_kit(args.kit)
    if not Path(args.latch).is_file():
        raise FileNotFoundError(f"{args.latch}: latch netlist not found")
    measured = strips_at_corners(Path(args.folder) / "strips", args.limits)
    evaluated = [evaluate_ladder(candidate, measured, args.limits) for candidate in ladder_candidates()]
    pool = [candidate for candidate in evaluated if not candidate.failed]
    chosen = bench_pick(pool, corner_named("ss", args.limits), args.preamp, args.latch, Path(args.folder) / "front")
    benched = [candidate for candidate in sorted(pool, key=lambda candidate: candidate.area)
               if "bench" in candidate.figures]
    Path(args.report).write_text(report_text(evaluated, benched, chosen, measured, "bagrel size --part ladder"))
    print(f"wrote {args.report}")
    if chosen is None:
        for candidate in benched:
            print(f"bench: {describe(candidate)} misses {'; '.join(candidate.figures['bench_missed'])}")
        print("bagrel size: no ladder meets every constraint; the sizing file is left as it is")
        return 1
    sizes = chosen.sizes()
    sizes["source"] = "bagrel size"
    update_section(args.sizing, "ladder", sizes)
    print(f"wrote the ladder section of {args.sizing}: {describe(chosen)}")
    return 0
