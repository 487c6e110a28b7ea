"""Channels of met1 tracks between rows, reached by met2 columns and li gate risers."""

import itertools
from dataclasses import dataclass, field

from . import tech as t
from .mos import snap
from .strips import COLUMN, PAD

PITCH = 0.40
TRACK = t.MET1_WIDTH
REACH = PAD[1] / 2  # a track beyond its outermost riser
SHORTEST = 0.6  # a track long enough for met1's least area
# risers of two nets from opposite sides closer than this in x keep their tracks that many levels apart
APART = {"met2": (PAD[0] + t.MET2_SPACE, 2), "li": (t.LI_WIDTH + t.LI_SPACE, 1)}


@dataclass
class Pin:
    net: str
    x: float
    layer: str  # met2 column or li riser
    side: str  # below or above the channel
    row: int
    strip: int
    channel: int
    face: str = "front"  # the row's side that the riser leaves
    start: float = 0.0  # y where the riser leaves its row


@dataclass
class Channel:
    pins: list = field(default_factory=list)
    crossing: list = field(default_factory=list)
    spans: dict = field(default_factory=dict)
    levels: dict = field(default_factory=dict)
    count: int = 0
    base: float = 0.0

    def y(self, level):
        return snap(self.base + PITCH * level)


class Conflict(ValueError):
    """Two risers that no order of tracks can keep apart; the outer one must move."""

    def __init__(self, message, outer):
        super().__init__(message)
        self.outer = outer


def track_spans(pins, ends):
    """(left, right) of each net's track over its pins, right end at ends[net] where given."""
    spans = {}
    for pin in pins:
        left, right = spans.get(pin.net, (pin.x, pin.x))
        spans[pin.net] = (min(left, pin.x), max(right, pin.x))
    for net, (left, right) in spans.items():
        left, right = snap(left - REACH), snap(right + REACH)
        if net in ends:
            right = ends[net]
        if right - left < SHORTEST:
            left = snap(right - SHORTEST)
        spans[net] = (left, right)
    return spans


def riser_constraints(pins):
    """below[upper][lower] = (levels, pins): the lower net's track that many levels under the upper's."""
    below = {}
    for low in pins:
        if low.side != "below":
            continue
        for high in pins:
            if high.side != "above" or high.net == low.net or high.layer != low.layer:
                continue
            distance, levels = APART[low.layer]
            if abs(high.x - low.x) < distance - 1e-9:
                current = below.setdefault(high.net, {}).get(low.net)
                if current is None or current[0] < levels:
                    below[high.net][low.net] = (levels, (low, high))
    return below


def outer_pin(pair):
    low, high = pair
    return low if low.x < high.x else high


def find_cycle(below, groups):
    """An edge (lower, upper) on a cycle of the constraints, each group of nets counted as one."""
    group_of = {net: index for index, group in enumerate(groups) for net in group}

    def node(net):
        return f"block {group_of[net]}" if net in group_of else net

    edges = {}
    for upper, lower in below.items():
        for net, (_, pins) in lower.items():
            if node(net) != node(upper):
                edges.setdefault(node(net), {})[node(upper)] = pins
    state = {}

    def visit(net):
        state[net] = "open"
        for following, pins in sorted(edges.get(net, {}).items()):
            if state.get(following) == "open":
                return pins
            if following not in state:
                found = visit(following)
                if found:
                    return found
        state[net] = "done"
        return None

    for start in sorted(edges):
        if start not in state:
            found = visit(start)
            if found:
                return found
    return None


