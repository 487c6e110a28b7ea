"""Cells drawn as a left half, its mirror image and an end block.

The left half holds one side of every matched pair and half the fingers of each split
device. Its mirror image about the axis gives the other side, so every pair net sees the
same wiring as its partner. Pairs whose nets cross the axis (a cross-coupled pair) change
places in a crossover at the axis, the one asymmetric piece of the core. Devices with no
partner sit in an end block to the right, away from the pairs.
"""

import math
from dataclasses import replace

import klayout.db as kdb

from . import tech as t
from .canvas import Canvas, new_layout, to_dbu
from .rows import (GAP, PITCH, RAILS, VIA_REACH, add_rail_slots, channel_plan, column_spans,
                   draw_base, draw_columns, draw_devices, draw_track, draw_via,
                   origin_at_corner, pack_tracks, place_row, place_rows, row_slots, track_span)
from .mos import snap

CLEAR = 2.0  # no device column within this of the axis, clear of the crossovers
REACH = 0.66  # half width of a crossover
END_GAP = 1.5  # keeps the end block's columns off the outer columns of the right half


def pair_nets(cell, mirror):
    """The net on the other side of each net, from the terminals of the mirrored devices."""
    devices = {device.name: device for device in cell.devices}
    partner = {}
    for left, right in mirror.items():
        a, b = devices[left], devices[right]
        if (a.kind, a.width, a.length, a.fingers) != (b.kind, b.width, b.length, b.fingers):
            raise ValueError(f"{left} and {right} differ in kind or size")
        for net, other in zip((a.drain, a.gate, a.source, a.body), (b.drain, b.gate, b.source, b.body)):
            for one, two in ((net, other), (other, net)):
                if partner.setdefault(one, two) != two:
                    raise ValueError(f"net {one} pairs with both {partner[one]} and {two}")
    return partner


def check_plan(cell, plan):
    named = list(plan["left"]["nfet"]) + list(plan["left"]["pfet"])
    named += list(plan["mirror"].values()) + list(plan["end"]["nfet"]) + list(plan["end"]["pfet"])
    if sorted(named) != sorted(device.name for device in cell.devices):
        raise ValueError(f"{cell.name}: the plan does not place every device exactly once")
    left = set(plan["left"]["nfet"]) | set(plan["left"]["pfet"])
    for name in plan["split"]:
        if name not in left or name in plan["mirror"]:
            raise ValueError(f"split device {name} must stand in the left half without a partner")
    for name in left - set(plan["split"]) - set(plan["mirror"]):
        raise ValueError(f"{name} in the left half has no partner and is not split")


