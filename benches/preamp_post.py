"""Wall time of one clock period of the preamplifier bench, read from its ngspice log."""

import os
import sys
from pathlib import Path

from latch_post import LogError, measures, needed, wall_s_per_period


def figures(text):
    return {"wall_s_per_period": wall_s_per_period(text, needed(measures(text), "periods"))}


def main(argv):
    if len(argv) > 1:
        log = Path(argv[1])
    elif "SIGNOFF_DIR" in os.environ:
        log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    else:
        print("preamp_post: give the ngspice log, or run under signoff", file=sys.stderr)
        return 2
    try:
        results = figures(log.read_text())
    except (OSError, LogError) as error:
        print(f"preamp_post: {log}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
