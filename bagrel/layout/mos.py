"""nfet_01v8 and pfet_01v8 with fingers, contacts, gate bar and an optional tap strip."""

import math
from dataclasses import dataclass, field

from . import tech as t

SD = t.LICON_TO_GATE + 0.005 + t.LICON + t.LICON_DIFF_ENCLOSURE  # contacted source/drain region
BAR = 2 * t.VIA_ENCLOSURE + t.VIA  # met1 terminal bars, tall enough for a via
SOURCE_BAR = (-0.46, -0.20)
GATE_POLY_GAP = 0.16
GATE_BAR_POLY = 0.33


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 6)


def stack(length, size, space, enclosure):
    """Count and first offset of cuts of a size and space centred in a length."""
    count = max(1, int(math.floor((length - 2 * enclosure + space) / (size + space) + 1e-9)))
    span = count * size + (count - 1) * space
    return count, snap((length - span) / 2)


@dataclass
class MosGeometry:
    width: float
    height_top: float
    bars: dict = field(default_factory=dict)
    gates: list = field(default_factory=list)
    diff: tuple = ()


def device_width(length, fingers):
    return snap((fingers + 1) * SD + fingers * length)


def gate_bar_y(width):
    return (width + GATE_POLY_GAP, width + GATE_POLY_GAP + GATE_BAR_POLY)


def draw_mos(canvas, kind, width, length, fingers, span=None, implant=True):
    """Draw one device with its diffusion from x = 0 and y = 0 up to y = width.

    The met1 bars span span = (left, right) in x, the device by default: source below
    the diffusion, drain across it, gate above the poly bar.
    """
    if kind not in ("nfet", "pfet"):
        raise ValueError(f"unknown device kind {kind!r}")
    if width < t.GATE_MIN_W - 1e-9 or length < t.GATE_MIN_L - 1e-9 or fingers < 1:
        raise ValueError(f"{kind} W={width} L={length} nf={fingers} is below the kit's minimum")
    device = device_width(length, fingers)
    span_left, span_right = (0.0, device) if span is None else span
    if span_left > 1e-9 or span_right < device - 1e-9:
        raise ValueError("the bars must span the device")
    geometry = MosGeometry(width=device, height_top=gate_bar_y(width)[1])

    # diffusion and implant
    geometry.diff = canvas.box("diff", 0, 0, device, width)
    if implant:
        canvas.box("nsdm" if kind == "nfet" else "psdm",
                   -t.IMPLANT_ENCLOSURE, -t.IMPLANT_ENCLOSURE,
                   device + t.IMPLANT_ENCLOSURE, width + t.IMPLANT_ENCLOSURE)
        if kind == "pfet":
            canvas.box("nwell", -t.NWELL_ENCLOSURE, -t.NWELL_ENCLOSURE,
                       device + t.NWELL_ENCLOSURE, width + t.NWELL_ENCLOSURE)

    # gates and the poly bar
    bar_bottom, bar_top = gate_bar_y(width)
    first_gate = snap(SD)
    last_gate = snap(fingers * SD + (fingers - 1) * length)
    for finger in range(fingers):
        left = snap(SD + finger * (SD + length))
        canvas.box("poly", left, -t.POLY_ENDCAP, left + length, bar_top)
        geometry.gates.append(canvas.rect(left, 0, left + length, width))
    centre = (first_gate + last_gate + length) / 2
    poly_left = min(first_gate, snap(centre - t.LICON / 2 - 0.05))
    poly_right = max(last_gate + length, snap(centre + t.LICON / 2 + 0.05))
    canvas.box("poly", poly_left, bar_bottom, poly_right, bar_top)

    # gate contacts
    count, offset = stack(poly_right - poly_left, t.LICON, t.LICON_SPACE, 0.05)
    licon_bottom = snap(bar_bottom + (GATE_BAR_POLY - t.LICON) / 2)
    licon_top = licon_bottom + t.LICON
    for index in range(count):
        left = snap(poly_left + offset + index * (t.LICON + t.LICON_SPACE))
        canvas.box("licon", left, licon_bottom, left + t.LICON, licon_top)
    li_left = snap(poly_left + offset - t.LI_LICON_END)
    li_right = snap(poly_left + offset + count * t.LICON + (count - 1) * t.LICON_SPACE + t.LI_LICON_END)
    canvas.box("npc", li_left - t.NPC_ENCLOSURE + t.LI_LICON_END, licon_bottom - t.NPC_ENCLOSURE,
               li_right + t.NPC_ENCLOSURE - t.LI_LICON_END, licon_top + t.NPC_ENCLOSURE)
    canvas.box("li", li_left, licon_bottom, li_right, licon_top)
    mcons(canvas, li_left, li_right, licon_bottom)
    middle = (licon_bottom + licon_top) / 2
    geometry.bars["gate"] = canvas.box("met1", span_left, middle - BAR / 2, span_right, middle + BAR / 2)

    # source and drain columns
    count, offset = stack(width, t.LICON, t.LICON_SPACE, t.LICON_DIFF_ENCLOSURE)
    column_bottom = offset - t.LI_LICON_END
    column_top = snap(offset + count * t.LICON + (count - 1) * t.LICON_SPACE + t.LI_LICON_END)
    for column in range(fingers + 1):
        left = snap(column * (SD + length) + t.LICON_DIFF_ENCLOSURE)
        for index in range(count):
            bottom = snap(offset + index * (t.LICON + t.LICON_SPACE))
            canvas.box("licon", left, bottom, left + t.LICON, bottom + t.LICON)
        if column % 2 == 0:
            canvas.box("li", left, SOURCE_BAR[0], left + t.LICON, column_top)
        else:
            canvas.box("li", left, column_bottom, left + t.LICON, column_top)
            middle = snap(width / 2)
            canvas.box("mcon", left, middle - t.MCON / 2, left + t.MCON, middle + t.MCON / 2)

    # source bar and drain bar
    canvas.box("li", t.LICON_DIFF_ENCLOSURE, SOURCE_BAR[0], device - t.LICON_DIFF_ENCLOSURE, SOURCE_BAR[1])
    mcons(canvas, t.LICON_DIFF_ENCLOSURE, device - t.LICON_DIFF_ENCLOSURE,
          snap((SOURCE_BAR[0] + SOURCE_BAR[1] - t.MCON) / 2))
    geometry.bars["source"] = canvas.box("met1", span_left, SOURCE_BAR[0], span_right, SOURCE_BAR[1])
    middle = snap(width / 2)
    geometry.bars["drain"] = canvas.box("met1", span_left, middle - BAR / 2, span_right, middle + BAR / 2)
    return geometry


