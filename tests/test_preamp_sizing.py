import json
import shutil

import pytest

from bagrel import preamp
from bagrel.cli import main
from bagrel.corners import load_corners
from bagrel.gmid import load_tables
from bagrel.mismatch import load_mismatch
from bagrel.spice import ROOT

TABLES = ROOT / "build/tables"
LATCH = ROOT / "cells/flash4_latch.spice"
SIZING = ROOT / "design/flash4.sizing.json"


@pytest.fixture(scope="module")
def setting(tmp_path_factory):
    corners = load_corners()
    folder = tmp_path_factory.mktemp("loads")
    loads = {corner.name: preamp.measure_loads(corner, LATCH, folder / corner.name) for corner in corners}
    return load_tables(TABLES), load_mismatch(TABLES), loads, corners


def reference(way="pole", **change):
    values = dict(way=way, length=0.5, finger=2.0, fingers=16, diodes=16, tails=144, switches=4, gain=4.0)
    values.update(change)
    return preamp.Candidate(**values)


def evaluated(setting, candidate=None):
    tables, mismatch, loads, corners = setting
    return preamp.evaluate(candidate or reference(), tables, mismatch, loads, corners)


def test_reference_meets_every_constraint(setting):
    assert evaluated(setting).failed == []


# each limit set just inside and just past the reference's own figure
LIMITS = [
    ("TAU_MAX_NS", lambda figures: figures["ss"]["tau_ns"], "max", "tau"),
    ("TRACK_SCREEN_NS", lambda figures: figures["track"]["margin_ns"], "min", "crossing"),
    ("OFFSET_MAX_MV", lambda figures: figures["offset"]["total_mv"], "max", "offset"),
    ("HEADROOM_MARGIN", lambda figures: min(figures["headroom_mv"].values()) / 1e3, "min", "headroom"),
    ("OUTPUT_MIN", lambda figures: min(figures[corner]["output"] for corner in ("tt", "ss", "ff")), "min", "output"),
    ("CURRENT_MAX", lambda figures: figures["current_ma"] / 1e3, "max", "current"),
]


@pytest.mark.parametrize("name, value, sense, word", LIMITS)
@pytest.mark.parametrize("past", [False, True])
def test_constraint_just_either_side_of_its_limit(setting, monkeypatch, name, value, sense, word, past):
    figure = value(evaluated(setting).figures)
    step = 1e-3 * abs(figure)
    tighter = (figure - step) if sense == "max" else (figure + step)
    looser = (figure + step) if sense == "max" else (figure - step)
    monkeypatch.setattr(preamp, name, tighter if past else looser)
    failed = evaluated(setting).failed
    assert any(reason.startswith(word) for reason in failed) == past, failed


@pytest.mark.parametrize("past", [False, True])
def test_kick_just_either_side_of_its_limit(setting, monkeypatch, past):
    figure = evaluated(setting, reference("equaliser")).figures["kick_mv"]
    monkeypatch.setattr(preamp, "KICK_MAX_MV", figure * (0.999 if past else 1.001))
    failed = evaluated(setting, reference("equaliser")).failed
    assert any(reason.startswith("kick") for reason in failed) == past


def test_load_is_the_shortest_for_a0(setting):
    candidate = evaluated(setting)
    assert min(candidate.figures[corner]["a0"] for corner in ("tt", "ss", "ff")) >= preamp.A0_MIN * 0.999
    shorter = evaluated(setting, reference(gain=preamp.A0_MIN * 1.05))
    assert shorter.load_length > candidate.load_length


def test_denser_bias_costs_headroom(setting):
    sparse = evaluated(setting).figures["headroom_mv"]
    dense = evaluated(setting, reference(diodes=2, tails=18)).figures["headroom_mv"]
    assert all(dense[corner] < sparse[corner] for corner in sparse)


