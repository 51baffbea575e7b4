# ============================================================================
# test_read_timing_check.py  Known-answer tests of the read timing measurement
# ============================================================================
import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import rawhide_pattern as seq  # noqa: E402
import read_timing_check as timing  # noqa: E402
from test_pattern_check import POINT, synthetic, write_file  # noqa: E402

VDD = 0.9


def figures_of(output):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", output, re.MULTILINE)}


def run(path, capsys):
    code = timing.main([str(path), "--vdd", str(VDD), *POINT])
    captured = capsys.readouterr()
    return code, figures_of(captured.out), captured.err


# Known answers
@pytest.mark.parametrize("delays, slowest", [([2.0, 4.0], 4.05), ([4.0, 2.0], 4.05), ([3.0, 3.0], 3.05)])
def test_slowest_read_plus_reserve(tmp_path, capsys, delays, slowest):
    cycles = timing.read_timing_sequence()
    path = tmp_path / "read_timing.txt"
    write_file(path, synthetic(cycles, q_delay_ns=delays))
    code, figures, _ = run(path, capsys)
    assert code == 0
    assert figures["bit_errors"] == 0
    assert figures["access_ns"] == pytest.approx(slowest + 0.5, abs=0.06)  # table entry 0.35 ns, under the reserve


def test_sequence_changes_every_bit_and_address_bit():
    cycles = timing.read_timing_sequence()
    assert [cycle.op for cycle in cycles] == ["idle"] * seq.IDLE_AT_START + ["write", "write", "read", "read"]
    first, written, other, again = cycles[-4:]
    assert other.address == first.address and other.data == first.data
    assert again.address == written.address and again.data == written.data
    assert other.address ^ written.address == 0xF
    assert other.data ^ written.data == 0xFFFF


def test_wrong_bit_fails(tmp_path, capsys):
    cycles = timing.read_timing_sequence()
    last = len(cycles) - 1
    path = tmp_path / "read_timing.txt"
    write_file(path, synthetic(cycles, flips={(last, 9)}))
    code, figures, error = run(path, capsys)
    assert code == 1
    assert figures["bit_errors"] == 1
    assert "access_ns" not in figures
    assert "never came" in error


# Stimulus
def test_stimulus_writes_both_rows_and_matches_the_deck(tmp_path):
    cycles = timing.read_timing_sequence()
    writes = {cycle.address: cycle.data for cycle in cycles if cycle.op == "write"}
    reads = [(cycle.address, cycle.data) for cycle in cycles if cycle.op == "read"]
    assert writes == {timing.OTHER_ROW: timing.OTHER_WORD, timing.WRITTEN_ROW: timing.WORD}
    assert reads == [(timing.OTHER_ROW, timing.OTHER_WORD), (timing.WRITTEN_ROW, timing.WORD)]
    assert timing.OTHER_WORD ^ timing.WORD == 0xFFFF and timing.OTHER_ROW ^ timing.WRITTEN_ROW == 0xF
    path = timing.write_stimulus(tmp_path)
    text = path.read_text()
    # the only .ic lines are the power-up state, and it holds neither word that the reads expect
    assert text.count(".ic ") == seq.WORDS
    power_up = seq.power_up_words()
    assert power_up[timing.OTHER_ROW] != timing.OTHER_WORD and power_up[timing.WRITTEN_ROW] != timing.WORD
    stop = seq.rise_ns(len(cycles))
    assert f".param t_stop={stop:.3f}n" in text
    deck = (ROOT / "benches" / "read_timing.sp").read_text()
    assert re.search(rf"^\.tran 0\.5n {stop:g}n$", deck, re.MULTILINE)


def test_committed_stimulus_is_current(tmp_path):
    fresh = timing.write_stimulus(tmp_path).read_text()
    assert (ROOT / "tests" / "cases" / "read_timing_stimulus.sp").read_text() == fresh


# Inputs
def test_missing_file_fails(tmp_path, capsys):
    code, figures, error = run(tmp_path / "absent.txt", capsys)
    assert code == 1 and not figures
    assert "no such waveform file" in error


def test_garbled_file_fails(tmp_path, capsys):
    path = tmp_path / "read_timing.txt"
    path.write_text("time v(clk)\n0 0\n1e-9 zz\n")
    code, figures, error = run(path, capsys)
    assert code == 1 and not figures
    assert "unreadable" in error


def test_short_file_fails(tmp_path, capsys):
    cycles = timing.read_timing_sequence()
    columns = synthetic(cycles)
    cut = columns["time"] < 120e-9
    path = tmp_path / "read_timing.txt"
    write_file(path, {name: wave[cut] for name, wave in columns.items()})
    code, figures, error = run(path, capsys)
    assert code == 1 and not figures
    assert "before the last check" in error


def test_no_supply_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert timing.main([str(tmp_path / "read_timing.txt")]) == 1
    assert "no supply" in capsys.readouterr().err


def test_no_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert timing.main(["--vdd", "0.9"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
