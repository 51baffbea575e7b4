# ============================================================================
# test_march_check.py  Known-answer tests of the march bench check
# ============================================================================
import sys
from pathlib import Path

import pytest

CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(CASES.parent.parent / "scripts"))
sys.path.insert(0, str(CASES))
import march_check as check  # noqa: E402
import march_sequence  # noqa: E402
import march_waves  # noqa: E402

VDD = "0.9"


def run(capsys, path):
    """Exit status and printed figures of the check on one file."""
    status = check.main([str(path), "--vdd", VDD])
    printed = capsys.readouterr().out
    figures = {}
    for line in printed.splitlines():
        name, value = line.split(" = ")
        figures[name] = int(value)
    return status, figures


def passed(status, figures):
    return status == 0 and figures.get("done") == 1 and figures.get("fail") == 0 and figures.get("bit_errors") == 0


def rewritten(tmp_path, source, edit):
    """A copy of a case file whose header and rows went through edit(names, rows)."""
    lines = (CASES / source).read_text().splitlines()
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if not line.startswith("#")]
    names, rows = edit(names, rows)
    path = tmp_path / source
    path.write_text("\n".join([" ".join(names)] + [" ".join(row) for row in rows]) + "\n")
    return path


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
def test_case_files_are_what_the_generator_writes():
    assert (CASES / "march_pass.txt").read_text() == march_waves.text()
    assert (CASES / "march_word7.txt").read_text() == march_waves.text(march_waves.STUCK)
    assert (CASES / "march_garbled.txt").read_text() == march_waves.garbled()
    assert " O.9 " in march_waves.garbled()


def test_good_run(capsys):
    status, figures = run(capsys, CASES / "march_pass.txt")
    assert passed(status, figures)
    assert figures == {"done": 1, "fail": 0, "fail_addr": 0, "done_cycle": 161, "bit_errors": 0,
                       "bits_compared": 1280}


def test_cell_that_cannot_rise_at_word_7(capsys):
    status, figures = run(capsys, CASES / "march_word7.txt")
    assert status == 0 and not passed(status, figures)
    assert figures["done"] == 1 and figures["done_cycle"] == 161
    assert figures["fail"] == 1 and figures["fail_addr"] == 7
    assert figures["bit_errors"] == 2


def test_march_has_160_operations_and_done_after_161_edges():
    operations = march_sequence.operations()
    assert len(operations) == 160
    assert sum(kind == "read" for kind, _, _ in operations) == 80
    assert operations[16] == ("read", 0, 0) and operations[17] == ("write", 0, 0xFFFF)
    assert operations[80] == ("read", 15, 0) and operations[-1] == ("read", 15, 0)
    assert march_sequence.done_edge() == 161


def test_bench_stops_just_after_done_is_due():
    deck = (CASES.parent.parent / "benches" / "march.sp").read_text()
    assert f".tran 0.5n {march_sequence.stop_ns():g}n" in deck
    stimulus = (CASES / "march_stimulus.sp").read_text()
    assert stimulus == march_sequence.stimulus()


# ----------------------------------------------------------------------------
# Runs that must not pass
# ----------------------------------------------------------------------------
def test_done_never_raised_reports_done_0(tmp_path, capsys):
    def flatten(names, rows):
        column = names.index("v(bist_done)")
        for row in rows:
            row[column] = "0"
        return names, rows

    status, figures = run(capsys, rewritten(tmp_path, "march_pass.txt", flatten))
    assert status == 0 and figures["done"] == 0 and "done_cycle" not in figures
    assert not passed(status, figures)


def test_done_and_fail_swapped(tmp_path, capsys):
    def swap(names, rows):
        first, second = names.index("v(bist_done)"), names.index("v(bist_fail)")
        names[first], names[second] = names[second], names[first]
        return names, rows

    status, figures = run(capsys, rewritten(tmp_path, "march_pass.txt", swap))
    assert figures["done"] == 0 and figures["fail"] == 1
    assert not passed(status, figures)


def test_clock_and_q_swapped(tmp_path, capsys):
    def swap(names, rows):
        first, second = names.index("v(clk)"), names.index("v(q3)")
        names[first], names[second] = names[second], names[first]
        return names, rows

    status, figures = run(capsys, rewritten(tmp_path, "march_pass.txt", swap))
    assert status == 1 and not passed(status, figures)


@pytest.mark.parametrize("name", ["v(q12)", "v(bist_addr2)", "v(bist_en)", "v(clk)"])
def test_missing_column(tmp_path, capsys, name):
    def drop(names, rows):
        column = names.index(name)
        return names[:column] + names[column + 1:], [row[:column] + row[column + 1:] for row in rows]

    status, figures = run(capsys, rewritten(tmp_path, "march_pass.txt", drop))
    assert status == 1 and figures == {}


def test_garbled_file(capsys):
    status, figures = run(capsys, CASES / "march_garbled.txt")
    assert status == 1 and figures == {}


def test_run_that_stopped_early(tmp_path, capsys):
    def cut(names, rows):
        return names, [row for row in rows if float(row[0]) < 3000e-9]

    status, figures = run(capsys, rewritten(tmp_path, "march_pass.txt", cut))
    assert status == 1 and figures == {}


def test_q_between_the_rails_at_a_compare(tmp_path, capsys):
    def halve(names, rows):
        column = names.index("v(q9)")
        for row in rows:
            row[column] = f"{float(row[column]) / 2 + 0.2:.4g}"
        return names, rows

    status, figures = run(capsys, rewritten(tmp_path, "march_pass.txt", halve))
    assert status == 1 and figures == {}


def test_missing_file_and_missing_supply(tmp_path, capsys, monkeypatch):
    assert check.main([str(tmp_path / "none.txt"), "--vdd", VDD]) == 1
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert check.main([str(CASES / "march_pass.txt")]) == 1
    assert capsys.readouterr().out == ""