def test_gain_against_a_hand_calculation(setting):
    tables, _, loads, _ = setting
    candidate = evaluated(setting)
    figures = candidate.figures["tt"]
    source = figures["source"]
    point = tables.table("nfet", "tt").at(2.0, 0.5, 0.6, source, vgs=preamp.VCM - source)
    gm = point["gm_id"] * figures["current"] / 2
    # res_high_po: 325 ohm a square over the strip's length plus its head
    resistance = 325 * (candidate.load_length + 0.247) / preamp.LOAD_WIDTH + 345.8 / (preamp.LOAD_WIDTH + 0.156)
    assert figures["a0"] == pytest.approx(gm * resistance, rel=0.08)


def unequal():
    small, large = reference(), reference(fingers=22)
    small.load_length = large.load_length = 20.0
    return small, large


@pytest.mark.parametrize("order", [1, -1])
def test_least_area_in_either_order(order):
    small, large = unequal()
    assert preamp.least_area([small, large][::order]) is small
    large.failed.append("tau")
    small.failed.append("offset")
    assert preamp.least_area([small, large][::order]) is None


@pytest.mark.parametrize("order", [1, -1])
def test_chosen_way_in_either_order(order):
    small, large = unequal()
    best = dict([("pole", large), ("clamp", small), ("equaliser", None)][::order])
    assert preamp.chosen_way(best) == "clamp"
    assert preamp.chosen_way({"pole": None, "clamp": None}) is None


def test_missing_tables_fail(tmp_path):
    with pytest.raises(FileNotFoundError, match="tables.json"):
        preamp.size_preamp(tmp_path, LATCH, tmp_path / "size")


def test_missing_latch_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="absent.spice"):
        preamp.size_preamp(TABLES, tmp_path / "absent.spice", tmp_path / "size")


def test_infeasible_target_leaves_the_sizing_alone(tmp_path, monkeypatch, capsys):
    sizing = tmp_path / "sizing.json"
    shutil.copy(SIZING, sizing)
    before = sizing.read_text()
    monkeypatch.setattr(preamp, "candidates", lambda: iter([reference(), reference("clamp", switches=1),
                                                            reference("equaliser")]))
    monkeypatch.setattr(preamp, "TAU_MAX_NS", 0.01)
    code = main(["--sizing", str(sizing), "size", "--latch", str(LATCH), "--folder", str(tmp_path / "size"),
                 "--report", str(tmp_path / "report.rst")])
    assert code == 1
    assert "no candidate meets every constraint" in capsys.readouterr().out
    assert sizing.read_text() == before
    assert (tmp_path / "report.rst").read_text().startswith(".. generated by bagrel size")


def test_feasible_target_writes_the_preamp_section(tmp_path, monkeypatch):
    sizing = tmp_path / "sizing.json"
    shutil.copy(SIZING, sizing)
    monkeypatch.setattr(preamp, "candidates", lambda: iter([reference(), reference(fingers=22)]))
    monkeypatch.setattr(preamp, "MARGIN_NS", -5.0)
    monkeypatch.setattr(preamp, "TRACK_SCREEN_NS", -5.0)
    monkeypatch.setattr(preamp, "THRESHOLDS", (15,))
    code = main(["--sizing", str(sizing), "size", "--latch", str(LATCH), "--folder", str(tmp_path / "size"),
                 "--report", str(tmp_path / "report.rst")])
    assert code == 0
    written = json.loads(sizing.read_text())["preamp"]
    assert written["way"] == "pole" and written["ma_in"]["fingers"] == 16 and written["source"] == "bagrel size"
    assert written["diode_fingers"] == 16
    assert "passed" in (tmp_path / "report.rst").read_text()


def test_size_refuses_nokit(tmp_path, capsys):
    assert main(["--kit", "nokit", "size", "--report", str(tmp_path / "report.rst")]) == 1
    assert "nokit" in capsys.readouterr().err


