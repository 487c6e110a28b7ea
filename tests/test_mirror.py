from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import pytest

from bagrel.circuits.latch import latch_cell
from bagrel.layout.canvas import Canvas, new_layout
from bagrel.layout.latch import PLAN
from bagrel.layout.crossover import CROSSOVER, CROSSOVER_REACH, block_options, draw_crossover, preferred_stacks
from bagrel.layout.mirror import check_plan, draw_mirrored, pair_nets, row_of
from bagrel.layout.routing import left_half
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
    assert options[0] == [{"q": 0, "qb": 1, "lp": 2, "ln": 3}]
    assert [blocks[0] for blocks in options[:4]] == preferred_stacks([("lp", "ln"), ("q", "qb")])
    assert all(len(blocks) == 1 for blocks in options[:64])
    assert [{"lp": 0, "ln": 1}, {"q": 0, "qb": 1}] in options
    assert all(len(blocks) == 2 for blocks in options[64:])
    assert options[-1] == [{"ln": 0, "lp": 2}, {"qb": 0, "q": 2}]
    assert block_options([]) == [[]]


@pytest.mark.parametrize("beside", [("lp", "qb"), ("qb", "lp"), ("ln", "q")])
def test_preferred_stacks_meet_with_the_beside_nets_or_their_partners(beside):
    stacks = preferred_stacks([("lp", "ln"), ("q", "qb")], beside)
    assert stacks == [{"q": 0, "qb": 1, "lp": 2, "ln": 3}, {"qb": 0, "q": 1, "ln": 2, "lp": 3}]
    assert block_options([("lp", "ln"), ("q", "qb")], beside)[:2] == [[stack] for stack in stacks]


def test_preferred_stacks_without_beside_take_every_way_up():
    stacks = preferred_stacks([("lp", "ln"), ("q", "qb")])
    assert len(stacks) == 4
    assert all({stack["q"], stack["qb"]} == {0, 1} for stack in stacks)


def test_beside_nets_must_both_cross_the_axis(cell):
    with pytest.raises(ValueError, match="do not both cross the axis"):
        draw_mirrored(cell, dict(PLAN, beside=("lp", "xp")))


@pytest.mark.parametrize("case", ["committed", "switches", "fingers"])
def test_latch_stacks_q_under_lp_with_lp_beside_qb(case):
    cell = latch_cell(latch_sizes(case))
    partner = pair_nets(cell, PLAN["mirror"])
    rows = [row_of(cell, spec, PLAN, partner, True) for spec in PLAN["rows"]]
    channels, _ = left_half(cell, PLAN, rows, partner)
    levels = next(channel for channel in channels if channel.crossing).levels
    assert max(levels["q"], levels["qb"]) + 1 == min(levels["lp"], levels["ln"])
    at = {levels[net]: net for net in ("lp", "ln", "q", "qb")}
    meeting = {at[min(levels["lp"], levels["ln"])], at[max(levels["q"], levels["qb"])]}
    assert meeting in ({"lp", "qb"}, {"ln", "q"})


def joined(layout, top, points):
    """Which of the named points on met1 share a net through met1, via and met2."""
    met1 = list(kdb.Region(top.shapes(layout.layer(*LAYERS["met1"]))).merged().each())
    met2 = list(kdb.Region(top.shapes(layout.layer(*LAYERS["met2"]))).merged().each())
    group = list(range(len(met1) + len(met2)))

    def root(index):
        while group[index] != index:
            index = group[index]
        return index

    for via in kdb.Region(top.shapes(layout.layer(*LAYERS["via"]))).each():
        centre = via.bbox().center()
        ones = [index for index, polygon in enumerate(met1) if polygon.inside(centre)]
        twos = [len(met1) + index for index, polygon in enumerate(met2) if polygon.inside(centre)]
        for index in ones + twos:
            group[root(index)] = root((ones + twos)[0])
    found = {}
    for name, (x, y) in points.items():
        point = kdb.Point(int(round(x / layout.dbu)), int(round(y / layout.dbu)))
        found[name] = root(next(index for index, polygon in enumerate(met1) if polygon.inside(point)))
    return found


@pytest.mark.parametrize("number", [0, 1])
@pytest.mark.parametrize("mirrored", [False, True])
def test_crossover_joins_each_left_track_to_the_other_level_at_the_right(number, mirrored):
    layout = new_layout()
    top = layout.create_cell("crossover")
    canvas = Canvas(layout, top)
    draw_crossover(canvas, number, 0.0, 0.4, mirrored)
    for y in (0.0, 0.4):
        canvas.box("met1", -2.0, y - 0.07, -CROSSOVER, y + 0.07)
        canvas.box("met1", CROSSOVER, y - 0.07, 2.0, y + 0.07)
    nets = joined(layout, top, {"left low": (-1.9, 0.0), "left high": (-1.9, 0.4),
                                "right low": (1.9, 0.0), "right high": (1.9, 0.4)})
    assert nets["left low"] == nets["right high"]
    assert nets["left high"] == nets["right low"]
    assert nets["left low"] != nets["left high"]


@pytest.mark.parametrize("number", [0, 1])
@pytest.mark.parametrize("mirrored", [False, True])
def test_crossover_differs_from_its_mirror_image_only_where_the_nets_overlap(number, mirrored):
    layout = new_layout()
    top = layout.create_cell("crossover")
    draw_crossover(Canvas(layout, top), number, 0.0, 0.4, mirrored)
    flip = kdb.Trans(kdb.Trans.M90, kdb.Vector(0, 0))
    for name, most in (("met1", 0.08), ("met2", 0.08), ("via", 0.0)):
        shapes = kdb.Region(top.shapes(layout.layer(*LAYERS[name]))).merged()
        assert (shapes ^ shapes.transformed(flip)).area() * layout.dbu ** 2 <= most + 1e-9, name
