"""Rows of transistors whose fingers share source and drain columns in diffusion strips.

A row is drawn in its own coordinates, diffusion from y = 0 up to each device's width, the
gate heads above the tallest device and the tap with its rail below. Its x runs up to the
cell's axis at x = 0, so a row holds the left half of a mirrored cell.
"""

from dataclasses import dataclass, field

from . import tech as t
from .mos import TAP, draw_tap, snap, stack

RAILS = {"nfet": "vss", "pfet": "vdd"}
CONTACT = t.LICON_TO_GATE + 0.005  # diffusion contact to gate
END = CONTACT + t.LICON + t.LICON_DIFF_ENCLOSURE  # strip end to its first gate
SHARED = 2 * CONTACT + t.LICON
# a shared column between a wide and a narrow device keeps its contacts in the wide device's
# diffusion, which stops clear of the narrow gate's poly
JOG_DIFF = CONTACT + t.LICON + 0.04
JOG = JOG_DIFF + t.POLY_TO_DIFF
HEAD = t.LICON + 2 * 0.05  # poly head width at a gate contact
HEAD_GAP = 0.20  # tallest diffusion to the poly heads, clear of the contact columns' li
HEAD_POLY = t.LICON + 2 * 0.08
PAD = (2 * t.VIA_ENCLOSURE + t.VIA, 2 * t.VIA_END + t.VIA)  # via pads, across and along a wire
BAR = (-0.46, -0.20)  # met1 bar under the diffusion
COLUMN = 0.14  # met2 column width between its pads


@dataclass
class Finger:
    device: object
    net: str
    left: float = 0.0

    @property
    def length(self):
        return self.device.length

    @property
    def width(self):
        return self.device.width

    @property
    def right(self):
        return snap(self.left + self.device.length)

    @property
    def centre(self):
        return snap(self.left + self.device.length / 2)


@dataclass
class Column:
    net: str
    height: float
    x: float = 0.0
    link: str = "none"  # rail, bar, pin or none
    faces: list = field(default_factory=list)  # sides with a riser, front or back

    def licons(self):
        return stack(self.height, t.LICON, t.LICON_SPACE, t.LICON_DIFF_ENCLOSURE)

    def contact_span(self):
        count, offset = self.licons()
        return offset, snap(offset + count * t.LICON + (count - 1) * t.LICON_SPACE)

    def pad_y(self, side):
        bottom, top = self.contact_span()
        if len(self.faces) == 2 and top - bottom - t.LICON < PAD[1] + t.MET2_SPACE:
            return snap((bottom + top) / 2)
        return snap(top - t.LICON / 2) if side == "front" else snap(bottom + t.LICON / 2)


@dataclass
class Strip:
    columns: list = field(default_factory=list)
    fingers: list = field(default_factory=list)
    left: float = 0.0
    right: float = 0.0
    axis: bool = False  # the strip ends in a column on the axis

    @property
    def head_y(self):
        """Bottom of the strip's poly heads, just above its tallest device, so that narrow strips
        carry short poly fingers and reach their tracks on li."""
        return snap(max(finger.width for finger in self.fingers) + HEAD_GAP)


@dataclass
class Head:
    net: str
    fingers: list
    axis: bool
    strip: int
    contact: float = None


@dataclass
class Row:
    kind: str
    front: str  # up or down
    strips: list
    extra: list = field(default_factory=list)  # space added on the axis side of each strip
    heads: list = field(default_factory=list)
    bars: dict = field(default_factory=dict)

    @property
    def rail(self):
        return RAILS[self.kind]

    @property
    def tallest(self):
        return max(finger.width for strip in self.strips for finger in strip.fingers)

    @property
    def head_y(self):
        return max(strip.head_y for strip in self.strips)

    @property
    def columns(self):
        return [column for strip in self.strips for column in strip.columns]

    @property
    def fingers(self):
        return [finger for strip in self.strips for finger in strip.fingers]


def finger_nets(device, fingers, flipped):
    first, second = (device.source, device.drain) if flipped else (device.drain, device.source)
    return [first if index % 2 == 0 else second for index in range(fingers + 1)]


