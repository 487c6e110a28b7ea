import importlib.util
from pathlib import Path

import pytest

from bagrel.circuits.latch import latch_cell
from bagrel.sizing import load_sizing

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("latch_interp", ROOT / "benches/latch_interp.py")
latch_interp = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(latch_interp)


@pytest.fixture
def shared():
    return latch_cell(load_sizing(ROOT / "design/flash4.sizing.json")["latch"])


def test_split_tail_gives_each_half_its_own_tail(shared):
    split = {device.name: device for device in latch_interp.split_tail(shared, 0.01).devices}
    assert "mtail" not in split
    assert split["mtail_a"].drain == "tail_a" and split["mtail_b"].drain == "tail_b"
    assert split["mtail_a"].fingers + split["mtail_b"].fingers == 2
    assert split["mtail_a"].width == pytest.approx(2.02)
    assert split["mtail_b"].width == pytest.approx(2.0)
    assert {split[name].source for name in ("mina_p", "mina_n")} == {"tail_a"}
    assert {split[name].source for name in ("minb_p", "minb_n")} == {"tail_b"}


def test_wider_changes_only_the_named_device(shared):
    changed = latch_interp.wider(shared, "mina_p", 0.01)
    for before, after in zip(shared.devices, changed.devices):
        if before.name == "mina_p":
            assert after.width == pytest.approx(before.width * 1.01)
        else:
            assert after == before
