"""Cells drawn as a left half and its mirror image about a vertical axis.

The left half holds one side of every matched pair, half the fingers of each unpaired device
and the left half of the devices centred on the axis. Its mirror image gives the other side,
so every pair net sees the same wiring as its partner. Pairs whose nets meet in the left half
change places in a crossover on the axis, the one asymmetric piece of the cell.
"""

import klayout.db as kdb

from . import tech as t
from .canvas import Canvas, new_layout
from .channel import PITCH, draw_channel
from .crossover import draw_crossover
from .mos import RAIL, snap
from .routing import left_half
from .strips import (HEAD_POLY, PAD, RAILS, Row, build_strips, draw_base, draw_row, find_heads, front_extent,
                     orientations)

EDGE = 0.5  # outermost strip to the cell's side
FRONT_GAP = 0.30  # a row's front pads to the nearest track
BACK_GAP = -RAIL[0] + PAD[0] / 2 + t.MET1_SPACE  # a row's origin to the nearest track behind it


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
    devices = {device.name: device for device in cell.devices}
    left = [name for spec in plan["rows"] for name in spec["left"]]
    axis = [spec["axis"] for spec in plan["rows"] if spec.get("axis")]
    paired = set(plan["mirror"]) | set(plan["mirror"].values())
    for name in axis:
        if name in paired:
            raise ValueError(f"{name} has a partner and cannot stand on the axis")
    placed = left + axis + [plan["mirror"][name] for name in left if name in plan["mirror"]]
    if sorted(placed) != sorted(devices):
        raise ValueError(f"{cell.name}: the plan does not place every device exactly once")
    for name in left + axis:
        device = devices[name]
        if name not in paired and device.fingers % 2:
            raise ValueError(f"{name} has no partner and an odd finger count ({device.fingers}); it is split "
                             f"about the axis, half its fingers on each side, so it needs an even count")
    for spec in plan["rows"]:
        for name in spec["left"] + ([spec["axis"]] if spec.get("axis") else []):
            device = devices[name]
            if device.kind != spec["kind"]:
                raise ValueError(f"{name} is a {device.kind}, listed in a {spec['kind']} row")
            if device.body != RAILS[spec["kind"]]:
                raise ValueError(f"{name}: body on {device.body}, the {spec['kind']} row ties it to "
                                 f"{RAILS[spec['kind']]}")


