"""LEF abstracts of drawn cells: size, pins on their labelled metal and obstructions."""

import klayout.db as kdb

from .tech import DBU, LAYERS

ROUTING = (("li", "li1"), ("met1", "met1"), ("met2", "met2"), ("met3", "met3"))
LABELS = {"li.label": "li", "met1.label": "met1", "met2.label": "met2"}


def pin_shapes(layout, cell):
    """For each label, the merged metal shape under it: {net: [(lef layer, box)]}."""
    pins = {}
    for label_layer, metal in LABELS.items():
        labels = layout.find_layer(*LAYERS[label_layer])
        if labels is None:
            continue
        region = kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[metal]))).merged()
        lef_layer = dict(ROUTING)[metal]
        for shape in cell.shapes(labels).each():
            if not shape.is_text():
                continue
            point = kdb.Point(shape.text.x, shape.text.y)
            hits = [polygon for polygon in region.each() if polygon.inside(point)]
            if not hits:
                raise ValueError(f"{cell.name}: label {shape.text.string} lies on no {metal}")
            for polygon in hits:
                boxes = kdb.Region(polygon).decompose_trapezoids_to_region()
                for box in boxes.each():
                    pins.setdefault(shape.text.string, []).append((lef_layer, box.bbox()))
    return pins


def write_lef(layout, cell, path, directions=None):
    directions = directions or {}
    box = cell.bbox()
    width, height = box.width() * DBU, box.height() * DBU
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {cell.name}", "  CLASS BLOCK ;", "  ORIGIN 0 0 ;",
             f"  SIZE {width:.3f} BY {height:.3f} ;"]
    for net, shapes in sorted(pin_shapes(layout, cell).items()):
        use = {"vdd": "POWER", "vss": "GROUND"}.get(net, "SIGNAL")
        lines += [f"  PIN {net}", f"    DIRECTION {directions.get(net, 'INOUT')} ;", f"    USE {use} ;",
                  "    PORT"]
        for layer, rect in shapes:
            lines += [f"      LAYER {layer} ;", "        RECT " + coordinates(rect) + " ;"]
        lines += ["    END", f"  END {net}"]
    lines.append("  OBS")
    for name, lef_layer in ROUTING:
        index = layout.find_layer(*LAYERS[name])
        if index is None:
            continue
        extent = kdb.Region(cell.begin_shapes_rec(index)).bbox()
        if extent.empty():
            continue
        lines += [f"    LAYER {lef_layer} ;", "      RECT " + coordinates(extent) + " ;"]
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY", ""]
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines))


def coordinates(box):
    return " ".join(f"{value * DBU:.3f}" for value in (box.left, box.bottom, box.right, box.top))
