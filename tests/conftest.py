# ------------------------------------------------------------------------------
# conftest.py: shared fixtures of the llascasizer tests
# ------------------------------------------------------------------------------
import copy
import math
import os
import tomllib
from pathlib import Path

import pytest

from llascasizer import kit as kitmod
from llascasizer import sizes as sizemod

CASES = Path(__file__).resolve().parent / "cases"
KIT_NAME = "ihp-sg13g2"


@pytest.fixture(scope="session")
def kit():
    return kitmod.load(KIT_NAME, os.environ.get("PDK_ROOT"))


# ------------------------------------------------------------------------------
# sizes files built from the committed ones
# ------------------------------------------------------------------------------
def good_sizes(variant="cs1p0"):
    return tomllib.loads((sizemod.SIZES_DIR / f"{variant}.toml").read_text())


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, float) and math.isinf(value):
        return "inf" if value > 0 else "-inf"
    return repr(value)


def toml_text(data):
    """TOML of a sizes table: scalars in [cs] and [sN.kind] tables only."""
    lines = []
    for name, table in data.items():
        if name == "cs":
            lines.append("[cs]")
            lines += [f"{key} = {toml_value(value)}" for key, value in table.items()]
            lines.append("")
            continue
        for kind, device in table.items():
            lines.append(f"[{name}.{kind}]")
            lines += [f"{key} = {toml_value(value)}" for key, value in device.items()]
            lines.append("")
    return "\n".join(lines)


def edited(data, field, value):
    """Copy of a parsed TOML file with one dotted field set, or removed by None."""
    data = copy.deepcopy(data)
    *path, key = field.split(".")
    table = data
    for step in path:
        table = table[step]
    if value is None:
        del table[key]
    else:
        table[key] = value
    return data


@pytest.fixture
def sizes_case(tmp_path):
    """Path of sizes_VARIANT/VARIANT.toml, the committed sizes with one field edited.

    A value of None removes the field, since TOML has no null.
    """
    def write(field=None, value=None, variant="cs1p0"):
        data = good_sizes(variant)
        if field:
            data = edited(data, field, value)
        folder = tmp_path / f"sizes_{variant}"
        folder.mkdir(exist_ok=True)
        path = folder / f"{variant}.toml"
        path.write_text(toml_text(data))
        return path
    return write


@pytest.fixture(scope="session")
def cases_dir():
    return CASES
