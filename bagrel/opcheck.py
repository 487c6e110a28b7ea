"""Drain current and gm of every device of a cell, from the gm/ID tables against the ngspice operating point."""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .circuits import MODELS, RESISTORS, Device
from .corners import corner_named, load_corners
from .gmid import LENGTHS, VDS, VGS, VSB, WIDTHS, load_tables
from .kit import check_kit
from .spice import FIGURE, ROOT, corner_header, run_ngspice

# largest lookup error on table W and L in benches/table_accuracy.py, bar triode near threshold below 50 mV, rounded up
TOLERANCE = {"id": 0.05, "gm": 0.08}
FLOOR = 1e-9
VNTOL = 1e-6
KINDS = {model: kind for kind, model in MODELS.items()}
PASSIVES = tuple(RESISTORS.values())
PARAMETERS = ("l", "w", "m", "mult", "ad", "as", "pd", "ps")
GROUND = ("0", "gnd")
TOP = {"vgs": float(VGS[-1]), "vds": float(VDS[-1]), "vsb": VSB[-1]}


def probe(device):
    """The ngspice name of the inner device of an instance of the cell under xdut."""
    return f"@m.xdut.{device.name.lower()}.m{MODELS[device.kind]}"


@dataclass(frozen=True)
class Cell:
    name: str
    ports: tuple
    devices: tuple
    passives: tuple = ()


def logical_lines(path):
    """Lines of a SPICE file with continuations joined, each with the number of its first line."""
    lines = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if line.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def device_from(tokens, where):
    if len(tokens) < 6:
        raise ValueError(f"{where}: device line with fewer than four nets and a model")
    drain, gate, source, body, model = (token.lower() for token in tokens[1:6])
    if model not in KINDS:
        raise ValueError(f"{where}: unknown model {tokens[5]}; opcheck knows {', '.join(KINDS)}")

    values = {}
    for token in tokens[6:]:
        key, equals, value = token.partition("=")
        key = key.lower()
        if not equals or key not in PARAMETERS:
            raise ValueError(f"{where}: unexpected {token!r}; parameters are {', '.join(PARAMETERS)}")
        try:
            values[key] = float(value)
        except ValueError:
            raise ValueError(f"{where}: {key} = {value!r} is not a number") from None
    if "w" not in values or "l" not in values:
        raise ValueError(f"{where}: device {tokens[0]} has no W or no L")
    fingers = values.get("m", 1.0)
    if fingers < 1 or fingers != int(fingers):
        raise ValueError(f"{where}: m = {fingers:g} is not a whole number of fingers")
    return Device(tokens[0], KINDS[model], drain, gate, source, body, values["w"], values["l"], int(fingers))


def passive_from(tokens, where):
    """A resistor line, checked but not compared: name, three nets, model and W, L and mult."""
    if len(tokens) < 5:
        raise ValueError(f"{where}: resistor line with fewer than three nets and a model")
    values = {}
    for token in tokens[5:]:
        key, equals, value = token.partition("=")
        if not equals or key.lower() not in ("w", "l", "mult"):
            raise ValueError(f"{where}: unexpected {token!r}; resistor parameters are w, l and mult")
        try:
            values[key.lower()] = float(value)
        except ValueError:
            raise ValueError(f"{where}: {key} = {value!r} is not a number") from None
    if "w" not in values or "l" not in values:
        raise ValueError(f"{where}: resistor {tokens[0]} has no W or no L")
    return tokens[0]


