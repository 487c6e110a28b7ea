import re
from argparse import Namespace
from dataclasses import replace

import numpy
import pytest

from bagrel.cli import main
from bagrel.gmid import LENGTHS, VDS, VGS, VSB, WIDTHS
from bagrel.circuits import Device
from bagrel.opcheck import FLOOR, TOLERANCE, Row, command, load_cell, report_lines, summary, worst
from bagrel.sizing import load_sizing
from bagrel.spice import ROOT

LATCH = ROOT / "cells/flash4_latch.spice"
TABLES = ROOT / "build/tables"
CASES = ROOT / "tests/cases"
DEVICE = Device("Xm1", "nfet", "d", "g", "s", "b", 1.0, 0.5, 1)
BIAS = {"vgs": 0.8, "vds": 0.9, "vsb": 0.0}


def row(id_factor=1.0, gm_factor=1.0, current=1e-6, name="Xm1", outside=False):
    device = replace(DEVICE, name=name)
    simulated = {"id": current, "gm": 10 * current}
    predicted = {"id": current * id_factor, "gm": 10 * current * gm_factor}
    return Row("tt", device, BIAS, simulated, predicted, outside)


def arguments(netlist, bench=None, corners=None, tables=TABLES):
    return Namespace(netlist=str(netlist), bench=bench and str(bench), tables=str(tables),
                     limits=str(ROOT / "signoff/flash4.limits.toml"), corner=corners, kit="sky130")


@pytest.mark.parametrize("quantity", ["id", "gm"])
@pytest.mark.parametrize("step, status", [(1.001, "FAIL"), (0.999, "ok")])
@pytest.mark.parametrize("side", [1, -1])
def test_comparison_at_the_tolerance(quantity, step, status, side):
    factor = 1 + side * TOLERANCE[quantity] * step
    checked = row(**{f"{quantity}_factor": factor})
    assert checked.status == status


@pytest.mark.parametrize("scale, status", [(0.99, "floor"), (1.01, "ok")])
def test_floor_at_its_limit(scale, status):
    assert row(current=FLOOR * scale).status == status


def test_prediction_above_the_floor_is_compared():
    assert row(id_factor=1.1, current=FLOOR * 0.95).status == "FAIL"


def test_worst_device_in_either_order():
    small = row(id_factor=1 + 0.2 * TOLERANCE["id"], name="Xsmall")
    large = row(gm_factor=1 - 0.6 * TOLERANCE["gm"], name="Xlarge")
    assert worst([small, large]).device.name == "Xlarge"
    assert worst([large, small]).device.name == "Xlarge"
    outside = row(current=1e-6, name="Xoutside", outside=True)
    assert worst([large, outside]).device.name == worst([outside, large]).device.name == "Xoutside"
    assert worst([row(current=FLOOR / 10)]) is None


def test_worst_quantity_is_the_larger_share_of_its_tolerance():
    named = summary(row(id_factor=1 + 0.95 * TOLERANCE["id"], gm_factor=1 + 0.9 * TOLERANCE["gm"]))
    assert " id error " in named
    named = summary(row(id_factor=1 + 0.9 * TOLERANCE["id"], gm_factor=1 + 0.95 * TOLERANCE["gm"]))
    assert " gm error " in named


def test_nothing_compared_fails():
    assert report_lines([row(current=FLOOR / 10)])[-1].startswith("opcheck FAIL")


def test_missing_tables_name_the_index(tmp_path, capsys):
    code = main(["opcheck", str(LATCH), "--corner", "tt", "--tables", str(tmp_path / "none")])
    assert code == 1
    assert str(tmp_path / "none/tables.json") in capsys.readouterr().err


@pytest.mark.parametrize("old, new, message", [
    ("W=2 m=2", "W=two m=2", "w = 'two' is not a number"),
    ("sky130_fd_pr__nfet_01v8 L=1 W=2", "sky130_fd_pr__nfet_g5v0d10v5 L=1 W=2", "unknown model"),
    ("mult=1\nXmload_p", "mult=1\nRstray lp ln 1k\nXmload_p", "cannot read"),
    (".subckt flash4_latch", "* .subckt flash4_latch", "cannot read"),
])
def test_garbled_netlist_names_file_and_line(tmp_path, capsys, old, new, message):
    text = LATCH.read_text()
    assert old in text
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(text.replace(old, new, 1))
    code = main(["opcheck", str(garbled), "--corner", "tt", "--tables", str(TABLES)])
    error = capsys.readouterr().err
    assert code == 1
    assert re.search(rf"{re.escape(str(garbled))}:\d+: ", error)
    assert message in error


