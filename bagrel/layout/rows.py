"""Cells of one nfet row and one pfet row facing a routing channel.

Every device terminal that is not tied to its row's rail rises on met2 to a met1 track of
its net in the channel. Columns sit on one grid. Where an nfet column and a pfet column
share a grid position with different nets, the nfet net's track must lie at least two
tracks below the pfet net's, so that the two met2 ends keep their spacing.
"""

import math
from dataclasses import dataclass, field

import klayout.db as kdb

from . import tech as t
from .canvas import Canvas, new_layout
from .mos import BAR, RAIL, TAP, device_width, draw_mos, draw_tap, gate_bar_y, snap

PITCH = 2 * t.VIA_ENCLOSURE + t.VIA + t.MET2_SPACE
GAP = 0.30
VIA_REACH = t.VIA / 2 + t.VIA_END
RAILS = {"nfet": "vss", "pfet": "vdd"}


@dataclass
class Slot:
    device: object
    terminals: list
    left: float = 0.0
    right: float = 0.0
    columns: dict = field(default_factory=dict)
    bars: dict = field(default_factory=dict)


def channel_terminals(device):
    rail = RAILS[device.kind]
    if device.body != rail:
        raise ValueError(f"{device.name}: body on {device.body}, the {device.kind} row ties it to {rail}")
    terminals = [("gate", device.gate), ("drain", device.drain)]
    if device.source != rail:
        terminals.append(("source", device.source))
    return terminals


def place_row(slots, gaps, blocked=None, apart=()):
    """Slots left to right, each gaps[i] after the last, columns on the shared grid.

    blocked(index, net) says that a grid position may not carry that net's column. Two
    columns of one slot whose nets are both in apart keep an empty grid position between
    them, which cuts the coupling of their long parallel runs.
    """
    cursor = 0.0
    for slot, gap in zip(slots, gaps):
        cursor = snap(cursor + gap)
        width = device_width(slot.device.length, slot.device.fingers) if slot.device else 0.0
        index = int(math.ceil(cursor / PITCH - 1e-6))
        slot.columns = {}
        previous = None
        for name, net in slot.terminals:
            if previous in apart and net in apart and net != previous:
                index += 1
            while blocked is not None and blocked(index, net):
                index += 1
            slot.columns[name] = snap(PITCH * index + PITCH / 2)
            index += 1
            previous = net
        slot.left = cursor
        last = max(slot.columns.values(), default=slot.left)
        slot.right = snap(max(slot.left + width, last + PITCH / 2))
        cursor = slot.right


def constraints(rows):
    """below[net] = nets whose tracks must lie at least two tracks under it, with the pfet slot of each."""
    lower = {}
    for slot in rows["nfet"]:
        for name, net in slot.terminals:
            lower[slot.columns[name]] = net
    below = {}
    for slot in rows["pfet"]:
        for name, net in slot.terminals:
            other = lower.get(slot.columns[name])
            if other is not None and other != net:
                below.setdefault(net, {})[other] = slot
    return below


def cycle_slot(below):
    """A pfet slot on a cycle of the constraints, or None when there is none."""
    nets = set(below) | {net for lower in below.values() for net in lower}
    waiting = {net: set(below.get(net, {})) for net in nets}
    while True:
        free = [net for net, lower in waiting.items() if not lower]
        if not free:
            break
        for net in free:
            del waiting[net]
        for lower in waiting.values():
            lower.difference_update(free)
    if not waiting:
        return None
    net = min(waiting)
    other = min(waiting[net])
    return below[net][other]


def place_rows(rows, dedicated=(), attempts=400):
    """Both rows packed from the left, the pfet row opened up until the constraints have no cycle.

    A net in dedicated keeps its columns clear of the other row, since its track level is
    chosen apart from the others.
    """
    place_row(rows["nfet"], [0.0] + [GAP] * (len(rows["nfet"]) - 1), apart=dedicated)
    lower = {}
    for slot in rows["nfet"]:
        for name, net in slot.terminals:
            lower[int(round(slot.columns[name] / PITCH - 0.5))] = net

    def blocked(index, net):
        other = lower.get(index)
        return other is not None and other != net and (net in dedicated or other in dedicated)

    gaps = [0.0] + [GAP] * (len(rows["pfet"]) - 1)
    for _ in range(attempts):
        place_row(rows["pfet"], gaps, blocked, apart=dedicated)
        below = constraints(rows)
        slot = dedicated_slot(below, dedicated) or cycle_slot(below)
        if slot is None:
            return below
        gaps[rows["pfet"].index(slot)] += PITCH
    raise ValueError("no placement without a cycle of track constraints")


