import importlib.util
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("latch_post", ROOT / "benches/latch_post.py")
latch_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(latch_post)


def measures(**changes):
    found = {"periods": 6, "half": 0.9, "d15": 0.0, "d25": 1.8, "d45": 0.0,
             "delay15": 200e-12, "delay25": 200e-12, "delay45": 200e-12}
    for node in latch_post.NODES:
        for edge in latch_post.EDGES:
            found.update({f"q_{node}_{edge}": 0.0, f"qhi_{node}_{edge}": 0.1e-15, f"qlo_{node}_{edge}": -0.1e-15,
                          f"v_{node}_{edge}": 1.2, f"hi_{node}_{edge}": 1.201, f"lo_{node}_{edge}": 1.199})
    # 30 uA idle, 36 uA clocked and 20 fC from the clock at each edge: 6 + 2 uA
    found.update({"idle": -30e-6, "supply": -36e-6})
    for edge in latch_post.CLOCK_EDGES:
        found.update({f"clk_start_{edge}": 0.0, f"clk_stop_{edge}": 20e-15})
    found.update(changes)
    return found


def log(found, transient="Transient analysis time = 1.2\n"):
    lines = [f"{name:<20}=  {value:e} from=  1e-08" for name, value in found.items()]
    return "\n".join(lines) + "\n" + transient


def test_figures_of_a_clean_log():
    figures = latch_post.figures(log(measures()))
    assert figures["delay_ps"] == pytest.approx(200)
    assert figures["charge_fc"] == pytest.approx(0.1)
    assert figures["kick_mv"] == pytest.approx(1)
    assert figures["clocked_ua"] == pytest.approx(8)
    assert figures["wall_s_per_period"] == pytest.approx(0.2)


# charge at each edge is taken from its own window start, and the clock adds its charge per period
def test_clocked_current_by_hand():
    found = measures(idle=-25e-6, supply=-40e-6, clk_start_35=5e-15, clk_stop_35=65e-15, clk_stop_55=-10e-15)
    delivered = 3 * 20e-15 + 60e-15 - 10e-15
    assert latch_post.clocked_ua(found) == pytest.approx((15e-6 + delivered / 50e-9) * 1e6)


# 12 uA is the row's limit at ff
@pytest.mark.parametrize("supply, above", [(-39.9e-6, False), (-40.1e-6, True)])
def test_clocked_current_either_side_of_the_row(supply, above):
    assert (latch_post.clocked_ua(measures(supply=supply)) > 12) == above


@pytest.mark.parametrize("first, last", [(150e-12, 250e-12), (250e-12, 150e-12)])
def test_delay_is_the_larger_in_both_orders(first, last):
    assert latch_post.largest_delay_ps(measures(delay15=first, delay45=last)) == pytest.approx(250)


@pytest.mark.parametrize("high, low", [(0.3e-15, -0.7e-15), (0.7e-15, -0.3e-15)])
def test_charge_is_the_larger_swing_either_way(high, low):
    found = measures(qhi_tna_50=high, qlo_tna_50=low)
    assert latch_post.largest_charge_fc(found) == pytest.approx(0.7)


@pytest.mark.parametrize("node_a, node_b", [("tpa", "tnb"), ("tnb", "tpa")])
def test_kick_is_the_largest_over_inputs_in_both_orders(node_a, node_b):
    found = measures(**{f"lo_{node_a}_30": 1.19, f"hi_{node_b}_55": 1.215})
    assert latch_post.largest_kick_mv(found) == pytest.approx(15)


def test_swing_is_taken_from_the_window_start():
    found = measures(q_tpb_35=0.5e-15, qhi_tpb_35=0.6e-15, qlo_tpb_35=0.5e-15)
    assert latch_post.largest_charge_fc(found) == pytest.approx(0.1)


@pytest.mark.parametrize("name, value", [("d15", 1.8), ("d25", 0.0), ("d45", 0.91)])
def test_wrong_decision_fails(name, value):
    with pytest.raises(latch_post.LogError, match=f"wrong decision at {name}"):
        latch_post.figures(log(measures(**{name: value})))


def test_decision_just_on_the_right_side_passes():
    assert latch_post.wrong_decisions(measures(d25=0.91, d15=0.89)) == []


@pytest.mark.parametrize("name", ["delay25", "qlo_tnb_55", "hi_tpa_30", "half", "periods", "idle", "supply",
                                  "clk_stop_45"])
def test_missing_measure_fails(name):
    found = measures()
    del found[name]
    with pytest.raises(latch_post.LogError, match=f"measure {name} missing"):
        latch_post.figures(log(found))


def test_missing_transient_time_fails():
    with pytest.raises(latch_post.LogError, match="found 0"):
        latch_post.figures(log(measures(), transient=""))


def test_two_transient_times_fail():
    twice = "Transient analysis time = 1\nTransient analysis time = 2\n"
    with pytest.raises(latch_post.LogError, match="found 2"):
        latch_post.figures(log(measures(), transient=twice))


def test_zero_periods_fail():
    with pytest.raises(latch_post.LogError, match="not positive"):
        latch_post.figures(log(measures(periods=0)))


def test_garbled_value_is_not_read():
    text = re.sub(r"(?m)^delay25 .*$", "delay25 = failed", log(measures()))
    with pytest.raises(latch_post.LogError, match="delay25 missing"):
        latch_post.figures(text)


def test_main_fails_on_a_missing_log(tmp_path, capsys):
    assert latch_post.main(["latch_post.py", str(tmp_path / "run.log")]) == 1
    assert "run.log" in capsys.readouterr().err


def test_main_without_log_or_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert latch_post.main(["latch_post.py"]) == 2


def test_main_prints_the_figures(tmp_path, capsys):
    path = tmp_path / "run.log"
    path.write_text(log(measures()))
    assert latch_post.main(["latch_post.py", str(path)]) == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["delay_ps = 200", "charge_fc = 0.1", "kick_mv = 1", "clocked_ua = 8",
                       "wall_s_per_period = 0.2"]
