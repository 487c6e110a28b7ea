"""Lookup error of the gm/ID tables against ngspice, by corner, kind and region, as opcheck sees it."""

import csv
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bagrel import opcheck  # noqa: E402
from bagrel.circuits import Cell, Device  # noqa: E402
from bagrel.gmid import (EDGE, LENGTH_EDGES, LENGTHS, VDS, VGS, VSB, WIDTH_EDGES, WIDTHS, load_tables,  # noqa: E402
                         table_corners)
from bagrel.netlist import netlist_text  # noqa: E402
from bagrel.spice import FIGURE, MODELS as LIBRARY  # noqa: E402

SEED = 41
DECKS = 2
DEVICES = 400
LEVELS = 100
WORKERS = 3
LIMITS = ROOT / "signoff/flash4.limits.toml"
FOLDER = ROOT / "build/table_accuracy"
PLACEMENTS = ("nodes", "between")
REGIONS = ("saturation", "triode", "triode_low_vds", "triode_low_vds_near_vth")
QUANTITIES = ("id", "gm", "gds")


def between(rng, axis, skip=()):
    """A value at 20 to 80% of a random interval of axis, leaving out intervals that start at an index in skip."""
    intervals = [index for index in range(len(axis) - 1) if index not in skip]
    index = intervals[rng.integers(len(intervals))]
    return float(axis[index] + rng.uniform(0.2, 0.8) * (axis[index + 1] - axis[index]))


def bin_edge_intervals(axis, edges):
    """Indices of the intervals from just below a model bin edge to the edge itself."""
    return {index for index in range(len(axis) - 1)
            if any(math.isclose(axis[index], edge - EDGE) and math.isclose(axis[index + 1], edge) for edge in edges)}


def random_cell(rng, kinds, placement):
    """Single devices of each kind on a common source, every one on a random choice of the kind's gate, drain
    and body sources, and every second one listed with drain and source exchanged."""
    devices, sources, ports = [], [], ["vss"]
    for kind in kinds:
        sign = 1 if kind == "nfet" else -1
        for terminal, axis, polarity in (("g", VGS, sign), ("d", VDS, sign), ("b", VSB, -sign)):
            for level in range(LEVELS):
                net = f"{terminal}{kind[0]}{level}"
                ports.append(net)
                sources.append(f"v{net} {net} 0 {polarity * between(rng, axis):.6f}")

        for number in range(DEVICES):
            if placement == "nodes":
                width = WIDTHS[rng.integers(len(WIDTHS))]
                length = LENGTHS[rng.integers(len(LENGTHS))]
            else:
                width = round(between(rng, WIDTHS, bin_edge_intervals(WIDTHS, WIDTH_EDGES)), 4)
                length = round(between(rng, LENGTHS, bin_edge_intervals(LENGTHS, LENGTH_EDGES)), 4)
            drain, gate, body = (f"{terminal}{kind[0]}{rng.integers(LEVELS)}" for terminal in "dgb")
            first, second = (drain, "vss") if number % 2 == 0 else ("vss", drain)
            devices.append(Device(f"{kind[0]}{number}", kind, first, gate, second, body, width, length, 1))
    return Cell("accuracy", tuple(ports), tuple(devices)), sources


def write_case(folder, cell, sources):
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{cell.name}.spice"
    netlist.write_text(netlist_text(cell, source="benches/table_accuracy.py"))
    bench = folder / f"{cell.name}_op.sp"
    outside = ["0" if port == "vss" else port for port in cell.ports]
    bench.write_text("\n".join([f"{cell.name}: single devices on shared bias sources", f".lib {LIBRARY} tt",
                                f".include {netlist.name}", ".param vdd=1.8", *sources,
                                f"xdut {' '.join(outside)} {cell.name}", ".end", ""]))
    return netlist, bench


def region(bias, vth):
    overdrive = bias["vgs"] - vth
    if bias["vds"] >= max(overdrive, 0.0) + 0.1:
        return "saturation"
    if bias["vds"] >= 0.05:
        return "triode"
    return "triode_low_vds" if overdrive > 0.3 else "triode_low_vds_near_vth"


