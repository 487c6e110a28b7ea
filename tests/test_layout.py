import re
from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import pytest

from bagrel.circuits import Device
from bagrel.circuits.latch import latch_cell
from bagrel.layout.build import write_layout
from bagrel.layout.canvas import Canvas, new_layout
from bagrel.layout.channel import Conflict, Pin, assign_levels, find_cycle, riser_constraints
from bagrel.layout.latch import draw_latch
from bagrel.layout.mos import draw_device
from bagrel.layout.strips import JOG, SHARED, Row, build_strips, diffusion_boxes, orientations, place
from bagrel.layout.tech import LAYERS, POLY_TO_DIFF
from bagrel.netlist import write_netlist
from bagrel.sizing import load_sizing

ROOT = Path(__file__).resolve().parents[1]


def region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(index)).merged()


def gates(layout, cell):
    """(W, L) in um of every gate: poly over diffusion, W along y."""
    found = []
    for polygon in (region(layout, cell, "poly") & region(layout, cell, "diff")).each():
        box = polygon.bbox()
        found.append((round(box.height() * layout.dbu, 3), round(box.width() * layout.dbu, 3)))
    return sorted(found)


@pytest.mark.parametrize("kind, width, length, fingers", [
    ("nfet", 0.42, 0.15, 1),
    ("nfet", 1.0, 0.3, 3),
    ("pfet", 0.84, 0.15, 2),
    ("pfet", 0.5, 1.0, 4),
])
def test_device_fingers_and_size(kind, width, length, fingers):
    layout = new_layout()
    cell = layout.create_cell("device")
    draw_device(Canvas(layout, cell), kind, width, length, fingers)
    assert gates(layout, cell) == [(width, length)] * fingers
    well = region(layout, cell, "nwell")
    assert (not well.is_empty()) == (kind == "pfet")
    assert not region(layout, cell, "tap").is_empty()


@pytest.mark.parametrize("width, length", [(0.41, 0.15), (0.42, 0.14)])
def test_device_below_minimum_fails(width, length):
    layout = new_layout()
    cell = layout.create_cell("device")
    with pytest.raises(ValueError, match="minimum"):
        draw_device(Canvas(layout, cell), "nfet", width, length, 1)


def netlist_gates(path):
    found = []
    for line in Path(path).read_text().splitlines():
        if not line.upper().startswith("X"):
            continue
        width = float(re.search(r"\bW=([\d.]+)", line, re.I).group(1))
        length = float(re.search(r"\bL=([\d.]+)", line, re.I).group(1))
        multiple = re.search(r"\bm=(\d+)", line, re.I)
        found += [(width, length)] * (int(multiple.group(1)) if multiple else 1)
    return sorted(found)


