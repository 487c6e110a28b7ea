"""Wiring capacitance between nets of an extracted cell, and each mirror pair's couplings side by side."""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

PAIRS = (("lp", "ln"), ("xp", "xn"), ("q", "qb"))
OTHERS = ("clk", "clkb", "clkd", "vss", "vdd")
FLOOR = 1e-17
FEMTO = 1e-15
SCALES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+))([eE][+-]?\d+)?([a-zA-Z]*)")


@dataclass(frozen=True)
class Couplings:
    nets: frozenset
    values: dict

    def between(self, first, second):
        return self.values.get(frozenset((first, second)), 0.0)


@dataclass(frozen=True)
class Row:
    node: str
    other: str
    mirror: str
    mirror_other: str
    value: float
    mirror_value: float

    @property
    def difference(self):
        mean = (self.value + self.mirror_value) / 2
        return 0.0 if mean == 0 else 100 * (self.value - self.mirror_value) / mean

    @property
    def one_sided(self):
        return (self.value == 0) != (self.mirror_value == 0)

    @property
    def tiny(self):
        return 0 < max(self.value, self.mirror_value) < FLOOR

    def status(self, limit):
        if self.one_sided:
            return "one side"
        if self.tiny:
            return "floor"
        return "FAIL" if abs(self.difference) > limit else "ok"


def logical_lines(text):
    """Lines with continuations joined, each with the number of its first line."""
    lines = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"line {number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((number, line))
    return lines


def farads(token, where):
    # a unit letter after an exponent is refused, because SPICE would read 1e-15F as femto twice
    match = NUMBER.fullmatch(token)
    if match is None:
        raise ValueError(f"{where}: {token!r} is not a capacitance")
    mantissa, exponent, suffix = match.groups()
    suffix = suffix.lower()
    if exponent and suffix:
        raise ValueError(f"{where}: {token!r} has a scale or unit after its exponent")
    if len(suffix) == 2 and suffix.endswith("f"):
        suffix = suffix[0]
    if suffix not in SCALES:
        raise ValueError(f"{where}: {token!r} has an unknown scale {suffix!r}")
    value = float(mantissa + (exponent or "")) * SCALES[suffix]
    if value < 0:
        raise ValueError(f"{where}: negative capacitance {token}")
    return value


def couplings(path):
    """Summed capacitance between every two nets of the one flat subcircuit in a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such netlist")

    nets = set()
    values = {}
    names = set()
    state = "before"
    for number, line in logical_lines(path.read_text()):
        where = f"{path}:{number}"
        tokens = line.lower().split()
        if not tokens or tokens[0].startswith("*"):
            continue
        head = tokens[0]

        # subcircuit bounds
        if head == ".subckt":
            if state != "before":
                raise ValueError(f"{where}: a second .subckt, but the measurement needs one flat subcircuit")
            if len(tokens) < 2:
                raise ValueError(f"{where}: .subckt without a name")
            nets.update(token for token in tokens[2:] if "=" not in token)
            state = "inside"
            continue
        if head == ".ends":
            if state != "inside":
                raise ValueError(f"{where}: .ends outside a subcircuit")
            state = "after"
            continue
        if head == ".end" and state != "inside":
            continue
        if state != "inside":
            raise ValueError(f"{where}: {tokens[0]!r} outside the subcircuit")

        # elements
        if head in names:
            raise ValueError(f"{where}: element {head} appears twice")
        names.add(head)
        if head.startswith("c"):
            if len(tokens) != 4:
                raise ValueError(f"{where}: capacitor line is not a name, two nets and a value")
            first, second = tokens[1:3]
            if first == second:
                raise ValueError(f"{where}: capacitor {head} has both ends on {first}")
            key = frozenset((first, second))
            values[key] = values.get(key, 0.0) + farads(tokens[3], where)
            nets.update(key)
        elif head.startswith("x"):
            positional = [token for token in tokens[1:] if "=" not in token]
            if len(positional) < 2:
                raise ValueError(f"{where}: instance line without nets and a model")
            nets.update(positional[:-1])
        elif head.startswith("m"):
            if len(tokens) < 6:
                raise ValueError(f"{where}: transistor line with fewer than four nets and a model")
            nets.update(tokens[1:5])
        else:
            raise ValueError(f"{where}: unexpected line {line.strip()!r}")

    if state == "before":
        raise ValueError(f"{path}: no .subckt")
    if state == "inside":
        raise ValueError(f"{path}: the subcircuit has no .ends")
    return Couplings(frozenset(nets), values)


def mirror_table(found, pairs=PAIRS, others=OTHERS):
    """A row for each mirror pair and other net, one for the coupling between the pair's own nodes, and
    two for each pair against each later pair."""
    missing = [net for pair in pairs for net in pair if net not in found.nets]
    missing += [net for net in others if net not in found.nets and net not in missing]
    if missing:
        raise ValueError(f"no net {', '.join(missing)} in the netlist")

    rows = []
    for node, mirror in pairs:
        for other in others:
            rows.append(Row(node, other, mirror, other, found.between(node, other), found.between(mirror, other)))
        rows.append(Row(node, mirror, mirror, node, found.between(node, mirror), found.between(mirror, node)))

    # each pair against the later pairs, whose mirror images swap sides as well
    for index, (node, mirror) in enumerate(pairs):
        for first, second in pairs[index + 1:]:
            rows.append(Row(node, first, mirror, second, found.between(node, first), found.between(mirror, second)))
            rows.append(Row(node, second, mirror, first, found.between(node, second), found.between(mirror, first)))
    return rows


def worst(rows, limit):
    compared = [row for row in rows if row.status(limit) != "floor" and (row.value or row.mirror_value)]
    return max(compared, key=lambda row: abs(row.difference), default=None)


def table_lines(rows, limit):
    header = ("coupling", "fF", "mirror image", "fF", "difference", "status")
    body = [(f"{row.node} to {row.other}", f"{row.value / FEMTO:.5f}",
             f"{row.mirror} to {row.mirror_other}", f"{row.mirror_value / FEMTO:.5f}",
             f"{row.difference:+.2f} %", row.status(limit)) for row in rows]
    widths = [max(len(line[column]) for line in [header] + body) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def joined(line):
        return "  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip()

    lines = [rule, joined(header), rule] + [joined(line) for line in body] + [rule, ""]
    lines.append(f"Differences are in percent of the pair's mean, two zeros count as equal, "
                 f"and a difference above {limit:g} % fails. "
                 f"A pair with both values below {FLOOR / FEMTO:g} fF is printed as floor and not held "
                 f"to the limit, and a pair with coupling on one side only fails.")
    found = worst(rows, limit)
    if found is None:
        lines.append(f"worst: none, every pair is below {FLOOR / FEMTO:g} fF")
    else:
        lines.append(f"worst: {found.node} to {found.other} against {found.mirror} to {found.mirror_other}, "
                     f"{abs(found.difference):.2f} % apart ({found.status(limit)})")
    return lines


def command(args):
    if args.limit < 0:
        raise ValueError(f"limit {args.limit:g} % is negative")
    rows = mirror_table(couplings(args.netlist))
    for line in table_lines(rows, args.limit):
        print(line)

    if worst(rows, args.limit) is None:
        print(f"bagrel: no pair in {args.netlist} is above the floor, so nothing was compared", file=sys.stderr)
        return 1
    failed = [row for row in rows if row.status(args.limit) in ("FAIL", "one side")]
    if failed:
        print(f"bagrel: {len(failed)} of {len(rows)} coupling pairs fail in {args.netlist}", file=sys.stderr)
        return 1
    return 0
