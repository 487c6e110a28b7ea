"""Nets of the left half: bars under the rows, the channels they take, risers and track levels."""

from . import tech as t
from .channel import REACH, Channel, Conflict, Pin, assign_levels, riser_constraints, track_spans
from .crossover import CROSSOVER, GUARD, MARGIN, PASS, ZONE, block_options, preferred_stacks
from .mos import snap
from .strips import RAILS, choose_contacts, place

CLEAR = 0.30  # risers of a pair net keep this far from the axis, clear of their mirror images
ATTEMPTS = 300


def sides(rows):
    """Front and back channel index of each row, None at the cell's edge."""
    last = len(rows) - 1
    result = []
    for index, row in enumerate(rows):
        up = index if index < last else None
        down = index - 1 if index > 0 else None
        result.append((up, down) if row.front == "up" else (down, up))
    return result


def classify(cell, rows, partner, crossing):
    """Nets by how they join: bar candidates, channel nets with their pieces, and the rest."""
    pieces = {}
    for index, row in enumerate(rows):
        for number, strip in enumerate(row.strips):
            for column in strip.columns:
                if column.net != row.rail:
                    pieces.setdefault(column.net, []).append(("column", index, number, column))
        for head in row.heads:
            pieces.setdefault(head.net, []).append(("head", index, head.strip, head))
    ports = {port for port in cell.ports if port not in RAILS.values()}
    crossing_nets = {net for pair in crossing for net in pair}
    bars, channel = {}, {}
    for net, found in pieces.items():
        symmetric = partner.get(net, net) == net
        touching = all(piece[3].axis if piece[0] == "head" else piece[3].x == 0.0 for piece in found)
        heads = [piece for piece in found if piece[0] == "head"]
        alone = len(found) == 1 and (not symmetric or touching)
        if net in crossing_nets or net in ports or net in RAILS.values():
            channel[net] = found
        elif heads:
            if not alone:
                channel[net] = found
        elif alone:
            continue
        elif len({piece[1] for piece in found}) == 1:
            bars[net] = found
        else:
            channel[net] = found
    return bars, channel


def bar_spans(rows, bars, partner):
    """Bars that fit side by side in each row; the nets left over need a channel."""
    chosen = [dict() for _ in rows]
    left_over = {}
    ordered = sorted(bars.items(), key=lambda item: (min(piece[3].x for piece in item[1]), item[0]))
    for net, found in ordered:
        index = found[0][1]
        xs = [piece[3].x for piece in found]
        start = snap(min(xs) - t.LICON / 2 - 0.06)
        stop = 0.0 if partner.get(net, net) == net else snap(max(xs) + t.LICON / 2 + 0.06)
        if stop > -t.MET1_SPACE / 2 and partner.get(net, net) != net:
            left_over[net] = found
            continue
        if any(stop + t.MET1_SPACE > a and b + t.MET1_SPACE > start for a, b in chosen[index].values()):
            left_over[net] = found
            continue
        chosen[index][net] = (start, stop)
    return chosen, left_over


def routes_of(net, found, rows, side_of):
    """The main channel of a net, the channel of each piece and the columns that join the other
    channels to the main one, as (column, face)."""
    reaches = []
    for kind, index, _, _ in found:
        front, back = side_of[index]
        reaches.append({channel for channel in ((front,) if kind == "head" else (front, back)) if channel is not None})
    candidates = set().union(*reaches)
    if net in RAILS.values():
        candidates &= {side_of[index][0] for index, row in enumerate(rows) if row.rail == net}
    if not candidates:
        raise ValueError(f"net {net} has no channel that its terminals reach")
    fronts = [side_of[piece[1]][0] for piece in found]
    main = max(sorted(candidates), key=lambda channel: (sum(channel in reach for reach in reaches),
                                                         fronts.count(channel)))
    placed = {}
    for piece, reach in zip(found, reaches):
        placed[id(piece[3])] = main if main in reach else min(reach)
    joins = []
    for other in sorted(set(placed.values()) - {main}):
        shared = [piece for piece in found if piece[0] == "column" and {main, other} <= set(side_of[piece[1]])]
        if not shared:
            raise ValueError(f"net {net} reaches channels {main} and {other} but no column joins them")
        piece = min(shared, key=lambda piece: (abs(piece[3].x), piece[1]))
        front, back = side_of[piece[1]]
        placed[id(piece[3])] = main
        joins.append((piece[3], "front" if front == other else "back"))
    return main, placed, joins


