import re
import subprocess
import sys
from pathlib import Path

import pytest

from bagrel.circuits.latch import latch_cell
from bagrel.corners import corner_named
from bagrel.netlist import DIFFUSION, write_netlist
from bagrel.sizing import load_sizing
from bagrel.spice import INCLUDE, corner_deck, run_ngspice

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import latch_cm_post  # noqa: E402

BENCH = ROOT / "benches/latch_cm.sp"
POST = ROOT / "benches/latch_cm_post.py"
CASES = ROOT / "tests/cases"
SIZING = ROOT / "design/flash4.sizing.json"
REPLICAS = {"xrep_a": "mina_p", "xrep_b": "minb_n"}


def log(common, track, hold):
    """A log of the bench with rows (level, margin a, margin b) for each phase."""
    lines = [f"common mode {common}"]
    for phase, rows in (("track", track), ("hold", hold)):
        lines += [f"margin {phase} {level:.4f} {a:.6f} {b:.6f}" for level, a, b in rows]
    return "\n".join(lines) + "\n"


def falling(top=0.03, slope=1.0, levels=None):
    """Rows whose margins fall linearly by slope V/V to top at the last level."""
    levels = levels or [1.0 + 0.01 * k for k in range(51)]
    return [(level, top + slope * (levels[-1] - level), top + slope * (levels[-1] - level)) for level in levels]


def post(path):
    return subprocess.run([sys.executable, str(POST), str(path)], capture_output=True, text=True)


def test_linear_case_by_hand():
    run = post(CASES / "latch_cm_linear.txt")
    assert run.returncode == 0, run.stderr
    printed = {name: float(value) for name, value in (line.split(" = ") for line in run.stdout.splitlines())}

    # the least is track a, 0.2 - 0.8 (level - 1), which is 30 mV at 1.2125 V and 40 mV at 1.2 V
    assert printed == pytest.approx({"cm_v": 1.2, "margin_mv": 40, "margin_track_mv": 40, "margin_hold_mv": 60,
                                     "cm_max_v": 1.2125, "headroom_mv": 12.5})


# a margin just below 30 mV at the top crosses inside the sweep, just above it does not
@pytest.mark.parametrize("top, crossed", [(0.0299, True), (0.0301, False)])
def test_floor_at_the_top_of_the_sweep(top, crossed):
    rows = falling(top)
    figures = latch_cm_post.figures(log(1.2, rows, rows))
    if crossed:
        assert figures["cm_max_v"] == pytest.approx(1.5 - 0.0001, abs=1e-9)
        assert figures["headroom_mv"] == pytest.approx(299.9, abs=1e-6)
    else:
        assert figures["cm_max_v"] == latch_cm_post.BEYOND_V
        assert figures["headroom_mv"] == latch_cm_post.BEYOND_MV


# the same at the bottom, where a margin that never reaches 30 mV must not pass either
@pytest.mark.parametrize("bottom, crossed", [(0.0301, True), (0.0299, False)])
def test_floor_at_the_bottom_of_the_sweep(bottom, crossed):
    rows = falling(bottom - 0.5, slope=1.0)
    figures = latch_cm_post.figures(log(1.0, rows, rows))
    if crossed:
        assert figures["cm_max_v"] == pytest.approx(1.0001, abs=1e-9)
        assert figures["headroom_mv"] == pytest.approx(0.1, abs=1e-6)
    else:
        assert figures["cm_max_v"] == latch_cm_post.BEYOND_V
        assert figures["headroom_mv"] == latch_cm_post.BEYOND_MV
        assert figures["margin_mv"] == pytest.approx(29.9)


def test_beyond_the_sweep_is_reported(capsys):
    rows = falling(0.1)
    latch_cm_post.figures(log(1.2, rows, rows))
    assert "no crossing, margin 100.0 mV at the top of the sweep" in capsys.readouterr().err


# one of the four margins 20 mV lower than the others, each in turn, moves the crossing by
# 20 mV down a slope of 1 V/V and sets the margin at the common mode
@pytest.mark.parametrize("phase, device", [("track", 1), ("track", 2), ("hold", 1), ("hold", 2)])
def test_least_of_both_devices_and_both_phases(phase, device):
    rows = {"track": falling(0.0), "hold": falling(0.0)}
    rows[phase] = [tuple(value - 0.02 if index == device else value for index, value in enumerate(row))
                   for row in rows[phase]]
    figures = latch_cm_post.figures(log(1.3, rows["track"], rows["hold"]))
    assert figures["cm_max_v"] == pytest.approx(1.45, abs=1e-9)
    assert figures["margin_mv"] == pytest.approx(180)
    assert figures[f"margin_{phase}_mv"] == pytest.approx(180)
    other = "hold" if phase == "track" else "track"
    assert figures[f"margin_{other}_mv"] == pytest.approx(200)


