import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from bagrel.circuits.latch import latch_cell
from bagrel.netlist import write_netlist
from bagrel.sizing import load_sizing
from bagrel.spice import bench_text, fet_header, run_deck

ROOT = Path(__file__).resolve().parents[1]
SIZING = ROOT / "design/flash4.sizing.json"
INPUT = 1e-3

# the latch held in its track phase, with static inputs
STATIC = """.include {netlist}
vsup vdd 0 {vdd}
vclk clk 0 0
ibias vdd vbn 10u
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L={l} W={w} m={m} mult={m}
vtpa tpa 0 {positive}
vtna tna 0 {negative}
vtpb tpb 0 {positive}
vtnb tnb 0 {negative}
xdut vdd 0 clk vbn tpa tna tpb tnb d flash4_latch
"""

TRACK = """track gain of the latch
{header}
""" + STATIC + """.control
set num_threads=1
op
print v(xdut.lp) v(xdut.ln)
{quantities}
.endc
.end
"""
QUANTITIES = [("mina_p", "nfet", "gm"), ("minb_p", "nfet", "gm"), ("mload_p", "pfet", "gds"),
              ("mreg_pp", "pfet", "gds"), ("mreg_pp", "pfet", "gm")]


def test_track_gain_matches_the_operating_point(tmp_path):
    sizes = load_sizing(SIZING)["latch"]
    netlist = write_netlist(latch_cell(sizes), tmp_path / "flash4_latch.spice")
    probes = [f"@m.xdut.x{name}.msky130_fd_pr__{kind}_01v8[{key}]" for name, kind, key in QUANTITIES]
    tail = sizes["mtail"]
    values = run_deck(tmp_path, TRACK.format(
        header=fet_header("tt"), netlist=netlist, vdd=1.8, l=tail["l"], w=tail["w"], m=tail["fingers"],
        positive=1.2 + INPUT / 2, negative=1.2 - INPUT / 2,
        quantities="\n".join(f"print {p}" for p in probes)))
    gm_in_a, gm_in_b, gds_load, gds_cross, gm_cross = (values[p] for p in probes)

    # lp sees the load, and the cross-coupled pfet only through its header, which is off
    expected = (gm_in_a + gm_in_b) / (gds_load + gds_cross - gm_cross)
    measured = (values["v(xdut.ln)"] - values["v(xdut.lp)"]) / INPUT
    assert measured == pytest.approx(expected, rel=0.1)
    assert 1.5 < measured < 4


@pytest.mark.parametrize("deck", ["latch.sp", "latch_offset.sp", "latch_interp.sp"])
def test_bench_bias_diode_has_the_tail_size(deck):
    tail = json.loads(SIZING.read_text())["latch"]["mtail"]
    text = (ROOT / "benches" / deck).read_text()
    line = re.search(r"^xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 (.*)$", text, re.M).group(1)
    assert line == f"L={tail['l']:g} W={tail['w']:g} m={tail['fingers']} mult={tail['fingers']}"


def test_bridge_patch_merges_switch_drain_and_source(tmp_path):
    patch = ROOT / "tests/faults/isolation_switch_bridged.patch"
    assert patch.read_text().splitlines()[0].startswith("deliberate test bug")
    assert shutil.which("patch"), "patch is not on PATH"
    shutil.copytree(ROOT / "bagrel", tmp_path / "bagrel")
    run = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr

    namespace = {}
    source = (tmp_path / "bagrel/circuits/latch.py").read_text()
    exec(compile(source.replace("from . import Cell, Device", "from bagrel.circuits import Cell, Device"),
                 "latch.py", "exec"), namespace)
    cell = namespace["latch_cell"](load_sizing(SIZING)["latch"])
    devices = {device.name: device for device in cell.devices}
    assert devices["miso_p"].drain == devices["miso_p"].source == "lp"
    assert devices["miso_n"].drain == devices["miso_n"].source == "ln"
    assert not {"xp", "xn"} & set(cell.nets())


def bench(tmp_path, deck, changes=()):
    netlist = write_netlist(latch_cell(load_sizing(SIZING)["latch"]), tmp_path / "flash4_latch.spice")
    text = bench_text(deck, netlist)
    for old, new in changes:
        assert old in text
        text = text.replace(old, new)
    return run_deck(tmp_path, text)


def test_latch_bench_gives_its_figures(tmp_path):
    values = bench(tmp_path, "latch.sp")
    figures = subprocess.run(["python3", str(ROOT / "benches/latch_post.py"), str(tmp_path / "run.log")],
                             capture_output=True, text=True)
    assert figures.returncode == 0, figures.stderr
    printed = dict(line.split(" = ") for line in figures.stdout.splitlines())
    assert sorted(printed) == ["charge_fc", "clocked_ua", "delay_ps", "kick_mv", "wall_s_per_period"]
    assert 100 < float(printed["delay_ps"]) < 1000
    assert 2 < float(printed["clocked_ua"]) < 40
    assert values["common_mode"] == pytest.approx(1.289, abs=0.01)
    assert values["d25"] > 0.9 > values["d15"]


