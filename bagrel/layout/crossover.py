"""Crossovers that swap a pair of tracks on the axis, and the order of their levels."""

import itertools

from . import tech as t
from .channel import REACH, TRACK
from .mos import snap
from .strips import COLUMN, PAD

CROSSOVER = 0.40  # x of a crossover's vias either side of the axis
CROSSOVER_REACH = snap(CROSSOVER + PAD[1] / 2)  # half the width of a crossover
LI_AREA = snap(t.MCON + 2 * 0.08)  # li pad length, for li's least area
ZONE = 1.30  # risers in a channel with crossovers keep this far from the axis
PASS = 2.5  # other risers this close to the axis end before they pass the crossovers
GUARD = 1.5  # tracks on the levels beside the crossovers keep this far from the axis
MARGIN = 1  # levels on either side of the crossovers with no track near the axis


def block_options(crossing):
    """Blocks of crossing nets, each as offsets from its first level, most compact first.

    The pairs first stack in one block, in either order, each either way up, with one or two
    levels from one net of a pair to the other and from one pair to the next. The first option
    puts the first pair's own net lowest and turns every other pair over. After those, each pair
    stands in a block of its own, which lets other tracks run between the pairs.
    """
    if not crossing:
        return [[]]
    single = [[{low: 0, high: gap} for gap in (1, 2) for low, high in ((own, other), (other, own))]
              for own, other in crossing]
    stacked = [[option] for option in stacked_options(crossing)]
    return stacked + [list(blocks) for blocks in itertools.product(*single)]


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


def draw_crossover(canvas, number, low, high):
    """Pair number (from the bottom) crosses between levels low and high: the net on the lower
    level at the left leaves on the upper level at the right and the other way round. One net
    takes met2, the other met1 through the axis, and the pairs alternate so that neighbouring
    pairs stack."""
    d = CROSSOVER
    rising = number % 2 == 0
    start, finish = (low, high) if rising else (high, low)
    other_start, other_finish = (high, low) if rising else (low, high)

    # met2 net, from start at the left to finish at the right
    for x, y in ((-d, start), (d, finish)):
        canvas.box("met1", x - PAD[1] / 2, y - PAD[0] / 2, x + PAD[1] / 2, y + PAD[0] / 2)
        canvas.box("via", x - t.VIA / 2, y - t.VIA / 2, x + t.VIA / 2, y + t.VIA / 2)
    canvas.box("met2", -d - PAD[0] / 2, start - PAD[1] / 2, -d + PAD[0] / 2, start + PAD[1] / 2)
    bottom, top = sorted((start, finish))
    canvas.box("met2", -d - COLUMN / 2, bottom - COLUMN / 2, -d + COLUMN / 2, top + COLUMN / 2)
    canvas.box("met2", -d - COLUMN / 2, finish - COLUMN / 2, d, finish + COLUMN / 2)
    canvas.box("met2", d - PAD[1] / 2, finish - PAD[0] / 2, d + PAD[1] / 2, finish + PAD[0] / 2)

    # met1 net through the axis
    end = snap(-d + REACH)
    canvas.box("met1", end, other_start - TRACK / 2, TRACK / 2, other_start + TRACK / 2)
    canvas.box("met1", -TRACK / 2, bottom - TRACK / 2, TRACK / 2, top + TRACK / 2)
    canvas.box("met1", -TRACK / 2, other_finish - TRACK / 2, -end, other_finish + TRACK / 2)

    # the met1 net takes a pad where the met2 net's first via lies in the mirror image, with a
    # via and met2 on the lowest pair and li on the others; each brought that pair's couplings
    # to the rails and clocks within 1% of their mirror images on the extracted latch
    canvas.box("met1", d - PAD[1] / 2, start - PAD[0] / 2, d + PAD[1] / 2, start + PAD[0] / 2)
    if number == 0:
        canvas.box("via", d - t.VIA / 2, start - t.VIA / 2, d + t.VIA / 2, start + t.VIA / 2)
        canvas.box("met2", d - PAD[1] / 2, start - PAD[0] / 2, d + PAD[1] / 2, start + PAD[0] / 2)
    else:
        canvas.box("mcon", d - t.MCON / 2, start - t.MCON / 2, d + t.MCON / 2, start + t.MCON / 2)
        canvas.box("li", d - t.LI_WIDTH / 2, start - LI_AREA / 2, d + t.LI_WIDTH / 2, start + LI_AREA / 2)
