import klayout.db as kdb

from .tech import DBU, LAYERS


def to_dbu(value):
    return int(round(value / DBU))


class Canvas:
    """Rectangles in um into one cell, placed at an origin and optionally mirrored about y."""

    def __init__(self, layout, cell, x=0.0, y=0.0, mirror=False):
        self.layout = layout
        self.cell = cell
        self.x = x
        self.y = y
        self.mirror = mirror

    def moved(self, x=0.0, y=0.0, mirror=False):
        sign = -1 if self.mirror else 1
        return Canvas(self.layout, self.cell, self.x + x, self.y + sign * y, self.mirror != mirror)

    def place(self, x, y):
        return (self.x + x, self.y + (-y if self.mirror else y))

    def rect(self, x0, y0, x1, y1):
        """The rectangle in this canvas's parent coordinates."""
        ax0, ay0 = self.place(x0, y0)
        ax1, ay1 = self.place(x1, y1)
        return (min(ax0, ax1), min(ay0, ay1), max(ax0, ax1), max(ay0, ay1))

    def box(self, layer, x0, y0, x1, y1):
        left, bottom, right, top = self.rect(x0, y0, x1, y1)
        if right - left <= 0 or top - bottom <= 0:
            raise ValueError(f"empty {layer} box at ({x0}, {y0}, {x1}, {y1})")
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(
            kdb.Box(to_dbu(left), to_dbu(bottom), to_dbu(right), to_dbu(top)))
        return (left, bottom, right, top)

    def label(self, layer, text, x, y):
        ax, ay = self.place(x, y)
        index = self.layout.layer(*LAYERS[layer])
        self.cell.shapes(index).insert(kdb.Text(text, kdb.Trans(to_dbu(ax), to_dbu(ay))))


def new_layout():
    layout = kdb.Layout()
    layout.dbu = DBU
    return layout
