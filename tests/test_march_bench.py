# ============================================================================
# test_march_bench.py  March C- bench runner and its parsing
# ============================================================================
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import march_bench as bench  # noqa: E402

CASES = ROOT / "tests/cases/march_bench"
FAULTS = ROOT / "tests/faults"
SCRIPT = ROOT / "scripts/march_bench.py"

# Addresses at which March C- first reads each planted defect, as WORDS less N
DEFECT_OFFSETS = {"array_stuck_at_0": 3, "array_stuck_at_1": 7, "array_transition_up": 5, "array_decoder_alias": 2,
                  "array_coupling_neighbour": 8}


def run_runner(tmp_path, *arguments):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    result = subprocess.run([sys.executable, str(SCRIPT), "--out", str(tmp_path / "run"), *map(str, arguments)],
                            cwd=ROOT, capture_output=True, text=True)
    figures = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M)}
    addresses = {name: (expected, seen) for name, expected, seen
                 in re.findall(r"^(\w+): expected address (\d+), BIST_ADDR (\w+)", result.stdout, re.M)}
    return result, figures, addresses


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------
def test_good_log_known_answer():
    figures = bench.parse_log(bench.read_log(CASES / "good_failures.log"), 16)
    assert figures == {"words": 16, "failures": 2, "unknown_outputs": 5}


def test_defect_log_known_answer():
    figures = bench.parse_log(bench.read_log(CASES / "defect_caught.log"), 16, defect=True)
    assert figures == {"words": 16, "failures": 1, "unknown_outputs": 0, "caught_address": 13}
    figures = bench.parse_log(bench.read_log(CASES / "defect_not_caught.log"), 16, defect=True)
    assert figures["caught_address"] is None


@pytest.mark.parametrize("name, words, defect", [
    ("truncated.log", 16, False),
    ("failures_twice.log", 16, False),
    ("failures_garbled.log", 16, False),
    ("caught_garbled.log", 16, True),
    ("wrong_width.log", 16, True),
    ("defect_caught.log", 16, False),
    ("good_failures.log", 16, True),
])
def test_garbled_log_fails(name, words, defect):
    with pytest.raises(bench.BenchError):
        bench.parse_log(bench.read_log(CASES / name), words, defect=defect)


def test_missing_or_empty_log_fails(tmp_path):
    with pytest.raises(bench.BenchError):
        bench.read_log(tmp_path / "sim.log")
    with pytest.raises(bench.BenchError):
        bench.parse_log("", 16)


def test_address_beyond_the_array_fails():
    text = bench.read_log(CASES / "defect_caught.log").replace("caught_address = 13", "caught_address = 16")
    with pytest.raises(bench.BenchError):
        bench.parse_log(text, 16, defect=True)


# ----------------------------------------------------------------------------
# Expected addresses and judgement
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("words", [16, 64])
def test_expected_addresses_of_the_defects(words):
    assert set(DEFECT_OFFSETS) == set(bench.DEFECTS)
    for name, offset in DEFECT_OFFSETS.items():
        assert bench.expected_address((FAULTS / f"{name}.patch").read_text(), words) == words - offset


@pytest.mark.parametrize("text", [
    "Deliberate test bug: no expected address\n",
    "Expected BIST_ADDR: WORDS-3\nExpected BIST_ADDR: WORDS-4\n",
    "Expected BIST_ADDR: 13\n",
    "Expected BIST_ADDR: WORDS-17\n",
    "Expected BIST_ADDR: WORDS-0\n",
])
def test_bad_expected_address_fails(text):
    with pytest.raises(bench.BenchError):
        bench.expected_address(text, 16)


