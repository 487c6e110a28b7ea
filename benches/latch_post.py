"""Figures of the latch bench, read from its ngspice log."""

import os
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MEASURE = re.compile(rf"^\s*(\w+)\s*=\s*({NUMBER})(?:\s|$)")
TRANSIENT = re.compile(rf"^Transient analysis time = ({NUMBER})\s*$")
EXPECTED = {"d15": 0, "d25": 1, "d45": 0}
DELAYS = ("delay15", "delay25", "delay45")
NODES = ("tpa", "tna", "tpb", "tnb")
EDGES = ("30", "35", "50", "55")
CLOCK_EDGES = ("15", "25", "35", "45", "55")
PERIOD = 10e-9


class LogError(Exception):
    pass


def measures(text):
    """Every 'name = number' line of the log, the first value of each name."""
    found = {}
    for line in text.splitlines():
        match = MEASURE.match(line)
        if match and match.group(1).lower() not in found:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def needed(found, name):
    if name not in found:
        raise LogError(f"measure {name} missing from the log")
    return found[name]


def wrong_decisions(found):
    half = needed(found, "half")
    wrong = []
    for name, bit in EXPECTED.items():
        if (needed(found, name) > half) != bool(bit):
            wrong.append(name)
    return wrong


def largest_delay_ps(found):
    return max(needed(found, name) for name in DELAYS) * 1e12


def largest_swing(found, start, high, low):
    """Largest excursion from the value at the start of each edge window, either way."""
    swings = []
    for node in NODES:
        for edge in EDGES:
            first = needed(found, f"{start}_{node}_{edge}")
            swings.append(needed(found, f"{high}_{node}_{edge}") - first)
            swings.append(first - needed(found, f"{low}_{node}_{edge}"))
    return max(swings)


def largest_charge_fc(found):
    return largest_swing(found, "q", "qhi", "qlo") * 1e15


def largest_kick_mv(found):
    return largest_swing(found, "v", "hi", "lo") * 1e3


def clocked_ua(found):
    """Supply current that clocking adds over the settled track phase, clock charge included.

    ngspice gives a source's current into its positive node, so both averages are negative."""
    delivered = sum(needed(found, f"clk_stop_{edge}") - needed(found, f"clk_start_{edge}") for edge in CLOCK_EDGES)
    span = len(CLOCK_EDGES) * PERIOD
    return (needed(found, "idle") - needed(found, "supply") + delivered / span) * 1e6


def wall_s_per_period(text, periods):
    # ngspice times the transient in processor seconds, which on one thread is its wall time
    times = [float(match.group(1)) for match in map(TRANSIENT.match, text.splitlines()) if match]
    if len(times) != 1:
        raise LogError(f"expected one transient analysis time, found {len(times)}")
    if periods <= 0:
        raise LogError(f"period count {periods} is not positive")
    return times[0] / periods


def figures(text):
    found = measures(text)
    wrong = wrong_decisions(found)
    if wrong:
        raise LogError(f"wrong decision at {', '.join(wrong)}")
    return {
        "delay_ps": largest_delay_ps(found),
        "charge_fc": largest_charge_fc(found),
        "kick_mv": largest_kick_mv(found),
        "clocked_ua": clocked_ua(found),
        "wall_s_per_period": wall_s_per_period(text, needed(found, "periods")),
    }


def post_main(argv, program, figures):
    """Print the figures of the log named in argv, or of signoff's run.log."""
    if len(argv) > 1:
        log = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print(f"{program}: give the ngspice log, or run under signoff", file=sys.stderr)
        return 2
    try:
        results = figures(log.read_text())
    except (OSError, LogError) as error:
        print(f"{program}: {log}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(argv):
    return post_main(argv, "latch_post", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