def dedicated_slot(below, dedicated):
    for net, lower in sorted(below.items()):
        for other, slot in sorted(lower.items()):
            if net in dedicated or other in dedicated:
                return slot
    return None


def pack_tracks(spans, below=None, quiet=(), noisy=()):
    """Tracks by the left-edge rule, level by level from the bottom; spans[net] = (left, right).

    A quiet net never runs on the level next to a noisy net where their spans overlap.
    """
    below = below or {}
    level_of = {}
    remaining = sorted(spans, key=lambda net: (spans[net][0], net))
    level = 0

    def beside_noise(net):
        kinds = (noisy,) if net in quiet else (quiet,) if net in noisy else ()
        left, right = spans[net]
        return any(level_of.get(other) == level - 1 and other in kind
                   and spans[other][0] < right and left < spans[other][1]
                   for kind in kinds for other in spans)

    while remaining:
        if level > 4 * len(spans) + 4:
            raise ValueError("the track constraints have a cycle")
        end = None
        placed = []
        for net in remaining:
            lower = below.get(net, {})
            if any(level_of.get(other, level) > level - 2 for other in lower):
                continue
            if beside_noise(net):
                continue
            left, right = spans[net]
            if end is None or end + t.MET1_SPACE <= left + 1e-9:
                level_of[net] = level
                placed.append(net)
                end = right
        remaining = [net for net in remaining if net not in placed]
        level += 1
    return level_of, max(level_of.values(), default=-1) + 1


def row_slots(cell, orders):
    """Slots of the devices that orders[kind] lists, checked against their rows."""
    devices = {device.name: device for device in cell.devices}
    rows = {}
    for kind in ("nfet", "pfet"):
        rows[kind] = []
        for name in orders.get(kind, []):
            if name not in devices:
                raise ValueError(f"{cell.name}: no device {name}")
            device = devices[name]
            if device.kind != kind:
                raise ValueError(f"{name} is a {device.kind}, listed in the {kind} row")
            rows[kind].append(Slot(device, channel_terminals(device)))
    return rows


def add_rail_slots(rows):
    """A column from a row's rail to the channel wherever the rail net has a channel terminal."""
    for kind, rail in RAILS.items():
        if any(net == rail for slots in rows.values() for slot in slots for _, net in slot.terminals):
            rows[kind].append(Slot(None, [("rail", rail)]))


def column_spans(rows):
    spans = {}
    for slots in rows.values():
        for slot in slots:
            for name, net in slot.terminals:
                x = slot.columns[name]
                left, right = spans.get(net, (x, x))
                spans[net] = (min(left, x), max(right, x))
    return spans


def track_span(left, right):
    """A track over columns from left to right, long enough for its vias and its area."""
    centre = (left + right) / 2
    half = max((right - left) / 2 + VIA_REACH, 0.3)
    return (snap(centre - half), snap(centre + half))


def channel_plan(slots, count):
    """Track centre y of each level and the pfet row's base, from the tallest devices."""
    nfet_top = max((gate_bar_y(s.device.width)[0] + 0.165 + BAR / 2 for s in slots["nfet"] if s.device),
                   default=0.0)
    pfet_top = max((gate_bar_y(s.device.width)[0] + 0.165 + BAR / 2 for s in slots["pfet"] if s.device),
                   default=0.0)
    first = snap(nfet_top + t.MET1_SPACE + BAR / 2 + 0.06)
    levels = [snap(first + PITCH * index) for index in range(count)]
    channel_top = first + PITCH * (count - 1) + BAR / 2 + t.MET1_SPACE + 0.06
    return levels, snap(channel_top + pfet_top)


