import argparse
import sys
from pathlib import Path

from .circuits.latch import latch_cell
from .sizing import load_sizing


def cells_from(sizing_path):
    sizing = load_sizing(sizing_path)
    return [latch_cell(sizing["latch"])]


def run_netlist(args):
    from .netlist import write_netlist
    for cell in cells_from(args.sizing):
        path = Path(args.out) / f"{cell.name}.spice"
        write_netlist(cell, path, kit=args.kit)
        print(f"wrote {path}")


def run_layout(args):
    from .layout.build import write_layout
    for cell in cells_from(args.sizing):
        gds, lef = write_layout(cell, Path(args.gds), Path(args.lef), kit=args.kit)
        print(f"wrote {gds} and {lef}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="bagrel")
    parser.add_argument("--sizing", default="design/flash4.sizing.json")
    parser.add_argument("--kit", default="sky130")
    commands = parser.add_subparsers(dest="command", required=True)

    netlist = commands.add_parser("netlist", help="write the sized SPICE netlists")
    netlist.add_argument("--out", default="cells")
    netlist.set_defaults(run=run_netlist)

    layout = commands.add_parser("layout", help="draw every cell into GDS with its LEF abstract")
    layout.add_argument("--gds", default="build/gds")
    layout.add_argument("--lef", default="build/lef")
    layout.set_defaults(run=run_layout)

    args = parser.parse_args(argv)
    try:
        args.run(args)
    except (ValueError, FileNotFoundError) as error:
        print(f"bagrel: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
