"""gm/ID tables of nfet_01v8 and pfet_01v8 from ngspice sweeps, and lookups in them."""

import json
import shutil
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from .circuits import MODELS
from .corners import Corner, load_corners
from .kit import check_kit
from .spice import MODELS as LIBRARY, fet_header, read_raw, run_ngspice

# finger widths and lengths in um. The kit's binned models jump at their bin edges (by 37%
# of drain current between L = 0.1799 and 0.18 um in one case), so every edge is on the grid
# twice, at the edge and just below it, and no interpolation spans two bins.
EDGE = 1e-4
WIDTH_EDGES = (0.55, 1.0, 3.0)
LENGTH_EDGES = (0.18, 0.25, 0.5, 1.0, 2.0, 4.0)
WIDTHS = tuple(sorted({0.42, 0.5, 0.64, 0.75, 1.5, 2.0}
                      | set(WIDTH_EDGES) | {round(edge - EDGE, 6) for edge in WIDTH_EDGES}))
LENGTHS = tuple(sorted({0.15, 0.16, 0.2, 0.3, 0.35, 0.75, 1.5, 3.0}
                       | set(LENGTH_EDGES) | {round(edge - EDGE, 6) for edge in LENGTH_EDGES}))


def sweep_points(sweeps):
    return numpy.concatenate([numpy.round(numpy.arange(start, stop + step / 2, step), 4)
                              for start, stop, step in sweeps])


# each voltage in sweeps of (start, stop, step): VGS finer where the current is exponential,
# VDS finer near zero, where a device near threshold saturates within a few kT/q
VGS_SWEEPS = ((0.0, 1.0, 0.025), (1.05, 2.0, 0.05))
VDS_SWEEPS = ((0.0, 0.1, 0.01), (0.15, 1.0, 0.05), (1.2, 2.0, 0.2))
VGS = sweep_points(VGS_SWEEPS)
VDS = sweep_points(VDS_SWEEPS)
VSB = (0.0, 0.25, 0.5, 0.75, 1.0, 1.25)
LINEAR_VDS = 0.1

# ngspice names of the operating point quantities, stored as positive magnitudes in the
# sense of the device (an nfet's gate-source voltage, a pfet's source-gate voltage) and,
# but for vth and vdsat, per um of width
QUANTITIES = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd", "vth", "vdsat")
LOGARITHMIC = ("id", "gm", "gds", "gmbs")
PER_WIDTH = ("id", "gm", "gds", "gmbs", "cgg", "cgs", "cgd", "cdd")
TINY = 1e-30
INDEX = "tables.json"


def instance(width, length):
    return f"xw{WIDTHS.index(width)}l{LENGTHS.index(length)}"


def probe(kind, width, length, quantity):
    return f"@m.{instance(width, length)}.m{MODELS[kind]}[{quantity}]"


