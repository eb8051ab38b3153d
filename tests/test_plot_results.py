# -----------------------------------------------------------------------------
# test_plot_results.py   Reading of the runs behind the datasheet plots
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))

import plot_results


def test_columns_known_answer(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text("1e5 23.4 1e5 -0.2\n1e6 23.5 1e6 -1.5\n")
    frequency, (gain, phase) = plot_results.columns(path, 2)
    assert list(frequency) == [1e5, 1e6]
    assert list(gain) == [23.4, 23.5]
    assert list(phase) == [-0.2, -1.5]


def test_columns_missing_file(tmp_path):
    with pytest.raises(plot_results.PlotError):
        plot_results.columns(tmp_path / "absent.dat", 1)


def test_columns_wrong_count(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text("1e5 7e-9\n1e6 4e-9\n")
    with pytest.raises(plot_results.PlotError):
        plot_results.columns(path, 2)


def test_columns_garbled(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text("1e5 seven\n1e6 4e-9\n")
    with pytest.raises(ValueError):
        plot_results.columns(path, 1)
