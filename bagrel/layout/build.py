from pathlib import Path

from .latch import draw_latch
from .lef import write_lef
from ..kit import check_kit

DRAWERS = {"flash4_latch": draw_latch}
DIRECTIONS = {"flash4_latch": {"d": "OUTPUT", "vdd": "INOUT", "vss": "INOUT"}}


def write_layout(cell, gds_dir, lef_dir, kit="sky130"):
    check_kit(kit)
    if cell.name not in DRAWERS:
        raise ValueError(f"no layout generator for {cell.name}")
    layout, top = DRAWERS[cell.name](cell)
    gds = Path(gds_dir) / f"{cell.name}.gds"
    lef = Path(lef_dir) / f"{cell.name}.lef"
    gds.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(gds))
    directions = {port: "INPUT" for port in cell.ports}
    directions.update(DIRECTIONS.get(cell.name, {}))
    write_lef(layout, top, lef, directions)
    return gds, lef