def measured_rows(tables, corner, kinds, placement, seed, folder):
    """opcheck rows of one generated cell at one corner, with gds added, and the region of each device."""
    cell, sources = random_cell(numpy.random.default_rng(seed), kinds, placement)
    netlist, bench = write_case(folder, cell, sources)
    cell = opcheck.load_cell(netlist)
    opcheck.check_geometry(cell, netlist)

    # opcheck prints id and gm only, so the gds prints go into its control block and are read from the run log
    text, nodes = opcheck.bench_deck(bench, netlist, cell, corner)
    if text.count("\n.endc\n") != 1:
        raise RuntimeError(f"{bench}: opcheck wrote no single control block")
    extra = [f"print {opcheck.probe(device)}[gds]" for device in cell.devices]
    text = text.replace("\n.endc\n", "\n" + "\n".join(extra) + "\n.endc\n")
    voltages, currents = opcheck.operating_point(folder / "run", text, nodes, cell.devices, corner)
    printed = dict(FIGURE.findall((folder / "run/run.log").read_text()))

    rows = []
    for device in cell.devices:
        bias, predicted, outside = opcheck.predicted_row(tables, corner.name, device, voltages)
        if outside:
            raise RuntimeError(f"{folder}: {device.name} is biased outside the tables ({bias})")
        clamped, _ = opcheck.table_bias(bias)
        point = tables.table(device.kind, corner.name).at(device.width, device.length, clamped["vds"],
                                                          clamped["vsb"], vgs=clamped["vgs"])
        name = f"{opcheck.probe(device)}[gds]"
        if name not in printed:
            raise RuntimeError(f"{folder}: no {name} printed")
        simulated = dict(currents[device.name], gds=abs(float(printed[name])))
        predicted = dict(predicted, gds=point["gds"] * device.fingers)
        row = opcheck.Row(corner.name, device, bias, simulated, predicted, outside)
        rows.append((folder.name, placement, region(bias, point["vth"]), row))
    return rows


def summary_lines(rows):
    """Count, largest and rms error of each quantity for every corner, kind, placement and region above the floor."""
    groups = {}
    for _, placement, where, row in rows:
        if not row.floor:
            groups.setdefault((row.corner, row.device.kind, placement, where), []).append(row)
    corners = list(dict.fromkeys(row.corner for *_, row in rows))

    lines = []
    for key in sorted(groups, key=lambda key: (corners.index(key[0]), key[1], PLACEMENTS.index(key[2]),
                                               REGIONS.index(key[3]))):
        members = groups[key]
        prefix = "_".join(key)
        lines.append(f"{prefix}_count = {len(members)}")
        for quantity in QUANTITIES:
            errors = numpy.array([100 * row.error(quantity) for row in members])
            lines.append(f"{prefix}_{quantity}_max_pct = {numpy.max(numpy.abs(errors)):.2f}")
            lines.append(f"{prefix}_{quantity}_rms_pct = {numpy.sqrt(numpy.mean(errors ** 2)):.2f}")
    return lines


def write_rows(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["deck", "corner", "kind", "placement", "region", "device", "w", "l", "vgs", "vds", "vsb",
                         *(f"{quantity}_{side}" for quantity in QUANTITIES for side in ("sim", "table")), "floor"])
        for deck, placement, where, row in rows:
            device = row.device
            writer.writerow([deck, row.corner, device.kind, placement, where, device.name, device.width, device.length,
                             *(f"{row.bias[key]:.6f}" for key in ("vgs", "vds", "vsb")),
                             *(f"{values[quantity]:.6e}" for quantity in QUANTITIES
                               for values in (row.simulated, row.predicted)), int(row.floor)])


def main():
    tables = load_tables(ROOT / "build/tables")
    jobs = [(corner, kinds, placement, deck) for corner, kinds in table_corners(LIMITS)
            for placement in PLACEMENTS for deck in range(DECKS)]
    for corner, kinds, _, _ in jobs:
        for kind in kinds:
            tables.table(kind, corner.name)

    def job(number):
        corner, kinds, placement, deck = jobs[number]
        return measured_rows(tables, corner, kinds, placement, [SEED, number],
                             FOLDER / f"{corner.name}_{placement}_{deck}")

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        rows = [row for part in pool.map(job, range(len(jobs))) for row in part]

    write_rows(FOLDER / "rows.csv", rows)
    print(f"devices = {len(rows)}")
    print(f"below_floor = {sum(row.floor for *_, row in rows)}")
    for line in summary_lines(rows):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
