import re
import subprocess
import sys

import pytest

from bagrel.circuits.preamp import ports
from bagrel.sizing import load_sizing
from bagrel.spice import ROOT, bench_text, run_deck

sys.path.insert(0, str(ROOT / "benches"))
import preamp_post  # noqa: E402

DECK = ROOT / "benches/preamp.sp"
PREAMP_INCLUDE = ".include ../cells/flash4_preamp.spice"
LATCH = ROOT / "cells/flash4_latch.spice"
STICKY = ROOT / "tests/cases/sticky_latch.spice"
LINEAR = ROOT / "tests/cases/linear_preamp.spice"
UNBALANCED = ROOT / "tests/cases/unbalanced_preamp.spice"
CROSSINGS = ("delay_up_ns", "margin_up_ns", "delay_down_ns", "margin_down_ns")
DECISIONS = ("right_up", "right_down", "right_below", "right_above")
# from the step at a falling edge to the middle of the next rising edge
STEP_TO_EDGE_NS = 5.025
# the step from -600 mV to 3 mV past threshold 15 crosses after ln(4.512 / 0.012) time constants of
# a linear stand-in with a gain of 4, which puts the end of its 10 ns window at 1.6865 ns
WINDOW_TAU_NS = 10 / 5.9296


def deck_text(latch, preamp, latch_extra="", preamp_extra=""):
    text = bench_text("preamp.sp", latch, latch_extra)
    assert PREAMP_INCLUDE in text
    return text.replace(PREAMP_INCLUDE, f".include {preamp}\n{preamp_extra}")


def stand_in_run(folder, extra):
    """The bench on behavioural stand-ins of the latch and the preamplifier, without the kit."""
    text = deck_text(STICKY, LINEAR, ".param sticky=0", extra)
    text = re.sub(r"(?m)^\.lib .*$", "", text)
    text = re.sub(r"(?m)^xbias .*$", "rbias vbn 0 70k", text)
    text = re.sub(r"(?m)^xbiasp .*$", "rbiasp vbnp 0 70k", text)
    return run_deck(folder, text)


@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("preamp")
    return folder, run_deck(folder, deck_text(LATCH, ROOT / "cells/flash4_preamp.spice"))


def test_gain_and_time_constant_are_plausible(committed):
    _, values = committed
    for name in ("a0", "a0_lo", "a0_hi", "a0_even_lo", "a0_even_hi"):
        assert 2 < values[name] < 10, name
    assert 0.1 < values["tau_ns"] < 5


def test_steps_cross_in_time_and_decide_right(committed):
    _, values = committed
    for case in ("up", "down"):
        delay, margin = values[f"delay_{case}_ns"], values[f"margin_{case}_ns"]
        assert 0 < delay < STEP_TO_EDGE_NS
        assert delay + margin == pytest.approx(STEP_TO_EDGE_NS, abs=1e-3)
    assert [values[name] for name in DECISIONS] == [1, 1, 1, 1]


# at threshold 15 the reft device leaves overload and gives charge back, the refc device turns on
def test_tap_charge_has_the_sense_of_the_step(committed):
    _, values = committed
    assert -100 < values["charge_reft_fc"] < -1
    assert 1 < values["charge_refc_fc"] < 100
    assert 0 < values["kick_mv"] < 10


def test_post_step_gives_the_time_per_period(committed):
    folder, _ = committed
    run = subprocess.run([sys.executable, str(ROOT / "benches/preamp_post.py"), str(folder / "run.log")],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    name, value = run.stdout.strip().split(" = ")
    assert name == "wall_s_per_period" and float(value) > 0


def test_output_that_never_crosses_fails_the_crossing_measures(tmp_path):
    values = run_deck(tmp_path, deck_text(LATCH, UNBALANCED))
    assert not set(CROSSINGS) & set(values)
    assert "balance_mv" not in values
    assert values["right_up"] == 0
    log = (tmp_path / "run.log").read_text()
    for name in CROSSINGS:
        assert re.search(rf"^ meas tran {name} find .* failed!$", log, re.M), name


def test_linear_stand_in_reads_its_own_gain_and_pole(tmp_path):
    values = stand_in_run(tmp_path, ".param standin_gain=4 standin_tau=1n")
    for name in ("a0", "a0_lo", "a0_hi", "a0_even_lo", "a0_even_hi"):
        assert values[name] == pytest.approx(4, rel=1e-3), name
    assert values["tau_ns"] == pytest.approx(1, rel=0.01)
    assert values["delay_up_ns"] == pytest.approx(5.93, abs=0.02)
    assert values["margin_up_ns"] < 0


@pytest.mark.parametrize("tau_ns, crossed", [(WINDOW_TAU_NS * 0.99, True), (WINDOW_TAU_NS * 1.01, False)])
def test_crossing_counts_only_within_the_period_after_the_step(tmp_path, tau_ns, crossed):
    values = stand_in_run(tmp_path, f".param standin_gain=4 standin_tau={tau_ns}n")
    if crossed:
        assert values["delay_up_ns"] == pytest.approx(9.9, abs=0.05)
    else:
        assert "delay_up_ns" not in values and "margin_up_ns" not in values


# current pulses into inp while the input is held at the threshold, between the held periods and at -600 mV
@pytest.mark.parametrize("first, last", [("5u", "10u"), ("10u", "5u")])
def test_kick_is_the_larger_of_the_held_periods_in_both_orders(tmp_path, first, last):
    pulses = [f"ikick_{time} inp 0 pwl(0 0 {time}n 0 {time}.1n {level} {time}.5n {level} {time}.6n 0)"
              for time, level in ((15, first), (25, "50u"), (35, last))]
    values = stand_in_run(tmp_path, "\n".join([".param standin_gain=4 standin_tau=0.5n", *pulses]))
    assert values["kick_mv"] == pytest.approx(2.0, rel=0.01)


def test_instance_has_the_ports_of_the_committed_way():
    way = load_sizing(ROOT / "design/flash4.sizing.json")["preamp"]["way"]
    nodes = re.search(r"^xdut (.*) flash4_preamp$", DECK.read_text(), re.M).group(1).split()
    assert nodes == [{"vss": "0", "vbn": "vbnp"}.get(port, port) for port in ports(way)], \
        f"benches/preamp.sp must instantiate flash4_preamp with the ports of the {way} way"


def log(periods="periods = 1.450000e+01\n", transient="Transient analysis time = 2.9\n"):
    return "delay_up_ns         =  3.4e+00\n" + transient + periods


def test_post_divides_the_transient_time_by_the_periods():
    assert preamp_post.figures(log()) == {"wall_s_per_period": pytest.approx(0.2)}


@pytest.mark.parametrize("changes, message", [
    ({"periods": ""}, "measure periods missing"),
    ({"periods": "periods = failed\n"}, "measure periods missing"),
    ({"transient": ""}, "found 0"),
    ({"periods": "periods = 0\n"}, "not positive"),
])
def test_post_fails_on_a_missing_or_garbled_log(changes, message):
    with pytest.raises(preamp_post.LogError, match=message):
        preamp_post.figures(log(**changes))
