# ============================================================================
# test_ctrl_bench.py  Known-answer and failure tests of the controller bench
# ============================================================================
import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "ctrl_bench.sh"
CASES = ROOT / "tests" / "cases"

# Fall flops moved to 5 ns after the rise, so every enable is a 5 ns runt
FALL_FLOPS = "    always_ff @(negedge clk) begin\n"
FALL_FLOPS_LATE = "    always @(posedge clk) #5 begin\n"


def run_bench(tmp_path, **files):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "run"))
    for name, path in files.items():
        env["CTRL_BENCH_" + name.upper()] = str(path)
    return subprocess.run(["sh", str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True)


def figures_of(output):
    return {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", output, re.MULTILINE)}


# Known answer
def test_runt_width_measured(tmp_path):
    source = (ROOT / "rtl" / "rawhide_ctrl.sv").read_text()
    assert source.count(FALL_FLOPS) == 1
    late = tmp_path / "rawhide_ctrl_late_fall.sv"
    late.write_text("`timescale 1ns / 1ps\n" + source.replace(FALL_FLOPS, FALL_FLOPS_LATE))
    result = run_bench(tmp_path, rtl=late)
    assert result.returncode == 0, result.stderr
    assert re.search(r"runt wwle pulse of 5\.000 ns", result.stdout)
    assert re.search(r"runt sne pulse of 5\.000 ns", result.stdout)
    assert figures_of(result.stdout)["failures"] > 0


# Missing and garbled inputs
def test_missing_model_fails(tmp_path):
    result = run_bench(tmp_path, model=tmp_path / "absent.sv")
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module rawhide_model (input logic clk;\n")
    result = run_bench(tmp_path, model=broken)
    assert result.returncode != 0
    assert "compile" in result.stderr


def test_missing_figure_fails(tmp_path):
    empty = tmp_path / "empty.sv"
    empty.write_text("\n")
    result = run_bench(tmp_path, model=empty, tb=CASES / "ctrl_bench_silent_tb.sv", params=empty)
    assert result.returncode != 0
    assert "unknown_outputs" in result.stderr


def test_missing_engine_source_fails(tmp_path):
    result = run_bench(tmp_path, march=tmp_path / "absent.sv")
    assert result.returncode != 0
    assert "missing" in result.stderr


# Planted controller slips, through the self-test wrapper
@pytest.mark.parametrize("fault, figure", [
    ("write_enable_ungated", "failures"),
    ("address_register_not_cleared", "unknown_outputs"),
])
def test_controller_fault_caught(tmp_path, fault, figure):
    copy = tmp_path / "copy"
    (copy / "rtl").mkdir(parents=True)
    (copy / "rtl" / "rawhide_ctrl.sv").write_text((ROOT / "rtl" / "rawhide_ctrl.sv").read_text())
    subprocess.run(["patch", "-s", "-p1", "-d", str(copy), "-i", str(ROOT / "tests" / "faults" / f"{fault}.patch")],
                   check=True, stdin=subprocess.DEVNULL)
    result = run_bench(tmp_path, rtl=copy / "rtl" / "rawhide_ctrl.sv")
    assert result.returncode == 0, result.stderr
    assert figures_of(result.stdout)[figure] > 0
