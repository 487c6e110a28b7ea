import re

import pytest

from bagrel.spice import ROOT, run_deck

DECK = ROOT / "benches/front.sp"
LINEAR = ROOT / "tests/cases/linear_preamp.spice"
STICKY = ROOT / "tests/cases/sticky_latch.spice"
LADDER = ROOT / "tests/cases/ideal_ladder.spice"


def stand_in_run(folder, kick=0.0, past="3m", start="-600m", static=0.0):
    """The front-end bench on behavioural stand-ins of every cell, without the kit."""
    text = DECK.read_text()
    text = re.sub(r"(?m)^\.lib .*$", "", text)
    # the stand-in latch follows its input for the whole high phase, so it follows slowly
    # enough not to lose its decision in the 50 ps that clk takes to fall after the next step
    text = text.replace(".include ../cells/flash4_latch.spice", f".include {STICKY}\n.param sticky=0 follow=10u")
    text = text.replace(".include ../cells/flash4_preamp.spice", f".include {LINEAR}\n.param standin_gain=4 standin_tau=1p")
    text = text.replace(".include ../cells/flash4_ladder.spice", f".include {LADDER}\n.param kick={kick} static={static}")
    text = re.sub(r"(?m)^(xbias\w* )(\S+) .*$", r"r\1\2 0 70k", text)
    text = text.replace(".param past=3m", f".param past={past}").replace(".param start=-600m", f".param start={start}")
    values = run_deck(folder, text)
    log = (folder / "run.log").read_text()
    assert "failed!" not in log
    return values, [float(value) for value in re.findall(r"^error_mv = (\S+)$", log, re.M)], \
        [float(value) for value in re.findall(r"^correct = (\S+)$", log, re.M)]


# taps that no preamplifier loads add no error, and every decision is right on both sides
@pytest.mark.parametrize("past", ["3m", "-3m"])
def test_unloaded_ladder_adds_no_error(tmp_path, past):
    _, errors, decisions = stand_in_run(tmp_path, past=past)
    assert len(errors) == len(decisions) == 15
    assert max(errors) < 1e-3
    assert decisions == [1.0] * 15


# 1 mV on V_3 after the operating point moves T_3 (REFT of preamplifier 2) and T_13 (REFC of
# preamplifier 7) by 1 mV, and the even thresholds beside them by half as much
def test_tap_step_against_a_hand_calculation(tmp_path):
    _, errors, _ = stand_in_run(tmp_path, kick=1e-3)
    expected = [0.0] * 15
    for k, share in ((2, 0.5), (3, 1.0), (4, 0.5), (12, 0.5), (13, 1.0), (14, 0.5)):
        expected[k - 1] = share
    assert errors == pytest.approx(expected, abs=0.01)


def test_decisions_follow_the_side(tmp_path):
    _, _, decisions = stand_in_run(tmp_path, past="3m", start="600m")
    assert decisions == [1.0] * 15
    ideal = re.findall(r"^correct_ideal = (\S+)$", (tmp_path / "run.log").read_text(), re.M)
    assert [float(value) for value in ideal] == [1.0] * 15


# 5 mV on V_3 at DC moves T_3 up and T_13 down by 5 mV, and the steps go 3 mV past the moved
# thresholds, so every decision stays right and the ladder adds no error
@pytest.mark.parametrize("past", ["3m", "-3m"])
def test_steps_follow_the_static_thresholds(tmp_path, past):
    _, errors, decisions = stand_in_run(tmp_path, past=past, static=5e-3)
    static = [float(value) for value in re.findall(r"^tap_threshold_mv = (\S+)$", (tmp_path / "run.log").read_text(),
                                                   re.M)]
    assert static == pytest.approx([0, 5, 0, 0, 0, 0, -5, 0], abs=1e-3)
    assert decisions == [1.0] * 15
    assert max(errors) < 1e-3