def orientations(entries, axis_net_ok=None):
    """Flips of each (device, fingers) in order that break the fewest strips.

    axis_net_ok(net) says whether the last entry may end on that net, which then lies on the axis.
    """
    if not entries:
        return []
    costs = []
    for index, (device, fingers) in enumerate(entries):
        row = {}
        for flipped in (False, True):
            nets = finger_nets(device, fingers, flipped)
            if index == len(entries) - 1 and axis_net_ok is not None and not axis_net_ok(nets[-1]):
                continue
            if index == 0:
                row[flipped] = (0, None)
                continue
            options = []
            for before, (cost, _) in costs[-1].items():
                previous = finger_nets(*entries[index - 1], before)
                options.append((cost + (previous[-1] != nets[0]), before))
            if options:
                row[flipped] = min(options, key=lambda option: (option[0], option[1]))
        if not row:
            raise ValueError(f"{entries[index][0].name} can put no allowed net on the axis")
        costs.append(row)
    flipped = min(costs[-1], key=lambda key: (costs[-1][key][0], key))
    chosen = [flipped]
    for index in range(len(entries) - 1, 0, -1):
        flipped = costs[index][flipped][1]
        chosen.append(flipped)
    return chosen[::-1]


def build_strips(entries, flips, axis):
    """Strips of the entries with their flips; consecutive devices share a column where they can."""
    strips = []
    for index, ((device, fingers), flipped) in enumerate(zip(entries, flips)):
        nets = finger_nets(device, fingers, flipped)
        if strips and strips[-1].columns[-1].net == nets[0]:
            strip = strips[-1]
            strip.columns[-1].height = max(strip.columns[-1].height, device.width)
        else:
            strip = Strip()
            strips.append(strip)
            strip.columns.append(Column(nets[0], device.width))
        for net in nets[1:]:
            strip.fingers.append(Finger(device, device.gate))
            strip.columns.append(Column(net, device.width))
        if axis and index == len(entries) - 1:
            strip.axis = True
    return strips


def overhang(finger):
    return max(0.0, (HEAD - finger.length) / 2)


def region(left, right):
    """Width of the shared column between two fingers."""
    width = SHARED if left.width == right.width else JOG
    if left.net != right.net:
        width = max(width, t.POLY_SPACE + overhang(left) + overhang(right))
    return snap(width)


def place(row):
    """x of every finger and column, the axis at 0, with row.extra[i] added beside strip i."""
    x = 0.0
    for index, strip in enumerate(row.strips):
        if index:
            x = snap(x + t.DIFF_SPACE + row.extra[index - 1])
        strip.left = x
        strip.columns[0].x = snap(x + END / 2)
        x = snap(x + END)
        for position, finger in enumerate(strip.fingers):
            finger.left = x
            x = finger.right
            column = strip.columns[position + 1]
            if position + 1 < len(strip.fingers):
                following = strip.fingers[position + 1]
                width = region(finger, following)
                if finger.width > following.width:
                    column.x = snap(x + END / 2)
                elif finger.width < following.width:
                    column.x = snap(x + width - END / 2)
                else:
                    column.x = snap(x + width / 2)
                x = snap(x + width)
            elif strip.axis:
                column.x = snap(x + END / 2 + row.extra[index])
                x = column.x
            else:
                column.x = snap(x + END / 2)
                x = snap(x + END)
        strip.right = x
    last = row.strips[-1]
    axis = last.right if last.axis else snap(last.right + t.DIFF_SPACE / 2 + row.extra[-1])
    for strip in row.strips:
        strip.left = snap(strip.left - axis)
        strip.right = snap(strip.right - axis)
        for finger in strip.fingers:
            finger.left = snap(finger.left - axis)
        for column in strip.columns:
            column.x = snap(column.x - axis)


def find_heads(row):
    """Runs of neighbouring fingers on one gate net, each under one poly head."""
    row.heads = []
    for index, strip in enumerate(row.strips):
        run = []
        for finger in strip.fingers:
            if run and run[-1].net != finger.net:
                row.heads.append(Head(run[0].net, run, False, index))
                run = []
            run.append(finger)
        row.heads.append(Head(run[0].net, run, strip.axis, index))
    return row.heads