def sweep_deck(kind, corner, width):
    """One deck that sweeps every length of one kind at one finger width and one corner, at each VSB.

    A deck holds one width, because ngspice spends more time per device and point on a deck of
    many devices."""
    sign = 1 if kind == "nfet" else -1
    lines = [f"gm/ID sweep of {MODELS[kind]} at {corner.name}, W = {width:g} um",
             fet_header(corner.process),
             f".temp {corner.temp:g}",
             "vg g 0 0", "vd d 0 0", "vb b 0 0"]
    lines += [f"{instance(width, length)} d g 0 b {MODELS[kind]} L={length:g} W={width:g}" for length in LENGTHS]

    probes = [probe(kind, width, length, quantity) for length in LENGTHS for quantity in QUANTITIES]
    lines += [".control", "set filetype=binary"]
    lines += [f"save {' '.join(probes[start:start + 40])}" for start in range(0, len(probes), 40)]
    for number, body in enumerate(VSB):
        lines.append(f"alter vb dc = {-sign * body:g}")
        for gate, (gate_start, gate_stop, gate_step) in enumerate(VGS_SWEEPS):
            for drain, (drain_start, drain_stop, drain_step) in enumerate(VDS_SWEEPS):
                lines += [f"dc vg {sign * gate_start:g} {sign * gate_stop:g} {sign * gate_step:g}"
                          f" vd {sign * drain_start:g} {sign * drain_stop:g} {sign * drain_step:g}",
                          f"write part_{number}_{gate}_{drain}.raw",
                          "destroy all"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def build_part(kind, corner, width, folder):
    """Run the sweep of one kind at one width and one corner in folder, and return its arrays."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    run_ngspice(folder, sweep_deck(kind, corner, width), timeout=1800)

    shape = (len(LENGTHS), len(VSB), len(VDS), len(VGS))
    arrays = {quantity: numpy.full(shape, numpy.nan, dtype=numpy.float32) for quantity in QUANTITIES}
    for number in range(len(VSB)):
        gate_offset = 0
        for gate, gate_sweep in enumerate(VGS_SWEEPS):
            gate_points = len(sweep_points([gate_sweep]))
            drain_offset = 0
            for drain, drain_sweep in enumerate(VDS_SWEEPS):
                drain_points = len(sweep_points([drain_sweep]))
                raw = folder / f"part_{number}_{gate}_{drain}.raw"
                vectors = read_raw(raw)
                for quantity in QUANTITIES:
                    for index, length in enumerate(LENGTHS):
                        name = probe(kind, width, length, quantity)
                        if name not in vectors:
                            raise RuntimeError(f"{raw}: no vector {name}")
                        values = vectors[name]
                        if values.size != drain_points * gate_points:
                            raise RuntimeError(f"{raw}: {name} has {values.size} points, "
                                               f"not {drain_points} x {gate_points}")
                        values = values.reshape(drain_points, gate_points)
                        if quantity in ("cgs", "cgd"):
                            values = -values
                        elif quantity in ("id", "vth", "vdsat"):
                            values = numpy.abs(values)
                        if quantity in PER_WIDTH:
                            values = values / width
                        arrays[quantity][index, number, drain_offset:drain_offset + drain_points,
                                         gate_offset:gate_offset + gate_points] = values
                raw.unlink()
                drain_offset += drain_points
            gate_offset += gate_points
    return arrays


def table_name(kind, corner_name):
    return f"{kind}_{corner_name}.npz"


def build_tables(out, corners, workers):
    """Every kind at every corner, one run folder and one ngspice thread for each width."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    jobs = [(kind, corner, width) for corner, kinds in corners for kind in kinds for width in WIDTHS]
    start = time.monotonic()

    def job(entry):
        kind, corner, width = entry
        folder = out / "runs" / f"{kind}_{corner.name}_w{WIDTHS.index(width)}"
        return kind, corner.name, width, build_part(kind, corner, width, folder)

    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(jobs)))) as pool:
        parts = list(pool.map(job, jobs))

    done = []
    for kind, name in dict.fromkeys((kind, name) for kind, name, _, _ in parts):
        found = {width: arrays for part_kind, part_name, width, arrays in parts if (part_kind, part_name) == (kind, name)}
        arrays = {quantity: numpy.stack([found[width][quantity] for width in WIDTHS]) for quantity in QUANTITIES}
        if any(numpy.isnan(values).any() for values in arrays.values()):
            raise RuntimeError(f"{kind} at {name}: the sweeps left part of the table empty")
        numpy.savez(out / table_name(kind, name), **arrays)
        done.append((kind, name))

    index = {
        "generator": "bagrel tables",
        "models": str(LIBRARY),
        "widths_um": list(WIDTHS),
        "lengths_um": list(LENGTHS),
        "vsb": list(VSB),
        "vds": VDS.tolist(),
        "vgs": VGS.tolist(),
        "quantities": list(QUANTITIES),
        "corners": {corner.name: {"process": corner.process, "temp": corner.temp, "vdd": corner.vdd,
                                  "kinds": list(kinds)}
                    for corner, kinds in corners},
        "tables": {f"{kind}_{name}": table_name(kind, name) for kind, name in done},
        "seconds": round(time.monotonic() - start, 1),
        "workers": workers,
    }
    (out / INDEX).write_text(json.dumps(index, indent=1) + "\n")
    return index


