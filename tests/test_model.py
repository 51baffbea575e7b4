# ============================================================================
# test_model.py  The real-number model in Icarus
# ============================================================================
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
PARAMETERS = CASES / "model_test.params"
CONTROL = [ROOT / "rtl/rawhide_ctrl.sv", ROOT / "rtl/rawhide_march.sv", ROOT / "rtl/rawhide_ctrl_bist.sv"]
SOURCES = [CASES / "model_test_tb.sv", ROOT / "model/rawhide_model.sv", *CONTROL]
BOUNDARY_PARAMETERS = CASES / "model_boundary.params"
BOUNDARY_SOURCES = [CASES / "model_boundary_tb.sv", ROOT / "model/rawhide_model.sv", *CONTROL]
BRIDGE_NS = 0.1

# Parameters of tests/cases/model_test.params: (delay at 1.2 V, vt, alpha) of each stage
STAGES = [(0.2, 0.3, 1.3), (0.4, 0.3, 1.3), (0.5, 0.4, 1.5), (0.2, 0.3, 1.3), (0.2, 0.3, 1.3)]


def expected_access(vdd):
    delay, vt, alpha = STAGES[0]
    total = max(0.5, 0.4 * (vdd / (vdd - vt) ** alpha) / (1.2 / (1.2 - vt) ** alpha)) + BRIDGE_NS
    for delay, vt, alpha in STAGES:
        total += delay * (vdd / (vdd - vt) ** alpha) / (1.2 / (1.2 - vt) ** alpha)
    return total


def compile_bench(folder, sources):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog (iverilog, vvp) is not installed")
    path = folder / (sources[0].stem + ".vvp")
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-o", str(path), *map(str, sources)], check=True)
    return path


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("model"), SOURCES)


@pytest.fixture(scope="module")
def boundary_binary(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("boundary"), BOUNDARY_SOURCES)


def run(binary, *plusargs):
    result = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True, timeout=60)
    steps = {}
    for label, word, after in re.findall(r"^(\w+) q = (\w+)(?: after (\S+) ns)?", result.stdout, re.MULTILINE):
        steps[label] = (word, float(after) if after else None)
    return result, steps


def test_reads_and_writes(binary):
    result, steps = run(binary, f"+model_params={PARAMETERS}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert steps["idle2"][0] == "0000"
    assert steps["write7"][0] == "0000"
    assert steps["read3"] == ("1234", pytest.approx(2.1, abs=1e-3))
    assert steps["hold"][0] == "1234"
    # WR wins over RD, so row 7 holds what the write of both7 stored
    assert steps["read7"] == ("0f0f", pytest.approx(2.1, abs=1e-3))
    assert steps["unwritten"][0] == "xxxx"
    assert steps["again3"][0] == "1234"


def test_access_time_follows_the_supply(binary):
    result, steps = run(binary, f"+model_params={PARAMETERS}", "+vdd=0.9")
    assert result.returncode == 0
    assert steps["read3"][1] == pytest.approx(expected_access(0.9), abs=2e-3)
    assert steps["read3"][1] > 2.5


def test_read_below_read_boundary_is_unknown(binary):
    _, steps = run(binary, f"+model_params={PARAMETERS}")
    assert steps["low_read3"][0] == "xxxx"
    assert steps["back_read3"] == ("1234", pytest.approx(2.1, abs=1e-3))


def test_data_lost_below_hold_boundary(binary):
    _, steps = run(binary, f"+model_params={PARAMETERS}")
    assert steps["lost_read3"][0] == "xxxx"


def test_access_at_1v2_holds_the_bridge(binary):
    # 2.0 ns of stages and reserve plus the fixed bridge; without it the read lands 0.1 ns early
    _, steps = run(binary, f"+model_params={PARAMETERS}")
    assert steps["read3"][1] == pytest.approx(expected_access(1.2), abs=1e-3)
    assert expected_access(1.2) == pytest.approx(2.1, abs=1e-9)


def test_hold_read_and_write_either_side_of_their_boundaries(boundary_binary):
    result = subprocess.run(["vvp", "-n", str(boundary_binary), f"+model_params={BOUNDARY_PARAMETERS}"],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "errors = 0" in result.stdout
    seen = dict(re.findall(r"^(\w+) q = (\w+) at", result.stdout, re.MULTILINE))
    assert seen == {"hold_above": "1111", "hold_below": "xxxx", "read_above": "4444", "read_below": "xxxx",
                    "read_after": "2222", "write_above": "5555", "write_below": "xxxx", "write_other": "4444"}
    assert "hold 0.200 V, read 0.300 V, write 0.400 V" in result.stdout


def test_boundary_bench_fails_on_a_write_kept_below_its_boundary(tmp_path):
    # The same bench on a model whose write ignores write_fail_v must fail
    model = (ROOT / "model/rawhide_model.sv").read_text()
    kept = model.replace("(vdd < hold_fail_v || vdd < write_fail_v)", "(vdd < hold_fail_v)")
    assert kept != model
    (tmp_path / "rawhide_model.sv").write_text(kept)
    sources = [CASES / "model_boundary_tb.sv", tmp_path / "rawhide_model.sv", *CONTROL]
    result = subprocess.run(["vvp", "-n", str(compile_bench(tmp_path, sources)),
                             f"+model_params={BOUNDARY_PARAMETERS}"], capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "write_below q = xxxx" not in result.stdout


def broken(tmp_path, edit):
    lines = PARAMETERS.read_text().splitlines()
    path = tmp_path / "broken.params"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


@pytest.mark.parametrize("edit", [
    lambda lines: [line for line in lines if not line.startswith("latch_vt")],
    lambda lines: [line for line in lines if not line.startswith("write_fail_v")],
    lambda lines: [line for line in lines if not line.startswith("bridge_ns")],
    lambda lines: [line.replace("0.45", "0.4x5") for line in lines],
    lambda lines: [line.replace("0.45", "low") for line in lines],
    lambda lines: lines + ["split_ns 0.5"],
    lambda lines: lines + ["spare_ns 0.5"],
])
def test_bad_parameter_file_fails(binary, tmp_path, edit):
    result, steps = run(binary, f"+model_params={broken(tmp_path, edit)}")
    assert result.returncode != 0
    assert "FATAL" in result.stdout + result.stderr
    assert not steps


def test_missing_parameter_file_fails(binary, tmp_path):
    result, _ = run(binary, f"+model_params={tmp_path / 'none.params'}")
    assert result.returncode != 0
    result, _ = run(binary)
    assert result.returncode != 0