def choose_contacts(row, needed):
    """The finger under each needed gate contact: the outermost of a head that reaches the axis."""
    for head in row.heads:
        head.contact = None
        if head.net not in needed:
            continue
        finger = head.fingers[0] if head.axis else head.fingers[(len(head.fingers) - 1) // 2]
        head.contact = finger.centre


def diffusion_boxes(strip):
    """(left, right, height) of each finger's diffusion; a narrow finger's box reaches under the
    wide neighbour's contacts only as far as the wide one's own box."""
    boxes = []
    for index, finger in enumerate(strip.fingers):
        if index == 0:
            left = strip.left
        else:
            before = strip.fingers[index - 1]
            left = before.right if before.width >= finger.width else snap(finger.left - JOG_DIFF)
        if index == len(strip.fingers) - 1:
            right = 0.0 if strip.axis else strip.right
        else:
            after = strip.fingers[index + 1]
            right = after.left if after.width >= finger.width else snap(finger.right + JOG_DIFF)
        boxes.append((left, right, finger.width))
    return boxes


def draw_row(canvas, row):
    """Devices, contacts, heads and bars of one row's left half into canvas (row coordinates)."""

    # diffusion and gates
    for strip in row.strips:
        for left, right, height in diffusion_boxes(strip):
            canvas.box("diff", left, 0, right, height)
        for finger in strip.fingers:
            canvas.box("poly", finger.left, -t.POLY_ENDCAP, finger.right, strip.head_y)

    # poly heads and gate contacts
    for head in row.heads:
        head_y = row.strips[head.strip].head_y
        left = head.fingers[0].left
        right = 0.0 if head.axis else head.fingers[-1].right
        if head.contact is not None:
            left = min(left, snap(head.contact - HEAD / 2))
            right = max(right, snap(head.contact + HEAD / 2))
        canvas.box("poly", left, head_y, right, head_y + HEAD_POLY)
        if head.contact is not None:
            x = head.contact
            canvas.box("licon", x - t.LICON / 2, head_y + 0.08, x + t.LICON / 2, head_y + 0.08 + t.LICON)
            canvas.box("li", x - t.LICON / 2, head_y, x + t.LICON / 2, head_y + HEAD_POLY)
    for index, strip in enumerate(row.strips):
        contacts = [head.contact for head in row.heads if head.strip == index and head.contact is not None]
        if contacts:
            bottom = strip.head_y + 0.08 - t.NPC_ENCLOSURE
            right = 0.0 if strip.axis else max(contacts) + t.LICON / 2 + t.NPC_ENCLOSURE
            canvas.box("npc", min(contacts) - t.LICON / 2 - t.NPC_ENCLOSURE, bottom,
                       right, bottom + t.LICON + 2 * t.NPC_ENCLOSURE)

    # source and drain columns
    for column in row.columns:
        draw_column(canvas, column)

    # bars under the diffusion
    for net, (left, right) in row.bars.items():
        canvas.box("met1", left, BAR[0], right, BAR[1])


def draw_base(canvas, row, half_width):
    """Tap, rail, implant and well of one row across the whole cell."""
    draw_tap(canvas, row.kind, -half_width, half_width, well=False)
    canvas.box("nsdm" if row.kind == "nfet" else "psdm", -half_width - t.IMPLANT_ENCLOSURE, -t.IMPLANT_ENCLOSURE,
               half_width + t.IMPLANT_ENCLOSURE, row.tallest + t.IMPLANT_ENCLOSURE)
    if row.kind == "pfet":
        canvas.box("nwell", -half_width - t.NWELL_ENCLOSURE, TAP[0] - t.NWELL_ENCLOSURE,
                   half_width + t.NWELL_ENCLOSURE, row.tallest + t.NWELL_ENCLOSURE)


def draw_column(canvas, column):
    x = column.x
    bottom, top = column.contact_span()
    count, _ = column.licons()
    for index in range(count):
        y = snap(bottom + index * (t.LICON + t.LICON_SPACE))
        canvas.box("licon", x - t.LICON / 2, y, x + t.LICON / 2, y + t.LICON)
    li_bottom = snap(bottom - 0.08)
    if column.link == "rail":
        li_bottom = snap((TAP[0] + TAP[1]) / 2)
    elif column.link == "bar":
        li_bottom = BAR[0]
        y = snap((BAR[0] + BAR[1]) / 2)
        canvas.box("mcon", x - t.MCON / 2, y - t.MCON / 2, x + t.MCON / 2, y + t.MCON / 2)
    canvas.box("li", x - t.LICON / 2, li_bottom, x + t.LICON / 2, top + 0.08)
    for y in sorted({column.pad_y(face) for face in column.faces}):
        draw_stack(canvas, x, y)


def draw_stack(canvas, x, y):
    """mcon, met1 pad, via and met2 pad, the pads long along y."""
    canvas.box("mcon", x - t.MCON / 2, y - t.MCON / 2, x + t.MCON / 2, y + t.MCON / 2)
    canvas.box("met1", x - PAD[0] / 2, y - PAD[1] / 2, x + PAD[0] / 2, y + PAD[1] / 2)
    canvas.box("via", x - t.VIA / 2, y - t.VIA / 2, x + t.VIA / 2, y + t.VIA / 2)
    canvas.box("met2", x - PAD[0] / 2, y - PAD[1] / 2, x + PAD[0] / 2, y + PAD[1] / 2)


def front_extent(row):
    """Highest metal of the row's front pads, in row coordinates."""
    tops = [column.pad_y("front") + PAD[1] / 2 for column in row.columns if "front" in column.faces]
    return snap(max(tops, default=row.tallest))
