import math
from types import SimpleNamespace

import pytest

from bagrel import latch, preamp
from bagrel.circuits.latch import PORTS, latch_cell
from bagrel.cli import main
from bagrel.corners import load_corners
from bagrel.gmid import load_tables
from bagrel.netlist import netlist_text
from bagrel.search import bench_in_order, least_area
from bagrel.sizing import load_sizing
from bagrel.spice import ROOT

TABLES = ROOT / "build/tables"
CASES = ROOT / "tests/cases"


def passing():
    """Bench figures that meet every limit, at every corner."""
    figures = {}
    for corner in ("tt", "ss", "ff"):
        figures[corner] = {"latch": {"charge_fc": 0.4, "delay_ps": 700.0, "clocked_ua": 10.0},
                           "cm": {"headroom_mv": 120.0}, "offset_odd": {"offset_mv": 0.1},
                           "offset_even": {"offset_mv": -0.1}, "hysteresis": {"hysteresis_mv": 0.5}}
    figures["ss"]["lead"] = {"lead_ns": 0.8}
    return figures


def test_figures_within_every_limit_miss_nothing():
    assert latch.bench_misses(passing()) == []


@pytest.mark.parametrize("corner, run, name, value, words", [
    ("tt", "latch", "charge_fc", 0.51, "charge 0.51 fC at tt"),
    ("ff", "cm", "headroom_mv", 99.0, "headroom 99 mV at ff"),
    ("ss", "offset_odd", "offset_mv", 0.31, "offset odd +0.31 mV at ss"),
    ("tt", "offset_even", "offset_mv", -0.31, "offset even -0.31 mV at tt"),
    ("ff", "hysteresis", "hysteresis_mv", 1.01, "hysteresis 1.01 mV at ff"),
    ("ss", "latch", "delay_ps", 901.0, "delay 901 ps at ss"),
    ("ss", "lead", "lead_ns", 1.01, "track lead 1.01 ns at ss"),
    ("ff", "latch", "clocked_ua", 12.1, "clocked current 12.1 uA at ff"),
])
def test_each_limit_just_past_is_a_miss(corner, run, name, value, words):
    figures = passing()
    figures[corner][run][name] = value
    assert latch.bench_misses(figures) == [words]


@pytest.mark.parametrize("corner, run, name, value", [
    ("tt", "latch", "charge_fc", 0.49), ("ff", "cm", "headroom_mv", 101.0), ("ss", "offset_odd", "offset_mv", -0.29),
    ("ff", "hysteresis", "hysteresis_mv", 0.99), ("ss", "latch", "delay_ps", 899.0), ("ss", "lead", "lead_ns", 0.99),
    ("ff", "latch", "clocked_ua", 11.9),
])
def test_each_limit_just_inside_passes(corner, run, name, value):
    figures = passing()
    figures[corner][run][name] = value
    assert latch.bench_misses(figures) == []


@pytest.mark.parametrize("odd, even, words", [
    (12.01, 11.0, ["offset sigma 12.01 mV at an odd threshold"]),
    (11.0, 12.01, ["offset sigma 12.01 mV at an even threshold"]),
    (11.99, 11.99, []),
    (None, 11.0, ["offset sigma at an odd threshold not measured"]),
])
def test_offset_sigma_past_its_limit_or_unmeasured_is_a_miss(odd, even, words):
    figures = passing()
    figures["sigma"] = {"odd": odd, "even": even}
    assert latch.bench_misses(figures) == words


def test_sample_deck_draws_mismatch_from_its_seed(tmp_path):
    corner = next(corner for corner in load_corners() if corner.name == "tt")
    text = latch.sample_text(corner, tmp_path / "flash4_latch.spice", "247.5m", 7)
    lines = text.splitlines()
    assert lines[1] == ".option seed=7"
    assert ".param MC_MM_SWITCH=1" in lines and ".param MC_MM_SWITCH=0" not in lines
    assert ".param spread=247.5m" in lines and ".param maxstep=50p" in lines


