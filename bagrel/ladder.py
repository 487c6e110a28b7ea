"""The reference ladder modelled for the sizer, on res_high_po strips measured in ngspice."""

import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from .circuits.ladder import SEGMENTS
from .corners import LIMITS, Corner, load_corners
from .preamp import RES_BODY_MISMATCH, RES_HEAD_MISMATCH, Strip, printed_values, strip_fit, strip_lines
from .sizing import MINIMUM
from .spice import corner_header, run_ngspice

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
