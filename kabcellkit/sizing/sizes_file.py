# ============================================================================
# sizes_file.py  Reader of the committed sizes files
# ============================================================================

import math
import tomllib


def read_sections(path, sections, integers=()):
    """The numbers of a sizes file by key; sections pairs each table with its keys."""
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    try:
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path} is not valid TOML: {error}")
    values = {}
    for section, keys in sections:
        entries = table.get(section)
        if not isinstance(entries, dict):
            raise ValueError(f"{path} has no [{section}] table")
        for key in keys:
            value = entries.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise ValueError(f"{path} [{section}] {key} is missing or not a number")
            if key in integers and not isinstance(value, int):
                raise ValueError(f"{path} [{section}] {key} must be an integer")
            if not math.isfinite(value):
                raise ValueError(f"{path} [{section}] {key} is not finite")
            values[key] = value
    return values