def test_delay_lead_and_current_are_judged_only_where_their_limit_applies():
    figures = passing()
    figures["tt"]["latch"]["delay_ps"] = 2000.0
    figures["ss"]["latch"]["clocked_ua"] = 50.0
    assert latch.bench_misses(figures) == []


def test_a_figure_that_was_not_measured_is_a_miss():
    figures = passing()
    del figures["ss"]["lead"]
    figures["tt"]["cm"] = {"error": "no common mode line"}
    assert latch.bench_misses(figures) == ["cm headroom_mv not measured at tt", "lead lead_ns not measured at ss"]
    del figures["ff"]
    assert "not run at ff" in latch.bench_misses(figures)


def candidate(area, failed=()):
    return SimpleNamespace(area=area, failed=list(failed), missed=[])


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_least_area_picks_the_smallest_feasible_in_either_order(order):
    pool = [candidate(300.0), candidate(250.0), candidate(200.0, ["input margin 5 mV at ss"])]
    pool = [pool[index] for index in order]
    assert least_area(pool).area == 250.0
    assert least_area([candidate(1.0, ["missed"])]) is None


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_bench_runs_in_order_of_area_until_one_passes(order):
    pool = [candidate(410.0), candidate(380.0), candidate(440.0)]
    pool = [pool[index] for index in order]
    seen = []

    def bench(entry, index):
        seen.append(entry.area)
        return ["delay 950 ps at ss"] if entry.area < 400 else []

    chosen, benched = bench_in_order(pool, bench, limit=3)
    assert seen == [380.0, 410.0]
    assert chosen.area == 410.0
    assert benched[0].missed == ["delay 950 ps at ss"]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_closest_has_the_fewest_misses_then_the_least_area(order):
    pool = [candidate(300.0), candidate(250.0), candidate(200.0)]
    pool[0].missed = ["delay 950 ps at ss"]
    pool[1].missed = ["delay 950 ps at ss"]
    pool[2].missed = ["delay 950 ps at ss", "not run at tt", "not run at ff"]
    pool = [pool[index] for index in order]
    assert latch.closest(pool).area == 250.0
    assert latch.closest([]) is None


def test_bench_stops_at_its_limit_with_nothing_chosen():
    chosen, benched = bench_in_order([candidate(1.0), candidate(2.0)], lambda entry, index: ["miss"], limit=1)
    assert chosen is None and len(benched) == 1
    with pytest.raises(ValueError):
        bench_in_order([candidate(1.0)], lambda entry, index: [], limit=0)


def test_candidate_sizes_are_a_full_latch_that_the_sizing_check_takes(tmp_path):
    sizes = latch.LatchCandidate(1.0, 0.35, 1.68, 1.5, 0.3, 0.42, 0.15).sizes()
    cell = latch_cell(sizes)
    assert {device.name for device in cell.devices} == set(latch.TEMPLATE)
    assert sizes["miso_n"]["w"] == sizes["mdump_p"]["w"] == 1.68
    assert sizes["minb_n"] == {"w": 1.0, "l": 0.35, "fingers": 2}
    for name in ("mtail", "mfoot", "mclk_p", "mclk_n", "mdly_p", "mdly_n"):
        assert sizes[name]["fingers"] % 2 == 0


def test_input_margin_falls_with_the_common_mode_and_rises_with_the_switch():
    table = load_tables(TABLES).table("nfet", "ss")
    narrow = latch.switch_level(table, 0.42, 10e-6, 1.62)
    wide = latch.switch_level(table, 1.68, 10e-6, 1.62)
    assert wide > narrow + 0.1
    entry = latch.LatchCandidate(2.0, 0.5, 1.68, 2.0, 0.3, 1.0, 0.3)
    low, _ = latch.input_margin(table, entry, 1.15 + latch.APART, wide)
    high, _ = latch.input_margin(table, entry, 1.25 + latch.APART, wide)
    assert low > high


