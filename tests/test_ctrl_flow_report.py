# ============================================================================
# test_ctrl_flow_report.py  Parsing of the controller flow's reports
# ============================================================================
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import ctrl_flow_report as report  # noqa: E402

CASES = ROOT / "tests/cases/ctrl_flow"


def run(capsys, route="route_clean.log", drc="drc_clean.rpt", final="final_report.json", timing=None):
    arguments = ["--route-log", str(CASES / route), "--drc-report", str(CASES / drc),
                 "--final-report", str(CASES / final),
                 "--timing", *(timing or [f"slow={CASES / 'timing_slow.log'}", f"fast={CASES / 'timing_fast.log'}"])]
    code = report.main(arguments)
    captured = capsys.readouterr()
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", captured.out, re.M)}
    return code, figures, captured.err


# Known answers
def test_figures_of_clean_run(capsys):
    code, figures, _ = run(capsys)
    assert code == 0
    assert figures["route_violations"] == 0
    assert figures["setup_slack_ns"] == pytest.approx(6.0205)
    assert figures["hold_slack_ns"] == pytest.approx(0.1467)
    assert figures["cell_count"] == 223
    assert figures["cell_area_um2"] == pytest.approx(3264.1)


def test_violations_counted(capsys):
    code, figures, _ = run(capsys, route="route_dirty.log", drc="drc_dirty.rpt")
    assert code == 0
    assert figures["route_violations"] == 3


# Worst corner, in both orders
@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_worst_corner_either_order(capsys, order):
    timing = [f"{corner}={CASES / f'timing_{corner}.log'}" for corner in order]
    code, figures, _ = run(capsys, timing=timing)
    assert code == 0
    assert figures["setup_slack_ns"] == pytest.approx(6.0205)
    assert figures["hold_slack_ns"] == pytest.approx(0.1467)


def test_negative_slack_is_worst():
    timings = {"slow": (-0.2, 0.4), "fast": (0.3, -0.05)}
    assert report.worst_slacks(timings) == ((-0.2, "slow"), (-0.05, "fast"))


# Missing, garbled or inconsistent reports fail
def test_counts_disagree_fails(capsys):
    code, figures, error = run(capsys, route="route_clean.log", drc="drc_dirty.rpt")
    assert code == 1
    assert "route_violations" not in figures
    assert "DRC report 3" in error


def test_unfinished_route_fails(capsys):
    code, _, error = run(capsys, route="route_unfinished.log")
    assert code == 1
    assert "did not complete" in error


def test_missing_route_log_fails(capsys):
    code, figures, _ = run(capsys, route="absent.log")
    assert code == 1
    assert not figures


def test_garbled_timing_fails(capsys):
    code, _, error = run(capsys, timing=[f"slow={CASES / 'timing_garbled.log'}"])
    assert code == 1
    assert "not a number" in error


def test_untimed_design_fails(capsys):
    code, _, error = run(capsys, timing=[f"slow={CASES / 'timing_untimed.log'}"])
    assert code == 1
    assert "no timed endpoint" in error


def test_missing_slack_fails(tmp_path, capsys):
    cut = tmp_path / "timing_cut.log"
    cut.write_text((CASES / "timing_slow.log").read_text().replace("hold_slack_ns = 0.4883\n", ""))
    code, _, error = run(capsys, timing=[f"slow={cut}"])
    assert code == 1
    assert "hold_slack_ns missing" in error


def test_missing_timing_log_fails(capsys):
    code, _, _ = run(capsys, timing=[f"slow={CASES / 'absent.log'}"])
    assert code == 1


def test_garbled_final_report_fails(tmp_path, capsys):
    garbled = tmp_path / "final.json"
    garbled.write_text((CASES / "final_report.json").read_text().replace("223", "two hundred"))
    code, _, error = run(capsys, final=str(garbled))
    assert code == 1
    assert "final report" in error