def assign_levels(spans, below, blocks=(), guard=1.0, margin=1, pins=()):
    """Track level of each net, level by level from the bottom by the left-edge rule.

    below[net][lower] = (levels, pins) keeps lower's track that many levels under net's. The
    nets of each block take the levels of their offsets from the block's first level, above
    every other track that reaches within guard of the axis (x = 0) unless it must lie over a
    block, and margin levels around each block, as well as its own free levels, carry no such
    track. Each other track then moves to the level where its risers from pins are shortest.
    """
    blocks = [dict(block) for block in blocks if block]
    member = {net: block for block in blocks for net in block}
    for block in blocks:
        for net, offset in block.items():
            for other, (levels, pins) in below.get(net, {}).items():
                if other in block and offset - block[other] < levels:
                    raise Conflict(f"crossing nets {other} and {net} cannot keep their risers apart",
                                   outer_pin(pins))
    cycle = find_cycle(below, blocks)
    if cycle:
        low, high = cycle
        raise Conflict(f"the risers of {low.net} and {high.net} at x = {low.x} and {high.x} "
                       f"need their tracks in both orders", outer_pin(cycle))

    level_of = {}
    taken = {}
    keepout = set(range(margin)) if blocks else set()
    others = sorted((net for net in spans if net not in member), key=lambda net: (spans[net][0], net))
    over = set(member)
    while True:
        grown = {net for net in spans if any(other in over for other in below.get(net, {}))} | over
        if grown == over:
            break
        over = grown
    first = [net for net in others if net not in over and spans[net][1] > -guard]

    def ready(net, level):
        return all(other in level_of and level_of[other] <= level - levels
                   for other, (levels, _) in below.get(net, {}).items()
                   if member.get(other) is None or member.get(other) is not member.get(net))

    def fits(level, net):
        left, right = spans[net]
        if level in keepout and right > -guard:
            return False
        return all(right + t.MET1_SPACE <= start + 1e-9 or stop + t.MET1_SPACE <= left + 1e-9
                   for start, stop in taken.get(level, []))

    def near_axis(level):
        return any(stop > -guard for start, stop in taken.get(level, []))

    def reserved(base, block):
        height = max(block.values()) + 1
        used = {base + offset for offset in block.values()}
        return {step for step in range(base - margin, base + height + margin) if step not in used}

    level = 0
    bases = {}
    while len(level_of) < len(spans):
        if level > 4 * len(spans) + 8:
            raise ValueError("the track constraints leave some tracks without a level")
        for index, block in enumerate(blocks):
            if index in bases or not all(net in level_of for net in first):
                continue
            if not all(ready(net, level + offset) for net, offset in block.items()):
                continue
            if any(near_axis(level - step) for step in range(1, margin + 1)):
                keepout.add(level)
                continue
            if any(level + offset in keepout or not fits(level + offset, net) for net, offset in block.items()):
                continue
            bases[index] = level
            for net, offset in block.items():
                level_of[net] = level + offset
                taken.setdefault(level + offset, []).append(spans[net])
            keepout.update(reserved(level, block))
        for net in others:
            if net in level_of or not ready(net, level) or not fits(level, net):
                continue
            level_of[net] = level
            taken.setdefault(level, []).append(spans[net])
        level += 1
    count = max(level_of.values(), default=-1) + 1
    keepout = set()
    for index, block in enumerate(blocks):
        count = max(count, bases[index] + max(block.values()) + 1 + margin)
        keepout |= reserved(bases[index], block)
    shorten(level_of, count, spans, below, set(member), keepout, guard, pins)
    return level_of, count


def riser_cost(net, level, count, pins):
    """Length of a net's risers in levels, li counted half again as long."""
    total = 0.0
    for pin in pins:
        if pin.net == net:
            total += (1.5 if pin.layer == "li" else 1.0) * (level if pin.side == "below" else count - 1 - level)
    return total


