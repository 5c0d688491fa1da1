import pytest

from design import datasheet
from heron.data import MeasurementError


def test_missing_values_fail(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        datasheet.values(tmp_path)


def test_garbled_value_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\ngain,tt,high,dB,schematic\n")
    with pytest.raises(MeasurementError, match="unreadable"):
        datasheet.values(tmp_path)


def test_garbled_table_fails(tmp_path):
    (tmp_path / "table.md").write_text("| Row | Limit |\n|---|---|\n| gain | at least 12 |\n")
    with pytest.raises(MeasurementError, match="unreadable line"):
        datasheet.statuses(tmp_path)


def test_status_drops_the_schematic_label(tmp_path):
    (tmp_path / "table.md").write_text(
        "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"
        "| gain | at least 12 | 14.9 | dB | ss_hot | 14.9 | 17.4 | met on the schematic |\n")
    assert datasheet.statuses(tmp_path) == ["met"]


def test_rows_and_table_must_agree(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n")
    (tmp_path / "table.md").write_text("| a | b |\n|---|---|\n")
    with pytest.raises(MeasurementError, match="rows"):
        datasheet.summary("signoff/heron.toml", tmp_path)


@pytest.mark.parametrize("value, text", [(14.9154, "14.9"), (519.0018, "519"), (0.0, "0"), (32.0, "32"), (-0.4594, "-0.459")])
def test_number(value, text):
    assert datasheet.number(value) == text
