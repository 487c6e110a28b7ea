"""Lookup error of the gm/ID tables against direct operating points of single devices."""

import random
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from bagrel.circuits import MODELS  # noqa: E402
from bagrel.corners import load_corners  # noqa: E402
from bagrel.gmid import LENGTHS, WIDTHS, load_tables  # noqa: E402
from bagrel.spice import MODELS as LIBRARY, run_ngspice  # noqa: E402

DRAWS = 25
SEED = 11
QUANTITIES = ("id", "gm", "gds")


def draw_points(generator, on_grid):
    points = []
    for kind in MODELS:
        for _ in range(DRAWS):
            if on_grid:
                width, length = generator.choice(WIDTHS), generator.choice(LENGTHS)
            else:
                width, length = round(generator.uniform(0.42, 7), 2), round(generator.uniform(0.15, 4), 2)
            points.append((kind, width, length, round(generator.uniform(0.2, 1.8), 3),
                           round(generator.uniform(0.05, 1.8), 3), round(generator.uniform(0, 0.7), 3)))
    return points


def direct(folder, corner, points):
    lines = [f"direct operating points at {corner.name}", f".lib {LIBRARY} {corner.process}",
             f".temp {corner.temp:g}"]
    for number, (kind, width, length, vgs, vds, vsb) in enumerate(points):
        sign = 1 if kind == "nfet" else -1
        lines += [f"vg{number} g{number} 0 {sign * vgs}", f"vd{number} d{number} 0 {sign * vds}",
                  f"vb{number} b{number} 0 {-sign * vsb}",
                  f"x{number} d{number} g{number} 0 b{number} {MODELS[kind]} L={length} W={width}"]
    lines += [".control", "op"]
    lines += [f"print @m.x{number}.m{MODELS[kind]}[{quantity}]"
              for number, (kind, *_) in enumerate(points) for quantity in QUANTITIES]
    lines += [".endc", ".end", ""]
    found = {}
    for line in run_ngspice(folder, "\n".join(lines)).splitlines():
        name, _, value = line.partition(" = ")
        if name.startswith("@m."):
            found[name.strip()] = abs(float(value))
    return found


def main():
    tables = load_tables(ROOT / "build/tables")
    generator = random.Random(SEED)
    for corner in load_corners():
        for on_grid in (True, False):
            points = draw_points(generator, on_grid)
            found = direct(ROOT / "build/gmid_accuracy" / f"{corner.name}_{on_grid}", corner, points)
            for kind in MODELS:
                errors = {quantity: [] for quantity in QUANTITIES}
                for number, (point_kind, width, length, vgs, vds, vsb) in enumerate(points):
                    if point_kind != kind:
                        continue
                    looked = tables.table(kind, corner.name).at(width, length, vds, vsb, vgs=vgs)
                    for quantity in QUANTITIES:
                        simulated = found[f"@m.x{number}.m{MODELS[kind]}[{quantity}]"]
                        errors[quantity].append(100 * (looked[quantity] / simulated - 1))
                grid = "grid" if on_grid else "between"
                for quantity, values in errors.items():
                    values = numpy.asarray(values)
                    print(f"{corner.name}_{kind}_{grid}_{quantity}_max_pct = {numpy.max(numpy.abs(values)):.2f}")
                    print(f"{corner.name}_{kind}_{grid}_{quantity}_rms_pct = {numpy.sqrt(numpy.mean(values ** 2)):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