def test_netlist_without_subckt(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing here\n")
    with pytest.raises(ValueError, match=f"{empty}: no .subckt"):
        load_cell(empty)


def test_nokit_is_refused(capsys):
    code = main(["--kit", "nokit", "opcheck", str(LATCH), "--corner", "tt"])
    assert code == 1
    assert "nokit" in capsys.readouterr().err


def test_bench_bias_diode_has_the_tail_size():
    tail = load_sizing(ROOT / "design/flash4.sizing.json")["latch"]["mtail"]
    text = (ROOT / "benches/flash4_latch_op.sp").read_text()
    line = re.search(r"^xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 (.*)$", text, re.M).group(1)
    assert line == f"L={tail['l']:g} W={tail['w']:g} m={tail['fingers']} mult={tail['fingers']}"


def test_latch_passes_at_tt(tmp_path, capsys):
    code = command(arguments(LATCH, corners=["tt"]), tmp_path)
    lines = capsys.readouterr().out.splitlines()
    assert code == 0
    assert lines[-1] == "opcheck PASS"
    assert len(lines) == 1 + len(load_cell(LATCH).devices) + 2
    assert sum(line.endswith(" ok") for line in lines) >= 10


def test_swapped_devices_with_fingers(tmp_path, capsys):
    code = command(arguments(CASES / "opcheck_swap.spice", CASES / "opcheck_swap_op.sp", ["tt"]), tmp_path)
    lines = capsys.readouterr().out.splitlines()
    assert code == 0, "\n".join(lines)
    nfet = next(line.split() for line in lines if line.split()[:2] == ["tt", "Xn1"])
    pfet = next(line.split() for line in lines if line.split()[:2] == ["tt", "Xp1"])
    assert nfet[5:9] == ["3", "0.710", "0.930", "0.000"]
    assert pfet[5:9] == ["2", "0.810", "0.870", "0.000"]


def between(rng, axis, low, high):
    nodes = [index for index in range(len(axis) - 1) if axis[index] >= low and axis[index + 1] <= high]
    index = nodes[rng.integers(len(nodes))]
    return float(axis[index] + rng.uniform(0.2, 0.8) * (axis[index + 1] - axis[index]))


def offgrid_case(folder, count, seed):
    """A cell of nfets and pfets on table widths and lengths, each biased in saturation between grid nodes."""
    rng = numpy.random.default_rng(seed)
    ports, sources, lines = [], [], []
    for kind, sign in (("nfet", 1), ("pfet", -1)):
        for number in range(count):
            vgs = between(rng, VGS, 0.4, 1.2)
            vds = between(rng, VDS, vgs + 0.05, 1.95)
            vsb = between(rng, VSB, 0.0, 1.0)
            nets = [f"{terminal}{kind[0]}{number}" for terminal in "dgsb"]
            ports += nets
            for net, value in zip(nets, (sign * vds, sign * vgs, 0.0, -sign * vsb)):
                sources.append(f"v{net} {net} 0 {value:.6f}")
            lines.append(f"X{kind[0]}{number} {' '.join(nets)} sky130_fd_pr__{kind}_01v8"
                         f" L={LENGTHS[rng.integers(len(LENGTHS))]:g} W={WIDTHS[rng.integers(len(WIDTHS))]:g} m=1")
    netlist = folder / "offgrid.spice"
    netlist.write_text("\n".join([f".subckt offgrid {' '.join(ports)}", *lines, ".ends offgrid", ""]))
    bench = folder / "offgrid_op.sp"
    bench.write_text("\n".join(["offgrid bias points", ".lib models tt", ".include offgrid.spice",
                                ".param vdd=1.8", *sources, f"xdut {' '.join(ports)} offgrid", ".end", ""]))
    return netlist, bench


def test_tables_hold_the_tolerance_between_grid_nodes(tmp_path, capsys):
    netlist, bench = offgrid_case(tmp_path, 30, seed=3)
    code = command(arguments(netlist, bench), tmp_path / "runs")
    lines = capsys.readouterr().out.splitlines()
    assert code == 0, "\n".join(lines[-2:])
    assert sum(line.endswith(" ok") for line in lines) > 120
