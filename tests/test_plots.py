import pytest

from mekar import plots


def test_read_table_columns(tmp_path):
    path = tmp_path / "bathtub.csv"
    path.write_text("phase_ui,log10_ber\n-0.5,-1.5\n0.0,-30\n0.5,-2\n")
    table = plots.read_table(path, ["phase_ui", "log10_ber"])
    assert list(table["phase_ui"]) == [-0.5, 0.0, 0.5]
    assert table["log10_ber"][1] == -30


def test_read_table_refuses_missing_or_garbled(tmp_path):
    with pytest.raises(plots.PlotError, match="no file"):
        plots.read_table(tmp_path / "none.csv", ["a"])
    path = tmp_path / "t.csv"
    path.write_text("a,b\n1,2\n3,4\n")
    with pytest.raises(plots.PlotError, match="lacks the columns"):
        plots.read_table(path, ["a", "c"])
    path.write_text("a,b\n1,2\n3,x\n")
    with pytest.raises(plots.PlotError, match="garbled"):
        plots.read_table(path, ["a"])
    path.write_text("a,b\n1,2,3\n3,4,5\n")
    with pytest.raises(plots.PlotError, match="rows of 3 values"):
        plots.read_table(path, ["a"])
