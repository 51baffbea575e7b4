# ============================================================================
# test_controller_table.py  Controller delay table and its reserve
# ============================================================================
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import controller_table as table  # noqa: E402

CASE = ROOT / "tests" / "cases" / "controller_delay.csv"


def write(path, text):
    path.write_text(text)
    return path


def test_entry_found_by_process_supply_and_temperature():
    assert table.read_start_ns("ss", 0.9, -40, CASE) == pytest.approx(1.64)
    assert table.read_start_ns("tt", "0.90", "27", CASE) == pytest.approx(0.35)


@pytest.mark.parametrize("point, expected", [(("tt", 1.2, 27), 0.62), (("tt", 0.9, 27), 0.5)])
def test_reserve_is_the_larger(point, expected):
    assert table.reserve_ns(*point, CASE) == pytest.approx(expected)


@pytest.mark.parametrize("read_start, expected", [(0.31, 0.5), (1.61, 1.61)])
def test_share_is_the_larger(read_start, expected):
    assert table.share_ns(read_start) == pytest.approx(expected)


def test_entry_found_in_a_table_given():
    entries = {("ss", 0.9, -40.0): 1.7, ("tt", 1.2, 27.0): 0.6}
    assert table.read_start_ns("ss", 0.9, -40, table=entries) == pytest.approx(1.7)
    assert table.read_start_ns("tt", 1.2, 27, table=entries) == pytest.approx(0.6)


def test_missing_point_fails():
    with pytest.raises(table.TableError, match="no entry"):
        table.read_start_ns("ff", 1.32, 85, CASE)


def test_missing_file_fails(tmp_path):
    with pytest.raises(table.TableError, match="not found"):
        table.read_table(tmp_path / "none.csv")


@pytest.mark.parametrize("text", [
    "process,vdd,temp,read_start_ns\ntt,1.2,27,slow\n",
    "process,vdd,read_start_ns\ntt,1.2,0.6\n",
    "process,vdd,temp,read_start_ns\ntt,1.2,27,0.6\ntt,1.20,27,0.7\n",
    "process,vdd,temp,read_start_ns\ntt,1.2,27,-0.6\n",
    "process,vdd,temp,read_start_ns\n",
])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(table.TableError):
        table.read_table(write(tmp_path / "table.csv", text))


def test_written_table_rounds_up_and_reads_back(tmp_path, monkeypatch):
    monkeypatch.setattr(table, "POINTS", [("tt", "tt", 1.2, 27), ("ss", "ss", 0.9, -40)])
    path = tmp_path / "table.csv"
    table.write_table([0.6191, 1.6400], path)
    assert table.read_table(path) == {("tt", 1.2, 27.0): 0.620, ("ss", 0.9, -40.0): 1.640}


def test_shortfall_against_table(monkeypatch, capsys):
    monkeypatch.setattr(table, "TABLE", CASE)
    monkeypatch.setattr(sys, "stdin", __import__("io").StringIO("pch_ns = 0.7\nread_start_ns = 0.7000\n"))
    for name, value in {"SIGNOFF_PROCESS": "tt", "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"}.items():
        monkeypatch.setenv(name, value)
    assert table.main(["--shortfall"]) == 0
    assert capsys.readouterr().out.strip() == "reserve_shortfall_ns = 0.0800"


def test_shortfall_without_corner_fails(monkeypatch, capsys):
    monkeypatch.setattr(table, "TABLE", CASE)
    monkeypatch.setattr(sys, "stdin", __import__("io").StringIO("read_start_ns = 0.7000\n"))
    for name in ("SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert table.main(["--shortfall"]) != 0
    assert "SIGNOFF_PROCESS" in capsys.readouterr().err