def table_corners(limits):
    """Every kind at each corner of the limits file, and the nfet at ss and -40 C, where the
    outer input pairs have the least headroom."""
    corners = load_corners(limits)
    slow = next((corner for corner in corners if corner.process == "ss"), None)
    if slow is None:
        raise ValueError(f"{limits}: no ss corner, which the cold slow table is taken from")
    return [(corner, tuple(MODELS)) for corner in corners] + [(Corner("ss_cold", "ss", slow.vdd, -40.0), ("nfet",))]


def command(args):
    check_kit(args.kit)
    if args.workers < 1:
        raise ValueError("--workers must be at least 1")
    index = build_tables(args.out, table_corners(args.limits), args.workers)
    print(f"wrote {len(index['tables'])} tables to {args.out} in {index['seconds']} s "
          f"with {args.workers} workers")
    return 0


def bracket(axis, value, name):
    """Index and weight of value between two neighbours on a rising axis."""
    axis = numpy.asarray(axis, dtype=float)
    span = 1e-9 * (axis[-1] - axis[0])
    if not axis[0] - span <= value <= axis[-1] + span:
        raise ValueError(f"{name} = {value:g} is outside the table, {axis[0]:g} to {axis[-1]:g}")
    index = int(numpy.clip(numpy.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
    weight = (value - axis[index]) / (axis[index + 1] - axis[index])
    return index, float(numpy.clip(weight, 0.0, 1.0))


class Table:
    """One device kind at one corner. Widths are per finger, voltages are device magnitudes."""

    def __init__(self, kind, corner, arrays):
        self.kind = kind
        self.corner = corner
        self.arrays = arrays

    def curve(self, w, l, vds, vsb=0.0):
        """Every quantity of one finger over the gate voltage grid at one W, L, VDS and VSB."""
        # W and L are interpolated in 1/W and 1/L, as the models' bin terms run
        axes = [(1 / numpy.asarray(WIDTHS), 1 / w, "W", w),
                (1 / numpy.asarray(LENGTHS), 1 / l, "L", l),
                (numpy.asarray(VSB), vsb, "VSB", vsb),
                (VDS, vds, "VDS", vds)]
        picks = []
        for axis, value, name, shown in axes:
            falling = axis[0] > axis[-1]
            try:
                index, weight = bracket(axis[::-1] if falling else axis, value, name)
            except ValueError:
                raise ValueError(f"{self.kind} at {self.corner}: {name} = {shown:g} is outside the table") from None
            if falling:
                index, weight = len(axis) - 2 - index, 1.0 - weight
            picks.append((index, weight))
        corner = tuple(slice(index, index + 2) for index, _ in picks)
        near_zero = VDS[picks[3][0] + 1] <= LINEAR_VDS

        result = {}
        for quantity, data in self.arrays.items():
            block = numpy.asarray(data[corner], dtype=float)
            logarithmic = quantity in LOGARITHMIC
            if logarithmic:
                block = numpy.log(numpy.maximum(block, 0) + TINY)
            for axis, (_, weight) in enumerate(picks):
                # near zero VDS the current runs linearly with VDS and falls to zero with it, so
                # that stretch is interpolated linearly; above it the logarithm follows the
                # exponential pull of VDS on a short device in weak inversion
                if logarithmic and axis == 3 and near_zero:
                    block = numpy.exp(block) - TINY
                    logarithmic = False
                block = (1 - weight) * block[0] + weight * block[1]
            if logarithmic:
                block = numpy.exp(block) - TINY
            result[quantity] = block * w if quantity in PER_WIDTH else block
        return result

    def at(self, w, l, vds, vsb=0.0, vgs=None, gm_id=None):
        """The quantities of one finger of width w at one bias, set by VGS or by gm/ID."""
        if (vgs is None) == (gm_id is None):
            raise ValueError("give exactly one of vgs and gm_id")
        curve = self.curve(w, l, vds, vsb)
        if gm_id is not None:
            vgs = self.vgs_for(curve, gm_id)
        index, weight = bracket(VGS, vgs, "VGS")

        point = {}
        for quantity, values in curve.items():
            low, high = values[index], values[index + 1]
            if quantity in LOGARITHMIC:
                low, high = numpy.log(max(low, 0) + TINY), numpy.log(max(high, 0) + TINY)
                point[quantity] = float(numpy.exp((1 - weight) * low + weight * high) - TINY)
            else:
                point[quantity] = float((1 - weight) * low + weight * high)
        point["gmb"] = point.pop("gmbs")
        point["vgs"] = float(vgs)
        point["id_w"] = point["id"] / w
        point["gm_id"] = point["gm"] / point["id"] if point["id"] > 0 else float("nan")
        return point

    def vgs_for(self, curve, gm_id):
        """The highest VGS at which gm/ID still reaches gm_id."""
        # the pfet's gm/ID is not monotonic in weak inversion, so the crossing is searched
        # from strong inversion down, which also gives the most current for the target
        current = curve["id"]
        ratio = numpy.where(current > 1e-15, curve["gm"] / numpy.maximum(current, 1e-30), 0.0)
        if gm_id <= 0:
            raise ValueError(f"gm/ID = {gm_id:g} is not positive")
        reached = numpy.nonzero(ratio >= gm_id)[0]
        if reached.size == 0:
            raise ValueError(f"{self.kind} at {self.corner}: gm/ID = {gm_id:g} is above the largest, {ratio.max():.1f}")
        index = int(reached[-1])
        if index == len(VGS) - 1:
            raise ValueError(f"{self.kind} at {self.corner}: gm/ID = {gm_id:g} is not reached below VGS = {VGS[-1]:g} V")
        share = (ratio[index] - gm_id) / (ratio[index] - ratio[index + 1])
        return float(VGS[index] + share * (VGS[index + 1] - VGS[index]))

    def width(self, current, l, vds, vsb=0.0, vgs=None, gm_id=None, finger=1.0):
        """Total width in um that carries current at this bias, with fingers of width finger."""
        if current <= 0:
            raise ValueError(f"drain current {current:g} A is not positive")
        density = self.at(finger, l, vds, vsb, vgs=vgs, gm_id=gm_id)["id_w"]
        if density <= 0:
            raise ValueError(f"{self.kind} at {self.corner}: no current at this bias")
        return current / density


class Tables:
    """The tables of build/tables, loaded on first use of each kind and corner."""

    def __init__(self, folder):
        self.folder = Path(folder)
        path = self.folder / INDEX
        if not path.is_file():
            raise FileNotFoundError(f"{path}: no gm/ID tables; run bagrel tables")
        try:
            self.index = json.loads(path.read_text())
            self.files = dict(self.index["tables"])
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise ValueError(f"{path}: not a table index ({error})") from None
        grid = {"widths_um": list(WIDTHS), "lengths_um": list(LENGTHS), "vsb": list(VSB), "vds": VDS.tolist(),
                "vgs": VGS.tolist()}
        if any(self.index.get(key) != value for key, value in grid.items()):
            raise ValueError(f"{path}: built on another grid; run bagrel tables again")
        self.loaded = {}

    @property
    def corners(self):
        return list(self.index["corners"])

    def table(self, kind, corner):
        key = f"{kind}_{corner}"
        if key not in self.loaded:
            if key not in self.files:
                raise ValueError(f"{self.folder}: no table for {kind} at corner {corner}")
            path = self.folder / self.files[key]
            if not path.is_file():
                raise FileNotFoundError(f"{path}: table file missing; run bagrel tables")
            try:
                with numpy.load(path) as stored:
                    arrays = {quantity: stored[quantity] for quantity in QUANTITIES}
            except (OSError, ValueError, KeyError, zipfile.BadZipFile) as error:
                raise ValueError(f"{path}: unreadable table ({error})") from None
            self.loaded[key] = Table(kind, corner, arrays)
        return self.loaded[key]


def load_tables(folder="build/tables"):
    return Tables(folder)
