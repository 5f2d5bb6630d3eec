# ------------------------------------------------------------------------------
# test_pending.py: rows of the open-items list read by the checks
# ------------------------------------------------------------------------------
import pytest

from llascasizer import ToolError
from llascasizer import pending


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_rows_of_one_prefix(tmp_path):
    path = write(tmp_path, "# items\n\nllascasizer:check:a:x  reason one\n"
                           "llascasizer:other:b:y  reason two\nllascasizer:check:b:y\treason three\n")
    assert pending.rows(path, "llascasizer:check:", (None, ("x", "y")), "two parts", ToolError) == {
        ("a", "x"), ("b", "y")}


@pytest.mark.parametrize("row", [
    "llascasizer:check:a:x",
    "llascasizer:check:a:z  value not allowed",
    "llascasizer:check::x  empty part",
    "llascasizer:check:a  one part short",
    "llascasizer:check:a:x:y  one part over",
])
def test_bad_row_fails(tmp_path, row):
    with pytest.raises(ToolError, match="needs two parts and a reason"):
        pending.rows(write(tmp_path, row + "\n"), "llascasizer:check:", (None, ("x", "y")), "two parts", ToolError)


def test_missing_list_fails(tmp_path):
    with pytest.raises(ToolError, match="missing"):
        pending.rows(tmp_path / "pending", "llascasizer:check:", (None,), "a name", ToolError)
