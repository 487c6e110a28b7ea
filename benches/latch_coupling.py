"""Offset of the latch against extra capacitance on one regenerating node, mV per fF."""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bagrel.circuits.latch import latch_cell  # noqa: E402
from bagrel.netlist import netlist_text  # noqa: E402
from bagrel.sizing import load_sizing  # noqa: E402

DECK = ROOT / "benches" / "latch_offset.sp"
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n"
COUPLINGS = [("lp", "clk"), ("lp", "clkb"), ("lp", "clkd"), ("lp", "q"), ("lp", "qb"), ("lp", "vss"), ("ln", "clk")]
EXTRA = 0.1e-15


def offset_mv(folder, tag, extra_line):
    cell = latch_cell(load_sizing(ROOT / "design" / "flash4.sizing.json")["latch"])
    netlist = folder / f"{tag}.spice"
    netlist.write_text(netlist_text(cell).replace(f".ends {cell.name}", f"{extra_line}\n.ends {cell.name}"))
    deck = folder / f"{tag}.sp"
    deck.write_text(DECK.read_text().replace(".include ../cells/flash4_latch.spice", f".include {netlist}"))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    match = re.search(r"^offset_mv = (\S+)", run.stdout, re.M)
    if run.returncode != 0 or not match:
        raise RuntimeError(f"{deck}: no offset\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return float(match.group(1))


def main():
    folder = ROOT / "build" / "coupling"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    base = offset_mv(folder, "none", "")
    print(f"offset_mv = {base:.3f}")
    for node, other in COUPLINGS:
        # the added capacitor lives only in this analysis copy of the netlist, never in cells/
        shifted = offset_mv(folder, f"{node}_{other}", f"cextra {node} {other} {EXTRA:g}")
        print(f"{node}_{other}_mv_per_ff = {(shifted - base) / (EXTRA * 1e15):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
