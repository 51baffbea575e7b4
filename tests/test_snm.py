# ============================================================================
# test_snm.py  Known-answer tests of the butterfly SNM measurement
# ============================================================================
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "scripts" / "snm.py"

sys.path.insert(0, str(ROOT / "scripts"))
import snm  # noqa: E402


def curves(case):
    return snm.read_curve(CASES / f"snm_{case}_left.txt"), snm.read_curve(CASES / f"snm_{case}_right.txt")


def run(*cases, directory=CASES):
    return subprocess.run([sys.executable, str(SCRIPT), "--dir", str(directory), *cases],
                          capture_output=True, text=True)


# Piecewise-linear inverters on a 1 V supply
#   symmetric: both halves fall from 1 to 0 between 0.3 and 0.5 V. The square
#   sits with one corner on the vertical rail of one curve and the other on the
#   slope of the other, side (0.5 + 5 * 0.3) / 6 = 1/3 V in both lobes.
#   unequal: near-steps at 0.40 V (left) and 0.50 V (right), slope 50 V/V. One
#   lobe is limited by the left trip, side (0.49 + 50 * 0.39) / 51 = 0.39196 V,
#   the other by the right trip, 0.49196 V.

def test_symmetric_known_answer():
    left, right = curves("symmetric")
    upper, lower = snm.lobe_squares(left, right)
    assert upper == pytest.approx(1 / 3, abs=1e-3)
    assert lower == pytest.approx(1 / 3, abs=1e-3)


def test_unequal_lobes_known_answer():
    left, right = curves("unequal")
    assert sorted(snm.lobe_squares(left, right)) == pytest.approx([0.39196, 0.49196], abs=1e-3)


def test_smaller_lobe_either_order():
    left, right = curves("unequal")
    assert snm.snm(left, right) == pytest.approx(0.39196, abs=1e-3)
    assert snm.snm(right, left) == pytest.approx(0.39196, abs=1e-3)


def test_one_crossing_is_zero():
    left, right = curves("monostable")
    assert snm.snm(left, right) == 0.0
    assert snm.snm(right, left) == 0.0


def test_command_prints_smallest_case():
    result = run("snm_unequal", "snm_symmetric")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "snm_mv = 333.333"

    result = run("snm_symmetric", "snm_unequal")
    assert result.stdout.strip() == "snm_mv = 333.333"


def test_command_prints_zero_for_lost_bistability():
    result = run("snm_monostable")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "snm_mv = 0.000"


# Bad input

def test_missing_file_fails():
    result = run("snm_absent")
    assert result.returncode != 0
    assert "not found" in result.stderr
    assert "snm_mv" not in result.stdout


def test_garbled_number_fails():
    result = run("snm_garbled")
    assert result.returncode != 0
    assert "not a number" in result.stderr
    assert "snm_mv" not in result.stdout


def test_one_bad_case_fails_the_run():
    result = run("snm_symmetric", "snm_garbled")
    assert result.returncode != 0
    assert "snm_mv" not in result.stdout


def write_curve(path, points):
    path.write_text("".join(f" {x:.6e}  {y:.6e}\n" for x, y in points))


def test_short_sweep_fails(tmp_path):
    points = [(0.1 * index, 1.0 - 0.1 * index) for index in range(11)]
    write_curve(tmp_path / "short_left.txt", points)
    write_curve(tmp_path / "short_right.txt", points)
    result = run("short", directory=tmp_path)
    assert result.returncode != 0
    assert "points" in result.stderr


def test_non_monotonic_sweep_fails(tmp_path):
    points = [(0.01 * index, max(0.0, 1.0 - 0.02 * index)) for index in range(101)]
    write_curve(tmp_path / "folded_right.txt", points)
    points[60], points[61] = points[61], points[60]
    write_curve(tmp_path / "folded_left.txt", points)
    result = run("folded", directory=tmp_path)
    assert result.returncode != 0
    assert "monotonic" in result.stderr


def test_descending_sweep_is_accepted(tmp_path):
    left, right = curves("symmetric")
    write_curve(tmp_path / "down_left.txt", list(zip(left[0][::-1], left[1][::-1])))
    write_curve(tmp_path / "down_right.txt", list(zip(*right)))
    result = run("down", directory=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "snm_mv = 333.333"


def test_every_pair_in_folder_is_read(tmp_path):
    for case in ("snm_symmetric", "snm_unequal"):
        for side in ("left", "right"):
            name = f"{case}_{side}.txt"
            (tmp_path / name).write_text((CASES / name).read_text())
    result = run(directory=tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "snm_mv = 333.333"


def test_unpaired_curve_fails(tmp_path):
    (tmp_path / "snm_symmetric_left.txt").write_text((CASES / "snm_symmetric_left.txt").read_text())
    result = run(directory=tmp_path)
    assert result.returncode != 0
    assert "not found" in result.stderr


def test_empty_folder_fails(tmp_path):
    result = run(directory=tmp_path)
    assert result.returncode != 0
    assert "no *_left.txt" in result.stderr