def row_of(cell, spec, plan, partner, crossing_rows):
    devices = {device.name: device for device in cell.devices}
    entries = [(devices[name], devices[name].fingers // (1 if name in plan["mirror"] else 2))
               for name in spec["left"]]
    axis = spec.get("axis")
    rail = RAILS[spec["kind"]]
    gated = {device.gate for device in cell.devices}
    axis_ok = None
    if axis:
        entries.append((devices[axis], devices[axis].fingers // 2))
        if crossing_rows:
            def axis_ok(net):
                return net == rail or (net not in gated and partner.get(net, net) == net)
    flips = orientations(entries, axis_ok)
    row = Row(spec["kind"], spec["front"], build_strips(entries, flips, bool(axis)))
    row.extra = [0.0] * len(row.strips)
    find_heads(row)
    return row


def heights(rows, channels):
    """y of each row's origin and of each channel's first level, bottom row at 0."""
    origins = [0.0]
    for index, channel in enumerate(channels):
        below, above = rows[index], rows[index + 1]
        if below.front == "up":
            channel.base = snap(origins[index] + front_gap(below))
        else:
            channel.base = snap(origins[index] + BACK_GAP)
        top = channel.base + PITCH * (channel.count - 1)
        if above.front == "down":
            origins.append(snap(top + front_gap(above)))
        else:
            origins.append(snap(top + BACK_GAP))
    return origins


def front_gap(row):
    """A row's origin to its nearest track in front. The gate contacts' li stands above the first
    track, so a riser from the other side one level up keeps its spacing only if that track clears
    the contacts' li by this much."""
    return max(front_extent(row) + FRONT_GAP, row.head_y + HEAD_POLY + t.LI_SPACE + t.MCON / 2 - PITCH)


def riser_starts(rows, channels, origins):
    for channel in channels:
        for pin in channel.pins:
            row = rows[pin.row]
            sign = 1 if row.front == "up" else -1
            if pin.layer == "li":
                local = row.strips[pin.strip].head_y + HEAD_POLY / 2
            else:
                column = next(column for column in row.strips[pin.strip].columns if abs(column.x - pin.x) < 1e-9)
                local = column.pad_y(pin.face)
            pin.start = snap(origins[pin.row] + sign * local)


def draw_straps(canvas, rows, origins, half_width):
    """met2 straps at the cell's side between the rails of one net."""
    rails = {}
    for index, row in enumerate(rows):
        sign = 1 if row.front == "up" else -1
        rails.setdefault(row.rail, []).append(snap(origins[index] + sign * (RAIL[0] + RAIL[1]) / 2))
    x = snap(-half_width + PAD[0] / 2)
    for ys in rails.values():
        for low, high in zip(sorted(ys), sorted(ys)[1:]):
            for y in (low, high):
                canvas.box("via", x - t.VIA / 2, y - t.VIA / 2, x + t.VIA / 2, y + t.VIA / 2)
            canvas.box("met2", x - PAD[0] / 2, low - PAD[1] / 2, x + PAD[0] / 2, high + PAD[1] / 2)


def mirror_shapes(layout, top):
    flip = kdb.Trans(kdb.Trans.M90, kdb.Vector(0, 0))
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        region = kdb.Region(shapes)
        if region.is_empty():
            continue
        whole = (region + region.transformed(flip)).merged()
        shapes.clear()
        shapes.insert(whole)


def draw_mirrored(cell, plan):
    check_plan(cell, plan)
    partner = pair_nets(cell, plan["mirror"])
    crossing = [tuple(pair) for pair in plan.get("crossing", ())]
    for own, other in crossing:
        if partner.get(own) != other:
            raise ValueError(f"{own} and {other} are not a pair")
    beside = plan.get("beside", ())
    if not set(beside) <= {net for pair in crossing for net in pair}:
        raise ValueError(f"{' and '.join(beside)} do not both cross the axis")
    rows = [row_of(cell, spec, plan, partner, bool(crossing)) for spec in plan["rows"]]
    channels, assigned = left_half(cell, plan, rows, partner)
    half_width = snap(max(-strip.left for row in rows for strip in row.strips) + EDGE)
    origins = heights(rows, channels)
    riser_starts(rows, channels, origins)

    layout = new_layout()
    top = layout.create_cell(cell.name)
    plain = Canvas(layout, top)
    canvases = [Canvas(layout, top, y=origin, mirror=row.front == "down") for row, origin in zip(rows, origins)]

    # left half, then its image
    for row, canvas in zip(rows, canvases):
        draw_row(canvas, row)
    for channel in channels:
        draw_channel(plain, channel)
    draw_straps(plain, rows, origins, half_width)
    mirror_shapes(layout, top)

    # crossovers on the axis, the first net of each pair on met2 where the pair overlaps
    for channel in channels:
        pairs = sorted((channel.levels[own], channel.levels[other]) for own, other in channel.crossing)
        for number, (own, other) in enumerate(pairs):
            low, high = sorted((own, other))
            draw_crossover(plain, number, channel.y(low), channel.y(high), mirrored=own > other)

    # taps, rails, implants and wells across the cell
    for row, canvas in zip(rows, canvases):
        draw_base(canvas, row, half_width)

    # port labels
    for net in cell.ports:
        draw_label(plain, net, rows, canvases, channels, assigned, partner)

    origin_at_corner(layout, top)
    return layout, top


def draw_label(canvas, net, rows, canvases, channels, assigned, partner):
    if net in RAILS.values():
        index = next(index for index, row in enumerate(rows) if row.rail == net)
        canvases[index].label("met1.label", net, 0.0, snap((RAIL[0] + RAIL[1]) / 2))
        return
    own = net if net in assigned else partner.get(net)
    if own not in assigned:
        raise ValueError(f"port {net} reaches no track")
    channel = channels[assigned[own]]
    left, right = channel.spans[own]
    x = snap((left + right) / 2)
    if own != net:
        x = -x
    canvas.label("met1.label", net, x, channel.y(channel.levels[own]))


def origin_at_corner(layout, top):
    box = top.bbox()
    shift = kdb.Trans(-box.left, -box.bottom)
    for index in layout.layer_indexes():
        top.shapes(index).transform(shift)
