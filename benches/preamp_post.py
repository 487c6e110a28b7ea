"""Wall time of one clock period of the preamplifier bench, read from its ngspice log."""

import sys

from latch_post import LogError, measures, needed, post_main, wall_s_per_period


__all__ = ["LogError", "figures", "main"]


def figures(text):
    return {"wall_s_per_period": wall_s_per_period(text, needed(measures(text), "periods"))}


def main(argv):
    return post_main(argv, "preamp_post", figures)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
