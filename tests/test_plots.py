# ------------------------------------------------------------------------------
# test_plots.py: figure of the gm/ID tables
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from llascasizer import cli, plots, tables

TABLES = Path(__file__).resolve().parent.parent / "build" / "tables"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def test_plot_of_tt_is_a_png(tmp_path):
    out = tmp_path / "gmid_tt.png"
    assert plots.main(["--corner", "tt", "--tables", str(TABLES), str(out)]) == 0
    data = out.read_bytes()
    assert data.startswith(PNG_SIGNATURE)
    assert len(data) < 250_000
    assert sorted(tmp_path.iterdir()) == [out]


def test_missing_tables_write_nothing(tmp_path):
    out = tmp_path / "figures" / "gmid_tt.png"
    with pytest.raises(tables.TableError, match="missing"):
        plots.main(["--tables", str(tmp_path / "absent"), str(out)])
    assert list(tmp_path.iterdir()) == []


def test_missing_tables_exit_1_from_the_command_line(tmp_path, capsys):
    out = tmp_path / "gmid_tt.png"
    assert cli.main(["plot", "--tables", str(tmp_path / "absent"), str(out)]) == 1
    assert capsys.readouterr().err.count("\n") == 1
    assert not out.exists()


def test_unknown_corner_is_refused(tmp_path):
    out = tmp_path / "gmid_xx.png"
    with pytest.raises(SystemExit) as stop:
        plots.main(["--corner", "xx", str(out)])
    assert stop.value.code == 2
    assert not out.exists()
