"""Project files read as mappings, with the file named in every error."""

import json
import tomllib
from pathlib import Path

PARSERS = {"JSON": json.loads, "TOML": tomllib.loads}


def read_mapping(path, missing, form="JSON"):
    """The top-level table of a JSON or TOML file; missing is the message when there is no file."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: {missing}")
    try:
        found = PARSERS[form](path.read_text())
    except ValueError as error:
        raise ValueError(f"{path}: not valid {form} ({error})") from None
    if not isinstance(found, dict):
        raise ValueError(f"{path}: expected an object at the top level")
    return found
