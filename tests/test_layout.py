import re
from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import pytest

from bagrel.circuits import Cell, Device
from bagrel.circuits.latch import latch_cell
from bagrel.layout.build import write_layout
from bagrel.layout.canvas import Canvas, new_layout
from bagrel.layout.mos import draw_device
from bagrel.layout.rows import draw_rows, pack_tracks
from bagrel.layout.tech import LAYERS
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


def small_cell():
    devices = (
        Device("mn", "nfet", "out", "in", "vss", "vss", 0.5, 0.15, 1),
        Device("mp", "pfet", "out", "in", "vdd", "vdd", 1.0, 0.15, 1),
    )
    return Cell("inverter", ("vdd", "vss", "in", "out"), devices)


def test_rows_refuse_a_device_listed_twice():
    with pytest.raises(ValueError, match="exactly once"):
        draw_rows(small_cell(), {"nfet": ["mn", "mn"], "pfet": ["mp"]})


def test_rows_refuse_a_body_off_its_rail():
    cell = small_cell()
    odd = Cell(cell.name, cell.ports, (replace(cell.devices[0], body="out"), cell.devices[1]))
    with pytest.raises(ValueError, match="body"):
        draw_rows(odd, {"nfet": ["mn"], "pfet": ["mp"]})


@pytest.mark.parametrize("spans", [
    {"a": (0.0, 2.0), "b": (1.0, 3.0), "c": (2.5, 4.0)},
    {"c": (2.5, 4.0), "b": (1.0, 3.0), "a": (0.0, 2.0)},
])
def test_tracks_never_overlap(spans):
    assignment, count = pack_tracks(spans)
    assert count == 2
    assert assignment["a"] != assignment["b"]
    assert assignment["b"] != assignment["c"]
    assert assignment["a"] == assignment["c"]


def test_tracks_keep_metal_spacing():
    assignment, count = pack_tracks({"a": (0.0, 1.0), "b": (1.1, 2.0)})
    assert count == 2
    assignment, count = pack_tracks({"a": (0.0, 1.0), "b": (1.14, 2.0)})
    assert count == 1


def test_tracks_honour_constraints_in_both_orders():
    spans = {"a": (0.0, 1.0), "b": (2.0, 3.0)}
    levels, count = pack_tracks(spans, {"b": {"a": "slot"}})
    assert levels["b"] >= levels["a"] + 2
    levels, count = pack_tracks(spans, {"a": {"b": "slot"}})
    assert levels["a"] >= levels["b"] + 2


def test_track_constraint_cycle_fails():
    with pytest.raises(ValueError, match="cycle"):
        pack_tracks({"a": (0.0, 1.0), "b": (2.0, 3.0)}, {"a": {"b": "one"}, "b": {"a": "two"}})


def test_cycle_slot_names_a_slot_on_the_cycle():
    from bagrel.layout.rows import cycle_slot
    assert cycle_slot({"b": {"a": "one"}}) is None
    assert cycle_slot({"a": {"b": "one"}, "b": {"a": "two"}}) in ("one", "two")


@pytest.mark.parametrize("quiet, noisy", [("a", "b"), ("b", "a")])
def test_quiet_track_never_beside_a_noisy_one(quiet, noisy):
    spans = {"a": (0.0, 2.0), "b": (1.0, 3.0)}
    levels, count = pack_tracks(spans, quiet={quiet}, noisy={noisy})
    assert abs(levels["a"] - levels["b"]) == 2
    levels, count = pack_tracks(spans)
    assert abs(levels["a"] - levels["b"]) == 1


def test_quiet_and_noisy_tracks_apart_in_x_share_a_level():
    levels, count = pack_tracks({"a": (0.0, 1.0), "b": (1.2, 3.0)}, quiet={"b"}, noisy={"a"})
    assert levels == {"a": 0, "b": 0}


def test_quiet_track_sits_beside_a_noisy_one_that_ends_before_it():
    spans = {"a": (0.0, 1.0), "w": (1.2, 3.0), "b": (1.5, 3.0)}
    levels, count = pack_tracks(spans, quiet={"b"}, noisy={"a"})
    assert levels == {"a": 0, "w": 0, "b": 1}
