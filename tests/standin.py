import re

from bagrel.spice import ROOT, bench_text, run_deck

STICKY = ROOT / "tests/cases/sticky_latch.spice"
FRONT_END = ROOT / "benches/common/front_end.sp"
FRONT_END_INCLUDE = ".include ../benches/common/front_end.sp"


def bench_on_stand_in(folder, bench, stand_in, sticky):
    """Figures of a latch bench run on a stand-in latch that holds its decision within sticky."""
    return run_deck(folder, bench_text(bench, stand_in, f".param sticky={sticky}"))


def front_end_on_stand_ins(text, folder):
    """A deck with the front-end fragment written to folder with resistors for its bias diodes, so
    that it runs without the kit."""
    fragment, count = re.subn(r"(?m)^(xbias\w* )(\S+) .*$", r"r\1\2 0 70k", FRONT_END.read_text())
    assert count == 2 and text.count(FRONT_END_INCLUDE) == 1
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "front_end.sp").write_text(fragment)
    return re.sub(r"(?m)^\.lib .*$", "", text).replace(FRONT_END_INCLUDE, f".include {folder / 'front_end.sp'}")
