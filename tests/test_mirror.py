from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import pytest

from bagrel.circuits.latch import latch_cell
from bagrel.layout.latch import PLAN
from bagrel.layout.mirror import REACH, check_plan, draw_mirrored, pair_nets
from bagrel.layout.tech import LAYERS
from bagrel.sizing import load_sizing

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def cell():
    return latch_cell(load_sizing(ROOT / "design/flash4.sizing.json")["latch"])


def region(layout, top, name):
    return kdb.Region(top.begin_shapes_rec(layout.find_layer(*LAYERS[name]))).merged()


def test_latch_core_is_its_own_mirror_image_but_for_the_crossovers(cell):
    layout, top = draw_mirrored(cell, PLAN)
    bridges = list(region(layout, top, "met3").each())
    assert len(bridges) == len(PLAN["crossing"])
    axis = bridges[0].bbox().center().x
    assert all(bridge.bbox().center().x == axis for bridge in bridges)
    start = region(layout, top, "diff").bbox().left
    window = kdb.Region(kdb.Box(start, top.bbox().bottom, 2 * axis - start, top.bbox().top))
    zone = kdb.Region(kdb.Box(axis - int((REACH + 0.2) * 1000), top.bbox().bottom,
                              axis + int((REACH + 0.2) * 1000), top.bbox().top))
    flip = kdb.Trans(kdb.Trans.M90, kdb.Vector(2 * axis, 0))
    for name in ("diff", "poly", "met1", "met2"):
        shapes = region(layout, top, name) & window
        unequal = (shapes ^ shapes.transformed(flip)) - zone
        assert unequal.is_empty(), f"{name} differs from its mirror image at {unequal.bbox()}"


def test_pair_nets_follow_the_mirrored_devices(cell):
    partner = pair_nets(cell, PLAN["mirror"])
    assert partner["lp"] == "ln" and partner["ln"] == "lp"
    assert partner["tpa"] == "tna" and partner["q"] == "qb"
    assert partner["clk"] == "clk" and partner["vdd"] == "vdd"


def test_pair_nets_refuse_unequal_partners(cell):
    devices = tuple(replace(device, width=device.width + 0.1) if device.name == "mina_n" else device
                    for device in cell.devices)
    with pytest.raises(ValueError, match="differ"):
        pair_nets(replace(cell, devices=devices), PLAN["mirror"])


def test_plan_must_place_every_device_once(cell):
    plan = dict(PLAN, end={"nfet": ["mclk_n"], "pfet": ["mclk_p", "mdly_p"]})
    with pytest.raises(ValueError, match="exactly once"):
        check_plan(cell, plan)


def test_plan_refuses_an_unpaired_device_in_the_left_half(cell):
    mirror = {left: right for left, right in PLAN["mirror"].items() if left != "mina_p"}
    plan = dict(PLAN, mirror=mirror, end={"nfet": PLAN["end"]["nfet"] + ["mina_n"], "pfet": PLAN["end"]["pfet"]})
    with pytest.raises(ValueError, match="no partner"):
        check_plan(cell, plan)


def test_split_device_needs_even_fingers(cell):
    devices = tuple(replace(device, fingers=3) if device.name == "mfoot" else device for device in cell.devices)
    with pytest.raises(ValueError, match="odd finger"):
        draw_mirrored(replace(cell, devices=devices), PLAN)
