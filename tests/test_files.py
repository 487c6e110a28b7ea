import pytest

from bagrel.corners import load_corners
from bagrel.files import read_mapping


def test_missing_file_names_itself(tmp_path):
    with pytest.raises(FileNotFoundError, match="absent.json: run something"):
        read_mapping(tmp_path / "absent.json", "run something")


@pytest.mark.parametrize("form, text", [("JSON", '{"a": '), ("TOML", "a = = 1")])
def test_garbled_file_names_its_format(tmp_path, form, text):
    path = tmp_path / "garbled"
    path.write_text(text)
    with pytest.raises(ValueError, match=f"garbled: not valid {form}"):
        read_mapping(path, "missing", form)


def test_top_level_must_be_an_object(tmp_path):
    path = tmp_path / "list.json"
    path.write_text("[1, 2]")
    with pytest.raises(ValueError, match="expected an object"):
        read_mapping(path, "missing")


def test_garbled_limits_fail(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text("[[corner]]\nname = \n")
    with pytest.raises(ValueError, match="limits.toml: not valid TOML"):
        load_corners(path)