def load_cell(path):
    """The one .subckt of a netlist and its nfet_01v8 and pfet_01v8 devices."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: netlist not found")
    name = ports = None
    devices, passives = [], []
    closed = False
    for number, line in logical_lines(path):
        tokens = line.split()
        where = f"{path}:{number}"
        if not tokens or tokens[0].startswith("*"):
            continue
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if name is not None:
                raise ValueError(f"{where}: a second .subckt; opcheck reads one cell a netlist")
            if len(tokens) < 2:
                raise ValueError(f"{where}: .subckt without a name")
            name, ports = tokens[1].lower(), tuple(token.lower() for token in tokens[2:])
        elif keyword == ".ends" and name is not None and not closed:
            closed = True
        elif keyword.startswith("x") and name is not None and not closed and len(tokens) > 4 \
                and tokens[4].lower() in PASSIVES:
            passives.append(passive_from(tokens, where))
        elif keyword.startswith("x") and name is not None and not closed:
            devices.append(device_from(tokens, where))
        else:
            raise ValueError(f"{where}: cannot read {line.strip()!r}")
    if name is None:
        raise ValueError(f"{path}: no .subckt")
    if not closed:
        raise ValueError(f"{path}: .subckt {name} has no .ends")
    if not devices:
        raise ValueError(f"{path}: .subckt {name} holds no devices")
    return Cell(name, ports, tuple(devices), tuple(passives))


def bench_deck(bench, netlist, cell, corner):
    """The bench at one corner with the cell from netlist and an own control block, and the node of every net."""
    bench = Path(bench)
    text = bench.read_text()
    if re.search(r"(?mi)^\s*\.control", text):
        raise ValueError(f"{bench}: has a .control block; opcheck writes its own")

    # the header goes in last, because its own .include lines would match the netlist's pattern
    replacements = [(r"(?mi)^\.include\s+\S+\s*$", f".include {Path(netlist).resolve()}", ".include line"),
                    (r"(?mi)^\.param\s+vdd\s*=\s*\S+\s*$", f".param vdd={corner.vdd:g}", ".param vdd line"),
                    (r"(?mi)^\.lib\s+\S+\s+\S+\s*$", corner_header(corner), ".lib line")]
    for pattern, line, label in replacements:
        text, count = re.subn(pattern, line.replace("\\", "\\\\"), text)
        if count != 1:
            raise ValueError(f"{bench}: {count} {label}s where exactly one was expected")

    instance = re.search(r"(?mi)^xdut\s+(.*)$", text)
    if not instance:
        raise ValueError(f"{bench}: no xdut instance")
    tokens = instance.group(1).lower().split()
    if tokens[-1:] != [cell.name] or len(tokens) - 1 != len(cell.ports):
        raise ValueError(f"{bench}: xdut is not an instance of {cell.name} with its {len(cell.ports)} ports")
    outside = dict(zip(cell.ports, tokens[:-1]))
    nodes = {net: outside.get(net, f"xdut.{net}") for device in cell.devices
             for net in (device.drain, device.gate, device.source, device.body)}

    prints = [f"print v({node})" for node in sorted(set(nodes.values())) if node not in GROUND]
    prints += [f"print {probe(device)}[{quantity}]" for device in cell.devices for quantity in ("id", "gm")]
    text = re.sub(r"(?mi)^\.end\s*\Z", "", text.rstrip() + "\n")
    # the print default of 6 digits leaves 10 uV steps on nodes near the supply, too coarse for VDS in triode
    text += "\n".join([".control", "set numdgt=12", f"option temp={corner.temp:g}", "op", *prints, ".endc", ".end", ""])
    return text, nodes


def operating_point(folder, text, nodes, devices, corner):
    """Node voltages and every device's id and gm magnitudes from one op run."""
    output = run_ngspice(folder, text)
    deck = Path(folder) / "deck.sp"
    temperature = re.search(r"Doing analysis at TEMP = (\S+)", output)
    if not temperature or abs(float(temperature.group(1)) - corner.temp) > 1e-6:
        raise RuntimeError(f"{deck}: the op did not run at {corner.temp:g} C")

    found = {}
    for name, value in FIGURE.findall(output):
        try:
            found.setdefault(name, float(value))
        except ValueError:
            continue

    def figure(name):
        if name not in found:
            raise RuntimeError(f"{deck}: no {name} printed")
        return found[name]

    voltages = {net: 0.0 if node in GROUND else figure(f"v({node})") for net, node in nodes.items()}
    currents = {device.name: {quantity: abs(figure(f"{probe(device)}[{quantity}]")) for quantity in ("id", "gm")}
                for device in devices}
    return voltages, currents


def device_bias(device, voltages):
    """VGS, VDS and VSB magnitudes in the sense of the device, with drain and source swapped where needed."""
    drain, gate, source, body = (voltages[net] for net in (device.drain, device.gate, device.source, device.body))
    sign = 1 if device.kind == "nfet" else -1
    if sign * (drain - source) < 0:
        drain, source = source, drain
    return {"vgs": sign * (gate - source), "vds": sign * (drain - source), "vsb": sign * (source - body)}


def table_bias(bias):
    """The bias clamped onto the table, and whether it had to be moved."""
    clamped = {key: min(max(value, 0.0), TOP[key]) for key, value in bias.items()}
    # ngspice converges node voltages to 1 uV, so a smaller negative value counts as zero
    return clamped, any(value < -VNTOL or value > TOP[key] for key, value in bias.items())


@dataclass
class Row:
    corner: str
    device: Device
    bias: dict
    simulated: dict
    predicted: dict
    outside: bool = False

    def error(self, quantity):
        simulated, predicted = self.simulated[quantity], self.predicted[quantity]
        return predicted / simulated - 1 if simulated > 0 else math.inf

    @property
    def floor(self):
        return max(self.simulated["id"], self.predicted["id"]) < FLOOR

    @property
    def score(self):
        """Largest error as a share of its tolerance; None below the floor."""
        if self.floor:
            return None
        if self.outside:
            return math.inf
        return max(abs(self.error(quantity)) / TOLERANCE[quantity] for quantity in TOLERANCE)

    @property
    def status(self):
        if self.floor:
            return "floor"
        if self.outside:
            return "FAIL outside"
        return "ok" if self.score <= 1 else "FAIL"


