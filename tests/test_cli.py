import json
from pathlib import Path

from bagrel.cli import main

ROOT = Path(__file__).resolve().parents[1]


def test_layout_command_writes_gds_and_lef(tmp_path):
    code = main(["--sizing", str(ROOT / "design/flash4.sizing.json"), "layout",
                 "--gds", str(tmp_path / "gds"), "--lef", str(tmp_path / "lef")])
    assert code == 0
    assert (tmp_path / "gds/flash4_latch.gds").stat().st_size > 0
    assert "MACRO flash4_latch" in (tmp_path / "lef/flash4_latch.lef").read_text()


def test_layout_command_refuses_nokit(tmp_path, capsys):
    code = main(["--kit", "nokit", "layout", "--gds", str(tmp_path), "--lef", str(tmp_path)])
    assert code == 1
    assert "nokit" in capsys.readouterr().err
    assert not list(tmp_path.iterdir())


def test_layout_command_refuses_a_garbled_sizing(tmp_path, capsys):
    garbled = tmp_path / "sizing.json"
    text = (ROOT / "design/flash4.sizing.json").read_text()
    garbled.write_text(text[: len(text) // 2])
    code = main(["--sizing", str(garbled), "layout", "--gds", str(tmp_path), "--lef", str(tmp_path)])
    assert code == 1
    assert "sizing.json" in capsys.readouterr().err


def test_layout_command_refuses_a_missing_device(tmp_path, capsys):
    sizing = json.loads((ROOT / "design/flash4.sizing.json").read_text())
    del sizing["latch"]["mfoot"]
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(sizing))
    code = main(["--sizing", str(path), "layout", "--gds", str(tmp_path / "gds"), "--lef", str(tmp_path)])
    assert code == 1
    assert "mfoot" in capsys.readouterr().err
    assert not (tmp_path / "gds").exists()
