"""Cells of one nfet row and one pfet row facing a routing channel.

Every device terminal that is not tied to its row's rail rises on met2 in a column of
its own to a met1 track of its net in the channel. Columns are never shared, so the
tracks can be packed by the left-edge rule without vertical constraints.
"""

from dataclasses import dataclass, field

import klayout.db as kdb

from . import tech as t
from .canvas import Canvas, new_layout, to_dbu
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


def place_rows(rows):
    """Slots for both rows, left to right, with every column on its own grid position."""
    cursors = {kind: 0.0 for kind in rows}
    queues = {kind: list(slots) for kind, slots in rows.items()}
    used = set()
    while any(queues.values()):
        kind = min((k for k in queues if queues[k]), key=lambda k: (cursors[k], k))
        slot = queues[kind].pop(0)
        width = device_width(slot.device.length, slot.device.fingers) if slot.device else 0.0
        index = int(max(0.0, cursors[kind]) // PITCH)
        while PITCH * index + PITCH / 2 < cursors[kind] + PITCH / 2 - 1e-9:
            index += 1
        for name, _ in slot.terminals:
            while index in used:
                index += 1
            used.add(index)
            slot.columns[name] = snap(PITCH * index + PITCH / 2)
            index += 1
        slot.left = cursors[kind]
        last = max(slot.columns.values(), default=slot.left)
        slot.right = snap(max(slot.left + width, last + PITCH / 2))
        cursors[kind] = snap(slot.right + GAP)


def pack_tracks(spans):
    """Left-edge track assignment: spans[net] = (left, right) in um."""
    tracks = []
    assignment = {}
    for net, (left, right) in sorted(spans.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(tracks):
            if end + t.MET1_SPACE <= left + 1e-9:
                tracks[index] = right
                assignment[net] = index
                break
        else:
            tracks.append(right)
            assignment[net] = len(tracks) - 1
    return assignment, len(tracks)


def draw_rows(cell, orders):
    """Layout of a Cell whose devices are listed, row by row, in orders['nfet'] and orders['pfet']."""
    devices = {device.name: device for device in cell.devices}
    listed = orders["nfet"] + orders["pfet"]
    if sorted(listed) != sorted(devices):
        raise ValueError(f"{cell.name}: the row orders do not list every device exactly once")
    rows = {}
    for kind in ("nfet", "pfet"):
        rows[kind] = []
        for name in orders[kind]:
            device = devices[name]
            if device.kind != kind:
                raise ValueError(f"{name} is a {device.kind}, listed in the {kind} row")
            rows[kind].append(Slot(device, channel_terminals(device)))
    for kind, rail in RAILS.items():
        other = [slot for slots in rows.values() for slot in slots
                 if any(net == rail for _, net in slot.terminals)]
        if other:
            rows[kind].append(Slot(None, [("rail", rail)]))
    place_rows(rows)

    # tracks
    spans = {}
    for slots in rows.values():
        for slot in slots:
            for name, net in slot.terminals:
                x = slot.columns[name]
                left, right = spans.get(net, (x, x))
                spans[net] = (min(left, x), max(right, x))
    for net in cell.ports:
        if net not in spans and net not in RAILS.values():
            raise ValueError(f"{cell.name}: port {net} reaches no device")
    for net, (left, right) in spans.items():
        centre = (left + right) / 2
        half = max((right - left) / 2 + VIA_REACH, 0.3)
        spans[net] = (snap(centre - half), snap(centre + half))
    assignment, count = pack_tracks(spans)

    # vertical plan
    nfet_top = max(gate_bar_y(s.device.width)[0] + 0.165 + BAR / 2 for s in rows["nfet"] if s.device)
    pfet_top = max(gate_bar_y(s.device.width)[0] + 0.165 + BAR / 2 for s in rows["pfet"] if s.device)
    first_track = snap(nfet_top + t.MET1_SPACE + BAR / 2 + 0.06)
    track_y = {net: snap(first_track + PITCH * index) for net, index in assignment.items()}
    channel_top = first_track + PITCH * (count - 1) + BAR / 2 + t.MET1_SPACE + 0.06
    pfet_base = snap(channel_top + pfet_top)

    layout = new_layout()
    top = layout.create_cell(cell.name)
    canvases = {"nfet": Canvas(layout, top), "pfet": Canvas(layout, top, y=pfet_base, mirror=True)}

    # devices, taps and wells
    for kind, slots in rows.items():
        canvas = canvases[kind]
        row_left = min(slot.left for slot in slots)
        row_right = max(slot.right for slot in slots)
        tallest = max(slot.device.width for slot in slots if slot.device)
        for slot in slots:
            if slot.device is None:
                continue
            width = device_width(slot.device.length, slot.device.fingers)
            offset = snap((slot.right - slot.left - width) / 2)
            local = canvas.moved(x=slot.left + offset)
            geometry = draw_mos(local, kind, slot.device.width, slot.device.length, slot.device.fingers,
                                span=(-offset, slot.right - slot.left - offset), implant=False)
            slot.bars.update(geometry.bars)
        canvas.box("nsdm" if kind == "nfet" else "psdm", row_left - t.IMPLANT_ENCLOSURE, -t.IMPLANT_ENCLOSURE,
                   row_right + t.IMPLANT_ENCLOSURE, tallest + t.IMPLANT_ENCLOSURE)
        rail_box = draw_tap(canvas, kind, row_left, row_right, well=False)
        if kind == "pfet":
            canvas.box("nwell", row_left - t.NWELL_ENCLOSURE, TAP[0] - t.NWELL_ENCLOSURE,
                       row_right + t.NWELL_ENCLOSURE, tallest + t.NWELL_ENCLOSURE)
        for slot in slots:
            if slot.device is not None and slot.device.source == RAILS[kind]:
                canvas.box("met1", slot.left, RAIL[1] - 0.05, slot.right, -0.40)
            if slot.device is None:
                slot.bars["rail"] = rail_box
        if RAILS[kind] in cell.ports:
            middle = (RAIL[0] + RAIL[1]) / 2
            canvas.label("met1.label", RAILS[kind], (row_left + row_right) / 2, middle)

    # channel tracks and columns
    plain = Canvas(layout, top)
    for net, (left, right) in spans.items():
        y = track_y[net]
        plain.box("met1", left, y - BAR / 2, right, y + BAR / 2)
        if net in cell.ports and net not in RAILS.values():
            plain.label("met1.label", net, (left + right) / 2, y)
    for kind, slots in rows.items():
        for slot in slots:
            for name, net in slot.terminals:
                x = slot.columns[name]
                bar = slot.bars[name]
                y_bar = (bar[1] + bar[3]) / 2
                y_track = track_y[net]
                low, high = sorted((y_bar, y_track))
                plain.box("met2", x - BAR / 2, low - VIA_REACH, x + BAR / 2, high + VIA_REACH)
                for y in (y_bar, y_track):
                    plain.box("via", snap(x - t.VIA / 2), snap(y - t.VIA / 2),
                              snap(x + t.VIA / 2), snap(y + t.VIA / 2))

    # origin at the lower left corner
    box = top.bbox()
    shift = kdb.Trans(-box.left, -box.bottom)
    for index in layout.layer_indexes():
        top.shapes(index).transform(shift)
    return layout, top