@pytest.fixture(scope="module")
def latch(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latch")
    cell = latch_cell(load_sizing(ROOT / "design/flash4.sizing.json")["latch"])
    gds, lef = write_layout(cell, folder, folder)
    netlist = folder / "flash4_latch.spice"
    write_netlist(cell, netlist, kit="sky130")
    layout = kdb.Layout()
    layout.read(str(gds))
    return cell, layout, layout.top_cell(), netlist, lef


def test_latch_gates_match_netlist(latch):
    cell, layout, top, netlist, _ = latch
    assert gates(layout, top) == netlist_gates(netlist)
    assert len(gates(layout, top)) == sum(device.fingers for device in cell.devices)


def test_latch_ports_labelled_on_metal(latch):
    cell, layout, top, _, _ = latch
    metal = region(layout, top, "met1")
    labels = {}
    for shape in top.shapes(layout.find_layer(*LAYERS["met1.label"])).each():
        labels[shape.text.string] = kdb.Point(shape.text.x, shape.text.y)
    assert sorted(labels) == sorted(cell.ports)
    for name, point in labels.items():
        assert any(polygon.inside(point) for polygon in metal.each()), name


def test_latch_lef_pins_and_size(latch):
    cell, layout, top, _, lef = latch
    text = lef.read_text()
    assert sorted(re.findall(r"^  PIN (\S+)", text, re.M)) == sorted(cell.ports)
    width, height = map(float, re.search(r"SIZE ([\d.]+) BY ([\d.]+)", text).groups())
    box = top.bbox()
    assert (width, height) == (round(box.width() * layout.dbu, 3), round(box.height() * layout.dbu, 3))


def test_unknown_kit_fails(tmp_path):
    cell = latch_cell(load_sizing(ROOT / "design/flash4.sizing.json")["latch"])
    with pytest.raises(ValueError, match="nokit"):
        write_layout(cell, tmp_path, tmp_path, kit="nokit")


def test_latch_with_bridged_isolation_switches_is_drawn(latch):
    cell = latch[0]
    merged = {"xp": "lp", "xn": "ln"}
    devices = tuple(replace(device, drain=merged.get(device.drain, device.drain),
                            source=merged.get(device.source, device.source)) for device in cell.devices)
    layout, top = draw_latch(replace(cell, devices=devices))
    assert len(gates(layout, top)) == sum(device.fingers for device in cell.devices)


def device(name, drain, gate, source, width=1.0, length=0.15, fingers=1):
    return Device(name, "nfet", drain, gate, source, "vss", width, length, fingers)


@pytest.mark.parametrize("first, second", [
    (device("ma", "a", "g", "b"), device("mb", "c", "h", "b")),
    (device("mb", "c", "h", "b"), device("ma", "a", "g", "b")),
])
def test_neighbours_on_one_net_share_a_column(first, second):
    entries = [(first, 1), (second, 1)]
    strips = build_strips(entries, orientations(entries), axis=False)
    assert len(strips) == 1
    assert [column.net for column in strips[0].columns][1] == "b"
    assert len(strips[0].columns) == 3


def test_neighbours_without_a_common_net_stand_in_strips_of_their_own():
    entries = [(device("ma", "a", "g", "b"), 1), (device("mb", "c", "h", "d"), 1)]
    assert len(build_strips(entries, orientations(entries), axis=False)) == 2


def test_axis_column_takes_an_allowed_net():
    entries = [(device("ma", "a", "g", "vss", fingers=2), 1)]
    flips = orientations(entries, axis_net_ok=lambda net: net == "vss")
    strips = build_strips(entries, flips, axis=True)
    assert strips[0].columns[-1].net == "vss"
    with pytest.raises(ValueError, match="no allowed net on the axis"):
        orientations(entries, axis_net_ok=lambda net: False)


@pytest.mark.parametrize("widths", [(2.0, 0.42), (0.42, 2.0)])
def test_shared_column_between_unequal_widths_keeps_the_narrow_gate_clear(widths):
    entries = [(device("ma", "a", "g", "b", width=widths[0]), 1), (device("mb", "b", "h", "c", width=widths[1]), 1)]
    row = Row("nfet", "up", build_strips(entries, orientations(entries), axis=False))
    row.extra = [0.0]
    place(row)
    strip = row.strips[0]
    left, right = strip.fingers
    assert right.left - left.right == pytest.approx(JOG)
    wide, narrow = (0, 1) if widths[0] > widths[1] else (1, 0)
    box = diffusion_boxes(strip)[wide]
    gap = right.left - box[1] if wide == 0 else box[0] - left.right
    assert gap >= POLY_TO_DIFF - 1e-9


def test_shared_column_between_equal_widths_is_the_plain_one():
    entries = [(device("ma", "a", "g", "b"), 1), (device("mb", "b", "g", "c"), 1)]
    row = Row("nfet", "up", build_strips(entries, orientations(entries), axis=False))
    row.extra = [0.0]
    place(row)
    left, right = row.strips[0].fingers
    assert right.left - left.right == pytest.approx(SHARED)


def pin(net, x, side, layer="met2"):
    return Pin(net, x, layer, side, 0 if side == "below" else 1, 0, 0)


@pytest.mark.parametrize("spans", [
    {"a": (0.0, 2.0), "b": (1.0, 3.0), "c": (2.5, 4.0)},
    {"c": (2.5, 4.0), "b": (1.0, 3.0), "a": (0.0, 2.0)},
])
def test_tracks_never_overlap(spans):
    levels, count = assign_levels(spans, {})
    assert count == 2
    assert levels["a"] != levels["b"]
    assert levels["b"] != levels["c"]
    assert levels["a"] == levels["c"]


def test_tracks_keep_metal_spacing():
    levels, count = assign_levels({"a": (0.0, 1.0), "b": (1.1, 2.0)}, {})
    assert count == 2
    levels, count = assign_levels({"a": (0.0, 1.0), "b": (1.14, 2.0)}, {})
    assert count == 1


@pytest.mark.parametrize("low, high", [("a", "b"), ("b", "a")])
def test_risers_from_both_sides_order_their_tracks(low, high):
    pins = [pin(low, 1.0, "below"), pin(high, 1.2, "above")]
    spans = {"a": (0.0, 1.5), "b": (0.5, 2.0)}
    below = riser_constraints(pins)
    assert set(below) == {high} and set(below[high]) == {low}
    levels, count = assign_levels(spans, below, pins=pins)
    assert levels[high] >= levels[low] + 2


def test_risers_apart_or_on_other_layers_or_nets_leave_tracks_free():
    assert riser_constraints([pin("a", 1.0, "below"), pin("b", 1.4, "above")]) == {}
    assert riser_constraints([pin("a", 1.0, "below"), pin("b", 1.1, "above", "li")]) == {}
    assert riser_constraints([pin("a", 1.0, "below"), pin("a", 1.1, "above")]) == {}
    below = riser_constraints([pin("a", 1.0, "below", "li"), pin("b", 1.3, "above", "li")])
    assert below["b"]["a"][0] == 1


def test_risers_that_need_both_orders_fail():
    pins = [pin("a", 1.0, "below"), pin("b", 1.1, "above"), pin("b", 3.0, "below"), pin("a", 3.1, "above")]
    below = riser_constraints(pins)
    assert find_cycle(below, []) is not None
    with pytest.raises(Conflict, match="both orders"):
        assign_levels({"a": (0.0, 3.5), "b": (0.5, 3.5)}, below)


def test_find_cycle_is_none_without_one():
    assert find_cycle(riser_constraints([pin("a", 1.0, "below"), pin("b", 1.1, "above")]), []) is None


@pytest.mark.parametrize("span, beside", [((-3.0, -0.2), False), ((-3.0, -2.0), True)])
def test_only_tracks_clear_of_the_axis_run_beside_the_crossing_block(span, beside):
    spans = {"p": (-2.0, -0.24), "n": (-2.0, -0.24), "other": span}
    levels, count = assign_levels(spans, {}, [{"p": 0, "n": 1}], guard=1.0, margin=1)
    next_to = levels["other"] in (levels["p"] - 1, levels["n"] + 1)
    assert next_to == beside or levels["other"] in (levels["p"], levels["n"]) and beside
    assert levels["n"] == levels["p"] + 1


def test_crossing_nets_whose_risers_need_the_other_order_fail():
    pins = [pin("n", 1.0, "below"), pin("p", 1.1, "above")]
    with pytest.raises(Conflict, match="crossing nets"):
        assign_levels({"p": (0.0, 2.0), "n": (0.0, 2.0)}, riser_constraints(pins), [{"p": 0, "n": 1}])


def test_a_track_moves_towards_its_risers():
    pins = [pin("a", 0.5, "above"), pin("b", 2.5, "below"), pin("c", 4.5, "below")]
    spans = {"a": (0.0, 1.0), "b": (0.0, 3.0), "c": (4.0, 5.0)}
    levels, count = assign_levels(spans, {}, pins=pins)
    assert count == 2
    assert levels["a"] == 1 and levels["b"] == 0 and levels["c"] == 0
