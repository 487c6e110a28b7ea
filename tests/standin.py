from bagrel.spice import ROOT, bench_text, run_deck

STICKY = ROOT / "tests/cases/sticky_latch.spice"


def bench_on_stand_in(folder, bench, stand_in, sticky):
    """Figures of a latch bench run on a stand-in latch that holds its decision within sticky."""
    return run_deck(folder, bench_text(bench, stand_in, f".param sticky={sticky}"))
