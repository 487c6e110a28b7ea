import re

import pytest
from standin import STICKY, front_end_on_stand_ins

from bagrel.spice import ROOT, run_deck

DECK = ROOT / "benches/front_kick.sp"
DRAWING = ROOT / "tests/cases/drawing_preamp.spice"
LADDER = ROOT / "tests/cases/ideal_ladder.spice"
# eight preamplifiers draw from inp and inn through the 200 ohm source resistors
OHM_PER_PREAMP = 8 * 200


def stand_in_run(folder, draw_inp=0.0, draw_inn=0.0, draw_at="25n", draw_period="10n", latch=True):
    """The kick bench on stand-ins whose preamplifiers draw a current pulse from inp and inn."""
    text = front_end_on_stand_ins(DECK.read_text(), folder)
    text = text.replace(".include ../cells/flash4_latch.spice",
                        f".include {STICKY}\n.param sticky=0 follow=10u" if latch else "")
    text = text.replace(".include ../cells/flash4_preamp.spice", f".include {DRAWING}\n.param draw_inp={draw_inp} "
                        f"draw_inn={draw_inn} draw_at={draw_at} draw_period={draw_period}")
    text = text.replace(".include ../cells/flash4_ladder.spice", f".include {LADDER}")
    values = run_deck(folder, text)
    assert "failed!" not in (folder / "run.log").read_text()
    return values


# a pulse of I from each of eight preamplifiers moves inp by 1600 ohm x I
def test_kick_against_a_hand_calculation(tmp_path):
    values = stand_in_run(tmp_path, draw_inp=1.5e-6)
    assert values["kick_inp_mv"] == pytest.approx(OHM_PER_PREAMP * 1.5e-6 * 1e3, rel=1e-3)
    assert values["kick_inn_mv"] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("past", [False, True])
def test_kick_just_either_side_of_the_row(tmp_path, past):
    draw = 4e-3 * (1.001 if past else 0.999) / OHM_PER_PREAMP
    values = stand_in_run(tmp_path, draw_inp=draw, draw_inn=draw)
    for name in ("kick_inp_mv", "kick_inn_mv"):
        assert (values[name] > 4.0) == past
        assert values[name] == pytest.approx(4.0 * (1.001 if past else 0.999), rel=2e-4)


# unequal kicks land on their own inputs in either order
@pytest.mark.parametrize("draws", [(1e-6, 2.5e-6), (2.5e-6, 1e-6)])
def test_inp_and_inn_each_read_their_own_kick(tmp_path, draws):
    values = stand_in_run(tmp_path, *draws)
    assert values["kick_inp_mv"] == pytest.approx(OHM_PER_PREAMP * draws[0] * 1e3, rel=1e-3)
    assert values["kick_inn_mv"] == pytest.approx(OHM_PER_PREAMP * draws[1] * 1e3, rel=1e-3)


# the first three periods are left out, and the last one is read
@pytest.mark.parametrize("draw_at, counted", [("3n", False), ("15n", False), ("25n", False), ("31n", True),
                                              ("55n", True)])
def test_kick_is_read_from_the_fourth_period(tmp_path, draw_at, counted):
    values = stand_in_run(tmp_path, draw_inp=2e-6, draw_at=draw_at, draw_period="1")
    assert values["kick_inp_mv"] == pytest.approx(OHM_PER_PREAMP * 2e-6 * 1e3 if counted else 0.0, abs=1e-3)


def test_missing_latch_netlist_fails_the_run(tmp_path):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        stand_in_run(tmp_path, draw_inp=1e-6, latch=False)
    assert re.search(r"unknown subckt: \S*xlatch01", (tmp_path / "run.log").read_text())
