# ------------------------------------------------------------------------------
# test_docs.py: documented figures against the code
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

from llascasizer import search
from llascasizer import tables
from llascasizer import topology as topologies

ROOT = Path(__file__).resolve().parent.parent
WRITE_PATH = ROOT / "doc" / "write_path.rst"

# rows of the table of search variables, with the option list and unit of each
VARIABLES = {
    "bias leg from IB":         (("CURRENTS_UA", "leg"),       "uA"),
    "tail":                     (("CURRENTS_UA", "tail"),      "uA"),
    "cascode branch (A and B)": (("CURRENTS_UA", "casc"),      "uA"),
    "copy of the pair (C)":     (("CURRENTS_UA", "copy"),      "uA"),
    "output at rest":           (("CURRENTS_UA", "quiescent"), "uA"),
    "compensation capacitor":   (("CC_PF",),                   "pF"),
    "lead MOS width (C)":       (("LEAD_W_UM",),               "um"),
    "gm/ID of each role":       (("GM_ID",),                   ""),
    "L of each role":           (("LENGTHS_UM",),              "um"),
}


# ------------------------------------------------------------------------------
# reading an rst table
# ------------------------------------------------------------------------------
def section(text, title):
    """Text of a numbered section, up to the next title of the same level."""
    lines = text.splitlines()
    for index, line in enumerate(lines[:-1]):
        if re.fullmatch(rf"\d+\. {re.escape(title)}", line) and re.fullmatch(r"=+", lines[index + 1]):
            body = []
            for later, following in enumerate(lines[index + 2:], index + 2):
                if later + 1 < len(lines) and re.fullmatch(r"\d+\. .+", following) \
                        and re.fullmatch(r"=+", lines[later + 1]):
                    break
                body.append(following)
            return body
    raise AssertionError(f"{WRITE_PATH} has no section '{title}'")


def first_table(lines):
    """Rows of the first simple table, each a list of cells, split at the ruler's columns."""
    rulers = [index for index, line in enumerate(lines) if re.fullmatch(r" *=+( +=+)+ *", line)]
    assert len(rulers) >= 3, "the section holds no whole table"
    first, head, last = rulers[:3]
    spans = [match.span() for match in re.finditer(r"=+", lines[first])]
    rows = []
    for line in lines[head + 1:last]:
        if not line.strip():
            continue
        cells = [line[start:(spans[position + 1][0] if position + 1 < len(spans) else None)].strip()
                 for position, (start, _) in enumerate(spans)]
        rows.append(cells)
    return rows


def options(text):
    """The numbers of '2.5, 5 or 10 uA' and its unit."""
    match = re.fullmatch(r"((?:[0-9.]+, )*[0-9.]+) or ([0-9.]+)(?: (\S+))?", text)
    assert match, f"options {text!r} are not a list like '2.5, 5 or 10 uA'"
    values = [float(value) for value in match.group(1).split(", ")] + [float(match.group(2))]
    return tuple(values), match.group(3) or ""


@pytest.fixture(scope="module")
def documented():
    rows = first_table(section(WRITE_PATH.read_text(), "Search"))
    found = {}
    for variable, listed in rows:
        assert variable not in found, f"variable {variable!r} is listed twice"
        found[variable] = options(listed)
    return found


def code_options(path):
    value = getattr(search, path[0])
    return value[path[1]] if len(path) > 1 else value


# ------------------------------------------------------------------------------
# search variables of the write amplifier, doc/write_path.rst section 2
# ------------------------------------------------------------------------------
def test_every_documented_variable_is_searched_with_its_options(documented):
    for variable, (values, unit) in documented.items():
        assert variable in VARIABLES, f"the document lists {variable!r}, which the search does not vary"
        path, expected_unit = VARIABLES[variable]
        assert unit == expected_unit, variable
        assert values == tuple(code_options(path)), variable


def test_every_searched_variable_is_documented(documented):
    searched = {("CURRENTS_UA", name) for name in search.CURRENTS_UA}
    searched |= {("CC_PF",), ("LEAD_W_UM",), ("GM_ID",), ("LENGTHS_UM",)}
    paths = {path for path, _ in VARIABLES.values()}
    assert searched <= paths, f"the search varies {sorted(searched - paths)} beyond the table's rows"
    missing = [variable for variable in VARIABLES if variable not in documented]
    assert not missing, f"the document does not list {missing}"


def test_every_current_of_a_candidate_has_options():
    for topology in topologies.CANDIDATES.values():
        for name in topology.currents:
            assert name in search.CURRENTS_UA, (topology.name, name)


def test_searched_lengths_are_on_the_tables_grid():
    assert set(search.LENGTHS_UM) <= set(tables.GRID["l_um"])


# ------------------------------------------------------------------------------
# the reader itself
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("text", ["10 uA to 120 uA, eight steps", "2.5, 5, 10 uA", "2.5 or five uA", ""])
def test_options_not_in_list_form_fail(text):
    with pytest.raises(AssertionError, match="not a list"):
        options(text)


def test_missing_section_fails():
    with pytest.raises(AssertionError, match="no section 'Search'"):
        section("1. Design\n=========\n\ntext\n", "Search")
