import pytest

from bagrel.corners import corner_named
from bagrel.spice import ROOT, corner_deck, run_deck

DECK = ROOT / "benches/preamp_offset.sp"


def deck_run(folder, changes=()):
    text = corner_deck(DECK, corner_named("tt"), {".include ../cells/": f".include {ROOT}/cells/"})
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    return run_deck(folder, text)


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return deck_run(tmp_path_factory.mktemp("clean"))


# half of a differential offset in series with each input gate of preamplifier 8 moves its
# balance the other way, whatever the gains of its two pairs
@pytest.mark.parametrize("planted", [2e-3, -2e-3])
def test_balance_reads_a_planted_offset(tmp_path, clean, planted):
    series = f"voffp inp8 inp {planted / 2}\nvoffn inn8 inn {-planted / 2}\nxp8 vdd 0 vbn inp8 inn8"
    values = deck_run(tmp_path, [("xp8 vdd 0 vbn inp inn", series)])
    assert values["balance_mv"] - clean["balance_mv"] == pytest.approx(-planted * 1e3, abs=0.05)


# 1 uA more on each output of preamplifier 8 lowers its common mode by 1 uA times its load
def test_common_mode_difference_against_a_hand_calculation(tmp_path, clean):
    drawn = "isink_p tp8 0 1u\nisink_n tn8 0 1u\nxp8 vdd 0 vbn"
    values = deck_run(tmp_path, [("xp8 vdd 0 vbn", drawn)])
    netlist = (ROOT / "cells/flash4_preamp.spice").read_text()
    line = next(line for line in netlist.splitlines() if line.startswith("Xrload_p "))
    size = dict(field.split("=") for field in line.split() if "=" in field)
    # res_high_po at tt: 325 ohm a square plus its head, as in the preamplifier sizing test
    resistance = 325 * (float(size["L"]) + 0.247) / float(size["W"]) + 345.8 / (float(size["W"]) + 0.156)
    shift = values["cm_difference_mv"] - clean["cm_difference_mv"]
    assert shift == pytest.approx(-resistance * 1e-6 * 1e3, rel=0.1)


def test_threshold_outside_the_sweep_prints_no_balance(tmp_path):
    values = deck_run(tmp_path, [("vreft8 reft8 0 {0.8+15*0.6/16}", "vreft8 reft8 0 1.8")])
    assert "balance_mv" not in values
