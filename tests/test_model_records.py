import pytest

from design import model_records
from design.runlog import RunError

FIGURES = {"code": 11, "gain_2g4_db": 16.14, "model_gain_2g4_db": 16.26, "gain_error_db": 0.12,
           "fpole_ghz": 2.78, "qpole": 0.98, "nf_2g4_db": 3.39, "model_nf_2g4_db": 3.32, "iip3_dbm": -8.6}


def write_runs(folder, missing=None):
    """One model bench run folder a corner, each with its command.log."""
    for corner in model_records.CORNERS:
        path = folder / corner
        path.mkdir(parents=True)
        lines = [f"{name} = {value}" for name, value in FIGURES.items() if (corner, name) != missing]
        (path / "command.log").write_text("\n".join(lines) + "\n")


def test_corner_table_has_a_row_a_corner(tmp_path):
    write_runs(tmp_path)
    lines = model_records.corner_table(tmp_path)
    assert len(lines) == 2 + len(model_records.CORNERS)
    assert "| ss_cold | 11 | 16.14 dB | 16.26 dB | +0.12 dB | 2.78 GHz | 0.98 | 3.39 / 3.32 dB | -8.6 dBm |" in lines


def test_missing_figure_fails(tmp_path):
    write_runs(tmp_path, missing=("ff_cold", "iip3_dbm"))
    with pytest.raises(RunError, match="ff_cold: the model bench printed no 'iip3_dbm'"):
        model_records.corner_table(tmp_path)


def test_missing_corner_fails(tmp_path):
    write_runs(tmp_path)
    (tmp_path / "tt_hot_reslow" / "command.log").unlink()
    with pytest.raises(RunError, match="no run.log or command.log"):
        model_records.corner_table(tmp_path)
