import pytest

from standin import STICKY, bench_on_stand_in

LIMIT_MV = 1000


def offset_run(folder, stand_in, sticky):
    return bench_on_stand_in(folder, "latch_offset.sp", stand_in, sticky)


# the confirmation steps 3 mV either side of the search result
@pytest.mark.parametrize("sticky", ["10m", "3.1m"])
def test_sticky_latch_reads_beyond_every_limit(tmp_path, sticky):
    assert offset_run(tmp_path, STICKY, sticky)["offset_mv"] == LIMIT_MV


@pytest.mark.parametrize("sticky, bound", [("0", 0.07), ("1.4m", 1.4)])
def test_clean_latch_reads_its_offset(tmp_path, sticky, bound):
    assert abs(offset_run(tmp_path, STICKY, sticky)["offset_mv"]) <= bound


def test_missing_latch_gives_no_offset(tmp_path):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        offset_run(tmp_path, tmp_path / "absent.spice", "0")
