import pytest

from standin import STICKY, bench_on_stand_in


def hysteresis_run(folder, stand_in, sticky):
    return bench_on_stand_in(folder, "latch_hysteresis.sp", stand_in, sticky)


# a stand-in that holds its decision within sticky of zero shows thresholds 2 x sticky apart
@pytest.mark.parametrize("sticky, expected", [("0", 0.0), ("0.6m", 1.2), ("3m", 6.0)])
def test_hysteresis_is_twice_the_hold_band(tmp_path, sticky, expected):
    found = hysteresis_run(tmp_path, STICKY, sticky)
    assert found["hysteresis_mv"] == pytest.approx(expected, abs=0.1)


def test_missing_latch_gives_no_hysteresis(tmp_path):
    with pytest.raises(RuntimeError, match="ngspice failed"):
        hysteresis_run(tmp_path, tmp_path / "absent.spice", "0")
