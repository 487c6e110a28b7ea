import pytest

from bagrel import ladder
from bagrel.corners import load_corners
from bagrel.spice import ROOT

LATCH = ROOT / "cells/flash4_latch.spice"


def evaluated(measured, length=2.25, strips=2):
    return ladder.evaluate_ladder(ladder.LadderCandidate(length, strips), measured)


def unit_ladder(measured, monkeypatch):
    """The 750 ohm single-strip ladder with the screen and residual limits out of the way."""
    monkeypatch.setattr(ladder, "SCREEN_FACTOR", 100.0)
    return evaluated(measured, 2.05, 1)


def test_short_ends_miss_the_residual(measured):
    candidate = evaluated(measured)
    residual = [reason.split()[-1] for reason in candidate.failed if reason.startswith("residual")]
    assert residual == ["ss", "ff"]
    assert candidate.end == pytest.approx(2.25 - 2 * 200 / measured["tt"].per_um, abs=1e-9)


LIMITS = [
    ("CURRENT_MAX", lambda figures: 1e-6 * max(figures["current_ua"].values()), "current"),
    ("RESIDUAL_MAX_MV", lambda figures: max(abs(figures["residual_mv"][name][0]) for name in ("tt", "ss", "ff")),
     "residual"),
    ("OFFSET_ROW_MV", lambda figures: figures["offset_total_mv"], "offset"),
    ("ERROR_MAX_MV", lambda figures: figures["screen_mv"] / 2.0, "error screen"),
]


@pytest.mark.parametrize("name, value, word", LIMITS)
@pytest.mark.parametrize("past", [False, True])
def test_constraint_just_either_side_of_its_limit(measured, monkeypatch, name, value, word, past):
    figure = value(unit_ladder(measured, monkeypatch).figures)
    if name == "ERROR_MAX_MV":
        monkeypatch.setattr(ladder, "SCREEN_FACTOR", 2.0)
    monkeypatch.setattr(ladder, name, figure * (0.999 if past else 1.001))
    failed = evaluated(measured, 2.05, 1).failed
    assert any(reason.startswith(word) for reason in failed) == past, failed


def test_unit_ladder_meets_all_but_the_screen(measured, monkeypatch):
    assert unit_ladder(measured, monkeypatch).failed == []


def test_end_shorter_than_the_kit_fails(measured):
    assert evaluated(measured, length=2.0).failed[0].startswith("end segment")


def printed(errors=None, decisions=None):
    return {"error_mv": errors or [0.1] * 15, "correct": decisions or [1.0] * 15}


@pytest.mark.parametrize("past", [False, True])
def test_bench_error_just_either_side(past):
    errors = [0.1] * 15
    errors[6] = ladder.ERROR_MAX_MV + (1e-3 if past else -1e-3)
    missed = ladder.front_misses({"case": printed(errors)})
    assert bool(missed) == past
    if past:
        assert missed == [f"case: error {errors[6]:.2f} mV at T_7"]


@pytest.mark.parametrize("order", [1, -1])
def test_bench_names_the_worst_error_in_either_order(order):
    errors = ([0.7] + [0.1] * 13 + [0.9])[::order]
    missed = ladder.front_misses({"case": printed(errors)})
    assert missed == [f"case: error 0.90 mV at T_{1 if order < 0 else 15}"]


def test_wrong_decision_and_missing_figures_fail():
    decisions = [1.0] * 15
    decisions[2] = 0.0
    assert ladder.front_misses({"case": printed(decisions=decisions)}) == ["case: wrong decision at T_3"]
    assert ladder.front_misses({"case": {"error_mv": [0.1] * 14, "correct": [1.0] * 15}})


def stub_front(monkeypatch, worst):
    """front_figures replaced by errors set by the candidate's strip length."""
    runs = []

    def figures(corner, start, past, cells, latch, folder):
        unit = next(line for line in (cells / "flash4_ladder.spice").read_text().splitlines()
                    if line.startswith("Xrseg02_1 "))
        length = float(unit.split(" L=")[1].split()[0])
        runs.append(length)
        return printed([worst.get(length, 0.1)] * 15)

    monkeypatch.setattr(ladder, "front_figures", figures)
    return runs


def candidates(*lengths):
    found = []
    for length in lengths:
        candidate = ladder.LadderCandidate(length, 2)
        candidate.end = length - 1.7
        found.append(candidate)
    return found


@pytest.mark.parametrize("order", [1, -1])
def test_bench_takes_the_least_area_that_passes(monkeypatch, tmp_path, order):
    pool = candidates(2.3, 2.4)
    runs = stub_front(monkeypatch, {2.3: 0.2, 2.4: 0.2})
    chosen = ladder.bench_pick(pool[::order], load_corners()[0], ROOT / "cells/flash4_preamp.spice", LATCH, tmp_path)
    assert chosen is pool[0] and set(runs) == {2.3}


def test_a_failed_length_rules_out_the_longer_ones(monkeypatch, tmp_path):
    pool = candidates(2.3, 2.4, 2.5)
    runs = stub_front(monkeypatch, {2.3: 0.8})
    assert ladder.bench_pick(pool, load_corners()[0], ROOT / "cells/flash4_preamp.spice", LATCH, tmp_path) is None
    assert set(runs) == {2.3}


def test_bench_stops_at_its_count(monkeypatch, tmp_path):
    pool = candidates(2.3) + [ladder.LadderCandidate(3.2, 3, end=0.6)]
    runs = stub_front(monkeypatch, {2.3: 0.8, 3.2: 0.8})
    assert ladder.bench_pick(pool, load_corners()[0], ROOT / "cells/flash4_preamp.spice", LATCH, tmp_path,
                             limit=1) is None
    assert set(runs) == {2.3}


def test_front_deck_needs_its_step_parameters(monkeypatch, tmp_path):
    garbled = tmp_path / "front.sp"
    garbled.write_text(ladder.FRONT.read_text().replace(".param past=3m", ""))
    monkeypatch.setattr(ladder, "FRONT", garbled)
    with pytest.raises(ValueError, match="past"):
        ladder.front_deck(load_corners()[0], "-600m", "3m", tmp_path, LATCH)


@pytest.mark.parametrize("order", [1, -1])
def test_report_shows_the_least_error_when_none_passes(measured, order):
    pool = [evaluated(measured, 2.25, 2), evaluated(measured, 3.2, 3)]
    for candidate, error in zip(pool, (1.8, 1.3)):
        candidate.figures["bench"] = {"case": printed([error] * 15)}
        candidate.figures["bench_missed"] = ["case: error"]
    text = ladder.report_text(pool, pool[::order], None, measured, "test")
    assert "Closest" in text and ladder.describe(pool[1]) + "." in text.split("Closest")[1]


@pytest.mark.parametrize("order", [1, -1])
def test_closest_takes_the_fewest_misses_then_the_least_screen(order):
    fewer, more, lower = ladder.LadderCandidate(1.0, 1), ladder.LadderCandidate(2.0, 1), ladder.LadderCandidate(3.0, 1)
    fewer.figures["screen_mv"], fewer.failed = 2.0, ["error screen"]
    more.figures["screen_mv"], more.failed = 0.5, ["error screen", "residual"]
    lower.figures["screen_mv"], lower.failed = 1.5, ["error screen"]
    assert ladder.closest([fewer, more, lower][::order]) is lower


def test_closest_needs_a_ladder_evaluated_in_full():
    assert ladder.closest([ladder.LadderCandidate(1.0, 1)]) is None
