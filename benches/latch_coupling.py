"""Offset of the latch against extra capacitance on one regenerating node, mV per fF."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bagrel.circuits.latch import latch_cell  # noqa: E402
from bagrel.netlist import netlist_text  # noqa: E402
from bagrel.sizing import load_sizing  # noqa: E402
from bagrel.spice import bench_text, figure, run_deck  # noqa: E402

COUPLINGS = [("lp", "clk"), ("lp", "clkb"), ("lp", "clkd"), ("lp", "q"), ("lp", "qb"), ("lp", "vss"), ("ln", "clk")]
EXTRA = 0.1e-15


def offset_mv(folder, tag, extra_line):
    cell = latch_cell(load_sizing(ROOT / "design" / "flash4.sizing.json")["latch"])
    run = folder / tag
    run.mkdir(parents=True, exist_ok=True)
    netlist = run / "flash4_latch.spice"
    netlist.write_text(netlist_text(cell).replace(f".ends {cell.name}", f"{extra_line}\n.ends {cell.name}"))
    return figure(run_deck(run, bench_text("latch_offset.sp", netlist)), "offset_mv", run)


def main():
    folder = ROOT / "build" / "coupling"
    base = offset_mv(folder, "none", "")
    print(f"offset_mv = {base:.3f}")
    for node, other in COUPLINGS:
        # the added capacitor lives only in this analysis copy of the netlist, never in cells/
        shifted = offset_mv(folder, f"{node}_{other}", f"cextra {node} {other} {EXTRA:g}")
        print(f"{node}_{other}_mv_per_ff = {(shifted - base) / (EXTRA * 1e15):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