def left_cell(cell, plan):
    """The devices of the left half, split devices at half their fingers."""
    devices = []
    for device in cell.devices:
        if device.name in plan["split"]:
            if device.fingers % 2:
                raise ValueError(f"split device {device.name} has an odd finger count")
            device = replace(device, fingers=device.fingers // 2)
        devices.append(device)
    return replace(cell, devices=tuple(devices))


def place_end(rows, start):
    """End block slots from start, with no column shared between the rows."""
    place_row(rows["nfet"], [start] + [GAP] * (len(rows["nfet"]) - 1))
    taken = {column for slot in rows["nfet"] for column in slot.columns.values()}
    gaps = [start] + [GAP] * (len(rows["pfet"]) - 1)
    for _ in range(200):
        place_row(rows["pfet"], gaps)
        clash = [slot for slot in rows["pfet"] if taken & set(slot.columns.values())]
        if not clash:
            return
        gaps[rows["pfet"].index(clash[0])] += PITCH
    raise ValueError("no end block placement without shared columns")


def mirror_shapes(layout, top, axis):
    flip = kdb.Trans(kdb.Trans.M90, kdb.Vector(2 * to_dbu(axis), 0))
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        boxes = [shape.box for shape in shapes.each() if shape.is_box()]
        for box in boxes:
            shapes.insert(box.transformed(flip))


def draw_crossover(canvas, axis, low, high):
    """The net on the lower track at the left leaves on the upper track at the right, and the other way round."""
    # lower left to upper right on met2 at the axis
    draw_track(canvas, axis - REACH, axis + VIA_REACH, low)
    draw_via(canvas, axis, low)
    canvas.box("met2", axis - 0.13, low - VIA_REACH, axis + 0.13, high + VIA_REACH)
    draw_via(canvas, axis, high)
    draw_track(canvas, axis - VIA_REACH, axis + REACH, high)

    # upper left to lower right over it on met3
    side = 0.5
    draw_track(canvas, axis - REACH, axis - side + VIA_REACH, high)
    draw_via(canvas, axis - side, high)
    pad = t.VIA2 / 2 + t.VIA2_MET2_ENCLOSURE + 0.02
    end = t.VIA2 / 2 + t.VIA2_MET2_END + 0.005
    canvas.box("met2", axis - side - pad, high - end, axis - side + pad, high + end)
    canvas.box("met2", axis + side - pad, low - VIA_REACH, axis + side + pad, high + end)
    for x in (axis - side, axis + side):
        canvas.box("via2", x - t.VIA2 / 2, high - t.VIA2 / 2, x + t.VIA2 / 2, high + t.VIA2 / 2)
    cover = t.VIA2 / 2 + t.VIA2_MET3_ENCLOSURE
    canvas.box("met3", axis - side - cover, high - cover, axis + side + cover, high + cover)
    draw_via(canvas, axis + side, low)
    draw_track(canvas, axis + side - VIA_REACH, axis + REACH, low)


def draw_mirrored(cell, plan):
    check_plan(cell, plan)
    partner = pair_nets(cell, plan["mirror"])

    def mirrored(net):
        return partner.get(net, net)

    half_cell = left_cell(cell, plan)
    crossing = [net for pair in plan["crossing"] for net in pair]
    for own, other in plan["crossing"]:
        if partner.get(own) != other:
            raise ValueError(f"{own} and {other} are not a pair")

    # left half placement and the axis
    left = row_slots(half_cell, plan["left"])
    add_rail_slots(left)
    below = place_rows(left, dedicated=set(crossing))
    last_column = max(x for slots in left.values() for slot in slots for x in slot.columns.values())
    last_right = max(slot.right for slots in left.values() for slot in slots)
    axis = snap(math.ceil(max(last_column + CLEAR, last_right + GAP / 2) / PITCH - 1e-9) * PITCH)

    # end block placement
    end = row_slots(cell, plan["end"])
    place_end(end, 2 * axis + END_GAP)
    end_nets = {net for slots in end.values() for slot in slots for _, net in slot.terminals}

    # left half tracks
    spans = {net: track_span(*span) for net, span in column_spans(left).items()}
    for net, (start, stop) in list(spans.items()):
        if net in crossing:
            stop = axis - REACH
        elif mirrored(net) == net:
            stop = axis
        if mirrored(net) in end_nets:
            start = 0.0
        spans[net] = (start, stop)
    plain_spans = {net: span for net, span in spans.items() if net not in crossing}
    quiet = set(plan.get("quiet", ())) | {mirrored(net) for net in plan.get("quiet", ())}
    levels, count = pack_tracks(plain_spans, {net: lower for net, lower in below.items()
                                              if net not in crossing},
                                quiet=quiet, noisy=set(plan.get("noisy", ())))
    # each crossing pair on levels of its own with empty levels around and between them,
    # so that no other track runs beside the unequal pieces of the crossover and the two
    # nets of a pair do not run side by side; a noisy track next to the block gets a
    # second empty level between them
    middle = count // 2
    noisy = set(plan.get("noisy", ()))
    below_block = 1 + any(net in noisy for net, level in levels.items() if level == middle - 1)
    above_block = 1 + any(net in noisy for net, level in levels.items() if level == middle)
    shift = 4 * len(plan["crossing"]) - 1 + below_block + above_block if plan["crossing"] else 0
    levels = {net: level + shift if level >= middle else level for net, level in levels.items()}
    for index, (own, other) in enumerate(plan["crossing"]):
        levels[own] = middle + below_block + 4 * index
        levels[other] = middle + below_block + 2 + 4 * index
    count += shift

    # end block tracks, on the level of the left net they continue
    end_levels = {}
    for net in end_nets:
        if mirrored(net) in levels:
            end_levels[net] = levels[mirrored(net)]
    through = set(end_levels.values())
    free = [level for level in range(count + len(end_nets)) if level not in through]
    for net in sorted(end_nets - set(end_levels)):
        end_levels[net] = free.pop(0)
    count = max(count, max(end_levels.values(), default=-1) + 1)

    everything = {kind: left[kind] + end[kind] for kind in left}
    track_y, pfet_base = channel_plan(everything, count)

    layout = new_layout()
    top = layout.create_cell(cell.name)
    canvases = {"nfet": Canvas(layout, top), "pfet": Canvas(layout, top, y=pfet_base, mirror=True)}
    plain = Canvas(layout, top)

    # left half, then its image
    draw_devices(canvases, left)
    for net, (start, stop) in spans.items():
        draw_track(plain, start, stop, track_y[levels[net]])
    draw_columns(plain, left, {net: track_y[level] for net, level in levels.items()})
    mirror_shapes(layout, top, axis)

    # crossovers at the axis
    for own, other in plan["crossing"]:
        draw_crossover(plain, axis, track_y[levels[own]], track_y[levels[other]])

    # end block
    draw_devices(canvases, end)
    end_y = {net: track_y[level] for net, level in end_levels.items()}
    for net, (start, stop) in column_spans(end).items():
        start, stop = track_span(start, stop)
        if mirrored(net) in levels:
            start = 2 * axis - 0.01
        draw_track(plain, start, stop, end_y[net])
    draw_columns(plain, end, end_y)

    # wells, taps and rails under everything
    right = max([2 * axis] + [slot.right for slots in end.values() for slot in slots])
    draw_base(canvases, everything, 0.0, right, cell.ports)

    # port labels
    for net in cell.ports:
        if net in RAILS.values():
            continue
        if net in spans:
            start, stop = spans[net]
            plain.label("met1.label", net, snap((start + stop) / 2), track_y[levels[net]])
        elif mirrored(net) in spans:
            start, stop = spans[mirrored(net)]
            plain.label("met1.label", net, snap(2 * axis - (start + stop) / 2), track_y[levels[mirrored(net)]])
        elif net in end_nets:
            start, stop = track_span(*column_spans(end)[net])
            plain.label("met1.label", net, snap((start + stop) / 2), end_y[net])
        else:
            raise ValueError(f"{cell.name}: port {net} reaches no device")

    origin_at_corner(layout, top)
    return layout, top
