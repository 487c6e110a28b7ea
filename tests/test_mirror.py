from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import pytest

from bagrel.circuits.latch import latch_cell
from bagrel.layout.latch import PLAN
from bagrel.layout.crossover import CROSSOVER_REACH, block_options
from bagrel.layout.mirror import check_plan, draw_mirrored, pair_nets
from bagrel.layout.tech import LAYERS
from bagrel.sizing import load_sizing

ROOT = Path(__file__).resolve().parents[1]
SYMMETRIC = ("diff", "poly", "licon", "li", "mcon", "met1", "via", "met2", "nwell", "nsdm", "psdm", "npc")


def latch_sizes(case):
    """The committed sizes, then wide switches with narrow inputs, then also two fingers on the
    regenerating pair and the SR latch."""
    sizes = load_sizing(ROOT / "design/flash4.sizing.json")["latch"]
    if case in ("switches", "fingers"):
        for name in ("miso_p", "miso_n", "mdump_p", "mdump_n"):
            sizes[name] = {"w": 1.68, "l": 0.15, "fingers": 1}
        for name in ("mina_p", "mina_n", "minb_p", "minb_n"):
            sizes[name] = {"w": 1.0, "l": 0.5, "fingers": 2}
    if case == "fingers":
        for name in sizes:
            if name.startswith(("mreg", "msr")):
                sizes[name] = dict(sizes[name], fingers=2)
    return sizes


@pytest.fixture(scope="module")
def cell():
    return latch_cell(latch_sizes("committed"))


@pytest.fixture(scope="module", params=["committed", "switches", "fingers"])
def drawn(request):
    layout, top = draw_mirrored(latch_cell(latch_sizes(request.param)), PLAN)
    return layout, top


def region(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return kdb.Region()
    return kdb.Region(top.begin_shapes_rec(index)).merged()


def test_latch_is_its_own_mirror_image_but_for_the_crossovers(drawn):
    layout, top = drawn
    box = top.bbox()
    flip = kdb.Trans(kdb.Trans.M90, kdb.Vector(box.left + box.right, 0))
    axis = (box.left + box.right) // 2
    reach = int(round((CROSSOVER_REACH + 0.05) / layout.dbu))
    zone = kdb.Region(kdb.Box(axis - reach, box.bottom, axis + reach, box.top))
    unequal = {}
    for name in SYMMETRIC:
        shapes = region(layout, top, name)
        difference = shapes ^ shapes.transformed(flip)
        assert (difference - zone).is_empty(), f"{name} differs from its mirror image at {(difference - zone).bbox()}"
        unequal[name] = difference
    assert not unequal["met2"].is_empty() and not unequal["met1"].is_empty()
    assert unequal["diff"].is_empty() and unequal["poly"].is_empty()


def test_latch_area_within_the_limit_for_the_committed_sizes(cell):
    layout, top = draw_mirrored(cell, PLAN)
    box = top.bbox()
    assert box.width() * box.height() * layout.dbu ** 2 <= 450.0


@pytest.mark.parametrize("name", ["mfoot", "mclk_n", "mtail", "mdly_p"])
def test_unpaired_device_with_odd_fingers_is_refused(cell, name):
    devices = tuple(replace(device, fingers=3) if device.name == name else device for device in cell.devices)
    with pytest.raises(ValueError, match=f"{name} has no partner and an odd finger count"):
        draw_mirrored(replace(cell, devices=devices), PLAN)


def test_unpaired_device_with_even_fingers_is_drawn(cell):
    devices = tuple(replace(device, fingers=4) if device.name == "mclk_n" else device for device in cell.devices)
    layout, top = draw_mirrored(replace(cell, devices=devices), PLAN)
    assert not top.bbox().empty()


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


def plan_with(row, **change):
    rows = [dict(spec) for spec in PLAN["rows"]]
    rows[row].update(change)
    return dict(PLAN, rows=rows)


def test_plan_must_place_every_device_once(cell):
    left = PLAN["rows"][1]["left"]
    with pytest.raises(ValueError, match="exactly once"):
        check_plan(cell, plan_with(1, left=[name for name in left if name != "mdum_n"]))
    with pytest.raises(ValueError, match="exactly once"):
        check_plan(cell, plan_with(1, left=left + ["mdum_n"]))


def test_device_with_a_partner_cannot_stand_on_the_axis(cell):
    left = [name for name in PLAN["rows"][1]["left"] if name != "mreg_np"] + ["mfoot"]
    with pytest.raises(ValueError, match="cannot stand on the axis"):
        check_plan(cell, plan_with(1, left=left, axis="mreg_np"))


def test_device_in_a_row_of_the_other_kind_is_refused(cell):
    plan = plan_with(0, left=PLAN["rows"][0]["left"] + ["mload_p"])
    plan["rows"][2] = dict(plan["rows"][2], left=[name for name in plan["rows"][2]["left"] if name != "mload_p"])
    with pytest.raises(ValueError, match="is a pfet, listed in a nfet row"):
        check_plan(cell, plan)


def test_body_off_the_row_rail_is_refused(cell):
    devices = tuple(replace(device, body="tail") if device.name == "mbleed_p" else device for device in cell.devices)
    with pytest.raises(ValueError, match="body on tail"):
        check_plan(replace(cell, devices=devices), PLAN)


def test_block_options_start_with_the_stacked_pairs_and_end_with_each_pair_alone():
    options = block_options([("lp", "ln"), ("q", "qb")])
    assert options[0] == [{"lp": 0, "ln": 1, "qb": 2, "q": 3}]
    assert all(len(blocks) == 1 for blocks in options[:64])
    assert [{"lp": 0, "ln": 1}, {"q": 0, "qb": 1}] in options
    assert all(len(blocks) == 2 for blocks in options[64:])
    assert block_options([]) == [[]]