def draw_devices(canvases, rows):
    for kind, slots in rows.items():
        canvas = canvases[kind]
        for slot in slots:
            if slot.device is None:
                slot.bars["rail"] = canvas.rect(slot.left, RAIL[0], slot.right, RAIL[1])
                continue
            width = device_width(slot.device.length, slot.device.fingers)
            offset = snap((slot.right - slot.left - width) / 2)
            local = canvas.moved(x=slot.left + offset)
            geometry = draw_mos(local, kind, slot.device.width, slot.device.length, slot.device.fingers,
                                span=(-offset, slot.right - slot.left - offset), implant=False)
            slot.bars.update(geometry.bars)
            if slot.device.source == RAILS[kind]:
                canvas.box("met1", slot.left, RAIL[1] - 0.05, slot.right, -0.40)


def draw_columns(canvas, rows, track_y):
    for slots in rows.values():
        for slot in slots:
            for name, net in slot.terminals:
                x = slot.columns[name]
                bar = slot.bars[name]
                y_bar = (bar[1] + bar[3]) / 2
                low, high = sorted((y_bar, track_y[net]))
                canvas.box("met2", x - BAR / 2, low - VIA_REACH, x + BAR / 2, high + VIA_REACH)
                for y in (y_bar, track_y[net]):
                    draw_via(canvas, x, y)


def draw_via(canvas, x, y):
    canvas.box("via", snap(x - t.VIA / 2), snap(y - t.VIA / 2), snap(x + t.VIA / 2), snap(y + t.VIA / 2))


def draw_track(canvas, left, right, y):
    canvas.box("met1", left, y - BAR / 2, right, y + BAR / 2)


def draw_base(canvases, rows, left, right, ports):
    """Taps, rails, implants and the well under both rows from left to right."""
    for kind, slots in rows.items():
        canvas = canvases[kind]
        tallest = max((slot.device.width for slot in slots if slot.device), default=t.GATE_MIN_W)
        canvas.box("nsdm" if kind == "nfet" else "psdm", left - t.IMPLANT_ENCLOSURE, -t.IMPLANT_ENCLOSURE,
                   right + t.IMPLANT_ENCLOSURE, tallest + t.IMPLANT_ENCLOSURE)
        draw_tap(canvas, kind, left, right, well=False)
        if kind == "pfet":
            canvas.box("nwell", left - t.NWELL_ENCLOSURE, TAP[0] - t.NWELL_ENCLOSURE,
                       right + t.NWELL_ENCLOSURE, tallest + t.NWELL_ENCLOSURE)
        if RAILS[kind] in ports:
            canvas.label("met1.label", RAILS[kind], (left + right) / 2, (RAIL[0] + RAIL[1]) / 2)


def origin_at_corner(layout, top):
    box = top.bbox()
    shift = kdb.Trans(-box.left, -box.bottom)
    for index in layout.layer_indexes():
        top.shapes(index).transform(shift)


def draw_rows(cell, orders):
    """Layout of a Cell whose devices are listed, row by row, in orders['nfet'] and orders['pfet']."""
    listed = orders["nfet"] + orders["pfet"]
    if sorted(listed) != sorted(device.name for device in cell.devices):
        raise ValueError(f"{cell.name}: the row orders do not list every device exactly once")
    rows = row_slots(cell, orders)
    add_rail_slots(rows)
    below = place_rows(rows)

    spans = {net: track_span(*span) for net, span in column_spans(rows).items()}
    for net in cell.ports:
        if net not in spans and net not in RAILS.values():
            raise ValueError(f"{cell.name}: port {net} reaches no device")
    levels, count = pack_tracks(spans, below)
    track_y, pfet_base = channel_plan(rows, count)
    track_y = {net: track_y[level] for net, level in levels.items()}

    layout = new_layout()
    top = layout.create_cell(cell.name)
    canvases = {"nfet": Canvas(layout, top), "pfet": Canvas(layout, top, y=pfet_base, mirror=True)}
    plain = Canvas(layout, top)
    draw_devices(canvases, rows)
    left = min(slot.left for slots in rows.values() for slot in slots)
    right = max(slot.right for slots in rows.values() for slot in slots)
    draw_base(canvases, rows, left, right, cell.ports)
    for net, (start, end) in spans.items():
        draw_track(plain, start, end, track_y[net])
        if net in cell.ports and net not in RAILS.values():
            plain.label("met1.label", net, (start + end) / 2, track_y[net])
    draw_columns(plain, rows, track_y)
    origin_at_corner(layout, top)
    return layout, top
