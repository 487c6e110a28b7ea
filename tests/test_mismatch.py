import json
import math
import re
from pathlib import Path

import numpy
import pytest

from bagrel.cli import main
from bagrel.mismatch import (JOBS, RESULT, SAMPLES, SEEDS, currents_at, fit_beta, fit_threshold, load_mismatch,
                             measure_point, spread, threshold_model, thresholds)

ROOT = Path(__file__).resolve().parents[1]
BUILT = ROOT / "build/tables"
FRESH = 400


@pytest.fixture(scope="module")
def built():
    return load_mismatch(BUILT)


def relative_error(samples):
    return 1 / math.sqrt(2 * (samples - 1))


# fit against direct runs
@pytest.mark.parametrize("w, l, seed", [(1.0, 0.15, 9001), (12.0, 1.0, 9002)])
def test_fit_matches_a_fresh_run(built, tmp_path, w, l, seed):
    assert seed not in SEEDS
    point = measure_point("nfet", w, l, FRESH, seed, tmp_path / "run")
    fitted = built.sigma_vt("nfet", w, l)
    tolerance = 4 * math.hypot(relative_error(FRESH), relative_error(SAMPLES))
    assert abs(fitted / point["sigma_vt_mv"] - 1) < tolerance


def test_build_point_repeats_with_its_seed(built, tmp_path):
    seed = SEEDS[JOBS.index(("nfet", 1.0, 0.15))]
    stored = next(point for point in built.points("nfet") if (point["w"], point["l"]) == (1.0, 0.15))
    again = measure_point("nfet", 1.0, 0.15, SAMPLES, seed, tmp_path / "run")
    assert stored["seed"] == seed
    assert again["sigma_vt_mv"] == pytest.approx(stored["sigma_vt_mv"], rel=1e-9)
    assert again["sigma_beta_pct"] == pytest.approx(stored["sigma_beta_pct"], rel=1e-9)