@pytest.mark.parametrize("text, message", [
    ("", "expected one common mode line, found 0"),
    ("common mode 1.2\ncommon mode 1.3\n", "expected one common mode line, found 2"),
    ("common mode\n", "garbled common mode line"),
    (log(1.2, falling(), []), "0 margin rows of the hold phase"),
    (log(1.2, falling(), falling()[:-1]), "51 track rows against 50 hold rows"),
    (log(1.2, falling(), falling(levels=[1.0 + 0.01 * k + 0.001 for k in range(51)])), "track level 1.0 against hold level"),
    (log(1.2, falling()[::-1], falling()[::-1]), "levels do not rise"),
    (log(1.7, falling(), falling()), "common mode 1.7 outside the sweep"),
    (log(1.2, falling(), falling()).replace("margin hold 1.2000 0.330000", "margin hold 1.2000 nan"), "'nan' is not a number"),
    (log(1.2, falling(), falling()).replace("margin track 1.1000", "margin tracks 1.1000"), "garbled margin line"),
])
def test_garbled_log_fails(text, message):
    with pytest.raises(latch_cm_post.LogError, match=message):
        latch_cm_post.figures(text)


def test_truncated_and_missing_logs_fail(tmp_path):
    truncated = post(CASES / "latch_cm_truncated.txt")
    assert truncated.returncode == 1
    assert "garbled margin line 'margin hold 1.25 0.0'" in truncated.stderr
    missing = post(tmp_path / "run.log")
    assert missing.returncode == 1
    assert "No such file" in missing.stderr


def replica_lines():
    text = BENCH.read_text().replace("\n+ ", " ")
    return {name: re.search(rf"^{name} (\S+) (\S+) (\S+) 0 sky130_fd_pr__nfet_01v8 (.*)$", text, re.M)
            for name in REPLICAS}


def test_replicas_have_the_input_device_finger():
    # the replicas take their finger from one .param line, which the latch sizer rewrites for
    # each candidate
    sizes = load_sizing(SIZING)["latch"]
    for name, match in replica_lines().items():
        device = sizes[REPLICAS[name]]
        line = f".param replica_w={device['w']:g} replica_l={device['l']:g}"
        assert BENCH.read_text().splitlines().count(line) == 1
        assert match.group(4) == ("L={replica_l} W={replica_w} m=1 ad={%g*replica_w} as={%g*replica_w}"
                                  " pd={2*(replica_w+%g)} ps={2*(replica_w+%g)} mult=1"
                                  % (DIFFUSION, DIFFUSION, DIFFUSION, DIFFUSION))
    assert replica_lines()["xrep_a"].group(1, 2, 3) == ("drain_a", "tpa", "source")
    assert replica_lines()["xrep_b"].group(1, 2, 3) == ("drain_b", "tnb", "source")


def test_bias_diode_has_the_tail_size():
    tail = load_sizing(SIZING)["latch"]["mtail"]
    line = re.search(r"^xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 (.*)$", BENCH.read_text(), re.M).group(1)
    assert line == f"L={tail['l']:g} W={tail['w']:g} m={tail['fingers']} mult={tail['fingers']}"


def deck(folder, corner, direct=False):
    netlist = write_netlist(latch_cell(load_sizing(SIZING)["latch"]), Path(folder) / "flash4_latch.spice")
    text = corner_deck(BENCH, corner_named(corner), {INCLUDE: f".include {netlist}"})
    if direct:
        for replica, device in REPLICAS.items():
            text = text.replace(f"@m.{replica}.", f"@m.xdut.x{device}.")
    return text


@pytest.fixture(scope="module")
def replica_logs(tmp_path_factory):
    logs = {}
    for corner in ("tt", "ss", "ff"):
        folder = tmp_path_factory.mktemp(f"replica_{corner}")
        logs[corner] = run_ngspice(folder, deck(folder, corner))
    return logs


# on the schematic the cell's own devices can be read, and the replicas must agree with them
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_replicas_agree_with_the_cell_devices(tmp_path, replica_logs, corner):
    direct = latch_cm_post.sweeps(run_ngspice(tmp_path, deck(tmp_path, corner, direct=True)))[1]
    replica = latch_cm_post.sweeps(replica_logs[corner])[1]
    for phase in latch_cm_post.PHASES:
        assert len(direct[phase]) == len(replica[phase]) > 100
        for ours, theirs in zip(replica[phase], direct[phase]):
            assert ours[0] == theirs[0]
            assert ours[1:] == pytest.approx(theirs[1:], abs=2e-3)


@pytest.mark.parametrize("corner, common", [("tt", None), ("ss", 1.15), ("ff", None)])
def test_bench_gives_its_figures(replica_logs, corner, common):
    figures = latch_cm_post.figures(replica_logs[corner])
    if common is not None:
        assert figures["cm_v"] == pytest.approx(common, abs=1e-6)
    assert 1.15 <= figures["cm_v"] < 1.8
    assert figures["margin_mv"] == pytest.approx(min(figures["margin_track_mv"], figures["margin_hold_mv"]))
    assert figures["cm_v"] - 0.4 < figures["cm_max_v"] < figures["cm_v"] + 0.4
    assert figures["headroom_mv"] == pytest.approx((figures["cm_max_v"] - figures["cm_v"]) * 1e3)


def test_missing_latch_netlist_fails_the_run(tmp_path):
    text = corner_deck(BENCH, corner_named("tt"), {INCLUDE: f".include {tmp_path / 'flash4_latch.spice'}"})
    with pytest.raises(RuntimeError, match="Could not find include file"):
        run_ngspice(tmp_path, text)