@pytest.mark.parametrize("bench, diode", [("preamp.sp", "xbiasp"), ("flash4_preamp_op.sp", "xbias"),
                                          ("preamp_offset.sp", "xbias"), ("common/front_end.sp", "xbiasp"),
                                          ("common/preamp_cm.sp", "xbias_cm")])
def test_bench_diode_has_the_sized_fingers(bench, diode):
    fingers = json.loads(SIZING.read_text())["preamp"]["diode_fingers"]
    text = (ROOT / "benches" / bench).read_text()
    line = next(line for line in text.splitlines() if line.startswith(f"{diode} "))
    assert f" m={fingers} mult={fingers}" in line


# bench figures by corner and threshold of a candidate that passes; a key corner__name, with
# __threshold for a threshold other than 15, changes one figure, and None removes it
def printed(**change):
    figures = {}
    for corner in ("tt", "ss", "ff"):
        figures[corner] = {}
        for threshold in preamp.THRESHOLDS:
            values = {"a0": 4.1, **{name: 1.0 for name in preamp.DECISIONS}}
            if corner == "ss":
                values.update(tau_ns=0.9, margin_up_ns=1.3, margin_down_ns=2.0)
            figures[corner][threshold] = values
    for key, value in change.items():
        corner, name, *threshold = key.split("__")
        values = figures[corner][int(threshold[0]) if threshold else 15]
        if value is None:
            values.pop(name)
        else:
            values[name] = value
    return figures


BENCH_LIMITS = [
    ("ff__a0", preamp.A0_MIN - 1e-3, preamp.A0_MIN + 1e-3, "bench A0"),
    ("ss__tau_ns__5", preamp.TAU_MAX_NS + 1e-3, preamp.TAU_MAX_NS - 1e-3, "bench tau"),
    ("ss__margin_up_ns__9", preamp.MARGIN_NS - 1e-3, preamp.MARGIN_NS + 1e-3, "bench crossing up"),
    ("ss__margin_down_ns__1", preamp.MARGIN_NS - 1e-3, preamp.MARGIN_NS + 1e-3, "bench crossing down"),
    ("tt__right_below__3", 0.0, 1.0, "bench decision right_below at T_3"),
    ("ss__right_down__13", 0.0, 1.0, "bench decision right_down at T_13"),
]


@pytest.mark.parametrize("key, past, inside, word", BENCH_LIMITS)
def test_bench_limit_just_either_side(key, past, inside, word):
    assert preamp.bench_misses(printed(**{key: inside})) == []
    missed = preamp.bench_misses(printed(**{key: past}))
    assert len(missed) == 1 and missed[0].startswith(word)


@pytest.mark.parametrize("order", [1, -1])
def test_bench_takes_the_least_margin_over_the_thresholds(order):
    first, last = (1.15, 1.5)[::order]
    missed = preamp.bench_misses(printed(ss__margin_down_ns__3=first, ss__margin_down_ns__11=last))
    assert missed == [f"bench crossing down 1.15 ns at T_{3 if order == 1 else 11} at ss"]


@pytest.mark.parametrize("order", [1, -1])
def test_bench_takes_the_greatest_tau_over_the_thresholds(order):
    first, last = (1.05, 0.95)[::order]
    missed = preamp.bench_misses(printed(ss__tau_ns__7=first, ss__tau_ns__9=last))
    assert missed == [f"bench tau 1.05 ns at T_{7 if order == 1 else 9} at ss"]


@pytest.mark.parametrize("key", ["ss__margin_up_ns", "ss__tau_ns__1", "tt__a0__7", "ff__right_up__15"])
def test_missing_bench_figure_fails(key):
    assert preamp.bench_misses(printed(**{key: None}))


def test_missing_threshold_run_fails():
    figures = printed()
    figures["tt"].pop(9)
    assert preamp.bench_misses(figures) == ["bench run missing at T_9 at tt"]


