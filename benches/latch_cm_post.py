"""Input common-mode range of the latch, read from the log of benches/latch_cm.sp."""

import math
import sys

from latch_post import LogError, post_main

PHASES = ("track", "hold")
FLOOR = 0.03
# printed when the least margin does not cross the floor inside the sweep, since the
# crossing is then unknown and the row must not pass
BEYOND_V = -1.0
BEYOND_MV = -1000.0


def number(text, line):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise LogError(f"{text!r} is not a number in {line!r}")
    return value


def sweeps(text):
    """The corner's common mode and the rows (level, margin a, margin b) of each phase."""
    common = []
    rows = {phase: [] for phase in PHASES}
    for line in text.splitlines():
        words = line.split()
        if words[:2] == ["common", "mode"]:
            if len(words) != 3:
                raise LogError(f"garbled common mode line {line!r}")
            common.append(number(words[2], line))
        elif words[:1] == ["margin"]:
            if len(words) != 5 or words[1] not in PHASES:
                raise LogError(f"garbled margin line {line!r}")
            rows[words[1]].append(tuple(number(word, line) for word in words[2:]))
    if len(common) != 1:
        raise LogError(f"expected one common mode line, found {len(common)}")
    for phase, found in rows.items():
        if len(found) < 2:
            raise LogError(f"{len(found)} margin rows of the {phase} phase, at least 2 needed")
    return common[0], rows


def least_margins(rows):
    """Levels of the sweep and the least margin at each, over both devices and both phases."""
    track, hold = rows["track"], rows["hold"]
    if len(track) != len(hold):
        raise LogError(f"{len(track)} track rows against {len(hold)} hold rows")
    levels, least = [], []
    for (level, *margins), (other, *more) in zip(track, hold):
        if abs(level - other) > 1e-6:
            raise LogError(f"track level {level} against hold level {other}")
        if levels and level <= levels[-1]:
            raise LogError(f"levels do not rise at {level}")
        levels.append(level)
        least.append(min(margins + more))
    return levels, least


def interpolate(levels, values, at):
    if not levels[0] <= at <= levels[-1]:
        raise LogError(f"common mode {at} outside the sweep from {levels[0]} to {levels[-1]}")
    for k in range(len(levels) - 1):
        if at <= levels[k + 1]:
            share = (at - levels[k]) / (levels[k + 1] - levels[k])
            return values[k] + share * (values[k + 1] - values[k])
    return values[-1]


def highest_level(levels, least, floor=FLOOR):
    """The highest level at which the least margin is at least floor, or None with the reason."""
    if least[-1] >= floor:
        return None, f"margin {least[-1] * 1e3:.1f} mV at the top of the sweep, {levels[-1]} V"
    for k in range(len(levels) - 2, -1, -1):
        if least[k] >= floor:
            share = (least[k] - floor) / (least[k] - least[k + 1])
            return levels[k] + share * (levels[k + 1] - levels[k]), ""
    return None, f"margin below {floor * 1e3:g} mV over the whole sweep from {levels[0]} V"


def figures(text):
    common, rows = sweeps(text)
    levels, least = least_margins(rows)
    found = {"cm_v": common, "margin_mv": interpolate(levels, least, common) * 1e3}
    for phase in PHASES:
        phase_levels = [row[0] for row in rows[phase]]
        phase_least = [min(row[1:]) for row in rows[phase]]
        found[f"margin_{phase}_mv"] = interpolate(phase_levels, phase_least, common) * 1e3
    highest, reason = highest_level(levels, least)
    if highest is None:
        print(f"latch_cm_post: no crossing, {reason}", file=sys.stderr)
        found.update(cm_max_v=BEYOND_V, headroom_mv=BEYOND_MV)
    else:
        found.update(cm_max_v=highest, headroom_mv=(highest - common) * 1e3)
    return found


def main(argv):
    return post_main(argv, "latch_cm_post", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