def worst(rows):
    """The row with the largest score, the first of equal ones; None when every row is below the floor."""
    judged = [row for row in rows if row.score is not None]
    return max(judged, key=lambda row: row.score) if judged else None


def predicted_row(tables, corner, device, voltages):
    bias = device_bias(device, voltages)
    clamped, outside = table_bias(bias)
    point = tables.table(device.kind, corner).at(device.width, device.length, clamped["vds"], clamped["vsb"],
                                                 vgs=clamped["vgs"])
    predicted = {quantity: point[quantity] * device.fingers for quantity in ("id", "gm")}
    return bias, predicted, outside


def check_corner(tables, cell, netlist, bench, corner, folder):
    text, nodes = bench_deck(bench, netlist, cell, corner)
    voltages, currents = operating_point(folder, text, nodes, cell.devices, corner)
    rows = []
    for device in cell.devices:
        bias, predicted, outside = predicted_row(tables, corner.name, device, voltages)
        rows.append(Row(corner.name, device, bias, currents[device.name], predicted, outside))
    return rows


def check_geometry(cell, netlist):
    for device in cell.devices:
        if not WIDTHS[0] <= device.width <= WIDTHS[-1] or not LENGTHS[0] <= device.length <= LENGTHS[-1]:
            raise ValueError(f"{netlist}: {device.name} W = {device.width:g} L = {device.length:g} is outside "
                             f"the tables (W {WIDTHS[0]:g} to {WIDTHS[-1]:g}, L {LENGTHS[0]:g} to {LENGTHS[-1]:g} um)")


HEADER = ("corner", "device", "kind", "W/um", "L/um", "fingers", "VGS/V", "VDS/V", "VSB/V", "id sim/A",
          "id table/A", "id err", "gm sim/S", "gm table/S", "gm err", "status")


def percent(error):
    if not math.isfinite(error):
        return "inf"
    return f"{100 * error:+.2f}%" if abs(error) < 10 else f"{100 * error:+.1e}%"


def volts(value):
    return f"{round(value, 3) + 0.0:.3f}"


def row_text(row):
    device = row.device
    return (row.corner, device.name, device.kind, f"{device.width:g}", f"{device.length:g}", str(device.fingers),
            volts(row.bias["vgs"]), volts(row.bias["vds"]), volts(row.bias["vsb"]),
            f"{row.simulated['id']:.3e}", f"{row.predicted['id']:.3e}", percent(row.error("id")),
            f"{row.simulated['gm']:.3e}", f"{row.predicted['gm']:.3e}", percent(row.error("gm")), row.status)


def passed(rows):
    """True when some device is above the floor and every such device is within its tolerances."""
    found = worst(rows)
    return found is not None and found.score <= 1


def summary(row):
    if row.outside:
        return f"{row.corner} {row.device.name}: bias outside the tables"
    quantity = max(TOLERANCE, key=lambda key: abs(row.error(key)) / TOLERANCE[key])
    return (f"{row.corner} {row.device.name}: {quantity} error {percent(row.error(quantity))}"
            f" (tolerance {100 * TOLERANCE[quantity]:g}%)")


def report_lines(rows):
    cells = [HEADER] + [row_text(row) for row in rows]
    widths = [max(len(line[column]) for line in cells) for column in range(len(HEADER))]
    lines = ["  ".join(text.rjust(width) for text, width in zip(line, widths)) for line in cells]

    found = worst(rows)
    if found is None:
        return lines + [f"worst: none, every device is below the {FLOOR:g} A floor",
                        "opcheck FAIL no device carries enough current to be compared"]
    lines.append(f"worst: {summary(found)}")
    lines.append("opcheck PASS" if passed(rows) else f"opcheck FAIL {summary(found)}")
    return lines


def command(args, folder="build/opcheck"):
    check_kit(args.kit)
    if args.corner:
        corners = [corner_named(name, args.limits) for name in args.corner]
    else:
        corners = load_corners(args.limits)
    cell = load_cell(args.netlist)
    check_geometry(cell, args.netlist)
    bench = Path(args.bench) if args.bench else ROOT / "benches" / f"{cell.name}_op.sp"
    if not bench.is_file():
        raise FileNotFoundError(f"{bench}: operating point deck not found")
    tables = load_tables(args.tables)
    for corner in corners:
        for kind in sorted({device.kind for device in cell.devices}):
            tables.table(kind, corner.name)

    rows = []
    for corner in corners:
        rows += check_corner(tables, cell, args.netlist, bench, corner, Path(folder) / f"{cell.name}_{corner.name}")
    if cell.passives:
        print(f"not compared: {', '.join(cell.passives)}, which the tables do not hold")
    for line in report_lines(rows):
        print(line)
    return 0 if passed(rows) else 1
