import sys
from dataclasses import replace

import numpy
import pytest

from bagrel.gmid import EDGE, LENGTH_EDGES, LENGTHS, WIDTH_EDGES, WIDTHS
from bagrel.circuits import Device
from bagrel.opcheck import FLOOR, Row
from bagrel.spice import ROOT

sys.path.insert(0, str(ROOT / "benches"))
import table_accuracy  # noqa: E402

DEVICE = Device("Xn0", "nfet", "d", "g", "vss", "b", 1.0, 0.5, 1)


def row(id_factor=1.0, current=1e-6, name="Xn0"):
    simulated = {"id": current, "gm": 10 * current, "gds": current}
    predicted = {"id": current * id_factor, "gm": 10 * current, "gds": current}
    return Row("tt", replace(DEVICE, name=name), {"vgs": 0.8, "vds": 0.9, "vsb": 0.0}, simulated, predicted)


@pytest.mark.parametrize("vgs, vds, region", [
    (0.6, 0.2001, "saturation"), (0.6, 0.1999, "triode"),
    (0.4, 0.0501, "triode"), (0.4, 0.0499, "triode_low_vds_near_vth"),
    (0.8001, 0.03, "triode_low_vds"), (0.7999, 0.03, "triode_low_vds_near_vth"),
    (0.2, 0.1001, "saturation"), (0.2, 0.0999, "triode"),
])
def test_region_just_either_side_of_each_limit(vgs, vds, region):
    assert table_accuracy.region({"vgs": vgs, "vds": vds, "vsb": 0.0}, vth=0.5) == region


def test_between_nodes_stays_inside_one_model_bin():
    rng = numpy.random.default_rng(1)
    for axis, edges in ((WIDTHS, WIDTH_EDGES), (LENGTHS, LENGTH_EDGES)):
        skipped = table_accuracy.bin_edge_intervals(axis, edges)
        assert len(skipped) == sum(1 for edge in edges if edge - EDGE in axis)
        for _ in range(500):
            value = table_accuracy.between(rng, axis, skipped)
            assert not any(edge - EDGE <= value <= edge for edge in edges)
            assert value not in axis


@pytest.mark.parametrize("order", [1, -1])
def test_summary_takes_the_larger_error_in_either_order(order):
    rows = [("deck", "nodes", "saturation", row(1.02, name="Xsmall")),
            ("deck", "nodes", "saturation", row(0.95, name="Xlarge"))][::order]
    lines = dict(line.split(" = ") for line in table_accuracy.summary_lines(rows))
    assert lines["tt_nfet_nodes_saturation_count"] == "2"
    assert lines["tt_nfet_nodes_saturation_id_max_pct"] == "5.00"


def test_summary_leaves_out_rows_below_the_floor():
    rows = [("deck", "nodes", "saturation", row(1.5, current=FLOOR / 2)),
            ("deck", "nodes", "saturation", row(1.01))]
    lines = dict(line.split(" = ") for line in table_accuracy.summary_lines(rows))
    assert lines["tt_nfet_nodes_saturation_count"] == "1"
    assert lines["tt_nfet_nodes_saturation_id_max_pct"] == "1.00"


def test_missing_gds_print_fails(tmp_path, monkeypatch):
    from bagrel.gmid import load_tables, table_corners

    def operating_point(folder, text, nodes, devices, corner):
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.log").write_text("no figures\n")
        voltages = {net: 0.5 for net in nodes}
        return voltages, {device.name: {"id": 1e-6, "gm": 1e-5} for device in devices}

    monkeypatch.setattr(table_accuracy.opcheck, "operating_point", operating_point)
    monkeypatch.setattr(table_accuracy, "DEVICES", 2)
    corner, kinds = table_corners(table_accuracy.LIMITS)[0]
    with pytest.raises(RuntimeError, match=r"no @m\.xdut\.xn0\.msky130_fd_pr__nfet_01v8\[gds\] printed"):
        table_accuracy.measured_rows(load_tables(ROOT / "build/tables"), corner, kinds, "nodes", [1], tmp_path)
