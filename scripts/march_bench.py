#!/usr/bin/env python3
# ============================================================================
# march_bench.py  March C- testbench on good and defective arrays
# ============================================================================
import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = "tb/rawhide_march_tb.sv"
MODEL = "model/rawhide_model.sv"
MARCH = "rtl/rawhide_march.sv"
CONTROL = ("rtl/rawhide_ctrl_bist.sv", "rtl/rawhide_ctrl.sv")
PARAMETERS = "model/rawhide_tt.params"
TOP = "rawhide_march_tb"

# Every array defect stays in this list; one the bench does not catch counts as missed
DEFECTS = ("array_stuck_at_0", "array_stuck_at_1", "array_transition_up", "array_decoder_alias",
           "array_coupling_neighbour")

FIGURE = re.compile(r"^(\w+) = (.*)$", re.M)
EXPECTED = re.compile(r"^Expected BIST_ADDR: WORDS-(\d+)\s*$", re.M)


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Logs and patches
# ----------------------------------------------------------------------------
def read_log(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the log {path}: {error.strerror}") from None


def parse_log(text, words, defect=False):
    """failures and unknown_outputs of one run, and caught_address (None when not caught) on a defect run."""
    found = {}
    for name, value in FIGURE.findall(text):
        found.setdefault(name, []).append(value.strip())
    wanted = ["words", "failures", "unknown_outputs"] + (["caught_address"] if defect else [])
    for name in wanted:
        count = len(found.get(name, []))
        if count != 1:
            raise BenchError(f"'{name} = N' printed {count} times")
    if not defect and "caught_address" in found:
        raise BenchError("caught_address printed on a run with no defect")

    figures = {}
    for name in ("words", "failures", "unknown_outputs"):
        value = found[name][0]
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"{name} is not a count: {value!r}")
        figures[name] = int(value)
    if figures["words"] != words:
        raise BenchError(f"bench ran with {figures['words']} words, expected {words}")

    if defect:
        value = found["caught_address"][0]
        if value == "none":
            figures["caught_address"] = None
        elif re.fullmatch(r"\d+", value) and int(value) < words:
            figures["caught_address"] = int(value)
        else:
            raise BenchError(f"caught_address is not an address: {value!r}")
    return figures


def expected_address(patch_text, words):
    """BIST_ADDR that a defect patch names, as WORDS-N, for an array of the given size."""
    found = EXPECTED.findall(patch_text)
    if len(found) != 1:
        raise BenchError(f"'Expected BIST_ADDR: WORDS-N' given {len(found)} times")
    address = words - int(found[0])
    if not 0 <= address < words:
        raise BenchError(f"expected address WORDS-{found[0]} is outside {words} words")
    return address


def caught(expected, result):
    """A defect is caught when BIST_FAIL is high with the expected BIST_ADDR."""
    return result["caught_address"] is not None and result["caught_address"] == expected


def summary(good, defects):
    """Figures of the whole bench from the good run and (name, expected, result) of each defect run."""
    hits = sum(1 for _, expected, result in defects if caught(expected, result))
    return {
        "failures": good["failures"] + sum(result["failures"] for _, _, result in defects),
        "unknown_outputs": good["unknown_outputs"] + sum(result["unknown_outputs"] for _, _, result in defects),
        "defects_caught": hits,
        "defects_missed": len(defects) - hits,
    }


# ----------------------------------------------------------------------------
# Icarus
# ----------------------------------------------------------------------------
def tool(command):
    try:
        return subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise BenchError(f"cannot run {command[0]}: {error.strerror}") from None


def compile_bench(sources, binary, width):
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"missing {source}")
    command = ["iverilog", "-g2012", "-P", f"{TOP}.ADDR_WIDTH={width}", "-s", TOP, "-o", str(binary),
               *map(str, sources)]
    result = tool(command)
    Path(binary).with_suffix(".compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"Icarus failed to compile {binary.stem}: {result.stderr.strip()}")


def run_bench(binary, log, parameters, defect):
    command = ["vvp", "-n", str(binary), f"+model_params={parameters}", *(["+defect"] if defect else [])]
    result = tool(command)
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"vvp exited with status {result.returncode} on {binary.stem}, see {log}")
    return read_log(log)


def patched_model(model, patch, patch_text, folder):
    """Copy of the model with a defect patch applied."""
    targets = set(re.findall(r"^(?:---|\+\+\+) [ab]/(\S+)", patch_text, re.M))
    if targets != {MODEL}:
        raise BenchError(f"{patch} must change {MODEL} alone, not {', '.join(sorted(targets)) or 'nothing'}")
    copy = Path(folder, MODEL)
    copy.parent.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(model, copy)
    result = tool(["patch", "-s", "-p1", "--forward", "--no-backup-if-mismatch", "-r", "-", "-d", str(folder),
                   "-i", str(Path(patch).resolve())])
    if result.returncode != 0:
        raise BenchError(f"{patch} does not apply: {(result.stdout + result.stderr).strip()}")
    return copy


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(description="March C- testbench around the model, good and defective arrays")
    parser.add_argument("--addr-width", type=int, default=4)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/march_bench"))
    parser.add_argument("--model", default=str(ROOT / MODEL))
    parser.add_argument("--march", default=str(ROOT / MARCH))
    parser.add_argument("--defect", action="append", help="defect patch, in place of the project's list")
    arguments = parser.parse_args(argv)

    words = 2 ** arguments.addr_width
    out = Path(arguments.out).resolve()
    parameters = ROOT / PARAMETERS
    control = [arguments.march, *(str(ROOT / name) for name in CONTROL)]
    patches = arguments.defect or [str(ROOT / "tests/faults" / f"{name}.patch") for name in DEFECTS]

    try:
        if not parameters.is_file():
            raise BenchError(f"missing {parameters}")

        # Good array
        folder = out / "good"
        folder.mkdir(parents=True, exist_ok=True)
        binary = folder / "march_tb.vvp"
        compile_bench([*control, arguments.model, ROOT / BENCH], binary, arguments.addr_width)
        good = parse_log(run_bench(binary, folder / "sim.log", parameters, False), words)
        print(f"good array: {good['failures']} failures, {good['unknown_outputs']} unknown outputs")

        # One defect at a time, each on its own copy of the model
        defects = []
        for patch in patches:
            name = Path(patch).stem
            try:
                patch_text = Path(patch).read_text()
            except OSError as error:
                raise BenchError(f"cannot read {patch}: {error.strerror}") from None
            expected = expected_address(patch_text, words)
            folder = out / "defects" / name
            if folder.exists():
                shutil.rmtree(folder)
            model = patched_model(arguments.model, patch, patch_text, folder)
            binary = folder / "march_tb.vvp"
            compile_bench([*control, model, ROOT / BENCH], binary, arguments.addr_width)
            result = parse_log(run_bench(binary, folder / "sim.log", parameters, True), words, defect=True)
            defects.append((name, expected, result))
            address = "none" if result["caught_address"] is None else result["caught_address"]
            verdict = "caught" if caught(expected, result) else "MISSED"
            print(f"{name}: expected address {expected}, BIST_ADDR {address}, {verdict}; "
                  f"{result['failures']} failures, {result['unknown_outputs']} unknown outputs")
    except BenchError as error:
        print(f"march_bench: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"{words} words, {1 + len(defects)} runs, {usage.ru_utime + usage.ru_stime:.1f} CPU seconds in Icarus")
    for name, value in summary(good, defects).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
