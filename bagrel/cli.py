import argparse
import os
import sys
from pathlib import Path

from .circuits.ladder import ladder_cell
from .circuits.latch import latch_cell
from .circuits.preamp import preamp_cell
from .sizing import load_sizing


def cells_from(sizing_path):
    sizing = load_sizing(sizing_path)
    return [latch_cell(sizing["latch"]), preamp_cell(sizing["preamp"]), ladder_cell(sizing["ladder"])]


def run_netlist(args):
    from .netlist import write_netlist
    for cell in cells_from(args.sizing):
        path = Path(args.out) / f"{cell.name}.spice"
        write_netlist(cell, path, kit=args.kit)
        print(f"wrote {path}")


def run_layout(args):
    from .layout.build import DRAWERS, write_layout
    for cell in cells_from(args.sizing):
        if cell.name not in DRAWERS:
            print(f"no layout generator for {cell.name} yet; not drawn")
            continue
        gds, lef = write_layout(cell, Path(args.gds), Path(args.lef), kit=args.kit)
        print(f"wrote {gds} and {lef}")


def run_tables(args):
    from .gmid import command
    return command(args)


def run_mismatch(args):
    from .mismatch import command
    return command(args)


def run_opcheck(args):
    from .opcheck import command
    return command(args)


def run_coupling(args):
    from .coupling import command
    return command(args)


def run_size(args):
    if args.part == "ladder":
        from .ladder import command
    elif args.part == "latch":
        from .latch import command
    else:
        from .preamp import command
    if args.report is None:
        args.report = f"doc/sizing_{args.part}.rst"
    return command(args)


def run_figures(args):
    from .figures import command
    return command(args)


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

    tables = commands.add_parser("tables", help="gm/ID tables of nfet_01v8 and pfet_01v8 at every corner")
    tables.add_argument("--out", default="build/tables")
    tables.add_argument("--limits", default="signoff/flash4.limits.toml")
    tables.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    tables.set_defaults(run=run_tables)

    mismatch = commands.add_parser("mismatch", help="threshold and current factor mismatch fitted over W and L")
    mismatch.add_argument("--out", default="build/tables")
    mismatch.add_argument("--workers", type=int, default=os.cpu_count() or 1)
    mismatch.set_defaults(run=run_mismatch)

    opcheck = commands.add_parser("opcheck", help="predicted gm and drain current against the ngspice operating point")
    opcheck.add_argument("netlist")
    opcheck.add_argument("--bench", help="operating point deck; default benches/CELL_op.sp")
    opcheck.add_argument("--tables", default="build/tables")
    opcheck.add_argument("--limits", default="signoff/flash4.limits.toml")
    opcheck.add_argument("--corner", action="append", help="corner name, repeatable; default every corner")
    opcheck.set_defaults(run=run_opcheck)

    coupling = commands.add_parser("coupling", help="wiring capacitance of each mirror pair of the latch, side by side")
    coupling.add_argument("netlist", nargs="?", default="build/extracted/flash4_latch.spice")
    coupling.add_argument("--limit", type=float, default=1.0, metavar="PERCENT",
                          help="largest difference of a pair in percent of its mean; default 1")
    coupling.set_defaults(run=run_coupling)

    size = commands.add_parser("size", help="the latch, the preamplifier or the ladder sized for least area")
    size.add_argument("--tables", default="build/tables")
    size.add_argument("--latch", default="build/extracted/flash4_latch.spice",
                      help="latch netlist whose inputs load the preamplifier; default the extracted one")
    size.add_argument("--limits", default="signoff/flash4.limits.toml")
    size.add_argument("--folder", default="build/size")
    size.add_argument("--part", choices=("latch", "preamp", "ladder"), default="preamp")
    size.add_argument("--workers", type=int, default=os.cpu_count() or 1, help="bench runs at once")
    size.add_argument("--closest", action="store_true",
                      help="latch only: write the benched candidate closest to every constraint when none meets them")
    size.add_argument("--preamp", default="cells/flash4_preamp.spice",
                      help="preamplifier netlist on the ladder's taps in the front-end bench")
    size.add_argument("--report", help="default doc/sizing_PART.rst")
    size.set_defaults(run=run_size)

    figures = commands.add_parser("figures", help="gm/ID and mismatch plots as PNG")
    figures.add_argument("--tables", default="build/tables")
    figures.add_argument("--out", default="doc/figures")
    figures.set_defaults(run=run_figures)

    args = parser.parse_args(argv)
    try:
        code = args.run(args)
    except (ValueError, FileNotFoundError, RuntimeError) as error:
        print(f"bagrel: {error}", file=sys.stderr)
        return 1
    return code or 0


if __name__ == "__main__":
    sys.exit(main())