def left_half(cell, plan, rows, partner):
    """Placement, links, risers and track levels of the left half, moving strips apart until
    the tracks of every channel can be ordered."""
    crossing = [tuple(pair) for pair in plan.get("crossing", ())]
    side_of = sides(rows)
    for _ in range(ATTEMPTS):
        for row in rows:
            place(row)
        bars, channel_nets = classify(cell, rows, partner, crossing)
        chosen, left_over = bar_spans(rows, bars, partner)
        channel_nets.update(left_over)
        routes = {net: routes_of(net, found, rows, side_of) for net, found in channel_nets.items()}
        assigned = {net: route[0] for net, route in routes.items()}
        channels = [Channel() for _ in range(len(rows) - 1)]
        for own, other in crossing:
            if assigned.get(own) is None or assigned.get(own) != assigned.get(other):
                raise ValueError(f"crossing nets {own} and {other} do not share a channel")
            channels[assigned[own]].crossing.append((own, other))

        links(rows, chosen, routes, side_of)
        taps(rows, assigned, channel_nets, side_of, channels)
        for row in rows:
            choose_contacts(row, set(routes))
        reach = bridges(rows, channel_nets, assigned, side_of, channels, partner)
        pins = risers(rows, side_of)
        if clear_axis(rows, pins, channels, partner):
            continue

        try:
            for number, channel in enumerate(channels):
                channel.pins = [pin for pin in pins if pin.channel == number]
                fill(channel, {net for where, net in reach if where == number}, plan.get("beside"))
        except Conflict as conflict:
            pin = conflict.outer
            others = [other for other in pins if other.channel == pin.channel and other.side != pin.side]
            distance = min((abs(pin.x - other.x) for other in others if other.net != pin.net), default=0.0)
            rows[pin.row].extra[pin.strip] = snap(rows[pin.row].extra[pin.strip] + max(0.05, 0.45 - distance))
            continue
        return channels, assigned
    raise ValueError(f"{cell.name}: no placement whose tracks can be ordered after {ATTEMPTS} attempts")


def links(rows, chosen, routes, side_of):
    for index, row in enumerate(rows):
        row.bars = chosen[index]
        front, back = side_of[index]
        for column in row.columns:
            column.faces = []
            if column.net == row.rail:
                column.link = "rail"
            elif column.net in row.bars:
                column.link = "bar"
            elif column.net in routes:
                column.link = "pin"
                column.faces = ["front" if routes[column.net][1][id(column)] == front else "back"]
            else:
                column.link = "none"
    for _, _, joins in routes.values():
        for column, face in joins:
            column.faces.append(face)


def taps(rows, assigned, channel_nets, side_of, channels):
    """One rail column rises to the channel of each rail net that a device off its row needs."""
    for net, number in assigned.items():
        if net not in RAILS.values():
            continue
        others = [piece[3].x if piece[0] == "column" else piece[3].fingers[0].centre
                  for piece in channel_nets[net]]
        target = sum(others) / len(others) if others else -1.0
        limit = ZONE if channels[number].crossing else CLEAR
        candidates = [column for index, row in enumerate(rows) if row.rail == net and side_of[index][0] == number
                      for column in row.columns if column.net == net and abs(column.x) >= limit]
        if not candidates:
            raise ValueError(f"no {net} column can rise to the channel of its other terminals")
        min(candidates, key=lambda column: (abs(column.x - target), column.x)).faces.append("front")


