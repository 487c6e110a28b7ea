import json
import shutil

import numpy
import pytest

from bagrel.circuits import MODELS
from bagrel.cli import main
from bagrel.gmid import VGS, load_tables
from bagrel.spice import ROOT, fet_header, run_ngspice

TABLES = ROOT / "build/tables"

# one point in weak and one in strong inversion per kind, with the bias off the voltage grid,
# first on grid widths and lengths, then between them
POINTS = [
    ("nfet", 1.0, 0.5, 0.41, 0.93, 0.23),
    ("nfet", 1.0, 0.5, 1.21, 0.93, 0.23),
    ("pfet", 2.0, 0.75, 0.56, 0.93, 0.33),
    ("pfet", 2.0, 0.75, 1.31, 0.93, 0.33),
    ("nfet", 1.25, 0.4, 0.40, 0.9, 0.2),
    ("nfet", 1.25, 0.4, 1.20, 0.9, 0.2),
    ("pfet", 2.5, 0.6, 0.55, 0.9, 0.3),
    ("pfet", 2.5, 0.6, 1.30, 0.9, 0.3),
]
ON_GRID = 4

# the threshold moves with L faster than the interpolation follows between grid lengths,
# which weak inversion turns into up to about 8% of current
TOLERANCE = {True: 0.03, False: 0.10}

DIRECT = """direct operating points of single devices
{header}
.temp 27
{devices}
.control
op
{prints}
.endc
.end
"""


@pytest.fixture(scope="module")
def tables():
    return load_tables(TABLES)


@pytest.fixture(scope="module")
def direct(tmp_path_factory):
    devices, prints = [], []
    for number, (kind, width, length, vgs, vds, vsb) in enumerate(POINTS):
        sign = 1 if kind == "nfet" else -1
        devices += [f"vg{number} g{number} 0 {sign * vgs}", f"vd{number} d{number} 0 {sign * vds}",
                    f"vb{number} b{number} 0 {-sign * vsb}",
                    f"x{number} d{number} g{number} 0 b{number} {MODELS[kind]} L={length} W={width}"]
        prints += [f"print @m.x{number}.m{MODELS[kind]}[{quantity}]" for quantity in ("id", "gm")]
    found = {}
    output = run_ngspice(tmp_path_factory.mktemp("direct"), DIRECT.format(
        header=fet_header("tt"), devices="\n".join(devices), prints="\n".join(prints)))
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        if name.startswith("@m."):
            found[name.strip()] = abs(float(value))
    return found


@pytest.mark.parametrize("number", range(len(POINTS)))
def test_lookup_matches_a_direct_operating_point(tables, direct, number):
    kind, width, length, vgs, vds, vsb = POINTS[number]
    point = tables.table(kind, "tt").at(width, length, vds, vsb, vgs=vgs)
    for quantity in ("id", "gm"):
        simulated = direct[f"@m.x{number}.m{MODELS[kind]}[{quantity}]"]
        assert point[quantity] == pytest.approx(simulated, rel=TOLERANCE[number < ON_GRID]), quantity


def test_points_span_weak_and_strong_inversion(tables):
    ratios = [tables.table(kind, "tt").at(w, l, vds, vsb, vgs=vgs)["gm_id"]
              for kind, w, l, vgs, vds, vsb in POINTS]
    assert all(ratio > 20 for ratio in ratios[0::2])
    assert all(ratio < 8 for ratio in ratios[1::2])


def test_gm_id_lookup_returns_that_gm_id(tables):
    table = tables.table("nfet", "ss")
    point = table.at(2.0, 1.0, 0.6, 0.3, gm_id=15)
    assert point["gm_id"] == pytest.approx(15, rel=0.01)
    again = table.at(2.0, 1.0, 0.6, 0.3, vgs=point["vgs"])
    assert again["id"] == pytest.approx(point["id"], rel=1e-6)


def test_higher_gm_id_needs_lower_gate_voltage(tables):
    table = tables.table("pfet", "ff")
    assert table.at(1.0, 0.5, 0.9, gm_id=20)["vgs"] < table.at(1.0, 0.5, 0.9, gm_id=10)["vgs"]


def test_width_carries_the_current(tables):
    table = tables.table("nfet", "tt")
    density = table.at(1.0, 1.0, 0.9, 0.2, gm_id=12)["id_w"]
    assert table.width(35e-6, 1.0, 0.9, 0.2, gm_id=12) == pytest.approx(35e-6 / density)
    with pytest.raises(ValueError, match="not positive"):
        table.width(0, 1.0, 0.9, gm_id=12)


def test_width_is_per_finger(tables):
    table = tables.table("nfet", "tt")
    narrow = table.at(1.0, 0.5, 0.9, vgs=0.9)["id"]
    wide = table.at(2.0, 0.5, 0.9, vgs=0.9)["id"]
    assert 1.5 < wide / narrow < 2.5