STAND_IN = {"tpa": ("+", "+"), "tna": ("-", "+"), "tpb": ("+", "-"), "tnb": ("-", "-")}


def planted_offset(planted):
    """Lines of the stand-in with an input offset of planted volts added to both halves."""
    return [(f"b{node} src_{node} 0 v=v(cm){sign}(v(diff){spread}spread)/2",
             f"b{node} src_{node} 0 v=v(cm){sign}(v(diff){spread}spread)/2{sign}{planted / 2}")
            for node, (sign, spread) in STAND_IN.items()]


# an input offset planted in the stand-in moves the threshold by the same amount the other way
@pytest.mark.parametrize("planted, bracketed", [(0.0635, True), (-0.0635, True), (0.0645, False), (-0.0645, False)])
def test_offset_search_brackets_only_inside_its_window(tmp_path, planted, bracketed):
    values = bench(tmp_path, "latch_offset.sp", planted_offset(planted))
    if bracketed:
        assert values["offset_mv"] == pytest.approx(-planted * 1000, abs=0.2)
    else:
        assert "offset_mv" not in values


# with the halves at +-300 mV only one device of each half conducts, and the search still
# finds a planted offset
@pytest.mark.parametrize("planted", [0.02, -0.02])
def test_offset_search_with_halves_apart(tmp_path, planted):
    values = bench(tmp_path, "latch_offset.sp", planted_offset(planted) + [(".param spread=0", ".param spread=300m")])
    assert values["offset_mv"] == pytest.approx(-planted * 1000, abs=0.5)


HEADROOM = """input stage headroom of the latch
{header}
.temp {temp}
""" + STATIC + """.control
set num_threads=1
foreach level {low} {high}
  foreach source vtpa vtna vtpb vtnb
    alter $source dc = $level
  end
  op
{margins}
end
.endc
.end
"""


# common-mode range of the preamplifier outputs at each corner
@pytest.mark.parametrize("corner, vdd, temp, low, high", [
    ("ss", 1.62, 125, 0.9, 1.02),
    ("tt", 1.8, 27, 0.9, 1.35),
    ("ff", 1.98, -40, 0.9, 1.45),
])
def test_input_stage_stays_in_saturation(tmp_path, corner, vdd, temp, low, high):
    sizes = load_sizing(SIZING)["latch"]
    netlist = write_netlist(latch_cell(sizes), tmp_path / "flash4_latch.spice")
    tail = sizes["mtail"]
    margins = "\n".join(
        f"  let margin = @m.xdut.x{device}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.x{device}.msky130_fd_pr__nfet_01v8[vdsat]\n"
        f"  echo \"margin {device} $level $&margin\"" for device in ("mtail", "mina_p", "minb_n"))
    run_deck(tmp_path, HEADROOM.format(header=fet_header(corner), temp=temp, netlist=netlist, vdd=vdd,
                                       l=tail["l"], w=tail["w"], m=tail["fingers"], positive=low, negative=low,
                                       low=low, high=high, margins=margins))
    margins = re.findall(r"^margin (\S+) (\S+) (\S+)$", (tmp_path / "run.log").read_text(), re.M)
    assert len(margins) == 6
    for device, level, margin in margins:
        assert float(margin) > 0.05, f"{device} at {level} V: {margin} V above saturation"


# the sticky stand-in with 20 fF on clk and 4 uA from vdd while clk is high: the clock delivers
# 20 fF x 1.8 V at each rising edge, 3.6 uA over a 10 ns period, and the load adds 4 uA for the
# 5 ns that clk is high, 2 uA on average, none of it in the idle window of the track phase
def test_clocked_current_against_a_hand_calculation(tmp_path):
    sticky = (ROOT / "tests/cases/sticky_latch.spice").read_text()
    assert sticky.count(".ends flash4_latch") == 1
    loaded = sticky.replace(".ends flash4_latch", "cclk clk vss 20f\n"
                            "bload vdd vss i = (v(clk) > v(vdd)/2) ? 4u : 0\n.ends flash4_latch")
    stand_in = tmp_path / "clocked_latch.spice"
    stand_in.write_text(loaded)
    run_deck(tmp_path, bench_text("latch.sp", stand_in, ".param sticky=0"))
    figures = subprocess.run(["python3", str(ROOT / "benches/latch_post.py"), str(tmp_path / "run.log")],
                             capture_output=True, text=True)
    assert figures.returncode == 0, figures.stderr
    printed = dict(line.split(" = ") for line in figures.stdout.splitlines())
    assert float(printed["clocked_ua"]) == pytest.approx(3.6 + 2.0, rel=0.02)
