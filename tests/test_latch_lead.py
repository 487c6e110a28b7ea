import json
import re

import pytest

from bagrel.circuits.latch import latch_cell
from bagrel.netlist import write_netlist
from bagrel.sizing import load_sizing
from bagrel.spice import ROOT, bench_text, run_deck

LEAD_LATCH = ROOT / "tests/cases/lead_latch.spice"
BENCH = ROOT / "benches/latch_lead.sp"
SIZING = ROOT / "design/flash4.sizing.json"
LIMIT_NS = 1.0
STEP_NS = 0.02
TOP_NS = 5.12
BEYOND_NS = TOP_NS + STEP_NS


def lead_deck(netlist, extra=""):
    return bench_text("latch_lead.sp", netlist, extra)


def lead_run(folder, up, down, wrong=0):
    """Figures of the bench on the stand-in, which reads its input up or down ns before each edge."""
    return run_deck(folder, lead_deck(LEAD_LATCH, f".param lead_up={up}n lead_down={down}n wrong={wrong}"))


def test_bench_drives_an_odd_latch_from_the_shared_fragment():
    text = BENCH.read_text()
    assert ".include ../benches/common/preamp_cm.sp" in text
    assert re.search(r"^xdut vdd 0 clk vbn tp tn tp tn d flash4_latch$", text, re.M)
    clock = re.compile(r"^vclk clk 0 .*$", re.M)
    assert clock.search(text).group(0) == clock.search((ROOT / "benches/latch.sp").read_text()).group(0)
    tail = json.loads(SIZING.read_text())["latch"]["mtail"]
    line = re.search(r"^xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 (.*)$", text, re.M).group(1)
    assert line == f"L={tail['l']:g} W={tail['w']:g} m={tail['fingers']} mult={tail['fingers']}"


# just inside and just past the limit, and unequal leads in both orders, each 10 ps off the
# search's 20 ps grid
@pytest.mark.parametrize("up, down", [(0.97, 0.97), (0.55, 1.03), (1.03, 0.55)])
def test_search_reads_the_set_lead_within_a_step(tmp_path, up, down):
    found = lead_run(tmp_path, up, down)
    assert found["lead_up_ns"] == pytest.approx(up, abs=STEP_NS)
    assert found["lead_down_ns"] == pytest.approx(down, abs=STEP_NS)
    assert found["lead_ns"] == max(found["lead_up_ns"], found["lead_down_ns"])
    assert (found["lead_ns"] > LIMIT_NS) == (max(up, down) > LIMIT_NS)


def test_latch_that_never_decides_right_reads_beyond_the_limit(tmp_path):
    found = lead_run(tmp_path, 1, 1, wrong=1)
    assert found["lead_up_ns"] == found["lead_down_ns"] == found["lead_ns"] == pytest.approx(BEYOND_NS)
    log = (tmp_path / "run.log").read_text()
    assert "lead_up not bracketed" in log and "lead_down not bracketed" in log


# a latch that reads its input after the edge is right at zero lead; one that reads it 7 ns before
# the edge is wrong over the whole range, and its sign is the worse
def test_zero_lead_and_a_lead_beyond_the_range(tmp_path):
    found = lead_run(tmp_path, -0.1, 7)
    assert found["lead_up_ns"] == 0
    assert found["lead_down_ns"] == found["lead_ns"] == pytest.approx(BEYOND_NS)
    assert "lead_down not bracketed" in (tmp_path / "run.log").read_text()


# with a 1 ns time constant the recovery starts 4.6 ns before the crossing, and at the top of the
# range the overload would be shorter than one clock period
def test_overload_shorter_than_a_period_gives_no_lead(tmp_path):
    text = lead_deck(LEAD_LATCH, ".param lead_up=1n lead_down=1n wrong=0")
    assert ".param tau=0.65n" in text
    found = run_deck(tmp_path, text.replace(".param tau=0.65n", ".param tau=1n"))
    assert "lead_ns" not in found and found["recovery_ns"] == pytest.approx(4.645, abs=0.01)
    assert "overload shorter than one clock period" in (tmp_path / "run.log").read_text()


def test_missing_latch_fails_the_run(tmp_path):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        run_deck(tmp_path, lead_deck(tmp_path / "absent.spice"))


# one plain transient of the bench's waveform with fixed crossings, each event in two clock periods
# of its own as in the search: overloaded from 1.5 ns after the previous decision, its decision at
# the rising edge 25.025 ns + 20 ns x (event - 1), read 9.9 ns after that edge
EDGE_NS = 25.025
PLAIN = """
.control
set num_threads=1
tran 10p {stop}n
{measures}
.endc
.end
"""


def plain_deck(text, events):
    """The bench with its waveform given event by event as (sign, crossing in ns) and no search."""
    overload = "(2*(v(vdd)-v(cm)))"
    expression = None
    for number, (sign, crossing) in enumerate(events):
        recovery = f"{sign}*max(residue*(1-exp(min(({crossing}n-time)/tau, 50))), -{overload})"
        start = EDGE_NS + 20 * (number - 1) + 1.5
        expression = recovery if expression is None else f"(time < {start}n) ? ({expression}) : ({recovery})"
    line = re.search(r"^bdiff diff 0 v=.*$", text, re.M).group(0)
    text = text.replace(line, f"bdiff diff 0 v={expression}")
    measures = []
    for number, (sign, crossing) in enumerate(events, 1):
        edge = EDGE_NS + 20 * (number - 1)
        measures += [f"meas tran d{number} find v(d) at={edge + 9.9}n",
                     f"meas tran held{number} find v(diff) at={edge - 10}n",
                     f"meas tran cross{number} when v(diff)=0 cross=1 from={edge - 18}n to={edge}n"]
    control = PLAIN.format(stop=EDGE_NS + 20 * (len(events) - 1) + 10, measures="\n".join(measures))
    return text[:text.index(".control")] + control.lstrip("\n")


def test_schematic_lead_at_tt_holds_in_a_plain_transient(tmp_path):
    netlist = write_netlist(latch_cell(load_sizing(SIZING)["latch"]), tmp_path / "flash4_latch.spice")
    found = run_deck(tmp_path / "search", lead_deck(netlist))
    up, down = found["lead_up_ns"], found["lead_down_ns"]
    assert 0 < up < TOP_NS and 0 < down < TOP_NS
    assert found["lead_ns"] == max(up, down)

    # right with the crossing 60 ps earlier than the lead and wrong with it 60 ps later, for each
    # sign; right is 1 up and 0 down
    margin = 0.06
    cases = [(1, up + margin, 1), (-1, down + margin, 0), (1, up - margin, 0), (-1, down - margin, 1)]
    events = [(sign, EDGE_NS + 20 * number - lead) for number, (sign, lead, _) in enumerate(cases)]
    plain = run_deck(tmp_path / "plain", plain_deck(lead_deck(netlist), events))
    for number, ((sign, lead, high), (_, crossing)) in enumerate(zip(cases, events), 1):
        assert plain[f"cross{number}"] * 1e9 == pytest.approx(crossing, abs=0.002)
        assert plain[f"held{number}"] == pytest.approx(-sign * found["overload_v"], rel=1e-3)
        assert (plain[f"d{number}"] > 0.9) == bool(high), f"{'up' if sign > 0 else 'down'} at a lead of {lead:.3f} ns"
    assert found["overload_v"] == pytest.approx(1.02, abs=0.02)