def bridges(rows, channel_nets, assigned, side_of, channels, partner):
    """(channel, net) of each track that runs to the axis.

    A symmetric net joins its mirror image through a head or column on the axis where it has
    one. Otherwise its track runs to the axis, but not through a channel with crossovers: the
    column nearest the axis rises to the row's other channel as well, and the net crosses there.
    """
    reach = set()
    for net, found in channel_nets.items():
        if partner.get(net, net) != net or net in RAILS.values():
            continue
        if any(piece[3].axis if piece[0] == "head" else piece[3].x == 0.0 for piece in found):
            continue
        number = assigned[net]
        if not channels[number].crossing:
            reach.add((number, net))
            continue
        options = []
        for kind, index, _, column in found:
            if kind != "column":
                continue
            front, back = side_of[index]
            other = back if front == number else front
            if other is not None and not channels[other].crossing:
                options.append((abs(column.x), index, column, "back" if other == back else "front"))
        if not options:
            reach.add((number, net))
            continue
        _, index, column, face = min(options, key=lambda option: (option[0], option[1]))
        column.faces.append(face)
        reach.add((side_of[index][0] if face == "front" else side_of[index][1], net))
    return reach


def risers(rows, side_of):
    pins = []
    for index, row in enumerate(rows):
        front, back = side_of[index]
        for number, strip in enumerate(row.strips):
            for column in strip.columns:
                for face in column.faces:
                    channel = front if face == "front" else back
                    side = "below" if channel == index else "above"
                    pins.append(Pin(column.net, column.x, "met2", side, index, number, channel, face))
        for head in row.heads:
            if head.contact is not None:
                side = "below" if front == index else "above"
                pins.append(Pin(head.net, head.contact, "li", side, index, head.strip, front))
    return pins


def clear_axis(rows, pins, channels, partner):
    """Move each row off the axis until its risers keep clear of the crossovers and of their images."""
    moved = False
    for index, row in enumerate(rows):
        need = 0.0
        for pin in pins:
            if pin.row != index:
                continue
            symmetric = partner.get(pin.net, pin.net) == pin.net
            limit = ZONE if channels[pin.channel].crossing else 0.0 if symmetric else CLEAR
            if limit and abs(pin.x) < 1e-9 and symmetric:
                raise ValueError(f"{pin.net} rises on the axis through a crossover")
            need = max(need, limit - abs(pin.x))
        if need > 1e-9:
            row.extra[-1] = snap(row.extra[-1] + need + 0.005)
            moved = True
    return moved


def fill(channel, reach, beside=None):
    """Track spans and levels of one channel; the nets of reach run to the axis, and where the
    crossing pairs meet the nets of beside lie side by side."""
    ends = {net: 0.0 for net in reach}
    for own, other in channel.crossing:
        ends[own] = ends[other] = snap(-CROSSOVER + REACH)
    channel.spans = track_spans(channel.pins, ends)
    for own, other in channel.crossing:
        for net in (own, other):
            if net not in channel.spans:
                channel.spans[net] = (snap(ends[net] - 0.6), ends[net])
    below = riser_constraints(channel.pins)
    members = {net for pair in channel.crossing for net in pair}
    for pin in channel.pins:
        if pin.net in members or abs(pin.x) >= PASS:
            continue
        for member in members:
            upper, lower = (pin.net, member) if pin.side == "above" else (member, pin.net)
            below.setdefault(upper, {})[lower] = (MARGIN + 1, (pin, pin))
    # the preferred stacks differ only in which way up each pair stands, so the one with the
    # fewest levels is taken; after them, the first option that fits
    options = block_options(channel.crossing, beside)
    preferred = len(preferred_stacks(channel.crossing, beside))
    fitted = []
    conflict = None
    for index, blocks in enumerate(options):
        if fitted and index >= preferred:
            break
        try:
            fitted.append(assign_levels(channel.spans, below, blocks, GUARD, MARGIN, channel.pins))
        except Conflict as error:
            conflict = error
    if not fitted:
        raise conflict
    channel.levels, channel.count = min(fitted, key=lambda fit: fit[1])