def test_missing_ss_run_fails():
    figures = printed()
    figures.pop("ss")
    assert any("not run at ss" in reason for reason in preamp.bench_misses(figures))


def stub_bench(monkeypatch, results):
    """bench_figures replaced by the printed figures of each candidate, keyed by its fingers."""
    runs = []

    def figures(candidate, corner, latch, folder, threshold):
        runs.append((candidate.fingers, corner.name, threshold))
        return results[candidate.fingers][corner.name][threshold]

    monkeypatch.setattr(preamp, "bench_figures", figures)
    return runs


@pytest.mark.parametrize("order", [1, -1])
def test_bench_pick_takes_the_least_area_that_passes(monkeypatch, order):
    small, middle, large = reference(fingers=18), reference(fingers=20), reference(fingers=22)
    for candidate, length in ((small, 20.0), (middle, 21.0), (large, 22.0)):
        candidate.load_length = length
    runs = stub_bench(monkeypatch, {18: printed(ss__margin_up_ns__7=1.0), 20: printed(), 22: printed()})
    chosen = preamp.bench_pick([small, middle, large][::order], LATCH, "unused", load_corners(), workers=8)
    assert chosen is middle
    assert small.figures["bench_missed"] and not large.figures["bench_missed"]
    # every threshold is run, and the candidate that failed at ss is not run at the other corners
    assert sorted(threshold for fingers, corner, threshold in runs if fingers == 20 and corner == "ff") == \
        list(preamp.THRESHOLDS)
    assert {corner for fingers, corner, _ in runs if fingers == 18} == {"ss"}


def test_bench_pick_gives_none_when_the_bench_fails_every_one(monkeypatch):
    small, large = unequal()
    stub_bench(monkeypatch, {16: printed(ss__right_up__5=0.0), 22: printed(ff__a0__1=3.9)})
    assert preamp.bench_pick([small, large], LATCH, "unused", load_corners()) is None
    assert large.figures["bench_missed"] == ["bench A0 3.90 at T_1 at ff"]


def test_bench_pick_stops_at_its_count(monkeypatch):
    small, large = unequal()
    runs = stub_bench(monkeypatch, {16: printed(ss__tau_ns=1.5), 22: printed()})
    assert preamp.bench_pick([small, large], LATCH, "unused", load_corners(), workers=1, limit=1) is None
    assert {fingers for fingers, _, _ in runs} == {16}


def test_bench_deck_needs_the_bias_diode(monkeypatch, tmp_path):
    garbled = tmp_path / "preamp.sp"
    garbled.write_text(preamp.BENCH.read_text().replace("xbiasp ", "xdiode "))
    monkeypatch.setattr(preamp, "BENCH", garbled)
    with pytest.raises(ValueError, match="xbiasp"):
        preamp.bench_deck(reference(), load_corners()[0], LATCH, tmp_path / "netlist.spice")


def test_bench_deck_takes_the_candidate_diode_and_threshold():
    text = preamp.bench_deck(reference(diodes=4, tails=32), load_corners()[0], LATCH, "netlist.spice", 3)
    line = next(line for line in text.splitlines() if line.startswith("xbiasp "))
    assert line.endswith(" m=4 mult=4")
    assert ".param k=3" in text.splitlines()


def test_a_feasible_equaliser_cannot_be_benched(tmp_path, monkeypatch, capsys):
    sizing = tmp_path / "sizing.json"
    shutil.copy(SIZING, sizing)
    monkeypatch.setattr(preamp, "candidates", lambda: iter([reference("equaliser")]))
    monkeypatch.setattr(preamp, "KICK_MAX_MV", 1e3)
    code = main(["--sizing", str(sizing), "size", "--latch", str(LATCH), "--folder", str(tmp_path / "size"),
                 "--report", str(tmp_path / "report.rst")])
    assert code == 1
    assert "equaliser way cannot run on benches/preamp.sp" in capsys.readouterr().err
