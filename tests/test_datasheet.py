import pytest

from design import datasheet
from design.runlog import RunError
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


def test_scope_names_corners_and_samples():
    assert datasheet.scope({"corners": ["tt"]}) == "at tt only"
    assert datasheet.scope({"corners": ["tt", "ss_hot", "ff_cold"], "samples": 8}) == \
        "at tt, ss_hot and ff_cold only, 8 mismatch samples at each"
    assert datasheet.scope({"corners": ["ss_hot"], "samples": 8}) == "at ss_hot only, 8 mismatch samples"
    assert datasheet.scope({}) == ""


def entry(**changes):
    base = {"name": "power", "about": "supply power after calibration", "limit": "at most 18", "unit": "mW",
            "scope": "at tt only", "once": "", "beside": "", "stretch": False,
            "least": 16.6, "typical": 16.6, "greatest": 16.6,
            "worst": ("tt", 16.6), "source": "extracted core", "status": "met"}
    return base | changes


def test_power_row_names_its_corner_in_both_tables():
    assert datasheet.markdown_table([entry()])[2].startswith("| power | at most 18 mW, at tt only | 16.6 |")
    assert "``power``: supply power after calibration; at tt only" in "\n".join(datasheet.rst_table([entry()]))


def test_a_bench_without_corners_gives_its_reason_instead():
    once = entry(name="flow_setup_slack", once="the flow times its own corners")
    assert datasheet.about_text(once) == \
        "supply power after calibration; run once (the flow times its own corners)"
    assert ", at tt only" not in datasheet.markdown_table([once])[2]


def write_run(folder, corner, power, code):
    run = folder / "calibration" / corner
    run.mkdir(parents=True)
    (run / "run.log").write_text(f"power_mw = {power}\n")
    (run / "post.log").write_text(f"settle_cycles = 14\ncode = {code}\n")


def test_greatest_power_over_the_five_corners(tmp_path):
    for index, corner in enumerate(datasheet.CORNERS):
        write_run(tmp_path, corner, 20.45 if corner == "tt_hot_reslow" else 14.0 + index, 11 + index)
    greatest = datasheet.greatest_power(tmp_path)
    assert greatest == (20.45, "tt_hot_reslow", 15)
    assert datasheet.power_text(greatest).startswith(
        "at most 20.4 mW over the five corners, at tt_hot_reslow (code 15)")


def test_greatest_power_needs_every_corner(tmp_path):
    for corner in datasheet.CORNERS[:-1]:
        write_run(tmp_path, corner, 16.0, 12)
    with pytest.raises(RunError, match="no run.log"):
        datasheet.greatest_power(tmp_path)


def test_greatest_power_needs_the_printed_figure(tmp_path):
    for corner in datasheet.CORNERS:
        write_run(tmp_path, corner, 16.0, 12)
    (tmp_path / "calibration" / "ss_hot" / "run.log").write_text("power_mw = nan\n")
    with pytest.raises(RunError, match="power_mw not printed"):
        datasheet.greatest_power(tmp_path)