def test_wrong_address_counts_as_missed():
    good = {"failures": 1, "unknown_outputs": 2}
    defects = [
        ("right", 13, {"failures": 0, "unknown_outputs": 3, "caught_address": 13}),
        ("one_off", 9, {"failures": 4, "unknown_outputs": 0, "caught_address": 10}),
        ("not_caught", 11, {"failures": 0, "unknown_outputs": 0, "caught_address": None}),
        ("at_zero", 0, {"failures": 0, "unknown_outputs": 0, "caught_address": None}),
    ]
    assert bench.summary(good, defects) == {"failures": 5, "unknown_outputs": 5, "defects_caught": 1,
                                            "defects_missed": 3}
    assert bench.caught(0, {"caught_address": 0})


# ----------------------------------------------------------------------------
# Runs in Icarus
# ----------------------------------------------------------------------------
def test_bench_known_answer(tmp_path):
    result, figures, addresses = run_runner(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == {"failures": 0, "unknown_outputs": 0, "defects_caught": 5, "defects_missed": 0}
    assert addresses == {name: (str(16 - offset),) * 2 for name, offset in DEFECT_OFFSETS.items()}
    log = (tmp_path / "run/good/sim.log").read_text()
    assert "checked: test of 161 edges, 14 tests passed" in log
    assert "upset of word 14 caught at address 14" in log


def test_bench_at_six_address_bits(tmp_path):
    result, figures, addresses = run_runner(tmp_path, "--addr-width", "6")
    assert result.returncode == 0, result.stderr
    assert figures == {"failures": 0, "unknown_outputs": 0, "defects_caught": 5, "defects_missed": 0}
    assert addresses == {name: (str(64 - offset),) * 2 for name, offset in DEFECT_OFFSETS.items()}
    log = (tmp_path / "run/good/sim.log").read_text()
    assert "checked: test of 641 edges, 14 tests passed" in log
    assert "upset of word 62 caught at address 62" in log


def test_defect_with_wrong_expected_address_is_missed(tmp_path):
    result, figures, addresses = run_runner(tmp_path, "--defect", CASES / "wrong_address.patch")
    assert result.returncode == 0, result.stderr
    assert figures == {"failures": 0, "unknown_outputs": 0, "defects_caught": 0, "defects_missed": 1}
    assert addresses == {"wrong_address": ("12", "13")}
    assert "BIST_ADDR 13, MISSED" in result.stdout


def test_engine_slip_is_caught(tmp_path):
    copy = tmp_path / "slip"
    (copy / "rtl").mkdir(parents=True)
    shutil.copyfile(ROOT / "rtl/rawhide_march.sv", copy / "rtl/rawhide_march.sv")
    subprocess.run(["patch", "-s", "-p1", "-d", str(copy), "-i", str(FAULTS / "march_last_compare_skipped.patch")],
                   check=True, stdin=subprocess.DEVNULL)
    result, figures, _ = run_runner(tmp_path, "--march", copy / "rtl/rawhide_march.sv")
    assert result.returncode == 0, result.stderr
    assert figures["failures"] > 0
    assert "upset of word 14 gave BIST_DONE 1 BIST_FAIL 0" in (tmp_path / "run/good/sim.log").read_text()


@pytest.mark.parametrize("arguments, message", [
    (["--model", CASES / "absent.sv"], "missing"),
    (["--defect", CASES / "absent.patch"], "cannot read"),
    (["--defect", CASES / "stale_context.patch"], "does not apply"),
    (["--defect", FAULTS / "march_last_compare_skipped.patch"], "Expected BIST_ADDR"),
])
def test_unrunnable_bench_fails_without_figures(tmp_path, arguments, message):
    result, figures, _ = run_runner(tmp_path, *arguments)
    assert result.returncode != 0
    assert figures == {}
    assert message in result.stderr


def test_compile_error_fails_without_figures(tmp_path):
    broken = tmp_path / "rawhide_model.sv"
    broken.write_text("module rawhide_model (input logic clk;\n")
    result, figures, _ = run_runner(tmp_path, "--model", broken)
    assert result.returncode != 0
    assert figures == {}
    assert "compile" in result.stderr
