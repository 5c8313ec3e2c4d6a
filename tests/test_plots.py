import numpy as np
import pytest

from faitrim import plots
from faitrim.measure import MeasureError


def test_curves_of_each_corner_that_has_them(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "RUNS", tmp_path)
    folder = tmp_path / "psrr" / "slow_cold"
    folder.mkdir(parents=True)
    np.savetxt(folder / "psrr_curve.txt", [[10.0, -63.0], [100.0, -60.0]])
    tables = plots.corner_tables("psrr", "psrr_curve.txt", 1)
    assert list(tables) == ["slow_cold"]
    frequency, (gain,) = tables["slow_cold"]
    assert list(frequency) == [10.0, 100.0]
    assert list(gain) == [-63.0, -60.0]


def test_no_curve_at_any_corner_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "RUNS", tmp_path)
    with pytest.raises(MeasureError):
        plots.corner_tables("loop", "loop_curve.txt", 2)


def test_a_curve_with_a_column_missing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "RUNS", tmp_path)
    folder = tmp_path / "loop" / "tt"
    folder.mkdir(parents=True)
    np.savetxt(folder / "loop_curve.txt", [[1.0, 82.0], [10.0, 81.0]])
    with pytest.raises(MeasureError):
        plots.corner_tables("loop", "loop_curve.txt", 2)


def test_missing_or_empty_dice_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "DICE", tmp_path / "dice.csv")
    with pytest.raises(MeasureError):
        plots.dice_offset(tmp_path)
    (tmp_path / "dice.csv").write_text("die,t_cal_c,offset_at_cal_mv\n")
    with pytest.raises(MeasureError):
        plots.dice_offset(tmp_path)