# hand calculation from the kit's mismatch terms at W = 1, L = 0.15
def test_fit_matches_the_kit_formula(built):
    w, l = 1.0, 0.15
    geometry = (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    expected = {"nfet": 3.356 * geometry / math.sqrt(w * l), "pfet": 5.856 / math.sqrt(w * l)}
    assert expected["nfet"] == pytest.approx(20.4, abs=0.05)
    tolerance = 3 * relative_error(SAMPLES)
    for kind, sigma in expected.items():
        assert abs(built.sigma_vt(kind, w, l) / sigma - 1) < tolerance, kind


def test_fingers_divide_by_their_root(built):
    assert built.sigma_vt("nfet", 1.0, 0.15, fingers=4) == pytest.approx(built.sigma_vt("nfet", 1.0, 0.15) / 2)
    assert built.sigma_beta("pfet", 3.0, 1.0, fingers=9) == pytest.approx(built.sigma_beta("pfet", 3.0, 1.0) / 3)
    assert built.sigma_vt("nfet", 1.0, 0.15, fingers=4) > built.sigma_vt("nfet", 4.0, 0.15)


@pytest.mark.parametrize("w, l, fingers", [(16.01, 1.0, 1), (0.41, 1.0, 1), (1.0, 4.01, 1), (1.0, 0.149, 1),
                                           (1.0, 1.0, 0), (1.0, 1.0, 1.5)])
def test_lookup_outside_the_grid_fails(built, w, l, fingers):
    with pytest.raises(ValueError):
        built.sigma_vt("nfet", w, l, fingers=fingers)


# threshold and current factor on synthetic curves
GATE = numpy.round(numpy.arange(361) * 0.005, 4)


def curve(shift, factor=1.0):
    thermal = 2 * 1.3 * 0.02585
    return factor * 2e-6 * numpy.log1p(numpy.exp((GATE - 0.5 - shift) / thermal)) ** 2


def test_threshold_follows_a_known_shift():
    found = thresholds(GATE, [curve(0.0), curve(0.0123), curve(-0.0301)], 1e-6)
    assert found[1] - found[0] == pytest.approx(0.0123, abs=5e-5)
    assert found[2] - found[0] == pytest.approx(-0.0301, abs=5e-5)


def test_current_factor_sees_a_factor_and_not_a_shift():
    _, shifted = spread(1.0, 0.1, GATE, [curve(-0.02), curve(0.0), curve(0.02)])
    assert numpy.std(shifted, ddof=1) < 1e-4

    # at constant current the threshold moves with the factor, so only part of it is seen
    vt, scaled = spread(1.0, 0.1, GATE, [curve(0.0, 0.99), curve(0.0), curve(0.0, 1.01)])
    assert vt[0] > vt[1] > vt[2]
    assert scaled[0] < scaled[1] < scaled[2]
    assert 0.006 < numpy.std(scaled, ddof=1) < 0.008


def test_threshold_takes_the_first_crossing():
    current = curve(0.0)
    dipped = current.copy()
    dipped[160:190] = current[140]
    target = current[150] * 0.999
    first, = thresholds(GATE, [dipped], target)
    assert GATE[149] < first <= GATE[150]
    assert thresholds(GATE, [current], target)[0] == pytest.approx(first)


def test_threshold_not_crossed_fails():
    current = curve(0.0)
    assert thresholds(GATE, [current], current[-1])[0] == pytest.approx(GATE[-1])
    with pytest.raises(ValueError, match="sample 0.*stays below"):
        thresholds(GATE, [current], current[-1] * 1.001)
    with pytest.raises(ValueError, match="sample 1"):
        thresholds(GATE, [current, current * 0.5], current[-1] * 0.99)
    assert thresholds(GATE, [current], current[0] * 1.001)[0] > GATE[0]
    with pytest.raises(ValueError, match="sample 0.*start"):
        thresholds(GATE, [current], current[0])


def test_overdrive_past_the_sweep_fails():
    current = curve(0.0)
    assert currents_at(GATE, [current], [GATE[-1]])[0] == pytest.approx(current[-1])
    with pytest.raises(ValueError, match="outside the sweep"):
        currents_at(GATE, [current], [GATE[-1] + 1e-4])


# fits
TRUE = (3.2, 0.06, 0.25, 0.05)


def points_of(parameters, widths=(0.42, 1.0, 3.0, 16.0), lengths=(0.15, 0.3, 1.0, 4.0)):
    return [{"w": w, "l": l, "samples": SAMPLES, "sigma_vt_mv": float(threshold_model(parameters, w, l)),
             "sigma_beta_pct": 0.04 / math.sqrt(w * l)} for w in widths for l in lengths]


def test_fit_recovers_known_parameters():
    fit = fit_threshold(points_of(TRUE))
    assert [fit[name] for name in ("A_mv_um", "a_um", "b_um", "c_um2")] == pytest.approx(TRUE, abs=1e-6)
    assert fit_beta(points_of(TRUE))["A_pct_um"] == pytest.approx(0.04)


def test_fit_with_as_many_points_as_parameters():
    points = points_of(TRUE, widths=(0.42, 16.0), lengths=(0.15, 4.0))
    assert fit_threshold(points)["b_um"] == pytest.approx(TRUE[2], abs=1e-6)


def test_fit_with_too_few_points_fails():
    points = points_of(TRUE)
    with pytest.raises(ValueError, match="too few"):
        fit_threshold(points[:3])
    with pytest.raises(ValueError, match="no points"):
        fit_beta([])


def test_fit_on_one_length_fails():
    with pytest.raises(ValueError, match="do not determine"):
        fit_threshold(points_of(TRUE, lengths=(1.0,)))


def test_fit_that_does_not_converge_fails():
    with pytest.raises(RuntimeError, match="did not converge"):
        fit_threshold(points_of(TRUE), iterations=1)


# result file
def result_of(points):
    return {"generator": "bagrel mismatch",
            "points": {kind: points for kind in ("nfet", "pfet")},
            "fits": {kind: {"sigma_vt": dict(zip(("A_mv_um", "a_um", "b_um", "c_um2"), TRUE)),
                            "sigma_beta": {"A_pct_um": 0.04}} for kind in ("nfet", "pfet")}}


@pytest.mark.parametrize("order", [1, -1])
def test_grid_bounds_in_either_order(tmp_path, order):
    (tmp_path / RESULT).write_text(json.dumps(result_of(points_of(TRUE)[::order])))
    loaded = load_mismatch(tmp_path)
    assert loaded.sigma_vt("pfet", 0.42, 0.15) == pytest.approx(float(threshold_model(TRUE, 0.42, 0.15)))
    assert loaded.sigma_vt("pfet", 16.0, 4.0) == pytest.approx(float(threshold_model(TRUE, 16.0, 4.0)))
    with pytest.raises(ValueError, match="outside"):
        loaded.sigma_vt("pfet", 16.01, 4.0)


def test_missing_result_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match=re.escape(str(tmp_path / RESULT))):
        load_mismatch(tmp_path)


def test_garbled_result_fails(tmp_path):
    text = json.dumps(result_of(points_of(TRUE)))
    (tmp_path / RESULT).write_text(text[: len(text) // 2])
    with pytest.raises(ValueError, match=re.escape(str(tmp_path / RESULT))):
        load_mismatch(tmp_path)
    result = result_of(points_of(TRUE))
    del result["fits"]["pfet"]["sigma_vt"]["c_um2"]
    (tmp_path / RESULT).write_text(json.dumps(result))
    with pytest.raises(ValueError, match="c_um2"):
        load_mismatch(tmp_path)


def test_command_refuses_nokit(tmp_path, capsys):
    code = main(["--kit", "nokit", "mismatch", "--out", str(tmp_path / "tables")])
    assert code == 1
    assert "nokit" in capsys.readouterr().err
    assert not (tmp_path / "tables").exists()