@pytest.mark.parametrize("args, name", [
    ((0.3, 1.0, 0.9), "W"), ((8.0, 1.0, 0.9), "W"), ((1.0, 0.1, 0.9), "L"), ((1.0, 5.0, 0.9), "L"),
    ((1.0, 1.0, 2.1), "VDS"), ((1.0, 1.0, -0.01), "VDS"),
])
def test_outside_the_table_is_refused(tables, args, name):
    with pytest.raises(ValueError, match=name):
        tables.table("nfet", "tt").at(*args, vgs=0.9)


def test_gm_id_beyond_weak_inversion_is_refused(tables):
    with pytest.raises(ValueError, match="gm/ID"):
        tables.table("nfet", "tt").at(1.0, 1.0, 0.9, gm_id=60)


def test_both_or_neither_bias_is_refused(tables):
    table = tables.table("nfet", "tt")
    with pytest.raises(ValueError, match="exactly one"):
        table.at(1.0, 1.0, 0.9)
    with pytest.raises(ValueError, match="exactly one"):
        table.at(1.0, 1.0, 0.9, vgs=0.8, gm_id=10)


def test_missing_tables_fail(tmp_path):
    with pytest.raises(FileNotFoundError, match="tables.json"):
        load_tables(tmp_path)


def test_garbled_index_fails(tmp_path):
    (tmp_path / "tables.json").write_text((TABLES / "tables.json").read_text()[:200])
    with pytest.raises(ValueError, match="not a table index"):
        load_tables(tmp_path)


def test_garbled_table_fails(tmp_path):
    shutil.copy(TABLES / "tables.json", tmp_path)
    (tmp_path / "nfet_tt.npz").write_bytes(b"PK\x03\x04 not a table")
    with pytest.raises(ValueError, match="unreadable"):
        load_tables(tmp_path).table("nfet", "tt")


def test_missing_corner_fails(tables):
    with pytest.raises(ValueError, match="no table"):
        tables.table("nfet", "nocorner")


def test_index_names_its_generator():
    assert json.loads((TABLES / "tables.json").read_text())["generator"] == "bagrel tables"


def test_tables_command_refuses_nokit(tmp_path, capsys):
    assert main(["--kit", "nokit", "tables", "--out", str(tmp_path)]) == 1
    assert "nokit" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def synthetic_curve(ratios):
    """A curve over the VGS grid whose gm/ID follows ratios, spread evenly over the grid."""
    ratio = numpy.interp(numpy.linspace(0, 1, len(VGS)), numpy.linspace(0, 1, len(ratios)), ratios)
    return {"id": numpy.full(len(VGS), 1e-6), "gm": 1e-6 * ratio}


@pytest.mark.parametrize("ratios", [(30, 18, 22, 2), (22, 18, 30, 2)])
def test_gm_id_target_is_met_at_the_highest_crossing(tables, ratios):
    curve = synthetic_curve(ratios)
    vgs = tables.table("pfet", "tt").vgs_for(curve, 20)
    ratio = numpy.interp(vgs, VGS, curve["gm"] / curve["id"])
    assert ratio == pytest.approx(20, rel=1e-3)
    assert vgs > VGS[len(VGS) // 2]


def test_gm_id_never_reached_is_refused(tables):
    with pytest.raises(ValueError, match="above the largest"):
        tables.table("pfet", "tt").vgs_for(synthetic_curve((10, 5, 2)), 20)


BIN_EDGE = """nfet across the length bin edge at 0.18 um
{header}
.temp 125
{devices}
.control
op
{prints}
.endc
.end
"""


def test_lookup_keeps_to_one_bin_where_the_model_jumps(tables, tmp_path):
    lengths = (0.175, 0.1799, 0.18)
    devices = [f"x{number} d g 0 b {MODELS['nfet']} L={length} W=0.42" for number, length in enumerate(lengths)]
    devices = ["vg g 0 0.65", "vd d 0 1.234", "vb b 0 0"] + devices
    prints = [f"print @m.x{number}.m{MODELS['nfet']}[id]" for number in range(len(lengths))]
    output = run_ngspice(tmp_path, BIN_EDGE.format(header=fet_header("ss"), devices="\n".join(devices),
                                                   prints="\n".join(prints)))
    found = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        if name.startswith("@m."):
            found[name.strip()] = abs(float(value))
    simulated = [found[f"@m.x{number}.m{MODELS['nfet']}[id]"] for number in range(len(lengths))]
    assert simulated[2] / simulated[1] > 1.2
    looked = tables.table("nfet", "ss").at(0.42, 0.175, 1.234, 0.0, vgs=0.65)["id"]
    assert looked == pytest.approx(simulated[0], rel=0.05)
