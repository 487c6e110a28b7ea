"""Crossovers that swap a pair of tracks on the axis, and the order of their levels."""

import itertools

from . import tech as t
from .channel import TRACK
from .mos import snap
from .strips import COLUMN, PAD

CROSSOVER = 0.52  # x of the via stacks at a crossover's ends either side of the axis
JOG = 0.14  # x of the two nets' rises between levels either side of the axis
CROSSOVER_REACH = snap(CROSSOVER + PAD[1] / 2)  # half the width of a crossover
ZONE = 1.30  # risers in a channel with crossovers keep this far from the axis
PASS = 2.5  # other risers this close to the axis end before they pass the crossovers
GUARD = 1.5  # tracks on the levels beside the crossovers keep this far from the axis
MARGIN = 1  # levels on either side of the crossovers with no track near the axis


def block_options(crossing, beside=None):
    """Blocks of crossing nets, each as offsets from its first level, in order of preference.

    The first options stack the pairs from the last listed up, one level apart, each either way
    up, so that the pair listed first lies nearest the row above; with beside, only those where
    the two nets of beside, or both their partners, meet. The other stacks follow, in either
    order, each pair either way up, with one or two levels from one net of a pair to the other
    and from one pair to the next, most compact first. After those, each pair stands in a block
    of its own, which lets other tracks run between the pairs.
    """
    if not crossing:
        return [[]]
    preferred = [[option] for option in preferred_stacks(crossing, beside)]
    single = [[{low: 0, high: gap} for gap in (1, 2) for low, high in ((own, other), (other, own))]
              for own, other in crossing]
    stacked = [[option] for option in stacked_options(crossing) if [option] not in preferred]
    return preferred + stacked + [list(blocks) for blocks in itertools.product(*single)]


def preferred_stacks(crossing, beside=None):
    """The pairs from the last listed up, one level apart, each either way up, and where they
    meet the nets of beside or both their partners."""
    partner = {}
    for own, other in crossing:
        partner[own], partner[other] = other, own
    wanted = []
    if beside and set(beside) <= set(partner):
        first, second = beside
        wanted = [{first, second}, {partner[first], partner[second]}]

    stacks = []
    for flips in itertools.product((False, True), repeat=len(crossing)):
        offsets = {}
        for position, ((own, other), flip) in enumerate(zip(reversed(crossing), flips)):
            low, high = (other, own) if flip else (own, other)
            offsets[low], offsets[high] = 2 * position, 2 * position + 1
        at = {level: net for net, level in offsets.items()}
        meetings = [{at[level], at[level + 1]} for level in range(1, 2 * len(crossing) - 1, 2)]
        if not wanted or all(meeting in wanted for meeting in meetings):
            stacks.append(offsets)
    return stacks


def stacked_options(crossing):
    options = []
    count = len(crossing)
    for order in itertools.permutations(range(count)):
        for flips in itertools.product((False, True), repeat=count):
            for inner in itertools.product((1, 2), repeat=count):
                for between in itertools.product((1, 2), repeat=count - 1):
                    offsets = {}
                    level = 0
                    for position, index in enumerate(order):
                        own, other = crossing[index]
                        low, high = (other, own) if flips[index] != (position % 2 == 1) else (own, other)
                        offsets[low] = level
                        offsets[high] = level + inner[position]
                        level += inner[position] + (between[position] if position < count - 1 else 0)
                    options.append((level, sum(flips), order, flips, inner, between, offsets))
    options.sort(key=lambda option: option[:-1])
    return [option[-1] for option in options]


def draw_crossover(canvas, number, low, high, mirrored=False):
    """Pair number (from the bottom) crosses between levels low and high.

    The net on the lower level at the left rises at x = JOG to the upper level at the right, and
    the other net takes the mirror image of that path, falling at x = -JOG. Both paths are met1
    and met2 at once and end in via stacks, except on the lower level between the two rises,
    where the first net runs on met2 over the second on met1. Mirrored, the net on the upper
    level at the left takes met2 there instead. Every other pair from the lowest is drawn
    turned about, so that of two stacked pairs this stretch faces the other pair and not a row.
    """
    d, e = CROSSOVER, JOG
    turned = number % 2 == 0
    middle = (low + high) / 2
    clear = COLUMN / 2 + max(t.MET1_SPACE, t.MET2_SPACE)

    def box(layer, x0, y0, x1, y1):
        if turned:
            x0, y0, x1, y1 = -x1, 2 * middle - y1, -x0, 2 * middle - y0
        if mirrored:
            x0, x1 = -x1, -x0
        canvas.box(layer, snap(x0), snap(y0), snap(x1), snap(y1))

    # via stacks at the four ends
    for x in (-d, d):
        for y in (low, high):
            for layer in ("met1", "met2"):
                box(layer, x - PAD[1] / 2, y - PAD[0] / 2, x + PAD[1] / 2, y + PAD[0] / 2)
            box("via", x - t.VIA / 2, y - t.VIA / 2, x + t.VIA / 2, y + t.VIA / 2)

    # net from the lower level at the left, on met2 under the axis
    box("met2", -d, low - COLUMN / 2, e + COLUMN / 2, low + COLUMN / 2)
    box("met1", -d, low - TRACK / 2, -e - clear, low + TRACK / 2)
    for layer, bottom in (("met2", low - COLUMN / 2), ("met1", low + clear)):
        box(layer, e - COLUMN / 2, bottom, e + COLUMN / 2, high + COLUMN / 2)
        box(layer, e - COLUMN / 2, high - COLUMN / 2, d, high + COLUMN / 2)

    # net from the upper level at the left, on met1 under the axis
    box("met1", -e - TRACK / 2, low - TRACK / 2, d, low + TRACK / 2)
    box("met2", e + clear, low - COLUMN / 2, d, low + COLUMN / 2)
    for layer, bottom in (("met1", low - TRACK / 2), ("met2", low + clear)):
        box(layer, -e - COLUMN / 2, bottom, -e + COLUMN / 2, high + COLUMN / 2)
        box(layer, -d, high - COLUMN / 2, -e + COLUMN / 2, high + COLUMN / 2)