def mcons(canvas, left, right, bottom):
    count, offset = stack(right - left, t.MCON, t.MCON_SPACE, 0.0)
    for index in range(count):
        x = snap(left + offset + index * (t.MCON + t.MCON_SPACE))
        canvas.box("mcon", x, bottom, x + t.MCON, bottom + t.MCON)


TAP = (-1.05, -0.55)
RAIL = (-1.12, -0.65)


def draw_tap(canvas, kind, left, right, well=True):
    """A substrate tap (nfet) or well tap (pfet) strip under a row, with its met1 rail."""
    bottom, top = TAP
    canvas.box("tap", left, bottom, right, top)
    canvas.box("psdm" if kind == "nfet" else "nsdm", left - t.IMPLANT_ENCLOSURE, bottom - t.IMPLANT_ENCLOSURE,
               right + t.IMPLANT_ENCLOSURE, top + t.IMPLANT_ENCLOSURE)
    if kind == "pfet" and well:
        canvas.box("nwell", left - t.NWELL_ENCLOSURE, bottom - t.NWELL_ENCLOSURE,
                   right + t.NWELL_ENCLOSURE, top + t.NWELL_ENCLOSURE)
    licon_bottom = snap((bottom + top - t.LICON) / 2)
    count, offset = stack(right - left, t.LICON, t.LICON_SPACE, 0.06)
    for index in range(count):
        x = snap(left + offset + index * (t.LICON + t.LICON_SPACE))
        canvas.box("licon", x, licon_bottom, x + t.LICON, licon_bottom + t.LICON)
    li_left = snap(left + offset)
    li_right = snap(left + offset + count * t.LICON + (count - 1) * t.LICON_SPACE)
    canvas.box("li", li_left - t.LI_LICON_END, licon_bottom, li_right + t.LI_LICON_END, licon_bottom + t.LICON)
    mcons(canvas, li_left, li_right, licon_bottom)
    return canvas.box("met1", left, RAIL[0], right, RAIL[1])


def draw_device(canvas, kind, width, length, fingers, tap=True):
    """A standalone device with its tap strip underneath, in one well for a pfet."""
    geometry = draw_mos(canvas, kind, width, length, fingers, implant=False)
    device = geometry.width
    canvas.box("nsdm" if kind == "nfet" else "psdm", -t.IMPLANT_ENCLOSURE, -t.IMPLANT_ENCLOSURE,
               device + t.IMPLANT_ENCLOSURE, width + t.IMPLANT_ENCLOSURE)
    bottom = -t.NWELL_ENCLOSURE
    if tap:
        geometry.bars["body"] = draw_tap(canvas, kind, 0, device, well=False)
        bottom = TAP[0] - t.NWELL_ENCLOSURE
    if kind == "pfet":
        canvas.box("nwell", -t.NWELL_ENCLOSURE, bottom, device + t.NWELL_ENCLOSURE, width + t.NWELL_ENCLOSURE)
    return geometry
