# ============================================================================
# test_plot_datasheet.py  Inputs of the datasheet plots
# ============================================================================
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import plot_datasheet  # noqa: E402


def write(path, text):
    path.write_text(text)
    return path


def test_access_points_sorted_by_supply(tmp_path):
    table = write(tmp_path / "access.csv", "# model\ncorner,vdd_v,access_ns,read\ntt,1.2,2.0,ok\ntt,0.9,3.5,ok\nss,0.9,4.9,ok\nss,0.7,,fails\n")
    series = plot_datasheet.read_access(table)
    assert series["tt"] == [(0.9, 3.5), (1.2, 2.0)]
    assert series["ss"] == [(0.9, 4.9)]


def test_access_missing_file_fails(tmp_path):
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.read_access(tmp_path / "none.csv")


def test_access_garbled_value_fails(tmp_path):
    table = write(tmp_path / "access.csv", "corner,vdd_v,access_ns,read\ntt,1.2,fast,ok\n")
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.read_access(table)


def test_access_missing_column_fails(tmp_path):
    table = write(tmp_path / "access.csv", "corner,vdd_v,read\ntt,1.2,ok\n")
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.read_access(table)


def test_access_empty_table_fails(tmp_path):
    table = write(tmp_path / "access.csv", "corner,vdd_v,access_ns,read\n")
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.read_access(table)


def test_access_unknown_read_state_fails(tmp_path):
    table = write(tmp_path / "access.csv", "corner,vdd_v,access_ns,read\ntt,1.2,2.0,maybe\n")
    with pytest.raises(plot_datasheet.PlotError):
        plot_datasheet.read_access(table)
