import re

import pytest
from standin import STICKY, front_end_on_stand_ins

from bagrel import ladder
from bagrel.corners import load_corners
from bagrel.spice import ROOT, run_deck, run_ngspice

DECK = ROOT / "benches/front.sp"
LINEAR = ROOT / "tests/cases/linear_preamp.spice"
LADDER = ROOT / "tests/cases/ideal_ladder.spice"
NAMES = ("junction_mv", "tap_threshold_mv", "error_mv", "correct", "correct_ideal", "periods")


def printed(log, name):
    return [float(value) for value in re.findall(rf"^{name} = (\S+)$", log, re.M)]


def stand_in_run(folder, kick=0.0, past="3m", start="-600m", static=0.0, ideal=1, sticky=0.0):
    """The front-end bench on behavioural stand-ins of every cell, without the kit, and its log."""
    text = front_end_on_stand_ins(DECK.read_text(), folder)
    # the stand-in latch follows its input for the whole high phase, so it follows slowly
    # enough not to lose its decision in the 50 ps that clk takes to fall after the next step
    text = text.replace(".include ../cells/flash4_latch.spice", f".include {STICKY}\n.param sticky={sticky} follow=10u")
    text = text.replace(".include ../cells/flash4_preamp.spice", f".include {LINEAR}\n.param standin_gain=4 standin_tau=1p")
    text = text.replace(".include ../cells/flash4_ladder.spice", f".include {LADDER}\n.param kick={kick} static={static}")
    text = text.replace(".param past=3m", f".param past={past}").replace(".param start=-600m", f".param start={start}")
    text = text.replace(".param ideal=0", f".param ideal={ideal}")
    run_deck(folder, text)
    log = (folder / "run.log").read_text()
    assert "failed!" not in log and "Error" not in log
    return log


# taps that no preamplifier loads add no error, and every decision is right on both sides
@pytest.mark.parametrize("past", ["3m", "-3m"])
def test_unloaded_ladder_adds_no_error(tmp_path, past):
    log = stand_in_run(tmp_path, past=past)
    errors, decisions = printed(log, "error_mv"), printed(log, "correct")
    assert len(errors) == len(decisions) == 15
    assert max(errors) < 1e-3
    assert decisions == [1.0] * 15


# 1 mV on V_3 after the operating point moves T_3 (REFT of preamplifier 2) and T_13 (REFC of
# preamplifier 7) by 1 mV, and the even thresholds beside them by half as much
def test_tap_step_against_a_hand_calculation(tmp_path):
    errors = printed(stand_in_run(tmp_path, kick=1e-3), "error_mv")
    expected = [0.0] * 15
    for k, share in ((2, 0.5), (3, 1.0), (4, 0.5), (12, 0.5), (13, 1.0), (14, 0.5)):
        expected[k - 1] = share
    assert errors == pytest.approx(expected, abs=0.01)


def test_decisions_follow_the_side(tmp_path):
    log = stand_in_run(tmp_path, past="3m", start="600m")
    assert printed(log, "correct") == [1.0] * 15
    assert printed(log, "correct_ideal") == [1.0] * 15


# 5 mV on V_3 at DC moves T_3 up and T_13 down by 5 mV, and the steps go 3 mV past the moved
# thresholds, so every decision stays right and the ladder adds no error
@pytest.mark.parametrize("past", ["3m", "-3m"])
def test_steps_follow_the_static_thresholds(tmp_path, past):
    log = stand_in_run(tmp_path, past=past, static=5e-3)
    assert printed(log, "tap_threshold_mv") == pytest.approx([0, 5, 0, 0, 0, 0, -5, 0], abs=1e-3)
    assert printed(log, "correct") == [1.0] * 15
    assert max(printed(log, "error_mv")) < 1e-3


# after 1 mV on V_3 the latches see 4 x 2 mV at T_3 and 4 x 2.5 mV at T_2 and T_4, under the
# 11 mV that the stand-in latch needs to leave 0, and 4 x 3 mV or more elsewhere; the ideal taps
# keep every latch at 12 mV
def test_wrong_decisions_on_the_ladder_alone(tmp_path):
    log = stand_in_run(tmp_path, kick=1e-3, sticky=11e-3)
    assert printed(log, "correct") == [1.0, 0.0, 0.0, 0.0] + [1.0] * 11
    assert printed(log, "correct_ideal") == [1.0] * 15


# without the run on ideal taps the bench prints the same figures less the error and the ideal decisions
@pytest.mark.parametrize("case", [{"past": "3m"}, {"past": "-3m", "start": "600m", "static": 5e-3},
                                  {"kick": 1e-3, "sticky": 11e-3}])
def test_ladder_alone_prints_the_same_decisions(tmp_path, case):
    full = stand_in_run(tmp_path / "ideal", ideal=1, **case)
    alone = stand_in_run(tmp_path / "alone", ideal=0, **case)
    assert printed(alone, "error_mv") == [] and printed(alone, "correct_ideal") == []
    assert len(printed(alone, "correct")) == 15
    for name in ("junction_mv", "tap_threshold_mv", "correct", "periods"):
        assert printed(alone, name) == pytest.approx(printed(full, name), abs=1e-9)
    order = [line.split()[0] for line in alone.splitlines() if line.split()[:2][1:] == ["="]
             and line.split()[0] in NAMES]
    assert order == ["junction_mv"] * 15 + ["tap_threshold_mv"] * 8 + ["periods"] + ["correct"] * 15


def test_full_set_prints_each_case_in_order(tmp_path):
    log = stand_in_run(tmp_path)
    order = [line.split()[0] for line in log.splitlines() if line.split()[:2][1:] == ["="]
             and line.split()[0] in NAMES]
    assert order == (["junction_mv"] * 15 + ["tap_threshold_mv"] * 8 + ["periods"]
                     + ["error_mv", "correct", "correct_ideal"] * 15)


def test_missing_latch_netlist_fails_the_run(tmp_path):
    text = front_end_on_stand_ins(DECK.read_text(), tmp_path)
    text = text.replace(".include ../cells/flash4_latch.spice", "")
    text = text.replace(".include ../cells/flash4_preamp.spice", f".include {LINEAR}")
    text = text.replace(".include ../cells/flash4_ladder.spice", f".include {LADDER}")
    with pytest.raises(RuntimeError, match="ngspice failed"):
        run_deck(tmp_path, text)
    assert "unknown subckt" in (tmp_path / "run.log").read_text()


# the sizer's deck runs on ideal taps too, so every case prints its error
def test_sizer_runs_on_ideal_taps_too(tmp_path):
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "flash4_preamp.spice").write_text(LINEAR.read_text() + ".param standin_gain=4 standin_tau=1p\n")
    (cells / "flash4_ladder.spice").write_text(LADDER.read_text())
    latch = tmp_path / "latch.spice"
    latch.write_text(STICKY.read_text() + ".param sticky=0 follow=10u\n")
    text = ladder.front_deck(load_corners()[0], "-600m", "3m", cells, latch)
    assert re.findall(r"(?m)^\.param ideal=.*$", text) == [".param ideal=1"]
    figures = ladder.front_figures(load_corners()[0], "-600m", "3m", cells, latch, tmp_path / "run")
    assert len(figures["error_mv"]) == len(figures["correct"]) == 15
    assert max(figures["error_mv"]) < 1e-3 and figures["correct"] == [1.0] * 15
    assert ladder.front_misses({"case": figures}) == []