def test_input_margin_of_the_first_latch_against_its_bench():
    # latch_cm on the first drawn latch (0.42 um switches) at ss, make characterise at 8c07551:
    # -38.9 mV at the common mode of 1.150 V
    table = load_tables(TABLES).table("nfet", "ss")
    drain = latch.switch_level(table, 0.42, latch.TAIL_CURRENT / 2 + latch.BLEED_CURRENT, 1.62)
    margin, _ = latch.input_margin(table, latch.LatchCandidate(2.0, 0.5, 0.42, 2.0, 0.3, 1.0, 0.3), 1.15 + latch.APART, drain)
    assert -0.060 < margin < -0.025


def test_input_capacitance_of_the_model_against_an_ac_run(tmp_path):
    # the preamplifier sizer's ac run loads one latch input at vdd - 0.6 V; the model's gate
    # capacitance at that level must agree within 30 percent
    corner = next(corner for corner in load_corners() if corner.name == "tt")
    measured = preamp.measure_loads(corner, ROOT / "cells/flash4_latch.spice", tmp_path)
    sizes = load_sizing(ROOT / "design/flash4.sizing.json")["latch"]
    entry = latch.LatchCandidate(sizes["mina_p"]["w"], sizes["mina_p"]["l"], sizes["miso_p"]["w"], 2.0, 0.3, 1.0, 0.3)
    table = load_tables(TABLES).table("nfet", "tt")
    drain = latch.switch_level(table, sizes["miso_p"]["w"], latch.TAIL_CURRENT / 2 + latch.BLEED_CURRENT, 1.8)
    _, point = latch.input_margin(table, entry, 1.2, drain)
    model = point["cgg"] * sizes["mina_p"]["fingers"]
    assert math.isclose(model, measured.latch_input, rel_tol=0.3)


def test_extraction_without_the_cell_fails_clearly(tmp_path):
    with pytest.raises(RuntimeError, match="not found"):
        latch.checked_extraction(tmp_path / "none.spice", PORTS)
    garbled = tmp_path / "garbled.spice"
    garbled.write_text((CASES / "garbled_extraction.spice").read_text())
    with pytest.raises(RuntimeError, match="ports"):
        latch.checked_extraction(garbled, PORTS)
    cut = tmp_path / "cut.spice"
    cut.write_text(netlist_text(latch_cell(latch.TEMPLATE)).replace(".ends", "* cut"))
    with pytest.raises(RuntimeError, match="no .ends"):
        latch.checked_extraction(cut, PORTS)


def test_a_schematic_netlist_passes_the_extraction_check(tmp_path):
    path = tmp_path / "flash4_latch.spice"
    path.write_text(netlist_text(latch_cell(latch.TEMPLATE)))
    assert latch.checked_extraction(path, PORTS) == path


def test_missing_tables_fail_with_a_clear_error(tmp_path, capsys):
    code = main(["size", "--part", "latch", "--tables", str(tmp_path / "none"), "--folder", str(tmp_path / "run"),
                 "--report", str(tmp_path / "report.rst")])
    assert code == 1
    assert "no gm/ID tables" in capsys.readouterr().err


def test_the_common_mode_replica_follows_the_candidate():
    deck = (ROOT / "benches/latch_cm.sp").read_text()
    for line in latch.replica_lines(latch.LatchCandidate(1.0, 0.35, 1.68, 1.5, 0.3, 0.42, 0.15)):
        assert deck.count(line) == 1
    replaced = latch.replica_lines(latch.LatchCandidate(1.0, 0.35, 1.68, 1.5, 0.3, 0.42, 0.15))
    assert list(replaced.values()) == [".param replica_w=1 replica_l=0.35"]


def test_the_committed_replica_is_the_committed_input_device():
    sizes = load_sizing(ROOT / "design/flash4.sizing.json")["latch"]["mina_p"]
    line = f".param replica_w={sizes['w']:g} replica_l={sizes['l']:g}"
    assert (ROOT / "benches/latch_cm.sp").read_text().count(line) == 1


def test_wrong_kit_is_refused(tmp_path, capsys):
    code = main(["--kit", "nokit", "size", "--part", "latch", "--folder", str(tmp_path)])
    assert code == 1
    assert "nokit" in capsys.readouterr().err