def shorten(level_of, count, spans, below, fixed, keepout, guard, pins):
    """Move tracks to free levels, or swap two, where their risers are shorter."""
    above = {}
    for upper, lower in below.items():
        for net, (levels, _) in lower.items():
            above.setdefault(net, {})[upper] = levels

    def allowed(net, level):
        left, right = spans[net]
        if level in keepout and right > -guard:
            return False
        for other, other_level in level_of.items():
            if other != net and other_level == level:
                start, stop = spans[other]
                if not (right + t.MET1_SPACE <= start + 1e-9 or stop + t.MET1_SPACE <= left + 1e-9):
                    return False
        if any(level - level_of[other] < levels for other, (levels, _) in below.get(net, {}).items()):
            return False
        return all(level_of[other] - level >= levels for other, levels in above.get(net, {}).items())

    def cost(nets):
        return sum(riser_cost(net, level_of[net], count, pins) for net in nets)

    movable = sorted(net for net in spans if net not in fixed)
    for _ in range(4 * len(spans) + 4):
        moved = False
        for net in movable:
            here = level_of[net]
            best = min((level for level in range(count) if allowed(net, level)),
                       key=lambda level: (riser_cost(net, level, count, pins), abs(level - here)))
            if riser_cost(net, best, count, pins) < riser_cost(net, here, count, pins) - 1e-9:
                level_of[net] = best
                moved = True
        for first, second in itertools.combinations(movable, 2):
            one, two = level_of[first], level_of[second]
            if one == two:
                continue
            before = cost((first, second))
            level_of[first], level_of[second] = two, one
            if cost((first, second)) < before - 1e-9 and allowed(first, two) and allowed(second, one):
                moved = True
            else:
                level_of[first], level_of[second] = one, two
        if not moved:
            break


def draw_channel(canvas, channel):
    """Tracks with their pads, met2 columns and li risers of one channel (left half)."""
    for net, (left, right) in channel.spans.items():
        y = channel.y(channel.levels[net])
        canvas.box("met1", left, y - TRACK / 2, right, y + TRACK / 2)
        pads = sorted(pin.x for pin in channel.pins if pin.net == net)
        for start, stop in merged_pads(pads):
            canvas.box("met1", start, y - PAD[0] / 2, stop, y + PAD[0] / 2)

    # risers of one net from both sides may meet on their track, where they share a cut
    # and the gap between them is filled
    last = {}
    for pin in sorted(channel.pins, key=lambda pin: (pin.net, pin.layer, pin.x)):
        y = channel.y(channel.levels[pin.net])
        low, high = sorted((pin.start, y))
        before = last.get((pin.net, pin.layer))
        last[(pin.net, pin.layer)] = pin.x
        if pin.layer == "met2":
            if before is None or pin.x - before >= t.VIA + t.VIA_SPACE:
                canvas.box("via", pin.x - t.VIA / 2, y - t.VIA / 2, pin.x + t.VIA / 2, y + t.VIA / 2)
            canvas.box("met2", pin.x - PAD[0] / 2, y - PAD[1] / 2, pin.x + PAD[0] / 2, y + PAD[1] / 2)
            if before is not None and 1e-9 < pin.x - before < APART["met2"][0]:
                canvas.box("met2", before, y - PAD[1] / 2, pin.x, y + PAD[1] / 2)
            if high - low > 1e-9:
                canvas.box("met2", pin.x - COLUMN / 2, low, pin.x + COLUMN / 2, high)
        else:
            if before is None or pin.x - before >= t.MCON + t.MCON_SPACE:
                canvas.box("mcon", pin.x - t.MCON / 2, y - t.MCON / 2, pin.x + t.MCON / 2, y + t.MCON / 2)
            if before is not None and 1e-9 < pin.x - before < max(APART["li"][0], t.MCON + t.MCON_SPACE):
                canvas.box("li", before, y - t.MCON / 2, pin.x, y + t.MCON / 2)
            if pin.side == "below":
                low, high = pin.start, snap(y + t.MCON / 2)
            else:
                low, high = snap(y - t.MCON / 2), pin.start
            canvas.box("li", pin.x - t.LI_WIDTH / 2, low, pin.x + t.LI_WIDTH / 2, high)


def merged_pads(xs):
    """Pad extents along a track, pads closer than met1's spacing joined into one."""
    pads = []
    for x in xs:
        start, stop = snap(x - PAD[1] / 2), snap(x + PAD[1] / 2)
        if pads and start - pads[-1][1] < t.MET1_SPACE:
            pads[-1] = (pads[-1][0], max(pads[-1][1], stop))
        else:
            pads.append((start, stop))
    return pads
